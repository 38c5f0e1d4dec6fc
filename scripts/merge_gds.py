"""Merges one-cell GDS files into one library, each cell kept under its own name.

usage: $PYTHON_EXE scripts/merge_gds.py OUT.gds IN.gds ...
"""
import os
import sys

import klayout.db as db


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: merge_gds.py OUT.gds IN.gds ...")
    out, inputs = sys.argv[1], sys.argv[2:]
    merged = db.Layout()
    merged.dbu = 0.001
    for path in inputs:
        if not os.path.isfile(path):
            sys.exit(f"merge_gds: {path} not found")
        merged.read(path)
    names = sorted(cell.name for cell in merged.each_cell())
    if len(names) != len(inputs):
        sys.exit(f"merge_gds: {len(inputs)} files gave cells {names}; each file must hold one cell of its own name")
    temporary = out + ".partial"
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    merged.write(temporary, options)
    os.replace(temporary, out)
    print(f"merge_gds: {out}: {' '.join(names)}")


if __name__ == "__main__":
    main()
