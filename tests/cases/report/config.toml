# Signoff configuration of the report cases: one own row.
[[spec]]
name = "offset_sigma"
figure = "offset.vos_mv"
max = 3
unit = "mV"
