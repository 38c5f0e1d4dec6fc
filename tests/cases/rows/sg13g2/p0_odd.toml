# Row variant (make row-variants): P0 at an odd count a half-row with P1 even (k = 1.5), so p1p0_row ends on out; N2 odd, P2 and N3 even.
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
fingers = 6

[device.P3]
model = "sg13_lv_pmos"
w_um = 5.0
l_um = 0.5
fingers = 8

[device.P2]
model = "sg13_lv_pmos"
w_um = 2.0
l_um = 1.0
fingers = 12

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
fingers = 6

[device.N2]
model = "sg13_lv_nmos"
w_um = 2.0
l_um = 1.0
fingers = 10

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
fingers = 8
