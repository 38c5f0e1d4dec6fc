* small: Magic's RC form, written for the tests of src/extraction.rs
.subckt small xa xb vss out
X0 xa__label0xt2 out vss vss sg13_lv_nmos w=1u l=0.13u
R0 xa xa__label0xn1 10.5
R1 xb xb__label1xt0 12
Cw0 xa__label0xn1 xb__label1xt0 1e-15
Cw1 xa xa__label0xn1 0.5f $ both ends on xa
Cw2 xa__label0xt2 vss 2.5f
Cw3 xb 0 0.75e-15
Cw4 xb__label1xn3
+ vss 3e-16
.ends small
