# Sizing for the CLI tests: P3 given an NMOS model, which the P3 row (in its n-well) refuses.
kit = "sg13g2"

[device.N0]
model = "sg13_lv_nmos"
w_um = 1.0
l_um = 0.5
fingers = 4

[device.N1]
model = "sg13_lv_nmos"
w_um = 1.0
l_um = 0.5
fingers = 2

[device.P3]
model = "sg13_lv_nmos"
w_um = 5.0
l_um = 0.5
fingers = 8
