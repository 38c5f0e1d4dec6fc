# Row variant (make row-variants): every row at an even count a half-row, so the mirror rows close on their rail; P1 4 and P0 12 fingers a side (k = 3).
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
fingers = 4

[device.P3]
model = "sky130_fd_pr__pfet_01v8_lvt"
w_um = 5.0
l_um = 0.5
fingers = 4

[device.P2]
model = "sky130_fd_pr__pfet_01v8"
w_um = 2.0
l_um = 1.0
fingers = 8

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
fingers = 12

[device.N2]
model = "sky130_fd_pr__nfet_01v8"
w_um = 2.0
l_um = 1.0
fingers = 8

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
fingers = 4
