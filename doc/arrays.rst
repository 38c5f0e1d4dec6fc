Device arrays
=============

``temvc tile`` draws the amplifier's six matched rows from unit fingers. Every device of a row
uses one finger width and length, and neighbouring fingers share their diffusion, so a row is a
trail over the graph of its diffusion nets, one finger a link (src/layout/arrays.rs). The first
half-row is one trail and the second half is the same trail mirrored, so every device of the row
has its centroid at the row's centre.

Rows
----

================  ======  ========  ===============================================================
cell              well    off rail  devices (drain, gate, source)
================  ======  ========  ===============================================================
p2_row            n, vdd  vdd       P2 (t, pbias, vdd), PB (pbias, pbias, vdd)
p3_row            n, t    t         P3a (xa, inp, t), P3b (xb, inn, t)
p1p0_row          n, vdd  vdd       P1a (da, da, vdd), P0a (out, da, vdd), P1b (db, db, vdd),
                                    P0b (ob, db, vdd)
vc_row            p-sub   vss       N0a (da, inp, xa), N1a (vdd, inn, xa), N1b (vdd, inp, xb),
                                    N0b (db, inn, xb)
n2_row            p-sub   vss       N2a (xa, ibias, vss), NB (ibias, ibias, vss),
                                    NP (pbias, ibias, vss), N2b (xb, ibias, vss)
n3_row            p-sub   vss       N3a (out, ob, vss), N3b (ob, ob, vss)
================  ======  ========  ===============================================================

The input and P3 rows are chains (da, xa, vdd, xb, db and xa, t, xb). The four mirror rows are
stars around their rail: every finger joins the rail to one drain net. P0a and P0b sit in one
row with P1a and P1b, so both outputs of the mirror share P1's centroid at the ratio k = P0 / P1,
which the sizing states through P0's finger count. NB and NP sit with N2, and PB with P2, so each
bias mirror shares its row's centroid too.

The walk
--------

A half-row can be drawn when its links are connected and at most two nets meet an odd number of
finger ends. With no odd net the trail is closed and starts on the rail; otherwise it runs from
one odd net to the other and starts on the one that comes first in the rail, then the row's own
order (the ``ends`` of each row in src/layout/arrays.rs, with a side of a matched pair last). Fleury's
rule keeps the trail from cutting itself off, and among the links it may take next it takes the
one least far through its own count, the lower link on a tie. Each device's fingers are thereby
spread along the half-row instead of standing in one block. The tiler refuses a half-row with
more than two odd nets and names them.

The mirror rows add two rules. Each device is split between the halves, so every count a side is
even. A diode net (da, db, ob, ibias, pbias) must have at least one column between two fingers
gated by it, where its diffusion meets its gate strap (below). That column can't be a row end,
so P1 needs at least two fingers in each half-row, and NB, NP and PB have two a half-row (four a
side), which also keeps ibias and pbias even in the N2 and P2 rows. The optimiser's decode gives
only such counts (doc/optimiser.rst).

The walk replaces the chain walk of the first two rows, which bounced on each link as often as it
needed before moving on. For the sizing committed before this one that walk gave blocks (vc_row: five N0a, five
N1a, five N1b, ten N0b and back; p3_row: ten P3a, twenty P3b, ten P3a). The new one gives the
same counts, the same end nets and the same number of columns a net, in a wave that interleaves
the devices, so linear gradients along the half-row cancel over shorter spans. Its GDS is
therefore not the same bytes. vc_row also changes for the vss track below.

Committed sizing
----------------

From ``temvc tile --kit sg13g2`` on designs/sg13g2/sizing.toml (D is an end dummy):

