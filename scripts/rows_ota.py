"""The amplifier of one kit composed of its rows' extracted netlists, held against the model with
the rows' wiring.

usage: rows_ota.py KIT [--corners C1,C2,...] [--per-row] [--check] [--out FILE.md] [--jobs N]
"""
import argparse
import csv
import hashlib
import io
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

from extraction import ExtractionError, stale_inputs
from extraction import read_toml as extraction_read_toml

TEMVC = "target/release/temvc"
BENCHES = ["ac", "loop"]
# spec row: (bench, figure that it prints)
FIGURES = {"dc_gain": ("ac", "gain_db"), "gbw": ("ac", "gbw_mhz"), "phase_margin": ("loop", "pm_deg")}
PM_TOLERANCE_DEG = 1.5
GBW_TOLERANCE = 0.05
NET_TOLERANCE = 0.25
# --check holds the signal nets' estimate tighter than the page's mark, and the two sides of each
# pair to each other in the extraction
NET_CHECK_TOLERANCE = 0.10
SIGNAL_NETS = ["da", "db", "xa", "xb", "ob", "out", "inp", "inn", "t"]
PAIR_TOLERANCE = 0.05
PAIRS = [("da", "db"), ("xa", "xb")]
PER_ROW_CORNER = "ff_cold"
WIRINGS = ["none", "rows", "top"]
# a composed run of one bench at one corner takes well under a minute; this bound only stops a
# hung ngspice
SIM_TIMEOUT_S = 3600


class RowsError(Exception):
    pass


# SPICE text

def without_comment(line):
    """The line before an inline comment, which starts at a '$' or ';' that follows a blank."""
    previous = " "
    for index, character in enumerate(line):
        if character in "$;" and previous.isspace():
            return line[:index]
        previous = character
    return line


def logical_lines(text, origin):
    """(line number, line) with continuation lines joined and comments dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = without_comment(raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise RowsError(f"{origin}:{number}: continuation line with no line before it")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {line[1:].strip()}")
            continue
        lines.append((number, line))
    return lines


def subcircuits(text, origin):
    """name -> (ports, body lines) of every subcircuit of a netlist, names in lower case."""
    found = {}
    current = None
    for number, line in logical_lines(text, origin):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise RowsError(f"{origin}:{number}: .subckt inside subcircuit {current[0]}")
            if len(words) < 2:
                raise RowsError(f"{origin}:{number}: .subckt without a name")
            current = (words[1].lower(), [word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if current is None:
                raise RowsError(f"{origin}:{number}: .ends outside any subcircuit")
            name, ports, body = current
            if name in found:
                raise RowsError(f"{origin}: subcircuit {name} is defined twice")
            found[name] = (ports, body)
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise RowsError(f"{origin}: subcircuit {current[0]} has no .ends")
    return found


def spice_number(word):
    """A SPICE number with an optional scale letter and an optional F after it, as
    src/extraction.rs reads it; anything else is None."""
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)", word)
    if not match:
        return None
    suffix = match.group(2).lower()
    if suffix.startswith("meg"):
        scale, unit = 1e6, suffix[3:]
    elif suffix:
        scales = {"t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
        if suffix[0] not in scales:
            return None
        scale, unit = scales[suffix[0]], suffix[1:]
    else:
        scale, unit = 1.0, ""
    if unit not in ("", "f"):
        return None
    value = float(match.group(1)) * scale
    return value if math.isfinite(value) else None


def row_subcircuit(path, row):
    """(ports, body) of a row's subcircuit in its extracted netlist, which holds that one alone."""
    if not path.is_file():
        raise RowsError(f"no extracted netlist of {row}: {path} is missing")
    found = subcircuits(path.read_text(), str(path))
    if row not in found:
        raise RowsError(f"{path} has no .subckt {row}")
    if len(found) > 1:
        raise RowsError(f"{path} holds {len(found)} subcircuits, where the extracted {row} is one")
    return found[row]


# composition

def instances(ota_body, cell, rows, origin):
    """row -> the amplifier's nets on its ports, in the schematic's port order; every row must be
    placed exactly once."""
    placed = {}
    for line in ota_body:
        words = [word.lower() for word in line.split() if "=" not in word]
        if words[0].startswith("x") and words[-1] in rows:
            if words[-1] in placed:
                raise RowsError(f"{origin}: {cell} places {words[-1]} twice")
            placed[words[-1]] = words[1:-1]
    missing = [row for row in rows if row not in placed]
    if missing:
        raise RowsError(f"{origin}: {cell} does not place {', '.join(missing)}")
    return placed


