* temvc psrr bench: differential and supply transfer at 1 Hz, sky130
* Typed out by temvc netlist from benches/templates/psrr.spice and designs/sky130/sizing.toml.
* The servo of the ac bench holds the operating point; the first run drives the inputs in
* antiphase (1 V differential), the second drives vdd with 1 V and the inputs with nothing.
.param vcm=0.965
.param dvcm=0
vdd vdd 0 dc {vdd} ac 0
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
alter vinp acmag = 0
alter vinn acmag = 0
alter vdd acmag = 1
ac lin 1 1 1
let supply = abs(v(out))
let psrr_db = 20 * log10(ac1.differential / supply)
echo "psrr_db = $&psrr_db"
.endc
.end
