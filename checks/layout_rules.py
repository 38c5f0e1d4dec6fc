"""Layer map, rule file and GDS readers shared by the own rule checks (latchup.py, wide_metal.py)."""
import re
import tomllib
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

SOURCE = re.compile(r"^\s*(\d+)/(\d+)(@\d+)?\s*$")


class InputError(Exception):
    pass


def read_layer_map(path):
    """Layer name ('Metal1.drawing') to (layer, datatype), from a KLayout layer properties file."""
    if not path.is_file():
        raise InputError(f"layer map {path} not found")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise InputError(f"layer map {path} is not valid XML: {error}") from None
    if root.tag != "layer-properties":
        raise InputError(f"layer map {path} is not a KLayout layer properties file (root <{root.tag}>)")

    layers = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name is None or source is None:
            continue
        match = SOURCE.match(source)
        if not match:
            raise InputError(f"layer map {path}: {name} has source {source!r}, not LAYER/DATATYPE")
        layers[name.strip()] = (int(match.group(1)), int(match.group(2)))
    if not layers:
        raise InputError(f"layer map {path} names no layer")
    return layers


def layer_of(layer_map, name, where):
    if not isinstance(name, str) or name not in layer_map:
        raise InputError(f"{where}: layer {name!r} is not in the layer map")
    return layer_map[name]


def read_rules(path, table):
    """One table (or array of tables) of the own checks' rule file."""
    if not path.is_file():
        raise InputError(f"rule file {path} not found")
    try:
        with path.open("rb") as stream:
            rules = tomllib.load(stream)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise InputError(f"rule file {path} is not valid TOML: {error}") from None
    if table not in rules:
        raise InputError(f"rule file {path} has no [{table}]")
    return rules[table]


def number(entry, key, where, positive=True):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or (positive and not value > 0):
        raise InputError(f"{where}: {key} must be a positive number in um, not {value!r}")
    return float(value)


def read_gds(path):
    if not path.is_file():
        raise InputError(f"GDS file {path} not found")
    # KLayout also reads CIF, DXF and other text formats, so insist on a GDS HEADER record first
    with path.open("rb") as stream:
        start = stream.read(4)
    if len(start) < 4 or start[2:4] != b"\x00\x02":
        raise InputError(f"{path} is not a GDS stream (no HEADER record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"cannot read GDS {path}: {error}") from None
    return layout


def top_cells(layout, path, names=None):
    """The cells to judge: the named ones, or every top cell of the file."""
    if names:
        cells = []
        for name in names:
            cell = layout.cell(name)
            if cell is None:
                raise InputError(f"{path} has no cell {name}")
            cells.append(cell)
        return cells
    cells = [layout.cell(index) for index in layout.each_top_cell()]
    if not cells:
        raise InputError(f"{path} holds no cell")
    return cells


def flat_region(layout, cell, layer):
    """Every shape of one (layer, datatype) in the cell and below it, merged."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def um(value_dbu, dbu):
    return value_dbu * dbu


def point_um(x, y, dbu):
    return f"({x * dbu:.3f}, {y * dbu:.3f}) um"