def extracted_with_wrapper(row, schematic_ports, extracted_ports, body, origin):
    """The extracted subcircuit under ROW_extracted and a subcircuit of the row's own name and
    schematic ports that places it, its ports matched by name."""
    lacking = [port for port in schematic_ports if port not in extracted_ports]
    if lacking:
        raise RowsError(f"{origin}: the extracted {row} has no port {', '.join(lacking)} of its schematic")
    extra = [port for port in extracted_ports if port not in schematic_ports]
    if extra:
        raise RowsError(f"{origin}: the extracted {row} has port {', '.join(extra)}, which its schematic lacks")
    inner = f"{row}_extracted"
    return [
        f".subckt {inner} {' '.join(extracted_ports)}",
        *body,
        f".ends {inner}",
        f".subckt {row} {' '.join(schematic_ports)}",
        f"xextracted {' '.join(extracted_ports)} {inner}",
        f".ends {row}",
    ]


def compose(kit, cell, ota_schematic, row_schematics, extracted, title):
    """The amplifier's netlist with the rows of `extracted` (row -> netlist path) replaced by
    their extracted subcircuits and the others on their schematics."""
    ota_found = subcircuits(ota_schematic.read_text(), str(ota_schematic))
    if cell not in ota_found:
        raise RowsError(f"{ota_schematic} has no .subckt {cell}")
    ota_ports, ota_body = ota_found[cell]
    instances(ota_body, cell, list(row_schematics), str(ota_schematic))

    lines = [f"* {title}", f"* Generated by scripts/rows_ota.py for {kit}; do not edit."]
    for row, path in row_schematics.items():
        schematic = subcircuits(path.read_text(), str(path)) if path.is_file() else {}
        if row not in schematic:
            raise RowsError(f"{path} has no .subckt {row}")
        ports, body = schematic[row]
        if row in extracted:
            extracted_ports, extracted_body = row_subcircuit(extracted[row], row)
            lines += extracted_with_wrapper(row, ports, extracted_ports, extracted_body, str(extracted[row]))
        else:
            lines += [f".subckt {row} {' '.join(ports)}", *body, f".ends {row}"]
    lines += [f".subckt {cell} {' '.join(ota_ports)}", *ota_body, f".ends {cell}"]
    return "\n".join(lines) + "\n"


def config_copy(text, cell, schematic):
    """The configuration with one cell's schematic replaced, checked by reading it back."""
    blocks = re.split(r"(?m)^(?=\[)", text)
    changed = 0
    for index, block in enumerate(blocks):
        if block.startswith("[[cell]]") and re.search(rf'(?m)^name\s*=\s*"{re.escape(cell)}"\s*$', block):
            blocks[index], count = re.subn(r'(?m)^schematic\s*=\s*".*"\s*$', f'schematic = "{schematic}"', block)
            changed += count
    if changed != 1:
        raise RowsError(f"the configuration has {changed} schematic lines of cell {cell}, where one is replaced")
    copy = "".join(blocks)
    cells = [entry for entry in tomllib.loads(copy).get("cell", []) if entry.get("name") == cell]
    if len(cells) != 1 or cells[0].get("schematic") != schematic:
        raise RowsError(f"the copied configuration does not point cell {cell} at {schematic}")
    return copy


# extracted capacitance

def net_of(node, ports):
    """The port whose net a node is a piece of (the port or PORT__*), or None."""
    for port in ports:
        if node == port or node.startswith(port + "__"):
            return port
    return None


def row_capacitance(ports, body, origin):
    """port -> F of every capacitor with exactly one end on one of the port's pieces; a capacitor
    between two nets counts on each, one between two pieces of a net on neither."""
    totals = {port: 0.0 for port in ports}
    count = 0
    for line in body:
        words = line.split()
        if not words[0].lower().startswith("c"):
            continue
        if len(words) != 4:
            raise RowsError(f"{origin}: capacitor line '{line}' is not 'Cname node node value'")
        farads = spice_number(words[3])
        if farads is None:
            raise RowsError(f"{origin}: capacitor {words[0]}: value '{words[3]}' is not a number")
        count += 1
        first, second = net_of(words[1].lower(), ports), net_of(words[2].lower(), ports)
        if first == second:
            continue
        for net in (first, second):
            if net is not None:
                totals[net] += farads
    if count == 0:
        raise RowsError(f"{origin}: no capacitor, so no wiring was extracted")
    return totals


