# SG13G2 OTA datasheet

The `ota` is the folded voltage-combiner biased single-stage OTA of temvc, sized and drawn for SG13G2 at a 1.2 V supply. The voltage combiner takes the place of a symmetrical OTA's tail source and drives the sources of the input pair in antiphase to their gates, and the whole amplifier is biased from a 10 uA current into ibias.

Every figure on this sheet is from signoff run signoff/ota_sg13g2.toml of 2026-12-26 15:20 UTC (SIGNOFF PASS), as copied into designs/sg13g2/figures.csv. The sheet is written by `make datasheet KIT=sg13g2` (scripts/datasheet.py), and `scripts/datasheet.py sg13g2 --check` rebuilds its text from the figures and compares it with this file.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | positive supply, 1.2 V nominal |
| vss | supply | ground |
| inp | input | non-inverting input, common mode 0.478 V in the benches, which drive it from an ideal source; a source resistance at inp lowers the phase margin, as the voltage combiner puts loop signal on the input pair's gate capacitance |
| inn | input | inverting input |
| out | output | single-ended output, specified into 5 pF, which is also the least load: the load compensates the amplifier, and a lighter load lowers the phase margin, which its row holds at 5 pF only |
| ibias | input | bias reference, 10 uA sourced into the pin from vdd |

## Specification

Each row gives the worst figure of the run over every corner, mismatch sample and operating point that the row names, on the extracted netlist. Binding rows must be met for signoff to pass, while stretch rows are goals whose misses are reported only. The margin is the distance from the worst figure to the limit, positive inside the limit, in the row's unit and in per cent of the limit.

| Row | Parameter | Limit | Worst | Unit | At | Margin | Margin (%) | Status |
|---|---|---|---|---|---|---|---|---|
| dc_gain | open-loop DC gain | ≥ 38 | 40.75 | dB | ss_hot cload=5e-12 | 2.745 | 7.22 | met |
| gbw | unity-gain frequency of the open-loop response | ≥ 20 | 23.71 | MHz | ss_hot cload=5e-12 | 3.714 | 18.6 | met |
| phase_margin | phase margin of the unity-gain loop, measured with a loop-gain probe | ≥ 55 | 61.38 | deg | ff_cold cload=5e-12 | 6.382 | 11.6 | met |
| supply_current | current from the supply, bias reference included | ≤ 250 | 146.5 | uA | ss_hot cload=5e-12 | 103.5 | 41.4 | met |
| offset_sigma | standard deviation of the input offset over mismatch samples | ≤ 3 | 0.6874 | mV | ss_hot cload=5e-12, sigma of 30 samples | 2.313 | 77.1 | met |
| output_range | output range over which the gain stays within 3 dB of its peak, as a fraction of the supply | ≥ 0.6 | 0.6386 | VDD | ss_hot cload=5e-12 | 0.03858 | 6.43 | met |
| fom | GBW times load capacitance over power | ≥ 1000 | 674.6 | MHz pF/mW | ss_hot cload=5e-12 | -325.4 | -32.5 | missed (stretch) |
| psrr | power-supply rejection at DC | ≥ 60 | 61.76 | dB | fs cload=5e-12 | 1.761 | 2.93 | met (stretch) |
| cmrr | common-mode rejection at DC | ≥ 60 | 73.53 | dB | ff_cold cload=5e-12 | 13.53 | 22.6 | met (stretch) |
| dc_gain_low_supply | open-loop DC gain below the nominal supply | ≥ 38 | 38.45 | dB | tt cload=5e-12 vdd=0.9 | 0.4495 | 1.18 | met (stretch) |
| gbw_low_supply | unity-gain frequency below the nominal supply | ≥ 20 | 28.27 | MHz | tt cload=5e-12 vdd=0.9 | 8.268 | 41.3 | met (stretch) |
| phase_margin_low_supply | phase margin below the nominal supply | ≥ 55 | 65.19 | deg | tt cload=5e-12 vdd=1.1 | 10.19 | 18.5 | met (stretch) |
| supply_current_low_supply | supply current below the nominal supply | ≤ 250 | 148.6 | uA | tt cload=5e-12 vdd=0.9 | 101.4 | 40.6 | met (stretch) |
| output_range_low_supply | output range below the nominal supply, as a fraction of that supply | ≥ 0.6 | 0.6323 | VDD | tt cload=5e-12 vdd=0.9 | 0.03233 | 5.39 | met (stretch) |
| fom_low_supply | figure of merit below the nominal supply | ≥ 1000 | 926.6 | MHz pF/mW | tt cload=5e-12 vdd=1.1 | -73.42 | -7.34 | missed (stretch) |
| dc_gain_mismatch | open-loop DC gain on every mismatch sample | ≥ 38 | 40.7 | dB | ss_hot cload=5e-12 sample 1 | 2.7 | 7.11 | met |
| gbw_mismatch | unity-gain frequency on every mismatch sample | ≥ 20 | 22.99 | MHz | ss_hot cload=5e-12 sample 11 | 2.994 | 15 | met |
| supply_current_mismatch | supply current on every mismatch sample | ≤ 250 | 148.8 | uA | ss_hot cload=5e-12 sample 27 | 101.2 | 40.5 | met |
| phase_margin_mismatch | phase margin on every mismatch sample | ≥ 55 | 59.96 | deg | ff_cold cload=5e-12 sample 27 | 4.959 | 9.02 | met |
| dc_gain_input_range | open-loop DC gain with the inputs 50 mV below and above vcm | ≥ 38 | 40.56 | dB | ss_hot cload=5e-12 dvcm=-0.05 | 2.563 | 6.74 | met |
| gbw_input_range | unity-gain frequency with the inputs 50 mV below and above vcm | ≥ 20 | 23.45 | MHz | ss_hot cload=5e-12 dvcm=-0.05 | 3.45 | 17.2 | met |
| phase_margin_input_range | phase margin with the inputs 50 mV below and above vcm | ≥ 55 | 61.1 | deg | ff_cold cload=5e-12 dvcm=-0.05 | 6.099 | 11.1 | met |

