# Signoff figures of sg13g2

Written by `temvc report --kit sg13g2` from build/signoff/ota_sg13g2/spec/values.csv,
the figures of signoff run signoff/ota_sg13g2.toml on 2026-12-25. A row's worst figure is its least against a least limit and its greatest
against a greatest one; a row without a limit shows the span of its figures. Own rows are the
project's, in signoff/ota_sg13g2.toml.

| row | kind | limit | worst | where | figures | state |
|---|---|---|---|---|---|---|
| dc_gain | binding, schematic | >= 38 dB | 40.8728 dB | ss_hot cload=5e-12 | 5 | met |
| gbw | binding, schematic | >= 20 MHz | 26.0629 MHz | ss_hot cload=5e-12 | 5 | met |
| phase_margin | binding, schematic | >= 55 deg | 60.0245 deg | ff_cold cload=5e-12 | 5 | met |
| supply_current | binding, schematic | <= 250 uA | 114.9710 uA | ss_hot cload=5e-12 | 5 | met |
| offset_sigma | binding, schematic | <= 3 mV | 0.7737 mV | sf cload=5e-12, sigma of 30 samples | 5 | met |
| output_range | binding, schematic | >= 0.6 VDD | 0.6327 VDD | ss_hot cload=5e-12 | 5 | met |
| fom | stretch, schematic | >= 1000 MHz pF/mW | 944.5450 MHz pF/mW | ss_hot cload=5e-12 | 5 | missed, 1 of 5 outside |
| psrr | stretch, schematic | >= 60 dB | 59.5619 dB | fs cload=5e-12 | 5 | missed, 1 of 5 outside |
| cmrr | stretch, schematic | >= 60 dB | 63.7439 dB | ff_cold cload=5e-12 | 5 | met |
| input_noise | stretch, schematic | none | | | 5 | from 10.3048 uVrms (ff_cold cload=5e-12) to 16.3130 uVrms (ss_hot cload=5e-12) |
| rise_time | stretch, schematic | none | | | 5 | from 8.3080 ns (ff_cold cload=5e-12) to 11.2610 ns (ss_hot cload=5e-12) |
| fall_time | stretch, schematic | none | | | 5 | from 8.3280 ns (ff_cold cload=5e-12) to 11.0090 ns (ss_hot cload=5e-12) |
| thd | stretch, schematic | none | | | 5 | from -86.5170 dB (ss_hot cload=5e-12) to -81.7080 dB (ff_cold cload=5e-12) |
| dc_gain_low_supply | stretch, schematic | >= 38 dB | 37.2491 dB | tt cload=5e-12 vdd=0.9 | 3 | missed, 1 of 3 outside |
| gbw_low_supply | stretch, schematic | >= 20 MHz | 30.1960 MHz | tt cload=5e-12 vdd=0.9 | 3 | met |
| phase_margin_low_supply | stretch, schematic | >= 55 deg | 65.2315 deg | tt cload=5e-12 vdd=1.1 | 3 | met |
| supply_current_low_supply | stretch, schematic | <= 250 uA | 123.7110 uA | tt cload=5e-12 vdd=0.9 | 3 | met |
| output_range_low_supply | stretch, schematic | >= 0.6 VDD | 0.6290 VDD | tt cload=5e-12 vdd=0.9 | 3 | met |
| fom_low_supply | stretch, schematic | >= 1000 MHz pF/mW | 1285.8900 MHz pF/mW | tt cload=5e-12 vdd=1.1 | 3 | met |
| dc_gain_mismatch | own, schematic | >= 38 dB | 40.7193 dB | ss_hot cload=5e-12 sample 18 | 150 | met |
| gbw_mismatch | own, schematic | >= 20 MHz | 24.8542 MHz | ss_hot cload=5e-12 sample 23 | 150 | met |
| supply_current_mismatch | own, schematic | <= 250 uA | 116.9470 uA | ss_hot cload=5e-12 sample 12 | 150 | met |
| phase_margin_mismatch | own, schematic | >= 55 deg | 59.2826 deg | ff_cold cload=5e-12 sample 30 | 150 | met |
| dc_gain_input_range | own, schematic | >= 38 dB | 40.7490 dB | ss_hot cload=5e-12 dvcm=-0.05 | 10 | met |
| gbw_input_range | own, schematic | >= 20 MHz | 25.6627 MHz | ss_hot cload=5e-12 dvcm=-0.05 | 10 | met |
| phase_margin_input_range | own, schematic | >= 55 deg | 59.2791 deg | ff_cold cload=5e-12 dvcm=-0.05 | 10 | met |
