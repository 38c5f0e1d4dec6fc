Optimiser
=========

``temvc size --kit KIT`` searches the amplifier's sizings with our own NSGA-II (src/nsga.rs)
over the equation model (doc/model.rst) and writes build/size/KIT/front.csv, front.svg and
sizing.toml. ``make size KIT=...`` runs it and copies the chosen sizing to
designs/KIT/sizing.toml, which the tiler and the model read. CI runs the search again from the
tables that it builds, and the committed sizing must equal the rebuilt one byte for byte
([[rebuilt]] in signoff/ota_sg13g2.toml; a plain comparison in .ci/run for SKY130, which has no
signoff configuration yet).

Search
------

designs/KIT/search.toml holds the population, generations and seed (counts, so a run repeats
exactly), the device of each group, the variables' ranges and the margins. The evaluations run
on as many threads as there are cores, and the result does not depend on the count.

=================  =====  ==============================================================
variable           kind   decodes to
=================  =====  ==============================================================
vcm                real   input common mode, on a 1 mV grid
k                  real   P0 : P1 aimed at; P0 takes the nearest drawable count
input_l_um, _w_um  real   L and finger W of N0 and N1, which share one row
n0_half_fingers    count  h0; N0 has 2 h0 fingers a side
n1_half_fingers    count  h1; N1 has 2 h1 fingers a side
p3_l_um, p3_w_um   real   L and finger W of P3
p3_half_fingers    count  P3 has twice as many fingers a side
mirror_l_um, _w    real   L and finger W of P1 and P0, which share one row
p1_half_fingers    count  P1 has twice as many fingers a side; 2 or more
n3_l_um, n3_w_um   real   L and finger W of N3, in a row of its own
n3_half_fingers    count  N3 has twice as many fingers a side
bias_l_um, _w      real   L and finger W of N2, NB, NP, PB and P2
n2_half_fingers    count  N2 fingers a half-row, against the two of NB
p2_half_fingers    count  P2 fingers a half-row, against the two of PB
=================  =====  ==============================================================

Lengths and widths go on the kit's grid inside the device's range. A count gene is floored.
Every count is decoded to rows that the tiler draws (doc/arrays.rst, The walk). The input row
can be drawn unless h0 is odd and h1 even, so such a pair decodes with h1 one lower (or one
higher at the bottom of its range). P0 takes the count nearest k times P1 that fits the P1/P0 row
and, where P1 is odd a half-row, is even there, so that at most two of da, db, out and ob are
odd. P1 has at least two fingers a half-row so that da and db each join their gate strap at an
inner column. NB, NP and PB have four fingers a side, two a half-row, so ibias and pbias are
even and N2 and P2 may take any count. The search file is refused when its ranges could pass 64
fingers in a row. The test every_decoded_genome_can_be_drawn holds 3000 random genomes a kit and
the corners of the box to the tiler's rule for all six rows.

The two objectives are the worst-corner DC gain and the worst-corner FOM, both maximised, at
the nominal case of each corner. The chosen point is the feasible member of the last population
with the best worst-corner FOM. When none is feasible it is the one with the least violation,
and it is still written with its misses printed, and the command exits 0.

Beside the first front of the last population (front.csv), the command writes front_limits.csv:
the points of the whole search that meet every binding row at its own limit (not held inside it
by the margins), with every saturation margin and the mirror pole held, kept where no other such
point has both more gain and more FOM. When the margins leave no feasible point, the last
population gathers round the least violation and shows no trade; this file still shows it.
front.svg draws both.

Constraints
-----------

Each candidate is evaluated at every corner of the locked limits file in seven cases: the
nominal case (inputs at vcm, no mirror error) and the six of inputs at vcm - 50, vcm and
vcm + 50 mV, each with the combined mirror error of N2 and P2 at +3.7 and -3.7 sigma. The
worst of these cases is held for each binding row.

