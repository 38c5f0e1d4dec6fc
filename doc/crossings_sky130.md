# Crossings study of sky130

Written by `make crossings KIT=sky130` (scripts/crossings.py). The ss_hot and ff_cold decks of the
ac, loop and range benches are run again by ngspice with the temperature and supply changed: slow
at -40 C and fast at 125 C, each at the full 1.8 V and at 90 % of it. The extracted decks are
those of the `signoff run signoff/ota_sky130.toml` of 2026-12-26, on the netlist that Magic
extracted from the top cell; the schematic decks come from `signoff sim --schematic --samples 0`
on the same design files. Outside CI; a row missed here is listed in signoff/pending.

| row | limit | netlist | ss_cold 100 % | ss_cold 90 % | ff_hot 100 % | ff_hot 90 % |
|---|---|---|---|---|---|---|
| dc_gain | >= 38 | schematic | 46.17 | 45.28 | 43.84 | 43.22 |
| dc_gain | >= 38 | extracted | 46.19 | 45.29 | 43.82 | 43.2 |
| gbw | >= 20 | schematic | 50.8 | 48.65 | 38.2 | 37.07 |
| gbw | >= 20 | extracted | 48.09 | 46.26 | 36.7 | 35.68 |
| phase_margin | >= 55 | schematic | 66.46 | 67.3 | 67.99 | 68.61 |
| phase_margin | >= 55 | extracted | 58.34 | 59.89 | 60.19 | 61.01 |
| supply_current | <= 250 | schematic | 170.3 | 170.6 | 181.1 | 179.5 |
| supply_current | <= 250 | extracted | 169.5 | 169.9 | 181.7 | 180.1 |
| output_range | >= 0.6 | schematic | 0.7175 | 0.6778 | 0.6665 | 0.646 |
| output_range | >= 0.6 | extracted | 0.7193 | 0.6997 | 0.666 | 0.6455 |

Misses: none.
