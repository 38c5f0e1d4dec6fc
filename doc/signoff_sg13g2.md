# Signoff figures of sg13g2

Written by `temvc report --kit sg13g2` from build/signoff/ota_sg13g2/spec/values.csv,
the figures of signoff run signoff/ota_sg13g2.toml in .ci/run on a clean clone of commit e7774b4, 2026-12-25. A row's worst figure is its least against a least limit and its greatest
against a greatest one; a row without a limit shows the span of its figures. Own rows are the
project's, in signoff/ota_sg13g2.toml.

| row | kind | limit | worst | where | figures | state |
|---|---|---|---|---|---|---|
| dc_gain | binding, schematic | >= 38 dB | 40.3266 dB | ss_hot cload=5e-12 | 5 | met |
| gbw | binding, schematic | >= 20 MHz | 26.6727 MHz | ss_hot cload=5e-12 | 5 | met |
| phase_margin | binding, schematic | >= 55 deg | 61.5498 deg | ff_cold cload=5e-12 | 5 | met |
| supply_current | binding, schematic | <= 250 uA | 155.6960 uA | ss_hot cload=5e-12 | 5 | met |
| offset_sigma | binding, schematic | <= 3 mV | 1.6645 mV | ff_cold cload=5e-12, sigma of 30 samples | 5 | met |
| output_range | binding, schematic | >= 0.6 VDD | 0.6112 VDD | ss_hot cload=5e-12 | 5 | met |
| fom | stretch, schematic | >= 1000 MHz pF/mW | 713.8040 MHz pF/mW | ss_hot cload=5e-12 | 5 | missed, 4 of 5 outside |
| psrr | stretch, schematic | >= 60 dB | 56.4206 dB | ff_cold cload=5e-12 | 5 | missed, 4 of 5 outside |
| cmrr | stretch, schematic | >= 60 dB | 60.7817 dB | ff_cold cload=5e-12 | 5 | met |
| input_noise | stretch, schematic | none | | | 5 | from 12.5433 uVrms (ff_cold cload=5e-12) to 18.4209 uVrms (ss_hot cload=5e-12) |
| rise_time | stretch, schematic | none | | | 5 | from 8.5170 ns (ff_cold cload=5e-12) to 10.6190 ns (ss_hot cload=5e-12) |
| fall_time | stretch, schematic | none | | | 5 | from 9.4590 ns (ff_cold cload=5e-12) to 11.3070 ns (ss_hot cload=5e-12) |
| thd | stretch, schematic | none | | | 5 | from -80.2770 dB (ss_hot cload=5e-12) to -76.7520 dB (ff_cold cload=5e-12) |
| dc_gain_low_supply | stretch, schematic | >= 38 dB | 35.3687 dB | tt cload=5e-12 vdd=0.9 | 3 | missed, 1 of 3 outside |
| gbw_low_supply | stretch, schematic | >= 20 MHz | 30.5377 MHz | tt cload=5e-12 vdd=0.9 | 3 | met |
| phase_margin_low_supply | stretch, schematic | >= 55 deg | 66.1862 deg | tt cload=5e-12 vdd=1.1 | 3 | met |
| supply_current_low_supply | stretch, schematic | <= 250 uA | 167.6210 uA | tt cload=5e-12 vdd=0.9 | 3 | met |
| output_range_low_supply | stretch, schematic | >= 0.6 VDD | 0.5947 VDD | tt cload=5e-12 vdd=0.9 | 3 | missed, 1 of 3 outside |
| fom_low_supply | stretch, schematic | >= 1000 MHz pF/mW | 950.7240 MHz pF/mW | tt cload=5e-12 vdd=1.1 | 3 | missed, 1 of 3 outside |
| dc_gain_mismatch | own, schematic | >= 38 dB | 40.0459 dB | ss_hot cload=5e-12 sample 19 | 150 | met |
| gbw_mismatch | own, schematic | >= 20 MHz | 24.8643 MHz | ss_hot cload=5e-12 sample 23 | 150 | met |
| supply_current_mismatch | own, schematic | <= 250 uA | 160.5490 uA | fs cload=5e-12 sample 12 | 150 | met |
| phase_margin_mismatch | own, schematic | >= 55 deg | 59.7629 deg | ff_cold cload=5e-12 sample 30 | 150 | met |
| dc_gain_input_range | own, schematic | >= 38 dB | 40.3047 dB | ss_hot cload=5e-12 dvcm=0.05 | 10 | met |
| gbw_input_range | own, schematic | >= 20 MHz | 25.7879 MHz | ss_hot cload=5e-12 dvcm=-0.05 | 10 | met |
| phase_margin_input_range | own, schematic | >= 55 deg | 60.6495 deg | ff_cold cload=5e-12 dvcm=-0.05 | 10 | met |