.. code-block:: text

   p2_row    D P2 P2 PB PB P2 P2 P2 P2 P2 P2 P2 P2 P2 | mirrored
   p3_row    D P3a P3b P3b P3a P3a P3b P3b P3a P3a ... P3b P3b P3a D   (13 P3a and 13 P3b a half)
   p1p0_row  D P1b P1a P1a P0a P0a P0b P0b P0a P0a P0b P0b P1b P1b P0a P0a P0b P0b P0a P0a P0b
             P0b P1a | mirrored
   vc_row    D N0a N0a N1a N1b N0b N0b N1b N1a N1a N1b N1b N1a N1a N1b | mirrored
   n2_row    D N2a N2a NB NB NP NP N2b N2b N2a N2a ... N2b N2b | mirrored
   n3_row    D N3a N3a N3b N3b N3a N3a N3b N3b | mirrored

================  ============================  =======  ======================================
row               fingers a half                end net  why
================  ============================  =======  ======================================
p2_row            P2 11, PB 2                   vdd      every net even; the rail comes first
p3_row            P3a 13, P3b 13                xa       xa and xb odd
p1p0_row          P1a 3, P0a 8, P1b 3, P0b 8    db       da and db odd; db comes before da
vc_row            N0 2 each, N1 5 each          xa       xa and xb odd
n2_row            N2a 10, NB 2, NP 2, N2b 10    vss      every net even; the rail comes first
n3_row            N3a 4, N3b 4                  vss      every net even; the rail comes first
================  ============================  =======  ======================================

Each end dummy is one unit finger whose diffusions take the end net and whose gate goes to the
off rail. A row that ends on its rail leaves both dummies wholly on the rail, where signoff and
the kit's deck drop them; p2_row, n2_row and n3_row do so with the committed counts. A row whose
odd nets are a matched pair must end on one side of it, because the whole row doubles every
count. Each dummy adds one end diffusion (0.34 um by the finger width) and a gate overlap to its
net, so xa carries two PMOS fingers of 10 um and two NMOS ones of 8 um, db two PMOS ones of
1.83 um, and xb and da none. No walk avoids this at those counts. A search that decoded every
count to an even count a half-row, which puts every dummy on a rail, reached a front of 587 to
600 of FOM at the limits against 953 for the same search without it (doc/optimiser.rst,
Layout-aware sizing), so the decode keeps its freedom. The row schematics list every dummy that
is not wholly on one net (designs/rows_spice.py, which states the end net a second time from the
same rule), and the amplifier's subcircuit carries them in the row subcircuits that it places.

Drawing
-------

Gates run vertically. Each diffusion column carries a stack of contacts under a metal1 stripe that
drops to its net's metal2 track below the row. Each gate has a contacted poly head above the row.
The heads of neighbouring fingers with one gate net share a metal1 strap, which rises to that
net's track above the row. The dummies' straps run out to the ring. A p-implant covers the PMOS
devices, and each PMOS row sits in an n-well that also holds its ring.

Every row has a metal2 track of its off rail, tied through via1 to the ring's metal1 at both
ends, so the ring reaches its supply on metal wherever the top cell lands on that track. In the
mirror rows the rail is a diffusion net and the track is its own; vc_row gets a vss track of its
own, the outermost one under the row.

A diode net has a track on each side: its diffusion track below and its gate track above. Each of
its columns that lies between two fingers gated by it rises in metal1 into their strap, which
joins the two tracks in the row. Both tracks are one pin in the row's LEF.

Every array is closed by a ring of tap diffusion, 0.3 um wide, with a row of contacts under
metal1 all round: substrate taps tied to vss around the NMOS rows, n-well taps tied to vdd around
p2_row and p1p0_row and to t around p3_row. The ring carries the rail's label.

On SG13G2 the contacted finger pitch is L + 0.38 um: a 0.16 um contact with 0.11 um to each gate
(Cnt.a, Cnt.f), against 0.18 um of poly space (Gat.b). The end diffusion is 0.34 um. The gate
heads sit 0.21 um above the diffusion, where their straps clear the column stripes by the metal1
space. Tracks are 0.3 um wide at a 1.2 um pitch, 0.9 um apart, because their side-wall coupling
set most of the matched nodes' wiring (doc/optimiser.rst, Phase margin after extraction). The tiler checks its own widths and spaces against
the kit's rules before it draws, and refuses a finger under 0.3 um wide (one contact).

