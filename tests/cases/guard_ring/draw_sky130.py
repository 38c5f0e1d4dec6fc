import sys
import tomllib
from pathlib import Path

import klayout.db as db

with Path(__file__).with_name("layers_sky130.toml").open("rb") as stream:
    LAYERS = tomllib.load(stream)["layers"]

# SKY130 drawing numbers in nm (1 nm database unit, 5 nm grid)
GRID = 5
LICON = 170  # licon.1
MCON = 170  # ct.1
CUT_PITCH = 360  # licon.2 and ct.2, licons and mcons stacked
LICON_ENCLOSURE = 80
LICON_GATE_SPACE = 55  # licon.11
LI1_SPACE = 170  # li.3
GATE_ENDCAP = 130  # poly.8
IMPLANT_ENCLOSURE = 125  # psd.5, nsd.5
NWELL_ENCLOSURE = 180  # difftap.8, difftap.10
TAP_WIDTH = 330
TAP_SPACE = 500
SIDE_MARGIN = 250

# two-finger device, W = 1 um and L = 0.15 um
WIDTH = 1000
LENGTH = 150
END_DIFFUSION = LICON_ENCLOSURE + LICON + LICON_GATE_SPACE
MIDDLE_DIFFUSION = 2 * LICON_GATE_SPACE + LICON
DEVICE = db.Box(0, 0, 2 * END_DIFFUSION + MIDDLE_DIFFUSION + 2 * LENGTH, WIDTH)

# Rail route of the top cell, in row coordinates
VIA = 150
TRACK = 300
COLUMN_WIDTH = 400


def shapes(layout, cell, role):
    return cell.shapes(layout.layer(*LAYERS[role]))


def cut_row(box, margin, size):
    # Cuts run along the long side of the box, centred and snapped to the grid
    along_x = box.width() >= box.height()
    start, stop = (box.left, box.right) if along_x else (box.bottom, box.top)
    middle = (box.bottom + box.top) // 2 if along_x else (box.left + box.right) // 2
    count = (stop - start - 2 * margin - size) // CUT_PITCH + 1
    used = (count - 1) * CUT_PITCH + size
    first = start + (stop - start - used) // 2 // GRID * GRID
    across = (middle - size // 2) // GRID * GRID

    boxes = []
    for number in range(count):
        position = first + number * CUT_PITCH
        if along_x:
            boxes.append(db.Box(position, across, position + size, across + size))
        else:
            boxes.append(db.Box(across, position, across + size, position + size))
    return boxes


def draw_device(layout, name, pmos):
    cell = layout.create_cell(name)
    shapes(layout, cell, "activ").insert(DEVICE)
    implant = "psd" if pmos else "nsd"
    shapes(layout, cell, implant).insert(DEVICE.enlarged(IMPLANT_ENCLOSURE, IMPLANT_ENCLOSURE))

    # gates
    for left in (END_DIFFUSION, END_DIFFUSION + LENGTH + MIDDLE_DIFFUSION):
        gate = db.Box(left, DEVICE.bottom - GATE_ENDCAP, left + LENGTH, DEVICE.top + GATE_ENDCAP)
        shapes(layout, cell, "gatpoly").insert(gate)

    # source and drain licons with their li1
    columns = (
        LICON_ENCLOSURE,
        END_DIFFUSION + LENGTH + LICON_GATE_SPACE,
        DEVICE.right - LICON_ENCLOSURE - LICON,
    )
    for left in columns:
        column = db.Box(left, DEVICE.bottom, left + LICON, DEVICE.top)
        licons = cut_row(column, LICON_ENCLOSURE, LICON)
        for licon in licons:
            shapes(layout, cell, "cont").insert(licon)
        shapes(layout, cell, "li1").insert(db.Box(left, licons[0].bottom, left + LICON, licons[-1].top))
    return cell


def ring_sides():
    inner = DEVICE.enlarged(TAP_SPACE, TAP_SPACE)
    outer = inner.enlarged(TAP_WIDTH, TAP_WIDTH)
    sides = {
        "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top": db.Box(outer.left, inner.top, outer.right, outer.top),
        "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
    }
    return outer, sides


def draw_ring_side(layout, cell, name, side, options):
    licons = cut_row(side, SIDE_MARGIN if name in ("left", "right") else LICON_ENCLOSURE, LICON)
    if options.get("metal", True):
        shapes(layout, cell, "metal1").insert(side)
    if not options.get("licons", True):
        return

    for licon in licons:
        shapes(layout, cell, "cont").insert(licon)

    # li1 of the right side either ends at its last licon, short by li1_short nm, or stands apart
    li1 = side
    if name == "right" and options.get("li1_short") is not None:
        li1 = db.Box(side.left, side.bottom, side.right, licons[-1].top - options["li1_short"])
    if name == options.get("island"):
        li1 = db.Box(side.left, side.bottom + LI1_SPACE, side.right, side.top - LI1_SPACE)
    if options.get("li1", True):
        shapes(layout, cell, "li1").insert(li1)

    mcons = licons
    if name == options.get("island"):
        count = options.get("island_mcons", 0)
        middle = len(licons) // 2
        mcons = licons[middle:middle + count]
    for mcon in mcons:
        shapes(layout, cell, "mcon").insert(mcon)


def draw_row(layout, name, device, tap, label, **options):
    cell = layout.create_cell(name)
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))

    outer, sides = ring_sides()
    diffusion = "activ" if options.get("on_diff") else "tap"
    implant = "psd" if tap == "p" else "nsd"
    for side_name, side in sides.items():
        shapes(layout, cell, diffusion).insert(side)
        if implant == "psd" or options.get("nsd", True):
            shapes(layout, cell, implant).insert(side.enlarged(IMPLANT_ENCLOSURE, IMPLANT_ENCLOSURE))
        draw_ring_side(layout, cell, side_name, side, options)

    if tap == "n":
        shapes(layout, cell, "nwell").insert(outer.enlarged(NWELL_ENCLOSURE, NWELL_ENCLOSURE))

    # rail label on a pin square of the bottom bar
    bottom = sides["bottom"]
    pin = db.Box(bottom.left, bottom.bottom, bottom.left + TAP_WIDTH, bottom.top)
    shapes(layout, cell, "metal1_pin").insert(pin)
    shapes(layout, cell, "metal1_text").insert(db.Text(label, db.Trans(pin.center().to_v())))
    return cell


