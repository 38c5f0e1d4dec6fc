# Model test sizing C on SG13G2, hand-written: high loaded VC gain, with N0:N1 at 4:3,
# about 48 uA in each P3 and shorter N0, N1 and P3.
kit = "sg13g2"

[amplifier]
vcm = 0.54
ibias_ua = 10

[device.N0]
model = "sg13_lv_nmos"
w_um = 1.0
l_um = 0.35
fingers = 4

[device.N1]
model = "sg13_lv_nmos"
w_um = 1.0
l_um = 0.35
fingers = 3

[device.P3]
model = "sg13_lv_pmos"
w_um = 5.0
l_um = 0.4
fingers = 12

[device.P2]
model = "sg13_lv_pmos"
w_um = 8.0
l_um = 1.0
fingers = 16

[device.N2]
model = "sg13_lv_nmos"
w_um = 4.0
l_um = 1.0
fingers = 12

[device.P1]
model = "sg13_lv_pmos"
w_um = 2.0
l_um = 1.0
fingers = 3

[device.P0]
model = "sg13_lv_pmos"
w_um = 2.0
l_um = 1.0
fingers = 6

[device.N3]
model = "sg13_lv_nmos"
w_um = 2.0
l_um = 1.0
fingers = 3

[device.NB]
model = "sg13_lv_nmos"
w_um = 4.0
l_um = 1.0
fingers = 2

[device.NP]
model = "sg13_lv_nmos"
w_um = 4.0
l_um = 1.0
fingers = 2

[device.PB]
model = "sg13_lv_pmos"
w_um = 8.0
l_um = 1.0
fingers = 2
