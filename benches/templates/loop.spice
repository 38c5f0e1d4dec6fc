* temvc loop bench: unity-gain follower with a double-injection loop-gain probe, @KIT@
* Typed out by temvc netlist from benches/templates/loop.spice and @SIZING@.
* vz (in series, out to inn) and iz (into out) inject in two AC runs. With Tv = -v(out)/v(inn)
* from the first and Ti = (1 - i(vz)) / i(vz) from the second, Middlebrook's loop gain is
* T = (Tv Ti - 1) / (Tv + Ti + 2), and the margin is 180 degrees plus its phase where |T| = 1.
.param vcm=@VCM@
.param dvcm=0
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias @IBIAS@
vinp inp 0 {vcm+dvcm}
xota vdd vss inp inn out ibias ota
cload out 0 {cload}
vz out inn dc 0 ac 1
iz 0 out dc 0 ac 0

.control
op
* From 1 kHz, where the loop gain is still its DC value, to 1 GHz, above every crossing; the
* points are those of a sweep from 1 Hz, so the margin read is the same.
ac dec 50 1e3 1e9
let tv = -v(out) / v(inn)
alter vz acmag = 0
alter iz acmag = 1
ac dec 50 1e3 1e9
let il = i(vz)
let ti = (1 - il) / il
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180 * cph(loop) / pi
meas ac phase_at_unity find loop_phase when loop_db=0 fall=1
let pm_deg = 180 + phase_at_unity
echo "pm_deg = $&pm_deg"
.endc
.end
