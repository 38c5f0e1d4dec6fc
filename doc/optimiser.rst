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

=================  =====  ========================================================
variable           kind   decodes to
=================  =====  ========================================================
vcm                real   input common mode, on a 1 mV grid
k                  count  mirror ratio P0 : P1
input_l_um         real   L of N0 and N1, which share one row and one unit finger
input_w_um         real   finger W of N0 and N1
n0_half_fingers    count  h0; N0 has 2 h0 fingers a side
n1_half_fingers    count  h1; N1 has 2 h1 fingers a side
p3_l_um, p3_w_um   real   L and finger W of P3
p3_half_fingers    count  P3 has 2 h3 fingers a side
mirror_l_um, _w    real   L and finger W of P1, P0 and N3
p1_fingers         count  P1 fingers; P0 has k times as many
n3_fingers         count  N3 fingers
bias_l_um, _w      real   L and finger W of N2, NB, NP, PB and P2
n2_fingers         count  N2 fingers against the two of NB
p2_fingers         count  P2 fingers against the two of PB
=================  =====  ========================================================

Lengths and widths go on the kit's grid inside the device's range. A count gene is floored.
The input row can be drawn unless h0 is odd and h1 even (doc/plan.rst), so such a pair decodes
with h1 one lower (or one higher at the bottom of its range). The search file is refused when
its ranges could pass 64 fingers in a row. Every decoded sizing is therefore one that the tiler
draws, and the test every_decoded_genome_can_be_drawn holds 3000 random genomes a kit to it.

The two objectives are the worst-corner DC gain and the worst-corner FOM, both maximised, at
the nominal case of each corner. The chosen point is the feasible member of the last population
with the best worst-corner FOM. When none is feasible it is the one with the least violation,
and it is still written with its misses printed, and the command exits 0.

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
output_range      >= 0.6 VDD              0.62 VDD, at the nominal
                                          case of every corner
saturation        every device, VDS - Vdsat >= 30 mV in every case
================  ======================  ==============================================

Each shortfall is divided by its target and the sum is the violation. A case that the model
cannot solve makes the candidate infeasible with a violation of 1000.

Results
-------

From ``make size`` on 2026-12-25 (seed 1, population 96, 120 generations). SKY130 reaches
feasible points from generation 10. Its phase margin is held 6 deg inside the row, not 3: on the
sizing before this one the model read the phase margin up to 6.2 deg over the schematic (66.38
against 60.19 deg at ss_hot), and one of mc-full's 300 samples at ff_cold fell to 54.46 deg.
Searches with the margin at 5, 6 and 9 deg all found feasible points; at 6 deg the schematic's
least phase margin over mc-full is 63.5 deg (doc/mc_sky130.md). On SG13G2 no point is feasible by the margins: the
chosen point is the one with the least violation (0.0143), which holds the gain exactly at its
39 dB target and leaves the output range at 0.611 VDD, 0.009 under its 0.62 target and over the
0.6 of the row. So every row is met by the model, and on the schematic (doc/size_sg13g2.md).
The gain at ss_hot with the inputs 50 mV low and N2 high and the output range at ss_hot bind
against each other there.

============================  =====================  =====================
worst case, chosen point      SG13G2                 SKY130
============================  =====================  =====================
dc_gain (dB)                  39.01, ss_hot -50 mV   46.83, ff_cold +50 mV
gbw (MHz)                     23.08, ss_hot -50 mV   27.67, ss_hot -50 mV
phase_margin (deg)            58.47, ff_cold -50 mV  65.42, sf -50 mV
supply_current (uA)           172.5, fs +50 mV       180.0, sf +50 mV
offset_sigma (mV)             1.23, fs               1.85, fs
output_range (VDD)            0.611, ss_hot          0.630, ss_hot
least saturation margin (mV)  43.9, P2 at fs         97.4, P2 at sf
============================  =====================  =====================

``temvc model --kit KIT`` on the committed sizings gives the nominal case at every corner:

===================  =====  ======  =======  =====  =====
SG13G2               tt     ss_hot  ff_cold  sf     fs
===================  =====  ======  =======  =====  =====
dc_gain (dB)         40.15  39.30   41.06    40.47  39.96
gbw (MHz)            30.17  25.69   35.65    29.05  31.53
phase_margin (deg)   62.95  64.27   61.14    62.28  63.36
supply_current (uA)  148.7  155.7   147.4    142.9  154.2
offset_sigma (mV)    1.21   1.20    1.21     1.18   1.23
output_range (VDD)   0.66   0.61    0.69     0.69   0.66
===================  =====  ======  =======  =====  =====

===================  =====  ======  =======  =====  =====
SKY130               tt     ss_hot  ff_cold  sf     fs
===================  =====  ======  =======  =====  =====
dc_gain (dB)         48.28  48.24   47.83    48.44  48.00
gbw (MHz)            34.20  29.00   38.22    35.71  32.60
phase_margin (deg)   67.98  68.71   68.01    67.57  68.60
supply_current (uA)  167.2  169.1   164.9    168.5  166.2
offset_sigma (mV)    1.83   1.84    1.84     1.82   1.85
output_range (VDD)   0.66   0.63    0.69     0.66   0.66
===================  =====  ======  =======  =====  =====

These are the model's predictions; doc/size_KIT.md sets the schematic's figures beside them.
The FOM stretch row (1000 MHz pF/mW) is not reached on either kit.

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

One whole ``temvc size`` on one core (``taskset``, ``--threads 1``), 2026-12-25, as a
benchmark: 145 s on SG13G2 and 187 s on SKY130 (its search with the 6 deg phase margin), 12.5 to
16 ms a candidate for 35 operating points and five output sweeps. Both wrote the committed sizing
byte for byte, and SKY130 the same front.csv as the six-thread run.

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
