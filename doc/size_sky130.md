# Chosen sizing of sky130 against its schematic

Written by `make size KIT=sky130` (scripts/confirm_size.py): the equation model's prediction
(`temvc model --kit sky130 --csv`) beside `signoff sim signoff/ota_sky130.toml BENCH --schematic`
at every corner, at the nominal conditions of each row. The offset is the sigma of the
30 mismatch samples of each corner; the model's is its Pelgrom estimate.

| row | corner | model | schematic | model error |
|---|---|---|---|---|
| dc_gain | tt | 45.62 | 46.73 | -2.4 % |
| dc_gain | ss_hot | 45.12 | 45.98 | -1.9 % |
| dc_gain | ff_cold | 45.46 | 46.78 | -2.8 % |
| dc_gain | sf | 45.73 | 46.91 | -2.5 % |
| dc_gain | fs | 45.46 | 46.5 | -2.2 % |
| gbw | tt | 31.79 | 32.85 | -3.2 % |
| gbw | ss_hot | 26.59 | 27.92 | -4.8 % |
| gbw | ff_cold | 34.68 | 35.59 | -2.6 % |
| gbw | sf | 33 | 34.16 | -3.4 % |
| gbw | fs | 30.38 | 31.33 | -3.0 % |
| phase_margin | tt | 68.99 | 68.37 | +0.9 % |
| phase_margin | ss_hot | 69.62 | 68.27 | +2.0 % |
| phase_margin | ff_cold | 69.33 | 69.42 | -0.1 % |
| phase_margin | sf | 68.99 | 68.11 | +1.3 % |
| phase_margin | fs | 69.15 | 68.79 | +0.5 % |
| supply_current | tt | 120.5 | 120.8 | -0.2 % |
| supply_current | ss_hot | 124.4 | 124.7 | -0.2 % |
| supply_current | ff_cold | 115.4 | 116.4 | -0.8 % |
| supply_current | sf | 122.1 | 122.1 | -0.0 % |
| supply_current | fs | 118.8 | 119.4 | -0.5 % |
| offset_sigma | tt | 2.042 | 1.548 | +32.0 % |
| offset_sigma | ss_hot | 2.085 | 1.572 | +32.7 % |
| offset_sigma | ff_cold | 2.075 | 1.577 | +31.6 % |
| offset_sigma | sf | 2.022 | 1.531 | +32.1 % |
| offset_sigma | fs | 2.069 | 1.573 | +31.5 % |
| output_range | tt | 0.6611 | 0.6812 | -2.9 % |
| output_range | ss_hot | 0.6296 | 0.6432 | -2.1 % |
| output_range | ff_cold | 0.7083 | 0.709 | -0.1 % |
| output_range | sf | 0.6611 | 0.68 | -2.8 % |
| output_range | fs | 0.6611 | 0.6825 | -3.1 % |
| fom | tt | 732.7 | 755.5 | -3.0 % |
| fom | ss_hot | 593.8 | 622 | -4.5 % |
| fom | ff_cold | 834.6 | 849.3 | -1.7 % |
| fom | sf | 750.8 | 777.2 | -3.4 % |
| fom | fs | 710.2 | 729 | -2.6 % |

The phase margin two ways: the loop bench's double injection (pm_deg) and 180 degrees plus
the ac bench's open-loop phase at its unity-gain frequency (pm_open_deg).

| corner | pm_open_deg | pm_deg | difference |
|---|---|---|---|
| tt | 67.54 | 68.37 | +0.83 |
| ss_hot | 67.42 | 68.27 | +0.85 |
| ff_cold | 68.65 | 69.42 | +0.77 |
| sf | 67.26 | 68.11 | +0.85 |
| fs | 67.99 | 68.79 | +0.80 |
