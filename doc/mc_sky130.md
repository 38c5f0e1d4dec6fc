# mc-full of sky130

Written by `make mc-full KIT=sky130` (scripts/mc_full.py): `signoff sim signoff/ota_sky130.toml BENCH
--schematic --samples 300 --corner CORNER` for the ac, loop and offset benches, with signoff's
fixed mismatch seeds (samples 1 to 300). A miss is a sample outside its row's limit; the
offset row is the sigma of the samples.

| row | corner | samples | least | greatest | limit | misses |
|---|---|---|---|---|---|---|
| dc_gain_mismatch | tt | 300 | 46.21 | 47.48 | >= 38 | 0 |
| dc_gain_mismatch | ss_hot | 300 | 45.53 | 46.62 | >= 38 | 0 |
| dc_gain_mismatch | ff_cold | 300 | 46.16 | 47.62 | >= 38 | 0 |
| gbw_mismatch | tt | 300 | 30.4 | 36.01 | >= 20 | 0 |
| gbw_mismatch | ss_hot | 300 | 26.25 | 30.12 | >= 20 | 0 |
| gbw_mismatch | ff_cold | 300 | 32.27 | 39.7 | >= 20 | 0 |
| phase_margin_mismatch | tt | 300 | 65.62 | 69.98 | >= 55 | 0 |
| phase_margin_mismatch | ss_hot | 300 | 65.99 | 69.6 | >= 55 | 0 |
| phase_margin_mismatch | ff_cold | 300 | 66.31 | 71.27 | >= 55 | 0 |
| supply_current_mismatch | tt | 300 | 115.7 | 126.6 | <= 250 | 0 |
| supply_current_mismatch | ss_hot | 300 | 120.2 | 129.5 | <= 250 | 0 |
| supply_current_mismatch | ff_cold | 300 | 110.7 | 123.2 | <= 250 | 0 |
| offset_sigma | tt | sigma of 300 | 1.663 | 1.663 | <= 3 | 0 |
| offset_sigma | ss_hot | sigma of 300 | 1.679 | 1.679 | <= 3 | 0 |
| offset_sigma | ff_cold | sigma of 300 | 1.704 | 1.704 | <= 3 | 0 |

Misses: none.
