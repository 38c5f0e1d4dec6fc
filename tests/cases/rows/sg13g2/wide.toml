# Row variant (make row-variants): P1 and P0 at 4 fingers a side (k = 1), P2 and N3 odd and N2 even a half-row, on the committed sizing's unit fingers.
kit = "sg13g2"

[device.N0]
model = "sg13_lv_nmos"
w_um = 1.0
l_um = 0.5
fingers = 8

[device.N1]
model = "sg13_lv_nmos"
w_um = 1.0
l_um = 0.5
fingers = 6

[device.P3]
model = "sg13_lv_pmos"
w_um = 5.0
l_um = 0.5
fingers = 6

[device.P2]
model = "sg13_lv_pmos"
w_um = 8.0
l_um = 1.155
fingers = 10

[device.PB]
model = "sg13_lv_pmos"
w_um = 8.0
l_um = 1.155
fingers = 4

[device.P1]
model = "sg13_lv_pmos"
w_um = 4.205
l_um = 0.53
fingers = 4

[device.P0]
model = "sg13_lv_pmos"
w_um = 4.205
l_um = 0.53
fingers = 4

[device.N2]
model = "sg13_lv_nmos"
w_um = 8.0
l_um = 1.155
fingers = 12

[device.NB]
model = "sg13_lv_nmos"
w_um = 8.0
l_um = 1.155
fingers = 4

[device.NP]
model = "sg13_lv_nmos"
w_um = 8.0
l_um = 1.155
fingers = 4

[device.N3]
model = "sg13_lv_nmos"
w_um = 4.205
l_um = 0.53
fingers = 2
