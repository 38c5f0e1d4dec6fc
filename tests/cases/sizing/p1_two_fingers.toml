# Sizing for the CLI tests: P1 at 2 fingers a side, so the diode net at the row end (db) has no column between two of its own fingers.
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
fingers = 2

[device.P3]
model = "sg13_lv_pmos"
w_um = 5.0
l_um = 0.5
fingers = 8

# mirror rows: P1 1 and P0 2 fingers a half-row (k = 2), N3 2, N2 4, NB, NP and PB 2, P2 4
[device.P1]
model = "sg13_lv_pmos"
w_um = 2.0
l_um = 0.5
fingers = 2

[device.P0]
model = "sg13_lv_pmos"
w_um = 2.0
l_um = 0.5
fingers = 8

[device.N3]
model = "sg13_lv_nmos"
w_um = 2.0
l_um = 0.5
fingers = 4

[device.N2]
model = "sg13_lv_nmos"
w_um = 2.0
l_um = 1.0
fingers = 8

[device.NB]
model = "sg13_lv_nmos"
w_um = 2.0
l_um = 1.0
fingers = 4

[device.NP]
model = "sg13_lv_nmos"
w_um = 2.0
l_um = 1.0
fingers = 4

[device.P2]
model = "sg13_lv_pmos"
w_um = 2.0
l_um = 1.0
fingers = 8

[device.PB]
model = "sg13_lv_pmos"
w_um = 2.0
l_um = 1.0
fingers = 4
