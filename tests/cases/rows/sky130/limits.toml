# Row variant (make row-variants): every row at the widest finger that LU.2 and LU.3 allow across it and at the least gate that its heads allow (P3 at the 0.35 um of its LVT model), with long rows.
kit = "sky130"

[device.N0]
model = "sky130_fd_pr__nfet_01v8_lvt"
w_um = 18.645
l_um = 0.2
fingers = 14

[device.N1]
model = "sky130_fd_pr__nfet_01v8_lvt"
w_um = 18.645
l_um = 0.2
fingers = 14

[device.P3]
model = "sky130_fd_pr__pfet_01v8_lvt"
w_um = 22.265
l_um = 0.35
fingers = 30

[device.P2]
model = "sky130_fd_pr__pfet_01v8"
w_um = 21.035
l_um = 0.2
fingers = 26

[device.PB]
model = "sky130_fd_pr__pfet_01v8"
w_um = 21.035
l_um = 0.2
fingers = 4

[device.P1]
model = "sky130_fd_pr__pfet_01v8"
w_um = 19.865
l_um = 0.2
fingers = 4

[device.P0]
model = "sky130_fd_pr__pfet_01v8"
w_um = 19.865
l_um = 0.2
fingers = 24

[device.N2]
model = "sky130_fd_pr__nfet_01v8"
w_um = 21.035
l_um = 0.2
fingers = 22

[device.NB]
model = "sky130_fd_pr__nfet_01v8"
w_um = 21.035
l_um = 0.2
fingers = 4

[device.NP]
model = "sky130_fd_pr__nfet_01v8"
w_um = 21.035
l_um = 0.2
fingers = 4

[device.N3]
model = "sky130_fd_pr__nfet_01v8"
w_um = 23.455
l_um = 0.2
fingers = 30
