# Signoff configuration of the extraction cases: one own row over mismatch samples.
[[spec]]
name = "gbw_mismatch"
figure = "ac.gbw_mhz"
min = 20
unit = "MHz"
samples = 2
