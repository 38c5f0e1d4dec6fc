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
phase_margin      >= 55 deg               58 deg on SG13G2 and 64 deg on SKY130, worst case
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

From ``make size`` on 2026-12-26 (population 96, 120 generations; seed 6 on SG13G2, seed 1 on
SKY130), both with the wiring in the model (Layout-aware sizing, below): SG13G2 with the phase
margin held at its limit and the gain 1 dB inside, and at 0.9 V; SKY130 with the phase margin
held 3 deg inside, and, since its rows are drawn, with the decode held to the least gate length
and widest finger that its drawing rules allow (doc/arrays.rst, SKY130; the SKY130 run is of the
same day, after that change). Of seeds 1 to 8 on SG13G2, 2 and 6 ended with points inside the
margins.

============================  ======================  =====================
worst case, chosen point      SG13G2                  SKY130
============================  ======================  =====================
dc_gain (dB)                  39.45, ss_hot -50 mV    43.57, ss_hot +50 mV
gbw (MHz)                     21.47, ss_hot -50 mV    35.56, ss_hot -50 mV
phase_margin (deg)            55.09, ff_cold -50 mV   58.38, sf -50 mV
supply_current (uA)           151.3, fs +50 mV        188.3, ss_hot +50 mV
offset_sigma (mV)             0.84, ss_hot            1.99, ss_hot
output_range (VDD)            0.626, ss_hot           0.630, ss_hot
crossing output range (VDD)   0.590, ff 125 C 1.08 V  not held
gain at tt and 0.9 V (dB)     38.00                   not held
least mirror pole / GBW       4.05                    8.46
least saturation margin (mV)  31.6, N2 at sf          187.4, N0 at sf
============================  ======================  =====================

================================  ======  ======  ==============  ==============
front                             kit     points  gain (dB)       FOM
================================  ======  ======  ==============  ==============
last population (front.csv)       SG13G2  96      39.70 to 39.74  636.8 to 638.2
last population (front.csv)       SKY130  46      43.90 to 48.68  450.4 to 571.4
at the limits (front_limits.csv)  SG13G2  15      39.70 to 39.83  635.9 to 638.2
at the limits (front_limits.csv)  SKY130  22      42.52 to 49.52  385.6 to 589.3
================================  ======  ======  ==============  ==============

Before the drawn limits the SKY130 fronts were 62 points (45.12 to 47.48 dB, FOM 533.1 to 589.1)
and, at the limits, 9 points (40.40 to 48.86 dB, FOM 502.8 to 611.0): holding the fingers to
LU.2 and LU.3 and the gates to 0.20 um cost the best SKY130 point at the limits 21.7 of its FOM.

Every point of the last population meets every margin on both kits.

FOM is the worst-corner figure in MHz pF/mW, in the model with its wiring. The sizings of the
top-cell step, without wiring in the model, had 644 (SG13G2) and 686.6 (SKY130).

Variables on an edge of their box in the chosen points, and why the box stops there:

===========  ===============================  ====================================================
kit          variable                         why
===========  ===============================  ====================================================
SG13G2       p3_half_fingers at 15            the P3 row's 64 fingers with its dummies
SG13G2       n1_half_fingers at 7             the box, not widened at this step
SG13G2       input_w_um at 7.975 of 8         the box, not widened at this step
SG13G2       bias_l_um at 3.975 of 4          the box, not widened at this step
SG13G2       p1_half_fingers at 2             the least count at which da joins its gate strap
SKY130       p3_w_um at 9.97 of 10            with P3 fingers up to 30 um the schematic's phase
                                              margin fell 10 to 13 deg under the model's
                                              (review W3), whatever margin was held
SKY130       p3_l_um at 0.35                  the least length of the LVT PMOS (poly.1b)
SKY130       input_w_um at 7.94 of 8          the box, not widened at this step
SKY130       bias_l_um at 3.94 of 4           the box, not widened at this step
SKY130       p1_half_fingers at 2             the least count at which da joins its gate strap
===========  ===============================  ====================================================

``temvc model --kit KIT`` on the committed sizings gives the nominal case at every corner:

