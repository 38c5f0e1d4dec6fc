# mc-full of sky130

Written by `make mc-full KIT=sky130` (scripts/mc_full.py): `signoff sim signoff/ota_sky130.toml BENCH
--schematic --samples 300 --corner CORNER` for the ac, loop and offset benches, with signoff's
fixed mismatch seeds (samples 1 to 300). A miss is a sample outside its row's limit; the
offset row is the sigma of the samples.

| row | corner | samples | least | greatest | limit | misses |
|---|---|---|---|---|---|---|
| dc_gain_mismatch | tt | 300 | 43.45 | 44.82 | >= 38 | 0 |
| dc_gain_mismatch | ss_hot | 300 | 43.57 | 44.75 | >= 38 | 0 |
| dc_gain_mismatch | ff_cold | 300 | 42.98 | 44.59 | >= 38 | 0 |
| gbw_mismatch | tt | 300 | 38.26 | 45.48 | >= 20 | 0 |
| gbw_mismatch | ss_hot | 300 | 34.09 | 39.19 | >= 20 | 0 |
| gbw_mismatch | ff_cold | 300 | 41 | 50.62 | >= 20 | 0 |
| phase_margin_mismatch | tt | 300 | 57.72 | 64.28 | >= 55 | 0 |
| phase_margin_mismatch | ss_hot | 300 | 56.43 | 62.05 | >= 55 | 0 |
| phase_margin_mismatch | ff_cold | 300 | 58.95 | 66.44 | >= 55 | 0 |
| supply_current_mismatch | tt | 300 | 132.8 | 146.1 | <= 250 | 0 |
| supply_current_mismatch | ss_hot | 300 | 137.4 | 148.7 | <= 250 | 0 |
| supply_current_mismatch | ff_cold | 300 | 127.9 | 143.4 | <= 250 | 0 |
| offset_sigma | tt | sigma of 300 | 1.643 | 1.643 | <= 3 | 0 |
| offset_sigma | ss_hot | sigma of 300 | 1.61 | 1.61 | <= 3 | 0 |
| offset_sigma | ff_cold | sigma of 300 | 1.698 | 1.698 | <= 3 | 0 |

Misses: none.
