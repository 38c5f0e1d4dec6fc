# Signoff figures of sg13g2

Written by `temvc report --kit sg13g2` from build/signoff/ota_sg13g2/spec/values.csv,
the figures of signoff run signoff/ota_sg13g2.toml on 2026-12-26. A row's worst figure is its least against a least limit and its greatest
against a greatest one; a row without a limit shows the span of its figures. Own rows are the
project's, in signoff/ota_sg13g2.toml.

| row | kind | limit | worst | where | figures | state |
|---|---|---|---|---|---|---|
| dc_gain | binding, layout | >= 38 dB | 40.7452 dB | ss_hot cload=5e-12 | 5 | met |
| gbw | binding, layout | >= 20 MHz | 23.7136 MHz | ss_hot cload=5e-12 | 5 | met |
| phase_margin | binding, layout | >= 55 deg | 61.3807 deg | ff_cold cload=5e-12 | 5 | met |
| supply_current | binding, layout | <= 250 uA | 146.4700 uA | ss_hot cload=5e-12 | 5 | met |
| offset_sigma | binding, layout | <= 3 mV | 0.6873 mV | ss_hot cload=5e-12, sigma of 30 samples | 5 | met |
| output_range | binding, layout | >= 0.6 VDD | 0.6384 VDD | ss_hot cload=5e-12 | 5 | met |
| fom | stretch, layout | >= 1000 MHz pF/mW | 674.5860 MHz pF/mW | ss_hot cload=5e-12 | 5 | missed, 4 of 5 outside |
| psrr | stretch, layout | >= 60 dB | 61.7606 dB | fs cload=5e-12 | 5 | met |
| cmrr | stretch, layout | >= 60 dB | 73.5337 dB | ff_cold cload=5e-12 | 5 | met |
| input_noise | stretch, layout | none | | | 5 | from 11.1749 uVrms (ff_cold cload=5e-12) to 18.0895 uVrms (ss_hot cload=5e-12) |
| rise_time | stretch, layout | none | | | 5 | from 7.4820 ns (ff_cold cload=5e-12) to 11.3870 ns (ss_hot cload=5e-12) |
| fall_time | stretch, layout | none | | | 5 | from 7.1020 ns (ff_cold cload=5e-12) to 10.4530 ns (ss_hot cload=5e-12) |
| thd | stretch, layout | none | | | 5 | from -94.1970 dB (ss_hot cload=5e-12) to -88.0410 dB (ff_cold cload=5e-12) |
| dc_gain_low_supply | stretch, layout | >= 38 dB | 38.4495 dB | tt cload=5e-12 vdd=0.9 | 3 | met |
| gbw_low_supply | stretch, layout | >= 20 MHz | 28.2678 MHz | tt cload=5e-12 vdd=0.9 | 3 | met |
| phase_margin_low_supply | stretch, layout | >= 55 deg | 65.1870 deg | tt cload=5e-12 vdd=1.1 | 3 | met |
| supply_current_low_supply | stretch, layout | <= 250 uA | 148.5790 uA | tt cload=5e-12 vdd=0.9 | 3 | met |
| output_range_low_supply | stretch, layout | >= 0.6 VDD | 0.6321 VDD | tt cload=5e-12 vdd=0.9 | 3 | met |
| fom_low_supply | stretch, layout | >= 1000 MHz pF/mW | 926.5760 MHz pF/mW | tt cload=5e-12 vdd=1.1 | 3 | missed, 2 of 3 outside |
| dc_gain_mismatch | own, layout | >= 38 dB | 40.7003 dB | ss_hot cload=5e-12 sample 1 | 150 | met |
| gbw_mismatch | own, layout | >= 20 MHz | 22.9937 MHz | ss_hot cload=5e-12 sample 11 | 150 | met |
| supply_current_mismatch | own, layout | <= 250 uA | 148.7520 uA | ss_hot cload=5e-12 sample 27 | 150 | met |
| phase_margin_mismatch | own, layout | >= 55 deg | 59.9581 deg | ff_cold cload=5e-12 sample 27 | 150 | met |
| dc_gain_input_range | own, layout | >= 38 dB | 40.5627 dB | ss_hot cload=5e-12 dvcm=-0.05 | 10 | met |
| gbw_input_range | own, layout | >= 20 MHz | 23.4499 MHz | ss_hot cload=5e-12 dvcm=-0.05 | 10 | met |
| phase_margin_input_range | own, layout | >= 55 deg | 61.0975 deg | ff_cold cload=5e-12 dvcm=-0.05 | 10 | met |
