# Search test case: designs/sg13g2/search.toml cut off inside a table, which must fail.
population = 48
generations = 40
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
phase_margin_deg = 3.0
supply_current_fraction = 0.05
output_range_vdd = 0.02

[models]
N0 = "sg13_lv_nmos"
N1 = "sg13_lv_nmos"
P3 = "sg13_lv_pmos"
P2 = "sg13_lv_pmos"
N2 = "sg13_lv_nmos"
P1 = "sg13_lv_pmos"
N3 = "sg13_lv_nmos"
NB = "sg13_lv_nmos"
NP = "sg13_lv_nmos"
PB = "sg13_lv_pmos"

[variables
vcm = [0.5, 0.6]
