# mc-full of sky130

Written by `make mc-full KIT=sky130` (scripts/mc_full.py): `signoff sim signoff/ota_sky130.toml BENCH
--schematic --samples 300 --corner CORNER` for the ac, loop and offset benches, with signoff's
fixed mismatch seeds (samples 1 to 300). A miss is a sample outside its row's limit; the
offset row is the sigma of the samples.

| row | corner | samples | least | greatest | limit | misses |
|---|---|---|---|---|---|---|
| dc_gain_mismatch | tt | 300 | 49.72 | 51.23 | >= 38 | 0 |
| dc_gain_mismatch | ss_hot | 300 | 49.17 | 50.48 | >= 38 | 0 |
| dc_gain_mismatch | ff_cold | 300 | 49.74 | 51.46 | >= 38 | 0 |
| gbw_mismatch | tt | 300 | 34.02 | 38.4 | >= 20 | 0 |
| gbw_mismatch | ss_hot | 300 | 29.44 | 32.54 | >= 20 | 0 |
| gbw_mismatch | ff_cold | 300 | 37.18 | 42.95 | >= 20 | 0 |
| phase_margin_mismatch | tt | 300 | 63.54 | 67.39 | >= 55 | 0 |
| phase_margin_mismatch | ss_hot | 300 | 64 | 67.22 | >= 55 | 0 |
| phase_margin_mismatch | ff_cold | 300 | 63.55 | 67.99 | >= 55 | 0 |
| supply_current_mismatch | tt | 300 | 162.9 | 172.8 | <= 250 | 0 |
| supply_current_mismatch | ss_hot | 300 | 165.6 | 174.2 | <= 250 | 0 |
| supply_current_mismatch | ff_cold | 300 | 159.7 | 170.9 | <= 250 | 0 |
| offset_sigma | tt | sigma of 300 | 1.597 | 1.597 | <= 3 | 0 |
| offset_sigma | ss_hot | sigma of 300 | 1.611 | 1.611 | <= 3 | 0 |
| offset_sigma | ff_cold | sigma of 300 | 1.592 | 1.592 | <= 3 | 0 |

Misses: none.
