# Limits of the report cases with a row, psrr, that values.csv has no figure for.
[[spec]]
name = "dc_gain"
figure = "ac.gain_db"
min = 38
unit = "dB"

[[spec]]
name = "gbw"
figure = "ac.gbw_mhz"
min = 20
unit = "MHz"

[[spec]]
name = "psrr"
figure = "psrr.psrr_db"
min = 60
unit = "dB"
