# The amplifier of sg13g2 composed of its extracted rows

Here the amplifier is simulated with each of its 6 rows replaced by that row's own RC extraction, the rows joined by ideal wires, so the figures carry the wiring inside the rows and none of the columns of the top cell. We hold the model with the rows' wiring estimate to them. The row netlists are those of signoff run signoff/ota_sg13g2.toml of 2026-12-26 (design files of digest 2fbd438a0c68). The page was written by `scripts/rows_ota.py sg13g2 --per-row --out doc/rows_ota_sg13g2.md --jobs 8`, which runs `signoff sim` on the ac and loop benches with `--schematic --samples 0` on a copy of signoff/ota_sg13g2.toml whose ota cell points at the composed netlist (build/rows_ota/sg13g2/ota_rows.spice).

## Wiring capacitance of each net

The estimate is that of `temvc wiring --kit sg13g2 --csv`, summed over the 6 rows. The extracted figure is the sum of every capacitor with one end on the net in the rows' netlists: a capacitor between two nets counts on each, and one between two pieces of the same net counts on neither. A net whose estimate is more than 25 % away from its extracted capacitance is marked.

| net | estimate | extracted | extracted by row | estimate / extracted | outside |
|---|---|---|---|---|---|
| da | 25.3 fF | 25.1 fF | 18.4 in p1p0_row, 6.7 in vc_row | 1.01 |  |
| db | 24.7 fF | 24.5 fF | 18.7 in p1p0_row, 5.8 in vc_row | 1.01 |  |
| ibias | 162.6 fF | 162.4 fF | 162.4 in n2_row | 1.00 |  |
| inn | 36.5 fF | 36.5 fF | 19.7 in p3_row, 16.7 in vc_row | 1.00 |  |
| inp | 33.7 fF | 33.7 fF | 18.2 in p3_row, 15.5 in vc_row | 1.00 |  |
| ob | 22.9 fF | 22.7 fF | 14.5 in n3_row, 8.3 in p1p0_row | 1.01 |  |
| out | 19.8 fF | 19.5 fF | 13.7 in p1p0_row, 5.8 in n3_row | 1.02 |  |
| pbias | 116.6 fF | 114.3 fF | 87.4 in p2_row, 26.9 in n2_row | 1.02 |  |
| t | 109.1 fF | 111.9 fF | 90.5 in p3_row, 21.4 in p2_row | 0.98 |  |
| vdd | 120.4 fF | 145.2 fF | 84.4 in p2_row, 39.9 in p1p0_row, 21.0 in vc_row | 0.83 |  |
| vss | 148.7 fF | 203.9 fF | 160.2 in n2_row, 27.9 in vc_row, 15.8 in n3_row | 0.73 | yes |
| xa | 87.2 fF | 85.7 fF | 42.0 in p3_row, 26.5 in n2_row, 17.3 in vc_row | 1.02 |  |
| xb | 85.5 fF | 84.5 fF | 35.1 in p3_row, 33.3 in n2_row, 16.1 in vc_row | 1.01 |  |

## Gain, GBW and phase margin

The model is `temvc model --kit sg13g2 --csv` without the wiring (`--wiring none`) and with the rows' wiring (`--wiring rows`). The schematic figures are simulated here with signoff/ota_sg13g2.toml. The model with the rows' wiring must hold the composed phase margin within 1.5 deg and the composed GBW within 5 %.

### tt

| figure | schematic | model, no wiring | model, rows' wiring | composed | model against composed |
|---|---|---|---|---|---|
| gain (dB) | 41.94 | 40.58 | 40.58 | 41.96 | -1.38 dB |
| GBW (MHz) | 30.87 | 28.25 | 28.14 | 30.05 | -6.4 % |
| phase margin (deg) | 68.10 | 64.36 | 59.78 | 65.08 | -5.30 deg |

### ss_hot

| figure | schematic | model, no wiring | model, rows' wiring | composed | model against composed |
|---|---|---|---|---|---|
| gain (dB) | 40.76 | 39.70 | 39.70 | 40.77 | -1.06 dB |
| GBW (MHz) | 24.32 | 22.51 | 22.42 | 23.75 | -5.6 % |
| phase margin (deg) | 69.89 | 65.84 | 61.45 | 66.92 | -5.47 deg |

### ff_cold

| figure | schematic | model, no wiring | model, rows' wiring | composed | model against composed |
|---|---|---|---|---|---|
| gain (dB) | 43.14 | 41.36 | 41.36 | 43.18 | -1.82 dB |
| GBW (MHz) | 38.87 | 34.84 | 34.70 | 37.70 | -8.0 % |
| phase margin (deg) | 65.53 | 62.22 | 57.45 | 62.48 | -5.03 deg |

### sf

| figure | schematic | model, no wiring | model, rows' wiring | composed | model against composed |
|---|---|---|---|---|---|
| gain (dB) | 42.05 | 40.69 | 40.69 | 42.07 | -1.38 dB |
| GBW (MHz) | 30.74 | 28.19 | 28.08 | 29.92 | -6.2 % |
| phase margin (deg) | 67.76 | 63.97 | 59.32 | 64.71 | -5.39 deg |

### fs

| figure | schematic | model, no wiring | model, rows' wiring | composed | model against composed |
|---|---|---|---|---|---|
| gain (dB) | 41.88 | 40.51 | 40.51 | 41.91 | -1.40 dB |
| GBW (MHz) | 31.11 | 28.40 | 28.29 | 30.29 | -6.6 % |
| phase margin (deg) | 68.32 | 64.67 | 60.15 | 65.33 | -5.18 deg |

## One row extracted at a time

At ff_cold, one row is extracted and the others stay on their schematics (designs/sg13g2/ROW.spice). The drop is the schematic's phase margin (65.53 deg) less the composed one.

| row | phase margin | drop | GBW | gain |
|---|---|---|---|---|
| p2_row | 65.55 deg | -0.01 deg | 38.89 MHz | 43.13 dB |
| p3_row | 65.23 deg | 0.31 deg | 38.84 MHz | 43.14 dB |
| p1p0_row | 64.22 deg | 1.32 deg | 38.47 MHz | 43.14 dB |
| vc_row | 64.82 deg | 0.72 deg | 38.71 MHz | 43.14 dB |
| n2_row | 65.09 deg | 0.45 deg | 38.42 MHz | 43.19 dB |
| n3_row | 65.21 deg | 0.33 deg | 38.73 MHz | 43.14 dB |

## Model with the top cell's wiring

With `--wiring top` the model also carries the columns of the top cell, so it is held to the extracted top cell of the same signoff run (its spec/values.csv at nominal conditions), with the same tolerances. No simulation is run for this table.

| corner | phase margin, model | phase margin, extracted | difference | GBW, model | GBW, extracted | error |
|---|---|---|---|---|---|---|
| tt | 58.51 deg | 64.02 deg | -5.51 deg | 28.06 MHz | 30.06 MHz | -6.6 % |
| ss_hot | 60.22 deg | 65.89 deg | -5.67 deg | 22.36 MHz | 23.71 MHz | -5.7 % |
| ff_cold | 56.15 deg | 61.38 deg | -5.23 deg | 34.61 MHz | 37.76 MHz | -8.3 % |
| sf | 58.05 deg | 63.65 deg | -5.60 deg | 28.01 MHz | 29.92 MHz | -6.4 % |
| fs | 58.90 deg | 64.27 deg | -5.38 deg | 28.22 MHz | 30.29 MHz | -6.8 % |
