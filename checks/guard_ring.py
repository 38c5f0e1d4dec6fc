import argparse
import sys
import tomllib
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from layout_rules import InputError, read_gds  # noqa: E402

NEEDED_ROLES = ("activ", "gatpoly", "cont", "metal1", "psd", "nwell")
LABEL_ROLES = ("metal1_pin", "metal1_text")
TAP_KINDS = ("p", "n")

# Local interconnect between the contacts and metal1 (li1 and mcon on SKY130)
LOCAL_ROLES = ("li1", "mcon")

# Routing stack of the top cell, via k joins metal k and metal k + 1
METALS = ("metal1", "metal2", "metal3")
VIAS = ("via1", "via2")
TOP_ROLES = METALS[1:] + VIAS
TOP_LABEL_ROLES = ("metal3_pin", "metal3_text")

# Closing distances (um) tried on an open ring to point at its gap
GAP_PROBES = (0.05, 0.25, 1.0)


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


def label_roles(metal):
    return (f"{metal}_pin", f"{metal}_text")


def read_layers(path, top=False):
    table = read_toml(path, "layers").get("layers")
    if not isinstance(table, dict):
        raise InputError(f"layers file {path} has no [layers] table")

    missing = [role for role in NEEDED_ROLES if role not in table]
    if missing:
        raise InputError(f"layers file {path} lacks roles: {', '.join(missing)}")
    if not any(role in table for role in LABEL_ROLES):
        raise InputError(f"layers file {path} lacks a label role ({' or '.join(LABEL_ROLES)})")

    local = [role for role in LOCAL_ROLES if role in table]
    if len(local) == 1:
        absent = next(role for role in LOCAL_ROLES if role not in table)
        raise InputError(f"layers file {path} has {local[0]} but no {absent}, the ring contacts cannot reach metal1")

    used = NEEDED_ROLES + LABEL_ROLES + LOCAL_ROLES + ("tap", "nsd")
    if top:
        missing = [role for role in TOP_ROLES if role not in table]
        if missing:
            raise InputError(f"layers file {path} lacks roles for the top cell: {', '.join(missing)}")
        if not any(role in table for role in TOP_LABEL_ROLES):
            raise InputError(f"layers file {path} lacks a top-cell label role ({' or '.join(TOP_LABEL_ROLES)})")
        used += TOP_ROLES + label_roles("metal2") + TOP_LABEL_ROLES

    # Roles we do not use are ignored, whatever they hold
    layers = {}
    for role in used:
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


def tap_role(layers):
    # Layers files written before the tap role draw taps on activ
    return "tap" if "tap" in layers else "activ"


def tap_region(layout, cell, layers, tap, role=None):
    def layer(name):
        return flat_region(layout, cell, layers, name)

    diffusion = layer(role or tap_role(layers))
    if tap == "p":
        region = (diffusion & layer("psd")) - layer("nwell")
    else:
        # Where the kit draws an n implant, an n-tap must sit under it
        region = (diffusion & layer("nwell")) - layer("psd")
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


def ring_on_activ(layout, cell, layers, tap, gates):
    # A ring drawn on activ where the kit has its own tap layer is a common slip, so we name it
    if tap_role(layers) != "tap" or layers["tap"] == layers["activ"]:
        return ""
    if enclosing_ring(tap_region(layout, cell, layers, tap, role="activ"), gates) is None:
        return ""
    return f", a {tap}-tap ring is drawn on activ {list(layers['activ'])} instead of tap {list(layers['tap'])}"


def find_gaps(tap, gates, dbu):
    for probe in GAP_PROBES:
        distance = round(probe / dbu)
        closed = tap.sized(distance).sized(-distance)
        polygon = enclosing_ring(closed, gates)
        if polygon is not None:
            return list((db.Region(polygon) - tap).each_merged())
    return []


# one array

def local_interconnect(layer, contacts, ring, dbu):
    bare = list((contacts - layer("li1")).each_merged())
    if bare:
        return f"{ring} has {counted(len(bare), 'contact')} without li1, one at {to_um(bare[0].bbox(), dbu)}", None

    # Every li1 island on the ring needs its own mcon, else its contacts reach metal1 only through the tap
    islands = layer("li1").merged().interacting(contacts)
    cuts = layer("mcon").interacting(islands)
    lone = [island for island in islands.each() if cuts.interacting(db.Region(island)).is_empty()]
    if lone:
        more = f" and {len(lone) - 1} more" if len(lone) > 1 else ""
        return f"{ring} has li1 with no mcon to metal1 at {to_um(lone[0].bbox(), dbu)}{more}", None
    return None, cuts


