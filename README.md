# temvc

temvc sizes and lays out one amplifier, the folded voltage-combiner (VC) biased single-stage OTA,
on SKY130 and on SG13G2, for reuse in a biopotential front end. The VC replaces the tail source of
a symmetrical OTA and drives the sources of the input pair in antiphase to its gates, so the pair
works as a common-source and a common-gate stage at once (Póvoa et al., "A Folded
Voltage-Combiners Biased Amplifier for Low Voltage and High Energy-Efficiency Applications",
IEEE TCAS-II, 2020, Section II). The `temvc` binary builds gm/ID tables of every device from
ngspice sweeps, sizes the amplifier with an equation model and an NSGA-II search, compiles the matched device arrays to GDS and LEF from a sizing file and the kit's
drawing rules, and `signoff` judges the result.

## Set-up

On a fresh machine two commands do all the set-up and the work:

    make          # builds every step on every kit and runs signoff on each
    make test     # unit tests of the tool and the own checks' tests

`make tables` runs the ngspice sweeps of every device at every corner of both kits into
build/tables/KIT/ (30 tables and one file of Pelgrom coefficients per kit, doc/tables.rst), one
ngspice run a table and as many at once as there are cores (`JOBS=2` sets the count). `make charts`
draws each device's gm/ID chart from its typical-corner table into doc/gmid_KIT_DEVICE.svg.
`make test` builds the tables first, because the tables' own tests read them.

`temvc model --kit KIT --sizing FILE` solves the amplifier's operating point from the tables and
prints every figure at every corner, with the worst corner of each binding row marked and the
predicted misses (doc/model.rst); `--wiring rows` or `--wiring top` adds the estimated wiring of
the drawn rows, or of the rows and the top cell's columns, at the model's nodes. `temvc wiring
--kit sg13g2` prints that estimate net by net (doc/arrays.rst, Wiring estimate). `make size KIT=sg13g2` runs the NSGA-II search
(designs/KIT/search.toml, doc/optimiser.rst) into build/size/KIT/ (front.csv, front_limits.csv, front.svg and
sizing.toml) and copies the chosen sizing to designs/KIT/sizing.toml; `make search KIT=...` runs
the search alone, as CI does. `make netlist KIT=...` writes the amplifier's subcircuit and its
benches (ac, loop, offset, range) into build/netlist/KIT/ (doc/netlist.rst); `make size` copies
them to designs/KIT/ota.spice and benches/KIT/ and holds the chosen point against the schematic at
every corner with `signoff sim`, in doc/size_KIT.md. `make bench-size` prints the search's
milliseconds a candidate on one thread for each kit, from tests/cases/size/bench_KIT.toml, as a
benchmark (doc/optimiser.rst, Speed). `make input-range KIT=...` sweeps the input
common mode at every corner (doc/input_range_KIT.md), and `make mc-full KIT=...` runs 300
mismatch samples at tt, ss_hot and ff_cold (doc/mc_KIT.md); both run outside CI.
`make crossings KIT=...` runs the ac, loop and range benches of the last signoff run again at
slow and cold and at fast and hot, at the full and 90 % supply, on the extracted netlist of that
run and on the schematic (doc/crossings_KIT.md), outside CI.
`make report KIT=...` (run by `make signoff`) writes each spec row's worst figure of the last
signoff run into doc/signoff_KIT.md, and CI prints the same table after each signoff run.
After each signoff run CI also holds the stretch rows that a committed sizing met
(signoff/held_rows_KIT.toml) with checks/held_rows.py, since signoff reports a stretch row and
does not fail on it. `make rows-ota KIT=sg13g2` composes the amplifier from the last signoff run's extracted rows,
simulates it at every corner, and holds the model with its wiring to it and to the extracted top
cell (doc/rows_ota_sg13g2.md); CI runs it at ff_cold and ss_hot with its check.

