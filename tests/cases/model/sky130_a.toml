# Model test sizing A on SKY130, hand-written: middle loaded VC gain, with LVT N0 and N1
# at 2:1 and k = 2.
kit = "sky130"

[amplifier]
vcm = 1.0
ibias_ua = 10

[device.N0]
model = "sky130_fd_pr__nfet_01v8_lvt"
w_um = 2.0
l_um = 0.5
fingers = 4

[device.N1]
model = "sky130_fd_pr__nfet_01v8_lvt"
w_um = 2.0
l_um = 0.5
fingers = 2

[device.P3]
model = "sky130_fd_pr__pfet_01v8_lvt"
w_um = 5.0
l_um = 0.5
fingers = 12

[device.P2]
model = "sky130_fd_pr__pfet_01v8"
w_um = 5.0
l_um = 1.0
fingers = 20

[device.N2]
model = "sky130_fd_pr__nfet_01v8"
w_um = 2.0
l_um = 1.0
fingers = 12

[device.P1]
model = "sky130_fd_pr__pfet_01v8"
w_um = 2.0
l_um = 1.0
fingers = 4

[device.P0]
model = "sky130_fd_pr__pfet_01v8"
w_um = 2.0
l_um = 1.0
fingers = 8

[device.N3]
model = "sky130_fd_pr__nfet_01v8"
w_um = 2.0
l_um = 1.0
fingers = 4

[device.NB]
model = "sky130_fd_pr__nfet_01v8"
w_um = 2.0
l_um = 1.0
fingers = 2

[device.NP]
model = "sky130_fd_pr__nfet_01v8"
w_um = 2.0
l_um = 1.0
fingers = 2

[device.PB]
model = "sky130_fd_pr__pfet_01v8"
w_um = 5.0
l_um = 1.0
fingers = 2
