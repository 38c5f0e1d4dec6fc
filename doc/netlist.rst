Netlist and benches
===================

``temvc netlist --kit KIT`` writes the amplifier as the subcircuit ``ota`` (pins vdd, vss, inp,
inn, out, ibias) from designs/KIT/sizing.toml, with every device of the device table as one kit
instance: its fingers go to the kit's ng (SG13G2) or nf (SKY130) and its total width to w, so no
own subcircuit carries an m. NB is the diode on the ibias pin, and NP copies its current into the
PB diode that biases P2. ``make netlist KIT=...`` writes the subcircuit and the benches into
build/netlist/KIT/, where signoff reads them. ``make size`` copies them to designs/KIT/ota.spice
and benches/KIT/, and [[rebuilt]] holds the committed copies equal to the ones that CI writes.

The benches are typed out from benches/templates/ with the sizing's vcm and the 10 uA reference
filled in. signoff gives vdd, cload and dvcm as .param lines after each deck's own defaults.

=======  ==========================================================  ===================================
bench    set-up                                                      figures
=======  ==========================================================  ===================================
ac       open loop; out fed back to inn through 1 GH for DC, inn     gain_db at 1 Hz, gbw_mhz, idd_ua,
         driven through 1 F; 0.5 V AC on each input in antiphase     fom, pm_open_deg
loop     unity-gain follower; a series voltage and a shunt current   pm_deg
         injection at out in two AC runs (Middlebrook)
offset   unity-gain follower, inputs at vcm + dvcm                   vos_mv, out less the input
range    inp at vcm + dvcm; a behavioural servo moves inn within     out_range_vdd
         0.5 V of it until out sits at a swept target; the gain
         along the DC sweep is d v(out) / d (v(inp) - v(inn))
cmrr     the ac bench's set-up; 1 V differential, then 1 V common    cmrr_db
         mode, at 1 Hz
psrr     the ac bench's set-up; 1 V differential, then 1 V on vdd,   psrr_db
         at 1 Hz
noise    the ac bench's set-up with inn at AC ground; .noise from    vn_uvrms
         0.5 Hz to 500 Hz, input-referred, integrated
step     unity-gain follower; vcm - 50 mV to vcm + 50 mV and back    rise_ns, fall_ns (10 % to 90 %),
         in 100 ps                                                   step_mv
thd      unity-gain follower; 100 kHz sine of 50 mV; 5 periods       thd_db (benches/thd.py),
         settle, the next 11 are written on a 10 ns grid             amplitude_mv
         with time steps of at most 40 ns
=======  ==========================================================  ===================================

The step and thd swing (swing_mv in the sizing, 50 mV) is the input offset at which the optimiser
holds every row. benches/thd.py takes the DFT bin of each harmonic over the whole record, which is
exact for a coherent record, and refuses a record that is not a whole odd number of periods or is
shorter than one. Its test (tests/checks/test_thd.py) drives y = x + a x^3 with A = 1 and a = 0.1
over 11 periods: the third harmonic reads 0.025000 against the closed form a A^3 / 4 = 0.025, and the THD
-32.669 dB against 20 log(0.025 / 1.075) = -32.669 dB; 10.5 periods, 0.6 of a period and an even
count are refused.

The loop gain is T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -v(out)/v(inn) from the voltage
injection and Ti = (1 - i(vz)) / i(vz) from the current injection, and the margin is 180 degrees
plus the phase of T where ``|T| = 1``. The range is the span between the first and the last sweep
points where the gain is 3 dB under its peak, over the supply, so a dip inside the span would not
shorten it.

The ac bench prints the supply current of vdd, which feeds the reference too, and the FOM from
the measured supply and load.

Runs
----

Every bench runs once for each corner, each combination of its rows' ``at`` values and each
mismatch sample. Counted from the run folders of the CI run of 2026-12-25 (doc/design_review.rst,
Timing of CI):

