* pair_row, extracted by Magic
.subckt pair_row vdd xa inp
X0 xa__t1 inp__t2 vdd__t3 vdd__t3 sg13_lv_pmos w=1u l=1u
Rw0 xa xa__t1 10
Cw0 xa__t1 vdd 1.5f
Cw1 xa__n2 inp__t2 2e-16
Cw2 xa xa__n2 0.4f
Cw3 inp 0 0.25fF
Cw4 xab__n1 untied_substrate 1f
Cw5 vdd__t3 untied_substrate
+ 3e-15
Rsubstrate untied_substrate 0 1m
.ends pair_row
