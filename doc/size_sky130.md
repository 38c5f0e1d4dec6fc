# Chosen sizing of sky130 against its schematic

Written by `make size KIT=sky130` (scripts/confirm_size.py): the equation model's prediction
(`temvc model --kit sky130 --csv`) beside `signoff sim signoff/ota_sky130.toml BENCH --schematic`
at every corner, at the nominal conditions of each row. The offset is the sigma of the
30 mismatch samples of each corner; the model's is its Pelgrom estimate.

| row | corner | model | schematic | model error |
|---|---|---|---|---|
| dc_gain | tt | 48.28 | 50.3 | -4.0 % |
| dc_gain | ss_hot | 48.24 | 49.68 | -2.9 % |
| dc_gain | ff_cold | 47.83 | 50.39 | -5.1 % |
| dc_gain | sf | 48.44 | 50.72 | -4.5 % |
| dc_gain | fs | 48 | 49.79 | -3.6 % |
| gbw | tt | 34.2 | 35.99 | -5.0 % |
| gbw | ss_hot | 29 | 30.84 | -6.0 % |
| gbw | ff_cold | 38.22 | 39.75 | -3.8 % |
| gbw | sf | 35.71 | 37.38 | -4.5 % |
| gbw | fs | 32.6 | 34.5 | -5.5 % |
| phase_margin | tt | 67.98 | 65.89 | +3.2 % |
| phase_margin | ss_hot | 68.71 | 65.98 | +4.1 % |
| phase_margin | ff_cold | 68.01 | 66.26 | +2.6 % |
| phase_margin | sf | 67.57 | 64.9 | +4.1 % |
| phase_margin | fs | 68.6 | 67.02 | +2.4 % |
| supply_current | tt | 167.2 | 167.4 | -0.1 % |
| supply_current | ss_hot | 169.1 | 169.6 | -0.3 % |
| supply_current | ff_cold | 164.9 | 164.7 | +0.1 % |
| supply_current | sf | 168.5 | 166.8 | +1.0 % |
| supply_current | fs | 166.2 | 168.2 | -1.2 % |
| offset_sigma | tt | 1.832 | 1.561 | +17.4 % |
| offset_sigma | ss_hot | 1.845 | 1.586 | +16.4 % |
| offset_sigma | ff_cold | 1.836 | 1.543 | +19.0 % |
| offset_sigma | sf | 1.818 | 1.568 | +16.0 % |
| offset_sigma | fs | 1.849 | 1.563 | +18.3 % |
| output_range | tt | 0.6611 | 0.6585 | +0.4 % |
| output_range | ss_hot | 0.6296 | 0.6243 | +0.8 % |
| output_range | ff_cold | 0.6926 | 0.6868 | +0.8 % |
| output_range | sf | 0.6611 | 0.6588 | +0.4 % |
| output_range | fs | 0.6611 | 0.6579 | +0.5 % |
| fom | tt | 568.3 | 597.2 | -4.8 % |
| fom | ss_hot | 476.5 | 505 | -5.7 % |
| fom | ff_cold | 643.7 | 670.4 | -4.0 % |
| fom | sf | 588.8 | 622.3 | -5.4 % |
| fom | fs | 544.7 | 569.8 | -4.4 % |

The phase margin two ways: the loop bench's double injection (pm_deg) and 180 degrees plus
the ac bench's open-loop phase at its unity-gain frequency (pm_open_deg).

| corner | pm_open_deg | pm_deg | difference |
|---|---|---|---|
| tt | 64.99 | 65.89 | +0.91 |
| ss_hot | 65.04 | 65.98 | +0.94 |
| ff_cold | 65.38 | 66.26 | +0.88 |
| sf | 63.97 | 64.90 | +0.94 |
| fs | 66.16 | 67.02 | +0.85 |
