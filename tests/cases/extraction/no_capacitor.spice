* resistors only, as from an extraction that wrote no capacitance
.subckt bare xa xb
R0 xa xa__label0xn1 10
R1 xb xb__label1xn1 10
.ends bare
