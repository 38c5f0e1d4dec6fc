# Search test case: the small search with the phase margin held half a degree outside its limit, which must be refused.
population = 8
generations = 3
seed = 1
ibias_ua = 10
dvcm_v = 0.05
mirror_sigmas = 3.7
offset_hold_mv = 2.5
saturation_v = 0.03
mirror_pole_gbw = 3.0

[margin]
dc_gain_db = 1.0
gbw_fraction = 0.10
phase_margin_deg = -0.5
supply_current_fraction = 0.05
output_range_vdd = 0.02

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
vcm = [0.50, 0.62]
k = [1, 4]
input_l_um = [0.13, 1.0]
input_w_um = [0.5, 3.0]
n0_half_fingers = [1, 6]
n1_half_fingers = [1, 6]
p3_l_um = [0.13, 1.0]
p3_w_um = [1.0, 10.0]
p3_half_fingers = [1, 10]
mirror_l_um = [0.5, 4.0]
mirror_w_um = [1.0, 8.0]
p1_half_fingers = [2, 4]
n3_l_um = [0.5, 4.0]
n3_w_um = [0.5, 10.0]
n3_half_fingers = [1, 12]
bias_l_um = [0.5, 4.0]
bias_w_um = [1.0, 8.0]
n2_half_fingers = [1, 13]
p2_half_fingers = [1, 24]
