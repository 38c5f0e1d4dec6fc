# Extraction of sg13g2

This page sets the worst figure of every spec row on the schematic of `ota` beside its worst figure on the netlist that Magic extracted from the layout, from signoff run signoff/ota_sg13g2.toml of 2026-12-26, with the schematic figures of `signoff sim signoff/ota_sg13g2.toml ac loop offset range psrr cmrr noise step thd --schematic`.

| row | kind | limit | schematic | where | extracted | where | extracted state |
|---|---|---|---|---|---|---|---|
| dc_gain | binding | >= 38 dB | 40.8727 dB | ss_hot cload=5e-12 | 40.8608 dB | ss_hot cload=5e-12 | met |
| gbw | binding | >= 20 MHz | 25.8378 MHz | ss_hot cload=5e-12 | 24.8072 MHz | ss_hot cload=5e-12 | met |
| phase_margin | binding | >= 55 deg | 58.2730 deg | ff_cold cload=5e-12 | 51.9806 deg | ff_cold cload=5e-12 | missed, 2 of 5 outside |
| supply_current | binding | <= 250 uA | 114.9710 uA | ss_hot cload=5e-12 | 115.0230 uA | ss_hot cload=5e-12 | met |
| offset_sigma | binding | <= 3 mV | 0.8795 mV | ss_hot cload=5e-12, sigma of 30 samples | 0.7138 mV | ss_hot cload=5e-12, sigma of 30 samples | met |
| output_range | binding | >= 0.6 VDD | 0.6316 VDD | ss_hot cload=5e-12 | 0.6316 VDD | ss_hot cload=5e-12 | met |
| fom | stretch | >= 1000 MHz pF/mW | 936.3920 MHz pF/mW | ss_hot cload=5e-12 | 898.6320 MHz pF/mW | ss_hot cload=5e-12 | missed, 1 of 5 outside |
| psrr | stretch | >= 60 dB | 59.5610 dB | fs cload=5e-12 | 59.5521 dB | fs cload=5e-12 | missed, 1 of 5 outside |
| cmrr | stretch | >= 60 dB | 63.7437 dB | ff_cold cload=5e-12 | 63.8144 dB | ff_cold cload=5e-12 | met |
| input_noise | stretch | none | 10.3048 uVrms to 16.3130 uVrms | ff_cold cload=5e-12 to ss_hot cload=5e-12 | 10.3115 uVrms to 16.3200 uVrms | ff_cold cload=5e-12 to ss_hot cload=5e-12 | no limit |
| rise_time | stretch | none | 8.2450 ns to 11.1550 ns | ff_cold cload=5e-12 to ss_hot cload=5e-12 | 8.0510 ns to 11.0220 ns | ff_cold cload=5e-12 to ss_hot cload=5e-12 | no limit |
| fall_time | stretch | none | 8.3780 ns to 11.0800 ns | ff_cold cload=5e-12 to ss_hot cload=5e-12 | 8.3130 ns to 11.1350 ns | ff_cold cload=5e-12 to ss_hot cload=5e-12 | no limit |
| thd | stretch | none | -86.4870 dB to -81.6970 dB | ss_hot cload=5e-12 to ff_cold cload=5e-12 | -86.2500 dB to -81.6340 dB | ss_hot cload=5e-12 to ff_cold cload=5e-12 | no limit |
| dc_gain_low_supply | stretch | >= 38 dB | 37.2491 dB | tt cload=5e-12 vdd=0.9 | 37.2015 dB | tt cload=5e-12 vdd=0.9 | missed, 1 of 3 outside |
| gbw_low_supply | stretch | >= 20 MHz | 30.0607 MHz | tt cload=5e-12 vdd=0.9 | 29.3428 MHz | tt cload=5e-12 vdd=0.9 | met |
| phase_margin_low_supply | stretch | >= 55 deg | 63.6209 deg | tt cload=5e-12 vdd=1.1 | 57.8535 deg | tt cload=5e-12 vdd=1.1 | met |
| supply_current_low_supply | stretch | <= 250 uA | 123.7110 uA | tt cload=5e-12 vdd=0.9 | 123.9440 uA | tt cload=5e-12 vdd=0.9 | met |
| output_range_low_supply | stretch | >= 0.6 VDD | 0.6288 VDD | tt cload=5e-12 vdd=0.9 | 0.6275 VDD | tt cload=5e-12 vdd=0.9 | met |
| fom_low_supply | stretch | >= 1000 MHz pF/mW | 1274.7400 MHz pF/mW | tt cload=5e-12 vdd=1.1 | 1223.7400 MHz pF/mW | tt cload=5e-12 vdd=1.1 | met |
| dc_gain_mismatch | own | >= 38 dB | 40.7076 dB | ss_hot cload=5e-12 sample 17 | 40.7410 dB | ss_hot cload=5e-12 sample 17 | met |
| gbw_mismatch | own | >= 20 MHz | 25.2557 MHz | ss_hot cload=5e-12 sample 3 | 24.0465 MHz | ss_hot cload=5e-12 sample 24 | met |
| supply_current_mismatch | own | <= 250 uA | 116.5650 uA | ss_hot cload=5e-12 sample 6 | 117.0960 uA | ss_hot cload=5e-12 sample 25 | met |
| phase_margin_mismatch | own | >= 55 deg | 56.3189 deg | ff_cold cload=5e-12 sample 18 | 50.7215 deg | ff_cold cload=5e-12 sample 7 | missed, 55 of 150 outside |
| dc_gain_input_range | own | >= 38 dB | 40.7491 dB | ss_hot cload=5e-12 dvcm=-0.05 | 40.7370 dB | ss_hot cload=5e-12 dvcm=-0.05 | met |
| gbw_input_range | own | >= 20 MHz | 25.4282 MHz | ss_hot cload=5e-12 dvcm=-0.05 | 24.3922 MHz | ss_hot cload=5e-12 dvcm=-0.05 | met |
| phase_margin_input_range | own | >= 55 deg | 57.4640 deg | ff_cold cload=5e-12 dvcm=-0.05 | 51.0007 deg | ff_cold cload=5e-12 dvcm=-0.05 | missed, 4 of 10 outside |

A row's worst figure is its least against a least limit and its greatest against a greatest one, and a row without a limit shows the span of its figures. The schematic figures are from build/extraction/sg13g2/schematic.csv, the extracted ones from build/extraction/sg13g2/extracted.csv.

## Wiring capacitance of the pairs

The capacitance of a net is the sum of every capacitor with one end on it in build/extraction/sg13g2/ota.spice. The mismatch is the first net's capacitance less the second's, over their mean.

| pair | first | second | between them | mismatch |
|---|---|---|---|---|
| xa / xb | 120.084 fF | 104.904 fF | 2.574 fF | +13.49 % |
| da / db | 44.926 fF | 41.711 fF | 7.618 fF | +7.42 % |
| inp / inn | 47.119 fF | 48.940 fF | 13.055 fF | -3.79 % |