def check_array(layout, layers, entry):
    name, tap_kind, rail = entry["cell"], entry["tap"], entry["rail"]
    dbu = layout.dbu
    cell = layout.cell(name)
    if cell is None:
        return False, f"cell '{name}' not in the GDS", None

    def layer(role):
        return flat_region(layout, cell, layers, role)

    gates = layer("gatpoly") & layer("activ")
    if gates.is_empty():
        return False, "no gates (gatpoly over activ) in the cell", None
    gate_count = gates.merged().count()

    # closed ring around every gate
    tap = tap_region(layout, cell, layers, tap_kind)
    if tap.is_empty():
        hint = ring_on_activ(layout, cell, layers, tap_kind, gates)
        return False, f"no ring, the cell has no {tap_kind}-tap diffusion{hint}", None

    ring_polygon = enclosing_ring(tap, gates)
    if ring_polygon is None:
        gaps = find_gaps(tap, gates, dbu)
        if gaps:
            places = ", ".join(to_um(gap.bbox(), dbu) for gap in gaps[:3])
            more = f" and {len(gaps) - 3} more" if len(gaps) > 3 else ""
            return False, f"{tap_kind}-tap ring is open, gap at {places}{more}", None
        hint = ring_on_activ(layout, cell, layers, tap_kind, gates)
        return False, f"no closed {tap_kind}-tap ring around the gates at {to_um(gates.bbox(), dbu)}{hint}", None
    ring = db.Region(ring_polygon)
    ring_place = to_um(ring.bbox(), dbu)

    # contacts and metal1
    contacts = layer("cont").overlapping(ring)
    if contacts.is_empty():
        return False, f"{tap_kind}-tap ring at {ring_place} has no contacts", None

    metal = layer("metal1")
    if all(role in layers for role in LOCAL_ROLES):
        failure, cuts = local_interconnect(layer, contacts, f"{tap_kind}-tap ring at {ring_place}", dbu)
        if failure:
            return False, failure, None
    else:
        cuts = contacts

    bare = list((cuts - metal).each_merged())
    if bare:
        what = "contact" if cuts is contacts else "mcon"
        return False, (
            f"{tap_kind}-tap ring at {ring_place} has {counted(len(bare), what)} without metal1, "
            f"one at {to_um(bare[0].bbox(), dbu)}"
        ), None
    ring_metal = metal.interacting(cuts)

    # rail label
    texts = flat_texts(layout, cell, layers)
    names = sorted({text.string for text in texts.interacting(ring_metal).each()})
    others = [text for text in names if text != rail]
    if others and rail in names:
        return False, f"ring metal1 carries '{rail}' and other nets too: {', '.join(others)}", ring_metal
    if others:
        return False, f"ring metal1 is labelled '{', '.join(others)}', expected '{rail}'", ring_metal
    if rail not in names:
        elsewhere = [text for text in texts.each() if text.string == rail]
        hint = ""
        if elsewhere:
            point = elsewhere[0].position().to_dtype(dbu)
            hint = f", a '{rail}' label sits off it at ({point.x:.3f}, {point.y:.3f}) um"
        return False, f"no '{rail}' label on the ring metal1 (ring at {ring_place}){hint}", ring_metal

    mcons = "" if cuts is contacts else f", {cuts.merged().count()} mcons"
    return True, (
        f"{tap_kind}-tap ring at {ring_place} around {gate_count} gates, "
        f"{contacts.merged().count()} contacts{mcons}, labelled {rail}"
    ), ring_metal


# top cell

class Routing:
    def __init__(self, layout, top, layers):
        self.dbu = layout.dbu
        self.top = top
        self.metals = [flat_region(layout, top, layers, role).merged() for role in METALS]
        self.vias = [flat_region(layout, top, layers, role) for role in VIAS]

        # Labels drawn in the top cell itself, apart from those inside the cells it places
        self.own_labels = [db.Texts() for _ in METALS]
        self.cell_labels = [db.Texts() for _ in METALS]
        for level, metal in enumerate(METALS):
            for role in label_roles(metal):
                if role not in layers:
                    continue
                index = layout.find_layer(*layers[role])
                if index is None:
                    continue
                own = top.begin_shapes_rec(index)
                own.max_depth = 0
                self.own_labels[level] += db.Texts(own)
                below = top.begin_shapes_rec(index)
                below.min_depth = 1
                self.cell_labels[level] += db.Texts(below)

    def trace(self, seed):
        net = [self.metals[0].overlapping(seed)] + [db.Region() for _ in METALS[1:]]
        areas = None
        while areas != [level.area() for level in net]:
            areas = [level.area() for level in net]
            for lower, via in enumerate(self.vias):
                upper = lower + 1
                joins = via.overlapping(net[lower]) + via.overlapping(net[upper])
                net[lower] = (net[lower] + self.metals[lower].overlapping(joins)).merged()
                net[upper] = (net[upper] + self.metals[upper].overlapping(joins)).merged()
        return net

    def labels_on(self, net, own):
        found = []
        for level, labels in enumerate(self.own_labels if own else self.cell_labels):
            for text in labels.interacting(net[level]).each():
                found.append((text.string, METALS[level], text.position().to_dtype(self.dbu)))
        return found


def placements(layout, top, arrays):
    indexes = {}
    for entry in arrays:
        cell = layout.cell(entry["cell"])
        if cell is not None:
            indexes[cell.cell_index()] = entry

    found = []
    if indexes:
        walk = top.begin_instances_rec()
        walk.targets = list(indexes)
        while not walk.at_end():
            trans = walk.trans() * walk.inst_trans()
            found.append((indexes[walk.inst_cell().cell_index()], trans))
            walk.next()

    order = {entry["cell"]: number for number, entry in enumerate(arrays)}
    found.sort(key=lambda item: (order[item[0]["cell"]], item[1].disp.y, item[1].disp.x))
    return found


