# Row variant (make row-variants): P0 at an odd count a half-row with P1 even (k = 1.5), so p1p0_row ends on out; N2 odd, P2 and N3 even.
kit = "sky130"

[device.N0]
model = "sky130_fd_pr__nfet_01v8_lvt"
w_um = 1.0
l_um = 0.5
fingers = 4

[device.N1]
model = "sky130_fd_pr__nfet_01v8_lvt"
w_um = 1.0
l_um = 0.5
fingers = 6

[device.P3]
model = "sky130_fd_pr__pfet_01v8_lvt"
w_um = 5.0
l_um = 0.5
fingers = 8

[device.P2]
model = "sky130_fd_pr__pfet_01v8"
w_um = 2.0
l_um = 1.0
fingers = 12

[device.PB]
model = "sky130_fd_pr__pfet_01v8"
w_um = 2.0
l_um = 1.0
fingers = 4

[device.P1]
model = "sky130_fd_pr__pfet_01v8"
w_um = 2.0
l_um = 0.5
fingers = 4

[device.P0]
model = "sky130_fd_pr__pfet_01v8"
w_um = 2.0
l_um = 0.5
fingers = 6

[device.N2]
model = "sky130_fd_pr__nfet_01v8"
w_um = 2.0
l_um = 1.0
fingers = 10

[device.NB]
model = "sky130_fd_pr__nfet_01v8"
w_um = 2.0
l_um = 1.0
fingers = 4

[device.NP]
model = "sky130_fd_pr__nfet_01v8"
w_um = 2.0
l_um = 1.0
fingers = 4

[device.N3]
model = "sky130_fd_pr__nfet_01v8"
w_um = 2.0
l_um = 0.5
fingers = 8
