Changes to the plan
===================

The plan that temvc follows is the architecture shared with the front-end group. This page
holds what we changed or added to it since, part by part, with the reason. A part that is not
built yet carries its new rules here until it is built.

Tiler
-----

Rows of any drawable finger count
   A matched row is drawn as a walk along the chain of its diffusion nets. For the input row the
   chain is da, xa, vdd, xb, db, with N0a, N1a, N1b and N0b as its links; for the P3 row it is
   xa, t, xb, with P3a and P3b. Each finger crosses one link, and neighbouring fingers share the
   diffusion between them. The first half-row is one walk and the second half is its mirror
   image, so every device has its centroid at the centre of the row.

   A walk crosses the links between its two ends an odd number of times and every other link an
   even number of times. With h0 and h1 fingers of N0a and N1a in each half-row, the row is
   therefore drawable unless h0 is odd and h1 is even:

   ====  ====  =======================  =====================================
   h0    h1    row ends and centre       first half (mirrored for the second)
   ====  ====  =======================  =====================================
   odd   odd   da, db                    N0a, N1a, N1b, N0b runs
   even  odd   xa, xb                    N0a bounces on xa, then N1a, N1b, N0b
   even  even  vdd, vdd                  N1a to xa, N0a bounces, N1a back; b alike
   odd   even  none                      refused
   ====  ====  =======================  =====================================

   Each device has an even number of fingers a side, split equally between the halves. Two N0
   and four N1 fingers a side (h0 = 1, h1 = 2) can't be drawn; four N0 and eight N1 can. The
   P3 row, with one device pair, takes any even count. The tiler refuses an undrawable count
   with the cell, the devices and their counts in the message.

   The same holds for every row, whatever the shape of its net graph: a half-row is drawable
   when at most two of its nets meet an odd number of finger ends, and those two nets are the
   row's end and centre. The mirror rows share one rail, so their nets form a star around it,
   and the rule binds there too. P1 at two fingers a side with k = 3 leaves da, db, out and ob
   all odd, and can't be drawn; nor can NB at one finger a half-row against N2 at five. The
   tiler's walk is this general one, an Euler trail of the half-row's net graph, for all six
   rows (doc/arrays.rst, The walk).

End dummies in the schematic
   Each row ends in one dummy finger a side, whose diffusions take the end net of the row and
   whose gate goes to the row's off rail (vss for the input row, t for P3). signoff's LVS drops a
   dummy only when all its terminals share one net, so the input row's dummies (diffusion on the
   end net, gate on vss) are kept as devices. The row schematics therefore list both dummies,
   which also puts their capacitance where the layout has it.

Abstracts and layer names
   The tiler writes a LEF abstract of every array with lef21, and a layers file beside the GDS
   (build/gds/KIT/layers.toml) that names the drawn layers for the own layout checks, so that
   the checks read no rules.toml. The roles keep SG13G2's names (cont is licon and psd is psdm on
   SKY130); the file names the tap and, on SKY130, li1, mcon and nsdm as well.

