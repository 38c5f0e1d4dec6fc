# Row variant (make row-variants): P1 and P0 at 4 fingers a side (k = 1), P2 and N3 odd and N2 even a half-row, on the committed sizing's unit fingers.
kit = "sky130"

[device.N0]
model = "sky130_fd_pr__nfet_01v8_lvt"
w_um = 7.94
l_um = 0.465
fingers = 8

[device.N1]
model = "sky130_fd_pr__nfet_01v8_lvt"
w_um = 7.94
l_um = 0.465
fingers = 6

[device.P3]
model = "sky130_fd_pr__pfet_01v8_lvt"
w_um = 9.97
l_um = 0.35
fingers = 6

[device.P2]
model = "sky130_fd_pr__pfet_01v8"
w_um = 5.765
l_um = 3.94
fingers = 10

[device.PB]
model = "sky130_fd_pr__pfet_01v8"
w_um = 5.765
l_um = 3.94
fingers = 4

[device.P1]
model = "sky130_fd_pr__pfet_01v8"
w_um = 3.025
l_um = 0.335
fingers = 4

[device.P0]
model = "sky130_fd_pr__pfet_01v8"
w_um = 3.025
l_um = 0.335
fingers = 4

[device.N2]
model = "sky130_fd_pr__nfet_01v8"
w_um = 5.765
l_um = 3.94
fingers = 12

[device.NB]
model = "sky130_fd_pr__nfet_01v8"
w_um = 5.765
l_um = 3.94
fingers = 4

[device.NP]
model = "sky130_fd_pr__nfet_01v8"
w_um = 5.765
l_um = 3.94
fingers = 4

[device.N3]
model = "sky130_fd_pr__nfet_01v8"
w_um = 3.67
l_um = 0.64
fingers = 2
