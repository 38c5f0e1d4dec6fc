"""Space beside wide metal lines on SG13G2 (M1.e, M1.f, M2.e to M5.f, TM2.bR), on the flat merged layers."""
import argparse
import math
import sys
from bisect import bisect_left, bisect_right
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import layout_rules  # noqa: E402
from layout_rules import InputError  # noqa: E402

LIMITS = ("width_over_um", "run_over_um", "space_um")

# Outward side of a boundary edge, the side it faces and which way the facing edges lie
FACING = {"up": "down", "down": "up", "right": "left", "left": "right"}
AHEAD = {"up": 1, "down": -1, "right": 1, "left": -1}
HORIZONTAL = ("up", "down")


@dataclass(frozen=True)
class Rule:
    name: str
    layer_name: str
    layer: tuple
    width: float
    run: float
    space: float

    @property
    def metal(self):
        return self.layer_name.split(".")[0]


@dataclass(frozen=True)
class Space:
    gap: int
    run: int
    side: str
    # doubled coordinates of the gap's midpoint, so half-grid places stay integer
    x2: int
    y2: int

    def key(self):
        return (self.gap, -self.run, self.x2, self.y2)


# inputs

def read_wide_rules(path, layer_map):
    entries = layout_rules.read_rules(path, "wide_metal")
    if not isinstance(entries, list) or not entries:
        raise InputError(f"rule file {path} has no [[wide_metal]] entries")

    rules = []
    for number, entry in enumerate(entries, start=1):
        where = f"rule file {path}, wide_metal entry {number}"
        if not isinstance(entry, dict):
            raise InputError(f"{where} is not a table")
        for key in ("rule", "section", "layer"):
            if not isinstance(entry.get(key), str) or not entry[key].strip():
                raise InputError(f"{where} needs a non-empty string {key}")
        where = f"rule file {path}, {entry['rule']}"
        layer = layout_rules.layer_of(layer_map, entry["layer"], where)
        width, run, space = (layout_rules.number(entry, key, where) for key in LIMITS)
        rules.append(Rule(entry["rule"], entry["layer"], layer, width, run, space))
    return rules


def in_dbu(value, dbu):
    scaled = value / dbu
    nearest = round(scaled)
    return nearest if abs(scaled - nearest) < 1e-6 else scaled


# boundary edges

def boundary(region):
    """Merged boundary by outward side, {side: {line: [(low, high), ...]}}, and the first non-Manhattan edge."""
    sides = {side: {} for side in FACING}
    slanted = None
    for polygon in region.each():
        # KLayout keeps the interior on the right of every edge, holes included
        for edge in polygon.each_edge():
            start, end = edge.p1, edge.p2
            if start.y == end.y and start.x != end.x:
                side = "up" if end.x > start.x else "down"
                line, span = start.y, (min(start.x, end.x), max(start.x, end.x))
            elif start.x == end.x and start.y != end.y:
                side = "left" if end.y > start.y else "right"
                line, span = start.x, (min(start.y, end.y), max(start.y, end.y))
            else:
                if slanted is None:
                    slanted = edge
                continue
            sides[side].setdefault(line, []).append(span)
    for lines in sides.values():
        for spans in lines.values():
            spans.sort()
    return sides, slanted


def shared(wide_spans, metal_spans):
    pieces = []
    index = 0
    for low, high in wide_spans:
        while index < len(metal_spans) and metal_spans[index][1] <= low:
            index += 1
        scan = index
        while scan < len(metal_spans) and metal_spans[scan][0] < high:
            start, end = max(low, metal_spans[scan][0]), min(high, metal_spans[scan][1])
            if end > start:
                pieces.append((start, end))
            scan += 1
    return pieces


def wide_part(region, width_dbu):
    # Doubling the grid first keeps the half width whole for an odd width. Sizing down by exactly half
    # the width leaves nothing of a line exactly that wide, so only wider lines survive the opening.
    doubled = region.transformed(db.ICplxTrans(2.0))
    opened = doubled.sized(-width_dbu, -width_dbu, 2).sized(width_dbu, width_dbu, 2)
    return opened.transformed(db.ICplxTrans(0.5)).merged()


def wide_edges(wide_sides, metal_sides):
    """Pieces of the wide part's boundary lying on the metal's own boundary, by side."""
    pieces = {}
    for side, lines in wide_sides.items():
        metal_lines = metal_sides[side]
        for line, spans in lines.items():
            if line in metal_lines:
                found = shared(spans, metal_lines[line])
                if found:
                    pieces.setdefault(side, {})[line] = found
    return pieces


# spaces

class Facing:
    """Edges of one outward side, sorted by line then span, for range look-ups."""

    def __init__(self, lines):
        self.lines = sorted(lines)
        self.spans = [lines[line] for line in self.lines]
        self.ends = [[high for _, high in spans] for spans in self.spans]

    def ahead(self, line, step):
        if step > 0:
            indices = range(bisect_right(self.lines, line), len(self.lines))
        else:
            indices = range(bisect_left(self.lines, line) - 1, -1, -1)
        for index in indices:
            yield self.lines[index], self.spans[index], self.ends[index]


