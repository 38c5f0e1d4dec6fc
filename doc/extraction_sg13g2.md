# Extraction of sg13g2

This page sets the worst figure of every spec row on the schematic of `ota` beside its worst figure on the netlist that Magic extracted from the layout, from signoff run signoff/ota_sg13g2.toml of 2026-12-26, with the schematic figures of `signoff sim signoff/ota_sg13g2.toml ac loop offset range psrr cmrr noise step thd --schematic`.

| row | kind | limit | schematic | where | extracted | where | extracted state |
|---|---|---|---|---|---|---|---|
| dc_gain | binding | >= 38 dB | 41.0966 dB | ss_hot cload=5e-12 | 41.0826 dB | ss_hot cload=5e-12 | met |
| gbw | binding | >= 20 MHz | 26.3737 MHz | ss_hot cload=5e-12 | 25.6729 MHz | ss_hot cload=5e-12 | met |
| phase_margin | binding | >= 55 deg | 61.9991 deg | ff_cold cload=5e-12 | 58.5345 deg | ff_cold cload=5e-12 | met |
| supply_current | binding | <= 250 uA | 160.7510 uA | ss_hot cload=5e-12 | 160.8250 uA | ss_hot cload=5e-12 | met |
| offset_sigma | binding | <= 3 mV | 0.7697 mV | ss_hot cload=5e-12, sigma of 30 samples | 0.5497 mV | ss_hot cload=5e-12, sigma of 30 samples | met |
| output_range | binding | >= 0.6 VDD | 0.6402 VDD | ss_hot cload=5e-12 | 0.6396 VDD | ss_hot cload=5e-12 | met |
| fom | stretch | >= 1000 MHz pF/mW | 683.6050 MHz pF/mW | ss_hot cload=5e-12 | 665.1340 MHz pF/mW | ss_hot cload=5e-12 | missed, 4 of 5 outside |
| psrr | stretch | >= 60 dB | 60.0346 dB | fs cload=5e-12 | 60.0059 dB | fs cload=5e-12 | met |
| cmrr | stretch | >= 60 dB | 70.9215 dB | ff_cold cload=5e-12 | 71.0198 dB | ff_cold cload=5e-12 | met |
| input_noise | stretch | none | 10.8031 uVrms to 17.2820 uVrms | ff_cold cload=5e-12 to ss_hot cload=5e-12 | 10.8123 uVrms to 17.2935 uVrms | ff_cold cload=5e-12 to ss_hot cload=5e-12 | no limit |
| rise_time | stretch | none | 6.9970 ns to 10.4390 ns | ff_cold cload=5e-12 to ss_hot cload=5e-12 | 6.9330 ns to 10.5240 ns | ff_cold cload=5e-12 to ss_hot cload=5e-12 | no limit |
| fall_time | stretch | none | 6.2100 ns to 9.2970 ns | ff_cold cload=5e-12 to ss_hot cload=5e-12 | 6.2490 ns to 9.2170 ns | ff_cold cload=5e-12 to ss_hot cload=5e-12 | no limit |
| thd | stretch | none | -94.8140 dB to -88.2160 dB | ss_hot cload=5e-12 to ff_cold cload=5e-12 | -94.2820 dB to -88.0420 dB | ss_hot cload=5e-12 to ff_cold cload=5e-12 | no limit |
| dc_gain_low_supply | stretch | >= 38 dB | 38.0983 dB | tt cload=5e-12 vdd=0.9 | 38.0506 dB | tt cload=5e-12 vdd=0.9 | met |
| gbw_low_supply | stretch | >= 20 MHz | 31.5658 MHz | tt cload=5e-12 vdd=1.0 | 30.8871 MHz | tt cload=5e-12 vdd=1.0 | met |
| phase_margin_low_supply | stretch | >= 55 deg | 65.6802 deg | tt cload=5e-12 vdd=1.1 | 62.3487 deg | tt cload=5e-12 vdd=1.1 | met |
| supply_current_low_supply | stretch | <= 250 uA | 165.9650 uA | tt cload=5e-12 vdd=0.9 | 166.2230 uA | tt cload=5e-12 vdd=0.9 | met |
| output_range_low_supply | stretch | >= 0.6 VDD | 0.6248 VDD | tt cload=5e-12 vdd=0.9 | 0.6229 VDD | tt cload=5e-12 vdd=0.9 | met |
| fom_low_supply | stretch | >= 1000 MHz pF/mW | 934.1360 MHz pF/mW | tt cload=5e-12 vdd=1.1 | 909.6150 MHz pF/mW | tt cload=5e-12 vdd=1.1 | missed, 2 of 3 outside |
| dc_gain_mismatch | own | >= 38 dB | 41.0059 dB | ss_hot cload=5e-12 sample 17 | 40.9880 dB | ss_hot cload=5e-12 sample 27 | met |
| gbw_mismatch | own | >= 20 MHz | 25.9651 MHz | ss_hot cload=5e-12 sample 5 | 25.0732 MHz | ss_hot cload=5e-12 sample 18 | met |
| supply_current_mismatch | own | <= 250 uA | 161.9830 uA | ss_hot cload=5e-12 sample 6 | 162.6630 uA | ss_hot cload=5e-12 sample 11 | met |
| phase_margin_mismatch | own | >= 55 deg | 61.0097 deg | ff_cold cload=5e-12 sample 28 | 57.6184 deg | ff_cold cload=5e-12 sample 23 | met |
| dc_gain_input_range | own | >= 38 dB | 40.9561 dB | ss_hot cload=5e-12 dvcm=-0.05 | 40.9427 dB | ss_hot cload=5e-12 dvcm=-0.05 | met |
| gbw_input_range | own | >= 20 MHz | 26.1893 MHz | ss_hot cload=5e-12 dvcm=-0.05 | 25.4881 MHz | ss_hot cload=5e-12 dvcm=-0.05 | met |
| phase_margin_input_range | own | >= 55 deg | 61.7673 deg | ff_cold cload=5e-12 dvcm=-0.05 | 58.2445 deg | ff_cold cload=5e-12 dvcm=-0.05 | met |

A row's worst figure is its least against a least limit and its greatest against a greatest one, and a row without a limit shows the span of its figures. The schematic figures are from build/extraction/sg13g2/schematic.csv, the extracted ones from build/extraction/sg13g2/extracted.csv.

## Wiring capacitance of the pairs

The capacitance of a net is the sum of every capacitor with one end on it in build/extraction/sg13g2/ota.spice. The mismatch is the first net's capacitance less the second's, over their mean.

| pair | first | second | between them | mismatch |
|---|---|---|---|---|
| xa / xb | 106.409 fF | 107.551 fF | 3.616 fF | -1.07 % |
| da / db | 30.824 fF | 33.428 fF | 3.309 fF | -8.10 % |
| inp / inn | 59.195 fF | 63.301 fF | 9.817 fF | -6.70 % |
