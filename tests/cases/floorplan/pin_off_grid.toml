# Test case: pins 1.0025 um long, off the 5 nm grid.
# Top cell of the SG13G2 amplifier. Rows from top to bottom, each centred on the axis; gap_um is
# the space from a row's box to the box of the row under it, at least the rule named.

[[row]]
cell = "p2_row"
gap_um = 1.80
rule = "NW.b1"    # well on vdd over the P3 well on t

[[row]]
cell = "p3_row"
gap_um = 1.80
rule = "NW.b1"    # P3 well on t over the P1/P0 well on vdd

[[row]]
cell = "p1p0_row"
gap_um = 0.24
rule = "NW.f"     # well over the input row's substrate ring

[[row]]
cell = "vc_row"
gap_um = 0.31
rule = "pSD.b"    # two substrate rings

[[row]]
cell = "n2_row"
gap_um = 0.31
rule = "pSD.b"

[[row]]
cell = "n3_row"

# Metal3 columns, one a net, from the axis outward; the left net of each pair is the a side.
# The supplies are doubled, one column on each side.
[columns]
width_um = 0.30
supply_width_um = 0.90
pin_length_um = 1.0025
axis = "t"
pairs = [["xa", "xb"], ["da", "db"], ["inp", "inn"], ["ob", "out"], ["pbias", "ibias"], ["vss", "vss"], ["vdd", "vdd"]]
supplies = ["vdd", "vss"]

[pins]
top = ["vdd"]
bottom = ["vss", "inp", "inn", "out", "ibias"]