The current of N0 plus N1 a side is I_N2 (1 + e_N2) - I_P3 (1 + e_P2). Each mirror's sigma
comes from the Pelgrom coefficients of both of its devices, sigma² = sum of (gm/ID sigma_VT)² +
sigma_beta², at that corner's operating point. The errors that move the pair's current most for
a distance of 3.7 sigma are e_N2 = s 3.7 sigma_N2² I_N2 / S and e_P2 = -s 3.7 sigma_P2² I_P3 / S,
with S the combined sigma of I_N2 e_N2 - I_P3 e_P2 and s = +1 or -1. The low-current side costs
phase margin and the high-current side gain and supply current, so both are held (review S3).

================  ======================  ==============================================
row               limit                   held at (search.toml margins)
================  ======================  ==============================================
dc_gain           >= 38 dB                39 dB, worst of the 35 cases
gbw               >= 20 MHz               22 MHz, worst case
phase_margin      >= 55 deg               58 deg on SG13G2 and 61 deg on SKY130, worst case
supply_current    <= 250 uA               237.5 uA, worst case
offset_sigma      <= 3 mV                 2.5 mV at the nominal case of every corner (S4)
output_range      >= 0.6 VDD              0.62 VDD, at the nominal case of every corner;
                                          on SG13G2 also 0.58 VDD at ff and 125 C, at 1.2
                                          and 1.08 V (Crossings)
saturation        VDS - Vdsat >= 30 mV    every device in every case, crossings included
mirror pole       pole at ob >= 3 GBW     every case
================  ======================  ==============================================

Each shortfall is divided by its target and the sum is the violation. A case that the model
cannot solve makes the candidate infeasible with a violation of 1000.

The model's GBW leaves out the mirror doublet at ob, which halves the gain above the mirror
pole. A SKY130 search without the mirror-pole constraint chose N3 at 16 fingers of 11.5 um by
3.83 um, 7 pF on ob with its pole at 5.5 MHz, and the schematic gave 19.5 MHz and 39 deg at
ss_hot where the model read 37.4 MHz and 64 deg. At three times the GBW the doublet costs under
5 % of it.

Crossings
---------

The locked corners pair slow with hot and fast with cold only. The crossings study of the
SG13G2 sizing before this one found its output range at 0.583 VDD at fast, 125 C and 1.08 V
(doc/crossings_sg13g2.md of that run, review M3). kits/sg13g2/devices.toml therefore lists a
crossing corner, ff_hot (fast at 125 C), which the table step sweeps at the full supply beside the
locked corners, and designs/sg13g2/search.toml holds the output range and every saturation margin
there at 1.2 and 1.08 V, reading the tables at the lower supply. The range is held at the row's
limit less 0.02 VDD, what the model read under the range bench at 1.08 V on that sizing (0.560
against 0.583). Three searches were tried (seed 1, population 96, 120 generations, with the
narrower boxes of that day):

==============================  =========================================================
range held at the crossing      result
==============================  =========================================================
0.62 VDD (the margin)           no feasible point; least violation 0.0748, range 0.575 VDD
0.60 VDD (the limit)            range met, gain 36.24 dB at ss_hot, under its row
0.58 VDD (limit less 0.02)      feasible; the committed search below
==============================  =========================================================

On the committed sizing the model gives 0.605 VDD at 1.08 V and the study 0.6114 VDD
(doc/crossings_sg13g2.md), so the model reads 0.006 under the bench there, within the 0.02 held.
The study is run again after every ``make size`` to measure that error anew.

Results
-------

From ``make size`` on 2026-12-25 (population 96, 120 generations; seed 3 on SG13G2, seed 1 on
SKY130). With the boxes of this step, seeds 1 and 2 on SG13G2 ended with no point inside the
margins (least violation 0.0691 and 0.0412 with vcm from 0.42 to 0.66 V) and seed 3 with 96; seed
3 is committed. On SKY130 the phase margin is held 6 deg inside the row, because the model reads
it 2 to 5 deg high there (doc/size_sky130.md).

