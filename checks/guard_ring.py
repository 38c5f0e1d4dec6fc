import argparse
import sys
import tomllib
from pathlib import Path

import klayout.db as db

NEEDED_ROLES = ("activ", "gatpoly", "cont", "metal1", "psd", "nwell")
LABEL_ROLES = ("metal1_pin", "metal1_text")
TAP_KINDS = ("p", "n")

# Closing distances (um) tried on an open ring to point at its gap
GAP_PROBES = (0.05, 0.25, 1.0)


class InputError(Exception):
    pass


# input files

def read_toml(path, what):
    if not path.is_file():
        raise InputError(f"{what} file {path} not found")
    try:
        with path.open("rb") as stream:
            return tomllib.load(stream)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise InputError(f"{what} file {path} is not valid TOML: {error}")


def is_layer_pair(value):
    return (
        isinstance(value, list)
        and len(value) == 2
        and all(isinstance(number, int) and not isinstance(number, bool) and number >= 0 for number in value)
    )


def read_layers(path):
    table = read_toml(path, "layers").get("layers")
    if not isinstance(table, dict):
        raise InputError(f"layers file {path} has no [layers] table")

    missing = [role for role in NEEDED_ROLES if role not in table]
    if missing:
        raise InputError(f"layers file {path} lacks roles: {', '.join(missing)}")
    if not any(role in table for role in LABEL_ROLES):
        raise InputError(f"layers file {path} lacks a label role ({' or '.join(LABEL_ROLES)})")

    # Roles we do not use are ignored, whatever they hold
    layers = {}
    for role in NEEDED_ROLES + LABEL_ROLES + ("nsd",):
        if role not in table:
            continue
        if not is_layer_pair(table[role]):
            raise InputError(f"layers file {path}: role {role} must be [layer, datatype], not {table[role]!r}")
        layers[role] = tuple(table[role])
    return layers


def read_rings(path):
    arrays = read_toml(path, "rings").get("array")
    if not isinstance(arrays, list) or not arrays:
        raise InputError(f"rings file {path} lists no [[array]]")

    for number, entry in enumerate(arrays, start=1):
        where = f"rings file {path}, array {number}"
        if not isinstance(entry, dict):
            raise InputError(f"{where} is not a table")
        for key in ("cell", "tap", "rail"):
            if not isinstance(entry.get(key), str) or not entry[key]:
                raise InputError(f"{where} needs a non-empty string '{key}'")
        if entry["tap"] not in TAP_KINDS:
            raise InputError(f"{where}: tap must be \"p\" or \"n\", not {entry['tap']!r}")
    return arrays


