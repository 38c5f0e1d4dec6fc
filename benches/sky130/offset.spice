* temvc offset bench: unity-gain follower with the inputs at vcm, sky130
* Typed out by temvc netlist from benches/templates/offset.spice and designs/sky130/sizing.toml.
.param vcm=0.965
.param dvcm=0
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 10u
vinp inp 0 {vcm+dvcm}
xota vdd vss inp out out ibias ota
cload out 0 {cload}

.control
op
let vos_mv = (v(out) - v(inp)) * 1e3
echo "vos_mv = $&vos_mv"
.endc
.end
