# Crossings study of sky130

Written by `make crossings KIT=sky130` (scripts/crossings.py): signoff's ss_hot and ff_cold decks
of the ac, loop and range benches from the last `signoff run`, run again by ngspice on the
schematic with the temperature and supply changed: slow at -40 C and fast at 125 C, each at
the full 1.8 V and at 90 % of it. Outside CI; a row missed here is listed in signoff/pending.

| row | limit | ss_cold 100 % | ss_cold 90 % | ff_hot 100 % | ff_hot 90 % |
|---|---|---|---|---|---|
| dc_gain | >= 38 | 50.87 | 46.78 | 49 | 48.15 |
| gbw | >= 20 | 41.73 | 40.14 | 29.27 | 28.94 |
| phase_margin | >= 55 | 65.19 | 71.29 | 67.52 | 68.16 |
| supply_current | <= 250 | 166.8 | 186.6 | 168.8 | 169.4 |
| output_range | >= 0.6 | 0.6757 | 0.6328 | 0.6332 | 0.613 |

Misses: none.
