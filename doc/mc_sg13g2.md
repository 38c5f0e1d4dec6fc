# mc-full of sg13g2

Written by `make mc-full KIT=sg13g2` (scripts/mc_full.py): `signoff sim signoff/ota_sg13g2.toml BENCH
--schematic --samples 300 --corner CORNER` for the ac, loop and offset benches, with signoff's
fixed mismatch seeds (samples 1 to 300). A miss is a sample outside its row's limit; the
offset row is the sigma of the samples.

| row | corner | samples | least | greatest | limit | misses |
|---|---|---|---|---|---|---|
| dc_gain_mismatch | tt | 300 | 42.21 | 42.84 | >= 38 | 0 |
| dc_gain_mismatch | ss_hot | 300 | 40.71 | 41.13 | >= 38 | 0 |
| dc_gain_mismatch | ff_cold | 300 | 43.73 | 44.64 | >= 38 | 0 |
| gbw_mismatch | tt | 300 | 29.87 | 35.59 | >= 20 | 0 |
| gbw_mismatch | ss_hot | 300 | 24.37 | 27.87 | >= 20 | 0 |
| gbw_mismatch | ff_cold | 300 | 36.31 | 44.94 | >= 20 | 0 |
| phase_margin_mismatch | tt | 300 | 62 | 65.03 | >= 55 | 0 |
| phase_margin_mismatch | ss_hot | 300 | 65.19 | 67.31 | >= 55 | 0 |
| phase_margin_mismatch | ff_cold | 300 | 57.89 | 62.02 | >= 55 | 0 |
| supply_current_mismatch | tt | 300 | 109 | 115 | <= 250 | 0 |
| supply_current_mismatch | ss_hot | 300 | 112.7 | 117.7 | <= 250 | 0 |
| supply_current_mismatch | ff_cold | 300 | 107.2 | 114.5 | <= 250 | 0 |
| offset_sigma | tt | sigma of 300 | 0.7847 | 0.7847 | <= 3 | 0 |
| offset_sigma | ss_hot | sigma of 300 | 0.8217 | 0.8217 | <= 3 | 0 |
| offset_sigma | ff_cold | sigma of 300 | 0.7469 | 0.7469 | <= 3 | 0 |

Misses: none.
