* garbled: a capacitor line with one node
.subckt garbled xa xb
R0 xa xa__label0xn1 10
Cw0 xa xb 1e-15
Cw1 xa__label0xn1 1e-15
.ends garbled
