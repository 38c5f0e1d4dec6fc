"""Rows that a committed sizing met must stay met: every row named in signoff/held_rows_KIT.toml
is read from the last signoff run's report.json and held to its limit in the limits file. Stretch
rows cannot fail signoff, so this check is what fails CI when a re-sizing loses one.

usage: held_rows.py KIT [--report build/signoff/ota_KIT/report.json]
"""
import argparse
import json
import sys
import tomllib
from pathlib import Path


class HeldError(Exception):
    pass


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise HeldError(f"cannot read {path}: {error}") from None


def limits_of(limits):
    """row -> (min, max) of every [[spec]] row with a limit."""
    rows = {}
    for row in limits.get("spec", []):
        if "min" in row or "max" in row:
            rows[row["name"]] = (row.get("min"), row.get("max"))
    return rows


def held_names(held, path):
    names = held.get("rows")
    if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
        raise HeldError(f"{path}: rows must be a list of row names")
    return names


def netlist_of(held, path):
    """The suffix of the report's figures: none after extraction, .schematic before a layout."""
    netlist = held.get("on", "layout")
    if netlist not in ("layout", "schematic"):
        raise HeldError(f"{path}: on = {netlist!r} must be layout or schematic")
    return "" if netlist == "layout" else ".schematic"


def misses(names, limits, figures, suffix=""):
    """Lines of every held row that misses its limit; a held row without a limit or a figure
    fails too."""
    lines = []
    for name in names:
        if name not in limits:
            raise HeldError(f"held row {name} has no limit in the limits file")
        key = f"spec.{name}{suffix}"
        if key not in figures:
            raise HeldError(f"the report has no figure {key}")
        value = figures[key]
        if not isinstance(value, (int, float)) or value != value:
            raise HeldError(f"figure {key} = {value!r} is not a number")
        least, greatest = limits[name]
        if least is not None and value < least:
            lines.append(f"{name}: {value:g} under its limit {least:g}")
        if greatest is not None and value > greatest:
            lines.append(f"{name}: {value:g} over its limit {greatest:g}")
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("kit")
    parser.add_argument("--report")
    options = parser.parse_args(argv[1:])
    kit = options.kit
    held_path = Path(f"signoff/held_rows_{kit}.toml")
    report = Path(options.report or f"build/signoff/ota_{kit}/report.json")
    held = read_toml(held_path)
    names = held_names(held, held_path)
    suffix = netlist_of(held, held_path)
    limits = limits_of(read_toml(f"signoff/ota_{kit}.limits.toml"))
    try:
        figures = json.loads(report.read_text())["figures"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise HeldError(f"cannot read the figures of {report}: {error!r}") from None
    found = misses(names, limits, figures, suffix)
    for line in found:
        print(f"held_rows: {kit}: {line}")
    if found:
        return 1
    print(f"held_rows: {kit}: {len(names)} held rows met")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except HeldError as error:
        print(f"held_rows: {error}", file=sys.stderr)
        sys.exit(1)