def point_um(point):
    return f"({point.x:.3f}, {point.y:.3f}) um"


def describe(labels, place):
    names = sorted({(name, metal) for name, metal, _ in labels})
    return [f"'{name}' ({metal} label {place})" for name, metal in names]


def check_placement(routing, entry, trans, ring_metal):
    rail = entry["rail"]
    top = routing.top.name
    if ring_metal is None:
        return False, f"no ring metal1 to trace, the cell check of {entry['cell']} failed"

    net = routing.trace(ring_metal.transformed(trans))
    own = routing.labels_on(net, own=True)
    inside = routing.labels_on(net, own=False)
    rail_labels = [label for label in own if label[0] == rail]

    # Any other name on the ring net is a short, wherever its label sits
    strays = describe([label for label in own if label[0] != rail], f"in {top}")
    strays += describe([label for label in inside if label[0] != rail], "inside a placed cell")
    if strays and rail_labels:
        return False, f"ring metal shorts '{rail}' to {', '.join(strays)}"
    if strays:
        return False, f"ring metal reaches {', '.join(strays)}, not '{rail}'"

    if rail_labels:
        _, metal, position = rail_labels[0]
        return True, f"reaches the '{rail}' label on {metal} at {point_um(position)}"

    levels = [METALS[level] for level, region in enumerate(net) if not region.is_empty()]
    extent = db.Region()
    for region in net:
        extent += region
    reached = ", ".join(levels[:-1]) + (" and " if len(levels) > 1 else "") + levels[-1]
    message = f"ring metal reaches {reached} within {to_um(extent.bbox(), routing.dbu)}"
    if inside:
        message += f" and the '{rail}' label inside a placed cell"
    message += f", but no '{rail}' label in {top}"
    elsewhere = [text for labels in routing.own_labels for text in labels.each() if text.string == rail]
    if elsewhere:
        message += f", one sits off it at {point_um(elsewhere[0].position().to_dtype(routing.dbu))}"
    return False, message


def check_top(layout, layers, arrays, top, rings):
    routing = Routing(layout, top, layers)
    found = placements(layout, top, arrays)
    failed = 0
    if not found:
        print(f"{top.name}: FAIL, places none of the {counted(len(arrays), 'listed array')}")
        return 1, 1

    for entry, trans in found:
        passed, message = check_placement(routing, entry, trans, rings[entry["cell"]])
        origin = point_um(trans.disp.to_dtype(layout.dbu))
        print(f"{top.name}: {entry['cell']} at {origin}, rail {entry['rail']}: {'pass' if passed else 'FAIL'}, {message}")
        failed += not passed

    placed = {entry["cell"] for entry, _ in found}
    for entry in arrays:
        if entry["cell"] not in placed:
            print(f"{top.name}: {entry['cell']}, rail {entry['rail']}: FAIL, not placed in {top.name}")
            failed += 1
    return failed, len(found) + len(arrays) - len(placed)


# command line

def counted(number, noun):
    return f"{number} {noun}" + ("s" if number != 1 else "")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Guard-ring check for the device arrays of a merged GDS.",
        epilog="Exit status: 0 every check passes, 1 an array or a placed ring fails, 2 the check could not run.",
    )
    parser.add_argument("--gds", required=True, type=Path, help="merged GDS with the array cells")
    parser.add_argument("--layers", required=True, type=Path, help="layers.toml written beside the GDS")
    parser.add_argument("--rings", required=True, type=Path, help="rings.toml listing the arrays")
    parser.add_argument("--top", metavar="CELL", help="top cell whose metal must join each placed ring to its rail label")
    arguments = parser.parse_args(argv)

    try:
        layers = read_layers(arguments.layers, top=arguments.top is not None)
        arrays = read_rings(arguments.rings)
        layout = read_gds(arguments.gds)
        top = None
        if arguments.top is not None:
            top = layout.cell(arguments.top)
            if top is None:
                raise InputError(f"top cell '{arguments.top}' not in {arguments.gds}")
    except InputError as error:
        print(f"guard_ring: FAIL, cannot run: {error}", file=sys.stderr)
        return 2

    failed = 0
    rings = {}
    for entry in arrays:
        passed, message, rings[entry["cell"]] = check_array(layout, layers, entry)
        print(f"{entry['cell']}: {'pass' if passed else 'FAIL'}, {message}")
        failed += not passed
    checked = [(failed, counted(len(arrays), "array"))]

    if top is not None:
        top_failed, top_total = check_top(layout, layers, arrays, top, rings)
        checked.append((top_failed, f"{counted(top_total, 'rail check')} in {top.name}"))

    if any(number for number, _ in checked):
        print(f"guard_ring: FAIL, {', '.join(f'{number} of {total}' for number, total in checked)}")
        return 1
    print(f"guard_ring: pass, {', '.join(total for _, total in checked)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        # Any unexpected error still ends as a failure with exit 2
        print(f"guard_ring: FAIL, internal error: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(2)
