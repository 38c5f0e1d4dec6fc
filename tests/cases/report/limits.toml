# Limits of the report cases: three rows, one of them a greatest limit.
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
