# mc-full of sky130

Written by `make mc-full KIT=sky130` (scripts/mc_full.py): `signoff sim signoff/ota_sky130.toml BENCH
--schematic --samples 300 --corner CORNER` for the ac, loop and offset benches, with signoff's
fixed mismatch seeds (samples 1 to 300). A miss is a sample outside its row's limit; the
offset row is the sigma of the samples.

| row | corner | samples | least | greatest | limit | misses |
|---|---|---|---|---|---|---|
| dc_gain_mismatch | tt | 300 | 46.34 | 47.28 | >= 38 | 0 |
| dc_gain_mismatch | ss_hot | 300 | 45.84 | 46.64 | >= 38 | 0 |
| dc_gain_mismatch | ff_cold | 300 | 45.94 | 47 | >= 38 | 0 |
| gbw_mismatch | tt | 300 | 28.79 | 33.27 | >= 20 | 0 |
| gbw_mismatch | ss_hot | 300 | 24.84 | 27.93 | >= 20 | 0 |
| gbw_mismatch | ff_cold | 300 | 30.8 | 36.87 | >= 20 | 0 |
| phase_margin_mismatch | tt | 300 | 57.72 | 62.85 | >= 55 | 0 |
| phase_margin_mismatch | ss_hot | 300 | 58.74 | 62.89 | >= 55 | 0 |
| phase_margin_mismatch | ff_cold | 300 | 58.38 | 64.44 | >= 55 | 0 |
| supply_current_mismatch | tt | 300 | 115.2 | 123.2 | <= 250 | 0 |
| supply_current_mismatch | ss_hot | 300 | 118.9 | 125.9 | <= 250 | 0 |
| supply_current_mismatch | ff_cold | 300 | 111.1 | 120.4 | <= 250 | 0 |
| offset_sigma | tt | sigma of 300 | 1.49 | 1.49 | <= 3 | 0 |
| offset_sigma | ss_hot | sigma of 300 | 1.526 | 1.526 | <= 3 | 0 |
| offset_sigma | ff_cold | sigma of 300 | 1.509 | 1.509 | <= 3 | 0 |

Misses: none.