======  ====  ====  ======  =====  =======================  ====================================
kit     ac    loop  offset  range  cmrr, psrr, noise,       rows behind them
                                   step, thd
======  ====  ====  ======  =====  =======================  ====================================
SG13G2  168   168   150     8      5 each                   5 corners; 30 samples of the
                                                            mismatch rows; dvcm -50 and +50 mV;
                                                            0.9, 1.0 and 1.1 V at tt for the
                                                            low-supply rows
SKY130  165   165   150     5      5 each                   as SG13G2, without the low-supply
                                                            rows
======  ====  ====  ======  =====  =======================  ====================================

That is 519 runs on SG13G2 and 510 on SKY130, before the faults, which simulate their one row at
the five corners. The spec check took 68 s on SG13G2 and 105 s on SKY130 on two cores (.ci/run at
commit e7774b4), against the 10 and 25 minutes budgeted for each kit's whole signoff.

Checks of the benches
---------------------

Each bench figure was held once against a second reading, on the committed sizings:

==============================================  ==========================  ==========================
check                                           SG13G2                      SKY130
==============================================  ==========================  ==========================
loop pm_deg against the ac bench's open-loop    64.30 against 63.33 deg     65.89 against 64.99 deg
phase at its unity-gain frequency, tt (within
3 degrees; every corner in doc/size_KIT.md)
ac gain_db and gbw_mhz against the model at     41.53 dB against 40.15,     50.30 dB against 48.28,
the same sizing, tt (within 25 %)               31.82 MHz against 30.17     35.99 MHz against 34.20
idd_ua against the sum of the branch currents   148.629 against 148.628 uA  167.393 against 167.393 uA
at the operating point, tt (within 2 %)
out_range_vdd against a reading of the          0.668 against 0.672 VDD     0.658 against 0.659 VDD
open-loop DC transfer, tt (within 0.05 VDD)
==============================================  ==========================  ==========================

The branch currents come from supply_current_against_the_branch_currents in src/model_bench.rs,
which sums the drain currents of every device on vdd and the reference at the follower's
operating point. The second reading of the output range is scripts/range_transfer.py KIT
(2026-12-25): the open loop with inn at vcm and inp swept in 5 uV steps at tt, no servo, its gain
d v(out) / d v(inp) tabulated against v(out) every 50 mV and the 3 dB floor's crossings read
between the points. On SG13G2 the gain peaks at 128.0 at 0.78 V and falls through 90.5 at 0.230
and 1.037 V; on SKY130 it peaks at 327.4 at 0.97 V and falls through 231.5 at 0.347 and 1.532 V.
This script and the crossings study run ngspice with the kit's start-up file named in
kits/KIT/devices.toml (scripts/kit_spice.py), as the binary's own runs do; without it, SKY130's
models read otherwise (signoff's own ss_hot ac deck gives 49.68 dB with it, the figure signoff
reported, and 48.92 dB without), and a first SKY130 reading of 0.675 VDD came from such a run.
The script's reader is held by tests/checks/test_range_transfer.py against a gain parabola whose
span has a closed form.

Stretch rows and long runs
--------------------------

The stretch rows are measured at every corner on the schematic (``signoff run`` on 2026-12-25);
signoff/pending holds the ones that miss, with their figures. Worst figures:

==============  ==========================  ==========================  =========
row             SG13G2                      SKY130                      limit
==============  ==========================  ==========================  =========
fom             714 MHz pF/mW, ss_hot       505 MHz pF/mW, ss_hot       >= 1000
psrr            56.42 dB, ff_cold           65.61 dB, sf                >= 60
cmrr            60.78 dB, ff_cold           72.58 dB, sf                >= 60
input_noise     18.42 uVrms, ss_hot         8.99 uVrms, ss_hot          none
rise_time       10.62 ns, ss_hot            11.71 ns, ss_hot            none
fall_time       11.31 ns, ss_hot            11.33 ns, ss_hot            none
thd             -76.75 dB, ff_cold          -87.53 dB, sf               none
==============  ==========================  ==========================  =========

