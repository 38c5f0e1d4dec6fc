* load_row, extracted by Magic
.subckt load_row gate rail drain
X0 drain__n1 gate rail rail sg13_lv_nmos w=1u l=1u
Cw0 gate rail 1f
Cw1 drain__n1 gate__n1 0.5f $ coupling of out and xa
Cw2 drain__n1 drain 0.2f
.ends load_row
