# Chosen sizing of sky130 against its schematic

Written by `make size KIT=sky130` (scripts/confirm_size.py): the equation model's prediction
(`temvc model --kit sky130 --csv`) beside `signoff sim signoff/ota_sky130.toml BENCH --schematic`
at every corner, at the nominal conditions of each row. The offset is the sigma of the
30 mismatch samples of each corner; the model's is its Pelgrom estimate.

| row | corner | model | schematic | model error |
|---|---|---|---|---|
| dc_gain | tt | 44.02 | 43.97 | +0.1 % |
| dc_gain | ss_hot | 44.03 | 44.03 | +0.0 % |
| dc_gain | ff_cold | 43.59 | 43.59 | -0.0 % |
| dc_gain | sf | 44.01 | 44.05 | -0.1 % |
| dc_gain | fs | 44.03 | 43.87 | +0.3 % |
| gbw | tt | 40.7 | 41.35 | -1.6 % |
| gbw | ss_hot | 35.15 | 36.25 | -3.0 % |
| gbw | ff_cold | 44.89 | 45.12 | -0.5 % |
| gbw | sf | 42.01 | 42.97 | -2.2 % |
| gbw | fs | 39.32 | 39.72 | -1.0 % |
| phase_margin | tt | 67.13 | 61.88 | +8.5 % |
| phase_margin | ss_hot | 67.28 | 60 | +12.1 % |
| phase_margin | ff_cold | 67.57 | 63.71 | +6.1 % |
| phase_margin | sf | 67.42 | 61.92 | +8.9 % |
| phase_margin | fs | 66.8 | 61.88 | +7.9 % |
| supply_current | tt | 138.7 | 139.2 | -0.4 % |
| supply_current | ss_hot | 142.2 | 142.9 | -0.5 % |
| supply_current | ff_cold | 134.5 | 135.3 | -0.5 % |
| supply_current | sf | 140.9 | 141.2 | -0.2 % |
| supply_current | fs | 136.4 | 137.2 | -0.6 % |
| offset_sigma | tt | 2.163 | 1.524 | +42.0 % |
| offset_sigma | ss_hot | 2.146 | 1.5 | +43.1 % |
| offset_sigma | ff_cold | 2.211 | 1.569 | +41.0 % |
| offset_sigma | sf | 2.161 | 1.516 | +42.6 % |
| offset_sigma | fs | 2.168 | 1.537 | +41.1 % |
| output_range | tt | 0.6611 | 0.7101 | -6.9 % |
| output_range | ss_hot | 0.6296 | 0.6714 | -6.2 % |
| output_range | ff_cold | 0.7083 | 0.7046 | +0.5 % |
| output_range | sf | 0.6611 | 0.708 | -6.6 % |
| output_range | fs | 0.6611 | 0.7121 | -7.2 % |
| fom | tt | 815.3 | 825.3 | -1.2 % |
| fom | ss_hot | 686.6 | 704.4 | -2.5 % |
| fom | ff_cold | 927 | 926.6 | +0.0 % |
| fom | sf | 828.1 | 845 | -2.0 % |
| fom | fs | 800.5 | 804.1 | -0.4 % |

The phase margin two ways: the loop bench's double injection (pm_deg) and 180 degrees plus
the ac bench's open-loop phase at its unity-gain frequency (pm_open_deg).

| corner | pm_open_deg | pm_deg | difference |
|---|---|---|---|
| tt | 60.33 | 61.88 | +1.55 |
| ss_hot | 58.27 | 60.00 | +1.72 |
| ff_cold | 62.28 | 63.71 | +1.43 |
| sf | 60.38 | 61.92 | +1.54 |
| fs | 60.33 | 61.88 | +1.56 |
