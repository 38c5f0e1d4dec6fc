# Signoff figures of sky130

Written by `temvc report --kit sky130` from build/signoff/ota_sky130/spec/values.csv,
the figures of signoff run signoff/ota_sky130.toml on 2026-12-26. A row's worst figure is its least against a least limit and its greatest
against a greatest one; a row without a limit shows the span of its figures. Own rows are the
project's, in signoff/ota_sky130.toml.

| row | kind | limit | worst | where | figures | state |
|---|---|---|---|---|---|---|
| dc_gain | binding, schematic | >= 38 dB | 45.9835 dB | ss_hot cload=5e-12 | 5 | met |
| gbw | binding, schematic | >= 20 MHz | 27.9227 MHz | ss_hot cload=5e-12 | 5 | met |
| phase_margin | binding, schematic | >= 55 deg | 68.1064 deg | sf cload=5e-12 | 5 | met |
| supply_current | binding, schematic | <= 250 uA | 124.6990 uA | ss_hot cload=5e-12 | 5 | met |
| offset_sigma | binding, schematic | <= 3 mV | 1.5765 mV | ff_cold cload=5e-12, sigma of 30 samples | 5 | met |
| output_range | binding, schematic | >= 0.6 VDD | 0.6432 VDD | ss_hot cload=5e-12 | 5 | met |
| fom | stretch, schematic | >= 1000 MHz pF/mW | 622.0040 MHz pF/mW | ss_hot cload=5e-12 | 5 | missed, 5 of 5 outside |
| psrr | stretch, schematic | >= 60 dB | 61.6180 dB | ss_hot cload=5e-12 | 5 | met |
| cmrr | stretch, schematic | >= 60 dB | 70.9033 dB | sf cload=5e-12 | 5 | met |
| input_noise | stretch, schematic | none | | | 5 | from 10.1680 uVrms (ff_cold cload=5e-12) to 11.5573 uVrms (ss_hot cload=5e-12) |
| rise_time | stretch, schematic | none | | | 5 | from 8.6540 ns (sf cload=5e-12) to 9.8450 ns (ss_hot cload=5e-12) |
| fall_time | stretch, schematic | none | | | 5 | from 9.0610 ns (sf cload=5e-12) to 10.1280 ns (ss_hot cload=5e-12) |
| thd | stretch, schematic | none | | | 5 | from -91.2690 dB (ff_cold cload=5e-12) to -90.1770 dB (sf cload=5e-12) |
| dc_gain_mismatch | own, schematic | >= 38 dB | 45.5335 dB | ss_hot cload=5e-12 sample 22 | 150 | met |
| gbw_mismatch | own, schematic | >= 20 MHz | 26.8032 MHz | ss_hot cload=5e-12 sample 18 | 150 | met |
| supply_current_mismatch | own, schematic | <= 250 uA | 129.5340 uA | ss_hot cload=5e-12 sample 22 | 150 | met |
| phase_margin_mismatch | own, schematic | >= 55 deg | 67.2554 deg | sf cload=5e-12 sample 28 | 150 | met |
| dc_gain_input_range | own, schematic | >= 38 dB | 45.8465 dB | ss_hot cload=5e-12 dvcm=0.05 | 10 | met |
| gbw_input_range | own, schematic | >= 20 MHz | 27.7935 MHz | ss_hot cload=5e-12 dvcm=-0.05 | 10 | met |
| phase_margin_input_range | own, schematic | >= 55 deg | 67.8380 deg | sf cload=5e-12 dvcm=-0.05 | 10 | met |
