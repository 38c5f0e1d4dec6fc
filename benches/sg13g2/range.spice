* temvc range bench: the output swept across the supply by a servo, sg13g2
* Typed out by temvc netlist from benches/templates/range.spice and designs/sg13g2/sizing.toml.
* bservo moves inn, within 0.5 V of the input common mode, until out sits at the target, so a
* DC sweep of the target is a DC sweep of the output. The gain along it is d v(out) / d (v(inp)
* - v(inn)); out_range_vdd is the span between the first and last points where the gain is
* 3 dB under its peak, over the supply.
.param vcm=0.478
.param dvcm=0
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 10u
vinp inp 0 {vcm+dvcm}
vtarget target 0 0
bservo inn 0 v = {vcm+dvcm} + 0.5 * tanh(1e4 * (v(out) - v(target)) / 0.5)
xota vdd vss inp inn out ibias ota
cload out 0 {cload}

.control
op
let supply = v(vdd)
let low = 0.02 * supply
let high = 0.98 * supply
let step = supply / 250
dc vtarget $&low $&high $&step
let drive = v(inp) - v(inn)
let gain = abs(deriv(v(out)) / deriv(drive))
let peak = vecmax(gain)
let floor = peak / sqrt(2)
meas dc first when gain=floor rise=1
meas dc last when gain=floor fall=last
let out_range_vdd = (last - first) / op1.supply
echo "out_range_vdd = $&out_range_vdd"
.endc
.end
