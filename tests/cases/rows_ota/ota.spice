* two-row test amplifier (pins vdd vss inp out)
.subckt ota vdd vss inp out
Xpair_row xa inp vdd pair_row
Xload_row out xa vss load_row
.ends ota
