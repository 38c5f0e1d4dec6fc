# Model test case: sg13g2_a.toml with P3 drawn as an NMOS, which must fail.
kit = "sg13g2"

[amplifier]
vcm = 0.55
ibias_ua = 10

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

[device.P2]
model = "sg13_lv_pmos"
w_um = 4.0
l_um = 1.0
fingers = 16

[device.N2]
model = "sg13_lv_nmos"
w_um = 2.0
l_um = 1.0
fingers = 11

[device.P1]
model = "sg13_lv_pmos"
w_um = 2.0
l_um = 1.0
fingers = 4

[device.P0]
model = "sg13_lv_pmos"
w_um = 2.0
l_um = 1.0
fingers = 8

[device.N3]
model = "sg13_lv_nmos"
w_um = 2.0
l_um = 1.0
fingers = 4

[device.NB]
model = "sg13_lv_nmos"
w_um = 2.0
l_um = 1.0
fingers = 2

[device.NP]
model = "sg13_lv_nmos"
w_um = 2.0
l_um = 1.0
fingers = 2

[device.PB]
model = "sg13_lv_pmos"
w_um = 4.0
l_um = 1.0
fingers = 2
