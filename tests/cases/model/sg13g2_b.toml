# Model test sizing B on SG13G2, hand-written: low loaded VC gain, with N0:N1 at 4:1,
# about 28 uA in each P3 and k = 3.
kit = "sg13g2"

[amplifier]
vcm = 0.54
ibias_ua = 10

[device.N0]
model = "sg13_lv_nmos"
w_um = 1.0
l_um = 0.5
fingers = 8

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

[device.P2]
model = "sg13_lv_pmos"
w_um = 8.0
l_um = 1.0
fingers = 10

[device.N2]
model = "sg13_lv_nmos"
w_um = 2.0
l_um = 1.0
fingers = 8

[device.P1]
model = "sg13_lv_pmos"
w_um = 2.0
l_um = 1.0
fingers = 4

[device.P0]
model = "sg13_lv_pmos"
w_um = 2.0
l_um = 1.0
fingers = 12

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
w_um = 8.0
l_um = 1.0
fingers = 2