These rows have no limit and are given as measured.

| Row | Parameter | At tt | Least | Greatest | Unit |
|---|---|---|---|---|---|
| input_noise | input-referred noise integrated from 0.5 Hz to 500 Hz | 14.13 | 11.17 (ff_cold cload=5e-12) | 18.09 (ss_hot cload=5e-12) | uVrms |
| rise_time | 10 to 90 % rise time of the unity-gain follower | 9.194 | 7.483 (ff_cold cload=5e-12) | 11.39 (ss_hot cload=5e-12) | ns |
| fall_time | 90 to 10 % fall time of the unity-gain follower | 8.494 | 7.101 (ff_cold cload=5e-12) | 10.45 (ss_hot cload=5e-12) | ns |
| thd | total harmonic distortion of the unity-gain follower at 100 kHz | -90.52 | -94.2 (ss_hot cload=5e-12) | -88.04 (ff_cold cload=5e-12) | dB |

## Input common-mode range

The inputs can sit from 0.303 V to 0.728 V (-175 mV to +250 mV about vcm = 0.478 V) with gain, GBW and phase margin within their rows at every corner. The range is narrowest at ss_hot. It was swept on the schematic in 25 mV steps by `make input-range KIT=sg13g2`, outside the signoff run, and is quoted from doc/input_range_sg13g2.md, which also gives each corner's range. The upper end is the end of the sweep, so the range can be wider there.

## Plots

The first three plots come from the ac, step and thd decks of signoff run signoff/ota_sg13g2.toml of 2026-12-26 15:20 UTC, at tt with the 5 pF load, run again with their waveforms written out.

### Open-loop response

![Open-loop gain and phase of the ac bench](datasheet_sg13g2/bode.svg)

Gain and phase at out with the inputs driven differentially, as in the ac bench. The dashed line marks the unity-gain frequency.

### Follower step

![Rising and falling 100 mV step of the unity-gain follower](datasheet_sg13g2/step.svg)

The unity-gain follower of the step bench, with the input (grey) and the output at each edge. Time is counted from the input's edge.

### Distortion

![Output spectrum of the thd bench](datasheet_sg13g2/thd.svg)

Spectrum of the follower's output over the coherent window of the thd bench, relative to the fundamental. The circles mark harmonics 2 to 9, which the THD figure sums.

### Sizing front

![Worst-corner FOM against worst-corner gain on the search's front](datasheet_sg13g2/front.svg)

The model's worst-corner figures of each point on the NSGA-II search's front, not signoff figures. The ring marks the committed sizing (designs/sg13g2/sizing.toml) where it lies on the front. The dashed lines are the gain and FOM limits where they fall inside the plot, and a limit outside it is named above the plot.

### Layout

![Top cell ota: diffusion, metal2 and metal3](datasheet_sg13g2/layout.svg)

The top cell as `make layout KIT=sg13g2` draws it (build/gds/sg13g2/ota.gds), with diffusion, the metal2 tracks, the metal3 columns and each row's outline only.
