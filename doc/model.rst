Equation model
==============

The model predicts every figure of the amplifier at every corner from the gm/ID tables, fast
enough for the optimiser to call it at each evaluation. src/model.rs solves the DC operating
point, evaluates the reference brief's eqs. 1 to 6 (Póvoa et al., Section II) with the loaded
VC gain beside them, and derives the specification's figures. ``temvc model --kit KIT
--sizing FILE`` prints them at every corner of the locked limits file, with the worst corner of
each binding row marked by a star, the node voltages, every device's current and saturation
margin, and the predicted misses. It exits 0 with misses, like the optimiser will.

Sizing
------

A sizing gives the bias point and one entry a device group. Groups of a pair (N0, N1, P3, N2,
P1, N3) are given for one side. P0 is not written: it is k times P1.

.. code-block:: toml

   [amplifier]
   vcm = 0.55      # input common mode, V
   k = 2           # mirror ratio P0 : P1
   ibias_ua = 10   # reference current into the ibias pin

   [device.N2]
   model = "sg13_lv_nmos"
   w_um = 2.0      # one finger
   l_um = 1.0
   fingers = 11

======  ======================================================  =====================
group   connection (side a)                                     bulk
======  ======================================================  =====================
N0      drain da, gate inp, source xa                           vss
N1      drain vdd, gate inn, source xa                          vss
P3      drain xa, gate inp, source t                            t
P2      drain t, gate pbias, source vdd                         vdd
N2      drain xa, gate nbias, source vss                        vss
P1      diode on da                                             vdd
P0      drain out (P0a) or ob (P0b), gate da or db              vdd
N3      N3b diode on ob, N3a drain out, gate ob                 vss
NB      diode on nbias, which is the ibias pin                  vss
NP      drain pbias, gate nbias                                 vss
PB      diode on pbias                                          vdd
======  ======================================================  =====================

A device's table row is scaled by its total width (w_um times fingers) over the table's 5 um;
the tables are swept at one finger, so narrow-finger effects are not in the model.

Operating point
---------------

The currents follow from the bias mirrors and the split between N0 and N1, so the solver works
with nested one-dimensional searches, each over a function that is monotonic in its variable:

1. nbias from NB carrying ibias, then pbias where NP and PB carry the same current.
2. For a trial xa, the tail node t where P2 sources what P3a and P3b carry, and the diode node
   da where P1 carries the N0 current.
3. xa where N2 sinks what P3, N1 and N0 bring in.
4. ob where N3b carries the P0b current; out is held at vcm, where the servo of the ac bench
   and the unity-gain loop hold it.

Every current is read at the device's real VDS, and N0 and N1 at their body bias (VSB = xa).
Each search stays inside the table's VDS and VSB ranges. When no root lies inside, the model
reports which balance failed and at which corner, instead of extrapolating.

Each search takes Newton steps on the slope of the interpolated currents, which the table
lookup returns with the current itself (the slope of the interpolation, not the table's gm or
gds, so that a step lands where the interpolated balance is zero). The outer search for xa
carries the inner nodes' slopes (dt/dxa and dda/dxa from the inner balances), and each inner
search starts from its last solution moved along that slope. A step must stay inside the
bracket of the values found so far, be under half the step before last and follow a step that
halved the residual; otherwise the search takes a regula falsi step with the Illinois rule
between the bracket's ends, reading a range end only when it needs one. The inner searches clamp
at the range's end where the root would lie outside it, so that a trial xa near its end still
gives a balance of the right sign, and a final point that is clamped is refused. A search ends
at a Newton step under 1 nV or a bracket under 1 nV, and one that takes over 100 evaluations is
reported unsolved, never returned as a root (review P5). The mismatch and input-offset cases of
a corner start from the nominal case's nodes. The output range solves its split of the pair's
current as a fraction of that current.

The table keeps ln ID of every grid point from its load, locates an evenly spaced axis (VGS,
and VSB on both kits) by arithmetic, and a device locates its length and its VSB of 0 once a
candidate. src/model.rs keeps the regula falsi search of the first sizings beside the Newton
solve (Method::Bracket), run to a 0.1 pV bracket, and src/size.rs holds the two to each other
on 3000 random genomes a kit and the committed search's last population
(tests/cases/size/population_KIT.csv): the same solved or unsolved flag and every figure within
1e-6, a saturation margin against at least the 30 mV hold and a phase margin against at least
1 deg, since both can sit near zero. A device's saturation margin is its VDS less the table's Vdsat, and the two
halves of the stack are reported apart (R4): below vcm, xa less Vdsat of N2, and above it,
vdd less t less Vdsat of P2.

