import argparse
import heapq
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import klayout.db as db

import layout_rules
from layout_rules import InputError

ROLES = ("diffusion", "pimplant", "nimplant_block", "nwell", "contact")

# Search ends when the bound and the best value agree this closely (um)
TOLERANCE_UM = 0.0005


# input files

def read_setup(layer_map_path, rule_path):
    layer_map = read_layer_map(layer_map_path)
    table = layout_rules.read_rules(rule_path, "latchup")
    where = f"rule file {rule_path}, [latchup]"
    if not isinstance(table, dict):
        raise InputError(f"{where} is not a table")

    for key in ("rule", "section"):
        if not isinstance(table.get(key), str) or not table[key].strip():
            raise InputError(f"{where} needs a non-empty string '{key}'")
    limit = layout_rules.number(table, "distance_um", where)

    layers = {}
    for role in ROLES:
        if role not in table:
            raise InputError(f"{where} names no layer for '{role}'")
        layers[role] = layout_rules.layer_of(layer_map, table[role], where)
    return table["rule"], table["section"], limit, layers


def read_layer_map(path):
    try:
        return layout_rules.read_layer_map(path)
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"cannot read layer map {path}: {error}") from None


def read_cells(paths, names):
    """(GDS path, layout, cell) for every cell to judge, all read before any is judged."""
    cells = []
    found = set()
    for path in paths:
        layout = layout_rules.read_gds(path)
        if names:
            chosen = [layout.cell(name) for name in names if layout.cell(name) is not None]
            found.update(cell.name for cell in chosen)
        else:
            chosen = layout_rules.top_cells(layout, path)
        cells += [(path, layout, cell) for cell in chosen]

    absent = [name for name in names or [] if name not in found]
    if absent:
        files = ", ".join(str(path) for path in paths)
        raise InputError(f"no cell {', '.join(absent)} in {files}")
    return cells


# geometry, in database units

def rectangles(region, what, cell_name, dbu):
    """Each merged polygon of the region as its list of rectangles (x0, y0, x1, y1)."""
    polygons = []
    for polygon in region.each_merged():
        box = polygon.bbox()
        if not polygon.is_rectilinear():
            raise InputError(
                f"{cell_name}: {what} polygon at {box_um(box, dbu)} is not Manhattan, "
                "the check takes Manhattan shapes only"
            )
        pieces = []
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            part = piece.bbox()
            if not piece.is_box():
                raise InputError(f"{cell_name}: {what} at {box_um(part, dbu)} does not split into rectangles")
            pieces.append((float(part.left), float(part.bottom), float(part.right), float(part.top)))
        polygons.append((box, pieces))
    return polygons


def corners(box):
    x0, y0, x1, y1 = box
    return ((x0, y0), (x1, y0), (x0, y1), (x1, y1))


def point_distance(x, y, tie):
    dx = max(tie[0] - x, 0.0, x - tie[2])
    dy = max(tie[1] - y, 0.0, y - tie[3])
    return math.sqrt(dx * dx + dy * dy)


def box_distance(box, tie):
    dx = max(tie[0] - box[2], 0.0, box[0] - tie[2])
    dy = max(tie[1] - box[3], 0.0, box[1] - tie[3])
    return math.sqrt(dx * dx + dy * dy)


def evaluate(box, ties):
    """Upper bound of the distance to the nearest tie over the box, its best corner, and the ties still in play.

    The distance to one rectangle is convex, so over the box it peaks at a corner, and the
    least of those peaks bounds the distance to the nearest tie from above.
    """
    points = corners(box)
    bound = math.inf
    nearest = [math.inf] * 4
    for tie in ties:
        distances = [point_distance(x, y, tie) for x, y in points]
        bound = min(bound, max(distances))
        nearest = [min(old, new) for old, new in zip(nearest, distances)]
    corner = max(range(4), key=lambda index: nearest[index])
    sample = (nearest[corner], points[corner])

    # A tie whose gap to the box exceeds the bound is never the nearest inside it
    kept = [tie for tie in ties if box_distance(box, tie) <= bound]
    return bound, sample, kept


def halves(box, axis):
    x0, y0, x1, y1 = box
    if axis == 0:
        middle = 0.5 * (x0 + x1)
        return (x0, y0, middle, y1), (middle, y0, x1, y1)
    middle = 0.5 * (y0 + y1)
    return (x0, y0, x1, middle), (x0, middle, x1, y1)


