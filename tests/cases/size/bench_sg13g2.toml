# Benchmark search of temvc bench-size: designs/sg13g2/search.toml with population 32 and 10 generations.
population = 32
generations = 10
seed = 3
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

# How far inside its limit each binding row is held, for what extraction takes away.
[margin]
dc_gain_db = 1.0
gbw_fraction = 0.10
phase_margin_deg = 3.0
supply_current_fraction = 0.05
output_range_vdd = 0.02

# The output range and every saturation margin are also held at fast and 125 C, at the full and
# 90 % supply, where the crossings study of the sizing before this one found the range at
# 0.583 VDD (doc/crossings_sg13g2.md). The range is held at the row's limit there, less what the
# model read under the bench on that sizing at 1.08 V (0.560 against 0.583 VDD).
[[crossing]]
corner = "ff_hot"
vdd = [1.2, 1.08]
model_low_vdd = 0.02

[models]
N0 = "sg13_lv_nmos"
N1 = "sg13_lv_nmos"
P3 = "sg13_lv_pmos"
P2 = "sg13_lv_pmos"
N2 = "sg13_lv_nmos"
P1 = "sg13_lv_pmos"
P0 = "sg13_lv_pmos"
N3 = "sg13_lv_nmos"
NB = "sg13_lv_nmos"
NP = "sg13_lv_nmos"
PB = "sg13_lv_pmos"

[variables]
vcm = [0.42, 0.66]
k = [1, 4]
input_l_um = [0.13, 1.0]
input_w_um = [0.5, 8.0]
n0_half_fingers = [1, 7]
n1_half_fingers = [1, 7]
p3_l_um = [0.13, 1.0]
p3_w_um = [1.0, 10.0]
p3_half_fingers = [1, 15]
mirror_l_um = [0.13, 4.0]
mirror_w_um = [1.0, 10.0]
p1_half_fingers = [2, 7]
n3_l_um = [0.13, 4.0]
n3_w_um = [0.5, 10.0]
n3_half_fingers = [1, 15]
bias_l_um = [0.13, 4.0]
bias_w_um = [1.0, 10.0]
n2_half_fingers = [1, 13]
p2_half_fingers = [1, 29]
