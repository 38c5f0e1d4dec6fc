Design review
=============

Each finding below has a failing case, the fix, and the test or run that covers it. A row is open
while that test or run is not built; its part then stands in signoff/pending.

First review of the plan
------------------------

The plan was reviewed three times, each review given only the requirements and the plan: once
for ordinary operation, once for limits, errors and mode changes, once for the budgets.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 22 8

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - state
   * - R1
     - high
     - The sizing step re-simulated every corner and 150 mismatch samples in CI (about 8 minutes
       on SKY130) and stopped make on a miss, so an unmet row was never measured after extraction.
     - The optimiser always writes its best point, prints its misses and exits 0; the schematic
       confirmation runs at design time; CI reruns the optimiser alone, and [[rebuilt]] holds the
       committed sizing to the rebuilt one.
     - tests/size_cli.rs gain_out_of_reach_still_writes_the_least_violating_point; the
       [[rebuilt]] entry of designs/sg13g2/sizing.toml and the comparison of the SKY130 sizing in
       .ci/run
     - closed for the optimiser; the schematic confirmation comes with the benches
   * - R2
     - high
     - Eq. 3 taken as the GBW gives 716 MHz where the OTA reaches 19 MHz (gm_N0 = 150 uS, k = 2),
       so every candidate passed the GBW row.
     - GBW = k gm_N0 (1 + A_vVC,loaded) / (2 pi (CL + Cout)); eq. 3 is the pole at xa and xb.
     - the model's GBW against the whole OTA's AC run on one sizing a kit, within 3.1 %
       (doc/model.rst); the k-cut fault
     - closed: the k_cut faults of both kits are caught by spec:gbw/schematic in signoff run
   * - R3
     - high
     - The boost needs gm_P3 > 2 gm_N0 + the gds sum, not gm_P3 > gm_N1; at 1 : 3 : 4.5 a P3
       shrunk to 0.95 gm_N1 costs only 1.5 dB, and eq. 1 and the loaded form differ by 61 %.
     - Eq. 1 against a VC-only bench, the loaded form and eq. 6 against the whole OTA, the sign
       test on both forms, the P3 fault sized with the loaded model.
     - model tests on three sizings a kit (eq. 1 within 17 %, loaded gain within 9 %, eq. 6
       within 21 %); the sign tests; the P3 fault
     - model part closed, with eq. 2's mirror case listed (temvc:miss:eq2_sign_test); the P3
       faults of both kits are caught but leave P2 out of saturation
       (temvc:miss:fault_p3_sizing)
   * - R4
     - medium
     - Inputs at vdd/2 leave N2 0.13 V at SKY130 ff_cold and P2 0.06 V at SG13G2 ss -40 C, so
       GBW drops by about 45 %.
     - vcm is a design variable; both halves of the stack are held at every corner with body
       effect; LVT NMOS allowed for N0 and N1 on SKY130.
     - the model reports both halves and every device's saturation margin at every corner
       (p2_out_of_saturation_at_one_corner); the crossings study
     - model and optimiser parts closed (the optimiser holds every device's saturation in every
       case, doc/optimiser.rst); the crossings study meets every row of the ac, loop and range
       benches at ss -40 C on both kits (SG13G2 GBW 33.97 MHz at 1.2 V, doc/crossings_KIT.md)
   * - R5
     - high
     - An ABBA input pair on shared diffusion shorts xa to xb or da to db, and dummies on vss
       short xa, da or vdd to vss.
     - N0 and N1 share one common-centroid row whose junctions are all shared nets; P3 shares t;
       dummies take the neighbouring net with their gate on the off rail.
     - vc_row and p3_row as cells of signoff/ota_sg13g2.toml, LVS clean; make row-variants
     - closed for SG13G2 (signoff run of 2026-12-25) and for the SKY130 rows (signoff run of
       2026-12-26, LVS clean, row variants too)
   * - R6
     - medium
     - Lowering the poly space in the kit file changes no shape, because the contact rules set
       the gap between gates (0.38 um against 0.18 um on SG13G2).
     - The fault patches a copy of the tiler to draw one named gap (the left dummy's gate head
       to its neighbour's) one grid under Gat.b.
     - fault poly_gap_cut, caught by drc (Gat.b on both arrays; on SKY130 poly.2)
     - closed on both kits (SKY130: caught in signoff run of 2026-12-26 by the KLayout deck's
       poly.2 in n2_row)
   * - R7
     - medium
     - A patch to the kit file rebuilt 20 table sweeps for one fault, about 9.5 minutes.
     - Drawing rules live in kits/KIT/rules.toml, read only by the tiler; a fault's build is
       ``make layout KIT=...``.
     - the two SG13G2 fault entries (build ``make layout KIT=sg13g2``); faults took 25 s of the
       timed CI run
     - closed for the faults built so far
   * - R8
     - high
     - SKY130's BSIM4 gives negative transcapacitances and no noise at an operating point, so the
       reader would refuse it or eq. 3 would turn negative.
     - devices.toml states how each column is formed; BSIM4 noise from .noise runs; one
       capacitance and one noise density a kit against a second simulation.
     - capacitances_against_an_ac_run and noise_against_a_noise_run in src/sweep.rs, on
       sg13_lv_nmos and sky130_fd_pr__pfet_01v8_lvt (doc/tables.rst, Tests). Three columns keep
       the sign that the model gives (doc/tables.rst, Sweep), so the reader requires only id,
       cgg, sth and sfl to be positive.
     - closed
   * - R9
     - high
     - 20 minutes of signoff a kit does not hold SKY130's 190 spec runs with DRC, LVS,
       extraction and faults.
     - The budget is split by kit (SKY130 25 min, SG13G2 10 min) and revised from timed 2-core
       runs.
     - the CI timing in each closing note
     - open; the arrays' part is timed below

Findings of the plan's second review
------------------------------------

Four findings of the plan's own second review (S1 to S4 in the plan's review) are carried here
with the test or run that covers them.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 22 8

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - state
   * - S3
     - high
     - The optimiser held gain, current and saturation on the high-current side of the mirror
       error and only saturation at 50 mV off vcm; the low-current side drops the da and ob poles
       and costs 3.9 degrees of margin.
     - Every binding row and every saturation margin at both signs of the mirror error, at
       vcm - 50, vcm and vcm + 50 mV, at every corner; the worst case is constrained.
     - src/size.rs worst_cases_in_both_orders and mirror_derating_by_hand; the chosen points'
       worst cases in doc/optimiser.rst (phase margin binds at ff_cold, 50 mV low, N2 low)
     - closed for the optimiser; the own rows wait for the benches
   * - S4
     - high
     - A 30-sample sigma reads up to 1.21 times the true one, so a point held at 3 mV misses;
       Pelgrom coefficients from 30 samples carry 13 % error.
     - Offset sigma held at 2.5 mV; mirror error at 3.7 sigma; Pelgrom coefficients from 300
       instances of each of two areas, with a 30-pair check at a third area.
     - pelgrom_against_a_direct_pair_run (doc/tables.rst); the offset_sigma target of 2.5 mV in
       src/size.rs; offset_sigma_against_30_followers (doc/model.rst)
     - closed for the model and optimiser; the offset row is measured on the schematic (30
       samples a corner) and waits for the top cell
   * - S1
     - medium
     - The budget counted 190 SKY130 runs, but the locked offset row, the own rows on every
       mismatch sample at every corner, the input-offset rows and the spec faults make about 520.
     - The count is made from the whole row list when benches are added; a deck may print several
       figures of one sample.
     - the run count of doc/netlist.rst (519 runs on SG13G2, 510 on SKY130) and the spec check's
       time (62 s and 75 s on two cores); the CI timing below
     - closed
   * - S2
     - high
     - A sizing fault patched sizing.toml but its build ran make layout alone, which does not
       write the netlist again, so the k patch left the old P0 in the schematic and GBW did not
       move.
     - A fault's build runs every target that reads what its patch touches: ``make KIT=sg13g2
       netlist layout`` and ``make KIT=sky130 netlist``; each patch was sized through that build.
     - the p3_shrunk and k_cut faults of both kits, caught in signoff run; the P3 patches lose
       P2's saturation (temvc:miss:fault_p3_sizing)
     - closed, with the P3 sizing listed

Second review of the plan
-------------------------

