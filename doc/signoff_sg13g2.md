# Signoff figures of sg13g2

Written by `temvc report --kit sg13g2` from build/signoff/ota_sg13g2/spec/values.csv,
the figures of signoff run signoff/ota_sg13g2.toml on 2026-12-26. A row's worst figure is its least against a least limit and its greatest
against a greatest one; a row without a limit shows the span of its figures. Own rows are the
project's, in signoff/ota_sg13g2.toml.

| row | kind | limit | worst | where | figures | state |
|---|---|---|---|---|---|---|
| dc_gain | binding, layout | >= 38 dB | 41.0826 dB | ss_hot cload=5e-12 | 5 | met |
| gbw | binding, layout | >= 20 MHz | 25.6729 MHz | ss_hot cload=5e-12 | 5 | met |
| phase_margin | binding, layout | >= 55 deg | 58.5345 deg | ff_cold cload=5e-12 | 5 | met |
| supply_current | binding, layout | <= 250 uA | 160.8250 uA | ss_hot cload=5e-12 | 5 | met |
| offset_sigma | binding, layout | <= 3 mV | 0.5497 mV | ss_hot cload=5e-12, sigma of 30 samples | 5 | met |
| output_range | binding, layout | >= 0.6 VDD | 0.6396 VDD | ss_hot cload=5e-12 | 5 | met |
| fom | stretch, layout | >= 1000 MHz pF/mW | 665.1340 MHz pF/mW | ss_hot cload=5e-12 | 5 | missed, 4 of 5 outside |
| psrr | stretch, layout | >= 60 dB | 60.0059 dB | fs cload=5e-12 | 5 | met |
| cmrr | stretch, layout | >= 60 dB | 71.0198 dB | ff_cold cload=5e-12 | 5 | met |
| input_noise | stretch, layout | none | | | 5 | from 10.8123 uVrms (ff_cold cload=5e-12) to 17.2935 uVrms (ss_hot cload=5e-12) |
| rise_time | stretch, layout | none | | | 5 | from 6.9330 ns (ff_cold cload=5e-12) to 10.5240 ns (ss_hot cload=5e-12) |
| fall_time | stretch, layout | none | | | 5 | from 6.2490 ns (ff_cold cload=5e-12) to 9.2170 ns (ss_hot cload=5e-12) |
| thd | stretch, layout | none | | | 5 | from -94.2820 dB (ss_hot cload=5e-12) to -88.0420 dB (ff_cold cload=5e-12) |
| dc_gain_low_supply | stretch, layout | >= 38 dB | 38.0506 dB | tt cload=5e-12 vdd=0.9 | 3 | met |
| gbw_low_supply | stretch, layout | >= 20 MHz | 30.8871 MHz | tt cload=5e-12 vdd=1.0 | 3 | met |
| phase_margin_low_supply | stretch, layout | >= 55 deg | 62.3487 deg | tt cload=5e-12 vdd=1.1 | 3 | met |
| supply_current_low_supply | stretch, layout | <= 250 uA | 166.2230 uA | tt cload=5e-12 vdd=0.9 | 3 | met |
| output_range_low_supply | stretch, layout | >= 0.6 VDD | 0.6229 VDD | tt cload=5e-12 vdd=0.9 | 3 | met |
| fom_low_supply | stretch, layout | >= 1000 MHz pF/mW | 909.6150 MHz pF/mW | tt cload=5e-12 vdd=1.1 | 3 | missed, 2 of 3 outside |
| dc_gain_mismatch | own, layout | >= 38 dB | 40.9880 dB | ss_hot cload=5e-12 sample 27 | 150 | met |
| gbw_mismatch | own, layout | >= 20 MHz | 25.0732 MHz | ss_hot cload=5e-12 sample 18 | 150 | met |
| supply_current_mismatch | own, layout | <= 250 uA | 162.6630 uA | ss_hot cload=5e-12 sample 11 | 150 | met |
| phase_margin_mismatch | own, layout | >= 55 deg | 57.6184 deg | ff_cold cload=5e-12 sample 23 | 150 | met |
| dc_gain_input_range | own, layout | >= 38 dB | 40.9427 dB | ss_hot cload=5e-12 dvcm=-0.05 | 10 | met |
| gbw_input_range | own, layout | >= 20 MHz | 25.4881 MHz | ss_hot cload=5e-12 dvcm=-0.05 | 10 | met |
| phase_margin_input_range | own, layout | >= 55 deg | 58.2445 deg | ff_cold cload=5e-12 dvcm=-0.05 | 10 | met |
