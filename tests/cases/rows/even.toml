# Row variant for the LVS study of the finger orders (make row-variants): N0 4, N1 4, P3 4 fingers a side.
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
