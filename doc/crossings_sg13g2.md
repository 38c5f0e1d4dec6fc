# Crossings study of sg13g2

Written by `make crossings KIT=sg13g2` (scripts/crossings.py): signoff's ss_hot and ff_cold decks
of the ac, loop and range benches from the last `signoff run`, run again by ngspice on the
netlist that Magic extracted from the layout with the temperature and supply changed: slow at -40 C and fast at 125 C, each at
the full 1.2 V and at 90 % of it. Outside CI; a row missed here is listed in signoff/pending.

| row | limit | ss_cold 100 % | ss_cold 90 % | ff_hot 100 % | ff_hot 90 % |
|---|---|---|---|---|---|
| dc_gain | >= 38 | 43.23 | 42.11 | 40.9 | 40.34 |
| gbw | >= 20 | 34.04 | 32.99 | 26.05 | 25.23 |
| phase_margin | >= 55 | 62.53 | 64.8 | 65.01 | 66.03 |
| supply_current | <= 250 | 131.4 | 132.2 | 155.9 | 155.4 |
| output_range | >= 0.6 | 0.7396 | 0.7277 | 0.6288 | 0.6075 |

Misses: none.