def square(x, y, size):
    return db.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def draw_top(layout, row, label, via2=True):
    # Metal2 track on Via1 over the left side, Metal3 column on Via2 at its top end
    top = layout.create_cell("ota")
    place = db.Trans(db.Vector(20000, 10000))
    top.insert(db.CellInstArray(row.cell_index(), place))

    _, sides = ring_sides()
    left = sides["left"]
    x = left.center().x
    track = db.Box(x - TRACK // 2, left.bottom, x + TRACK // 2, left.top + 2000)
    column = db.Box(x - COLUMN_WIDTH // 2, track.top - COLUMN_WIDTH, x + COLUMN_WIDTH // 2, track.top + 2000)
    shapes(layout, top, "via1").insert(square(x, left.center().y, VIA).transformed(place))
    shapes(layout, top, "metal2").insert(track.transformed(place))
    if via2:
        shapes(layout, top, "via2").insert(square(x, track.top - COLUMN_WIDTH // 2, VIA).transformed(place))
    shapes(layout, top, "metal3").insert(column.transformed(place))
    at = place * db.Trans(db.Vector(x, column.top - COLUMN_WIDTH // 2))
    shapes(layout, top, "metal3_text").insert(db.Text(label, at))


def draw_case(folder, name, row, kind, label, top=None, **options):
    layout = db.Layout()
    layout.dbu = 0.001
    pmos = kind == "pmos"
    device = draw_device(layout, f"{kind}_2f", pmos)
    cell = draw_row(layout, row, device, "n" if pmos else "p", label, **options)
    if top is not None:
        draw_top(layout, cell, label, **top)
    layout.write(str(folder / f"{name}.gds"))


# li1 flush with the last licon is allowed (licon.4 asks no enclosure), one grid short leaves it bare
CASES = {
    "sky_ok": ("vc_row", "nmos", "vss", {}),
    "sky_ntap_ok": ("p3_row", "pmos", "t", {}),
    "sky_ntap_no_nsd": ("p3_row", "pmos", "t", {"nsd": False}),
    "sky_tap_on_diff": ("vc_row", "nmos", "vss", {"on_diff": True}),
    "sky_no_licons": ("vc_row", "nmos", "vss", {"licons": False}),
    "sky_no_li1": ("vc_row", "nmos", "vss", {"li1": False}),
    "sky_li1_flush": ("vc_row", "nmos", "vss", {"li1_short": 0}),
    "sky_li1_short": ("vc_row", "nmos", "vss", {"li1_short": GRID}),
    "sky_island_no_mcon": ("vc_row", "nmos", "vss", {"island": "right"}),
    "sky_island_no_mcon_left": ("vc_row", "nmos", "vss", {"island": "left"}),
    "sky_island_one_mcon": ("vc_row", "nmos", "vss", {"island": "right", "island_mcons": 1}),
    "sky_no_metal": ("vc_row", "nmos", "vss", {"metal": False}),
    "sky_top_ok": ("vc_row", "nmos", "vss", {"top": {}}),
    "sky_top_no_via2": ("vc_row", "nmos", "vss", {"top": {"via2": False}}),
}


def main():
    if len(sys.argv) != 2:
        print("usage: draw_sky130.py FOLDER", file=sys.stderr)
        return 2
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name, (row, kind, label, options) in CASES.items():
        draw_case(folder, name, row, kind, label, **options)
    return 0


if __name__ == "__main__":
    sys.exit(main())