Tracks of the matched nets
~~~~~~~~~~~~~~~~~~~~~~~~~~

A row's tracks are stacked under it in the order its walk meets their nets, the rail last where
it is no diffusion net. Each stripe drops from its column to its own track and crosses every
track above it, so a net whose track lies deeper carries longer stripes, and two sides of a pair
whose tracks lie next to each other couple along the whole row, which counts twice because they
move against each other. The floorplan (designs/sg13g2/floorplan.toml) therefore gives each row
a track order, nearest first (``tracks``), with the matched nets near the row, and names the pairs
to balance (``balance``). Each row that carries such a pair is drawn in its order and with the
two sides of every pair exchanged, and of all the choices over the rows the one that loads the
sides of each pair most equally is kept, judged by the wiring estimate (below) of each row. The
tiler and the estimate call the same function (``layout::draw_rows``), so the search sees what is
drawn, and ``temvc tile`` prints each row's order. A row drawn without a floorplan keeps the
walk's order.

==========  ==================  ====================  ======================
net         walk's order (fF)   floorplan order (fF)  balanced, drawn (fF)
==========  ==================  ====================  ======================
da          33.20               32.45                 33.76
db          33.00               33.22                 32.22
xa          93.53               99.95                 96.61
xb          101.18              91.85                 95.28
ob          46.83               40.28                 40.28
==========  ==================  ====================  ======================