Three cases found by reading the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 20 15

   * - case
     - failing case
     - fix
     - covered by
     - state
   * - 1
     - The input pair's current is what N2 sinks less what P2 sources. N2 5 % high and P2 5 %
       low raise N0 plus N1 from 20 to 25 uA, drop the boost from 1.6 to 1.2 (1.4 dB of gain)
       and raise the supply current from 220 to 246 uA, while only offset takes mismatch samples.
     - Own rows dc_gain_mismatch, gbw_mismatch, supply_current_mismatch and
       phase_margin_mismatch (30 samples, every corner); the optimiser holds the rows at 3 sigma
       of the combined mirror error (doc/plan.rst).
     - the own rows in signoff/ota_sg13g2.toml; a fault with N2 5 % high and P2 5 % low
     - optimiser part closed (every row at +3.7 and -3.7 sigma, doc/optimiser.rst); the own rows
       are met on the schematic on every sample, and mc-full finds no miss in 300 samples
       (doc/mc_KIT.md); the fault is not caught, because the design holds the gain through it
       (39.33 dB at ss_hot on SG13G2), and stands as temvc:miss:fault_mirror_mismatch
   * - 2
     - At vcm = 0.55 V on SG13G2 the follower can be driven from 0.35 to 0.75 V, where N1 and N0
       or P2 and P3 leave saturation; step and thd state no amplitude.
     - Benches take dvcm; step and thd drive 50 mV each way; own rows hold gain, GBW and phase
       margin at dvcm = -50 and +50 mV; the datasheet prints the usable range.
     - the own ``*_input_range`` rows; the common-mode sweep
     - closed on the schematic: the own rows are met at dvcm -50 and +50 mV on both kits, and
       the sweep (doc/input_range_KIT.md) holds the 50 mV swing at every corner; the rows' own
       items wait for the top cell (``ota_KIT:spec:*_input_range``)
   * - 3
     - The row N0a N1a N1b N0b N0b N1b N1a N0a can't hold two N0 and four N1 fingers a side.
     - Mirrored half-row walks along the chain of diffusion nets, drawable unless h0 is odd and
       h1 even; the tiler refuses the rest with the counts in the message.
     - arrays unit tests (every parity, a search over counts 1 to 3), tile_cli
       undrawable_input_row_writes_no_cell, make row-variants
     - closed for the input and P3 rows: the optimiser decodes only drawable counts
       (every_decoded_genome_can_be_drawn in src/size.rs)

Review of the changes to the plan
---------------------------------

The changes in doc/plan.rst were reviewed once, with only the two issues, the SG13G2 limits, the
plan and the changes given. Nothing was simulated in that review.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 22 8

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - state
   * - D1
     - high
     - The drawable-count rule covered only the input row. The mirror rows form a star around
       their rail: P1 at two fingers a side with k = 3 leaves da, db, out and ob odd, so no walk
       exists, and the refusal returns after sizing.
     - One rule for every row (at most two odd nets a half-row), a general walk for the star
       rows, and the optimiser decodes every count variable to drawable counts.
     - arrays tests parity_rule_agrees_with_a_search, star_of_four_drains_in_both_orders,
       three_odd_nets_are_refused_by_name and mirror_rows_at_every_drawable_count;
       every_decoded_genome_can_be_drawn on all six rows; make row-variants
     - closed: the four mirror rows pass signoff's drc, lvs, pex and lef and the kit's deck on
       SG13G2
   * - D2
     - high
     - One sigma a mirror is 1.4 sigma of the combined error (3 (e_P2 - e_N2), 8.5 % at 2 % a
       mirror), so a 38.7 dB design loses about 24 of 300 samples under 38 dB, and CI sampled
       only offset.
     - The optimiser holds gain, current and saturation at 3 sigma of the weighted root sum of
       squares; own mismatch rows in CI.
     - own rows ``*_mismatch`` in signoff/ota_KIT.toml, met on the schematic on every sample;
       mc-full (doc/mc_KIT.md); the mirror fault, not caught (temvc:miss:fault_mirror_mismatch)
     - closed on the schematic; the rows' own items wait for the top cell
   * - D3
     - medium
     - A closed walk ends the row on its rail (t for P3 at four a side), so each dummy has every
       terminal on one net, and a dummy listed in the schematic might be dropped on one side only.
     - The generator takes the end net from the stated parity rule; signoff matched the listed
       dummies in every case tried, fully shorted or not.
     - make row-variants (odd, even and mixed parities of all six rows, drc and lvs clean on
       2026-12-25); closed mirror rows in even.toml
     - closed
   * - D4
     - medium
     - At ss the input range is about 130 mV wide on SG13G2, nothing sets a least width, and a
       0.2 V follower step outside it passes every row.
     - Step and thd at 50 mV each way; the optimiser holds saturation at vcm -50 and +50 mV;
       own rows at dvcm = -50 and +50 mV.
     - own rows ``*_input_range``, met on the schematic; the common-mode sweep, narrowest range
       175 mV below to 250 mV above vcm at sf on SG13G2 (doc/input_range_KIT.md)
     - closed on the schematic; the rows' own items wait for the top cell
   * - D5
     - medium
     - A snap after the choice can break a binding row: h0 = 1, h1 = 2 moved to 1:3 takes a
       24 MHz point to 18.8 MHz, while other front points were drawable and feasible.
     - Decode the counts to drawable pairs inside every evaluation.
     - every_decoded_genome_can_be_drawn (3000 random genomes a kit, and the corners of the
       box, all drawn by the tiler's row rule)
     - closed for all six rows (every_decoded_genome_can_be_drawn)
   * - D6
     - low
     - The guard-ring check reads the layer numbers that the tiler writes, so a wrong layer
       number in rules.toml moves the GDS and the check together.
     - Kept as it is: a wrong layer number moves every device or tap off its layer, which
       signoff's lvs should see as missing devices or an open body. This was not tried.
     - signoff drc and lvs on every array
     - accepted, not tried

Repairs of the landed arrays
----------------------------

Two findings on the landed SG13G2 arrays, each checked by a run here before it was fixed.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 22 8

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - state
   * - L1
     - medium
     - The specification names the kit's KLayout LVS deck for SG13G2, and signoff runs Magic and
       netgen there, so nothing ran that deck and signoff/pending did not say so. Run on the
       committed cells, the deck failed both SPICE schematics ("Netlists don't match"), because
       it reads X lines as subcircuit calls and purges p3_row's all-t dummies from the layout.
       It also exits 0 on a mismatch.
     - designs/rows_spice.py writes a CDL view beside each schematic (M lines, dummies with every
       terminal on one net left out), held by [[rebuilt]]; ``make lvs-klayout`` runs the deck on
       every SG13G2 cell and decides from its log; a 'tool:' row temvc:lvs_klayout.
     - ``make lvs-klayout`` and make row-variants in CI; tests/checks/test_lvs_klayout.py (N1 gate
       nets swapped and one P3 finger removed both fail, a missing CDL, GDS or deck fails, a log
       with no outcome or both fails)
     - closed for the arrays; the tool row stays
   * - L2
     - low
     - Found while writing L1's cases: the deck compares total W and L only, so a CDL with three
       fingers a device at the drawn total width of four matches. signoff's netgen LVS matched
       the same change in the SPICE schematic, in one probe run.
     - checks/lvs_klayout.py runs the deck a second time on each cell, finger by finger: the
       CDL's ng written out as one device line a finger, and the deck's simplify step, which
       combines parallel devices, turned off (``--no_simplify``). signoff's netgen LVS is a
       'tool:' row (temvc:checks:lvs_fingers); the finger pass stands in on SG13G2.
     - tests/checks/test_lvs_klayout.py: the three-finger case fails as a finger mismatch, the
       committed views and the row variants match in both passes, a garbled CDL line fails
     - closed on SG13G2; on SKY130 the kit's deck (libs.tech/klayout/lvs/run_lvs.py, with
       --set_scale, --lvs_sub=vss and --set_schematic_simplify, and for the finger pass the
       same steps without the combining) matches all six rows in both passes, and the planted
       three-finger p3_row fails (tests/checks/test_lvs_klayout.py); SKY130's deck keeps a
       device wholly on one net, so its CDLs list every dummy
   * - L3
     - medium
     - A sizing had lower bounds only. P3 w_um = 1e9 ran the tiler out of memory, P3 fingers =
       100000 wrote a 309 MB cell of a 176 mm row, N0 l_um = 1000 drew 14 mm rows outside the
       models' range, and NaN was reported as under the least length.
     - kits/KIT/devices.toml gives each device's greatest W and L (the model card's valid range,
       10 um each on SG13G2) and a greatest finger count for one row (64, end dummies included);
       the reader refuses any value beyond them and any value that is not finite, with the file,
       group and limit in the message.
     - sizing unit tests just past and on each greatest value; tests/tile_cli.rs, one case a row
       of the table above (each refused in under 10 ms, nothing written)
     - closed

Findings of the long runs and the faults
----------------------------------------

