# Crossings study of sg13g2

Written by `make crossings KIT=sg13g2` (scripts/crossings.py). The ss_hot and ff_cold decks of the
ac, loop and range benches are run again by ngspice with the temperature and supply changed: slow
at -40 C and fast at 125 C, each at the full 1.2 V and at 90 % of it. The extracted decks are
those of the `signoff run signoff/ota_sg13g2.toml` of 2026-12-26, on the netlist that Magic
extracted from the top cell; the schematic decks come from `signoff sim --schematic --samples 0`
on the same design files. Outside CI; a row missed here is listed in signoff/pending.

| row | limit | netlist | ss_cold 100 % | ss_cold 90 % | ff_hot 100 % | ff_hot 90 % |
|---|---|---|---|---|---|---|
| dc_gain | >= 38 | schematic | 43.25 | 42.14 | 40.91 | 40.35 |
| dc_gain | >= 38 | extracted | 43.23 | 42.11 | 40.9 | 40.34 |
| gbw | >= 20 | schematic | 35.02 | 33.81 | 26.73 | 25.85 |
| gbw | >= 20 | extracted | 34.04 | 32.99 | 26.05 | 25.23 |
| phase_margin | >= 55 | schematic | 66.82 | 68.68 | 68.9 | 69.75 |
| phase_margin | >= 55 | extracted | 62.54 | 64.81 | 65.01 | 66.03 |
| supply_current | <= 250 | schematic | 131.4 | 132 | 155.8 | 155.3 |
| supply_current | <= 250 | extracted | 131.4 | 132.2 | 155.9 | 155.4 |
| output_range | >= 0.6 | schematic | 0.7402 | 0.7285 | 0.629 | 0.6088 |
| output_range | >= 0.6 | extracted | 0.74 | 0.7281 | 0.6291 | 0.6078 |

Misses: none.
