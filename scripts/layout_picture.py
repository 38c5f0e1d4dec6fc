"""Draws one cell of a GDS to a PNG with KLayout, in the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

DEFAULT_WIDTH = 1200
WIDTH_RANGE = (100, 2400)
MARGIN = 0.02


class InputError(Exception):
    pass


def default_layer_props():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def open_cell(view, gds, name):
    if not gds.is_file():
        raise InputError(f"GDS file {gds} not found")
    with gds.open("rb") as stream:
        start = stream.read(4)
    # KLayout also reads text formats, so a GDS HEADER record is asked for first
    if len(start) < 4 or start[2:4] != b"\x00\x02":
        raise InputError(f"{gds} is not a GDS stream (no HEADER record)")

    try:
        index = view.load_layout(str(gds), 0)
    except RuntimeError as error:
        raise InputError(f"cannot read GDS {gds}: {error}")
    cellview = view.cellview(index)
    layout = cellview.layout()
    cell = layout.cell(name)
    if cell is None:
        tops = ", ".join(sorted(top.name for top in layout.top_cells())) or "none"
        raise InputError(f"{gds} has no cell {name} (top cells: {tops})")
    if cell.bbox().empty():
        raise InputError(f"cell {name} in {gds} is empty")
    cellview.cell = cell
    return cell


def draw(gds, name, out, width, layer_props):
    view = lay.LayoutView()
    cell = open_cell(view, gds, name)
    if layer_props is not None:
        view.load_layer_props(str(layer_props))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")

    box = cell.dbbox()
    margin = MARGIN * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    # a tall cell is drawn narrower, so that neither side passes the greatest width
    greatest = WIDTH_RANGE[1]
    height = max(1, round(width * box.height() / box.width()))
    if height > greatest:
        width = max(1, round(greatest * box.width() / box.height()))
        height = greatest
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)
    view.save_image_with_options(str(out), width, height, 0, 1, 0, box, False)
    if not out.is_file():
        raise InputError(f"KLayout wrote no {out}")
    return width, height


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws one cell of a GDS to a PNG with KLayout.")
    parser.add_argument("gds", type=Path, help="GDS file")
    parser.add_argument("cell", help="name of the cell to draw")
    parser.add_argument("out", type=Path, help="PNG to write")
    parser.add_argument("--width", type=int, default=DEFAULT_WIDTH, help=f"image width in pixels (default {DEFAULT_WIDTH})")
    parser.add_argument("--layer-props", type=Path, help="KLayout layer properties (default: the SG13G2 kit's sg13g2.lyp)")
    arguments = parser.parse_args(argv)

    try:
        low, high = WIDTH_RANGE
        if not low <= arguments.width <= high:
            raise InputError(f"width {arguments.width} is outside {low} to {high} pixels")
        layer_props = arguments.layer_props
        if layer_props is None:
            layer_props = default_layer_props()
            if not layer_props.is_file():
                print(f"layout_picture: {layer_props} not found, so KLayout's own colours are used", file=sys.stderr)
                layer_props = None
        elif not layer_props.is_file():
            raise InputError(f"layer properties {layer_props} not found")
        width, height = draw(arguments.gds, arguments.cell, arguments.out, arguments.width, layer_props)
    except InputError as error:
        print(f"layout_picture: {error}", file=sys.stderr)
        return 1

    size = arguments.out.stat().st_size
    print(f"layout_picture: {arguments.out}, {arguments.cell} at {width} x {height} pixels, {size / 1000:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
