# mc-full of sg13g2

Written by `make mc-full KIT=sg13g2` (scripts/mc_full.py): `signoff sim signoff/ota_sg13g2.toml BENCH
--schematic --samples 300 --corner CORNER` for the ac, loop and offset benches, with signoff's
fixed mismatch seeds (samples 1 to 300). A miss is a sample outside its row's limit; the
offset row is the sigma of the samples.

| row | corner | samples | least | greatest | limit | misses |
|---|---|---|---|---|---|---|
| dc_gain_mismatch | tt | 300 | 42.01 | 42.31 | >= 38 | 0 |
| dc_gain_mismatch | ss_hot | 300 | 40.97 | 41.18 | >= 38 | 0 |
| dc_gain_mismatch | ff_cold | 300 | 43.03 | 43.44 | >= 38 | 0 |
| gbw_mismatch | tt | 300 | 31.71 | 35.08 | >= 20 | 0 |
| gbw_mismatch | ss_hot | 300 | 25.31 | 27.51 | >= 20 | 0 |
| gbw_mismatch | ff_cold | 300 | 39.42 | 44.23 | >= 20 | 0 |
| phase_margin_mismatch | tt | 300 | 63.55 | 65.64 | >= 55 | 0 |
| phase_margin_mismatch | ss_hot | 300 | 65.59 | 67.19 | >= 55 | 0 |
| phase_margin_mismatch | ff_cold | 300 | 60.58 | 63.32 | >= 55 | 0 |
| supply_current_mismatch | tt | 300 | 154.4 | 160.4 | <= 250 | 0 |
| supply_current_mismatch | ss_hot | 300 | 158.2 | 163 | <= 250 | 0 |
| supply_current_mismatch | ff_cold | 300 | 153.4 | 160.8 | <= 250 | 0 |
| offset_sigma | tt | sigma of 300 | 0.6855 | 0.6855 | <= 3 | 0 |
| offset_sigma | ss_hot | sigma of 300 | 0.7206 | 0.7206 | <= 3 | 0 |
| offset_sigma | ff_cold | sigma of 300 | 0.6718 | 0.6718 | <= 3 | 0 |

Misses: none.
