* ota: Magic's RC form with the nets of the three pairs, written for tests/extraction_cli.rs
.subckt ota vdd vss inp inn out ibias
R0 xa xa__label0xn1 10
R1 xb xb__label1xn1 10
Cw0 xa__label0xn1 xb__label1xn1 0.1f
Cw1 xa vss 14.4f
Cw2 xb__label1xn1 vss 15.8f
Cw3 da vss 9.1f
Cw4 db vdd 11.1f
Cw5 inp__label5xt1 inn__label6xt2 4.4f
Cw6 inp vss 5.5f
Cw7 inn vss 6.1f
.ends ota