def net_capacitance(placed, netlists):
    """net -> {row: F} over the rows, each row's ports named by the amplifier's nets on them."""
    by_net = {}
    for row, path in netlists.items():
        ports, body = row_subcircuit(path, row)
        schematic_ports = placed[row]["ports"]
        nets = dict(zip(schematic_ports, placed[row]["nets"]))
        unplaced = [port for port in ports if port not in nets]
        if unplaced:
            raise RowsError(f"{path}: port {', '.join(unplaced)} of {row} is not a port of its schematic")
        for port, farads in row_capacitance(ports, body, str(path)).items():
            by_net.setdefault(nets[port], {})
            by_net[nets[port]][row] = by_net[nets[port]].get(row, 0.0) + farads
    return by_net


# figures

def read_csv(text, header, origin):
    """The records of a CSV with exactly this header; a short or long line fails."""
    reader = csv.reader(io.StringIO(text))
    lines = list(reader)
    if not lines or lines[0] != header:
        raise RowsError(f"{origin}: the header is not {','.join(header)}")
    records = []
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != len(header):
            raise RowsError(f"{origin}:{number}: {len(fields)} fields, where {len(header)} are expected")
        records.append((number, dict(zip(header, fields))))
    return records


def finite_number(text, origin):
    try:
        value = float(text)
    except ValueError:
        raise RowsError(f"{origin}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise RowsError(f"{origin}: '{text}' is not a finite number")
    return value


def nominal(where, vdd_of):
    """Whether a values.csv place is a corner's nominal conditions: the corner and the load,
    and at most dvcm at 0 and the corner's own supply, which a run limited by --at names."""
    if len(where) < 2 or not where[1].startswith("cload="):
        return False
    for extra in where[2:]:
        key, _, value = extra.partition("=")
        try:
            number = float(value)
        except ValueError:
            return False
        if key == "dvcm" and number == 0.0:
            continue
        if key == "vdd" and vdd_of is not None and where[0] in vdd_of and abs(number - vdd_of[where[0]]) < 1e-9:
            continue
        return False
    return True


def nominal_figures(text, netlist, origin, vdd_of=None):
    """(row, corner) -> value of signoff's values.csv at nominal conditions, for the rows of
    FIGURES; figures of another netlist fail."""
    figures = {}
    for number, record in read_csv(text, ["row", "where", "value", "unit", "netlist"], origin):
        if record["row"] not in FIGURES:
            continue
        where = record["where"].split()
        if not nominal(where, vdd_of):
            continue
        if record["netlist"] != netlist:
            raise RowsError(f"{origin}:{number}: {record['row']} was simulated on '{record['netlist']}', not the {netlist}")
        key = (record["row"], where[0])
        if key in figures:
            raise RowsError(f"{origin}:{number}: a second {record['row']} at {where[0]}")
        figures[key] = finite_number(record["value"], f"{origin}:{number}")
    return figures


def model_figures(text, origin):
    """(row, corner) -> value of `temvc model --csv`."""
    figures = {}
    for number, record in read_csv(text, ["row", "corner", "value"], origin):
        figures[(record["row"], record["corner"])] = finite_number(record["value"], f"{origin}:{number}")
    if not figures:
        raise RowsError(f"{origin}: no figure")
    return figures


def wiring_estimate(text, rows, origin):
    """net -> {cell: fF} of `temvc wiring --csv`, the cell a row or the top cell (ota)."""
    estimate = {}
    for number, record in read_csv(text, ["net", "cell", "cap_ff"], origin):
        if record["cell"] not in rows and record["cell"] != "ota":
            raise RowsError(f"{origin}:{number}: cell '{record['cell']}' is neither a row nor ota")
        farads = finite_number(record["cap_ff"], f"{origin}:{number}")
        if farads < 0:
            raise RowsError(f"{origin}:{number}: negative capacitance {farads} fF")
        cells = estimate.setdefault(record["net"].lower(), {})
        if record["cell"] in cells:
            raise RowsError(f"{origin}:{number}: a second {record['net']} in {record['cell']}")
        cells[record["cell"]] = farads
    if not estimate:
        raise RowsError(f"{origin}: no net")
    return estimate


def size_page_figures(text, corners):
    """(row, corner) -> schematic figure of doc/size_KIT.md, or None unless every one wanted is
    read from exactly one table line."""
    header = "| row | corner | model | schematic | model error |"
    if text.count(header) != 1:
        return None
    found = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 5 or cells[0] not in FIGURES or cells[1] not in corners:
            continue
        try:
            value = float(cells[3])
        except ValueError:
            return None
        if (cells[0], cells[1]) in found or not math.isfinite(value):
            return None
        found[(cells[0], cells[1])] = value
    wanted = {(row, corner) for row in FIGURES for corner in corners}
    return found if wanted <= set(found) else None


def git(*arguments):
    result = subprocess.run(["git", *arguments], capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else None


def size_page_is_current(kit, page):
    """Whether doc/size_KIT.md and the design files are committed unchanged and the page is no
    older than the last change of the design."""
    design = f"designs/{kit}"
    if git("status", "--porcelain", "--", str(page), design) != "":
        return False
    page_time, design_time = git("log", "-1", "--format=%ct", "--", str(page)), git("log", "-1", "--format=%ct", "--", design)
    return bool(page_time and design_time) and int(page_time) >= int(design_time)


# checks

def within(model, reference, row):
    """Whether a model figure is within its tolerance of the reference: the phase margin in
    degrees, the GBW relative to the reference."""
    if row == "phase_margin":
        return abs(model - reference) <= PM_TOLERANCE_DEG
    if row == "gbw":
        return abs(model - reference) <= GBW_TOLERANCE * abs(reference)
    raise ValueError(f"no tolerance for {row}")


def misses(model, reference, corners, label):
    """The lines of every phase margin or GBW of the model outside its tolerance."""
    lines = []
    for corner in corners:
        for row in ("phase_margin", "gbw"):
            held, against = model[(row, corner)], reference[(row, corner)]
            if not within(held, against, row):
                lines.append(f"{label} at {corner}: {row} {held:.4g} in the model against {against:.4g}")
    return lines


def net_misses(estimate, by_net, rows):
    """Lines of every signal net whose estimate over the rows is outside NET_CHECK_TOLERANCE of
    its extracted capacitance there, and of every pair whose extracted sides differ by more than
    PAIR_TOLERANCE; a signal net missing on either side is a miss too."""
    lines = []
    extracted = {net: sum(values.values()) * 1e15 for net, values in by_net.items()}
    for net in SIGNAL_NETS:
        estimated = sum(value for cell, value in estimate.get(net, {}).items() if cell in rows)
        if net not in extracted or net not in estimate:
            lines.append(f"net {net}: no {'extracted capacitance' if net not in extracted else 'estimate'} in the rows")
        elif abs(estimated - extracted[net]) > NET_CHECK_TOLERANCE * extracted[net]:
            lines.append(f"net {net}: {estimated:.2f} fF estimated against {extracted[net]:.2f} fF extracted in the rows")
    for first, second in PAIRS:
        if first in extracted and second in extracted:
            mean = (extracted[first] + extracted[second]) / 2
            if abs(extracted[first] - extracted[second]) > PAIR_TOLERANCE * mean:
                lines.append(f"pair {first}/{second}: {extracted[first]:.2f} against {extracted[second]:.2f} fF extracted in the rows")
    return lines


def check(models, composed, top_extracted, corners, kit, pending, nets=()):
    """Exit status and lines of --check: a miss fails unless signoff/pending lists it."""
    found = misses(models["rows"], composed, corners, "rows' wiring against the composed amplifier")
    found += misses(models["top"], top_extracted, corners, "top cell's wiring against the extracted top cell")
    found += list(nets)
    if not found:
        return 0, [f"the model holds the composed and extracted figures at {', '.join(corners)}"]
    key = f"temvc:miss:rows_ota_{kit}"
    if pending.is_file() and listed_miss(pending.read_text(), key):
        return 0, [*found, f"the miss is listed in {pending} ({key})"]
    return 1, found


def listed_miss(pending_text, key):
    """Whether signoff/pending holds a row of this key."""
    for line in pending_text.splitlines():
        words = line.split()
        if words and not line.lstrip().startswith("#") and words[0] == key:
            return True
    return False


# simulation

def simulate(job):
    """Figures of one `signoff sim` run: (row, corner) -> value at nominal conditions."""
    label, config, bench, corner, vdd, folder = job
    # the corner's nominal supply and input common mode only: the low-supply and dvcm points of
    # the own rows are not read here
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--schematic", "--samples", "0",
               "--at", f"vdd={vdd:g}", "--at", "dvcm=0", "-j", "1", "--out", str(folder)]
    start = time.monotonic()
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=SIM_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise RowsError(f"{' '.join(command)} ran over {SIM_TIMEOUT_S} s") from None
    seconds = time.monotonic() - start
    folder.with_suffix(".log").write_text(result.stdout + result.stderr)
    # signoff sim exits 1 when a row misses, which is a figure all the same
    lines = result.stdout.rstrip().splitlines()
    finished = bool(lines) and lines[-1].startswith("Not a sign-off")
    if result.returncode not in (0, 1) or not finished:
        raise RowsError(f"{' '.join(command)} failed (exit {result.returncode}), see {folder.with_suffix('.log')}")
    values = folder / "spec" / "values.csv"
    if not values.is_file():
        raise RowsError(f"{' '.join(command)} wrote no {values}")
    figures = nominal_figures(values.read_text(), "schematic", str(values), {corner: vdd})
    wanted = [row for row, (source, _) in FIGURES.items() if source == bench]
    lacking = [row for row in wanted if (row, corner) not in figures]
    if lacking:
        raise RowsError(f"{' '.join(command)} printed no {', '.join(lacking)} at {corner}")
    shown = ", ".join(f"{row} {figures[(row, corner)]:.4g}" for row in wanted)
    print(f"{label} {bench} {corner}: {shown} ({seconds:.1f} s)", flush=True)
    return {key: value for key, value in figures.items() if key[0] in wanted}


def run_all(jobs, workers):
    """label -> (row, corner) -> value over every job, side by side."""
    results = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(simulate, job): job for job in jobs}
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
        failed = [future for future in done if future.exception() is not None]
        if failed:
            # the runs not started yet are dropped, the running ones finish
            pool.shutdown(cancel_futures=True)
            raise failed[0].exception()
        for future, job in futures.items():
            results.setdefault(job[0], {}).update(future.result())
    return results


