# Crossings study of sky130

Written by `make crossings KIT=sky130` (scripts/crossings.py): signoff's ss_hot and ff_cold decks
of the ac, loop and range benches from the last `signoff run`, run again by ngspice on the
schematic with the temperature and supply changed: slow at -40 C and fast at 125 C, each at
the full 1.8 V and at 90 % of it. Outside CI; a row missed here is listed in signoff/pending.

| row | limit | ss_cold 100 % | ss_cold 90 % | ff_hot 100 % | ff_hot 90 % |
|---|---|---|---|---|---|
| dc_gain | >= 38 | 44.51 | 42.61 | 43.13 | 42.33 |
| gbw | >= 20 | 45.57 | 44.21 | 36.14 | 35.36 |
| phase_margin | >= 55 | 62.57 | 66.66 | 60.97 | 62.58 |
| supply_current | <= 250 | 134.9 | 143.2 | 143.8 | 144.7 |
| output_range | >= 0.6 | 0.732 | 0.6996 | 0.6806 | 0.6568 |

Misses: none.