===================  =====  ======  =======  =====  =====
SG13G2               tt     ss_hot  ff_cold  sf     fs
===================  =====  ======  =======  =====  =====
dc_gain (dB)         40.48  39.74   41.14    40.59  40.42
gbw (MHz)            30.98  24.83   38.15    30.98  31.15
phase_margin (deg)   62.35  63.52   60.43    62.00  62.57
supply_current (uA)  157.3  160.6   157.0    155.4  159.2
offset_sigma (mV)    0.75   0.77    0.74     0.74   0.75
output_range (VDD)   0.67   0.63    0.69     0.67   0.67
===================  =====  ======  =======  =====  =====

===================  =====  ======  =======  =====  =====
SKY130               tt     ss_hot  ff_cold  sf     fs
===================  =====  ======  =======  =====  =====
dc_gain (dB)         44.49  43.90   44.37    44.72  44.24
gbw (MHz)            44.62  37.42   49.51    45.88  43.19
phase_margin (deg)   67.54  68.35   67.64    67.11  67.98
supply_current (uA)  175.6  180.5   170.7    175.6  175.5
offset_sigma (mV)    1.91   1.99    1.91     1.87   1.95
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

Phase margin after extraction
-----------------------------

The first extraction of the SG13G2 top cell, on the sizing held 3 deg inside the phase margin,
gave 51.98 deg at ff_cold against 55: the rows' end dummies cost 1.75 deg on the schematic and
the wiring another 6.3 deg (doc/extraction_sg13g2.md of that run, review T1 and T2). Each attempt
below was run through ``signoff run --only drc,lvs,pex,spec`` on a copy of the project on
2026-12-26, with the search's seed 3, population 96 and 120 generations:

==  ===========================================  ===============================================
#   change                                       result
==  ===========================================  ===============================================
1   phase margin held 11 deg inside (66 deg in   no feasible point: least violation 0.0862, gain
    the model), the loss over the 3 deg held     35.64 dB at ss_hot against 38
1b  held 7 deg inside (62 deg)                   no feasible point: least violation 0.0497, gain
                                                 37.06 dB at ss_hot
2   the same sizing, Metal2 tracks 0.9 um        53.47 deg at ff_cold after extraction; 30 of 150
    apart instead of 0.3 um                      mismatch samples under 55 deg; 13470 um2
3   tracks 0.9 um apart and the phase margin     feasible, FOM 644 against 885; after extraction
    held 5 deg inside (60 deg)                   58.53 deg at ff_cold and every binding row met,
                                                 57.62 deg on the worst of 150 samples; 20836 um2
==  ===========================================  ===============================================

The third is committed: kits/sg13g2/rules.toml spaces the tracks 0.9 um and
designs/sg13g2/search.toml holds the phase margin 5 deg inside. The search still sees no wiring,
so the margin is a figure read off these runs, not a model of the layout.

Layout-aware sizing
-------------------

The search now carries the wiring of each candidate (doc/arrays.rst, Wiring estimate; doc/model.rst).
On SG13G2 it draws the rows and the top cell of every candidate and adds each net's estimate at
the model's nodes; on SKY130, which had no drawing rules at that step, it adds a fixed
allowance a net (designs/sky130/search.toml). Each step below was run with ``temvc size`` on 2026-12-26, seed 3
unless named, population 96 and 120 generations, and the points that reached the layout went
through ``signoff run`` after extraction.

==  ==============================================  ================================================
#   search                                          result
==  ==============================================  ================================================
1   rows and columns estimated, tracks in the       model FOM 724; after extraction 59.40 deg at
    walk's order, phase margin held 1 deg inside,   ff_cold and every row met (SIGNOFF PASS)
    pole at xa from eq. 3
2   the matched nets' tracks nearest the row, the   model FOM 953; after extraction 52.39 deg at
    two sides of a pair next to each other          ff_cold (SIGNOFF FAIL): eq. 3 read the phase
                                                    margin 7.4 deg high with N0 at 8 and N1 at 2
                                                    fingers (65.17 against 57.74 on the schematic)
3   every count even a half-row, so that every      front at the limits 587 to 600 against 953;
    end dummy sits on a rail                        not kept
4   the pole and zero of xa from its node           no feasible point (gain 37.88 dB at ss_hot);
    equation, with N0's gate capacitance            with gain and phase margin held at their
                                                    limits, feasible