============================  ======================  ====================
worst case, chosen point      SG13G2                  SKY130
============================  ======================  ====================
dc_gain (dB)                  39.05, ss_hot -50 mV    45.01, ss_hot +50 mV
gbw (MHz)                     23.27, ss_hot -50 mV    24.87, ss_hot -50 mV
phase_margin (deg)            58.71, ff_cold -50 mV   62.58, sf +50 mV
supply_current (uA)           119.9, fs +50 mV        127.3, ss_hot +50 mV
offset_sigma (mV)             0.91, ss_hot            1.97, ss_hot
output_range (VDD)            0.626, ss_hot           0.630, ss_hot
crossing output range (VDD)   0.605, ff 125 C 1.08 V  not held
least mirror pole / GBW       9.13                    21.33
least saturation margin (mV)  32.4, NB at ff 125 C    115.5, N0 at sf
============================  ======================  ====================

================================  ======  ======  ==============  ==============
front                             kit     points  gain (dB)       FOM
================================  ======  ======  ==============  ==============
last population (front.csv)       SG13G2  96      39.30 to 39.62  877.3 to 885.1
last population (front.csv)       SKY130  64      45.54 to 47.00  559.6 to 588.7
at the limits (front_limits.csv)  SG13G2  5       38.79 to 40.37  883.2 to 1040.5
at the limits (front_limits.csv)  SKY130  8       45.74 to 48.63  565.4 to 619.0
================================  ======  ======  ==============  ==============

Every point of the last population meets every margin on both kits.

FOM is the worst-corner figure in MHz pF/mW. The sizings before this step had a worst-corner
FOM of 691 (SG13G2) and 476 (SKY130) in the model.

Variables on an edge of their box in the chosen points, and why the box stops there:

===========  ===============================  ====================================================
kit          variable                         why
===========  ===============================  ====================================================
SG13G2       p3_w_um at 10.0                  the model card's greatest W
SG13G2       p3_half_fingers at 15            the P3 row's 64 fingers with its dummies
SKY130       p3_w_um at 9.94 of 10            with P3 fingers up to 30 um the schematic's phase
                                              margin fell 10 to 13 deg under the model's
                                              (review W3), whatever margin was held
SKY130       p3_l_um at 0.35                  the least L of the LVT table
SKY130       p3_half_fingers at 15            the P3 row's 64 fingers
SKY130       p1_half_fingers at 2             the least count at which da joins its gate strap
SKY130       n3_half_fingers at 1             the least count
===========  ===============================  ====================================================

``temvc model --kit KIT`` on the committed sizings gives the nominal case at every corner:

===================  =====  ======  =======  =====  =====
SG13G2               tt     ss_hot  ff_cold  sf     fs
===================  =====  ======  =======  =====  =====
dc_gain (dB)         40.48  39.30   41.64    40.72  40.32
gbw (MHz)            30.25  24.41   36.94    30.13  30.55
phase_margin (deg)   62.79  64.66   60.32    62.15  63.25
supply_current (uA)  111.6  114.9   110.5    109.7  113.5
offset_sigma (mV)    0.89   0.91    0.86     0.87   0.90
output_range (VDD)   0.67   0.63    0.70     0.67   0.67
===================  =====  ======  =======  =====  =====

===================  =====  ======  =======  =====  =====
SKY130               tt     ss_hot  ff_cold  sf     fs
===================  =====  ======  =======  =====  =====
dc_gain (dB)         46.06  45.54   45.74    46.23  45.84
gbw (MHz)            30.96  25.80   34.03    32.06  29.73
phase_margin (deg)   64.29  65.78   64.47    64.05  64.65
supply_current (uA)  118.5  121.7   114.6    119.5  117.5
offset_sigma (mV)    1.91   1.97    1.92     1.88   1.94
output_range (VDD)   0.66   0.63    0.71     0.66   0.66
===================  =====  ======  =======  =====  =====