Small-signal figures
--------------------

==========================  ===============================================================
figure                      expression
==========================  ===============================================================
eq. 1 (as printed)          (gm_N1 + gm_P3) / (gm_N1 + gds_N1 + gds_N2 + gds_P3)
eq. 2 (as printed)          1 + gm_P3 / gm_N1
loaded VC gain A            (gm_N1 + gm_P3 - gm_N0) / G_xa
G_xa                        gm_N1 + gmb_N1 + gm_N0 + gmb_N0 + gds_N0 + gds_N1 + gds_N2 + gds_P3
eq. 3, pole at xa           (gm_N1 + gm_P3) / (2 pi (cdb_P3 + cgd_P3 + cgs_N1 + cgd_N2 + cdb_N2))
eq. 4, VC noise             (S_N1 + S_P3 + S_N2) / gm_P3², with each device's sth (and sfl)
eq. 6, DC gain              k gm_N0 (1 + A) / (gds_P0a + gds_N3a)
GBW                         k gm_N0 (1 + A) / (2 pi (CL + Cout)), CL = 5 pF
Cout                        cdb + cgd of P0a and N3a
poles at da and ob          gm_P1 / (2 pi C_da), gm_N3 / (2 pi C_ob), from the tables' capacitances
C_da, C_ob                  cgg of the diode less its cgd, cgg of the mirror's gate, and the drain junctions
                            and cgd on the node
pole at xa                  G_xa / (2 pi (C_xa + cgs_N0)), C_xa the sum of eq. 3
zero at xa                  (1 + A) G_xa / (2 pi (C_xa + cgs_N0 - C_f)), C_f = cgs_N0 - cgs_N1 + cgd_P3
phase margin                90 - atan(f/p_da) - atan(f/p_ob) + atan(f/2p_ob) - atan(f/p_xa) + atan(f/z_xa), at f = GBW
supply current              ibias + I_PB + I_P2 + 2 I_N1 + 2 I_P1 + I_P0a + I_P0b
FOM                         GBW CL / (vdd I_supply), in MHz pF/mW
==========================  ===============================================================

Each node also carries the wiring of the layout when the search file asks for it ([wiring] in
designs/KIT/search.toml): C_xa takes the mean of the xa and xb wiring, C_da the mean of da and
db, each with the capacitance between the pair's two sides once more, since the sides move
against each other, and C_ob and Cout take their own. On SG13G2 the wiring is the estimate of the rows as the tiler draws
the candidate and of the top cell's columns (doc/arrays.rst, Wiring estimate); on SKY130, whose
rows are drawn but whose extraction coefficients and floorplan are not written yet, it is a
fixed allowance a net. ``temvc model --wiring none|rows|top``
prints the figures without it, with the rows' wiring, or with the rows' and the columns'. The
schematic keeps the devices alone, so doc/size_KIT.md holds the model without wiring against
the schematic, and doc/rows_ota_KIT.md the model with wiring against the composed and extracted
amplifier.

The loaded gain comes from the node equation of xa with inp = v and inn = -v. The sources of N0
and N1 move with xa while their bulk stays on vss, so each gmb adds to the conductance at xa
and to nothing else. The numerator is the three gate transconductances; xa moves against inp,
and the model reports the magnitude. The N0 current at a side is then gm_N0 (1 + A) v, and the
output takes k times the difference of the two sides.

The mirror path (side b through ob) gives the ob pole with a zero at twice its frequency. The
VC node gives a pole and a zero, from its node equation with the gate capacitances that tie xa to
the inputs: N0's and P3's gates sit on inp, N1's on inn. The boost rolls off at the pole, and the
zero lies where the boost and that feed-forward cancel. Eq. 3 as printed divides gm_N1 + gm_P3
by a capacitance without N0's gate, and read the phase margin 7.4 deg high on an SG13G2 point
with a large N0 and a small N1, and up to 17 deg high on a SKY130 one, where the node form read
both within 5 deg of the schematic and on one side of it for each kit (doc/optimiser.rst,
Layout-aware sizing). eq. 3 is still printed as a figure of its own.

