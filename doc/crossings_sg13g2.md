# Crossings study of sg13g2

Written by `make crossings KIT=sg13g2` (scripts/crossings.py): signoff's ss_hot and ff_cold decks
of the ac, loop and range benches from the last `signoff run`, run again by ngspice on the
schematic with the temperature and supply changed: slow at -40 C and fast at 125 C, each at
the full 1.2 V and at 90 % of it. Outside CI; a row missed here is listed in signoff/pending.

| row | limit | ss_cold 100 % | ss_cold 90 % | ff_hot 100 % | ff_hot 90 % |
|---|---|---|---|---|---|
| dc_gain | >= 38 | 44.54 | 42.53 | 40.85 | 40.17 |
| gbw | >= 20 | 37.2 | 36.48 | 28.1 | 27.23 |
| phase_margin | >= 55 | 60.96 | 65.26 | 65.47 | 66.82 |
| supply_current | <= 250 | 101.1 | 104.2 | 122.9 | 123 |
| output_range | >= 0.6 | 0.7182 | 0.729 | 0.6241 | 0.6114 |

Misses: none.
