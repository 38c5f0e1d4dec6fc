# Sizing for the CLI tests: P1 and P0 at 6 fingers a side, so da, out, db and ob each meet an odd number of finger ends in a half-row.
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
model = "sg13_lv_pmos"
w_um = 5.0
l_um = 0.5
fingers = 8

# mirror rows: P1 3 and P0 3 fingers a half-row (k = 1), N3 2, N2 4, NB, NP and PB 2, P2 4
[device.P1]
model = "sg13_lv_pmos"
w_um = 2.0
l_um = 0.5
fingers = 6

[device.P0]
model = "sg13_lv_pmos"
w_um = 2.0
l_um = 0.5
fingers = 6

[device.N3]
model = "sg13_lv_nmos"
w_um = 2.0
l_um = 0.5
fingers = 4

[device.N2]
model = "sg13_lv_nmos"
w_um = 2.0
l_um = 1.0
fingers = 8

[device.NB]
model = "sg13_lv_nmos"
w_um = 2.0
l_um = 1.0
fingers = 4

[device.NP]
model = "sg13_lv_nmos"
w_um = 2.0
l_um = 1.0
fingers = 4

[device.P2]
model = "sg13_lv_pmos"
w_um = 2.0
l_um = 1.0
fingers = 8

[device.PB]
model = "sg13_lv_pmos"
w_um = 2.0
l_um = 1.0
fingers = 4