5   the coupling between a pair's sides counted     1 of 7 seeds feasible; with a diode's own cgd
    twice, a quiet track between the sides          left out of C_da and C_ob, 5 of 8
6   each row's sides exchanged where that           feasible, front 616 to 651; on the schematic
    balances the pairs                              psrr 57.6 dB at fs and the gain at tt and
                                                    0.9 V 37.1 dB, two stretch rows that the sizing
                                                    before met by 0.006 and 0.05 dB
7   gain, output range and saturation held at tt    no feasible point in 8 seeds
    and 0.9 V (a crossing)
8   20 searches over seeds 1 to 8 and gain          psrr 57.0 to 61.8 dB, gain at 0.9 V 36.0 to
    margins of 0 to 1.25 dB                         38.1 dB on the schematic, neither met together
9   bias L from 3.5 um, input L from 0.4 um, gain   seeds 2 and 6 of 1 to 8 feasible: psrr 61.6
    held 1 dB inside and at 0.9 V alone             and 61.7 dB, gain at 0.9 V 38.45 and 38.50 dB
                                                    on the schematic; seed 6 committed
==  ==============================================  ================================================

Step 9 is committed. Its ranges come from the table of step 8: each of its points at 60 dB of
PSRR or more had bias L of 3.9 to 4 um and input L of 0.41 to 0.5 um, and no model of PSRR is
written (a first one, from the output stage's drain conductances, read 70 to 105 dB where the
schematic gave 57 to 60). With the P1/P0 row on a quiet supply in the psrr bench, the committed
sizing of step 6 rose from 57.6 to 74.9 dB, with the input row on it 56.3 dB and with the P2 row
60.7 dB, so the mirror row's supply path sets it. Seed 3 found no feasible point in step 9; seed
6 is kept over seed 2 for its FOM.

The model held against the schematic (doc/size_KIT.md, model without wiring) and against the
extracted amplifier (doc/rows_ota_sg13g2.md, model with wiring):

=============================  ===========================  =============================
model against                  SG13G2                       SKY130
=============================  ===========================  =============================
schematic, phase margin        3.3 to 4.1 deg low           0.1 deg low to 1.4 deg high
schematic, GBW                 7.5 to 10.4 % low            2.6 to 4.8 % low
schematic, gain                1.1 to 1.8 dB low            0.9 to 1.3 dB low
=============================  ===========================  =============================

The fronts of the points that meet every row at its limit, before this step (the model without
wiring and with eq. 3, the margins of the top-cell step) and after it:

======================================  ======  ======  ==============  ==============
front at the limits                     kit     points  gain (dB)       FOM
======================================  ======  ======  ==============  ==============
before                                  SG13G2  23      38.99 to 42.21  600.6 to 737.4
after, with the estimate                SG13G2  15      39.70 to 39.83  635.9 to 638.2
before                                  SKY130  13      43.43 to 49.73  620.0 to 687.9
after, with the allowance               SKY130  9       40.40 to 48.86  502.8 to 611.0
======================================  ======  ======  ==============  ==============

In the model the wiring costs the committed SG13G2 point 6.1 deg of phase margin at ff_cold
(62.22 to 56.15 deg) and 0.6 % of its FOM directly. What it costs through the search is inside
the spread of the seeds: the committed search without the estimate reached 603.6 to 604.9
(seed 6) and 608.5 to 620.0 (seed 2), against 635.9 to 638.2 and 584.3 to 597.9 with it. On
SKY130 the allowance, larger than SG13G2's estimate, takes the front from 656.8 to 826.6 without
it to 502.8 to 611.0 (seed 1, the committed margins).

Speed
-----

A candidate is solved in 37 cases: seven at each of the five corners and the two SG13G2
crossings (the SKY130 file holds none, so it has 35), with the output swept in the five nominal
cases and at the crossings. CI runs the whole search on both kits, so its time is part of every
landing. ``make bench-size`` runs tests/cases/size/bench_KIT.toml (the committed search file with
population 32 and 10 generations, 352 candidates) on one thread, three times, and prints the
median time a candidate of the evaluations alone. Both binaries were run on the same machine,
one after the other, on 2026-12-25; "before" is commit b4e638c, the first commit of the step, and
"after" commit 8cf17b2. After the table's column interpolation was shared between its two
lookups, with the same results, the same runs read 1.612 and 1.355 ms.

