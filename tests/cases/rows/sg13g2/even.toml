# Row variant (make row-variants): every row at an even count a half-row, so the mirror rows close on their rail; P1 4 and P0 12 fingers a side (k = 3).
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
fingers = 4

[device.P3]
model = "sg13_lv_pmos"
w_um = 5.0
l_um = 0.5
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

[device.P1]
model = "sg13_lv_pmos"
w_um = 2.0
l_um = 0.5
fingers = 4

[device.P0]
model = "sg13_lv_pmos"
w_um = 2.0
l_um = 0.5
fingers = 12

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

[device.N3]
model = "sg13_lv_nmos"
w_um = 2.0
l_um = 0.5
fingers = 4
