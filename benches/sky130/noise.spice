* temvc noise bench: input-referred noise from 0.5 Hz to 500 Hz, sky130
* Typed out by temvc netlist from benches/templates/noise.spice and designs/sky130/sizing.toml.
* The servo of the ac bench holds the operating point; inn is held at AC ground through the
* 1 F capacitor, so vinp alone drives the differential input.
.param vcm=0.965
.param dvcm=0
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 10u
vinp inp 0 dc {vcm+dvcm} ac 1
lservo out inn 1e9
cdrive inn drive 1
vinn drive 0 dc 0
xota vdd vss inp inn out ibias ota
cload out 0 {cload}

.control
noise v(out) vinp dec 20 0.5 500
setplot noise2
let vn_uvrms = inoise_total * 1e6
echo "vn_uvrms = $&vn_uvrms"
.endc
.end