Estimates of the rows and columns of the committed SG13G2 sizing (``temvc wiring``), with the
tracks left out of the floorplan, with the floorplan's orders alone, and as drawn. Over the rows
alone, which the composed amplifier and its check see, the drawn order takes da and db from
10.7 % apart to 2.4 % and xa and xb from 8.0 % to 1.9 %, and puts 6.5 fF less on ob. It costs
0.12 deg of the model's phase margin at ff_cold against the walk's order (56.15 against 56.28
deg with the top cell's wiring), because da and db lie next to each other in p1p0_row and couple
by 6.4 fF there against 3.5 fF.

Wiring estimate
~~~~~~~~~~~~~~~

The search sees the layout through ``src/wiring.rs``. For each candidate it draws the six rows
with the tiler and the top cell with the router, in memory, exactly as ``temvc tile`` does. Each
shape the tiler and router draw for a net is kept with its net: gates with their heads, metal1
stripes and straps, metal2 tracks and the metal3 columns. Diffusion is kept only as a shield,
since its junctions belong to the devices. Each net's capacitance then follows the rules of
Magic's extraction of the kit, with the coefficients of kits/sg13g2/capacitance.toml, which
copies the extract section of ihp-sg13g2-extract.tech (style ngspice, nominal variant):

=============================  ===============================================================
term                           taken as
=============================  ===============================================================
area                           to the substrate, or to the nearest shape of another net under
                               it (overlap), nothing over a shape of its own net
side wall                      to the nearest shape on its layer within the 8 um halo,
                               cap L / (s + offset)
fringe onto other layers       onto each shape of another layer in front of an edge, up to the
                               nearest shape of the edge's plane: sideoverlap cap L times
                               (2 / pi) (atan(m b) - atan(m a)), m = 0.02 times the pair's
                               overlap capacitance, a and b the shape's near and far distance
fringe to the substrate        perimeter cap L, or the share (2 / pi) atan(m s) where a shape
                               of its plane stands at s, less what the other layers take
gate over diffusion            poly like any other: Magic's allpoly holds the transistors, so
                               the extraction counts a gate's area and fringe on its net
gate edge along diffusion      nothing: poly and diffusion share a plane, and the diffusion
                               takes the edge
=============================  ===============================================================

A coupling between two nets counts on each.

Against the extracted netlists of a signoff run of 2026-12-26 on the sizing of the top-cell
step, each signal net summed over the rows was within 2.5 % (da 22.99 fF against 22.77, xb 98.88
against 97.24, ob 46.91 against 46.12), and each signal net of the whole top cell within 1.1 %.
The rails read 19 to 31 % under, because Magic ties the substrate to vss and the wells to their
nets, so every other net's capacitance to the substrate lands on a rail there, which the model
does not use. doc/rows_ota_sg13g2.md holds the same table for the committed sizing. The first
form, with area, fringe and side wall of the drawn metal and of the poly outside the diffusion,
read the gate nets 40 to 66 % under and the nets whose stripes run beside gates up to 47 % under.

``make row-variants KIT=...`` draws the six rows at the counts in tests/cases/rows/KIT/, and on
SG13G2 the top cell from the committed floorplan, and runs signoff's drc and lvs on each, and on
SG13G2 both passes of the kit's LVS deck too. On SKY130 the variants' top cells and the deck are
left out in CI, to keep it inside its hour; the committed SKY130 rows and top cell run the
deck in ``make lvs-klayout``. The SKY130 cases are the SG13G2 ones with the SKY130 devices,
wide.toml on the SKY130 sizing's unit fingers, and limits.toml with every row at the widest
finger and the least gate that the decode allows; all five passed both DRC decks, signoff's LVS
and both passes of the deck in a run with the top cells on 2026-12-26. Their rows are narrower than the committed ones, so the top cell lengthens tracks to the
columns (the P3 row of odd.toml has tracks 6.18 um long under a 10.26 um band):

================  ==================================================================
case              covers
================  ==================================================================
even.toml         every row closed (even half counts), P1/P0 at k = 3
odd.toml          open trails: P2, P1, N2 and N3 odd a half-row, P1/P0 at k = 2
p0_odd.toml       P0 odd a half-row with P1 even (k = 1.5), so p1p0_row ends on out
wide.toml         wider fingers, P1/P0 at k = 1, P2 and N3 odd a half-row
limits.toml       SKY130 only: each row at its widest finger (LU.2, LU.3) and least gate
================  ==================================================================

SKY130
------

One tiler draws both kits. kits/KIT/rules.toml gives the stack as data: the routing metals with
the via above each, and the contact that lands on the first of them. On SG13G2 the contact lands
on Metal1. On SKY130 licon lands on li1 and mcon takes li1 to met1, so every column, gate head
and ring carries one more level: a li1 stripe over the licons of each column, with mcons spread
along it under the met1 stripe, and a li1 strap over each run of gate heads under its met1 strap.
The file also names what SKY130 draws and SG13G2 does not: nsdm over the NMOS devices and the
n-tap rings (beside psdm over the PMOS devices and the p-tap rings), npc around the poly
contacts (one band over all heads of a row), and lvtn over the LVT rows, from a map of device
model to marker. The tap is its own layer (65/44) on SKY130 and Activ on SG13G2. Each layer must
be in the kit's KLayout layer map, and every value carries its rule name and section
(SKY130's Periphery Rules). No kit name enters the code.

==================================  ===========  ===========  ===================================
drawn                               SG13G2 (um)  SKY130 (um)  SKY130 rule
==================================  ===========  ===========  ===================================
contacted pitch                     L + 0.38     L + 0.28     licon.1, licon.11 (0.055 to a gate)
end diffusion                       0.34         0.285        licon.5c, licon.1, licon.11
head contact above the diffusion    0.21         0.19 to      licon.14, npc.4, licon.9 (PMOS), and
                                                 0.27         li.3 and m1.2 to the column stripes
ring width                          0.30         0.32         via.5a, m2.5 (the rail track's via)
least gate that the heads allow     0.13         0.20         poly.2 between heads (licon.8)
widest finger of a row              not held     18.645 to    LU.2 and LU.3, 15 um to the ring
                                                 23.455
==================================  ===========  ===========  ===================================

Three rules of SKY130 shaped the drawing. Magic's full rules ask 0.12 um of tap beyond a licon
in one direction (licon.7), which a ring 0.32 um wide gives only along a side, so the ring's
contacts keep out of the corners. Magic also holds every device diffusion within 15 um of a
tap's licon (LU.2 for n-type, LU.3 for p-type). With the tracks above and below a row the ring
lies farther from the middle of a wide finger than that: the first drawing of the committed
SKY130 sizing, whose bias fingers were 22.76 um wide, put n2_row's diffusion 15.86 um from the
ring, and Magic flagged it. The tiler now measures that distance (along and across the row) and
refuses a row past it, and the decode holds each width gene to the widest finger that the rule
allows across its rows (n2_row 21.035 um for the bias gene, vc_row 18.645, p1p0_row 19.865,
p3_row 22.265, n3_row 23.455). The heads of neighbouring gates are 0.27 um wide (licon.8 and
licon.8a), so under 0.20 um of gate their poly comes closer than poly.2, and the decode holds
every length gene at 0.20 um or more. With both limits in the decode the SKY130 sizing was made
again (doc/size_sky130.md). SG13G2's rules.toml states no latch-up distance (its LU.b waits for
an own check), its heads allow its least poly width, and its rows are the same bytes as before.

From ``temvc tile --kit sky130`` on designs/sky130/sizing.toml (D is an end dummy), with the
areas of signoff's report (signoff run of 2026-12-26):

.. code-block:: text

   p2_row    D P2 P2 PB PB P2 P2 P2 P2 P2 P2 P2 P2 P2 P2 P2 P2 P2 | mirrored
   p3_row    D P3a P3a P3b P3b P3a P3a ... P3b P3b P3b P3b P3a P3a ... P3a P3a D   (14 P3a and 14 P3b a half)
   p1p0_row  D P1a P1a P0a P0a P1b P1b P0b P0b P0a P0a P0b P0b P0a P0a P0b P0b | mirrored
   vc_row    D N0a N1a N1b N0b N0b N1b N1a N0a N0a N0a N0a N1a N1b N0b N0b N0b | mirrored
   n2_row    D N2a N2a NB NB NP NP N2b N2b N2a N2a N2b N2b ... N2b N2b N2a N2a N2b N2b | mirrored
   n3_row    D N3a N3a N3b N3b | mirrored

================  ============================  =======  =================  ============
row               fingers a half                end net  size (um)          area (um2)
================  ============================  =======  =================  ============
p2_row            P2 13, PB 2                   vdd      137.730 x 12.995   1789.8
p3_row            P3a 14, P3b 14                t        39.230 x 18.385    721.24
p1p0_row          P1a 2, P0a 6, P1b 2, P0b 6    vdd      23.600 x 13.875    327.45
vc_row            N0 5 each, N1 3 each          da       27.910 x 19.790    552.34
n2_row            N2a 10, NB 2, NP 2, N2b 10    vss      213.580 x 15.285   3264.6
n3_row            N3a 2, N3b 2                  vss      11.780 x 10.730    126.40
================  ============================  =======  =================  ============

vc_row ends on da (N0 and N1 both odd a half-row), so both of its dummies load da, as on SG13G2
(temvc:miss:dummies_one_side); the other five rows end on their rails. Every row passes the
kit's KLayout deck and Magic's full rules, signoff's LVS, extraction and LEF check, and the ring
check (``make check-rings KIT=sky130``).

Top cell
--------

The top cell ``ota`` stacks the six rows on one vertical axis, PMOS rows above NMOS rows, in the
order of designs/sg13g2/floorplan.toml. The P1/P0 row sits directly over the input row, so da and
db run the shortest way, and the P3 row sits between the P2 row that feeds t and the rows that
carry xa and xb. The space under each row is the rule between the two rows' outer layers; the
floorplan names the rule, and ``temvc tile`` refuses a gap under it, a wrong rule, an unknown row
or a row left out.

==========  =========  ==============================================================
row         gap under  rule
==========  =========  ==============================================================
p2_row      1.80 um    NW.b1, the n-well on vdd to the P3 well on t
p3_row      1.80 um    NW.b1, the P3 well on t to the P1/P0 well on vdd
p1p0_row    0.24 um    NW.f, the n-well to the input row's substrate ring
vc_row      0.31 um    pSD.b, p-implant of two substrate rings
n2_row      0.31 um    pSD.b
n3_row
==========  =========  ==============================================================

Every net that leaves a row, or reaches a pin, gets one vertical Metal3 column over the rows. A
column drops a Via2 array onto its net's Metal2 track in every row that carries the net (a diode
net onto its lower track), and runs from the highest such track to the lowest, or on to the
cell's edge where the net is a pin. Metal3 may cross every other net's track and every device,
because the rows draw only Metal1 and Metal2. The columns keep the Metal3 wide-metal space
(M3.e, 0.24 um) between them, which the supply columns need. From the axis outward:

==========  ==============  =====================================
centre      nets            width
==========  ==============  =====================================
0           t               0.30 um
+-0.54 um   xa, xb          0.30 um
+-1.08 um   da, db          0.30 um
+-1.62 um   inp, inn        0.30 um
+-2.16 um   ob, out         0.30 um
+-2.70 um   pbias, ibias    0.30 um
+-3.54 um   vss, vss        0.90 um, two Via2 across each track
+-4.68 um   vdd, vdd        0.90 um, two Via2 across each track
==========  ==============  =====================================

The matched columns are mirror images about the axis, and the supplies are doubled, so both
halves of the amplifier see the same wiring. The band is 10.26 um wide. Where a row is narrower
than the band, the top cell lengthens that row's tracks to the columns; with the committed sizing
no row is, since the narrowest row (the input row) is 28.76 um wide. vdd has its pins at the top edge, the
other pins at the bottom edge, each the last 1 um of its column on the Metal3 pin layer with its
label. Each inner net's column carries a Metal3 text label, which the ring check and probes read.

The subcircuit that LVS compares against places the six row subcircuits, end dummies included
(designs/sg13g2/ota.spice, and ota.cdl for the kit's deck), written by ``temvc netlist`` from the
floorplan. With the committed sizing the cell is 214.61 um by 87.735 um (18829 um2, from signoff's
report of the run on 2026-12-26). The N2 row (20 fingers a side of 4 um by 3.865 um, with NB and
NP) sets the width.

.. image:: ota_sg13g2.png
   :width: 100%

The picture is drawn from the GDS by ``make picture KIT=sg13g2`` (scripts/layout_picture.py).

SKY130 top cell
~~~~~~~~~~~~~~~

The same floorplan reader and router draw the SKY130 top cell from designs/sky130/floorplan.toml,
with the rows in the SG13G2 order. Only the data differ: the gaps and their rules, the columns'
width and the via2 rules.

==========  =========  ==============================================================
row         gap under  rule
==========  =========  ==============================================================
p2_row      1.27 um    nwell.2a, the n-well on vdd to the P3 well on t
p3_row      1.27 um    nwell.2a, the P3 well on t to the P1/P0 well on vdd
p1p0_row    0.13 um    difftap.11, the n-well to the input row's p-tap ring
vc_row      0.38 um    psd.2, psdm of two p-tap rings
n2_row      0.38 um    psd.2
n3_row
==========  =========  ==============================================================

A via2 needs 0.085 um of met2 and 0.065 um of met3 round it (via2.5, m3.4), where SG13G2 asks
0.05 um. The signal columns are therefore 0.37 um wide, at the 0.40 um space of m3.3d, so the
matched columns sit at 0.77, 1.54, 2.31, 3.08 and 3.85 um from the axis, vss at 4.885 and vdd at
6.185 um (0.90 um wide), in a band of 13.27 um. The rows keep their 0.30 um tracks, and the top
cell puts a met2 pad round each via2 array where the track is narrower than the via and its
endcap, and runs each column 0.065 um past its outermost cuts. On SG13G2 neither adds a shape,
and its top cell is the same bytes. With the committed sizing the cell is 213.58 um by 94.49 um
(20181 um2 in signoff's report of the run on 2026-12-26), set by n2_row as on SG13G2.

.. image:: ota_sky130.png
   :width: 100%

The picture is drawn by ``make picture KIT=sky130``.

Own rule checks
---------------

The specification asks for two SG13G2 rules to be measured by our own scripts as well as by the
kit's deck, and ``make check-rules KIT=sg13g2`` runs both on every row and on the top cell, in CI.
Their rule values and layer names sit in checks/rules_sg13g2.toml; the layer numbers come from
the kit's KLayout layer properties (sg13g2.lyp), so a layer name that the kit does not know fails.

checks/latchup.py holds LU.b. N+ diffusion is Activ without pSD or an nSD block, outside NWell,
and a substrate tie is Activ under pSD, outside NWell, with a contact on it. For each N+ polygon
the script finds the point farthest from its nearest tie by a branch and bound over rectangles,
to 0.5 nm, and fails where that distance exceeds 20 um. The distance is taken straight, across
any n-well in between, as the rule's space. Because the gates do not cut Activ, each NMOS row's
fingers form one N+ polygon, so a violation would name the whole row's diffusion.

checks/wide_metal.py holds M1.e, M1.f, M2.e to M5.f and TM2.bR. The wide part of a layer is what
survives an opening by half the rule's width, so a line exactly 0.30 um wide on Metal1 is not
wide. The script pairs every edge of the wide part that lies on the metal's boundary with each
facing metal edge, and a pair whose parallel run exceeds the rule's run fails when its gap is
under the rule's space. Notches of one shape count as spaces.

Both were run by ``make check-rules KIT=sg13g2`` on the committed layouts on 2026-12-26 (the
layouts of d0803af):

==========  ======================================  ============================================
cell        LU.b, farthest N+ from a tie (<= 20)    tightest space beside a wide line
==========  ======================================  ============================================
p2_row      no N+ outside an n-well                 no Metal1 over 0.3 um, no Metal2 over 0.39 um
p3_row      no N+ outside an n-well                 the same
p1p0_row    no N+ outside an n-well                 the same
vc_row      9.465 um                                the same
n2_row      5.950 um                                the same
n3_row      3.395 um                                the same
ota         9.465 um (in vc_row)                    0.240 um on Metal3 (M3.e, limit 0.24 um)
==========  ======================================  ============================================

The widest Metal1 is the rings' metal, exactly 0.30 um wide, and the
Metal3 spaces of 0.240 um are those between the supply columns, which are 0.90 um wide, and
their neighbours (Top cell). No cell draws Metal4 or above.

Outputs
-------

=====================================  ==========================================================
file                                   contents
=====================================  ==========================================================
build/gds/KIT/CELL.gds                 one cell per file, fixed dates, the same bytes for the same input
build/gds/KIT/arrays.gds               every array in one library (scripts/merge_gds.py)
build/gds/KIT/layers.toml              the drawn layers under the names the own checks read
build/gds/KIT/ota.gds                  the top cell with the six rows it places
build/lef/KIT/CELL.lef                 abstract: size, pins with direction and use, every drawn metal and via blocked where no pin is
=====================================  ==========================================================

Ports are labelled on their metal (text and pin shape on the pin and text layers).

================  =====================================
cell              ports
================  =====================================
p2_row            t, pbias, vdd
p3_row            xa, xb, inp, inn, t
p1p0_row          da, db, out, ob, vdd
vc_row            da, db, xa, xb, vdd, inp, inn, vss
n2_row            xa, xb, ibias, pbias, vss
n3_row            out, ob, vss
================  =====================================
