# Crossings study of sg13g2

Written by `make crossings KIT=sg13g2` (scripts/crossings.py): signoff's ss_hot and ff_cold decks
of the ac, loop and range benches from the last `signoff run`, run again by ngspice on the
netlist that Magic extracted from the layout with the temperature and supply changed: slow at -40 C and fast at 125 C, each at
the full 1.2 V and at 90 % of it. Outside CI; a row missed here is listed in signoff/pending.

| row | limit | ss_cold 100 % | ss_cold 90 % | ff_hot 100 % | ff_hot 90 % |
|---|---|---|---|---|---|
| dc_gain | >= 38 | 43.35 | 41.77 | 41.19 | 40.58 |
| gbw | >= 20 | 37.13 | 36.57 | 28.04 | 27.11 |
| phase_margin | >= 55 | 59.67 | 62.76 | 62.02 | 63.1 |
| supply_current | <= 250 | 145.5 | 148.1 | 170.8 | 170.2 |
| output_range | >= 0.6 | 0.7362 | 0.7171 | 0.6303 | 0.6075 |

Misses: none.
