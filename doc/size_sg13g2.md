# Chosen sizing of sg13g2 against its schematic

Written by `make size KIT=sg13g2` (scripts/confirm_size.py): the equation model's prediction
(`temvc model --kit sg13g2 --csv`) beside `signoff sim signoff/ota_sg13g2.toml BENCH --schematic`
at every corner, at the nominal conditions of each row. The offset is the sigma of the
30 mismatch samples of each corner; the model's is its Pelgrom estimate.

| row | corner | model | schematic | model error |
|---|---|---|---|---|
| dc_gain | tt | 40.48 | 42.46 | -4.7 % |
| dc_gain | ss_hot | 39.3 | 40.87 | -3.9 % |
| dc_gain | ff_cold | 41.64 | 44.1 | -5.6 % |
| dc_gain | sf | 40.72 | 42.69 | -4.6 % |
| dc_gain | fs | 40.32 | 42.33 | -4.7 % |
| gbw | tt | 30.25 | 32.64 | -7.3 % |
| gbw | ss_hot | 24.41 | 26.06 | -6.4 % |
| gbw | ff_cold | 36.94 | 40.51 | -8.8 % |
| gbw | sf | 30.13 | 32.3 | -6.7 % |
| gbw | fs | 30.55 | 33.11 | -7.7 % |
| phase_margin | tt | 62.79 | 63.53 | -1.2 % |
| phase_margin | ss_hot | 64.66 | 66.26 | -2.4 % |
| phase_margin | ff_cold | 60.32 | 60.02 | +0.5 % |
| phase_margin | sf | 62.15 | 62.86 | -1.1 % |
| phase_margin | fs | 63.25 | 64.03 | -1.2 % |
| supply_current | tt | 111.6 | 111.7 | -0.0 % |
| supply_current | ss_hot | 114.9 | 115 | -0.1 % |
| supply_current | ff_cold | 110.5 | 110.5 | +0.0 % |
| supply_current | sf | 109.7 | 109.6 | +0.1 % |
| supply_current | fs | 113.5 | 113.5 | -0.0 % |
| offset_sigma | tt | 0.8864 | 0.744 | +19.1 % |
| offset_sigma | ss_hot | 0.9123 | 0.7596 | +20.1 % |
| offset_sigma | ff_cold | 0.8594 | 0.7075 | +21.5 % |
| offset_sigma | sf | 0.8658 | 0.7737 | +11.9 % |
| offset_sigma | fs | 0.9045 | 0.7117 | +27.1 % |
| output_range | tt | 0.6722 | 0.6839 | -1.7 % |
| output_range | ss_hot | 0.6264 | 0.6327 | -1.0 % |
| output_range | ff_cold | 0.7028 | 0.7138 | -1.5 % |
| output_range | sf | 0.6722 | 0.6828 | -1.6 % |
| output_range | fs | 0.6722 | 0.685 | -1.9 % |
| fom | tt | 1129 | 1218 | -7.3 % |
| fom | ss_hot | 885.1 | 944.5 | -6.3 % |
| fom | ff_cold | 1393 | 1528 | -8.8 % |
| fom | sf | 1144 | 1228 | -6.9 % |
| fom | fs | 1122 | 1215 | -7.7 % |

The phase margin two ways: the loop bench's double injection (pm_deg) and 180 degrees plus
the ac bench's open-loop phase at its unity-gain frequency (pm_open_deg).

| corner | pm_open_deg | pm_deg | difference |
|---|---|---|---|
| tt | 61.39 | 63.53 | +2.14 |
| ss_hot | 64.46 | 66.26 | +1.80 |
| ff_cold | 57.49 | 60.02 | +2.54 |
| sf | 60.65 | 62.86 | +2.20 |
| fs | 61.96 | 64.03 | +2.07 |
