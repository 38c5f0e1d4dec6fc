# Model test sizing B on SKY130, hand-written: high loaded VC gain, with long LVT N0 and N1
# at 1:1, P3 at the least LVT length and k = 3.
kit = "sky130"

[amplifier]
vcm = 1.04
ibias_ua = 10

[device.N0]
model = "sky130_fd_pr__nfet_01v8_lvt"
w_um = 4.0
l_um = 1.0
fingers = 3

[device.N1]
model = "sky130_fd_pr__nfet_01v8_lvt"
w_um = 4.0
l_um = 1.0
fingers = 3

[device.P3]
model = "sky130_fd_pr__pfet_01v8_lvt"
w_um = 6.0
l_um = 0.35
fingers = 10

[device.P2]
model = "sky130_fd_pr__pfet_01v8"
w_um = 5.0
l_um = 1.0
fingers = 24

[device.N2]
model = "sky130_fd_pr__nfet_01v8"
w_um = 2.04
l_um = 1.0
fingers = 13

[device.P1]
model = "sky130_fd_pr__pfet_01v8"
w_um = 2.0
l_um = 0.5
fingers = 4

[device.P0]
model = "sky130_fd_pr__pfet_01v8"
w_um = 2.0
l_um = 0.5
fingers = 12

[device.N3]
model = "sky130_fd_pr__nfet_01v8"
w_um = 2.0
l_um = 0.5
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