Latch-up distance of a row
   On SKY130 Magic's full rules hold every device diffusion within 15 um of a tap's contact
   (LU.2, LU.3); SG13G2 has LU.a and LU.b at 20 um. A guard ring round a row with its tracks
   above and below is farther than that from the middle of a wide finger, so rules.toml states
   the distance on both kits. The tiler measures, at the diffusion's worst point, the less of
   the distances along and across the row to the centre line of the ring's contacts, and refuses
   a row past the rule. The decode holds each finger width to what the rule allows across each
   of its rows, whatever their length (the optimiser's "Only drawable rows" below). SG13G2's
   widest fingers lie past its search box, so its sizing does not move; its own LU.b check on the
   whole cell stays an own check.

Rules of one kit only
   Every key of rules.toml is stated on every kit, with ``none`` and the reason where the kit has
   no such rule, and a key that the tiler does not read is refused, so a rule left out or
   misspelt names itself. The tiler, the floorplan reader, the wiring estimate and the decode's
   drawn limits read rules.toml, the last three through the tiler's own geometry.

Tracks of the matched nets
   The floorplan gives each row an order of its Metal2 tracks, nearest first, with the matched
   nets near the row, and names the pairs to balance. Each row that carries such a pair is drawn
   in its order and with the two sides of every pair exchanged, and the choice over all rows
   whose wiring estimate loads the two sides of every pair most equally is kept. The tiler and the
   wiring estimate call one function for this, so the search sees what is drawn. Rows drawn
   without a floorplan keep the walk's order.

Model
-----

Body effect in the loaded VC gain
   The plan adds the gmb of N0 and N1 to their gm in the loaded VC gain. Their sources sit on
   xa and their bulk on vss, so a gmb term only acts when xa moves. The model therefore adds
   gmb_N0 and gmb_N1 to the conductance at xa (the denominator) and leaves the numerator as
   the three gate transconductances, gm_N1 + gm_P3 - gm_N0. Adding gmb to the numerator as well
   would raise the gain for a term that carries no signal from the inputs.

Wiring at the nodes
   The wiring estimate follows the kit's own extraction rules, Magic's on both kits: area, side
   wall, fringe onto the shapes of other layers with Magic's (2/pi) atan share, and fringe to the
   substrate, over every shape that the tiler and router draw for a candidate. Magic counts a
   gate's poly over the diffusion like any other poly (its allpoly holds the transistors), so the
   estimate does too, though the device model already holds the gate's own capacitance; the
   extracted amplifier that signoff judges carries both. The model adds the mean of each pair's
   wiring at its one node (da and db, xa and xb), ob's at ob and out's beside the load.

The pole at xa from the node
   The phase margin takes the pole and zero of xa from its node equation, with N0's gate
   capacitance at xa and the gates' feed-forward from the inputs, not from eq. 3 as printed,
   which left N0's gate out and read the phase margin high where N0 is large against N1. Eq. 3 is
   still printed.

Optimiser
---------

Only drawable rows
   The optimiser decodes its count variables (the N0 to N1 ratio, k, the N2 to NB ratio, the P3
   fingers) into finger counts that the tiler can draw inside every evaluation, so the whole
   front is drawable and the chosen point needs no later move. A snap after the choice could
   break a binding row on its own: moving h0 = 1, h1 = 2 to 1:3 adds 0.39 dB but costs 22 % of
   GBW, which takes a 24 MHz point to 18.8 MHz. Where the kit has drawing rules the decode also
   holds each length gene at the least gate that the tiler draws and each width gene at the
   widest finger that the latch-up distance allows, from rules.toml, and a test draws every tenth
   of 3000 random genomes of each kit under those rules.

Mirror mismatch in the binding rows
   The current of the input pair is the difference of two mirrors: N0 plus N1 takes what N2
   sinks less what P2 sources. A few per cent of mismatch in N2 and P2 moves the N0 current by
   several times as much, which lowers the boost and the gain and raises the supply current.
   To first order the boost moves by 3 (e_P2 - e_N2) at the typical point (N2 at three and P3 at
   two times the N0 current), so with 2 % sigma a mirror the combined sigma is 8.5 %, and one
   sigma a mirror covers only 1.4 combined sigma. The optimiser holds gain, supply current and
   saturation at 3 sigma of the combined shift, the root sum of squares of the N2 and P2 mirror
   errors weighted by their currents over the N0 current, in the unfavourable direction.
   signoff/ota_KIT.toml holds gain, GBW, supply current and phase margin on 30 fixed-seed
   mismatch samples at every corner (own rows ``*_mismatch``).

Counts of the mirror rows
   Each count gene is a half-row count, so every device has an even count a side. k is a real
   gene, the P0 : P1 ratio aimed at; P0 takes the nearest count that the P1/P0 row holds and that
   leaves at most two odd nets there, so the committed k need not be whole (2.67 on SG13G2). P1
   has two fingers a half-row or more, so that da and db each meet their gate strap at an inner
   column. NB, NP and PB have four fingers a side, two a half-row, so ibias and pbias are even in
   their rows and N2 and P2 may take any count. N3 has its own unit finger (n3_l_um, n3_w_um): it
   is a row of its own, and with P1's unit at two fingers a side or more it cost the SG13G2 search
   the gain that one small N3 finger had given.

The mirror pole above the GBW
   The model's GBW, k gm_N0 (1 + A_vVC) / (2 pi (CL + Cout)), holds only while the mirror pole at
   ob lies well above it: above that pole the mirrored half of the signal is lost and the gain
   halves. The search holds the pole at three times the GBW or more in every case.

A crossing corner
   kits/KIT/devices.toml may list crossing corners (a process and a temperature that the locked
   corners do not pair), which the table step sweeps at the kit's supply beside the locked ones.
   designs/KIT/search.toml names the crossings and supplies at which the search holds the output
   range (at the row's limit less the model's error measured there) and every saturation margin.
   SG13G2 lists fast at 125 C, held at 1.2 and 1.08 V, where the crossings study found the range
   short (doc/optimiser.rst, Crossings). The tables step gains two sweeps on SG13G2.

The front at the limits
   When the margins leave no feasible point, the last population gathers round the least
   violation. The search also keeps every evaluated point that meets each binding row at its own
   limit and writes the non-dominated ones (front_limits.csv), so the trade of gain against FOM
   is still shown.

Stretch rows that the model does not hold
   A stretch row that a sizing met is held by the next one too. Where the model can work it out,
   the search holds it: the gain at tt and 0.9 V is held as a low-supply case, without the
   saturation margins of the nominal supply, which no sizing met there. Where it cannot (PSRR),
   the search file's ranges keep the sizing where that row was met, with the searches that show
   it, and signoff's run confirms it.

Margins from the extracted amplifier
   The model carries the wiring (Parasitics in the sizing), so a phase-margin or GBW margin in
   designs/KIT/search.toml covers only what the model itself misses. Each margin is set from the
   model with its wiring against the amplifier composed of the extracted rows and against the
   extracted top cell (``make rows-ota``, doc/rows_ota_KIT.md), and from the model without
   wiring against the schematic (doc/size_KIT.md) for the model's own error; never from the
   schematic against the extraction. Any re-sizing is extracted and run again before its margins
   stand.

Netlister and benches
---------------------

Mismatch on more than offset
   The ac and loop benches run on mismatch samples for the own ``*_mismatch`` rows (30 samples,
   every corner, in CI). The long mismatch run (mc-full, 300 samples at tt, ss_hot and ff_cold)
   scores the same figures outside CI, and its misses go to signoff/pending.

Input common-mode range
   Every bench takes a parameter ``dvcm``, the offset of the input common mode from the sizing's
   vcm (0 by default). The step and thd benches drive the follower 50 mV each way about vcm, and
   the own ``*_input_range`` rows hold gain, GBW and phase margin at dvcm = -50 mV and +50 mV at
   every corner. At ss the range between N1 and N2 below and P3 and P2 above is only about
   130 mV wide on SG13G2, so the optimiser holds every saturation margin at both ends. A common-mode
   sweep at every corner prints the usable range in the datasheet, beside the amplitude of the
   step and thd figures.

Range bench in 250 steps
   The range bench sweeps the output across the supply in steps of a 250th of it, not a 500th.
   With SKY130's models nearly every DC point needs gmin stepping, and after extraction a corner
   took about 250 s; the crossings are interpolated between steps, so the coarser step moved the
   SKY130 range at tt by 1.2e-4 of the supply (0.696862 against 0.696983 on the schematic).

Sign-off
--------

The SKY130 top cell after C extraction
   The plan has every cell judged after RC extraction. Magic's RC extraction of the SKY130 top
   cell is about ten times slower to simulate than its C extraction, so the spec check does not
   fit CI's hour; the SKY130 top cell is judged after C extraction, and the gap stands in
   signoff/pending as a 'tool:' row with an RC probe at tt beside it. The SKY130 rows and the
   SG13G2 cells keep RC.
