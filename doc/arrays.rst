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

   p2_row    D P2 P2 PB PB P2 P2 P2 P2 P2 P2 P2 P2 P2 P2 | mirrored
   p3_row    D P3a P3b P3b P3a P3a P3b P3b P3a P3a ... P3b P3b P3a D   (15 P3a and 15 P3b a half)
   p1p0_row  D P0a P1a P1a P1b P1b P0b P0b P0a P0a P0b P0b P0a P0a P0b | mirrored
   vc_row    D N0a N1a N1b N0b N0b N1b N1a N1a N1b N1b N1a N0a N0a N1a N1b N1b N1a N1a N1b N0b
             | mirrored
   n2_row    D N2b N2a N2a NB NB NP NP N2b N2b N2a N2a ... N2a N2a N2b | mirrored
   n3_row    D N3a N3b N3b N3a N3a N3b N3b N3a ... N3b | mirrored

================  ============================  =======  ======================================
row               fingers a half                end net  why
================  ============================  =======  ======================================
p2_row            P2 12, PB 2                   vdd      every net even; the rail comes first
p3_row            P3a 15, P3b 15                xa       xa and xb odd
p1p0_row          P1a 2, P0a 5, P1b 2, P0b 5    out      out and ob odd; out comes first
vc_row            N0 3 each, N1 7 each          da       da and db odd
n2_row            N2a 11, NB 2, NP 2, N2b 11    xb       xa and xb odd; opposite p3_row
n3_row            N3a 9, N3b 9                  out      out and ob odd; out comes first
================  ============================  =======  ======================================

Each end dummy is one unit finger whose diffusions take the end net and whose gate goes to the
off rail. A row that ends on its rail leaves both dummies wholly on the rail, where signoff and
the kit's deck drop them; p2_row does so, and so does every mirror row whose half counts are all
even. A row whose odd nets are a matched pair must end on one side of it, because the whole row
doubles every count. Rows that meet the same pair therefore prefer opposite sides: with the
committed counts vc_row puts both its dummies on da, and p1p0_row, whose odd nets are out and ob,
ends on out, so db gets none; p3_row ends on xa and n2_row on xb. Each dummy adds one end
diffusion (0.34 um by the finger width) and a gate overlap to its net, so the sides differ by the
difference of the two rows' dummies (two NMOS fingers of 7.975 um on da against none on db, two
PMOS fingers of 9.01 um on xa against two NMOS ones of 3.835 um on xb). No walk avoids this at
those counts; even half counts for P3, N2 and N0 would, at the cost of the decode's freedom. The
row schematics list every dummy that is not wholly on one net (designs/rows_spice.py, which
states the end net a second time from the same rule), and the amplifier's subcircuit carries them
in the row subcircuits that it places.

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

``make row-variants`` draws the six rows at the counts in tests/cases/rows/, and the top cell from
the committed floorplan, and runs signoff's drc and lvs and both passes of the kit's LVS deck on
each. Their rows are narrower than the committed ones, so the top cell lengthens tracks to the
columns (the P3 row of odd.toml has tracks 6.18 um long under a 10.26 um band):

================  ==================================================================
case              covers
================  ==================================================================
even.toml         every row closed (even half counts), P1/P0 at k = 3
odd.toml          open trails: P2, P1, N2 and N3 odd a half-row, P1/P0 at k = 2
p0_odd.toml       P0 odd a half-row with P1 even (k = 1.5), so p1p0_row ends on out
wide.toml         wider fingers, P1/P0 at k = 1, P2 and N3 odd a half-row
================  ==================================================================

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
no row is, since the narrowest row (the P1/P0 row) has tracks 22.2 um long. vdd has its pins at the top edge, the
other pins at the bottom edge, each the last 1 um of its column on the Metal3 pin layer with its
label. Each inner net's column carries a Metal3 text label, which the ring check and probes read.

The subcircuit that LVS compares against places the six row subcircuits, end dummies included
(designs/sg13g2/ota.spice, and ota.cdl for the kit's deck), written by ``temvc netlist`` from the
floorplan. With the committed sizing the cell is 237.53 um by 87.72 um (20836 um2, from signoff's
report of the run on 2026-12-26). The N2 row (22 fingers a side of 3.835 um by 3.975 um, with NB and NP) sets
the width.

.. image:: ota_sg13g2.png
   :width: 100%

The picture is drawn from the GDS by ``make picture KIT=sg13g2`` (scripts/layout_picture.py).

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
