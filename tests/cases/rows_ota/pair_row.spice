* pair_row schematic
.subckt pair_row xa inp vdd
XP0 xa inp vdd vdd sg13_lv_pmos w=1u l=1u
.ends pair_row
