# Crossings study of sky130

Written by `make crossings KIT=sky130` (scripts/crossings.py): signoff's ss_hot and ff_cold decks
of the ac, loop and range benches from the last `signoff run`, run again by ngspice on the
schematic with the temperature and supply changed: slow at -40 C and fast at 125 C, each at
the full 1.8 V and at 90 % of it. Outside CI; a row missed here is listed in signoff/pending.

| row | limit | ss_cold 100 % | ss_cold 90 % | ff_hot 100 % | ff_hot 90 % |
|---|---|---|---|---|---|
| dc_gain | >= 38 | 47.58 | 45.96 | 44.91 | 44 |
| gbw | >= 20 | 34.45 | 30.26 | 25.49 | 24.86 |
| phase_margin | >= 55 | 60.73 | 62.99 | 62.85 | 63.89 |
| supply_current | <= 250 | 114.9 | 114.3 | 123 | 122.8 |
| output_range | >= 0.6 | 0.7052 | 0.6865 | 0.6507 | 0.6301 |

Misses: none.
