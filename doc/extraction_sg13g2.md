# Extraction of sg13g2

This page sets the worst figure of every spec row on the schematic of `ota` beside its worst figure on the netlist that Magic extracted from the layout, from signoff run signoff/ota_sg13g2.toml of 2026-12-26, with the schematic figures of `signoff sim signoff/ota_sg13g2.toml ac loop offset range psrr cmrr noise step thd --schematic`.

| row | kind | limit | schematic | where | extracted | where | extracted state |
|---|---|---|---|---|---|---|---|
| dc_gain | binding | >= 38 dB | 40.7568 dB | ss_hot cload=5e-12 | 40.7452 dB | ss_hot cload=5e-12 | met |
| gbw | binding | >= 20 MHz | 24.3213 MHz | ss_hot cload=5e-12 | 23.7136 MHz | ss_hot cload=5e-12 | met |
| phase_margin | binding | >= 55 deg | 65.5339 deg | ff_cold cload=5e-12 | 61.3807 deg | ff_cold cload=5e-12 | met |
| supply_current | binding | <= 250 uA | 146.4380 uA | ss_hot cload=5e-12 | 146.4700 uA | ss_hot cload=5e-12 | met |
| offset_sigma | binding | <= 3 mV | 0.8448 mV | ss_hot cload=5e-12, sigma of 30 samples | 0.6873 mV | ss_hot cload=5e-12, sigma of 30 samples | met |
| output_range | binding | >= 0.6 VDD | 0.6392 VDD | ss_hot cload=5e-12 | 0.6384 VDD | ss_hot cload=5e-12 | met |
| fom | stretch | >= 1000 MHz pF/mW | 692.0270 MHz pF/mW | ss_hot cload=5e-12 | 674.5860 MHz pF/mW | ss_hot cload=5e-12 | missed, 4 of 5 outside |
| psrr | stretch | >= 60 dB | 61.7241 dB | fs cload=5e-12 | 61.7606 dB | fs cload=5e-12 | met |
| cmrr | stretch | >= 60 dB | 73.1635 dB | ff_cold cload=5e-12 | 73.5337 dB | ff_cold cload=5e-12 | met |
| input_noise | stretch | none | 11.1657 uVrms to 18.0786 uVrms | ff_cold cload=5e-12 to ss_hot cload=5e-12 | 11.1749 uVrms to 18.0895 uVrms | ff_cold cload=5e-12 to ss_hot cload=5e-12 | no limit |
| rise_time | stretch | none | 7.6300 ns to 11.4450 ns | ff_cold cload=5e-12 to ss_hot cload=5e-12 | 7.4820 ns to 11.3870 ns | ff_cold cload=5e-12 to ss_hot cload=5e-12 | no limit |
| fall_time | stretch | none | 7.0260 ns to 10.6160 ns | ff_cold cload=5e-12 to ss_hot cload=5e-12 | 7.1020 ns to 10.4530 ns | ff_cold cload=5e-12 to ss_hot cload=5e-12 | no limit |
| thd | stretch | none | -94.6620 dB to -88.1650 dB | ss_hot cload=5e-12 to ff_cold cload=5e-12 | -94.1970 dB to -88.0410 dB | ss_hot cload=5e-12 to ff_cold cload=5e-12 | no limit |
| dc_gain_low_supply | stretch | >= 38 dB | 38.4954 dB | tt cload=5e-12 vdd=0.9 | 38.4495 dB | tt cload=5e-12 vdd=0.9 | met |
| gbw_low_supply | stretch | >= 20 MHz | 28.7655 MHz | tt cload=5e-12 vdd=0.9 | 28.2678 MHz | tt cload=5e-12 vdd=0.9 | met |
| phase_margin_low_supply | stretch | >= 55 deg | 69.0646 deg | tt cload=5e-12 vdd=1.1 | 65.1870 deg | tt cload=5e-12 vdd=1.1 | met |
| supply_current_low_supply | stretch | <= 250 uA | 148.3810 uA | tt cload=5e-12 vdd=0.9 | 148.5790 uA | tt cload=5e-12 vdd=0.9 | met |
| output_range_low_supply | stretch | >= 0.6 VDD | 0.6334 VDD | tt cload=5e-12 vdd=0.9 | 0.6321 VDD | tt cload=5e-12 vdd=0.9 | met |
| fom_low_supply | stretch | >= 1000 MHz pF/mW | 950.4220 MHz pF/mW | tt cload=5e-12 vdd=1.1 | 926.5760 MHz pF/mW | tt cload=5e-12 vdd=1.1 | missed, 2 of 3 outside |
| dc_gain_mismatch | own | >= 38 dB | 40.6616 dB | ss_hot cload=5e-12 sample 17 | 40.7003 dB | ss_hot cload=5e-12 sample 1 | met |
| gbw_mismatch | own | >= 20 MHz | 23.8734 MHz | ss_hot cload=5e-12 sample 5 | 22.9937 MHz | ss_hot cload=5e-12 sample 11 | met |
| supply_current_mismatch | own | <= 250 uA | 147.6290 uA | ss_hot cload=5e-12 sample 6 | 148.7520 uA | ss_hot cload=5e-12 sample 27 | met |
| phase_margin_mismatch | own | >= 55 deg | 64.4757 deg | ff_cold cload=5e-12 sample 28 | 59.9581 deg | ff_cold cload=5e-12 sample 27 | met |
| dc_gain_input_range | own | >= 38 dB | 40.5746 dB | ss_hot cload=5e-12 dvcm=-0.05 | 40.5627 dB | ss_hot cload=5e-12 dvcm=-0.05 | met |
| gbw_input_range | own | >= 20 MHz | 24.0537 MHz | ss_hot cload=5e-12 dvcm=-0.05 | 23.4499 MHz | ss_hot cload=5e-12 dvcm=-0.05 | met |
| phase_margin_input_range | own | >= 55 deg | 65.3155 deg | ff_cold cload=5e-12 dvcm=-0.05 | 61.0975 deg | ff_cold cload=5e-12 dvcm=-0.05 | met |

A row's worst figure is its least against a least limit and its greatest against a greatest one, and a row without a limit shows the span of its figures. The schematic figures are from build/extraction/sg13g2/schematic.csv, the extracted ones from build/extraction/sg13g2/extracted.csv.

## Wiring capacitance of the pairs

The capacitance of a net is the sum of every capacitor with one end on it in build/extraction/sg13g2/ota.spice. The mismatch is the first net's capacitance less the second's, over their mean.

| pair | first | second | between them | mismatch |
|---|---|---|---|---|
| xa / xb | 95.683 fF | 94.874 fF | 3.453 fF | +0.85 % |
| da / db | 33.883 fF | 32.535 fF | 6.417 fF | +4.06 % |
| inp / inn | 52.434 fF | 54.235 fF | 7.609 fF | -3.38 % |
