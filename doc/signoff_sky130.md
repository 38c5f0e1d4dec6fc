# Signoff figures of sky130

Written by `temvc report --kit sky130` from build/signoff/ota_sky130/spec/values.csv,
the figures of signoff run signoff/ota_sky130.toml on 2026-12-25. A row's worst figure is its least against a least limit and its greatest
against a greatest one; a row without a limit shows the span of its figures. Own rows are the
project's, in signoff/ota_sky130.toml.

| row | kind | limit | worst | where | figures | state |
|---|---|---|---|---|---|---|
| dc_gain | binding, schematic | >= 38 dB | 46.1574 dB | ss_hot cload=5e-12 | 5 | met |
| gbw | binding, schematic | >= 20 MHz | 26.1992 MHz | ss_hot cload=5e-12 | 5 | met |
| phase_margin | binding, schematic | >= 55 deg | 60.4617 deg | sf cload=5e-12 | 5 | met |
| supply_current | binding, schematic | <= 250 uA | 122.2220 uA | ss_hot cload=5e-12 | 5 | met |
| offset_sigma | binding, schematic | <= 3 mV | 1.4359 mV | ss_hot cload=5e-12, sigma of 30 samples | 5 | met |
| output_range | binding, schematic | >= 0.6 VDD | 0.6373 VDD | ss_hot cload=5e-12 | 5 | met |
| fom | stretch, schematic | >= 1000 MHz pF/mW | 595.4370 MHz pF/mW | ss_hot cload=5e-12 | 5 | missed, 5 of 5 outside |
| psrr | stretch, schematic | >= 60 dB | 62.4932 dB | ss_hot cload=5e-12 | 5 | met |
| cmrr | stretch, schematic | >= 60 dB | 73.3115 dB | sf cload=5e-12 | 5 | met |
| input_noise | stretch, schematic | none | | | 5 | from 11.9153 uVrms (sf cload=5e-12) to 13.1020 uVrms (ss_hot cload=5e-12) |
| rise_time | stretch, schematic | none | | | 5 | from 10.8440 ns (ff_cold cload=5e-12) to 12.8220 ns (ss_hot cload=5e-12) |
| fall_time | stretch, schematic | none | | | 5 | from 11.6130 ns (ff_cold cload=5e-12) to 13.0120 ns (ss_hot cload=5e-12) |
| thd | stretch, schematic | none | | | 5 | from -91.3810 dB (fs cload=5e-12) to -88.7680 dB (sf cload=5e-12) |
| dc_gain_mismatch | own, schematic | >= 38 dB | 45.8363 dB | ss_hot cload=5e-12 sample 22 | 150 | met |
| gbw_mismatch | own, schematic | >= 20 MHz | 25.1695 MHz | ss_hot cload=5e-12 sample 18 | 150 | met |
| supply_current_mismatch | own, schematic | <= 250 uA | 125.8670 uA | ss_hot cload=5e-12 sample 22 | 150 | met |
| phase_margin_mismatch | own, schematic | >= 55 deg | 59.3875 deg | sf cload=5e-12 sample 28 | 150 | met |
| dc_gain_input_range | own, schematic | >= 38 dB | 46.0062 dB | ss_hot cload=5e-12 dvcm=0.05 | 10 | met |
| gbw_input_range | own, schematic | >= 20 MHz | 26.0937 MHz | ss_hot cload=5e-12 dvcm=-0.05 | 10 | met |
| phase_margin_input_range | own, schematic | >= 55 deg | 60.2137 deg | sf cload=5e-12 dvcm=-0.05 | 10 | met |
