# Crossings study of sky130

Written by `make crossings KIT=sky130` (scripts/crossings.py): signoff's ss_hot and ff_cold decks
of the ac, loop and range benches from the last `signoff run`, run again by ngspice on the
schematic with the temperature and supply changed: slow at -40 C and fast at 125 C, each at
the full 1.8 V and at 90 % of it. Outside CI; a row missed here is listed in signoff/pending.

| row | limit | ss_cold 100 % | ss_cold 90 % | ff_hot 100 % | ff_hot 90 % |
|---|---|---|---|---|---|
| dc_gain | >= 38 | 49.7 | 45.7 | 48.09 | 47.25 |
| gbw | >= 20 | 41.89 | 39.7 | 29.34 | 28.98 |
| phase_margin | >= 55 | 65.52 | 71.67 | 67.71 | 68.34 |
| supply_current | <= 250 | 166.7 | 185.9 | 168.8 | 169.3 |
| output_range | >= 0.6 | 0.6984 | 0.6575 | 0.6419 | 0.6242 |

Misses: none.
