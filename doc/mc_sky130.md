# mc-full of sky130

Written by `make mc-full KIT=sky130` (scripts/mc_full.py): `signoff sim signoff/ota_sky130.toml BENCH
--schematic --samples 300 --corner CORNER` for the ac, loop and offset benches, with signoff's
fixed mismatch seeds (samples 1 to 300). A miss is a sample outside its row's limit; the
offset row is the sigma of the samples.

| row | corner | samples | least | greatest | limit | misses |
|---|---|---|---|---|---|---|
| dc_gain_mismatch | tt | 300 | 45.11 | 45.74 | >= 38 | 0 |
| dc_gain_mismatch | ss_hot | 300 | 44.53 | 45.1 | >= 38 | 0 |
| dc_gain_mismatch | ff_cold | 300 | 45.01 | 45.71 | >= 38 | 0 |
| gbw_mismatch | tt | 300 | 41.88 | 50.26 | >= 20 | 0 |
| gbw_mismatch | ss_hot | 300 | 36.67 | 42.47 | >= 20 | 0 |
| gbw_mismatch | ff_cold | 300 | 44.46 | 55.57 | >= 20 | 0 |
| phase_margin_mismatch | tt | 300 | 64.69 | 68.86 | >= 55 | 0 |
| phase_margin_mismatch | ss_hot | 300 | 65.04 | 68.49 | >= 55 | 0 |
| phase_margin_mismatch | ff_cold | 300 | 65.04 | 69.9 | >= 55 | 0 |
| supply_current_mismatch | tt | 300 | 168.8 | 181.6 | <= 250 | 0 |
| supply_current_mismatch | ss_hot | 300 | 175.1 | 186.2 | <= 250 | 0 |
| supply_current_mismatch | ff_cold | 300 | 162.6 | 177.1 | <= 250 | 0 |
| offset_sigma | tt | sigma of 300 | 1.544 | 1.544 | <= 3 | 0 |
| offset_sigma | ss_hot | sigma of 300 | 1.566 | 1.566 | <= 3 | 0 |
| offset_sigma | ff_cold | sigma of 300 | 1.579 | 1.579 | <= 3 | 0 |

Misses: none.