`make layout KIT=...` draws the six rows of one kit and its top cell `ota` into
build/gds/KIT/ (one cell per file, the rows merged into arrays.gds, and ota.gds with the rows
that it places) and their LEF into build/lef/KIT/, from the kit's drawing rules in
kits/KIT/rules.toml. The top cell follows designs/KIT/floorplan.toml (doc/arrays.rst,
Top cell). `make check-rings KIT=...` runs the own guard-ring check, with a metal path from each
ring to its rail's label in the top cell, `make lvs-klayout KIT=...` runs the kit's KLayout
LVS deck on every cell, `make lef-read KIT=...` reads every LEF with OpenROAD beside the kit's
technology LEF, `make check-rules KIT=sg13g2` runs the own LU.b and wide-metal checks on every
row and the top cell (doc/arrays.rst, Own rule checks), and `make row-variants KIT=...` draws the rows at the other finger counts of
tests/cases/rows/KIT/ and runs signoff's drc and lvs on each, and on SG13G2 the kit's LVS deck and the top cell too. `make extraction KIT=...` sets every spec row's worst
figure on the schematic beside the extracted one of the last signoff run, with the wiring
capacitance of xa, xb, da, db, inp and inn (doc/extraction_KIT.md), and `make picture
KIT=...` draws doc/ota_KIT.png from the GDS. CI (.ci/run) runs the tests, the optimiser and
netlister on both kits, the layouts and views of both kits with their checks, a whole signoff
run on each kit followed by the checks of figures.csv and the datasheet against it, the model's
check against the composed amplifier after the SG13G2 run, and the row variants of both kits. The tables are built before `make test`.

The project needs these tools on PATH: Rust (cargo), make, patch, ngspice, Magic, Netgen, KLayout
with its Python module ($PYTHON_EXE), the process kits under $PDK_ROOT, and `signoff`, the
sign-off command of this machine. signoff's last line is its verdict, and only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in
signoff/pending, the list of open items, which CI prints.

## Using the amplifier

