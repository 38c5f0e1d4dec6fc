# Benchmark search of temvc bench-size: designs/sky130/search.toml with population 32 and 10 generations.
population = 32
generations = 10
seed = 1
ibias_ua = 10
dvcm_v = 0.05
mirror_sigmas = 3.7
offset_hold_mv = 2.5
saturation_v = 0.03
# The mirror pole at ob is held at 3 times the GBW or more: below that the model's GBW, which
# leaves out the mirror doublet, reads high (a SKY130 search without this held a 7 pF N3 whose
# pole fell to 5.5 MHz, and the schematic gave 19.5 MHz and 39 deg where the model read 37.4 MHz
# and 64 deg).
mirror_pole_gbw = 3.0

# How far inside its limit each binding row is held, for what extraction takes away. The phase
# margin is held 9 deg inside on SKY130. The model reads it high where the input pair's gates
# are large, because its pole at xa is eq. 3, (gm_N1 + gm_P3) / C_xa, without N0's gate
# capacitance: with the margin at 6 deg the search chose N0 at 14 fingers of 8 um by 0.775 um,
# and the schematic gave 47.96 deg at ss_hot where the model read 64.70 (doc/optimiser.rst).
[margin]
dc_gain_db = 1.0
gbw_fraction = 0.10
phase_margin_deg = 9.0
supply_current_fraction = 0.05
output_range_vdd = 0.02

[models]
N0 = "sky130_fd_pr__nfet_01v8_lvt"
N1 = "sky130_fd_pr__nfet_01v8_lvt"
P3 = "sky130_fd_pr__pfet_01v8_lvt"
P2 = "sky130_fd_pr__pfet_01v8"
N2 = "sky130_fd_pr__nfet_01v8"
P1 = "sky130_fd_pr__pfet_01v8"
P0 = "sky130_fd_pr__pfet_01v8"
N3 = "sky130_fd_pr__nfet_01v8"
NB = "sky130_fd_pr__nfet_01v8"
NP = "sky130_fd_pr__nfet_01v8"
PB = "sky130_fd_pr__pfet_01v8"

[variables]
vcm = [0.90, 1.12]
k = [1, 4]
input_l_um = [0.15, 1.0]
input_w_um = [0.5, 8.0]
n0_half_fingers = [1, 7]
n1_half_fingers = [1, 7]
p3_l_um = [0.35, 1.0]
# P3 fingers stop at 10 um: with them up to 30 um the search chose P3 near 900 um a side, and
# the schematic's phase margin at ss_hot fell 10 to 13 deg under the model's (56.5 against
# 69.9 deg with the margin held 12 deg inside), however far inside the row it was held.
p3_w_um = [1.0, 10.0]
p3_half_fingers = [1, 15]
mirror_l_um = [0.15, 4.0]
mirror_w_um = [0.5, 24.0]
p1_half_fingers = [2, 7]
n3_l_um = [0.15, 4.0]
n3_w_um = [0.5, 24.0]
n3_half_fingers = [1, 15]
bias_l_um = [0.15, 4.0]
bias_w_um = [1.0, 24.0]
n2_half_fingers = [1, 13]
p2_half_fingers = [1, 29]