The output range follows the range bench. Out is swept from the least to the greatest table
VDS; at each point the split of the input pair's current that balances P0a against N3a is found
(P1's diode sets P0a's gate, and P1b, P0b and the N3b diode set ob), and the gain
k Gm / (gds_P0a + gds_N3a) is taken at those biases. The range is the width, as a fraction of vdd,
over which that gain stays within 3 dB of its greatest value. A first version held the gates at
the operating point and read up to 0.09 VDD high (doc/optimiser.rst, Output range).

Offset sigma takes each device's single-device spread from the typical-corner Pelgrom
coefficients (sigma_VT = A_VT / sqrt(2 W L), likewise for beta), carries it to the output
current and refers it back through k gm_N0 (1 + A). N0 acts on its own current less the part
that returns through xa, the VC devices through xa and N0's source, and the mirror devices
directly. Both sides add in power.

Input noise adds the N0, P1, P0 and N3 drain noise at the output, referred back through
k gm_N0 (1 + A), and eq. 4 of each side carried through the boost, (A / (1 + A))² times eq. 4.
Each density is sth + sfl / f^fexp from the tables, integrated from 0.5 Hz to 500 Hz.

Checks against ngspice
----------------------

The tests in src/model_bench.rs build the amplifier as one subcircuit from a sizing with the
kit's instance line, fill in the decks of tests/cases/model/ and run them at tt, 27 C, one
ngspice run a folder on one thread:

- vc_ac.spice: the amplifier with the N0 pair removed, inputs at vcm with 0.5 V AC each in
  antiphase; eq. 1 is held against -Re v(xa) / 0.5.
- ota_ac.spice: the whole amplifier with out fed back to inn through 1 GH and the AC drive
  through 1 F; the loaded VC gain is held against -Re v(xa) / 0.5 at 1 Hz, eq. 6 against the
  magnitude of v(out) at 1 Hz, GBW against the frequency where that magnitude falls through 1,
  and the supply current against the operating point.

- offset_mc.spice: 30 copies of the amplifier as unity-gain followers with the kit's mismatch
  models on (seed 5); each copy draws its own mismatch, so one operating point gives 30
  samples of the input offset, whose sample sigma is held against the model's offset sigma.

Each comparison must come within 25 %, the offset within 35 % because a 30-sample sigma reads
within about 25 % of the true value at 95 %. One that does not passes only while it stands in
signoff/pending as temvc:miss:model_SIZING_FIGURE, and fails once it comes within tolerance
while still listed. The sizings are hand-written in tests/cases/model/, three a kit, spanning
loaded VC gains of 1.1 to 3.2.

Results of ``cargo test --release model_bench -- --nocapture`` on 2026-12-25, with the tables
of the timed ``make tables`` run:

