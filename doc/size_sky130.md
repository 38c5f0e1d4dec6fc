# Chosen sizing of sky130 against its schematic

Written by `make size KIT=sky130` (scripts/confirm_size.py): the equation model's prediction
(`temvc model --kit sky130 --csv`) beside `signoff sim signoff/ota_sky130.toml BENCH --schematic`
at every corner, at the nominal conditions of each row. The offset is the sigma of the
30 mismatch samples of each corner; the model's is its Pelgrom estimate.

| row | corner | model | schematic | model error |
|---|---|---|---|---|
| dc_gain | tt | 44.49 | 45.36 | -1.9 % |
| dc_gain | ss_hot | 43.9 | 44.76 | -1.9 % |
| dc_gain | ff_cold | 44.37 | 45.28 | -2.0 % |
| dc_gain | sf | 44.72 | 45.64 | -2.0 % |
| dc_gain | fs | 44.24 | 45.04 | -1.8 % |
| gbw | tt | 44.62 | 45.66 | -2.3 % |
| gbw | ss_hot | 37.42 | 39.27 | -4.7 % |
| gbw | ff_cold | 49.51 | 49.47 | +0.1 % |
| gbw | sf | 45.88 | 46.88 | -2.1 % |
| gbw | fs | 43.19 | 44.29 | -2.5 % |
| phase_margin | tt | 67.54 | 67.38 | +0.2 % |
| phase_margin | ss_hot | 68.35 | 67.26 | +1.6 % |
| phase_margin | ff_cold | 67.64 | 68.18 | -0.8 % |
| phase_margin | sf | 67.11 | 66.76 | +0.5 % |
| phase_margin | fs | 67.98 | 68.08 | -0.1 % |
| supply_current | tt | 175.6 | 175.3 | +0.2 % |
| supply_current | ss_hot | 180.5 | 180.7 | -0.1 % |
| supply_current | ff_cold | 170.7 | 169.9 | +0.5 % |
| supply_current | sf | 175.6 | 174.7 | +0.5 % |
| supply_current | fs | 175.5 | 175.9 | -0.2 % |
| offset_sigma | tt | 1.909 | 1.438 | +32.8 % |
| offset_sigma | ss_hot | 1.989 | 1.458 | +36.4 % |
| offset_sigma | ff_cold | 1.91 | 1.469 | +30.0 % |
| offset_sigma | sf | 1.871 | 1.417 | +32.1 % |
| offset_sigma | fs | 1.95 | 1.466 | +33.0 % |
| output_range | tt | 0.6611 | 0.697 | -5.1 % |
| output_range | ss_hot | 0.6296 | 0.6564 | -4.1 % |
| output_range | ff_cold | 0.7083 | 0.7285 | -2.8 % |
| output_range | sf | 0.6611 | 0.6975 | -5.2 % |
| output_range | fs | 0.6611 | 0.6965 | -5.1 % |
| fom | tt | 705.9 | 723.5 | -2.4 % |
| fom | ss_hot | 576 | 603.8 | -4.6 % |
| fom | ff_cold | 805.8 | 808.9 | -0.4 % |
| fom | sf | 726 | 745.4 | -2.6 % |
| fom | fs | 683.7 | 699.6 | -2.3 % |

The phase margin two ways: the loop bench's double injection (pm_deg) and 180 degrees plus
the ac bench's open-loop phase at its unity-gain frequency (pm_open_deg).

| corner | pm_open_deg | pm_deg | difference |
|---|---|---|---|
| tt | 65.70 | 67.38 | +1.68 |
| ss_hot | 65.56 | 67.26 | +1.69 |
| ff_cold | 66.52 | 68.18 | +1.66 |
| sf | 65.00 | 66.76 | +1.75 |
| fs | 66.46 | 68.08 | +1.62 |