def run_command(command):
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RowsError(f"{' '.join(command)} failed (exit {result.returncode}): {result.stderr.strip()}")
    return result.stdout


# page

def run_name(kit, report_json, day):
    """The signoff run by its day and its design files: their last commit when the checkout holds
    them unchanged, and always the digest of what the run read."""
    inputs = json.loads(Path(report_json).read_text())["inputs"]
    design = sorted((path, digest) for path, digest in inputs.items() if path.startswith(("designs/", "build/netlist/")))
    digest = hashlib.sha256("".join(f"{path} {value}\n" for path, value in design).encode()).hexdigest()[:12]
    commit = None
    if git("status", "--porcelain", "--", f"designs/{kit}") == "":
        commit = git("log", "-1", "--format=%h", "--", f"designs/{kit}")
    held = f"design files of commit {commit}, digest {digest}" if commit else f"design files of digest {digest}"
    return f"signoff run signoff/ota_{kit}.toml of {day} ({held})"


def ratio_text(estimate, extracted):
    if estimate is None or extracted is None or extracted == 0:
        return "none", True
    ratio = estimate / extracted
    return f"{ratio:.2f}", abs(ratio - 1) > NET_TOLERANCE


def page(kit, run, command, corners, rows, by_net, estimate, schematic, schematic_source, models, composed,
         per_row, top_extracted):
    """The markdown page."""
    lines = [
        f"# The amplifier of {kit} composed of its extracted rows",
        "",
        f"Here the amplifier is simulated with each of its {len(rows)} rows replaced by that row's own RC extraction,"
        " the rows joined by ideal wires, so the figures carry the wiring inside the rows and none of the"
        " columns of the top cell. We hold the model with the rows' wiring estimate to them. The row netlists"
        f" are those of {run}. The page was written by `{command}`, which runs `signoff sim` on the ac and"
        f" loop benches with `--schematic --samples 0` on a copy of signoff/ota_{kit}.toml whose ota cell"
        f" points at the composed netlist (build/rows_ota/{kit}/ota_rows.spice).",
        "",
        "## Wiring capacitance of each net",
        "",
        f"The estimate is that of `temvc wiring --kit {kit} --csv`, summed over the {len(rows)} rows. The extracted"
        " figure is the sum of every capacitor with one end on the net in the rows' netlists: a capacitor"
        " between two nets counts on each, and one between two pieces of the same net counts on neither."
        f" A net whose estimate is more than {NET_TOLERANCE * 100:.0f} % away from its extracted capacitance is"
        " marked.",
        "",
        "| net | estimate | extracted | extracted by row | estimate / extracted | outside |",
        "|---|---|---|---|---|---|",
    ]
    in_rows = {net: [value for cell, value in cells.items() if cell in rows] for net, cells in estimate.items()}
    for net in sorted(set(by_net) | {net for net, values in in_rows.items() if values}):
        extracted = sum(by_net[net].values()) * 1e15 if net in by_net else None
        rows_estimate = sum(in_rows[net]) if in_rows.get(net) else None
        ratio, outside = ratio_text(rows_estimate, extracted)
        parts = ", ".join(f"{value * 1e15:.1f} in {row}" for row, value in sorted(by_net.get(net, {}).items(), key=lambda item: -item[1]))
        lines.append(
            f"| {net} | {'none' if rows_estimate is None else f'{rows_estimate:.1f} fF'}"
            f" | {'none' if extracted is None else f'{extracted:.1f} fF'} | {parts or 'none'} | {ratio} | {'yes' if outside else ''} |"
        )

    lines += [
        "",
        "## Gain, GBW and phase margin",
        "",
        f"The model is `temvc model --kit {kit} --csv` without the wiring (`--wiring none`) and with the rows'"
        f" wiring (`--wiring rows`). {schematic_source} The model with the rows' wiring must hold the composed"
        f" phase margin within {PM_TOLERANCE_DEG} deg and the composed GBW within {GBW_TOLERANCE * 100:.0f} %.",
    ]
    units = {"dc_gain": ("gain", "dB"), "gbw": ("GBW", "MHz"), "phase_margin": ("phase margin", "deg")}
    for corner in corners:
        lines += [
            "",
            f"### {corner}",
            "",
            "| figure | schematic | model, no wiring | model, rows' wiring | composed | model against composed |",
            "|---|---|---|---|---|---|",
        ]
        for row, (name, unit) in units.items():
            held, against = models["rows"][(row, corner)], composed[(row, corner)]
            error = f"{(held - against) / against * 100:+.1f} %" if row == "gbw" else f"{held - against:+.2f} {unit}"
            lines.append(
                f"| {name} ({unit}) | {schematic[(row, corner)]:.2f} | {models['none'][(row, corner)]:.2f}"
                f" | {held:.2f} | {against:.2f} | {error} |"
            )

    if per_row:
        reference = schematic[("phase_margin", PER_ROW_CORNER)]
        lines += [
            "",
            "## One row extracted at a time",
            "",
            f"At {PER_ROW_CORNER}, one row is extracted and the others stay on their schematics"
            f" (designs/{kit}/ROW.spice). The drop is the schematic's phase margin ({reference:.2f} deg) less"
            " the composed one.",
            "",
            "| row | phase margin | drop | GBW | gain |",
            "|---|---|---|---|---|",
        ]
        for row in rows:
            figures = per_row[row]
            margin = figures[("phase_margin", PER_ROW_CORNER)]
            lines.append(
                f"| {row} | {margin:.2f} deg | {reference - margin:.2f} deg | {figures[('gbw', PER_ROW_CORNER)]:.2f} MHz"
                f" | {figures[('dc_gain', PER_ROW_CORNER)]:.2f} dB |"
            )

    lines += [
        "",
        "## Model with the top cell's wiring",
        "",
        "With `--wiring top` the model also carries the columns of the top cell, so it is held to the extracted"
        " top cell of the same signoff run (its spec/values.csv at nominal conditions), with the same tolerances."
        " No simulation is run for this table.",
        "",
        "| corner | phase margin, model | phase margin, extracted | difference | GBW, model | GBW, extracted | error |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        margin, margin_top = models["top"][("phase_margin", corner)], top_extracted[("phase_margin", corner)]
        gbw, gbw_top = models["top"][("gbw", corner)], top_extracted[("gbw", corner)]
        lines.append(
            f"| {corner} | {margin:.2f} deg | {margin_top:.2f} deg | {margin - margin_top:+.2f} deg"
            f" | {gbw:.2f} MHz | {gbw_top:.2f} MHz | {(gbw - gbw_top) / gbw_top * 100:+.1f} % |"
        )
    return "\n".join(lines) + "\n"


# main

def arguments(argv):
    parser = argparse.ArgumentParser(prog="rows_ota.py", description="the amplifier composed of its extracted rows")
    parser.add_argument("kit")
    parser.add_argument("--corners", help="corners with commas between them; default: every corner of the limits file")
    parser.add_argument("--per-row", action="store_true", help=f"also one row extracted at a time, at {PER_ROW_CORNER}")
    parser.add_argument("--check", action="store_true", help="hold the model to the composed and extracted figures")
    parser.add_argument("--out", help="the page; default doc/rows_ota_KIT.md")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="signoff sim runs side by side")
    return parser.parse_args(argv)


