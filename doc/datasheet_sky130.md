# SKY130 OTA datasheet

The `ota` is the folded voltage-combiner biased single-stage OTA of temvc, sized and drawn for SKY130 at a 1.8 V supply. The voltage combiner takes the place of a symmetrical OTA's tail source and drives the sources of the input pair in antiphase to their gates, and the whole amplifier is biased from a 10 uA current into ibias.

Every figure on this sheet is from signoff run signoff/ota_sky130.toml of 2026-12-26 15:35 UTC (SIGNOFF PASS), as copied into designs/sky130/figures.csv. The sheet is written by `make datasheet KIT=sky130` (scripts/datasheet.py), and `scripts/datasheet.py sky130 --check` rebuilds its text from the figures and compares it with this file.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | positive supply, 1.8 V nominal |
| vss | supply | ground |
| inp | input | non-inverting input, common mode 0.965 V in the benches, which drive it from an ideal source |
| inn | input | inverting input |
| out | output | single-ended output, specified into 5 pF, which is also the least load: the load compensates the amplifier, and a lighter load lowers the phase margin, which its row holds at 5 pF only |
| ibias | input | bias reference, 10 uA sourced into the pin from vdd |

## Specification

Each row gives the worst figure of the run over every corner, mismatch sample and operating point that the row names, on the extracted netlist. Binding rows must be met for signoff to pass, while stretch rows are goals whose misses are reported only. The margin is the distance from the worst figure to the limit, positive inside the limit, in the row's unit and in per cent of the limit.

| Row | Parameter | Limit | Worst | Unit | At | Margin | Margin (%) | Status |
|---|---|---|---|---|---|---|---|---|
| dc_gain | open-loop DC gain | ≥ 38 | 44.77 | dB | ss_hot cload=5e-12 | 6.77 | 17.8 | met |
| gbw | unity-gain frequency of the open-loop response | ≥ 20 | 37.04 | MHz | ss_hot cload=5e-12 | 17.04 | 85.2 | met |
| phase_margin | phase margin of the unity-gain loop, measured with a loop-gain probe | ≥ 55 | 58.01 | deg | ss_hot cload=5e-12 | 3.007 | 5.47 | met |
| supply_current | current from the supply, bias reference included | ≤ 250 | 180.1 | uA | ss_hot cload=5e-12 | 69.92 | 28 | met |
| offset_sigma | standard deviation of the input offset over mismatch samples | ≤ 3 | 1.947 | mV | ff_cold cload=5e-12, sigma of 30 samples | 1.053 | 35.1 | met |
| output_range | output range over which the gain stays within 3 dB of its peak, as a fraction of the supply | ≥ 0.6 | 0.6567 | VDD | ss_hot cload=5e-12 | 0.05674 | 9.46 | met |
| fom | GBW times load capacitance over power | ≥ 1000 | 571.4 | MHz pF/mW | ss_hot cload=5e-12 | -428.6 | -42.9 | missed (stretch) |
| psrr | power-supply rejection at DC | ≥ 60 | 65.46 | dB | ss_hot cload=5e-12 | 5.459 | 9.1 | met (stretch) |
| cmrr | common-mode rejection at DC | ≥ 60 | 87.77 | dB | sf cload=5e-12 | 27.77 | 46.3 | met (stretch) |
| dc_gain_mismatch | open-loop DC gain on every mismatch sample | ≥ 38 | 44.63 | dB | ss_hot cload=5e-12 sample 6 | 6.628 | 17.4 | met |
| gbw_mismatch | unity-gain frequency on every mismatch sample | ≥ 20 | 35.78 | MHz | ss_hot cload=5e-12 sample 30 | 15.78 | 78.9 | met |
| supply_current_mismatch | supply current on every mismatch sample | ≤ 250 | 184.8 | uA | ss_hot cload=5e-12 sample 21 | 65.25 | 26.1 | met |
| phase_margin_mismatch | phase margin on every mismatch sample | ≥ 55 | 56.37 | deg | ss_hot cload=5e-12 sample 10 | 1.373 | 2.5 | met |
| dc_gain_input_range | open-loop DC gain with the inputs 50 mV below and above vcm | ≥ 38 | 44.7 | dB | ss_hot cload=5e-12 dvcm=0.05 | 6.705 | 17.6 | met |
| gbw_input_range | unity-gain frequency with the inputs 50 mV below and above vcm | ≥ 20 | 36.94 | MHz | ss_hot cload=5e-12 dvcm=-0.05 | 16.94 | 84.7 | met |
| phase_margin_input_range | phase margin with the inputs 50 mV below and above vcm | ≥ 55 | 57.82 | deg | ss_hot cload=5e-12 dvcm=-0.05 | 2.821 | 5.13 | met |

These rows have no limit and are given as measured.

| Row | Parameter | At tt | Least | Greatest | Unit |
|---|---|---|---|---|---|
| input_noise | input-referred noise integrated from 0.5 Hz to 500 Hz | 9.758 | 9.507 (sf cload=5e-12) | 10.63 (ss_hot cload=5e-12) | uVrms |
| rise_time | 10 to 90 % rise time of the unity-gain follower | 6.411 | 6.127 (ff_cold cload=5e-12) | 7.084 (ss_hot cload=5e-12) | ns |
| fall_time | 90 to 10 % fall time of the unity-gain follower | 6.753 | 6.469 (ff_cold cload=5e-12) | 7.295 (ss_hot cload=5e-12) | ns |
| thd | total harmonic distortion of the unity-gain follower at 100 kHz | -97.82 | -98.51 (fs cload=5e-12) | -94.66 (sf cload=5e-12) | dB |

## Input common-mode range

The inputs can sit from 0.715 V to 1.215 V (-250 mV to +250 mV about vcm = 0.965 V) with gain, GBW and phase margin within their rows at every corner. The range is narrowest at tt. It was swept on the schematic in 25 mV steps by `make input-range KIT=sky130`, outside the signoff run, and is quoted from doc/input_range_sky130.md, which also gives each corner's range. The lower and upper ends are the ends of the sweep, so the range can be wider there.

## Plots

The first three plots come from the ac, step and thd decks of signoff run signoff/ota_sky130.toml of 2026-12-26 15:35 UTC, at tt with the 5 pF load, run again with their waveforms written out.

### Open-loop response

![Open-loop gain and phase of the ac bench](datasheet_sky130/bode.svg)

Gain and phase at out with the inputs driven differentially, as in the ac bench. The dashed line marks the unity-gain frequency.

### Follower step

![Rising and falling 100 mV step of the unity-gain follower](datasheet_sky130/step.svg)

The unity-gain follower of the step bench, with the input (grey) and the output at each edge. Time is counted from the input's edge.

### Distortion

![Output spectrum of the thd bench](datasheet_sky130/thd.svg)

Spectrum of the follower's output over the coherent window of the thd bench, relative to the fundamental. The circles mark harmonics 2 to 9, which the THD figure sums.

### Sizing front

![Worst-corner FOM against worst-corner gain on the search's front](datasheet_sky130/front.svg)

The model's worst-corner figures of each point on the NSGA-II search's front, not signoff figures. The ring marks the committed sizing (designs/sky130/sizing.toml) where it lies on the front. The dashed lines are the gain and FOM limits where they fall inside the plot, and a limit outside it is named above the plot.

### Layout

![Top cell ota: diffusion, metal2 and metal3](datasheet_sky130/layout.svg)

The top cell as `make layout KIT=sky130` draws it (build/gds/sky130/ota.gds), with diffusion, the metal2 tracks, the metal3 columns and each row's outline only.
