# Chosen sizing of sg13g2 against its schematic

Written by `make size KIT=sg13g2` (scripts/confirm_size.py): the equation model's prediction
(`temvc model --kit sg13g2 --csv`) beside `signoff sim signoff/ota_sg13g2.toml BENCH --schematic`
at every corner, at the nominal conditions of each row. The offset is the sigma of the
30 mismatch samples of each corner; the model's is its Pelgrom estimate.

| row | corner | model | schematic | model error |
|---|---|---|---|---|
| dc_gain | tt | 40.48 | 42.18 | -4.0 % |
| dc_gain | ss_hot | 39.74 | 41.1 | -3.3 % |
| dc_gain | ff_cold | 41.14 | 43.24 | -4.9 % |
| dc_gain | sf | 40.59 | 42.28 | -4.0 % |
| dc_gain | fs | 40.42 | 42.13 | -4.1 % |
| gbw | tt | 30.98 | 33.43 | -7.3 % |
| gbw | ss_hot | 24.83 | 26.37 | -5.8 % |
| gbw | ff_cold | 38.15 | 42 | -9.2 % |
| gbw | sf | 30.98 | 33.32 | -7.0 % |
| gbw | fs | 31.15 | 33.66 | -7.5 % |
| phase_margin | tt | 62.35 | 64.6 | -3.5 % |
| phase_margin | ss_hot | 63.52 | 66.36 | -4.3 % |
| phase_margin | ff_cold | 60.43 | 62 | -2.5 % |
| phase_margin | sf | 62 | 64.28 | -3.5 % |
| phase_margin | fs | 62.57 | 64.81 | -3.4 % |
| supply_current | tt | 157.3 | 157.6 | -0.1 % |
| supply_current | ss_hot | 160.6 | 160.8 | -0.1 % |
| supply_current | ff_cold | 157 | 157.3 | -0.2 % |
| supply_current | sf | 155.4 | 155.6 | -0.1 % |
| supply_current | fs | 159.2 | 159.4 | -0.1 % |
| offset_sigma | tt | 0.7489 | 0.742 | +0.9 % |
| offset_sigma | ss_hot | 0.7654 | 0.7697 | -0.6 % |
| offset_sigma | ff_cold | 0.7361 | 0.7264 | +1.3 % |
| offset_sigma | sf | 0.7432 | 0.7435 | -0.0 % |
| offset_sigma | fs | 0.7531 | 0.7547 | -0.2 % |
| output_range | tt | 0.6722 | 0.6994 | -3.9 % |
| output_range | ss_hot | 0.6264 | 0.6402 | -2.2 % |
| output_range | ff_cold | 0.6875 | 0.7287 | -5.7 % |
| output_range | sf | 0.6722 | 0.7005 | -4.0 % |
| output_range | fs | 0.6722 | 0.6993 | -3.9 % |
| fom | tt | 820.4 | 883.9 | -7.2 % |
| fom | ss_hot | 644.3 | 683.6 | -5.8 % |
| fom | ff_cold | 1013 | 1113 | -9.0 % |
| fom | sf | 830.3 | 892.3 | -6.9 % |
| fom | fs | 815.3 | 879.8 | -7.3 % |

The phase margin two ways: the loop bench's double injection (pm_deg) and 180 degrees plus
the ac bench's open-loop phase at its unity-gain frequency (pm_open_deg).

| corner | pm_open_deg | pm_deg | difference |
|---|---|---|---|
| tt | 62.61 | 64.60 | +1.99 |
| ss_hot | 64.56 | 66.36 | +1.80 |
| ff_cold | 59.78 | 62.00 | +2.22 |
| sf | 62.27 | 64.28 | +2.01 |
| fs | 62.84 | 64.81 | +1.97 |
