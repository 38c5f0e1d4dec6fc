# Chosen sizing of sky130 against its schematic

Written by `make size KIT=sky130` (scripts/confirm_size.py): the equation model's prediction
(`temvc model --kit sky130 --csv`) beside `signoff sim signoff/ota_sky130.toml BENCH --schematic`
at every corner, at the nominal conditions of each row. The offset is the sigma of the
30 mismatch samples of each corner; the model's is its Pelgrom estimate.

| row | corner | model | schematic | model error |
|---|---|---|---|---|
| dc_gain | tt | 46.06 | 46.71 | -1.4 % |
| dc_gain | ss_hot | 45.54 | 46.16 | -1.3 % |
| dc_gain | ff_cold | 45.74 | 46.35 | -1.3 % |
| dc_gain | sf | 46.23 | 46.9 | -1.4 % |
| dc_gain | fs | 45.84 | 46.47 | -1.3 % |
| gbw | tt | 30.96 | 30.8 | +0.5 % |
| gbw | ss_hot | 25.8 | 26.2 | -1.5 % |
| gbw | ff_cold | 34.03 | 33.53 | +1.5 % |
| gbw | sf | 32.06 | 31.77 | +0.9 % |
| gbw | fs | 29.73 | 29.62 | +0.4 % |
| phase_margin | tt | 64.29 | 60.87 | +5.6 % |
| phase_margin | ss_hot | 65.78 | 61.29 | +7.3 % |
| phase_margin | ff_cold | 64.47 | 62.1 | +3.8 % |
| phase_margin | sf | 64.05 | 60.46 | +5.9 % |
| phase_margin | fs | 64.65 | 61.45 | +5.2 % |
| supply_current | tt | 118.5 | 118.9 | -0.3 % |
| supply_current | ss_hot | 121.7 | 122.2 | -0.4 % |
| supply_current | ff_cold | 114.6 | 115.4 | -0.7 % |
| supply_current | sf | 119.5 | 119.7 | -0.1 % |
| supply_current | fs | 117.5 | 118 | -0.4 % |
| offset_sigma | tt | 1.907 | 1.397 | +36.5 % |
| offset_sigma | ss_hot | 1.97 | 1.436 | +37.2 % |
| offset_sigma | ff_cold | 1.92 | 1.406 | +36.6 % |
| offset_sigma | sf | 1.879 | 1.385 | +35.7 % |
| offset_sigma | fs | 1.941 | 1.416 | +37.1 % |
| output_range | tt | 0.6611 | 0.6824 | -3.1 % |
| output_range | ss_hot | 0.6296 | 0.6373 | -1.2 % |
| output_range | ff_cold | 0.7083 | 0.719 | -1.5 % |
| output_range | sf | 0.6611 | 0.6817 | -3.0 % |
| output_range | fs | 0.6611 | 0.6913 | -4.4 % |
| fom | tt | 725.7 | 719.7 | +0.8 % |
| fom | ss_hot | 588.7 | 595.4 | -1.1 % |
| fom | ff_cold | 824.8 | 807.3 | +2.2 % |
| fom | sf | 745.4 | 737.6 | +1.0 % |
| fom | fs | 702.6 | 697.1 | +0.8 % |

The phase margin two ways: the loop bench's double injection (pm_deg) and 180 degrees plus
the ac bench's open-loop phase at its unity-gain frequency (pm_open_deg).

| corner | pm_open_deg | pm_deg | difference |
|---|---|---|---|
| tt | 59.26 | 60.87 | +1.61 |
| ss_hot | 59.69 | 61.29 | +1.60 |
| ff_cold | 60.54 | 62.10 | +1.56 |
| sf | 58.81 | 60.46 | +1.66 |
| fs | 59.88 | 61.45 | +1.57 |