These are the model's predictions; doc/size_KIT.md sets the schematic's figures beside them.
The FOM stretch row (1000 MHz pF/mW) is not reached at every corner on either kit.

Output range
------------

The first model held the output devices' gates at the operating point along the output sweep.
It read the range 0.03 to 0.09 VDD over the range bench, and it moved the wrong way with the
mirrors' size: with P1, P0 and N3 two and four times as wide on the SG13G2 sizing of that time it
gave 0.67 and 0.70 VDD at ss_hot where the range bench gave 0.560 and 0.528. That sizing, held at
0.62 VDD by the first model, measured 0.568 VDD at ss_hot on the schematic, and searches with the
range held higher found no point that also held the gain:

=========================  ==============  ==========================  ==========================
search (seed 1, 64 x 80)   range held at   chosen point                result
=========================  ==============  ==========================  ==========================
first model                0.62 VDD        feasible                    0.568 VDD on the schematic
gain margin 1 dB           0.66 VDD        gain 37.90 dB at ss_hot     infeasible
gain margin 1 dB           0.68 VDD        gain 37.40 dB at ss_hot     infeasible
gain margin 0 dB           0.66 VDD        gain 37.14 dB at ss_hot     infeasible
gain margin 0 dB           0.68 VDD        gain 37.79 dB at ss_hot     infeasible
gain margin 1 dB           0.70 VDD        range 0.665 VDD at ss_hot   infeasible
=========================  ==============  ==========================  ==========================

The model now sweeps the output as the range bench does: at each point the split of the input
pair's current that balances P0a against N3a sets the gates, and the gain is taken there
(doc/model.rst). It reads 0.57 VDD for that sizing at ss_hot against 0.568 on the bench. The
search with it (population 96, 120 generations) chose a sizing that the model puts at 0.611 VDD
and the range bench at 0.611 VDD at ss_hot. The width trend above is not checked again with the
new model: it gives 0.61 and 0.64 VDD for the two wider mirrors, where the bench read 0.560 and
0.528, so the model still misses what wider output devices cost (temvc:miss:model_output_range).

One whole ``temvc size`` on one core (``taskset``, ``--threads 1``), 2026-12-25, before the
mirror rows, as a benchmark: 145 s on SG13G2 and 187 s on SKY130, 12.5 to 16 ms a candidate for
35 operating points and five output sweeps. Both wrote the sizing then committed byte for byte,
and SKY130 the same front.csv as the six-thread run. The searches of this step are timed in
doc/design_review.rst (Timing of CI).

Checks of the algorithm
-----------------------

The tests in src/nsga.rs run on functions with known fronts. Figures from
``cargo test --release nsga -- --nocapture`` on 2026-12-25:

====================================================  ================================================
test                                                  result
====================================================  ================================================
ZDT1 (30 variables), population 100, 250 generations  IGD 0.00467 (limit 0.01)
ZDT1 hypervolume to (1.1, 1.1)                        0.8694; 25100 random evaluations 0
ZDT1 hypervolume to (1.1, 10)                         10.659 against 8.231 random, ratio 1.295
BNH, population 100, 100 generations                  all feasible, worst distance 0.0055 (limit 0.02)
====================================================  ================================================

No random point of ZDT1 lies inside (1.1, 1.1), so the second reference point gives a finite
ratio. The distance on BNH is normalised by the objectives' ranges.

The non-dominated sort is checked on a hand-made set with known ranks, the crowding distance
with unequal values in two orders, and constrained domination in both orders. The same seed
gives identical populations on one thread and on three. src/size.rs checks the mirror derating
against the second review's hand figures (N2 5 % high and P2 5 % low move N0 plus N1 from 20 to
25 uA), the worst-case pick on a hand-made set in two orders, and the choice of point, and
tests/size_cli.rs the refusals, an infeasible specification and byte-identical files for one
seed.