def read_gds(path):
    if not path.is_file():
        raise InputError(f"GDS file {path} not found")

    # Insist on a GDS HEADER record first, because KLayout also reads text formats such as CIF and DXF
    with path.open("rb") as stream:
        start = stream.read(4)
    if len(start) < 4 or start[2:4] != b"\x00\x02":
        raise InputError(f"{path} is not a GDS stream (no HEADER record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"cannot read GDS {path}: {error}")
    return layout


# geometry

def to_um(box, dbu):
    box = box.to_dtype(dbu)
    return f"({box.left:.3f}, {box.bottom:.3f})-({box.right:.3f}, {box.top:.3f}) um"


def flat_region(layout, cell, layers, role):
    region = db.Region()
    if role in layers:
        index = layout.find_layer(*layers[role])
        if index is not None:
            region = db.Region(cell.begin_shapes_rec(index))
    return region


def flat_texts(layout, cell, layers):
    texts = db.Texts()
    for role in LABEL_ROLES:
        if role in layers:
            index = layout.find_layer(*layers[role])
            if index is not None:
                texts += db.Texts(cell.begin_shapes_rec(index))
    return texts


def tap_region(layout, cell, layers, tap):
    def layer(role):
        return flat_region(layout, cell, layers, role)

    if tap == "p":
        region = (layer("activ") & layer("psd")) - layer("nwell")
    else:
        region = (layer("activ") & layer("nwell")) - layer("psd")
        if "nsd" in layers:
            region &= layer("nsd")

    # Diffusion under poly is channel, not tap
    return region - layer("gatpoly")


def enclosing_ring(tap, gates):
    for polygon in tap.each_merged():
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if (gates - inside).is_empty():
                return polygon
    return None


def find_gaps(tap, gates, dbu):
    for probe in GAP_PROBES:
        distance = round(probe / dbu)
        closed = tap.sized(distance).sized(-distance)
        polygon = enclosing_ring(closed, gates)
        if polygon is not None:
            return list((db.Region(polygon) - tap).each_merged())
    return []


# one array

def check_array(layout, layers, entry):
    name, tap_kind, rail = entry["cell"], entry["tap"], entry["rail"]
    dbu = layout.dbu
    cell = layout.cell(name)
    if cell is None:
        return False, f"cell '{name}' not in the GDS"

    def layer(role):
        return flat_region(layout, cell, layers, role)

    gates = layer("gatpoly") & layer("activ")
    if gates.is_empty():
        return False, "no gates (gatpoly over activ) in the cell"
    gate_count = gates.merged().count()

    # closed ring around every gate
    tap = tap_region(layout, cell, layers, tap_kind)
    if tap.is_empty():
        return False, f"no ring, the cell has no {tap_kind}-tap diffusion"

    ring_polygon = enclosing_ring(tap, gates)
    if ring_polygon is None:
        gaps = find_gaps(tap, gates, dbu)
        if gaps:
            places = ", ".join(to_um(gap.bbox(), dbu) for gap in gaps[:3])
            more = f" and {len(gaps) - 3} more" if len(gaps) > 3 else ""
            return False, f"{tap_kind}-tap ring is open, gap at {places}{more}"
        return False, f"no closed {tap_kind}-tap ring around the gates at {to_um(gates.bbox(), dbu)}"
    ring = db.Region(ring_polygon)
    ring_place = to_um(ring.bbox(), dbu)

    # contacts and metal1
    contacts = layer("cont").overlapping(ring)
    if contacts.is_empty():
        return False, f"{tap_kind}-tap ring at {ring_place} has no contacts"

    metal = layer("metal1")
    bare = list((contacts - metal).each_merged())
    if bare:
        return False, (
            f"{tap_kind}-tap ring at {ring_place} has {len(bare)} contacts without metal1, "
            f"one at {to_um(bare[0].bbox(), dbu)}"
        )
    ring_metal = metal.interacting(contacts)

    # rail label
    texts = flat_texts(layout, cell, layers)
    names = sorted({text.string for text in texts.interacting(ring_metal).each()})
    others = [text for text in names if text != rail]
    if others and rail in names:
        return False, f"ring metal1 carries '{rail}' and other nets too: {', '.join(others)}"
    if others:
        return False, f"ring metal1 is labelled '{', '.join(others)}', expected '{rail}'"
    if rail not in names:
        elsewhere = [text for text in texts.each() if text.string == rail]
        hint = ""
        if elsewhere:
            point = elsewhere[0].position().to_dtype(dbu)
            hint = f", a '{rail}' label sits off it at ({point.x:.3f}, {point.y:.3f}) um"
        return False, f"no '{rail}' label on the ring metal1 (ring at {ring_place}){hint}"

    return True, (
        f"{tap_kind}-tap ring at {ring_place} around {gate_count} gates, "
        f"{contacts.merged().count()} contacts, labelled {rail}"
    )


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Guard-ring check for the device arrays of a merged GDS.",
        epilog="Exit status: 0 every array passes, 1 an array fails, 2 the check could not run.",
    )
    parser.add_argument("--gds", required=True, type=Path, help="merged GDS with the array cells")
    parser.add_argument("--layers", required=True, type=Path, help="layers.toml written beside the GDS")
    parser.add_argument("--rings", required=True, type=Path, help="rings.toml listing the arrays")
    arguments = parser.parse_args(argv)

    try:
        layers = read_layers(arguments.layers)
        arrays = read_rings(arguments.rings)
        layout = read_gds(arguments.gds)
    except InputError as error:
        print(f"guard_ring: FAIL, cannot run: {error}", file=sys.stderr)
        return 2

    failed = 0
    for entry in arrays:
        passed, message = check_array(layout, layers, entry)
        print(f"{entry['cell']}: {'pass' if passed else 'FAIL'}, {message}")
        failed += not passed

    total = f"{len(arrays)} array" + ("s" if len(arrays) != 1 else "")
    if failed:
        print(f"guard_ring: FAIL, {failed} of {total}")
        return 1
    print(f"guard_ring: pass, {total}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        # Any unexpected error still ends as a failure with exit 2
        print(f"guard_ring: FAIL, internal error: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(2)