The SG13G2 PSRR follows the output mirror N3. Probe runs on the schematic (2026-12-25, each
device group's length scaled at a time, not kept as tests) moved it most with N3: at 1.5 and 2
times its length the PSRR at ff_cold is 58.15 and 59.65 dB, but the output range at ss_hot falls
to 0.602 and 0.587 VDD, against the 0.6 of its row, which already binds that sizing. Scaling P2,
P1 and P0, NB and NP, or N0 and N1 gave 56.9 to 59.3 dB at ff_cold while moving the bias
currents and the gain; N2 at twice its length lowered the PSRR to 50.1 dB.

Second readings of the stretch figures, at tt on the committed sizings:

=========================================  =================================  =================================
check                                      SG13G2                             SKY130
=========================================  =================================  =================================
cmrr_db and psrr_db against a transient    71.16 / 71.14 dB, 58.24 /          77.88 / 77.87 dB, 67.87 /
run at 1 Hz (within 3 dB)                  58.24 dB                           67.86 dB
vn_uvrms against the model (within a       15.14 against 16.66 uVrms          8.51 against 8.82 uVrms
factor of 1.5)
flicker corner, simulated and model        251 kHz and 452 kHz, both over     177 kHz and 327 kHz, both over
(same side of 500 Hz)                      500 Hz                             500 Hz
rise_ns against the slew and GBW in        9.55 against 10.99 ns, linear      10.98 against 10.34 ns,
closed form (within 30 %)                                                     slew-limited
=========================================  =================================  =================================

The transient run (cmrr_and_psrr_against_a_transient_run in src/model_bench.rs) drives 0.2 mV
in antiphase, then 10 mV in phase, then 10 mV on vdd, at 1 Hz through the ac bench's servo, and
takes the output amplitude over the last of three periods. The noise check
(noise_bench_against_the_model) reads the simulated corner where the input density is sqrt(2)
times its floor at 1 MHz.

For the rise time, a one-pole follower rises from 10 % to 90 % in ln 9 / (2 pi GBW): 10.99 ns at
the ac bench's 31.82 MHz on SG13G2 and 9.72 ns at 35.99 MHz on SKY130. A slew rate from the input
pair's static current, k times twice I_N0 into 5 pF, is 4.9 V/us on SG13G2 (I_N0 6.10 uA) and
7.7 V/us on SKY130 (9.67 uA, k = 2), which would take 16.3 ns and 10.3 ns for the 80 mV between
10 % and 90 %. On SG13G2 the measured 9.55 ns is under even the linear figure (-13 %), so the
step is linear: the VC drives the pair's sources in antiphase and lets N0 carry more than its
static current while the step lasts. On SKY130 the slew time is the longer of the two, and the
measured 10.98 ns lies 6 % over it and 13 % over the linear figure, so the step is slew-limited
there.

``make input-range KIT=...`` sweeps the inputs from 250 mV below to 250 mV above vcm in 25 mV
steps at every corner (doc/input_range_KIT.md). The narrowest usable range is 175 mV below to
250 mV above vcm at sf on SG13G2; on SKY130 every corner holds the whole sweep, 250 mV each way
(so the range may be wider). The 50 mV swing of the step and thd benches lies inside both.

``make mc-full KIT=...`` runs 300 mismatch samples at tt, ss_hot and ff_cold (doc/mc_KIT.md). No
sample misses a row on either kit; the least phase margin is 63.5 deg on SKY130, where the sizing
before this one had one sample of 300 at ff_cold under the row (54.46 deg against 55). The offset
sigma over 300 samples is 1.18 to 1.74 mV on SG13G2 and 1.59 to 1.61 mV on SKY130, against the
model's 1.20 to 1.21 mV and 1.83 to 1.84 mV; the SG13G2 model reads low at ff_cold (1.21 against 1.74 mV).