def spaces(pieces, metal_sides, run_dbu, space_dbu):
    """Tightest facing pair with a run over the limit, and every pair closer than the space."""
    facing = {side: Facing(lines) for side, lines in metal_sides.items()}
    tightest = None
    closer = []
    for side, lines in pieces.items():
        step = AHEAD[side]
        opposite = facing[FACING[side]]
        for line, wide_spans in lines.items():
            for low, high in wide_spans:
                found = False
                for other, spans, ends in opposite.ahead(line, step):
                    gap = abs(other - line)
                    if gap >= space_dbu and (found or (tightest is not None and gap > tightest.gap)):
                        break
                    index = bisect_right(ends, low)
                    while index < len(spans) and spans[index][0] < high:
                        start, end = max(low, spans[index][0]), min(high, spans[index][1])
                        index += 1
                        if end - start <= run_dbu:
                            continue
                        along, across = start + end, line + other
                        x2, y2 = (along, across) if side in HORIZONTAL else (across, along)
                        pair = Space(gap, end - start, side, x2, y2)
                        found = True
                        if gap < space_dbu:
                            closer.append((pair, min(line, other), max(line, other), start, end))
                        if tightest is None or pair.key() < tightest.key():
                            tightest = pair
    return tightest, distinct(closer)


def distinct(closer):
    # Two facing wide lines find their pair from both sides, and a wide piece of a longer edge
    # finds a shorter run than the edge does, so keep each pair once with its longest run.
    groups = {}
    for pair, first, second, start, end in closer:
        groups.setdefault((pair.side in HORIZONTAL, first, second), []).append((start, -end, pair))
    kept = []
    for runs in groups.values():
        reach = None
        for start, negative_end, pair in sorted(runs, key=lambda run: run[:2]):
            if reach is not None and -negative_end <= reach:
                continue
            kept.append(pair)
            reach = -negative_end if reach is None else max(reach, -negative_end)
    return sorted(kept, key=lambda pair: (pair.x2, pair.y2, pair.gap))


# report

def place(pair, dbu):
    def value(doubled):
        text = f"{doubled * dbu / 2:.4f}"
        return text[:-1] if text.endswith("0") else text

    return f"({value(pair.x2)}, {value(pair.y2)}) um"


def judge(cell_name, rule, layer_cache, dbu):
    """Printed lines for one cell and rule, and the number of failures."""
    metal, sides, slanted = layer_cache[rule.layer]
    head = f"{cell_name}: {rule.name}"
    if metal.is_empty():
        return [f"{head} no {rule.metal} shapes"], 0
    if slanted is not None:
        corners = slanted.to_dtype(dbu)
        return [
            f"{head} FAIL, {rule.metal} has a non-Manhattan edge from ({corners.x1:.3f}, {corners.y1:.3f}) "
            f"to ({corners.x2:.3f}, {corners.y2:.3f}) um, which this check cannot judge"
        ], 1

    width_dbu = math.floor(in_dbu(rule.width, dbu))
    run_dbu, space_dbu = in_dbu(rule.run, dbu), in_dbu(rule.space, dbu)
    wide = wide_part(metal, width_dbu)
    if wide.is_empty():
        return [f"{head} no line wider than {rule.width:g} um"], 0

    wide_sides, _ = boundary(wide)
    tightest, closer = spaces(wide_edges(wide_sides, sides), sides, run_dbu, space_dbu)
    if tightest is None:
        return [f"{head} no facing edge with a run over {rule.run:g} um"], 0

    verdict = "met" if not closer else f"VIOLATED at {len(closer)} {'place' if len(closer) == 1 else 'places'}"
    lines = [
        f"{head} tightest space beside a {rule.metal} line wider than {rule.width:g} um, with a run over "
        f"{rule.run:g} um: {tightest.gap * dbu:.3f} um at {place(tightest, dbu)}, limit {rule.space:g} um: {verdict}"
    ]
    for pair in closer:
        lines.append(
            f"{head} violation at {place(pair, dbu)}: space {pair.gap * dbu:.3f} um, run {pair.run * dbu:.3f} um"
        )
    return lines, len(closer)


def judge_cell(layout, cell, rules):
    layer_cache = {}
    for rule in rules:
        if rule.layer not in layer_cache:
            metal = layout_rules.flat_region(layout, cell, rule.layer)
            layer_cache[rule.layer] = (metal, *boundary(metal))
    lines, failures = [], 0
    for rule in rules:
        printed, failed = judge(cell.name, rule, layer_cache, layout.dbu)
        lines += printed
        failures += failed
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Space beside wide metal lines, per the [[wide_metal]] rules, on every top cell or the named cells.",
        epilog="Exit status: 0 every cell passes, 1 a violation, 2 the check could not run.",
    )
    parser.add_argument("--layer-map", required=True, type=Path, help="the kit's KLayout layer properties (.lyp)")
    parser.add_argument("--rules", required=True, type=Path, help="rule file with [[wide_metal]] entries")
    parser.add_argument("--gds", required=True, type=Path, action="append", help="GDS to judge (repeatable)")
    parser.add_argument("--cell", action="append", help="cell to judge instead of the top cells (repeatable)")
    arguments = parser.parse_args(argv)

    try:
        layer_map = layout_rules.read_layer_map(arguments.layer_map)
        rules = read_wide_rules(arguments.rules, layer_map)
        files = []
        for path in arguments.gds:
            layout = layout_rules.read_gds(path)
            files.append((path, layout, layout_rules.top_cells(layout, path, arguments.cell)))
    except InputError as error:
        print(f"wide_metal: {error}", file=sys.stderr)
        return 2

    cells = failed_cells = failures = 0
    for path, layout, judged in files:
        print(f"{path}: {', '.join(cell.name for cell in judged)}")
        for cell in judged:
            lines, failed = judge_cell(layout, cell, rules)
            print("\n".join(lines))
            cells += 1
            failed_cells += failed > 0
            failures += failed

    if failures:
        print(f"wide_metal: FAIL, {failures} failing {'place' if failures == 1 else 'places'} "
              f"in {failed_cells} of {cells} cells")
        return 1
    print(f"wide_metal: pass, {cells} cells, {len(rules)} rules")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        # A crash must never read as a pass, so it ends with exit 2 like any input error
        print(f"wide_metal: internal error: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(2)
