# Crossings study of sky130

Written by `make crossings KIT=sky130` (scripts/crossings.py): signoff's ss_hot and ff_cold decks
of the ac, loop and range benches from the `signoff run` of 2026-12-26, run again by ngspice on the
schematic with the temperature and supply changed: slow at -40 C and fast at 125 C, each at
the full 1.8 V and at 90 % of it. Outside CI; a row missed here is listed in signoff/pending.

| row | limit | ss_cold 100 % | ss_cold 90 % | ff_hot 100 % | ff_hot 90 % |
|---|---|---|---|---|---|
| dc_gain | >= 38 | 46.17 | 45.28 | 43.84 | 43.22 |
| gbw | >= 20 | 50.89 | 48.74 | 38.26 | 37.13 |
| phase_margin | >= 55 | 66.97 | 67.76 | 68.47 | 69.09 |
| supply_current | <= 250 | 170.3 | 170.6 | 181.1 | 179.5 |
| output_range | >= 0.6 | 0.7157 | 0.6979 | 0.6666 | 0.6461 |

Misses: none.
