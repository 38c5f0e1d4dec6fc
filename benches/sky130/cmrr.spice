* temvc cmrr bench: differential and common-mode transfer at 1 Hz, sky130
* Typed out by temvc netlist from benches/templates/cmrr.spice and designs/sky130/sizing.toml.
* The servo of the ac bench holds the operating point; the first run drives the inputs in
* antiphase (1 V differential), the second in phase (1 V common mode).
.param vcm=0.965
.param dvcm=0
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 10u
vinp inp 0 dc {vcm+dvcm} ac 0.5
lservo out inn 1e9
cdrive inn drive 1
vinn drive 0 dc 0 ac -0.5
xota vdd vss inp inn out ibias ota
cload out 0 {cload}

.control
ac lin 1 1 1
let differential = abs(v(out))
alter vinp acmag = 1
alter vinn acmag = 1
alter vinn acphase = 0
ac lin 1 1 1
let common = abs(v(out))
let cmrr_db = 20 * log10(ac1.differential / common)
echo "cmrr_db = $&cmrr_db"
.endc
.end
