import sys
import tomllib
from pathlib import Path

import klayout.db as db

with Path(__file__).with_name("layers.toml").open("rb") as stream:
    LAYERS = tomllib.load(stream)["layers"]

# Row cell in nm: one nMOS gate in a p-tap ring, a rail track and an xa track on Metal2
RING_OUTER = db.Box(0, 0, 4000, 5000)
RING_WIDTH = 300
DEVICE = db.Box(1000, 2000, 3000, 3000)
GATE = db.Box(1750, 1800, 2250, 3200)
CONTACT = 160
VIA = 190
PSD_TAP_ENCLOSURE = 30
RAIL_TRACK = db.Box(0, 1000, 4000, 1300)
XA_TRACK = db.Box(0, 3500, 4000, 3800)

# Top-cell Metal3 columns, in row coordinates before the placement moves them
COLUMN_WIDTH = 400
RAIL_COLUMN = 1200
XA_COLUMN = 3200
COLUMN_BOTTOM = -1000
COLUMN_TOP = 7000
LABEL_Y = 6800


def shapes(layout, cell, role):
    return cell.shapes(layout.layer(*LAYERS[role]))


def square(x, y, size):
    return db.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def ring_sides():
    outer = RING_OUTER
    inner = outer.enlarged(-RING_WIDTH, -RING_WIDTH)
    return [
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, inner.bottom, inner.left, inner.top),
        db.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]


def draw_row(layout, name):
    cell = layout.create_cell(name)
    shapes(layout, cell, "activ").insert(DEVICE)
    shapes(layout, cell, "gatpoly").insert(GATE)

    # ring with a contact every 700 nm
    for side in ring_sides():
        shapes(layout, cell, "activ").insert(side)
        shapes(layout, cell, "psd").insert(side.enlarged(PSD_TAP_ENCLOSURE, PSD_TAP_ENCLOSURE))
        shapes(layout, cell, "metal1").insert(side)
        center = side.center()
        if side.width() > side.height():
            points = [(x, center.y) for x in range(side.left + 350, side.right - 200, 700)]
        else:
            points = [(center.x, y) for y in range(side.bottom + 350, side.top - 200, 700)]
        for x, y in points:
            shapes(layout, cell, "cont").insert(square(x, y, CONTACT))
    shapes(layout, cell, "metal1_text").insert(db.Text("vss", db.Trans(db.Vector(2000, 150))))

    # rail track tied to the ring by Via1 at both ends, xa track crossing it untied
    shapes(layout, cell, "metal2").insert(RAIL_TRACK)
    for x in (RING_WIDTH // 2, RING_OUTER.right - RING_WIDTH // 2):
        shapes(layout, cell, "via1").insert(square(x, RAIL_TRACK.center().y, VIA))
    shapes(layout, cell, "metal2").insert(XA_TRACK)
    shapes(layout, cell, "metal2_text").insert(db.Text("xa", db.Trans(db.Vector(500, XA_TRACK.center().y))))
    return cell


def draw_column(layout, top, place, x, label, label_x=None, pin=False):
    shapes(layout, top, "metal3").insert(
        db.Box(x - COLUMN_WIDTH // 2, COLUMN_BOTTOM, x + COLUMN_WIDTH // 2, COLUMN_TOP).transformed(place)
    )
    if label is None:
        return
    at = place * db.Trans(db.Vector(x if label_x is None else label_x, LABEL_Y))
    if pin:
        shapes(layout, top, "metal3_pin").insert(square(x, LABEL_Y, COLUMN_WIDTH).transformed(place))
        shapes(layout, top, "metal3_pin").insert(db.Text(label, at))
    shapes(layout, top, "metal3_text").insert(db.Text(label, at))


def draw_via2(layout, top, place, x, y):
    shapes(layout, top, "via2").insert(square(x, y, VIA).transformed(place))


def draw_placement(layout, top, row, place, rail_via=0, rail_label="vss", label_x=None, short=False):
    top.insert(db.CellInstArray(row.cell_index(), place))

    # rail column, its Via2 moved down by rail_via nm from the track centre (None leaves it out)
    draw_column(layout, top, place, RAIL_COLUMN, rail_label, label_x, pin=True)
    if rail_via is not None:
        draw_via2(layout, top, place, RAIL_COLUMN, RAIL_TRACK.center().y - rail_via)
    if short:
        draw_via2(layout, top, place, RAIL_COLUMN, XA_TRACK.center().y)

    draw_column(layout, top, place, XA_COLUMN, "xa")
    draw_via2(layout, top, place, XA_COLUMN, XA_TRACK.center().y)


def draw_case(folder, name, placements, rows=("vc_row",)):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = {row: draw_row(layout, row) for row in rows}
    top = layout.create_cell("ota")
    for row, place, options in placements:
        draw_placement(layout, top, cells[row], place, **options)
    layout.write(str(folder / f"{name}.gds"))


HERE = db.Trans(db.Vector(20000, 10000))
THERE = db.Trans(db.Vector(30000, 10000))
TURNED = db.Trans(db.Trans.R180, db.Vector(20000, 10000))

# Via2 is 190 nm square on a 300 nm track, so a shift of 245 nm leaves 5 nm of overlap and 250 nm none
JUST_ON = (VIA + RAIL_TRACK.height()) // 2 - 5
JUST_OFF = (VIA + RAIL_TRACK.height()) // 2

CASES = {
    "top_ok": [("vc_row", HERE, {})],
    "top_turned": [("vc_row", TURNED, {})],
    "top_via2_just_on": [("vc_row", HERE, {"rail_via": JUST_ON})],
    "top_via2_just_off": [("vc_row", HERE, {"rail_via": JUST_OFF})],
    "top_no_via2": [("vc_row", HERE, {"rail_via": None})],
    "top_other_label": [("vc_row", HERE, {"rail_label": "inp"})],
    "top_short": [("vc_row", HERE, {"short": True})],
    "top_row_label_only": [("vc_row", HERE, {"rail_label": None})],
    "top_label_off": [("vc_row", HERE, {"label_x": RAIL_COLUMN + COLUMN_WIDTH})],
    "top_no_rows": [],
}

TWO_ROW_CASES = {
    "top_two_rows": [
        ("vc_row", HERE, {}),
        ("n3_row", THERE, {"rail_via": None}),
    ],
    "top_two_rows_reversed": [
        ("vc_row", HERE, {"rail_via": None}),
        ("n3_row", THERE, {}),
    ],
    "top_one_of_two_rows": [("vc_row", HERE, {})],
}


def main():
    if len(sys.argv) != 2:
        print("usage: draw_top.py FOLDER", file=sys.stderr)
        return 2
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name, placements in CASES.items():
        draw_case(folder, name, placements)
    for name, placements in TWO_ROW_CASES.items():
        draw_case(folder, name, placements, rows=("vc_row", "n3_row"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