========  ==========================  =====  =====  =======  ======  =========
sizing    figure                      unit   model  ngspice  error   tolerance
========  ==========================  =====  =====  =======  ======  =========
sg13g2_a  eq. 1, N0 pair removed      V/V    4.769  4.732    0.8 %   25 %
sg13g2_a  loaded VC gain              V/V    2.49   2.721    8.5 %   25 %
sg13g2_a  eq. 6, DC gain              V/V    103.6  130.6    20.7 %  25 %
sg13g2_a  GBW                         MHz    22.71  23.45    3.1 %   25 %
sg13g2_a  supply current              uA     145.4  141.3    2.9 %   25 %
sg13g2_a  90 deg less phase margin    deg    24.71  26.53    6.9 %   25 %
sg13g2_a  input noise, 0.5 to 500 Hz  uVrms  21.91  21.39    2.4 %   25 %
sg13g2_a  offset sigma, 30 followers  mV     1.596  1.226    30.2 %  35 %
sg13g2_b  eq. 1, N0 pair removed      V/V    3.924  3.748    4.7 %   25 %
sg13g2_b  loaded VC gain              V/V    1.408  1.547    9.0 %   25 %
sg13g2_b  eq. 6, DC gain              V/V    100.2  115.2    13.0 %  25 %
sg13g2_c  eq. 1, N0 pair removed      V/V    5.021  4.958    1.3 %   25 %
sg13g2_c  loaded VC gain              V/V    3.161  3.36     5.9 %   25 %
sg13g2_c  eq. 6, DC gain              V/V    137.3  172.2    20.3 %  25 %
sky130_a  eq. 1, N0 pair removed      V/V    3.724  3.433    8.5 %   25 %
sky130_a  loaded VC gain              V/V    1.869  1.989    6.0 %   25 %
sky130_a  eq. 6, DC gain              V/V    518.8  549.6    5.6 %   25 %
sky130_a  GBW                         MHz    23.88  24.66    3.1 %   25 %
sky130_a  supply current              uA     161.3  158.7    1.7 %   25 %
sky130_a  90 deg less phase margin    deg    17.04  19.82    14.0 %  25 %
sky130_a  input noise, 0.5 to 500 Hz  uVrms  17.13  18.35    6.6 %   25 %
sky130_a  offset sigma, 30 followers  mV     2.906  1.905    52.6 %  35 %
sky130_b  eq. 1, N0 pair removed      V/V    4.586  4.175    9.9 %   25 %
sky130_b  loaded VC gain              V/V    3.209  3.18     0.9 %   25 %
sky130_b  eq. 6, DC gain              V/V    360.1  434.4    17.1 %  25 %
sky130_c  eq. 1, N0 pair removed      V/V    2.942  2.52     16.8 %  25 %
sky130_c  loaded VC gain              V/V    1.108  1.105    0.3 %   25 %
sky130_c  eq. 6, DC gain              V/V    397.6  419.7    5.3 %   25 %
========  ==========================  =====  =====  =======  ======  =========

The SKY130 offset misses its tolerance and is listed (temvc:miss:model_sky130_a_offset). Probe
runs of 200 followers, not kept as tests, read 1.32 mV on sg13g2_a and 2.43 mV on sky130_a,
so the model's offset sigma reads about 20 % high on both kits, and the 30-sample draw of
sky130_a reads low. The DC gain (eq. 6) reads 5 to 21 % low on every sizing, which puts the
model on the safe side of the gain row. The output range is held against the range bench at
every corner in doc/size_KIT.md.

On the committed SG13G2 sizing the model reads the offset sigma flat over the corners (1.20 to
1.21 mV), where mc-full's 300 followers give 1.31 mV at tt, 1.18 at ss_hot and 1.73 at ff_cold
(temvc:miss:model_offset_sg13g2_ff_cold). Probe runs on 2026-12-25, not kept as tests, looked for
the cause. The output's sensitivity to a 1 mV step on each device's gate (a source in series
with each gate of the follower, one operating point a step) moves by under 8 % between tt and
ff_cold. The threshold spread at constant current of single fingers of the circuit's own
geometries (300 instances each, at each device's gate voltage, VDS 50 and 400 mV) does not move
with the corner either. Whole devices do: P3 as drawn (20 fingers of 9.97 / 0.13 um) spreads
0.458 mV at tt and 0.745 mV at ff -40 C, where one finger scaled by the square root of 20 gives
0.44 mV at both; N0 as drawn (10 fingers of 3 / 0.23 um) spreads 1.76 and 1.73 mV against 1.54
from one finger. So the kit's mismatch of a many-finger device at short length is not the area
law of its single finger, and at ff it grows for the P3 pair; the model's Pelgrom coefficients,
fitted at L = 0.5 and 2 um on one finger at tt, do not carry it.

The sign test runs on table rows of the tt tables scaled so that gm_N1 = 2 gm_N0, where the
loaded form's threshold gm_P3 = 2 gm_N0 + gmb and gds terms comes near gm_N1. At gm_P3 =
1.5 gm_N1 the loaded form gives a gain over 1 and at gm_P3 = gm_N1 / 1.5 one under 1, on both
kits (1.106 and 0.649 on SG13G2, 1.095 and 0.653 on SKY130, in the run above). Eq. 2 as printed gives 1 + gm_P3 / gm_N1, over 1 in the mirror case too, so that case
stands as the listed miss temvc:miss:eq2_sign_test.

Saturation is tested on tests/cases/model/sg13g2_p2_triode.toml, where P2 leaves saturation at
fs only (-11.6 mV) and keeps 12.6 to 41.0 mV at the other corners. The model reports it as a
predicted miss, and the least margin names P2 at fs with the corners in either order.
