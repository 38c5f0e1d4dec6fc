# Garbled sizing for the CLI tests: an unclosed table header and a value cut short.
kit = "sg13g2"

[device.N0
model = "sg13_lv_nmos"
w_um =
