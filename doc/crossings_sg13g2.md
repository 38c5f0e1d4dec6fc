# Crossings study of sg13g2

Written by `make crossings KIT=sg13g2` (scripts/crossings.py): signoff's ss_hot and ff_cold decks
of the ac, loop and range benches from the last `signoff run`, run again by ngspice on the
schematic with the temperature and supply changed: slow at -40 C and fast at 125 C, each at
the full 1.2 V and at 90 % of it. Outside CI; a row missed here is listed in signoff/pending.

| row | limit | ss_cold 100 % | ss_cold 90 % | ff_hot 100 % | ff_hot 90 % |
|---|---|---|---|---|---|
| dc_gain | >= 38 | 43.56 | 40.17 | 40.11 | 39.28 |
| gbw | >= 20 | 33.97 | 35.27 | 29.82 | 29.05 |
| phase_margin | >= 55 | 61.89 | 68.12 | 66.2 | 67.67 |
| supply_current | <= 250 | 125.7 | 134.6 | 176.9 | 177.3 |
| output_range | >= 0.6 | 0.6899 | 0.7013 | 0.6008 | 0.5831 (missed) |

Misses: output_range at ff_hot, 90 % supply: 0.5831.