========  ==============  ==================  ===================  =========
kit       before (ms)     after (ms)          candidates a second  ratio
========  ==============  ==================  ===================  =========
SG13G2    15.56           1.691               64 to 591            9.2
SKY130    15.98           1.503               63 to 665            10.6
========  ==============  ==================  ===================  =========

Both binaries chose the same point from each bench file. A profile of the old search put 72 %
of the time in the drain-current lookup: the logarithm of 16 grid currents and a binary search
of every axis on each call, thousands of times a candidate inside nested root searches. The
table now keeps ln ID and the logarithms of every other logarithmic column from its load,
locates evenly spaced axes by arithmetic, and each device locates its length and its VSB of 0
once. The operating-point solve takes Newton steps on the slopes of the interpolation (doc/model.rst,
Operating point), the mismatch and offset cases start from their corner's nominal case, the
output sweep starts each point from the two before it, and the flicker corner, which the search
does not read, is worked out only for ``temvc model``. The lookup alone took the time from 15.5
to 8.7 ms a candidate; the rest came from the solve.

The wiring estimate and the low-supply case cost the most. With them, the committed SG13G2 search
file at population 32 and 10 generations took 21.9 ms a candidate on one thread (2026-12-26),
against 1.609 ms for tests/cases/size/bench_sg13g2.toml, which has neither: each candidate draws
and estimates the four rows that carry a pair twice (for the balanced track order), the other two
once and the top cell once.

One whole ``temvc size`` on one core (``taskset``, ``--threads 1``), 2026-12-25: 22.9 s on SG13G2
and 19.8 s on SKY130, both writing the committed sizing byte for byte. The search before this
step took 145 s and 187 s (before the mirror rows) on the same count of candidates.

SKY130 sizing of the speed step
-------------------------------

The new arithmetic writes the committed SG13G2 sizing byte for byte, and moves SKY130. Each
change was tried alone: with the old lookup and solve, the SKY130 search gave the committed point
only while the output range's split of the pair's current was solved in amperes to a 1 nV
bracket, that is to 1 nA of a current of a few uA. Solved as a fraction of the current (and by
Newton in either unit), the split moved by 2 % of itself near the output's low end in a probe,
the output range by one step of its sweep, and the search took another path. The old point stood
on that error, so SKY130 was sized again, and the schematic showed where the model is weak:

=====================  =================================  =======================================
phase margin margin    chosen point (model, worst case)   result
=====================  =================================  =======================================
6 deg, as before       64.70 deg, N0 at 14 fingers of     47.96 deg at ss_hot on the schematic,
                       8 um by 0.775 um                   under the row
9 deg                  64.62 deg, FOM 686.6               60.00 deg at ss_hot; every binding row
                                                          met on the schematic; committed
12 deg                 67.35 deg, FOM 624.0               model only, not simulated
15 deg                 70.64 deg, FOM 637.5               model only, not simulated
=====================  =================================  =======================================

The model's pole at xa is eq. 3, (gm_N1 + gm_P3) / C_xa. P3 drives xa as a current source and
does not load it, and N0's gate-source capacitance, from inp to xa, is left out of C_xa. With
N0's gates large, the real pole falls near the GBW: on the 6 deg point ngspice put xa 29 deg
behind its low-frequency phase at the unity-gain frequency (26.8 MHz, ss_hot), a pole near
48 MHz, where eq. 3 gave 212 MHz. G_xa / (C_xa + Cgs_N0) read that point 1.5 to 2.8 deg high and
the SKY130 point before it within 1.2 deg, but the committed SG13G2 point 4.6 to 5.0 deg low,
so it is not taken here: it would move the SG13G2 sizing and its layout, and the layout-aware
sizing sizes both kits again (temvc:miss:model_sky130_phase_margin_wide_p3). The margin of 9 deg
was taken from the schematic runs above, with ``make input-range``, ``make mc-full`` and
``make crossings`` run on the new point (doc/input_range_sky130.md, doc/mc_sky130.md,
doc/crossings_sky130.md): no miss on 300 samples at tt, ss_hot and ff_cold (least phase margin
56.43 deg at ss_hot) and none at the crossings.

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
