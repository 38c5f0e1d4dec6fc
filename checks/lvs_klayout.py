"""LVS of SG13G2 cells with the kit's own KLayout deck. Exit 0 when every cell matches,
1 when a cell does not, 2 when a cell can't be checked.

Each cell is compared twice: once as the deck runs by default, which combines parallel fingers
and so compares only each device's total W and L, and once finger by finger, with the deck's
simplify step (and with it the combining) off and the CDL's ng written out as one device line a
finger (CELL.fingers.cdl in the run folder). The second pass catches a finger count changed at
the same total width.

usage: lvs_klayout.py --gds-dir DIR --cdl-dir DIR --run-dir DIR [--deck run_lvs.py] CELL...
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

MATCH = "Congratulations! Netlists match."
MISMATCH = "ERROR : Netlists don't match"

# A deck run takes about 4 s a cell; this bound only stops a hung run.
DECK_TIMEOUT_S = 600


class InputError(Exception):
    pass


SCALE = {"": 1e6, "u": 1.0, "n": 1e-3}
VALUE = re.compile(r"^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([un]?)$")


def length_um(text, where):
    found = VALUE.match(text.lower())
    if not found:
        raise InputError(f"{where}: can't read the length '{text}'")
    return float(found.group(1)) * SCALE[found.group(2)]


def expand_fingers(cdl_text, where):
    """The CDL with every M line of ng fingers written as ng lines of one finger each."""
    out = []
    for number, line in enumerate(cdl_text.splitlines(), 1):
        at = f"{where}:{number}"
        stripped = line.strip()
        head = stripped.split()[0].upper() if stripped else ""
        if not stripped or stripped.startswith("*") or head in (".SUBCKT", ".ENDS"):
            out.append(line)
            continue
        if stripped[0] in "Xx" and "/" in stripped.split():
            placed_cells(stripped)
            out.append(line)
            continue
        if stripped[0] not in "Mm":
            raise InputError(f"{at}: unparsed line '{stripped}'")
        fields = stripped.split()
        if len(fields) < 7 or any("=" in field for field in fields[1:6]):
            raise InputError(f"{at}: a device line needs 4 nets, a model and w and l: '{stripped}'")
        params = {}
        for field in fields[6:]:
            key, sep, value = field.partition("=")
            if not sep or not value or key.lower() in params:
                raise InputError(f"{at}: can't read the parameter '{field}'")
            params[key.lower()] = value
        unknown = set(params) - {"w", "l", "ng"}
        if unknown or "w" not in params or "l" not in params:
            raise InputError(f"{at}: parameters must be w, l and optional ng, got {sorted(params)}")
        w_um = length_um(params["w"], at)
        fingers = params.get("ng", "1")
        if not fingers.isdigit() or int(fingers) < 1:
            raise InputError(f"{at}: ng must be a whole count of at least 1, got '{fingers}'")
        fingers = int(fingers)
        if w_um <= 0:
            raise InputError(f"{at}: w must be positive, got '{params['w']}'")
        for finger in range(fingers):
            out.append(f"{fields[0]}_f{finger} {' '.join(fields[1:6])} "
                       f"w={w_um / fingers:.6g}u l={params['l']} ng=1")
    return "\n".join(out) + "\n"


def default_deck():
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"


def read_outcome(log):
    """True when the deck's log says the netlists match, False when it says they don't."""
    if not log.is_file():
        raise InputError(f"deck log {log} not found")
    text = log.read_text(errors="replace")
    matched, mismatched = MATCH in text, MISMATCH in text
    if matched == mismatched:
        found = "both outcomes" if matched else "no outcome"
        raise InputError(f"deck log {log} holds {found}; expected exactly one of '{MATCH}' and '{MISMATCH}'")
    return matched


def run_deck(deck, cell, gds, cdl, run_dir, extra=()):
    run_dir.mkdir(parents=True)
    command = [
        sys.executable, str(deck), f"--layout={gds}", f"--netlist={cdl}",
        f"--topcell={cell}", f"--run_dir={run_dir}", *extra,
    ]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=DECK_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise InputError(f"{cell}: the deck ran over {DECK_TIMEOUT_S} s")
    (run_dir / "deck.out").write_text(result.stdout + result.stderr)

    # run_lvs.py exits 0 on a mismatch too, so only its log decides
    if result.returncode != 0:
        raise InputError(f"{cell}: the deck exited with {result.returncode}, see {run_dir / 'deck.out'}")
    return read_outcome(run_dir / f"{cell}.log")


def placed_cells(cdl_text):
    """Subcircuits that X lines place (`Xname nets / cell`), in first-seen order."""
    cells = []
    for line in cdl_text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and "/" in words:
            after = words[words.index("/") + 1:]
            if len(after) != 1:
                raise InputError(f"cannot read the placed cell of: {line.strip()}")
            if after[0] not in cells:
                cells.append(after[0])
    return cells


def with_subcells(cdl, cdl_dir):
    """The CDL text with the CDL of every cell that it places put before it, from cdl_dir."""
    text = cdl.read_text(errors="replace")
    parts = []
    for cell in placed_cells(text):
        path = cdl_dir / f"{cell}.cdl"
        if not path.is_file():
            raise InputError(f"{cdl} places {cell}, whose CDL {path} is not found")
        parts.append(path.read_text(errors="replace"))
    return "\n".join(parts + [text])


def check_cell(deck, cell, gds, cdl, run_dir):
    """(devices matched, fingers matched); the finger pass runs only after a device match."""
    for path, what in ((gds, "GDS"), (cdl, "CDL")):
        if not path.is_file():
            raise InputError(f"{cell}: {what} file {path} not found")
    whole = with_subcells(cdl, cdl.parent)
    fingers_cdl = expand_fingers(whole, str(cdl))

    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    cdl = run_dir / f"{cell}.cdl"
    cdl.write_text(whole)
    if not run_deck(deck, cell, gds, cdl, run_dir / "devices"):
        return False, False
    (run_dir / "fingers").mkdir(parents=True)
    expanded = run_dir / "fingers" / f"{cell}.fingers.cdl"
    expanded.write_text(fingers_cdl)
    return True, run_deck(deck, cell, gds, expanded, run_dir / "fingers" / "deck", ["--no_simplify"])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds-dir", type=Path, required=True)
    parser.add_argument("--cdl-dir", type=Path, required=True)
    parser.add_argument("--run-dir", type=Path, required=True)
    parser.add_argument("--deck", type=Path, default=default_deck())
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("cells", nargs="+")
    options = parser.parse_args()

    if options.deck is None:
        print("lvs_klayout: PDK_ROOT is not set and no --deck was given")
        return 2
    if not options.deck.is_file():
        print(f"lvs_klayout: deck {options.deck} not found")
        return 2

    def run(cell):
        run_dir = options.run_dir / cell
        try:
            devices, fingers = check_cell(
                options.deck, cell,
                options.gds_dir / f"{cell}.gds", options.cdl_dir / f"{cell}.cdl", run_dir,
            )
        except (InputError, OSError) as error:
            return 2, f"{cell}: CANNOT CHECK: {error}"
        if not devices:
            return 1, f"{cell}: MISMATCH of devices, see {run_dir / 'devices' / (cell + '.lvsdb')}"
        if not fingers:
            where = run_dir / "fingers" / "deck" / f"{cell}.lvsdb"
            return 1, f"{cell}: MISMATCH of fingers, see {where}"
        return 0, f"{cell}: match, devices and fingers"

    with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
        results = list(pool.map(run, options.cells))
    for _, line in results:
        print(line)
    return max(code for code, _ in results)


if __name__ == "__main__":
    sys.exit(main())
