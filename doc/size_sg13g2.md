# Chosen sizing of sg13g2 against its schematic

Written by `make size KIT=sg13g2` (scripts/confirm_size.py): the equation model's prediction
(`temvc model --kit sg13g2 --csv`) beside `signoff sim signoff/ota_sg13g2.toml BENCH --schematic`
at every corner, at the nominal conditions of each row. The offset is the sigma of the
30 mismatch samples of each corner; the model's is its Pelgrom estimate.

| row | corner | model | schematic | model error |
|---|---|---|---|---|
| dc_gain | tt | 40.58 | 41.94 | -3.2 % |
| dc_gain | ss_hot | 39.7 | 40.76 | -2.6 % |
| dc_gain | ff_cold | 41.36 | 43.14 | -4.1 % |
| dc_gain | sf | 40.69 | 42.05 | -3.2 % |
| dc_gain | fs | 40.51 | 41.88 | -3.3 % |
| gbw | tt | 28.25 | 30.87 | -8.5 % |
| gbw | ss_hot | 22.51 | 24.32 | -7.5 % |
| gbw | ff_cold | 34.84 | 38.87 | -10.4 % |
| gbw | sf | 28.19 | 30.74 | -8.3 % |
| gbw | fs | 28.4 | 31.11 | -8.7 % |
| phase_margin | tt | 64.36 | 68.1 | -5.5 % |
| phase_margin | ss_hot | 65.84 | 69.89 | -5.8 % |
| phase_margin | ff_cold | 62.22 | 65.53 | -5.1 % |
| phase_margin | sf | 63.97 | 67.76 | -5.6 % |
| phase_margin | fs | 64.67 | 68.32 | -5.3 % |
| supply_current | tt | 142.8 | 143.2 | -0.2 % |
| supply_current | ss_hot | 146 | 146.4 | -0.3 % |
| supply_current | ff_cold | 142.3 | 142.6 | -0.2 % |
| supply_current | sf | 141 | 141.2 | -0.1 % |
| supply_current | fs | 144.6 | 145 | -0.2 % |
| offset_sigma | tt | 0.8146 | 0.8169 | -0.3 % |
| offset_sigma | ss_hot | 0.8375 | 0.8448 | -0.9 % |
| offset_sigma | ff_cold | 0.7963 | 0.7912 | +0.6 % |
| offset_sigma | sf | 0.8075 | 0.8088 | -0.2 % |
| offset_sigma | fs | 0.8211 | 0.8304 | -1.1 % |
| output_range | tt | 0.6722 | 0.699 | -3.8 % |
| output_range | ss_hot | 0.6264 | 0.6392 | -2.0 % |
| output_range | ff_cold | 0.6875 | 0.7302 | -5.9 % |
| output_range | sf | 0.6722 | 0.7004 | -4.0 % |
| output_range | fs | 0.6722 | 0.698 | -3.7 % |
| fom | tt | 824 | 898.5 | -8.3 % |
| fom | ss_hot | 642.3 | 692 | -7.2 % |
| fom | ff_cold | 1020 | 1136 | -10.2 % |
| fom | sf | 832.9 | 907.1 | -8.2 % |
| fom | fs | 818.4 | 894.1 | -8.5 % |

The phase margin two ways: the loop bench's double injection (pm_deg) and 180 degrees plus
the ac bench's open-loop phase at its unity-gain frequency (pm_open_deg).

| corner | pm_open_deg | pm_deg | difference |
|---|---|---|---|
| tt | 66.63 | 68.10 | +1.47 |
| ss_hot | 68.60 | 69.89 | +1.29 |
| ff_cold | 63.85 | 65.53 | +1.69 |
| sf | 66.28 | 67.76 | +1.49 |
| fs | 66.87 | 68.32 | +1.45 |
