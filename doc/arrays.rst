Device arrays
=============

The two matched arrays at the heart of the amplifier are drawn by ``temvc tile`` from unit fingers.
Every device of a row uses one finger width and length, and neighbouring fingers share their
diffusion, so a row is a walk along the chain of its diffusion nets (doc/plan.rst, Tiler).

Rows
----

============  ======================  ============  ==========================================
cell          chain                   off rail      devices (drain, gate, source)
============  ======================  ============  ==========================================
vc_row        da, xa, vdd, xb, db     vss           N0a (da, inp, xa), N1a (vdd, inn, xa),
                                                    N1b (vdd, inp, xb), N0b (db, inn, xb)
p3_row        xa, t, xb               t             P3a (xa, inp, t), P3b (xb, inn, t)
============  ======================  ============  ==========================================

With the provisional SG13G2 sizing (four N0 and two N1 fingers a side, eight P3 fingers a side)
the tiler prints these finger orders, with D for an end dummy:

.. code-block:: text

   vc_row  D N0a N0a N1a N1b N0b N0b N0b N0b N1b N1a N0a N0a D
           diffusions xa da xa vdd xb db xb db xb vdd xa da xa (dummies on xa)
   p3_row  D P3a P3a P3a P3a P3b P3b P3b P3b P3b P3b P3b P3b P3a P3a P3a P3a D
           diffusions t, alternating with xa or xb (dummies on t)

Each end dummy is one unit finger whose diffusions take the end net and whose gate goes to the
off rail. The row schematics (``designs/KIT/*_row.spice``) list both dummies, with the end net taken
from the parity rule of doc/plan.rst rather than from the tiler, so LVS compares two statements
of the finger order. Where a row ends on xa (the committed vc_row) or da, both dummies load the a
side with one end diffusion (0.34 um by the finger width) and one gate overlap each, which xb
does not see. This small imbalance is in the extracted netlist that signoff simulates; it is
not measured yet. A row that ends on vdd or t loads neither side.

``make row-variants`` draws both rows at the counts in tests/cases/rows/ (every parity of the
input row, and open and closed walks of the P3 row) and runs signoff's drc and lvs on each.

Drawing
-------

Gates run vertically. Each diffusion column carries a stack of contacts under a metal1 stripe that
drops to its net's metal2 track below the row. Each gate has a contacted poly head above the row.
The heads of neighbouring fingers with one gate net share a metal1 strap, which rises to that
net's track above the row. The dummies' straps run out to the ring. A p-implant covers the PMOS
devices, and the P3 row sits in an n-well that also holds its ring.

Every array is closed by a ring of tap diffusion, 0.3 um wide, with a row of contacts under
metal1 all round: substrate taps tied to vss around vc_row, n-well taps tied to t around p3_row.
The ring carries the rail's label. On p3_row the t track also meets the ring at both ends.

On SG13G2 the contacted finger pitch is L + 0.38 um: a 0.16 um contact with 0.11 um to each gate
(Cnt.a, Cnt.f), against 0.18 um of poly space (Gat.b). The end diffusion is 0.34 um. The gate
heads sit 0.21 um above the diffusion, where their straps clear the column stripes by the metal1
space. Tracks are 0.3 um wide at a 0.6 um pitch. The tiler checks its own widths and spaces against
the kit's rules before it draws, and refuses a finger under 0.3 um wide (one contact).

Outputs
-------

=====================================  ==========================================================
file                                   contents
=====================================  ==========================================================
build/gds/KIT/CELL.gds                 one cell per file, fixed dates, the same bytes for the same input
build/gds/KIT/arrays.gds               every array in one library (scripts/merge_gds.py)
build/gds/KIT/layers.toml              the drawn layers under the names the own checks read
build/lef/KIT/CELL.lef                 abstract: size, pins on the metal2 tracks and the ring, metal1 blocked inside the ring
=====================================  ==========================================================

Ports are labelled on their metal (text and pin shape on the pin and text layers). The ports of
vc_row are da, db, xa, xb, vdd, inp, inn and vss; those of p3_row are xa, xb, inp, inn and t.