def read_toml(path):
    try:
        return extraction_read_toml(path)
    except ExtractionError as error:
        raise RowsError(str(error)) from None


def main(argv):
    options = arguments(argv[1:])
    kit = options.kit
    out = Path(options.out or f"doc/rows_ota_{kit}.md")
    config_path = Path(f"signoff/ota_{kit}.toml")
    config = read_toml(config_path)
    rows = [row.lower() for row in config.get("library", {}).get("cells", [])]
    if not rows:
        raise RowsError(f"{config_path} lists no [library] cells")
    cell = "ota"
    limits = read_toml(f"signoff/ota_{kit}.limits.toml")
    figures = {row.get("name"): row.get("figure") for row in limits.get("spec", [])}
    for row, (bench, figure) in FIGURES.items():
        if figures.get(row) != f"{bench}.{figure}":
            raise RowsError(f"signoff/ota_{kit}.limits.toml has no row {row} of {bench}.{figure}")
    known = [corner["name"] for corner in limits.get("corner", [])]
    vdd_of = {corner["name"]: float(corner["vdd"]) for corner in limits.get("corner", []) if "vdd" in corner}
    corners = options.corners.split(",") if options.corners else known
    unknown = [corner for corner in corners if corner not in known]
    if unknown or not corners:
        raise RowsError(f"corner {', '.join(unknown) or '(none)'} is not one of signoff/ota_{kit}.limits.toml")
    if options.per_row and PER_ROW_CORNER not in known:
        raise RowsError(f"signoff/ota_{kit}.limits.toml has no corner {PER_ROW_CORNER} for --per-row")
    if options.jobs < 1:
        raise RowsError("--jobs must be at least 1")

    # copies first, before any signoff command can empty the run folder
    run_dir = Path(f"build/signoff/ota_{kit}")
    aside = Path(f"build/rows_ota/{kit}")
    sources = {row: run_dir / "netlists" / f"{row}.spice" for row in rows}
    for row, path in sources.items():
        if not path.is_file():
            raise RowsError(f"no extracted netlist of {row}: {path} is missing; run `signoff run {config_path}` first")
        row_subcircuit(path, row)
    for path in (run_dir / "report.json", run_dir / "spec" / "values.csv"):
        if not path.is_file():
            raise RowsError(f"no {path}: run `signoff run {config_path}` first")
    try:
        stale = stale_inputs(run_dir / "report.json")
    except ExtractionError as error:
        raise RowsError(str(error)) from None
    if stale:
        raise RowsError(f"the last signoff run read other versions of {', '.join(stale)}: run it again first")
    shutil.rmtree(aside, ignore_errors=True)
    (aside / "netlists").mkdir(parents=True)
    netlists = {}
    for row, path in sources.items():
        netlists[row] = aside / "netlists" / f"{row}.spice"
        shutil.copy2(path, netlists[row])
    shutil.copy2(run_dir / "report.json", aside / "report.json")
    shutil.copy2(run_dir / "spec" / "values.csv", aside / "values.csv")
    day = time.strftime("%Y-%m-%d", time.gmtime((aside / "values.csv").stat().st_mtime))

    # composed netlists and their configurations
    ota_schematic = Path(f"build/netlist/{kit}/ota.spice")
    if not ota_schematic.is_file():
        raise RowsError(f"no {ota_schematic}: run `make netlist KIT={kit}` first")
    row_schematics = {row: Path(f"designs/{kit}/{row}.spice") for row in rows}
    config_text = config_path.read_text()
    variants = {"composed": (dict(netlists), aside / "ota_rows.spice", aside / f"ota_{kit}.toml")}
    if options.per_row:
        for row in rows:
            variants[row] = ({row: netlists[row]}, aside / f"ota_{row}.spice", aside / f"ota_{kit}_{row}.toml")
    for label, (extracted, netlist, copy) in variants.items():
        which = "every row" if label == "composed" else label
        netlist.write_text(compose(kit, cell, ota_schematic, row_schematics, extracted, f"ota of {kit} with {which} extracted"))
        copy.write_text(config_copy(config_text, cell, str(netlist)))

    # extracted capacitance on each net of the rows
    ota_found = subcircuits(ota_schematic.read_text(), str(ota_schematic))
    placed_nets = instances(ota_found[cell][1], cell, rows, str(ota_schematic))
    placed = {}
    for row in rows:
        ports = subcircuits(row_schematics[row].read_text(), str(row_schematics[row]))[row][0]
        if len(ports) != len(placed_nets[row]):
            raise RowsError(f"{ota_schematic}: {row} is placed with {len(placed_nets[row])} nets for {len(ports)} ports")
        placed[row] = {"ports": ports, "nets": placed_nets[row]}
    by_net = net_capacitance(placed, netlists)
    for net in sorted(by_net):
        parts = ", ".join(f"{value * 1e15:.2f} in {row}" for row, value in by_net[net].items())
        print(f"extracted {net}: {sum(by_net[net].values()) * 1e15:.2f} fF ({parts})", flush=True)

    # schematic figures, from doc/size_KIT.md where it holds them for this design
    size_page = Path(f"doc/size_{kit}.md")
    schematic_corners = sorted(set(corners) | ({PER_ROW_CORNER} if options.per_row else set()), key=known.index)
    schematic = None
    if size_page.is_file() and size_page_is_current(kit, size_page):
        schematic = size_page_figures(size_page.read_text(), schematic_corners)
    if schematic is not None:
        schematic_source = f"The schematic figures are those of {size_page} (`make size KIT={kit}`)."
    else:
        schematic_source = f"The schematic figures are simulated here with signoff/ota_{kit}.toml."

    # simulations
    jobs = []
    simulations = aside / "sim"
    for corner in corners:
        for bench in BENCHES:
            jobs.append(("composed", variants["composed"][2], bench, corner, vdd_of[corner], simulations / "composed" / f"{bench}_{corner}"))
    if options.per_row:
        for row in rows:
            for bench in BENCHES:
                jobs.append((row, variants[row][2], bench, PER_ROW_CORNER, vdd_of[PER_ROW_CORNER], simulations / row / f"{bench}_{PER_ROW_CORNER}"))
    if schematic is None:
        for corner in schematic_corners:
            for bench in BENCHES:
                jobs.append(("schematic", config_path, bench, corner, vdd_of[corner], simulations / "schematic" / f"{bench}_{corner}"))
    for job in jobs:
        job[5].parent.mkdir(parents=True, exist_ok=True)
    results = run_all(jobs, options.jobs)
    composed = results["composed"]
    if schematic is None:
        schematic = results["schematic"]

    # model and wiring estimate
    models = {}
    for wiring in WIRINGS:
        command = [TEMVC, "model", "--kit", kit, "--csv", "--wiring", wiring]
        models[wiring] = model_figures(run_command(command), " ".join(command))
        lacking = [f"{row} at {corner}" for row in FIGURES for corner in corners if (row, corner) not in models[wiring]]
        if lacking:
            raise RowsError(f"{' '.join(command)} printed no {', '.join(lacking)}")
    command = [TEMVC, "wiring", "--kit", kit, "--csv"]
    estimate = wiring_estimate(run_command(command), rows, " ".join(command))

    # the extracted top cell of the same run
    top_extracted = nominal_figures((aside / "values.csv").read_text(), "layout", str(aside / "values.csv"))
    lacking = [f"{row} at {corner}" for row in ("phase_margin", "gbw") for corner in corners if (row, corner) not in top_extracted]
    if lacking:
        raise RowsError(f"{aside / 'values.csv'} has no {', '.join(lacking)}")

    run = run_name(kit, aside / "report.json", day)
    command = f"scripts/rows_ota.py {' '.join(argv[1:])}"
    per_row = {row: results[row] for row in rows} if options.per_row else None
    text = page(kit, run, command, corners, rows, by_net, estimate, schematic, schematic_source, models, composed,
                per_row, top_extracted)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(out)

    if not options.check:
        return 0
    nets = net_misses(estimate, by_net, rows)
    status, lines = check(models, composed, top_extracted, corners, kit, Path("signoff/pending"), nets)
    print("\n".join(lines))
    return status


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except RowsError as error:
        print(f"rows_ota: {error}", file=sys.stderr)
        sys.exit(1)
