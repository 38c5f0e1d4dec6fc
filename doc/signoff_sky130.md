# Signoff figures of sky130

Written by `temvc report --kit sky130` from build/signoff/ota_sky130/spec/values.csv,
the figures of signoff run signoff/ota_sky130.toml on 2026-12-26. A row's worst figure is its least against a least limit and its greatest
against a greatest one; a row without a limit shows the span of its figures. Own rows are the
project's, in signoff/ota_sky130.toml.

| row | kind | limit | worst | where | figures | state |
|---|---|---|---|---|---|---|
| dc_gain | binding, layout | >= 38 dB | 44.7705 dB | ss_hot cload=5e-12 | 5 | met |
| gbw | binding, layout | >= 20 MHz | 37.0413 MHz | ss_hot cload=5e-12 | 5 | met |
| phase_margin | binding, layout | >= 55 deg | 58.0067 deg | ss_hot cload=5e-12 | 5 | met |
| supply_current | binding, layout | <= 250 uA | 180.0760 uA | ss_hot cload=5e-12 | 5 | met |
| offset_sigma | binding, layout | <= 3 mV | 1.9470 mV | ff_cold cload=5e-12, sigma of 30 samples | 5 | met |
| output_range | binding, layout | >= 0.6 VDD | 0.6567 VDD | ss_hot cload=5e-12 | 5 | met |
| fom | stretch, layout | >= 1000 MHz pF/mW | 571.3830 MHz pF/mW | ss_hot cload=5e-12 | 5 | missed, 5 of 5 outside |
| psrr | stretch, layout | >= 60 dB | 65.4588 dB | ss_hot cload=5e-12 | 5 | met |
| cmrr | stretch, layout | >= 60 dB | 87.7705 dB | sf cload=5e-12 | 5 | met |
| input_noise | stretch, layout | none | | | 5 | from 9.5069 uVrms (sf cload=5e-12) to 10.6279 uVrms (ss_hot cload=5e-12) |
| rise_time | stretch, layout | none | | | 5 | from 6.1270 ns (ff_cold cload=5e-12) to 7.0840 ns (ss_hot cload=5e-12) |
| fall_time | stretch, layout | none | | | 5 | from 6.4690 ns (ff_cold cload=5e-12) to 7.2950 ns (ss_hot cload=5e-12) |
| thd | stretch, layout | none | | | 5 | from -98.5130 dB (fs cload=5e-12) to -94.6600 dB (sf cload=5e-12) |
| dc_gain_mismatch | own, layout | >= 38 dB | 44.6278 dB | ss_hot cload=5e-12 sample 6 | 150 | met |
| gbw_mismatch | own, layout | >= 20 MHz | 35.7784 MHz | ss_hot cload=5e-12 sample 30 | 150 | met |
| supply_current_mismatch | own, layout | <= 250 uA | 184.7510 uA | ss_hot cload=5e-12 sample 21 | 150 | met |
| phase_margin_mismatch | own, layout | >= 55 deg | 56.3729 deg | ss_hot cload=5e-12 sample 10 | 150 | met |
| dc_gain_input_range | own, layout | >= 38 dB | 44.7048 dB | ss_hot cload=5e-12 dvcm=0.05 | 10 | met |
| gbw_input_range | own, layout | >= 20 MHz | 36.9413 MHz | ss_hot cload=5e-12 dvcm=-0.05 | 10 | met |
| phase_margin_input_range | own, layout | >= 55 deg | 57.8210 deg | ss_hot cload=5e-12 dvcm=-0.05 | 10 | met |
