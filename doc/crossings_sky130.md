# Crossings study of sky130

Written by `make crossings KIT=sky130` (scripts/crossings.py): signoff's ss_hot and ff_cold decks
of the ac, loop and range benches from the last `signoff run`, run again by ngspice on the
schematic with the temperature and supply changed: slow at -40 C and fast at 125 C, each at
the full 1.8 V and at 90 % of it. Outside CI; a row missed here is listed in signoff/pending.

| row | limit | ss_cold 100 % | ss_cold 90 % | ff_hot 100 % | ff_hot 90 % |
|---|---|---|---|---|---|
| dc_gain | >= 38 | 47.48 | 46.39 | 45.1 | 44.2 |
| gbw | >= 20 | 36.91 | 35.22 | 26.86 | 26.24 |
| phase_margin | >= 55 | 68.04 | 69.34 | 69.88 | 70.82 |
| supply_current | <= 250 | 116.6 | 117.2 | 125.4 | 125.6 |
| output_range | >= 0.6 | 0.7 | 0.6813 | 0.6533 | 0.632 |

Misses: none.
