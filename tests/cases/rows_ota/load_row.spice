* load_row schematic
.subckt load_row drain gate rail
XN0 drain gate rail rail sg13_lv_nmos w=1u l=1u
.ends load_row
