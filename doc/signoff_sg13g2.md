# Signoff figures of sg13g2

Written by `temvc report --kit sg13g2` from build/signoff/ota_sg13g2/spec/values.csv,
the figures of signoff run signoff/ota_sg13g2.toml on 2026-12-26. A row's worst figure is its least against a least limit and its greatest
against a greatest one; a row without a limit shows the span of its figures. Own rows are the
project's, in signoff/ota_sg13g2.toml.

| row | kind | limit | worst | where | figures | state |
|---|---|---|---|---|---|---|
| dc_gain | binding, layout | >= 38 dB | 40.8608 dB | ss_hot cload=5e-12 | 5 | met |
| gbw | binding, layout | >= 20 MHz | 24.8072 MHz | ss_hot cload=5e-12 | 5 | met |
| phase_margin | binding, layout | >= 55 deg | 51.9806 deg | ff_cold cload=5e-12 | 5 | missed, 2 of 5 outside |
| supply_current | binding, layout | <= 250 uA | 115.0230 uA | ss_hot cload=5e-12 | 5 | met |
| offset_sigma | binding, layout | <= 3 mV | 0.7138 mV | ss_hot cload=5e-12, sigma of 30 samples | 5 | met |
| output_range | binding, layout | >= 0.6 VDD | 0.6316 VDD | ss_hot cload=5e-12 | 5 | met |
| fom | stretch, layout | >= 1000 MHz pF/mW | 898.6320 MHz pF/mW | ss_hot cload=5e-12 | 5 | missed, 1 of 5 outside |
| psrr | stretch, layout | >= 60 dB | 59.5521 dB | fs cload=5e-12 | 5 | missed, 1 of 5 outside |
| cmrr | stretch, layout | >= 60 dB | 63.8144 dB | ff_cold cload=5e-12 | 5 | met |
| input_noise | stretch, layout | none | | | 5 | from 10.3115 uVrms (ff_cold cload=5e-12) to 16.3200 uVrms (ss_hot cload=5e-12) |
| rise_time | stretch, layout | none | | | 5 | from 8.0510 ns (ff_cold cload=5e-12) to 11.0220 ns (ss_hot cload=5e-12) |
| fall_time | stretch, layout | none | | | 5 | from 8.3130 ns (ff_cold cload=5e-12) to 11.1350 ns (ss_hot cload=5e-12) |
| thd | stretch, layout | none | | | 5 | from -86.2500 dB (ss_hot cload=5e-12) to -81.6340 dB (ff_cold cload=5e-12) |
| dc_gain_low_supply | stretch, layout | >= 38 dB | 37.2015 dB | tt cload=5e-12 vdd=0.9 | 3 | missed, 1 of 3 outside |
| gbw_low_supply | stretch, layout | >= 20 MHz | 29.3428 MHz | tt cload=5e-12 vdd=0.9 | 3 | met |
| phase_margin_low_supply | stretch, layout | >= 55 deg | 57.8535 deg | tt cload=5e-12 vdd=1.1 | 3 | met |
| supply_current_low_supply | stretch, layout | <= 250 uA | 123.9440 uA | tt cload=5e-12 vdd=0.9 | 3 | met |
| output_range_low_supply | stretch, layout | >= 0.6 VDD | 0.6275 VDD | tt cload=5e-12 vdd=0.9 | 3 | met |
| fom_low_supply | stretch, layout | >= 1000 MHz pF/mW | 1223.7400 MHz pF/mW | tt cload=5e-12 vdd=1.1 | 3 | met |
| dc_gain_mismatch | own, layout | >= 38 dB | 40.7410 dB | ss_hot cload=5e-12 sample 17 | 150 | met |
| gbw_mismatch | own, layout | >= 20 MHz | 24.0465 MHz | ss_hot cload=5e-12 sample 24 | 150 | met |
| supply_current_mismatch | own, layout | <= 250 uA | 117.0960 uA | ss_hot cload=5e-12 sample 25 | 150 | met |
| phase_margin_mismatch | own, layout | >= 55 deg | 50.7215 deg | ff_cold cload=5e-12 sample 7 | 150 | missed, 55 of 150 outside |
| dc_gain_input_range | own, layout | >= 38 dB | 40.7370 dB | ss_hot cload=5e-12 dvcm=-0.05 | 10 | met |
| gbw_input_range | own, layout | >= 20 MHz | 24.3922 MHz | ss_hot cload=5e-12 dvcm=-0.05 | 10 | met |
| phase_margin_input_range | own, layout | >= 55 deg | 51.0007 deg | ff_cold cload=5e-12 dvcm=-0.05 | 10 | missed, 4 of 10 outside |
