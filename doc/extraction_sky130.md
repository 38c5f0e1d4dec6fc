# Extraction of sky130

This page sets the worst figure of every spec row on the schematic of `ota` beside its worst figure on the netlist that Magic extracted from the layout, from signoff run signoff/ota_sky130.toml of 2026-12-26, with the schematic figures of `signoff sim signoff/ota_sky130.toml ac loop offset range psrr cmrr noise step thd --schematic`.

| row | kind | limit | schematic | where | extracted | where | extracted state |
|---|---|---|---|---|---|---|---|
| dc_gain | binding | >= 38 dB | 44.7554 dB | ss_hot cload=5e-12 | 44.7705 dB | ss_hot cload=5e-12 | met |
| gbw | binding | >= 20 MHz | 39.2020 MHz | ss_hot cload=5e-12 | 37.0413 MHz | ss_hot cload=5e-12 | met |
| phase_margin | binding | >= 55 deg | 66.2632 deg | sf cload=5e-12 | 58.0067 deg | ss_hot cload=5e-12 | met |
| supply_current | binding | <= 250 uA | 180.6720 uA | ss_hot cload=5e-12 | 180.0760 uA | ss_hot cload=5e-12 | met |
| offset_sigma | binding | <= 3 mV | 2.0749 mV | fs cload=5e-12, sigma of 30 samples | 1.9470 mV | ff_cold cload=5e-12, sigma of 30 samples | met |
| output_range | binding | >= 0.6 VDD | 0.6550 VDD | ss_hot cload=5e-12 | 0.6568 VDD | ss_hot cload=5e-12 | met |
| fom | stretch | >= 1000 MHz pF/mW | 602.7200 MHz pF/mW | ss_hot cload=5e-12 | 571.3830 MHz pF/mW | ss_hot cload=5e-12 | missed, 5 of 5 outside |
| psrr | stretch | >= 60 dB | 65.4302 dB | ss_hot cload=5e-12 | 65.4588 dB | ss_hot cload=5e-12 | met |
| cmrr | stretch | >= 60 dB | 87.7021 dB | sf cload=5e-12 | 87.7705 dB | sf cload=5e-12 | met |
| input_noise | stretch | none | 9.4518 uVrms to 10.6378 uVrms | sf cload=5e-12 to ss_hot cload=5e-12 | 9.5069 uVrms to 10.6279 uVrms | sf cload=5e-12 to ss_hot cload=5e-12 | no limit |
| rise_time | stretch | none | 6.3430 ns to 7.0710 ns | ff_cold cload=5e-12 to ss_hot cload=5e-12 | 6.1270 ns to 7.0840 ns | ff_cold cload=5e-12 to ss_hot cload=5e-12 | no limit |
| fall_time | stretch | none | 6.1540 ns to 6.9090 ns | ff_cold cload=5e-12 to ss_hot cload=5e-12 | 6.4690 ns to 7.2950 ns | ff_cold cload=5e-12 to ss_hot cload=5e-12 | no limit |
| thd | stretch | none | -98.7440 dB to -94.8830 dB | fs cload=5e-12 to sf cload=5e-12 | -98.5130 dB to -94.6600 dB | fs cload=5e-12 to sf cload=5e-12 | no limit |
| dc_gain_mismatch | own | >= 38 dB | 44.5996 dB | ss_hot cload=5e-12 sample 17 | 44.6278 dB | ss_hot cload=5e-12 sample 6 | met |
| gbw_mismatch | own | >= 20 MHz | 37.7861 MHz | ss_hot cload=5e-12 sample 27 | 35.7784 MHz | ss_hot cload=5e-12 sample 30 | met |
| supply_current_mismatch | own | <= 250 uA | 184.4830 uA | ss_hot cload=5e-12 sample 16 | 184.7510 uA | ss_hot cload=5e-12 sample 21 | met |
| phase_margin_mismatch | own | >= 55 deg | 64.9017 deg | sf cload=5e-12 sample 8 | 56.3729 deg | ss_hot cload=5e-12 sample 10 | met |
| dc_gain_input_range | own | >= 38 dB | 44.6898 dB | ss_hot cload=5e-12 dvcm=0.05 | 44.7048 dB | ss_hot cload=5e-12 dvcm=0.05 | met |
| gbw_input_range | own | >= 20 MHz | 39.1170 MHz | ss_hot cload=5e-12 dvcm=-0.05 | 36.9413 MHz | ss_hot cload=5e-12 dvcm=-0.05 | met |
| phase_margin_input_range | own | >= 55 deg | 66.1212 deg | sf cload=5e-12 dvcm=-0.05 | 57.8210 deg | ss_hot cload=5e-12 dvcm=-0.05 | met |

A row's worst figure is its least against a least limit and its greatest against a greatest one, and a row without a limit shows the span of its figures. The schematic figures are from build/extraction/sky130/schematic.csv, the extracted ones from build/extraction/sky130/extracted.csv.

## Wiring capacitance of the pairs

The capacitance of a net is the sum of every capacitor with one end on it in build/extraction/sky130/ota.spice. The mismatch is the first net's capacitance less the second's, over their mean.

| pair | first | second | between them | mismatch |
|---|---|---|---|---|
| xa / xb | 126.899 fF | 127.500 fF | 4.508 fF | -0.47 % |
| da / db | 39.980 fF | 39.801 fF | 5.166 fF | +0.45 % |
| inp / inn | 61.845 fF | 65.300 fF | 10.799 fF | -5.43 % |
