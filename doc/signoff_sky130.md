# Signoff figures of sky130

Written by `temvc report --kit sky130` from build/signoff/ota_sky130/spec/values.csv,
the figures of signoff run signoff/ota_sky130.toml on 2026-12-26. A row's worst figure is its least against a least limit and its greatest
against a greatest one; a row without a limit shows the span of its figures. Own rows are the
project's, in signoff/ota_sky130.toml.

| row | kind | limit | worst | where | figures | state |
|---|---|---|---|---|---|---|
| dc_gain | binding, schematic | >= 38 dB | 44.7554 dB | ss_hot cload=5e-12 | 5 | met |
| gbw | binding, schematic | >= 20 MHz | 39.2702 MHz | ss_hot cload=5e-12 | 5 | met |
| phase_margin | binding, schematic | >= 55 deg | 66.7557 deg | sf cload=5e-12 | 5 | met |
| supply_current | binding, schematic | <= 250 uA | 180.6710 uA | ss_hot cload=5e-12 | 5 | met |
| offset_sigma | binding, schematic | <= 3 mV | 1.4690 mV | ff_cold cload=5e-12, sigma of 30 samples | 5 | met |
| output_range | binding, schematic | >= 0.6 VDD | 0.6564 VDD | ss_hot cload=5e-12 | 5 | met |
| fom | stretch, schematic | >= 1000 MHz pF/mW | 603.7700 MHz pF/mW | ss_hot cload=5e-12 | 5 | missed, 5 of 5 outside |
| psrr | stretch, schematic | >= 60 dB | 65.4303 dB | ss_hot cload=5e-12 | 5 | met |
| cmrr | stretch, schematic | >= 60 dB | 87.7011 dB | sf cload=5e-12 | 5 | met |
| input_noise | stretch, schematic | none | | | 5 | from 9.4518 uVrms (sf cload=5e-12) to 10.6378 uVrms (ss_hot cload=5e-12) |
| rise_time | stretch, schematic | none | | | 5 | from 6.3750 ns (ff_cold cload=5e-12) to 7.1060 ns (ss_hot cload=5e-12) |
| fall_time | stretch, schematic | none | | | 5 | from 6.1200 ns (ff_cold cload=5e-12) to 6.8590 ns (ss_hot cload=5e-12) |
| thd | stretch, schematic | none | | | 5 | from -98.7460 dB (fs cload=5e-12) to -94.8830 dB (sf cload=5e-12) |
| dc_gain_mismatch | own, schematic | >= 38 dB | 44.5303 dB | ss_hot cload=5e-12 sample 22 | 150 | met |
| gbw_mismatch | own, schematic | >= 20 MHz | 37.6785 MHz | ss_hot cload=5e-12 sample 21 | 150 | met |
| supply_current_mismatch | own, schematic | <= 250 uA | 186.1890 uA | ss_hot cload=5e-12 sample 22 | 150 | met |
| phase_margin_mismatch | own, schematic | >= 55 deg | 65.6037 deg | sf cload=5e-12 sample 28 | 150 | met |
| dc_gain_input_range | own, schematic | >= 38 dB | 44.6898 dB | ss_hot cload=5e-12 dvcm=0.05 | 10 | met |
| gbw_input_range | own, schematic | >= 20 MHz | 39.1870 MHz | ss_hot cload=5e-12 dvcm=-0.05 | 10 | met |
| phase_margin_input_range | own, schematic | >= 55 deg | 66.6188 deg | sf cload=5e-12 dvcm=-0.05 | 10 | met |
