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
   even  even  vdd, vdd                  N1a out and back around N0a, then b
   odd   even  none                      refused
   ====  ====  =======================  =====================================

   Each device has an even number of fingers a side, split equally between the halves. Two N0
   and four N1 fingers a side (h0 = 1, h1 = 2) can't be drawn; four N0 and eight N1 can. The
   P3 row, with one device pair, takes any even count. The tiler refuses an undrawable count
   with the cell, the devices and their counts in the message.

End dummies in the schematic
   Each row ends in one dummy finger a side, whose diffusions take the end net of the row and
   whose gate goes to the row's off rail (vss for the input row, t for P3). signoff's LVS drops a
   dummy only when all its terminals share one net, so the input row's dummies (diffusion on the
   end net, gate on vss) are kept as devices. The row schematics therefore list both dummies,
   which also puts their capacitance where the layout has it.

Abstracts and layer names
   The tiler writes a LEF abstract of every array with lef21, and a layers file beside the GDS
   (build/gds/KIT/layers.toml) that names the drawn layers for the own layout checks, so that
   only the tiler reads rules.toml.

Optimiser
---------

Snap to drawable rows
   The optimiser snaps the N0 to N1 ratio to whole fingers, and it must keep only counts that the
   tiler can draw: even counts a side, and not an odd h0 with an even h1. A snapped point that
   breaks this moves to the nearest drawable count and is evaluated again.

Mirror mismatch in the binding rows
   The current of the input pair is the difference of two mirrors: N0 plus N1 takes what N2
   sinks less what P2 sources. A few per cent of mismatch in N2 and P2 moves the N0 current by
   several times as much, which lowers the boost and the gain and raises the supply current.
   The optimiser holds gain, supply current and saturation with the N2 and P2 mirrors offset by
   their Pelgrom sigma in the unfavourable direction, besides the offset row.

Netlister and benches
---------------------

Mismatch on more than offset
   The long mismatch run (mc-full) runs the ac and loop benches on its samples too, and scores
   gain, GBW, phase margin and supply current against their limits. Misses go to signoff/pending.

Input common-mode range
   A bench sweeps the input common mode at every corner and measures gain, GBW and phase margin.
   The datasheet prints the range over which all of them hold. The step and thd benches state
   their input amplitude, which lies inside that range, and the datasheet prints it beside their
   figures.
