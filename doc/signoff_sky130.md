# Signoff figures of sky130

Written by `temvc report --kit sky130` from build/signoff/ota_sky130/spec/values.csv,
the figures of signoff run signoff/ota_sky130.toml on 2026-12-25. A row's worst figure is its least against a least limit and its greatest
against a greatest one; a row without a limit shows the span of its figures. Own rows are the
project's, in signoff/ota_sky130.toml.

| row | kind | limit | worst | where | figures | state |
|---|---|---|---|---|---|---|
| dc_gain | binding, schematic | >= 38 dB | 43.5945 dB | ff_cold cload=5e-12 | 5 | met |
| gbw | binding, schematic | >= 20 MHz | 36.2474 MHz | ss_hot cload=5e-12 | 5 | met |
| phase_margin | binding, schematic | >= 55 deg | 59.9962 deg | ss_hot cload=5e-12 | 5 | met |
| supply_current | binding, schematic | <= 250 uA | 142.9500 uA | ss_hot cload=5e-12 | 5 | met |
| offset_sigma | binding, schematic | <= 3 mV | 1.5686 mV | ff_cold cload=5e-12, sigma of 30 samples | 5 | met |
| output_range | binding, schematic | >= 0.6 VDD | 0.6714 VDD | ss_hot cload=5e-12 | 5 | met |
| fom | stretch, schematic | >= 1000 MHz pF/mW | 704.3540 MHz pF/mW | ss_hot cload=5e-12 | 5 | missed, 5 of 5 outside |
| psrr | stretch, schematic | >= 60 dB | 61.3966 dB | sf cload=5e-12 | 5 | met |
| cmrr | stretch, schematic | >= 60 dB | 67.8335 dB | sf cload=5e-12 | 5 | met |
| input_noise | stretch, schematic | none | | | 5 | from 13.1480 uVrms (sf cload=5e-12) to 13.5467 uVrms (ss_hot cload=5e-12) |
| rise_time | stretch, schematic | none | | | 5 | from 6.5780 ns (ff_cold cload=5e-12) to 7.4200 ns (ss_hot cload=5e-12) |
| fall_time | stretch, schematic | none | | | 5 | from 7.4630 ns (sf cload=5e-12) to 8.1790 ns (fs cload=5e-12) |
| thd | stretch, schematic | none | | | 5 | from -88.0350 dB (ss_hot cload=5e-12) to -85.5900 dB (sf cload=5e-12) |
| dc_gain_mismatch | own, schematic | >= 38 dB | 42.9806 dB | ff_cold cload=5e-12 sample 22 | 150 | met |
| gbw_mismatch | own, schematic | >= 20 MHz | 34.4817 MHz | ss_hot cload=5e-12 sample 18 | 150 | met |
| supply_current_mismatch | own, schematic | <= 250 uA | 148.7350 uA | ss_hot cload=5e-12 sample 22 | 150 | met |
| phase_margin_mismatch | own, schematic | >= 55 deg | 58.8195 deg | ss_hot cload=5e-12 sample 6 | 150 | met |
| dc_gain_input_range | own, schematic | >= 38 dB | 43.4470 dB | ff_cold cload=5e-12 dvcm=0.05 | 10 | met |
| gbw_input_range | own, schematic | >= 20 MHz | 36.0150 MHz | ss_hot cload=5e-12 dvcm=-0.05 | 10 | met |
| phase_margin_input_range | own, schematic | >= 55 deg | 59.5662 deg | ss_hot cload=5e-12 dvcm=-0.05 | 10 | met |
