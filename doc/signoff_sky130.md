# Signoff figures of sky130

Written by `temvc report --kit sky130` from build/signoff/ota_sky130/spec/values.csv,
the figures of signoff run signoff/ota_sky130.toml in .ci/run on a clean clone of commit e7774b4, 2026-12-25. A row's worst figure is its least against a least limit and its greatest
against a greatest one; a row without a limit shows the span of its figures. Own rows are the
project's, in signoff/ota_sky130.toml.

| row | kind | limit | worst | where | figures | state |
|---|---|---|---|---|---|---|
| dc_gain | binding, schematic | >= 38 dB | 49.6839 dB | ss_hot cload=5e-12 | 5 | met |
| gbw | binding, schematic | >= 20 MHz | 30.8355 MHz | ss_hot cload=5e-12 | 5 | met |
| phase_margin | binding, schematic | >= 55 deg | 64.9021 deg | sf cload=5e-12 | 5 | met |
| supply_current | binding, schematic | <= 250 uA | 169.6110 uA | ss_hot cload=5e-12 | 5 | met |
| offset_sigma | binding, schematic | <= 3 mV | 1.5856 mV | ss_hot cload=5e-12, sigma of 30 samples | 5 | met |
| output_range | binding, schematic | >= 0.6 VDD | 0.6243 VDD | ss_hot cload=5e-12 | 5 | met |
| fom | stretch, schematic | >= 1000 MHz pF/mW | 505.0020 MHz pF/mW | ss_hot cload=5e-12 | 5 | missed, 5 of 5 outside |
| psrr | stretch, schematic | >= 60 dB | 65.6057 dB | sf cload=5e-12 | 5 | met |
| cmrr | stretch, schematic | >= 60 dB | 72.5780 dB | sf cload=5e-12 | 5 | met |
| input_noise | stretch, schematic | none | | | 5 | from 8.1738 uVrms (sf cload=5e-12) to 8.9931 uVrms (ss_hot cload=5e-12) |
| rise_time | stretch, schematic | none | | | 5 | from 10.5190 ns (ff_cold cload=5e-12) to 11.7060 ns (ss_hot cload=5e-12) |
| fall_time | stretch, schematic | none | | | 5 | from 10.3980 ns (ff_cold cload=5e-12) to 11.3330 ns (ss_hot cload=5e-12) |
| thd | stretch, schematic | none | | | 5 | from -97.6260 dB (fs cload=5e-12) to -87.5330 dB (sf cload=5e-12) |
| dc_gain_mismatch | own, schematic | >= 38 dB | 49.1930 dB | ss_hot cload=5e-12 sample 22 | 150 | met |
| gbw_mismatch | own, schematic | >= 20 MHz | 29.8694 MHz | ss_hot cload=5e-12 sample 18 | 150 | met |
| supply_current_mismatch | own, schematic | <= 250 uA | 174.2230 uA | ss_hot cload=5e-12 sample 22 | 150 | met |
| phase_margin_mismatch | own, schematic | >= 55 deg | 63.9675 deg | sf cload=5e-12 sample 6 | 150 | met |
| dc_gain_input_range | own, schematic | >= 38 dB | 49.5889 dB | ss_hot cload=5e-12 dvcm=0.05 | 10 | met |
| gbw_input_range | own, schematic | >= 20 MHz | 30.6760 MHz | ss_hot cload=5e-12 dvcm=-0.05 | 10 | met |
| phase_margin_input_range | own, schematic | >= 55 deg | 64.6706 deg | sf cload=5e-12 dvcm=-0.05 | 10 | met |