Each kit's amplifier is the subcircuit `ota` with the pins vdd, vss, inp, inn, out and ibias, in
that order, biased by 10 uA into ibias. Its transistor-level netlist is designs/KIT/ota.spice,
which places the six row subcircuits of designs/KIT/*_row.spice; a SPICE deck includes all seven
files, the kit's model library at a corner (as benches/KIT/ac.spice is run) and places it:

    .include designs/sg13g2/ota.spice
    .include designs/sg13g2/p2_row.spice
    ...                                   (the other five rows)
    xamp vdd vss inp inn out ibias ota

On SG13G2 ngspice needs the kit's .spiceinit (the PSP model as OSDI) in the run folder.
`make views KIT=...` writes the hand-over views into views/KIT/ from designs/KIT/figures.csv
(the figures of one signoff run, copied by `make figures KIT=...`) and the top cell's LEF:

| file | opened by | what it is |
|---|---|---|
| ota.sym | xschem | symbol with the six pins; it includes designs/KIT/ota.spice and the rows from TEMVC_ROOT, or from two folders above itself |
| ota_tb.sch, xschemrc | xschem, then ngspice | the ac bench drawn around the symbol: `xschem -n -q -x -s -o DIR --rcfile views/KIT/xschemrc views/KIT/ota_tb.sch` writes DIR/ota_tb.spice, whose gain and GBW equal the ac bench's at tt in ngspice |
| ota.va | OpenVAF, then ngspice | the macro-model, compiled by `openvaf ota.va` and loaded with `pre_osdi ota.osdi` |
| ota.lef | OpenROAD | the top cell's abstract, as the tiler writes it |

The macro-model takes its parameters from the figures at tt: DC gain, the dominant pole and a
second pole that give the run's GBW and phase margin at 5 pF, an input offset parameter (0 by
default, with the run's offset sigma beside it), soft output limits at the run's output range,
source and sink current limits fitted to the 100 mV step's rise and fall times, and the supply
current. It does not model noise, distortion, supply or common-mode rejection, the input
common-mode range, the fall of phase margin with a load lighter than 5 pF or, on SG13G2, with a
source resistance at inp (its one second pole is placed for 5 pF and an ideal source), or any
change with corner, temperature or supply, and a step much larger than 100 mV rises slower than
on the transistor level (doc/datasheet_KIT.md gives the figures). The datasheet is written by
`make datasheet KIT=...`.

## Verification tools by kit

| kit | DRC | LVS | extraction |
|---|---|---|---|
| SG13G2 | the kit's KLayout decks (main and extra rules), run by signoff | Magic and netgen, run by signoff; the kit's KLayout deck (libs.tech/klayout/tech/lvs/run_lvs.py), run by `make lvs-klayout` | Magic, run by signoff |
| SKY130 | the kit's KLayout deck and Magic's full rules, run by signoff | Magic and netgen, run by signoff; the kit's KLayout deck (libs.tech/klayout/lvs/run_lvs.py), run by `make lvs-klayout` | Magic, run by signoff |

The specification names the kit's KLayout deck for LVS on SG13G2, which signoff does not run, so
that item stands in signoff/pending as a 'tool:' row (temvc:lvs_klayout) and `make lvs-klayout`
runs the deck on every SG13G2 cell, twice: as the deck runs by default, which compares each
device's total W and L, and finger by finger, with its device combining off and the CDL's ng
written out as one line a finger, so that a finger count changed at the same total width fails.
signoff's netgen LVS compares total W only (temvc:checks:lvs_fingers), so `make lvs-klayout
KIT=sky130` runs SKY130's own KLayout deck the same two ways on the SKY130 rows. The decks read
the CDL views in designs/KIT/ (device lines as M lines); SG13G2's deck purges a device whose
terminals all lie on one net from the layout, so its CDLs leave such dummies out, and SKY130's
keeps it, so its CDLs list them. Each top cell's CDL places the rows' CDLs.

## What is built

| part | state |
|---|---|
| tiler | the six rows of both kits (p2_row, p3_row, p1p0_row, vc_row, n2_row, n3_row) by one walk, with guard rings, tracks, the off rail's track and LEF, from each kit's stack and rules in kits/KIT/rules.toml, and each kit's top cell from its floorplan (doc/arrays.rst) |
| own checks | guard ring with the ring-to-rail path in the top cell (checks/guard_ring.py), SG13G2's LU.b (checks/latchup.py) and wide-metal spaces (checks/wide_metal.py), the kit's LVS deck on SG13G2 by device and by finger (checks/lvs_klayout.py), OpenROAD's read of every LEF (checks/lef_read.py) |
| gm/ID tables | both kits, every device and corner, with Pelgrom coefficients and charts (doc/tables.rst) |
| equation model | operating point, eqs. 1 to 6, the loaded VC gain and every binding row, held against ngspice (doc/model.rst) |
| optimiser | NSGA-II over the model with the estimated wiring of each candidate's drawn rows and top cell (SKY130: a fixed allowance), every binding row held at every corner, vcm +-50 mV and +-3.7 sigma of mirror error, the SG13G2 output range at fast and 125 C and its gain at tt and 0.9 V, every count decoded to drawable rows; sizings of both kits (doc/optimiser.rst) |
| wiring estimate | each net's capacitance from the tiler's and router's shapes with Magic's extraction rules of the kit, held against the extracted rows and top cell in CI (doc/arrays.rst, doc/rows_ota_sg13g2.md) |
| netlister and benches | subcircuit and every bench (ac, loop, offset, range, cmrr, psrr, noise, step, thd) on both kits; every row measured on the schematic; input common-mode sweep and mc-full outside CI (doc/netlist.rst, doc/size_KIT.md, doc/input_range_KIT.md, doc/mc_KIT.md) |
| signoff report | each spec row's worst figure, where it was taken and its state (`temvc report`, doc/signoff_KIT.md) |
| SG13G2 top cell | the six rows on one axis, Metal3 columns, pins and LEF, judged by signoff after extraction: SIGNOFF PASS (doc/extraction_sg13g2.md) |
| views | xschem symbol and testbench, Verilog-A macro-model, LEF and datasheet of each kit from designs/KIT/figures.csv, held to each signoff run in CI (Using the amplifier) |
| SKY130 top cell | the same floorplan reader and router from designs/sky130/floorplan.toml, judged by signoff after C extraction: SIGNOFF PASS (doc/extraction_sky130.md; RC extraction is a 'tool:' row in signoff/pending) |

designs/KIT/sizing.toml is written by `make size`; each kit's signoff [[rebuilt]] holds it to the
sizing that CI rebuilds. The rows follow the walk described in doc/arrays.rst; doc/plan.rst lists
what changed in the plan, and doc/design_review.rst the review findings and their state.

## SG13G2 layout

From `signoff run signoff/ota_sg13g2.toml` on 2026-12-26 (build/signoff/ota_sg13g2/report.json),
verdict SIGNOFF PASS: lock, drc, lvs, pex, lef, spec (every binding and own row after
extraction, at every corner and on every mismatch sample), rebuilt and faults (all five caught). Fingers are
counted a side (P3a has 26, and P3b as many); each row has two end dummies.

| cell | devices | unit finger (um) | size (um) | area (um2) | wiring (fF) |
|---|---|---|---|---|---|
| p2_row | P2 22, PB 4 | 4.0 / 3.865 | 121.64 x 11.21 | 1363.6 | 102.4 |
| p3_row | P3a, P3b 26 | 10.0 / 0.195 | 33.83 x 18.41 | 622.81 | 104.1 |
| p1p0_row | P1a, P1b 6, P0a, P0b 16 (k = 2.67) | 1.83 / 0.36 | 36.82 x 12.64 | 465.40 | 51.95 |
| vc_row | N0a, N0b 4, N1a, N1b 10 | 8.0 / 0.5 | 28.76 x 19.59 | 563.41 | 63.54 |
| n2_row | N2a, N2b 20, NB 4, NP 4 | 4.0 / 3.865 | 214.61 x 13.19 | 2830.7 | 204.6 |
| n3_row | N3a, N3b 8 | 1.435 / 1.28 | 32.24 x 8.235 | 265.50 | 18.00 |
| ota | the six rows | | 214.61 x 87.735 | 18829 | 620.0 |

## SKY130 layout

From `signoff run signoff/ota_sky130.toml` on 2026-12-26 (build/signoff/ota_sky130/report.json),
verdict SIGNOFF PASS: lock, drc (the kit's KLayout deck and Magic's full rules), lvs, pex, lef,
spec (every binding and own row after extraction, at every corner and on every mismatch sample),
rebuilt and faults (all five caught). The rows are extracted with resistance; the top cell, which
the spec check simulates, with capacitance only (signoff/pending, temvc:extraction:sky130_rc).

| cell | devices | unit finger (um) | size (um) | area (um2) | wiring (fF) |
|---|---|---|---|---|---|
| p2_row | P2 26, PB 4 | 5.765 / 3.94 | 137.73 x 12.995 | 1789.8 | 333.9 |
| p3_row | P3a, P3b 28 | 9.97 / 0.35 | 39.23 x 18.385 | 721.24 | 225.4 |
| p1p0_row | P1a, P1b 4, P0a, P0b 12 (k = 3) | 3.025 / 0.335 | 23.60 x 13.875 | 327.45 | 91.61 |
| vc_row | N0a, N0b 10, N1a, N1b 6 | 7.94 / 0.465 | 27.91 x 19.79 | 552.34 | 80.63 |
| n2_row | N2a, N2b 20, NB 4, NP 4 | 5.765 / 3.94 | 213.58 x 15.285 | 3264.6 | 194.0 |
| n3_row | N3a, N3b 4 | 3.67 / 0.64 | 11.78 x 10.73 | 126.40 | 10.14 |
| ota | the six rows | | 213.58 x 94.49 | 20181 | 1009.4 |

## Layout of the repository

    src/            the temvc binary
    kits/KIT/       devices.toml (devices, ngspice set-up, table grid and column formulas) and rules.toml (drawing rules with their rule names)
    tables/         ngspice deck templates of the table sweep and the mismatch run
    benches/        templates/ of the benches, KIT/ (written by make size), thd.py (the THD of the thd bench)
    designs/KIT/    search.toml, floorplan.toml, sizing.toml and ota.spice and ota.cdl (written by make size), figures.csv (written by make figures), and the row schematics (SPICE and CDL) typed out by designs/rows_spice.py
    views/KIT/      hand-over views (written by make views): ota.sym, ota_tb.sch and xschemrc, ota.va, ota.lef
    signoff/        configurations, the locked limits copies, pending
    checks/         own layout checks (KLayout Python)
    scripts/        flow helpers (merge_gds.py, row_variants.sh, confirm_size.py, input_range.py, mc_full.py, extraction.py, layout_picture.py, figures.py, views_xschem.py, views_va.py, datasheet.py)
    tests/          cases/ (inputs written here, with the model's sizings and decks in cases/model/), faults/ (deliberate test bugs), checks/ (own-check tests)
    doc/            design notes, the design review, the datasheets (written by `make datasheet`) and the gm/ID charts (written by `make charts`)
