# Limits of the extraction cases: two binding rows, one of them a greatest limit, and two stretch rows.
[[spec]]
name = "dc_gain"
figure = "ac.gain_db"
min = 38
unit = "dB"

[[spec]]
name = "supply_current"
figure = "ac.idd_ua"
max = 250
unit = "uA"

[[spec]]
name = "fom"
figure = "ac.fom"
min = 1000
unit = "MHz pF/mW"
stretch = true

[[spec]]
name = "input_noise"
figure = "noise.vn_uvrms"
unit = "uVrms"
stretch = true
