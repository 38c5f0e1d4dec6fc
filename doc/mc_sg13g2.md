# mc-full of sg13g2

Written by `make mc-full KIT=sg13g2` (scripts/mc_full.py): `signoff sim signoff/ota_sg13g2.toml BENCH
--schematic --samples 300 --corner CORNER` for the ac, loop and offset benches, with signoff's
fixed mismatch seeds (samples 1 to 300). A miss is a sample outside its row's limit; the
offset row is the sigma of the samples.

| row | corner | samples | least | greatest | limit | misses |
|---|---|---|---|---|---|---|
| dc_gain_mismatch | tt | 300 | 41.77 | 42.07 | >= 38 | 0 |
| dc_gain_mismatch | ss_hot | 300 | 40.64 | 40.85 | >= 38 | 0 |
| dc_gain_mismatch | ff_cold | 300 | 42.92 | 43.35 | >= 38 | 0 |
| gbw_mismatch | tt | 300 | 29.13 | 32.56 | >= 20 | 0 |
| gbw_mismatch | ss_hot | 300 | 23.25 | 25.47 | >= 20 | 0 |
| gbw_mismatch | ff_cold | 300 | 36.23 | 41.19 | >= 20 | 0 |
| phase_margin_mismatch | tt | 300 | 67.01 | 69.21 | >= 55 | 0 |
| phase_margin_mismatch | ss_hot | 300 | 69.11 | 70.7 | >= 55 | 0 |
| phase_margin_mismatch | ff_cold | 300 | 64.04 | 66.98 | >= 55 | 0 |
| supply_current_mismatch | tt | 300 | 140.1 | 145.8 | <= 250 | 0 |
| supply_current_mismatch | ss_hot | 300 | 144 | 148.5 | <= 250 | 0 |
| supply_current_mismatch | ff_cold | 300 | 138.9 | 145.8 | <= 250 | 0 |
| offset_sigma | tt | sigma of 300 | 0.7457 | 0.7457 | <= 3 | 0 |
| offset_sigma | ss_hot | sigma of 300 | 0.777 | 0.777 | <= 3 | 0 |
| offset_sigma | ff_cold | sigma of 300 | 0.7195 | 0.7195 | <= 3 | 0 |

Misses: none.
