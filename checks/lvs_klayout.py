"""LVS of a kit's cells with the kit's own KLayout deck. Exit 0 when every cell matches,
1 when a cell does not, 2 when a cell can't be checked.

Each cell is compared twice: once as the deck runs by default, which combines parallel fingers
and so compares only each device's total W and L, and once finger by finger, with the deck's
simplify step (and with it the combining) off and the CDL's finger count (ng on SG13G2, nf on
SKY130) written out as one device line a finger (CELL.fingers.cdl in the run folder). The second
pass catches a finger count changed at the same total width.

usage: lvs_klayout.py [--kit KIT] --gds-dir DIR --cdl-dir DIR --run-dir DIR [--deck run_lvs.py] CELL...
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


# Deck, switches and CDL dialect of each kit. Deck arguments are formatted with gds, cdl, cell
# and run_dir; "units" turns a length's suffix into um and "written" is the suffix we write.
KITS = {
    "sg13g2": {
        "deck": "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py",
        "inputs": ["--layout={gds}", "--netlist={cdl}", "--topcell={cell}", "--run_dir={run_dir}"],
        "devices": [],
        "fingers": ["--no_simplify"],
        "log": "{cell}.log",
        "mismatch_exit": 0,
        "unset": [],
        "finger_count": "ng",
        "units": {"": 1e6, "u": 1.0, "n": 1e-3},
        "written": "u",
        "call_slash": True,
    },
    "sky130": {
        "deck": "sky130A/libs.tech/klayout/lvs/run_lvs.py",
        # --set_scale scales the extracted W and L by 1e6, to meet the CDL's bare um that the
        # reader takes as metres. The deck puts every NMOS body on one global substrate net,
        # which --lvs_sub names after our ground so that it joins vss.
        "inputs": ["--design={gds}", "--net={cdl}", "--report={run_dir}/{cell}",
                   "--output_netlist={run_dir}/{cell}.cir", "--thr=1", "--set_scale", "--lvs_sub=vss"],
        # the layout's parallel end dummies are combined, so the CDL's must be as well
        "devices": ["--set_schematic_simplify"],
        # The deck has no switch for simplify alone. Any of these turns it off, and together
        # they run its steps except the combining.
        "fingers": ["--set_top_lvl_pins", "--set_purge", "--set_purge_nets"],
        "log": "deck.out",
        "mismatch_exit": 1,
        # With PDK_ROOT set, run_lvs.py looks for sky130.lvs in $PDK_ROOT/$PDK, where the kit
        # does not install it. Without both it takes its own folder.
        "unset": ["PDK_ROOT", "PDK"],
        "finger_count": "nf",
        "units": {"": 1.0},
        "written": "",
        # KLayout's reader takes the "/" of a CDL subcircuit call for a net
        "call_slash": False,
    },
}

# the kit of callers that give no --kit (scripts/row_variants.sh)
DEFAULT_KIT = "sg13g2"

VALUE = re.compile(r"^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-z]?)$")

# SKY130's run_lvs.py hands its paths to a shell unquoted
PLAIN_PATH = re.compile(r"^[\w./+-]+$")


def length_um(text, where, kit=DEFAULT_KIT):
    found = VALUE.match(text.lower())
    units = KITS[kit]["units"]
    if not found or found.group(2) not in units:
        raise InputError(f"{where}: can't read the length '{text}'")
    return float(found.group(1)) * units[found.group(2)]


def expand_fingers(cdl_text, where, kit=DEFAULT_KIT):
    """The CDL with every M line of n fingers written as n lines of one finger each."""
    dialect = KITS[kit]
    count = dialect["finger_count"]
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
        unknown = set(params) - {"w", "l", count}
        if unknown or "w" not in params or "l" not in params:
            raise InputError(f"{at}: parameters must be w, l and optional {count}, got {sorted(params)}")
        w_um = length_um(params["w"], at, kit)
        fingers = params.get(count, "1")
        if not fingers.isdigit() or int(fingers) < 1:
            raise InputError(f"{at}: {count} must be a whole count of at least 1, got '{fingers}'")
        fingers = int(fingers)
        for name in ("w", "l"):
            if length_um(params[name], at, kit) <= 0:
                raise InputError(f"{at}: {name} must be positive, got '{params[name]}'")
        for finger in range(fingers):
            out.append(f"{fields[0]}_f{finger} {' '.join(fields[1:6])} "
                       f"w={w_um / fingers:.6g}{dialect['written']} l={params['l']} {count}=1")
    return "\n".join(out) + "\n"


def default_deck(kit):
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    return Path(root) / KITS[kit]["deck"]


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


def run_deck(kit, deck, cell, gds, cdl, run_dir, switches):
    run_dir.mkdir(parents=True)
    dialect = KITS[kit]
    paths = {"gds": gds.resolve(), "cdl": cdl.resolve(), "cell": cell, "run_dir": run_dir.resolve()}
    for name, value in {**paths, "deck": deck.resolve()}.items():
        if not PLAIN_PATH.match(str(value)):
            raise InputError(f"{cell}: the {name} '{value}' holds a character that the deck can't take")
    command = [sys.executable, str(deck.resolve())]
    command += [argument.format(**paths) for argument in dialect["inputs"]] + list(switches)
    environment = {key: value for key, value in os.environ.items() if key not in dialect["unset"]}
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=DECK_TIMEOUT_S,
                                cwd=run_dir, env=environment)
    except subprocess.TimeoutExpired:
        raise InputError(f"{cell}: the deck ran over {DECK_TIMEOUT_S} s")
    out = run_dir / "deck.out"
    out.write_text(result.stdout + result.stderr)

    # SG13G2's run_lvs.py exits 0 on a mismatch and SKY130's exits 1, so only the log decides
    if result.returncode not in (0, dialect["mismatch_exit"]):
        raise InputError(f"{cell}: the deck exited with {result.returncode}, see {out}")
    matched = read_outcome(run_dir / dialect["log"].format(cell=cell))
    if result.returncode != (0 if matched else dialect["mismatch_exit"]):
        outcome = "match" if matched else "mismatch"
        raise InputError(f"{cell}: the deck exited with {result.returncode} on a {outcome}, see {out}")
    return matched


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


def without_call_slash(cdl_text):
    """The CDL with the "/" before the cell of every X line taken out."""
    out = []
    for line in cdl_text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and "/" in words:
            words.remove("/")
            line = " ".join(words)
        out.append(line)
    return "\n".join(out) + "\n"


def check_cell(kit, deck, cell, gds, cdl, run_dir):
    """(devices matched, fingers matched); the finger pass runs only after a device match."""
    for path, what in ((gds, "GDS"), (cdl, "CDL")):
        if not path.is_file():
            raise InputError(f"{cell}: {what} file {path} not found")
    whole = with_subcells(cdl, cdl.parent)
    fingers_cdl = expand_fingers(whole, str(cdl), kit)
    if not KITS[kit]["call_slash"]:
        whole, fingers_cdl = without_call_slash(whole), without_call_slash(fingers_cdl)

    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    cdl = run_dir / f"{cell}.cdl"
    cdl.write_text(whole)
    if not run_deck(kit, deck, cell, gds, cdl, run_dir / "devices", KITS[kit]["devices"]):
        return False, False
    (run_dir / "fingers").mkdir(parents=True)
    expanded = run_dir / "fingers" / f"{cell}.fingers.cdl"
    expanded.write_text(fingers_cdl)
    return True, run_deck(kit, deck, cell, gds, expanded, run_dir / "fingers" / "deck", KITS[kit]["fingers"])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--kit", default=DEFAULT_KIT)
    parser.add_argument("--gds-dir", type=Path, required=True)
    parser.add_argument("--cdl-dir", type=Path, required=True)
    parser.add_argument("--run-dir", type=Path, required=True)
    parser.add_argument("--deck", type=Path)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("cells", nargs="+")
    options = parser.parse_args()

    if options.kit not in KITS:
        print(f"lvs_klayout: no deck is known for the kit '{options.kit}'; known: {', '.join(sorted(KITS))}")
        return 2
    options.deck = options.deck or default_deck(options.kit)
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
                options.kit, options.deck, cell,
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
