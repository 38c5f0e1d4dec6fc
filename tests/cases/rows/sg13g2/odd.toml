# Row variant (make row-variants): P2, P1, N2 and N3 at an odd count a half-row (open trails, p1p0_row ending on db), P0 even (k = 2).
kit = "sg13g2"

[device.N0]
model = "sg13_lv_nmos"
w_um = 1.0
l_um = 0.5
fingers = 2

[device.N1]
model = "sg13_lv_nmos"
w_um = 1.0
l_um = 0.5
fingers = 2

[device.P3]
model = "sg13_lv_pmos"
w_um = 5.0
l_um = 0.5
fingers = 2

[device.P2]
model = "sg13_lv_pmos"
w_um = 2.0
l_um = 1.0
fingers = 6

[device.PB]
model = "sg13_lv_pmos"
w_um = 2.0
l_um = 1.0
fingers = 4

[device.P1]
model = "sg13_lv_pmos"
w_um = 2.0
l_um = 0.5
fingers = 6

[device.P0]
model = "sg13_lv_pmos"
w_um = 2.0
l_um = 0.5
fingers = 12

[device.N2]
model = "sg13_lv_nmos"
w_um = 2.0
l_um = 1.0
fingers = 6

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
fingers = 6
