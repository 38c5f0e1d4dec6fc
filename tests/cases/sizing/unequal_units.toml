# Sizing for the CLI tests: N1 fingers longer than N0 fingers, which one row of unit fingers cannot hold.
kit = "sg13g2"

[device.N0]
model = "sg13_lv_nmos"
w_um = 1.0
l_um = 0.5
fingers = 2

[device.N1]
model = "sg13_lv_nmos"
w_um = 1.0
l_um = 0.6
fingers = 2

[device.P3]
model = "sg13_lv_pmos"
w_um = 5.0
l_um = 0.5
fingers = 8
