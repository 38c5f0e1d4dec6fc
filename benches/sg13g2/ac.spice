* temvc ac bench: open loop with a DC servo, sg13g2
* Typed out by temvc netlist from benches/templates/ac.spice and designs/sg13g2/sizing.toml.
* The inductor holds inn at out for DC and opens above about 10 uHz; the capacitor drives inn
* for AC. The differential input is 1 V AC, so v(out) is the gain. vload carries the load's
* value into the control block.
.param vcm=0.478
.param dvcm=0
vdd vdd 0 {vdd}
vss vss 0 0
vload load 0 {cload}
iref vdd ibias 10u
vinp inp 0 dc {vcm+dvcm} ac 0.5
lservo out inn 1e9
cdrive inn drive 1
vinn drive 0 dc 0 ac -0.5
xota vdd vss inp inn out ibias ota
cload out 0 {cload}

.control
op
let idd_ua = -i(vdd) * 1e6
let supply = v(vdd)
let load_pf = v(load) * 1e12
* up to 1 GHz, above every unity-gain crossing
ac dec 50 1 1e9
let gain = vdb(out)
meas ac gain_at_1hz find gain at=1
meas ac unity when gain=0 fall=1
let phase = 180 * cph(v(out)) / pi
meas ac phase_at_unity find phase when gain=0 fall=1
let gain_db = gain_at_1hz
let gbw_mhz = unity / 1e6
* the operating point's values stay in plot op1
let fom = gbw_mhz * op1.load_pf / (op1.supply * op1.idd_ua * 1e-3)
let idd_ua = op1.idd_ua
echo "gain_db = $&gain_db"
echo "gbw_mhz = $&gbw_mhz"
echo "idd_ua = $&idd_ua"
echo "fom = $&fom"
* the open-loop phase margin, a second reading of the loop bench's pm_deg
let pm_open_deg = 180 + phase_at_unity
echo "pm_open_deg = $&pm_open_deg"
.endc
.end
