* temvc step bench: unity-gain follower, a step of 100 mV about vcm, sky130
* Typed out by temvc netlist from benches/templates/step.spice and designs/sky130/sizing.toml.
* The input rises from vcm - 50 mV to vcm + 50 mV at 1 us and falls back at 3 us,
* in 100 ps; rise and fall are 10 % to 90 % of the settled step. The levels are read just
* before each edge, not as the waveform's extremes, which an overshoot of over 10 % would move
* past the settled level before the edge.
.param vcm=0.965
.param dvcm=0
.param half=50e-3
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 10u
vinp inp 0 pulse({vcm+dvcm-half} {vcm+dvcm+half} 1u 100p 100p 2u 10u)
xota vdd vss inp out out ibias ota
cload out 0 {cload}

.control
tran 0.1n 5u 0 1n
meas tran low find v(out) at=0.99u
meas tran high find v(out) at=2.99u
let ten = low + 0.1 * (high - low)
let ninety = low + 0.9 * (high - low)
meas tran rise_start when v(out)=ten rise=1 from=0.9u
meas tran rise_end when v(out)=ninety rise=1 from=0.9u
meas tran fall_start when v(out)=ninety fall=1 from=2.9u
meas tran fall_end when v(out)=ten fall=1 from=2.9u
let rise_ns = (rise_end - rise_start) * 1e9
let fall_ns = (fall_end - fall_start) * 1e9
let step_mv = 100
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "step_mv = $&step_mv"
.endc
.end