Found by reading mc-full's report and the faults' figures in signoff's report.json.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 22 8

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - state
   * - M1
     - medium
     - On the SKY130 sizing chosen with the phase margin held 3 deg inside its row, one of
       mc-full's 300 samples at ff_cold gave 54.46 deg against 55; the model had read that
       sizing's phase margin up to 6.2 deg over the schematic (66.38 against 60.19 at ss_hot).
     - designs/sky130/search.toml holds the phase margin 6 deg inside the row; the new sizing
       gives 64.90 deg at its worst corner on the schematic and 63.5 deg over 300 samples. Trial
       searches at 5 and 9 deg gave 61.7 and 62.2 deg over 300 samples at ff_cold.
     - make mc-full KIT=sky130 (doc/mc_sky130.md, no misses); the own phase_margin_mismatch
       row in every signoff run
     - closed on the schematic; the margin is 9 deg since the sizing-speed step (Z2)
   * - M2
     - low
     - The k_cut faults do not miss the GBW row at every corner, as the plan asks: k = 1 keeps
       about 52 % of the GBW, so SG13G2 keeps 21.33 MHz at ff_cold (14.50 at ss_hot), and
       SKY130 keeps 20.73 MHz at ff_cold and falls only 19.7 % under 20 MHz at ss_hot (10.7 %
       on the sizing before M1's).
     - With P0's fingers in the sizing, k may go under 1 (review V2): the faults now cut P0 to
       4 fingers a side, k = 0.67 on SG13G2 and 1 on SKY130 (against 2.67 and 3).
     - the faults check of signoff run on both kits, 2026-12-25: SG13G2 7.32 to 11.67 MHz, SKY130
       9.45 to 12.12 MHz, every corner at least 39 % under 20 MHz; on the SKY130 sizing of the
       speed step (P0 14 to 4 with P1 at 4, k = 3.5 to 1) 11.33 to 13.99 MHz
     - closed
   * - M3
     - medium
     - The locked corners pair slow with hot and fast with cold only. Run at the crossings, the
       SG13G2 output range falls to 0.583 VDD at fast, 125 C and 1.08 V (90 % supply), and to
       0.601 VDD at the full supply, against the 0.6 of its row.
     - Not fixed: the output range already binds the SG13G2 sizing against its gain
       (doc/optimiser.rst). The study runs signoff's own decks at the crossings.
     - make crossings KIT=... (doc/crossings_KIT.md), with tests/checks/test_crossings.py; SKY130
       meets every row there
     - closed: the search holds the output range at fast and 125 C at the full and 90 % supply
       (doc/optimiser.rst, Crossings); the new SG13G2 sizing gives 0.6114 VDD there
       (doc/crossings_sg13g2.md)
   * - M4
     - low
     - The crossings study and the range reading first ran SKY130 decks without the kit's
       ngspice start-up file: signoff's own ss_hot ac deck then gives 48.92 dB where signoff
       reported 49.68 dB, and the range read 0.675 VDD where the bench gave 0.658.
     - Both scripts take the start-up file, the PDK variable, the library line and the supply
       from kits/KIT/devices.toml, as the binary does (scripts/kit_spice.py).
     - tests/checks/test_kit_spice.py; the SKY130 range now reads 0.659 VDD, and the crossings
       were run again (doc/crossings_sky130.md)
     - closed

Review of the top cell, the SKY130 port and the views
-----------------------------------------------------

Five findings of the plan's review before the mirror rows, the top cell, the SKY130 drawing and
the views (V1 to V5 in the plan's review). V1, V2 and V5 bear on the mirror rows and are carried
here; V3 and V4 belong to the views and the SKY130 drawing and were closed with those steps.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 22 8

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - state
   * - V1
     - high
     - A row that ends on one side of a matched pair keeps both end dummies in LVS (diffusion on
       that net, gate on the off rail); an amplifier subcircuit without them fails LVS of the top
       cell, and the benches leave out their load.
     - The walk ends a row on its rail where the counts allow, so its dummies drop out, and
       otherwise on the net that the row's order prefers (doc/arrays.rst, The walk); every row
       schematic lists each dummy that is not wholly on one net. The amplifier's subcircuit from
       the rows comes with the top cell.
     - arrays tests closed_mirror_rows_end_on_their_rail and single_odd_device_walks_an_open_trail;
       tests/checks/test_rows_spice.py; signoff lvs and the kit's deck on all six rows
     - closed on SG13G2: the amplifier's subcircuit places the six row subcircuits, dummies
       included (designs/sg13g2/ota.spice), and the top cell matches it in signoff's LVS (30
       devices) and in the kit's deck (both passes). At the committed counts vc_row ends on da,
       p1p0_row on db, p3_row on xa and n2_row on xb (temvc:miss:dummies_one_side). Closed on
       SKY130 too: designs/sky130/ota.spice places the six row subcircuits, dummies included, and
       the top cell matches it in signoff's LVS and in the kit's KLayout deck (signoff run of
       2026-12-26); vc_row ends on da there.
   * - V2
     - high
     - The k fault cut k from 2 to 1 with P1 at 6 fingers a side, so the P1/P0 half-row was 3, 3,
       3, 3, four odd nets; its build would stop in the tiler and signoff count no catch.
     - sizing.toml states P0's fingers and k follows; the k faults cut P0 (SG13G2 16 to 4 with
       P1 at 6, k = 0.67, and on the sizing of the top-cell step 10 to 2 with P1 at 4, k = 0.5;
       SKY130 12 to 4 with P1 at 4, k = 1); a unit test applies every sizing patch of
       tests/faults to a copy and runs the tiler's count check on it.
     - src/size.rs every_sizing_fault_can_be_drawn; the k_cut faults of both kits in signoff run
     - closed
   * - V3
     - high
     - The macro-model and the datasheet were to read report.json, which ``signoff run`` writes
       at its end after emptying its folder, while the same run judges their [[rebuilt]]
       entries; on a clean clone the views would not exist yet and rebuilt would fail.
     - The views read designs/KIT/figures.csv, every spec row's figures of one signoff run,
       copied at design time by ``make figures`` (scripts/figures.py, which refuses a run that
       failed or that read other design files). ``make view-files`` builds the views into
       build/views/KIT/ before signoff runs, and after each run CI holds report.json's figure of
       every row to figures.csv within 0.1 % (``scripts/figures.py check``) and the datasheet's
       text to figures.csv (``scripts/datasheet.py KIT --check``).
     - the [[rebuilt]] entry views/KIT/* of both configurations; tests/checks/test_figures.py (a
       figure 0.09 % and 0.11 % off in both directions, a row missing from either side, the worst
       against another corner, garbled files, a failed or stale run); tests/checks/test_datasheet.py;
       the after-run checks in .ci/run
     - closed on both kits
   * - V4
     - medium
     - On SKY130 every diffusion column, gate head and ring carries li1. signoff's lef check
       counts li1 as a metal, and the tiler's LEF blocked only the metals of SG13G2's stack, so
       every SKY130 row and the top cell would fail their cover item.
     - The stack is data in kits/KIT/rules.toml (li1, met1, met2, met3 with mcon, via and via2
       between them on SKY130), and every LEF blocks each of its metals that the cell draws on:
       the inside of the cell, and whatever is drawn outside it and is no pin (the ring's li1,
       which a first drawing left uncovered).
     - src/layout/lef.rs committed_cells_block_every_drawn_metal on both kits (each metal and via
       with shapes is under a PIN or OBS, each metal shape wholly); signoff's lef on the six
       SKY130 rows; OpenROAD reads every SKY130 row LEF beside sky130_fd_sc_hd__nom.tlef
       (``make lef-read KIT=sky130``, tests/checks/test_lef_read.py)
     - closed: the SKY130 rows and top cell (li1, mcon, met1, via, met2, via2 and met3
       blocked in the top cell's LEF)
   * - V5
     - medium
     - vc_row's ring and dummy gates reached vss through metal1 only, with no track for the top
       cell to land on, so the ring could be tied to vss through the substrate alone.
     - Every row draws a metal2 track of its off rail, tied to the ring through via1 at both
       ends; the diode nets' diffusion and gate tracks are joined in the row.
     - src/layout/tiler.rs diode_net_reaches_both_its_tracks and the rail track's entries in
       check_choices; signoff lvs on every row; ``make check-rings`` on the top cell, where each
       ring must reach its rail's label in the top cell through metal
       (tests/checks/test_guard_ring.py, TopCellTest, with the Via2 onto the rail track left out)
     - closed on both kits: on SKY130 every row draws its rail track tied to the ring, and
       ``make check-rings KIT=sky130`` finds each ring's metal path to its rail's pin in the top
       cell (six rail checks); the vc_row_ring_removed fault is caught there

Findings of the mirror rows and the new sizings
-----------------------------------------------

Found while drawing the mirror rows and sizing both kits again, each checked by a run here.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 22 8

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - state
   * - W1
     - high
     - A diode net has a track of its name on each side of the row. The tiler looked tracks up by
       name, so the gate strap's stub dropped onto the diffusion track below, through the row,
       with a short via1 endcap (V1.c1), and the gate track floated: LVS failed with the port
       open on all four mirror rows of the first variant run.
     - The tiler keeps the tracks under and over the row apart; columns and the rail take the one
       under, gate stubs the one over.
     - src/layout/tiler.rs diode_net_reaches_both_its_tracks (fails with the old lookup); make
       row-variants
     - closed
   * - W2
     - high
     - The model's GBW leaves out the mirror doublet at ob, which halves the gain above its pole.
       A SKY130 search chose N3 at 16 fingers of 11.5 um by 3.83 um (7 pF on ob, pole 5.5 MHz):
       the model read 37.4 MHz and 64 deg at ss_hot where the schematic gave 19.5 MHz and 39 deg.
     - The search holds the mirror pole at three times the GBW or more (mirror_pole_gbw in
       search.toml), where the doublet costs under 5 % of GBW.
     - the search's summary prints the least ratio (SG13G2 9.1, SKY130 21.3 on the committed
       sizings); confirmation against the schematic in doc/size_KIT.md
     - closed in the search; the model itself still leaves the doublet's magnitude out
   * - W3
     - high
     - With P3 fingers up to 30 um on SKY130 the search chose P3 near 900 um a side, and the
       schematic's phase margin at ss_hot fell 10 to 13 deg under the model's (56.5 against
       69.9 deg with the margin held 12 deg inside), so a wider margin only bought a larger
       error.
     - The SKY130 box keeps P3 fingers at 10 um, where the model reads the phase margin 2 to 5 deg
       high (doc/size_sky130.md). The model's capacitance at xa, which leaves out N0's
       gate-source capacitance and the source junctions there, was not mended.
     - doc/size_sky130.md (make size); temvc:miss:model_sky130_phase_margin_wide_p3
     - open for the model
   * - W4
     - medium
     - The mirror rows need every count a side even and every diode net joined at a column
       between two of its own fingers: N3 at one finger a side and P2 at eleven (the SG13G2
       sizing before this one) can't be drawn, nor NB at one finger a half-row.
     - The decode gives half-row counts, P1 at two a half-row or more, P0 at the drawable count
       nearest k times P1, and four fingers a side of NB, NP and PB. N3 got its own unit finger,
       since with P1's it could no longer be one small finger, and the gain it had cost the
       SG13G2 search every feasible point.
     - every_decoded_genome_can_be_drawn (all six rows); tile_cli refusals of P1 at two fingers
       a side and of four odd nets
     - closed

Review of the changes of the mirror-row step
--------------------------------------------

One reviewer read only the requirement of this step, the plan and its changes in doc/plan.rst
(Counts of the mirror rows, The mirror pole above the GBW, A crossing corner, The front at the
limits) and the locked limits, and hunted faults there. It reported five. Each was checked
against the code and the runs of this step.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 22 8

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - state
   * - X1
     - high
     - The plan states the parity rule of the mirror rows but not the 64-finger row: P1 at 5 a
       half-row aiming at k = 2.67 wants P0 at 14, a row of 78 fingers; ties between two counts
       have no rule.
     - Already in the decode: P0 takes the nearest count that is even where P1 is odd and fits
       the row, the lower on a tie (k then falls, and front.csv prints the k drawn); the search
       file is refused when P1's greatest count leaves no room for P0 or any row can pass 64.
     - src/size.rs nearest_count_keeps_parity_and_range (both cases and the tie);
       every_decoded_genome_can_be_drawn (random genomes and both corners of the box, all six
       rows and their length)
     - closed
   * - X2
     - high
     - Holding the crossing at the limit less the model's error could leave the miss if the
       error were optimistic, or had grown on the new sizing.
     - model_low_vdd is refused below 0, so the error can only be the model reading under the
       bench; the crossings study was run again on the chosen sizing: the model reads 0.605 VDD
       and the bench 0.6114 at 1.08 V, an error of 0.006, under the 0.02 held. The range is a
       fraction of each run's own supply in both. Slow and -40 C meets every row there
       (0.729 VDD, 42.53 dB, 65.26 deg at 1.08 V).
     - crossing_holds_that_must_fail (model_low_vdd out of range); make crossings KIT=sg13g2
       (doc/crossings_sg13g2.md)
     - closed; make crossings must follow each make size (doc/optimiser.rst)
   * - X3
     - high
     - The GBW assumes da, db and the VC nodes xa and xb fast too, but only ob is held: with da at
       1.5 times the GBW the model's GBW reads about 12 % high, and with xa there about 15 %.
     - Not mended in this step. On the committed sizings the model's GBW reads 8.5 to 11.5 %
       under the schematic on SG13G2 and within 1.5 % on SKY130 (doc/size_KIT.md).
     - doc/size_KIT.md at every make size
     - open (temvc:miss:model_pole_guard)
   * - X4
     - medium
     - front_limits.csv could hold points that fail a saturation margin, the mirror pole or a
       crossing, and reads as if simulated.
     - It holds every saturation margin, the crossings and the mirror pole, drops only the row
       margins, and its header says that these are the model's figures with no margin.
     - the shortfall against the limits shares every term but the margins with the search's
       violation (src/size.rs shortfall)
     - closed
   * - X5
     - medium
     - Four-finger bias devices were feared to coarsen the N2 and P2 currents.
     - Checked: N2a carries 5 uA for each N2 finger of a half-row and P2 5 uA for each of its
       own, the same steps as with two-finger bias devices and whole counts a side. The reviewer
       also found that the search's P2 mirror error counts PB and P2 but not the NB to NP stage
       that feeds PB, which predates this step.
     - none for the steps; the NB to NP stage is listed
     - steps closed; open (temvc:miss:mirror_error_np)

Review of the sizing speed
--------------------------

P5 comes from the plan's review of the layout-aware sizing and the sizing speed; Z1 to Z3 were
found while making the solve faster and sizing SKY130 again, each checked by a run here.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 22 8

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - state
   * - P5
     - medium
     - Newton steps in place of the bracketed searches could leave the table where the best
       points sit (least VDS 0.05 V, saturation held at 30 mV, 32.4 mV on the committed SG13G2
       point) and give a candidate a violation of 1000 though a root exists, or return an
       unconverged iterate as a root.
     - Newton stays inside the bracket of the values found so far, takes a step only under half
       the step before last and after a step that halved the residual, and otherwise takes the
       Illinois step; the clamps of the inner searches stay; a search over 100 evaluations is
       unsolved. The first attempt, without the step-length rule, alternated between a Newton
       step across the bracket and a regula falsi step near one end, and reached the cap on 41
       of 300 random SG13G2 genomes that the bracketing search solved.
     - src/size.rs newton_solve_against_the_bracketing_search_KIT (3000 random genomes a kit
       and the last population: the same solved flag on all, every figure within 1e-6; SG13G2
       953 and SKY130 1018 random genomes solved, all 96 of each last population, worst gap
       1.7e-7 and 2.6e-7); src/model.rs newton_from_a_flat_start_falls_back_and_converges,
       a_search_that_reaches_its_cap_is_unsolved, a_root_outside_the_range_is_none_from_either_side
     - closed
   * - Z1
     - medium
     - The output range solved its split of the pair's current in amperes with the bracket meant
       for volts, so the split stood to 1 nA of a few uA. In a probe the split moved by 2 % near
       the output's low end when solved to the end, and the range by one step of its sweep; the
       committed SKY130 sizing of the mirror-row step held only with the coarse split.
     - The split is solved as a fraction of the pair's current, by both solvers.
     - the solver comparison above (out_range_vdd within 1e-6 on every solved genome)
     - closed; SKY130 sized again (doc/optimiser.rst, SKY130 sizing of the speed step)
   * - Z2
     - high
     - Sized again with the phase margin held 6 deg inside, SKY130 chose N0 at 14 fingers of 8 um
       by 0.775 um, and the schematic gave 47.96 deg at ss_hot where the model read 64.70. The
       model's pole at xa is eq. 3, (gm_N1 + gm_P3) / C_xa, without N0's gate-source capacitance;
       ngspice put that pole near 48 MHz, eq. 3 at 212 MHz.
     - SKY130 holds the phase margin 9 deg inside (60.00 deg at ss_hot on the schematic, 56.43 deg
       least over 300 samples). G_xa / (C_xa + Cgs_N0) read both SKY130 points within 2.8 deg but
       the SG13G2 point 5 deg low, so the model is left for the re-sizing of both kits.
     - doc/size_sky130.md (make size); doc/mc_sky130.md; temvc:miss:model_sky130_phase_margin_wide_p3
     - open for the model
   * - Z3
     - medium
     - The step bench took its 10 % and 90 % levels from the waveform's extremes. On the new SKY130
       point the falling step undershoots by 12.6 mV of 99 mV, so the 10 % level fell under the
       output before the rising step, and rise_ns read -2012.95 ns at tt.
     - The levels are read just before each edge, the settled output of each half of the step.
     - tests/checks/test_step_bench.py (a second-order follower with 27 % overshoot against the
       closed-form 10 % to 90 % time, within 2 %; it fails with the old levels); signoff run on
       both kits (SKY130 6.58 to 7.42 ns, SG13G2 8.31 to 11.26 ns)
     - closed

Findings of the top cell
------------------------

L2 comes from the plan's review; T1 to T4 were found by the signoff runs of the SG13G2 top cell
on 2026-12-26 and by reading doc/extraction_sg13g2.md. The figures of T1 and T2's failing cases
are of the sizing held 3 deg inside the phase margin, before this step's re-sizing.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 22 8

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - state
   * - L2
     - medium
     - OpenROAD's read_lef refused every row LEF at line 2, ``MACRO vc_row ;`` (ODB-0219 on the
       token, then ODB-0292, the file's data discarded). lef21 3.0.0-pre.2 writes that semicolon,
       and signoff's lef check does not parse the file as OpenROAD does.
     - src/layout/lef.rs removes the semicolon after lef21 writes the text, and stops if the line
       ever reads otherwise.
     - checks/lef_read.py (``make lef-read``, in CI) reads every LEF beside the kit's technology
       LEF and fails on any error or warning about the file; tests/checks/test_lef_read.py holds
       the old line to ODB-0292; a unit test in src/layout/lef.rs
     - closed on SG13G2 (seven LEFs read); SKY130 waits for its rows
   * - T1
     - medium
     - With the end dummies in the amplifier's subcircuit (V1), the schematic's phase margin at
       ff_cold falls from 60.02 to 58.27 deg: vc_row's two NMOS dummies of 6.53 um load da alone,
       and p1p0_row's two PMOS ones load db.
     - Not fixed. The dummies stay, and the walk already ends each row on its rail where the counts
       allow; the search does not yet see them.
     - ``make extraction`` (doc/extraction_sg13g2.md, schematic column);
       temvc:miss:dummies_one_side
     - open: with the sizing of the layout-aware step the dummies load xa and db; the search does
       not see them
   * - T2
     - high
     - After extraction of the top cell the phase margin is 51.98 deg at ff_cold (55 of 150
       mismatch samples and 4 of 10 input-offset cases under 55 deg); the wiring costs 6.3 deg over
       the schematic with dummies, and GBW 1.0 MHz at ss_hot.
     - Three attempts (doc/optimiser.rst, Phase margin after extraction). The third is kept: the
       rows' Metal2 tracks 0.9 um apart (1.5 deg at ff_cold on the old sizing) and the phase
       margin held 5 deg inside its row in the search, at 241 of worst-corner FOM.
     - signoff run of 2026-12-26: 58.53 deg at ff_cold after extraction, 57.62 deg on the worst
       of 150 samples, SIGNOFF PASS; doc/extraction_sg13g2.md
     - closed on SG13G2; the margin read off runs is replaced by the model's wiring (Findings of
       the layout-aware sizing)
   * - T3
     - medium
     - The wiring loads the matched nodes unequally: xa 120.1 fF against xb 104.9 fF (13.5 %),
       da 44.9 fF against db 41.7 fF (7.4 %), read from the extracted top cell of the first run.
     - Not fixed. The columns are mirror images, so the difference is inside the rows, where
       tracks of one side of a pair lie next to different neighbours. With the tracks 0.9 um
       apart and the new sizing, xa and xb differ by 1.1 % and da and db by 8.1 % (30.8 against
       33.4 fF).
     - ``make extraction`` (doc/extraction_sg13g2.md, pairs table); rows_ota --check in CI
     - closed: the balanced track order of the layout-aware step leaves da and db 4.06 % and xa
       and xb 0.85 % apart after extraction
   * - T4
     - low
     - The P3 and k faults named the items spec:dc_gain/schematic and spec:gbw/schematic, which
       signoff no longer makes once the amplifier has a layout, so both faults counted as not
       caught in the first run with the top cell, though each missed its row at every corner.
     - The faults name spec:dc_gain and spec:gbw.
     - the faults check of signoff run (after extraction, on the sizing of this step: p3_shrunk
       37.16 dB and k_cut 5.87 MHz at ss_hot)
     - closed

Findings of the layout-aware sizing
-----------------------------------

P1 and P2 come from the plan's review. W1 to W6 come from one review of this step's changes to
the plan (doc/plan.rst), and B1 to B4 from a second review of its last two items, each given
only the requirements and the plan. E1 to E5 were found by the runs of this step on 2026-12-26.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 22 8

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - state
   * - P1
     - high
     - ``make size`` compared the model with the schematic and the margins were set from that
       table. With a wiring estimate in the model and none in the schematic, that table mixes two
       errors, and the only check of the estimate ran outside CI.
     - Two comparisons. doc/size_KIT.md holds the model without wiring against the schematic;
       doc/rows_ota_KIT.md holds the model with the rows' wiring against the amplifier composed
       of the extracted rows, and with the top cell's wiring against the extracted top cell. The
       margins are set from the model's errors in both (doc/plan.rst, Margins from the extracted
       amplifier).
     - ``.ci/run`` runs scripts/rows_ota.py --check at ff_cold and ss_hot after the SG13G2
       signoff run; tests/checks/test_rows_ota.py (each tolerance just inside and outside in
       both directions, a listed miss, a missing or garbled input)
     - runs in CI; the model misses the composed figures by 5.0 to 5.5 deg and 5.6 to 8.0 % at
       every corner, a listed miss (temvc:miss:rows_ota_sg13g2)
   * - P2
     - high
     - The routing was to come from the top cell, which is drawn from the sizing, so the search
       could not see it, and SKY130 has no rules.
     - src/wiring.rs draws each candidate's rows and top cell in memory with the tiler and router
       (layout::draw_rows, router::draw), from kits/KIT/rules.toml, designs/KIT/floorplan.toml and
       kits/KIT/capacitance.toml; SKY130 states a fixed allowance a net in its search.toml.
     - each kit's [[rebuilt]] of sizing.toml in CI's signoff run; src/wiring.rs tests (a lone
       track, two parallel tracks and a stripe beside a gate against hand figures within 1 %,
       twice the fingers in both orders, a missing and a garbled coefficient)
     - closed on SG13G2; SKY130 waits for its rules (temvc:optimiser:wiring_sky130)
   * - W1
     - high
     - The model's own error and the estimate's error could cancel in the whole-amplifier
       comparison, which also judged the estimate only through the phase margin and GBW, so a
       missed 15 fF on da and db (1.5 deg) could hide a model reading 1.5 deg low.
     - The check also holds each signal net's estimate over the rows within 10 % of its
       extracted capacitance, and the page lists every net beside its extraction; margins cannot
       go under zero (check_search). A combined margin rule over both errors at every corner is
       not built.
     - scripts/rows_ota.py net_misses and tests/checks/test_rows_ota.py NetChecks (10 % just
       inside and outside both ways, a net missing on either side); src/size.rs
       search_files_that_must_fail (negative_margin.toml)
     - closed for the per-net check; open for the combined rule
   * - W2
     - medium
     - The composition has no columns, so the model with the columns would read low against it;
       CI runs two corners only, and at nominal conditions, while the search binds the phase
       margin at 3.7 sigma of mirror error.
     - ``--wiring rows`` (rows only) is held against the composition and ``--wiring top`` against
       the extracted top cell. ``make rows-ota`` runs all five corners outside CI; CI keeps two.
       The mirror-error cases are not simulated.
     - doc/rows_ota_sg13g2.md (both tables, five corners); the CI step
     - open for the mirror-error cases
   * - W3
     - medium
     - The new margin rule contradicts the plan's sentences that set margins from the schematic
       against extraction, margins could go negative, and nothing ties a margin to the sizing on
       which it was measured.
     - doc/plan.rst states the one rule; check_search refuses a negative margin. The sizing a
       margin was measured on is named in the search file's comment only; no hash is checked.
     - src/size.rs search_files_that_must_fail (negative_margin.toml)
     - open for the hash and the stop rule
   * - W4
     - medium
     - The xa pole and zero must be those of gm_N0 (1 + A(s)); the GBW takes the DC boost with no
       guard on the xa pole; the source junctions of N0 and N1 on xa are not in the tables; no
       own check holds the VC node against a simulation.
     - The pole and zero are those of 1 + A(s) from the node equation (doc/model.rst). The GBW
       guard, the source junctions and an own check of v(xa) are not built.
     - doc/size_sg13g2.md and doc/size_sky130.md (model against schematic at every corner)
     - open: the model reads the GBW 5 to 10 % under the schematic on SG13G2
       (temvc:miss:model_pole_guard)
   * - W5
     - medium
     - Adjacent tracks of a pair's two sides couple in antiphase, which acts as twice the
       coupling in the half circuit; the estimate takes one set of coefficients while ss_hot and
       ff_cold select the wcs and bcs capacitance corners; t is left out of the model.
     - The model adds the capacitance between a pair's sides once more at the pair's node. The
       corner point does not apply here: signoff's decks at ss_hot and ff_cold load the kit's
       cap_wcs and cap_bcs libraries, which set the kit's capacitor devices, and every corner
       reads the one extracted netlist (read in run.sp and cells.spice of both corners). t is a
       common-mode node and stays out.
     - src/wiring.rs (Estimate::wiring); the run folders of the signoff run
     - closed
   * - W6
     - low
     - Alternating the nearer side over an odd number of rows cannot balance xa and xb, the rows
       carry unequal stripe counts, and nothing checked the balance.
     - Each row carrying a pair is drawn in its floorplan order and with the pair's sides
       exchanged, and the choice over all rows that loads both sides most equally is kept, in
       the tiler's own drawing and in the estimate alike (layout::draw_rows). CI holds the
       extracted sides of each pair in the rows within 5 %. The end dummies, which are devices,
       are not counted (temvc:miss:dummies_one_side).
     - src/layout/mod.rs picks_the_most_equal_sides_in_both_orders, the_worse_pair_decides;
       scripts/rows_ota.py net_misses (pairs 4.8 % and 5.2 % both ways)
     - closed for the wiring
   * - B1
     - high
     - A hold on a stretch row (the gain at tt and 0.9 V) or a narrowed range (the bias and input
       lengths for PSRR) can leave no point that meets the binding rows, and the search then
       takes the point of least violation, which may miss a binding row while the step exits 0.
     - Not built as a rule. The committed search has points inside every margin and hold (96 of
       96 in its last population), and a binding row missed after extraction fails signoff.
     - signoff run of 2026-12-26 (SIGNOFF PASS); CI's signoff run
     - open
   * - B2
     - medium
     - Nothing failed CI when a re-sizing lost a stretch row that a sizing had met, PSRR and CMRR
       run without mismatch, the model's gain error at 0.9 V was not measured, and the item did
       not say which rows it holds.
     - checks/held_rows.py runs after each signoff run in CI and fails when a row of
       signoff/held_rows_KIT.toml misses its limit (SG13G2: psrr, cmrr and five low-supply rows;
       SKY130: psrr and cmrr, on the schematic). The model's gain at tt and 0.9 V read 0.04 to
       0.63 dB under the schematic on three sizings. PSRR and CMRR on mismatch samples are not
       run.
     - tests/checks/test_held_rows.py (each limit just inside and outside, both orders, a
       missing or garbled report, a row without a limit)
     - closed for the check; open for PSRR and CMRR under mismatch
   * - B3
     - medium
     - The exchange only equalises the sides, the model sees a pair's mean, any residual passed,
       and the choice had no stated tie-break.
     - The floorplan's orders put the matched nets nearest; the model adds the coupling between a
       pair's sides twice; CI holds the extracted sides of da/db and xa/xb in the rows within
       5 %; equal choices keep the floorplan's order (fewest exchanged rows). Scoring the choice by
       the phase margin is not built.
     - scripts/rows_ota.py net_misses; src/layout/mod.rs equal_choices_keep_the_floorplan_order
     - closed for the tolerance and the tie-break
   * - B4
     - medium
     - Capacitance corners could undo the balance, and a user's metal above Metal3 over the
       columns can load one side of a pair.
     - Every corner reads the one extracted netlist (W5). The metal above the cell is not
       blocked or stated yet; it belongs in the datasheet and the LEF of the hand-over views.
     - none
     - open, for the hand-over views
   * - E1
     - high
     - The first layout-aware search with the track order of attempt 2 chose N0 at 8 and N1 at 2
       fingers, where eq. 3 read the phase margin 7.4 deg high (65.17 against 57.74 deg on the
       schematic at ff_cold); after extraction it had 52.39 deg, and signoff failed.
     - The pole and zero of xa come from the node equation with N0's gate capacitance, and a
       diode's own cgd is left out of C_da and C_ob (doc/model.rst).
     - doc/size_sg13g2.md and doc/size_sky130.md: the model reads SG13G2 3.3 to 4.1 deg low and
       SKY130 0.1 deg low to 1.4 deg high; src/model.rs phase_margin_by_hand
     - closed; the two old failing points are not run again (temvc:miss:model_sky130_phase_margin_wide_p3)
   * - E2
     - medium
     - The first estimate counted the poly outside the diffusion only and read the gate nets 40 to
       66 % under Magic's extraction (inp 7.5 against 22.1 fF in vc_row, ibias 79 against 177 fF).
       The kit's Magic rules put the transistors in allpoly, so the extraction counts each gate's
       area and fringe to the substrate on its net, beside the gate capacitance of the device
       model.
     - The estimate counts gate poly as Magic does, and takes a gate's edges along its diffusion
       as the diffusion's (doc/arrays.rst, Wiring estimate).
     - doc/rows_ota_sg13g2.md: every signal net within 2 %; rows_ota --check at 10 %
     - closed for the estimate; the gate nets are heavier in signoff's runs than on silicon
   * - E3
     - medium
     - With the two sides of each pair on neighbouring tracks, da and db coupled by 7.2 fF and xa
       and xb by 13.6 fF in the rows, in antiphase.
     - The coupling between a pair's sides counts twice in the model, the floorplan's orders keep
       quiet nets between them where that balances, and the tiler picks each row's side.
     - src/wiring.rs, src/layout/mod.rs tests; doc/extraction_sg13g2.md (between them: da and db
       6.4 fF, xa and xb 3.5 fF)
     - closed
   * - E4
     - high
     - The balanced search of attempt 6 met every binding row, but on its schematic psrr fell to
       57.6 dB and the gain at tt and 0.9 V to 37.1 dB, two stretch rows that the sizing before
       met by 0.006 and 0.05 dB; the model holds neither, and 20 further searches met both in
       none.
     - The gain at tt and 0.9 V is held by the search as a low-supply case; the bias and input
       lengths start at 3.5 and 0.4 um, from the searches that met psrr; seed 6 of 1 to 8.
     - signoff run of 2026-12-26: psrr 61.76 dB at fs, gain at 0.9 V 38.45 dB after extraction;
       src/size.rs low_supply_gain_just_inside_and_outside, low_supply_holds_that_must_fail
     - closed by the run; psrr has no model (temvc:miss:model_psrr)
   * - E5
     - medium
     - With a model that reads the phase margin 4 to 5 deg low on SG13G2, the search at the limit
       found a feasible point in 2 of 8 seeds, so a small change of the estimate or of the model
       moves the committed point and can leave a seed with none.
     - Seed 6 is committed; the seeds and settings tried are in doc/optimiser.rst (Layout-aware
       sizing). The model's own error is open.
     - CI's [[rebuilt]] of sizing.toml
     - open (temvc:miss:rows_ota_sg13g2)

Findings of the SKY130 rows
---------------------------

Found while porting the tiler to SKY130 and drawing its six rows, each checked by a run here
(signoff runs of 2026-12-26 on SKY130; Magic's full rules and the kit's KLayout deck both run in
signoff's drc).

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 22 8

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - state
   * - K1
     - high
     - The committed SKY130 sizing had bias fingers 22.76 um wide. Drawn with its tracks, n2_row
       put the middle of its diffusion 15.86 um from the ring's contacts, and Magic's full rules
       flagged 21 places (LU.2, 15 um). Nothing in the decode knew the rule, so any search could
       choose such a finger.
     - rules.toml states the latch-up distances (LU.2, LU.3); the tiler measures each row's
       farthest diffusion from its ring's contact line, along and across the row, and refuses a
       row past it; the decode holds every width gene to the widest finger that the rule allows
       across its rows whatever their length (bias 21.035 um, from n2_row). The SKY130 sizing
       was made again with it, and ``make input-range``, ``make mc-full`` and ``make crossings``
       ran again on SKY130 (no miss).
     - src/layout/tiler.rs row_past_the_latchup_distance_is_refused and
       tap_reach_is_the_nearer_side_at_the_worst_point; src/size.rs
       drawn_limits_follow_each_kits_rules and every_decoded_genome_can_be_drawn (every tenth
       genome drawn under the rules); signoff drc on the six rows and four row variants
     - closed on SKY130; SG13G2's LU.b is its own check's (temvc:checks)
   * - K2
     - medium
     - The decode could give gates down to 0.15 um on SKY130, where the poly heads of two
       neighbouring gates (0.27 um wide with licon.8) come 0.16 um apart, under poly.2, so the
       tiler would refuse the row.
     - The decode holds every length gene at the least gate that the tiler draws (0.20 um on
       SKY130, 0.13 um on SG13G2, which changes nothing there).
     - src/layout/tiler.rs sky130_least_gate_is_set_by_the_heads; src/size.rs
       drawn_limits_follow_each_kits_rules
     - closed
   * - K3
     - medium
     - A licon in a ring corner has 0.075 um of tap on two sides and the rest beyond the other
       two, which Magic's full rules refuse (licon.7, 0.12 um in one direction); the first
       vc_row drawing had eight.
     - The ring's contacts keep out of the corners by the kit's tap endcap (tap_contact_endcap,
       licon.7; SG13G2 states none and is unchanged).
     - signoff drc on the six SKY130 rows and the four SKY130 row variants
     - closed
   * - K4
     - medium
     - The first SKY130 LEF blocked li1 only over the inside of the ring, so the ring's li1 was
       neither pin nor obstruction.
     - A metal below the cell's top metal is blocked over the inside and wherever else it is
       drawn and is no pin.
     - src/layout/lef.rs committed_cells_block_every_drawn_metal on SKY130 (review V4)
     - closed
   * - K5
     - medium
     - The own ring check read the tap from the device diffusion layer and asked each contact
       for metal1 above it; on SKY130 the tap is its own layer and a contact lands on li1, so the
       check could not judge a SKY130 ring.
     - The check reads the tap role of the layers file and, where the kit has li1 and mcon, asks
       each ring contact for li1 and the li1 for an mcon under metal1.
     - tests/checks/test_guard_ring.py (Sky130RingTest: li1 missing or a grid short, an li1
       island without mcon, an n-tap ring without nsdm, the ring drawn on diff);
       ``make check-rings KIT=sky130``; the vc_row_ring_removed fault on SKY130
     - closed, on the top cell too: each ring's path to its rail's pin is traced there (V5)
   * - K6
     - low
     - The row schematics wrote SG13G2's device line (``w=..u l=..u ng=..``) for every kit, which
       SKY130's models, scaled in um and fingered by nf, do not read.
     - designs/rows_spice.py takes the device line from the kit's devices.toml, as the netlister
       does; the SG13G2 views are the same bytes.
     - the [[rebuilt]] entries of the row views of both kits; signoff lvs on the SKY130 rows
     - closed

Findings of the SKY130 top cell
-------------------------------

Found while drawing and judging the SKY130 top cell, each checked by a run here (signoff runs of
2026-12-26).

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 22 8

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - state
   * - Q1
     - high
     - The router keeps a Via2's endcap on every side, and SKY130's via2.5 asks 0.085 um, which
       a 0.30 um track and a 0.30 um column cannot give. Widening the tracks to 0.37 um moved the
       widest fingers that LU.2 allows, and with them the SKY130 sizing.
     - The columns are 0.37 um wide (floorplan data), the rows keep their tracks, and the top
       cell pads each Via2 array with met2 where a track is narrower than the via and its
       endcap; the pads keep the met2 space to the next track (checked before drawing).
     - src/layout/router.rs every_via2_keeps_its_enclosures_on_both_kits; signoff drc on the
       SKY130 top cell; the SG13G2 top cell is the same bytes
     - closed
   * - Q2
     - medium
     - A column ended at the edge of its outermost track, 0.05 um past the Via2 on SKY130,
       under m3.4's 0.065 um (KLayout's m3.4 and Magic's met3.4 each flagged 26 places).
     - Each column runs the kit's met3 enclosure past its outermost cuts (no change on
       SG13G2, where the cuts sit 0.055 um inside the track and M3.c1 asks 0.05 um).
     - the same test and run
     - closed
   * - Q3
     - high
     - Magic's RC extraction of the SKY130 top cell gives 10628 resistors, 206 of them over
       1 Gohm (li1, tap and well meshes). An ac run took 10 s and a loop run 18 s on it against
       1 s after C extraction, and the range bench's DC sweep 20 s a point (on the first drawing,
       12719 resistors), so the spec check could not end within CI's hour.
     - The SKY130 top cell is judged after C extraction, a 'tool:' row in signoff/pending
       (temvc:extraction:sky130_rc) with a probe at tt that sets RC beside C.
     - the probe in that row; the SKY130 rows keep RC in signoff's pex
     - open, as a 'tool:' row
   * - Q4
     - medium
     - With SKY130's models the range bench's DC sweep needs gmin stepping at nearly every
       point (482 of 500 on the schematic at tt); after C extraction a corner took about 250 s
       on one core, so the SKY130 spec check alone kept CI near its hour. A first probe with
       KLU, which read 2.4 s, had run without the kit's start-up file (no hsa mode); with it
       KLU took 246 s, so KLU is not used.
     - The bench steps by a 250th of the supply, not a 500th, on both kits; the crossings are
       interpolated, and the SKY130 range at tt moved from 0.696983 to 0.696862 VDD on the
       schematic.
     - the [[rebuilt]] entries of ``benches/KIT/*.spice``; signoff's output_range row on both kits
     - closed

Review of the drawn limits in the decode
----------------------------------------

The plan's new entries (doc/plan.rst, Latch-up distance of a row and Only drawable rows) were
reviewed once by a reviewer given only the issue, the plan and the change, who read no code.
Each finding was then checked against the code and runs here.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 22 8

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - state
   * - K-R1
     - high
     - The ring_removed fault draws a row without its ring; a tiler that measured to the drawn
       contacts would refuse it or measure nothing, and the fault would fail to build rather
       than be caught by the ring check.
     - None needed: the tiler measures to where the ring is placed, so the copy builds its GDS,
       and the ring check names the row.
     - signoff faults on SKY130 (2026-12-26): vc_row_ring_removed caught by ``make check-rings``
       printing "vc_row: FAIL"
     - closed
   * - K-R2
     - high
     - The latch-up distance and the other rules of one kit only were optional keys, so a
       SKY130 file with the key left out or misspelt drew without the check and the clamp.
     - Every key is stated on every kit, with ``none`` and its reason where the kit has no such
       rule; a key that the tiler does not read is refused.
     - src/layout/rules.rs every_kit_states_each_rule_or_why_it_has_none; tests/tile_cli.rs
       bad_sky130_rules_name_the_key_and_write_nothing
     - closed
   * - K-R3
     - medium
     - SG13G2 held no latch-up distance in the tiler, so nothing showed that its rows meet LU.b.
     - SG13G2's rules.toml states LU.a and LU.b (20 um) and the tiler holds every row to them.
       Its widest fingers (over 10 um) lie past the search box, so the sizing is unchanged.
     - src/layout/tiler.rs row_past_the_latchup_distance_is_refused on both kits; src/size.rs
       drawn_limits_follow_each_kits_rules; CI's [[rebuilt]] of the SG13G2 sizing
     - closed for the rows; the own LU.b check of the whole cell stays open (temvc:checks)
   * - K-R4
     - medium
     - One width limit from the rules alone cannot fit rows with different numbers of tracks.
     - Already so: each row's limit comes from its own drawing, and a gene takes the least over
       the rows that it sizes.
     - row_past_the_latchup_distance_is_refused, on every row of both kits: drawn at its widest
       finger and at each of 400 narrower ones, refused one grid wider
     - closed
   * - K-R5
     - medium
     - A limit between two grid points, snapped up, would pass the rule.
     - The limit is on the 5 nm grid of both kits' devices, and the decode clamps before it
       snaps, so the snap cannot pass it.
     - src/size.rs every_decoded_genome_can_be_drawn (the box's corners drawn under the rules)
     - closed
   * - K-R6
     - medium
     - The length clamp must not undercut a device's own least length, and the tiler must refuse
       a gate under the drawable least.
     - The decode snaps into the model's own length range after the clamp; the tiler refuses
       heads closer than the poly space.
     - src/layout/tiler.rs sky130_least_gate_is_set_by_the_heads (0.195 um refused, 0.20 um
       drawn); tests/cases/rows/sky130/limits.toml through both DRC decks
     - closed
   * - K-R7
     - medium
     - "Along and across" could mean both limits at once, and a centre line is not Magic's
       measure from the contacts.
     - The tiler takes the less of the two at the worst point; the decode uses the distance
       across, which is the larger for a long row. Magic grows each licon by 15 um, so its
       reach is 0.085 um past the contact line, and the contacts are 0.34 um apart along a side.
       Checking this showed that the reach is not monotonic in the width: it ripples where a
       column's contacts step, so the widest finger is now found by bisection and then every
       width of the micron under it is drawn.
     - Magic flagged the first n2_row at 15.86 um; limits.toml (each row at its widest finger)
       passes Magic's full rules and the KLayout deck; row_past_the_latchup_distance_is_refused
     - closed
   * - K-R8
     - low
     - Re-sizing SKY130 leaves its faults, sized to miss by a stated amount, unchecked.
     - The faults were made again on the new sizing and run on the schematic: k_cut 6.86 to
       8.75 MHz at every corner; p3_shrunk 37.59 dB at ss_hot only, under 38 at 1 of 5 corners
       (listed as temvc:miss:fault_p3_sizing). After extraction of the top cell: 6.82 to
       8.67 MHz and 37.58 dB. The faults' unit test now draws each sizing patch under
       the kit's rules.
     - signoff faults on SKY130; src/size.rs every_sizing_fault_can_be_drawn
     - closed; the P3 fault's margin stays a listed miss
   * - K-R9
     - low
     - A random test may miss the worst case, and compares the decode with the tiler, never
       with DRC.
     - The test's seed is fixed and the box's corners are drawn; a SKY130 row variant at the
       widest fingers and least gates runs both DRC decks in CI.
     - tests/cases/rows/sky130/limits.toml in ``make row-variants KIT=sky130``; CI time below
     - closed
   * - K-R10
     - low
     - The plan did not say who reads rules.toml now, where the SG13G2 limits stand, or how the
       layers file names licon and psdm.
     - doc/plan.rst states the readers, the SG13G2 position and the distance; the layers file
       keeps SG13G2's role names (cont is licon, psd is psdm).
     - doc/plan.rst
     - closed

Timing of CI
------------

One run of ``.ci/run`` on a clean clone at commit e1564e8 (the hand-over views, the thd bench's
40 ns steps and the macro-model test's single-thread runs), on two cores (taskset -c 4,5), with
nothing else running, 2026-12-26: 56 min 23 s, green, with both kits at SIGNOFF PASS and the
after-run checks of figures.csv and of both datasheets passing. The machine was as slow as in the
run on cdfe257 below (the Rust tests alone took 379 s). With ``make view-files`` (OpenVAF's
compile included) the SG13G2 and SKY130 layout steps took 5 s and 4 s, against 3 s each before.
The own checks' tests, those of the views, the figures and the datasheet among them, took 243 s
beside the Rust tests' 498 s (their build included).

==========================================  ======  ======
part                                        time    cdfe257
==========================================  ======  ======
install and gm/ID tables, both kits         285 s   256 s
all tests (make test)                       502 s   491 s
optimiser and netlister, both kits          315 s   334 s
layouts and views of both kits, checks      9 s     6 s
the kits' KLayout LVS decks                 95 s    106 s
signoff run, report and after-run checks,   1170 s  1581 s
SG13G2
rows-ota check, SG13G2                      11 s    9 s
signoff run, report and after-run checks,   755 s   887 s
SKY130
row variants, both kits                     241 s   262 s
==========================================  ======  ======

One run of ``.ci/run`` on a clean clone at commit cdfe257 (the own LU.b and wide-metal checks,
and the ac and loop sweeps cut to the points that they read), on two cores (taskset -c 4,5),
2026-12-26: 65 min 32 s, green, with both kits at SIGNOFF PASS. The machine was slower that day:
``make bench-size`` read 3.239 ms a candidate on SG13G2 against the 1.609 ms of doc/optimiser.rst,
and for the first 20 minutes of the run other jobs of this session shared it (the tests took
491 s). ``make check-rules KIT=sg13g2`` took 2.7 s when run alone, and the whole SG13G2 layout
step with it 3 s in this run. The ac and loop sweeps saved 17 % and 29 % of a
run's time on the SG13G2 RC netlist with the same figures; the SG13G2 signoff took 1581 s against
1845 s in the run on d0803af on the same day. The thd bench's time steps were then held to 40 ns
(a quarter of the time a run, the same THD to 0.004 dB); that and the views were timed in the run
given with the views' commit.

==========================================  ======  ======
part                                        time    d0803af
==========================================  ======  ======
install and gm/ID tables, both kits         256 s   311 s
all tests (make test)                       491 s   566 s
optimiser and netlister, both kits          334 s   473 s
layouts of both kits with their checks      6 s     5 s
the kits' KLayout LVS decks                 106 s   126 s
signoff run, report and held rows, SG13G2   1581 s  1845 s
rows-ota check, SG13G2                      9 s     11 s
signoff run, report and held rows, SKY130   887 s   1039 s
row variants, both kits                     262 s   381 s
==========================================  ======  ======

One run of ``.ci/run`` on a clean clone of main with an empty HOME, on two cores
(taskset -c 4,5), 2026-12-26, at commit 1f6895c (the SKY130 rows and top cell): 54 min 58 s,
with ota_sg13g2 and ota_sky130 both at SIGNOFF PASS. It ended red on one step that was then
mended: the held rows of SKY130 still asked for the schematic's figures (3beca40, a
configuration file; checks/held_rows.py passes on the SKY130 signoff run after it). No later
run was timed. The column "before" is the run at 11a3524 below.

==========================================  ======  ======
part                                        time    before
==========================================  ======  ======
install and gm/ID tables, both kits         216 s   140 s
all tests (make test)                       343 s   265 s
optimiser and netlister, both kits          234 s   170 s
layouts of both kits with their checks      5 s     28 s with the LVS deck
the kits' KLayout LVS decks                 99 s
signoff run, report and held rows, SG13G2   1414 s  917 s
rows-ota check, SG13G2                      9 s     6 s
signoff run, report and held rows, SKY130   749 s   89 s
row variants, both kits                     229 s   127 s
==========================================  ======  ======

The SKY130 signoff now runs every spec row after extraction of its top cell (749 s against
89 s on the schematic). The SG13G2 signoff took 1414 s against 917 s at 11a3524 on the same
design; runs of this session on the same SG13G2 design ranged from 1236 s to 1414 s, so that
part's time varies with the machine. The whole run leaves five minutes of the hour, and is over
the plan's shares for the SG13G2 signoff (15 min) and the tests (3 min).

One run of ``.ci/run`` on a clean clone of main with an empty HOME, on two cores
(taskset -c 4,5), 2026-12-26, at commit 11a3524 (the layout-aware sizing): 29 min 2 s in all,
green, with ota_sg13g2 at SIGNOFF PASS. The column "before" is the run at d0b22f4 (the top-cell
step), 44 min 31 s.

==========================================  ======  ======  ================================
part                                        time    before  budget on 2 cores
==========================================  ======  ======  ================================
install (packages present, crates cached)   1 s     0 s     6 min with the Rust build
Rust build and gm/ID tables, both kits      139 s   157 s   6 min for the tables
all tests (make test)                       265 s   154 s   3 min
optimiser and netlister, both kits          170 s   21 s    5 min with layouts and views
SG13G2 layouts, checks, LEF read, LVS deck  28 s    29 s    counted with the optimiser
signoff run, report and held rows, SG13G2   917 s   2065 s  35 min, faults included
rows-ota check, SG13G2                      6 s             counted with the signoff run
signoff run, report and held rows, SKY130   89 s    100 s   20 min, faults included
row variants, with the top cell             127 s   145 s   3 min with the other own checks
==========================================  ======  ======  ================================

The search grew from 21 to 170 s, because each candidate now draws and estimates its rows (the
four with a pair twice) and its top cell, and is solved once more at tt and 0.9 V. The tests grew
by 111 s and pass their 3-minute share; the new ones that load a search problem account for most
of it. The SG13G2 signoff fell from 2065 to 917 s (its spec check from 1966 to 822 s) on the
smaller top cell of this sizing (28 fingers in the input row against 40, 20 a side in the N2 row
against 22). The rows-ota check used the schematic figures of doc/size_sg13g2.md, which were
current, and simulated only the composed amplifier at ff_cold and ss_hot. No corner or sample
was dropped. Both kits extracted would still need the SKY130 top cell's spec time, about as much
again as SG13G2's, which at today's figures stays under the 60 minutes. ngspice's KLU solver ran
an extracted ac deck 2.7 times faster with the same figures to four digits at the top-cell step,
but on the range bench at tt and 1.1 V it failed gmin and source stepping and did not end in
15 min, so it is not used.
