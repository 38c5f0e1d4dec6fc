* two subcircuits, so a net name is not unique
.subckt first xa vss
Cw0 xa vss 1e-15
.ends first
.subckt second xa vss
Cw0 xa vss 2e-15
.ends second
