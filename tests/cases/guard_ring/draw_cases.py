import sys
import tomllib
from pathlib import Path

import klayout.db as db

with Path(__file__).with_name("layers.toml").open("rb") as stream:
    LAYERS = tomllib.load(stream)["layers"]

# SG13G2 drawing numbers in nm (1 nm database unit, 5 nm grid)
GRID = 5
CONTACT = 160  # Cnt.a
CONTACT_SPACE = 180  # Cnt.b
CONTACT_ENCLOSURE = 70  # Cnt.c
CONTACT_GATE_SPACE = 110  # Cnt.f
GATE_ENDCAP = 180  # Gat.c
METAL_ENDCAP = 50  # M1.c1
PSD_DEVICE_ENCLOSURE = 180  # pSD.c
PSD_TAP_ENCLOSURE = 30  # pSD.c1
NWELL_TAP_ENCLOSURE = 240  # NW.e
TAP_WIDTH = 300
TAP_SPACE = 500

# two-finger device, W = 1 um and L = 0.5 um
WIDTH = 1000
LENGTH = 500
END_DIFFUSION = CONTACT_ENCLOSURE + CONTACT + CONTACT_GATE_SPACE
MIDDLE_DIFFUSION = 2 * CONTACT_GATE_SPACE + CONTACT
DEVICE = db.Box(0, 0, 2 * END_DIFFUSION + MIDDLE_DIFFUSION + 2 * LENGTH, WIDTH)


def shapes(layout, cell, role):
    return cell.shapes(layout.layer(*LAYERS[role]))


def contact_row(box, margin):
    # Contacts run along the long side of the box, centred and snapped to the grid
    along_x = box.width() >= box.height()
    start, stop = (box.left, box.right) if along_x else (box.bottom, box.top)
    middle = (box.bottom + box.top) // 2 if along_x else (box.left + box.right) // 2
    pitch = CONTACT + CONTACT_SPACE
    count = (stop - start - 2 * margin + CONTACT_SPACE) // pitch
    used = count * pitch - CONTACT_SPACE
    first = start + (stop - start - used) // 2 // GRID * GRID
    across = (middle - CONTACT // 2) // GRID * GRID

    boxes = []
    for number in range(count):
        position = first + number * pitch
        if along_x:
            boxes.append(db.Box(position, across, position + CONTACT, across + CONTACT))
        else:
            boxes.append(db.Box(across, position, across + CONTACT, position + CONTACT))
    return boxes


def draw_device(layout, name, pmos):
    cell = layout.create_cell(name)
    shapes(layout, cell, "activ").insert(DEVICE)

    # gates
    for left in (END_DIFFUSION, END_DIFFUSION + LENGTH + MIDDLE_DIFFUSION):
        gate = db.Box(left, DEVICE.bottom - GATE_ENDCAP, left + LENGTH, DEVICE.top + GATE_ENDCAP)
        shapes(layout, cell, "gatpoly").insert(gate)

    # source and drain contacts with their metal1
    columns = (
        CONTACT_ENCLOSURE,
        END_DIFFUSION + LENGTH + CONTACT_GATE_SPACE,
        DEVICE.right - CONTACT_ENCLOSURE - CONTACT,
    )
    for left in columns:
        column = db.Box(left, DEVICE.bottom, left + CONTACT, DEVICE.top)
        contacts = contact_row(column, CONTACT_ENCLOSURE)
        for contact in contacts:
            shapes(layout, cell, "cont").insert(contact)
        strip = db.Box(left, contacts[0].bottom - METAL_ENDCAP, left + CONTACT, contacts[-1].top + METAL_ENDCAP)
        shapes(layout, cell, "metal1").insert(strip)

    if pmos:
        shapes(layout, cell, "psd").insert(DEVICE.enlarged(PSD_DEVICE_ENCLOSURE, PSD_DEVICE_ENCLOSURE))
    return cell


def ring_sides(gap):
    inner = DEVICE.enlarged(TAP_SPACE, TAP_SPACE)
    outer = inner.enlarged(TAP_WIDTH, TAP_WIDTH)
    sides = [
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, inner.bottom, inner.left, inner.top),
    ]
    right = db.Box(inner.right, inner.bottom, outer.right, inner.top)
    if gap:
        # One grid of open diffusion halfway up the right side
        middle = right.center().y // GRID * GRID
        sides.append(db.Box(right.left, right.bottom, right.right, middle))
        sides.append(db.Box(right.left, middle + GRID, right.right, right.top))
    else:
        sides.append(right)
    return outer, sides


def draw_row(layout, name, device, tap, label=None, label_role="metal1_text",
             ring=True, gap=False, contacts=True, metal=True):
    cell = layout.create_cell(name)
    if device is not None:
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    if not ring:
        return cell

    outer, sides = ring_sides(gap)
    for number, side in enumerate(sides):
        shapes(layout, cell, "activ").insert(side)
        if tap == "p":
            shapes(layout, cell, "psd").insert(side.enlarged(PSD_TAP_ENCLOSURE, PSD_TAP_ENCLOSURE))
        if metal:
            shapes(layout, cell, "metal1").insert(side)
        if contacts:
            # Side contacts keep Cnt.b clear of the ones in the top and bottom bars
            margin = CONTACT_ENCLOSURE if number < 2 else CONTACT_SPACE
            for contact in contact_row(side, margin):
                shapes(layout, cell, "cont").insert(contact)

    if tap == "n":
        shapes(layout, cell, "nwell").insert(outer.enlarged(NWELL_TAP_ENCLOSURE, NWELL_TAP_ENCLOSURE))

    if label is not None:
        bottom = sides[0]
        if label_role == "metal1_pin":
            shapes(layout, cell, "metal1_pin").insert(bottom)
        shapes(layout, cell, label_role).insert(db.Text(label, db.Trans(bottom.center().to_v())))
    return cell


def draw_case(folder, name, rows):
    layout = db.Layout()
    layout.dbu = 0.001
    devices = {}
    for row, kind, options in rows:
        device = None
        if kind is not None:
            if kind not in devices:
                devices[kind] = draw_device(layout, f"{kind}_2f", kind == "pmos")
            device = devices[kind]
        tap = "n" if kind == "pmos" else "p"
        draw_row(layout, row, device, tap, **options)
    layout.write(str(folder / f"{name}.gds"))


CASES = {
    "ring_ok": [("vc_row", "nmos", {"label": "vss"})],
    "ring_gap": [("vc_row", "nmos", {"label": "vss", "gap": True})],
    "no_ring": [("vc_row", "nmos", {"ring": False})],
    "no_contacts": [("vc_row", "nmos", {"label": "vss", "contacts": False})],
    "no_metal": [("vc_row", "nmos", {"label": "vss", "metal": False})],
    "wrong_label": [("vc_row", "nmos", {"label": "vdd"})],
    "no_gates": [("vc_row", None, {"label": "vss"})],
    "ntap_ok": [("p3_row", "pmos", {"label": "t", "label_role": "metal1_pin"})],
    "two_arrays": [
        ("vc_row", "nmos", {"label": "vss"}),
        ("p3_row", "pmos", {}),
    ],
    "two_arrays_reversed": [
        ("vc_row", "nmos", {"label": "vss", "gap": True}),
        ("p3_row", "pmos", {"label": "t", "label_role": "metal1_pin"}),
    ],
}


def main():
    if len(sys.argv) != 2:
        print("usage: draw_cases.py FOLDER", file=sys.stderr)
        return 2
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name, rows in CASES.items():
        draw_case(folder, name, rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
