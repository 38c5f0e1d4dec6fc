* bad value: a capacitance with a scale letter that SPICE does not have
.subckt bad xa xb vss
R0 xa xa__label0xn1 10
Cw0 xa xb 1e-15
Cw1 xb vss 1e-15
Cw2 xa vss 2.5q
.ends bad