def farthest_point(pieces, ties, tolerance):
    """Greatest distance from a point of the pieces to the nearest tie, by branch and bound."""
    best = (-1.0, None)
    queue = []
    order = 0

    def offer(box, evaluation):
        nonlocal best, order
        bound, sample, kept = evaluation
        if sample[0] > best[0]:
            best = sample
        order += 1
        heapq.heappush(queue, (-bound, order, box, kept))

    for piece in pieces:
        offer(piece, evaluate(piece, ties))

    # Sides at or below half the tolerance give a diagonal under it, and the bound of such a
    # box lies within its diagonal of its own corners, so it is never split.
    smallest = 0.5 * tolerance
    while queue:
        negative_bound, _, box, kept = heapq.heappop(queue)
        if -negative_bound <= best[0] + tolerance:
            break

        # Split where the children's bound drops most, so that a ridge between two facing
        # ties is cut across and not along its length
        sides = (box[2] - box[0], box[3] - box[1])
        choices = []
        for axis in (0, 1):
            if sides[axis] <= smallest:
                continue
            children = [(child, evaluate(child, kept)) for child in halves(box, axis)]
            worst = max(evaluation[0] for _, evaluation in children)
            choices.append((worst, -sides[axis], axis, children))
        if not choices:
            continue
        _, _, _, children = min(choices, key=lambda choice: choice[:3])
        for child, evaluation in children:
            offer(child, evaluation)
    return best


# one cell

def box_um(box, dbu):
    box = box.to_dtype(dbu)
    return f"({box.left:.3f}, {box.bottom:.3f})-({box.right:.3f}, {box.top:.3f}) um"


def place_um(point, dbu):
    return f"({point[0] * dbu:.3f}, {point[1] * dbu:.3f}) um"


def judge(layout, cell, rule, limit, layers):
    """Lines to print and whether the cell meets the rule."""
    dbu = layout.dbu
    name = cell.name

    def layer(role):
        return layout_rules.flat_region(layout, cell, layers[role])

    diffusion, nwell = layer("diffusion"), layer("nwell")
    nplus = (diffusion - layer("pimplant") - layer("nimplant_block")) - nwell
    nplus.merge()
    limit_text = f"limit {limit:g} um"
    if nplus.is_empty():
        return True, [f"{name}: {rule} has nothing to judge, no N+ diffusion outside an n-well: met"]

    # An uncontacted p+ island does not hold the substrate, so only contacted ones count
    ties = ((diffusion & layer("pimplant")) - nwell).merged().overlapping(layer("contact"))

    nplus_polygons = rectangles(nplus, "N+", name, dbu)
    if ties.is_empty():
        lines = [f"{name}: {rule} N+ outside an n-well but no substrate tie, {limit_text}: VIOLATED"]
        lines += [f"{name}: {rule} N+ without a tie at {box_um(box, dbu)}" for box, _ in nplus_polygons]
        return False, lines
    tie_pieces = [piece for _, pieces in rectangles(ties, "tie", name, dbu) for piece in pieces]

    # The distance is taken straight, across any n-well in between, as the rule's space
    figures = []
    for box, pieces in nplus_polygons:
        distance, point = farthest_point(pieces, tie_pieces, TOLERANCE_UM / dbu)
        figures.append((distance, point, box))

    distance, point, _ = max(figures, key=lambda figure: figure[0])
    over = [figure for figure in figures if figure[0] > limit / dbu]
    verdict = f"VIOLATED by {len(over)} of {counted(len(figures), 'N+ polygon')}" if over else "met"
    lines = [
        f"{name}: {rule} farthest N+ point from a tie {distance * dbu:.3f} um at {place_um(point, dbu)}, "
        f"{limit_text}: {verdict}"
    ]
    for distance, point, box in sorted(over, key=lambda figure: -figure[0]):
        lines.append(
            f"{name}: {rule} violation, N+ at {box_um(box, dbu)} has its point {place_um(point, dbu)} "
            f"{distance * dbu:.3f} um from the nearest tie"
        )
    return not over, lines


def counted(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def main():
    parser = argparse.ArgumentParser(description="SG13G2 LU.b, N+ diffusion outside an n-well within reach of a substrate tie")
    parser.add_argument("--layer-map", type=Path, required=True, help="KLayout layer properties file (.lyp)")
    parser.add_argument("--rules", type=Path, required=True, help="rule file with a [latchup] table")
    parser.add_argument("--gds", type=Path, action="append", required=True, help="layout to judge, may be repeated")
    parser.add_argument("--cell", action="append", help="cell to judge instead of the top cells, may be repeated")
    arguments = parser.parse_args()

    try:
        rule, section, limit, layers = read_setup(arguments.layer_map, arguments.rules)
        cells = read_cells(arguments.gds, arguments.cell)
        results = [judge(layout, cell, rule, limit, layers) for _, layout, cell in cells]
    except InputError as error:
        print(f"latchup: {error}", file=sys.stderr)
        return 2

    for _, lines in results:
        print("\n".join(lines))
    failed = sum(1 for passed, _ in results if not passed)
    if failed:
        print(f"latchup: FAIL, {rule} (section {section}) violated in {failed} of {counted(len(results), 'cell')}")
        return 1
    print(f"latchup: pass, {rule} (section {section}) met in {counted(len(results), 'cell')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
