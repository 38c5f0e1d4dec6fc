"""doc/datasheet_KIT.md and its plots, from designs/KIT/figures.csv and the decks of the signoff run it names.

usage: datasheet.py KIT [--run-dir DIR] [--figures CSV] [--out MD] [--front CSV] [--gds GDS] [--check]
"""
import argparse
import csv
import difflib
import io
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy

import crossings
import figures
import kit_spice

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import thd  # noqa: E402

PLACE = "tt cload=5e-12"
PLACE_FOLDER = "tt_cload_5e-12"
PLOTS = ["bode", "step", "thd", "front", "layout"]
PINS = ["vdd", "vss", "inp", "inn", "out", "ibias"]
# the fall of phase margin behind a source resistance was read on the extracted SG13G2 top cell only
SOURCE_RESISTANCE = {
    "sg13g2": "; a source resistance at inp lowers the phase margin, as the voltage combiner puts loop signal "
              "on the input pair's gate capacitance",
}
NETLISTS = {"schematic": "schematic", "layout": "extracted"}
MAX_SVG_BYTES = 300_000
# ngspice runs each of the three decks in seconds; this bound only stops a hung run
RUN_TIMEOUT_S = 600


class DatasheetError(Exception):
    pass


def relative(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(path)


def run_words(run_line):
    """'signoff run ... of DATE UTC' and its verdict from the first line of figures.csv."""
    run = run_line.removeprefix("Figures of ")
    name, _, verdict = run.rpartition(", ")
    return (name, verdict) if name else (run, "")


def number(value):
    return f"{value:.4g}"


# specification rows

def spec_rows(kit):
    """Every [[spec]] row of the locked limits and of the configuration, in that order."""
    limits_path, config_path = Path(f"signoff/ota_{kit}.limits.toml"), Path(f"signoff/ota_{kit}.toml")
    for path in (limits_path, config_path):
        if not path.is_file():
            raise DatasheetError(f"{path} not found")
    try:
        texts = [path.read_text() for path in (limits_path, config_path)]
        bounds = figures.limits(*texts)
        rows = [row for text in texts for row in tomllib.loads(text).get("spec", [])]
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise DatasheetError(f"cannot read the [[spec]] rows of {limits_path} and {config_path}: {error}") from None
    names = [row["name"] for row in rows]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise DatasheetError(f"rows {', '.join(doubled)} are in both {limits_path} and {config_path}")
    for row in rows:
        row["min"], row["max"] = bounds[row["name"]]
    return rows


def has_limit(row):
    return row["min"] is not None or row["max"] is not None


def assess(entries, least, greatest):
    """(worst entry, distance inside the limit in the row's unit, the same in % of the limit).
    A distance below zero is outside. On a row with both limits the nearer side counts; ties go
    to the first entry in the file."""
    values = [entry["value"] for entry in entries]
    found = []
    if least is not None:
        worst = figures.worst(values, least, None)
        found.append((worst - least, least, worst))
    if greatest is not None:
        worst = figures.worst(values, None, greatest)
        found.append((greatest - worst, greatest, worst))
    distance, limit, worst = min(found, key=lambda side: side[0])
    entry = next(entry for entry in entries if entry["value"] == worst)
    percent = 100 * distance / abs(limit) if limit else None
    return entry, distance, percent


def limit_text(least, greatest):
    if least is not None and greatest is not None:
        return f"{least:g} to {greatest:g}"
    return f"≥ {least:g}" if least is not None else f"≤ {greatest:g}"


def held_figures(rows, entries):
    """Figure entries by row name; a figure of no row, a unit other than the row's, or a row
    without figures fails."""
    by_name = {row["name"]: [] for row in rows}
    units = {row["name"]: row.get("unit", "") for row in rows}
    for entry in entries:
        if entry["row"] not in by_name:
            raise DatasheetError(f"figures hold row {entry['row']}, which no [[spec]] row names")
        if entry["unit"] != units[entry["row"]]:
            raise DatasheetError(f"figures give {entry['row']} in {entry['unit']!r}, its row in {units[entry['row']]!r}")
        by_name[entry["row"]].append(entry)
    missing = [name for name, found in by_name.items() if not found]
    if missing:
        raise DatasheetError(f"figures hold no figure of {', '.join(missing)}")
    return by_name


# the text

def pin_table(kit):
    path = Path(f"designs/{kit}/ota.spice")
    if not path.is_file():
        raise DatasheetError(f"{path} not found")
    heads = [line.split()[2:] for line in path.read_text().splitlines() if line.lower().startswith(".subckt ota ")]
    if heads != [PINS]:
        raise DatasheetError(f"{path}: expected one .subckt ota {' '.join(PINS)}, found {heads}")
    sizing = sizing_file(kit)
    supply = kit_spice.supply_v(kit)
    try:
        ibias, vcm = sizing["amplifier"]["ibias_ua"], sizing["amplifier"]["vcm"]
    except KeyError as error:
        raise DatasheetError(f"designs/{kit}/sizing.toml has no [amplifier] {error}") from None
    lines = [
        "| Pin | Direction | Function |",
        "|---|---|---|",
        f"| vdd | supply | positive supply, {supply:g} V nominal |",
        "| vss | supply | ground |",
        f"| inp | input | non-inverting input, common mode {vcm:g} V in the benches, which drive it from an ideal "
        f"source{SOURCE_RESISTANCE.get(kit, '')} |",
        "| inn | input | inverting input |",
        "| out | output | single-ended output, specified into 5 pF, which is also the least load: the load "
        "compensates the amplifier, and a lighter load lowers the phase margin, which its row holds at 5 pF only |",
        f"| ibias | input | bias reference, {ibias:g} uA sourced into the pin from vdd |",
    ]
    return lines, supply, ibias


def sizing_file(kit):
    path = Path(f"designs/{kit}/sizing.toml")
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None


def spec_table(rows, by_name):
    netlists = sorted({entry["netlist"] for found in by_name.values() for entry in found})
    column = len(netlists) > 1
    lines = [
        "| Row | Parameter | Limit | Worst | Unit | At | " + ("Netlist | " if column else "") + "Margin | Margin (%) | Status |",
        "|---" * (9 + column) + "|",
    ]
    for row in filter(has_limit, rows):
        found = by_name[row["name"]]
        kind = " (stretch)" if row.get("stretch") else ""
        entry, distance, percent = assess(found, row["min"], row["max"])
        state = ("met" if distance >= 0 else "missed") + kind
        cells = [number(entry["value"]), row.get("unit", ""), entry["where"], *([entry["netlist"]] * column),
                 number(distance), "–" if percent is None else f"{percent:.3g}", state]
        lines.append("| " + " | ".join([row["name"], row.get("about", ""), limit_text(row["min"], row["max"]), *cells]) + " |")
    return lines, netlists


def measured_table(rows, by_name):
    lines = ["| Row | Parameter | At tt | Least | Greatest | Unit |", "|---" * 6 + "|"]
    for row in rows:
        if has_limit(row):
            continue
        found = by_name[row["name"]]
        typical = [entry["value"] for entry in found if entry["where"] == PLACE]
        least = min(found, key=lambda entry: entry["value"])
        greatest = max(found, key=lambda entry: entry["value"])
        cells = [number(typical[0]) if typical else "–",
                 f"{number(least['value'])} ({least['where']})", f"{number(greatest['value'])} ({greatest['where']})"]
        lines.append("| " + " | ".join([row["name"], row.get("about", ""), *cells, row.get("unit", "")]) + " |")
    return lines


def input_range(path):
    """(corner, low mV, high mV, vcm V, sweep end mV, step mV) of the narrowest range in
    doc/input_range_KIT.md."""
    if not Path(path).is_file():
        raise DatasheetError(f"{path} not found: run make input-range")
    text = Path(path).read_text()
    narrowest = re.search(r"^The narrowest range is at (\S+), (-?\d+) to (-?\d+) mV about vcm\.$", text, re.M)
    vcm = re.search(r"vcm = (\d+(?:\.\d+)?) V", text)
    end = re.search(r"A range that reaches -(\d+) or \+(\d+) mV", text)
    step = re.search(r"in (\d+) mV steps", text)
    if not (narrowest and vcm and end and step):
        raise DatasheetError(f"{path}: no line 'The narrowest range is at ...', or no vcm, sweep end or step")
    return (narrowest.group(1), int(narrowest.group(2)), int(narrowest.group(3)), float(vcm.group(1)),
            int(end.group(2)), int(step.group(1)))


def range_text(kit, path):
    corner, low, high, vcm, end, step = input_range(path)
    lines = [
        f"The inputs can sit from {vcm + low / 1000:.3f} V to {vcm + high / 1000:.3f} V ({low:+d} mV to {high:+d} mV about "
        f"vcm = {vcm:g} V) with gain, GBW and phase margin within their rows at every corner. The range is narrowest "
        f"at {corner}. It was swept on the schematic in {step} mV steps by `make input-range KIT={kit}`, outside the "
        f"signoff run, and is quoted from {relative(path)}, which also gives each corner's range."
    ]
    ends = [side for side, reach in (("lower", low <= -end), ("upper", high >= end)) if reach]
    if ends:
        both = len(ends) > 1
        lines.append(f"The {' and '.join(ends)} end{'s are the ends' if both else ' is the end'} of the sweep, "
                     "so the range can be wider there.")
    return " ".join(lines)


def document(kit, run_line, figures_path, rows, by_name, folder):
    """The whole Markdown text, from cheap inputs only: --check rebuilds it without a simulator.
    The plots are linked from folder, beside the text."""
    pins, supply, ibias = pin_table(kit)
    name = kit.upper()
    run, verdict = run_words(run_line)
    table, netlists = spec_table(rows, by_name)
    netlist_words = " and ".join(f"the {NETLISTS.get(netlist, netlist)} netlist" for netlist in netlists)
    source = relative(figures_path)

    lines = [
        f"# {name} OTA datasheet",
        "",
        f"The `ota` is the folded voltage-combiner biased single-stage OTA of temvc, sized and drawn for {name} "
        f"at a {supply:g} V supply. The voltage combiner takes the place of a symmetrical OTA's tail source and "
        f"drives the sources of the input pair in antiphase to their gates, and the whole amplifier is biased "
        f"from a {ibias:g} uA current into ibias.",
        "",
        f"Every figure on this sheet is from {run}" + (f" ({verdict})" if verdict else "") + f", as copied into {source}. The sheet is "
        f"written by `make datasheet KIT={kit}` (scripts/datasheet.py), and `scripts/datasheet.py {kit} --check` "
        "rebuilds its text from the figures and compares it with this file.",
    ]
    lines += [
        "",
        "## Pins",
        "",
        *pins,
        "",
        "## Specification",
        "",
        f"Each row gives the worst figure of the run over every corner, mismatch sample and operating point that "
        f"the row names, on {netlist_words}. Binding rows must be met for signoff to pass, while stretch rows are "
        "goals whose misses are reported only. The margin is the distance from the worst figure to the limit, "
        "positive inside the limit, in the row's unit and in per cent of the limit.",
        "",
        *table,
        "",
        "These rows have no limit and are given as measured.",
        "",
        *measured_table(rows, by_name),
        "",
        "## Input common-mode range",
        "",
        range_text(kit, Path(f"doc/input_range_{kit}.md")),
        "",
        "## Plots",
        "",
        f"The first three plots come from the ac, step and thd decks of {run}, at tt with the 5 pF load, "
        "run again with their waveforms written out.",
        "",
        "### Open-loop response",
        "",
        f"![Open-loop gain and phase of the ac bench]({folder}/bode.svg)",
        "",
        "Gain and phase at out with the inputs driven differentially, as in the ac bench. The dashed line marks "
        "the unity-gain frequency.",
        "",
        "### Follower step",
        "",
        f"![Rising and falling 100 mV step of the unity-gain follower]({folder}/step.svg)",
        "",
        "The unity-gain follower of the step bench, with the input (grey) and the output at each edge. Time is "
        "counted from the input's edge.",
        "",
        "### Distortion",
        "",
        f"![Output spectrum of the thd bench]({folder}/thd.svg)",
        "",
        "Spectrum of the follower's output over the coherent window of the thd bench, relative to the "
        "fundamental. The circles mark harmonics 2 to 9, which the THD figure sums.",
        "",
        "### Sizing front",
        "",
        f"![Worst-corner FOM against worst-corner gain on the search's front]({folder}/front.svg)",
        "",
        "The model's worst-corner figures of each point on the NSGA-II search's front, not signoff figures. "
        f"The ring marks the committed sizing (designs/{kit}/sizing.toml) where it lies on the front. The "
        "dashed lines are the gain and FOM limits where they fall inside the plot, and a limit outside it is "
        "named above the plot.",
        "",
        "### Layout",
        "",
        f"![Top cell ota: diffusion, metal2 and metal3]({folder}/layout.svg)",
        "",
        f"The top cell as `make layout KIT={kit}` draws it (build/gds/{kit}/ota.gds), with diffusion, the "
        "metal2 tracks, the metal3 columns and each row's outline only.",
        "",
    ]
    return "\n".join(lines)


# SVG

def nice_step(span, count=5):
    raw = span / count
    power = 10 ** math.floor(math.log10(raw))
    for factor in (1, 2, 5, 10):
        if raw <= factor * power * (1 + 1e-9):
            return factor * power
    return 10 * power


def nice_range(low, high, count=5):
    if high <= low:
        low, high = low - 0.5 * (abs(low) or 1), high + 0.5 * (abs(high) or 1)
    step = nice_step(high - low, count)
    return math.floor(low / step + 1e-9) * step, math.ceil(high / step - 1e-9) * step, step


def tick_label(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def si_label(value):
    """1, 10, 100, 1k ... 1G for the decades of a log axis."""
    for scale, prefix in ((1e9, "G"), (1e6, "M"), (1e3, "k")):
        if abs(value) >= scale:
            return f"{value / scale:g}{prefix}"
    return f"{value:g}"


def escape(text):
    return str(text).replace("&", "&amp;").replace("<", "&lt;").replace(">", "&gt;")


class Chart:
    """A data window mapped onto a pixel box; y grows upwards."""

    def __init__(self, box, x_range, y_range, x_log=False):
        self.left, self.top, self.width, self.height = box
        self.x_range, self.y_range, self.x_log = x_range, y_range, x_log

    def x(self, value):
        low, high = self.x_range
        if self.x_log:
            value, low, high = math.log10(value), math.log10(low), math.log10(high)
        return self.left + (value - low) / (high - low) * self.width

    def y(self, value):
        low, high = self.y_range
        return self.top + (high - value) / (high - low) * self.height

    def y_clipped(self, value):
        return self.y(min(max(value, self.y_range[0]), self.y_range[1]))

    def frame(self, x_ticks, y_ticks, x_label, y_label, y_numbers=True):
        left, top, right, bottom = self.left, self.top, self.left + self.width, self.top + self.height
        parts = [f'<rect x="{left:.2f}" y="{top:.2f}" width="{self.width:.2f}" height="{self.height:.2f}" fill="none" stroke="#000"/>']
        for value in x_ticks:
            pixel = self.x(value)
            parts.append(f'<line x1="{pixel:.2f}" y1="{top:.2f}" x2="{pixel:.2f}" y2="{bottom:.2f}" stroke="#ddd"/>')
            parts.append(f'<line x1="{pixel:.2f}" y1="{bottom:.2f}" x2="{pixel:.2f}" y2="{bottom + 4:.2f}" stroke="#000"/>')
            label = si_label(value) if self.x_log else tick_label(value)
            parts.append(f'<text x="{pixel:.2f}" y="{bottom + 16:.2f}" text-anchor="middle">{escape(label)}</text>')
        for value in y_ticks:
            pixel = self.y(value)
            parts.append(f'<line x1="{left:.2f}" y1="{pixel:.2f}" x2="{right:.2f}" y2="{pixel:.2f}" stroke="#ddd"/>')
            if y_numbers:
                parts.append(f'<line x1="{left - 4:.2f}" y1="{pixel:.2f}" x2="{left:.2f}" y2="{pixel:.2f}" stroke="#000"/>')
                parts.append(f'<text x="{left - 7:.2f}" y="{pixel + 4:.2f}" text-anchor="end">{escape(tick_label(value))}</text>')
        if x_label:
            parts.append(f'<text x="{left + self.width / 2:.2f}" y="{bottom + 34:.2f}" text-anchor="middle">{escape(x_label)}</text>')
        if y_label:
            parts.append(f'<text transform="translate({left - 48:.2f},{top + self.height / 2:.2f}) rotate(-90)" text-anchor="middle">{escape(y_label)}</text>')
        return parts

    def polyline(self, xs, ys, colour, dash=None, clip=False):
        place = self.y_clipped if clip else self.y
        points = " ".join(f"{self.x(x):.2f},{place(y):.2f}" for x, y in zip(xs, ys))
        dashing = f' stroke-dasharray="{dash}"' if dash else ""
        return f'<polyline points="{points}" fill="none" stroke="{colour}" stroke-width="1.5"{dashing}/>'

    def vertical(self, value, colour="#555"):
        pixel = self.x(value)
        return f'<line x1="{pixel:.2f}" y1="{self.top:.2f}" x2="{pixel:.2f}" y2="{self.top + self.height:.2f}" stroke="{colour}" stroke-dasharray="5,4"/>'

    def horizontal(self, value, colour="#555"):
        pixel = self.y(value)
        return f'<line x1="{self.left:.2f}" y1="{pixel:.2f}" x2="{self.left + self.width:.2f}" y2="{pixel:.2f}" stroke="{colour}" stroke-dasharray="5,4"/>'

    def circle(self, x, y, radius, colour, fill=None):
        return f'<circle cx="{self.x(x):.2f}" cy="{self.y(y):.2f}" r="{radius}" stroke="{colour}" fill="{fill or "none"}"/>'

    def text(self, x, y, words, anchor="start", dx=0, dy=0):
        return f'<text x="{self.x(x) + dx:.2f}" y="{self.y(y) + dy:.2f}" text-anchor="{anchor}">{escape(words)}</text>'


def log_ticks(low, high):
    return [10.0 ** power for power in range(math.ceil(math.log10(low) - 1e-9), math.floor(math.log10(high) + 1e-9) + 1)]


def linear_ticks(low, high, step):
    count = int(round((high - low) / step))
    return [low + index * step for index in range(count + 1)]


def svg(width, height, title, lines, parts):
    head = [
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" viewBox="0 0 {width} {height}" '
        'font-family="sans-serif" font-size="11">',
        f"<title>{escape(title)}</title>",
        f'<rect width="{width}" height="{height}" fill="#fff"/>',
    ]
    for index, line in enumerate(lines):
        weight = ' font-weight="bold"' if index == 0 else ""
        head.append(f'<text x="12" y="{18 + 15 * index}"{weight}>{escape(line)}</text>')
    return "\n".join(head + parts + ["</svg>", ""])


# re-running the signoff decks

def wave_deck(run_sp, analysis, file, vectors, lets=()):
    """The deck with a wrdata line after its first analysis of that kind; the deck must have one."""
    lines = run_sp.splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [analysis]]
    if not found:
        raise DatasheetError(f"the deck has no {analysis} line to write the waveform after")
    writes = [*lets, "set wr_singlescale", "set wr_vecnames", f"wrdata {file} {' '.join(vectors)}"]
    return "\n".join(lines[:found[0] + 1] + writes + lines[found[0] + 1:]) + "\n"


def bench_deck(run_dir, bench):
    source = Path(run_dir) / "spec" / bench / PLACE_FOLDER
    for needed in ("run.sp", "cells.spice"):
        if not (source / needed).is_file():
            raise DatasheetError(f"{source / needed} not found: the run folder holds no {bench} deck at {PLACE}")
    return source


def rerun(kit, source, scratch, deck_text):
    """Runs the deck in a scratch copy of its folder; the log's echoed figures and the folder."""
    shutil.rmtree(scratch, ignore_errors=True)
    scratch.mkdir(parents=True)
    for file in source.iterdir():
        if file.is_file() and not file.name.startswith("run.log"):
            shutil.copy2(file, scratch / file.name)
    (scratch / "run.sp").write_text(deck_text)
    env = kit_spice.prepare(kit, scratch)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=scratch, env=env, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except FileNotFoundError:
        raise DatasheetError("ngspice not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise DatasheetError(f"{scratch}: ngspice ran over {RUN_TIMEOUT_S} s") from None
    (scratch / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-6:])
        raise DatasheetError(f"{scratch}: ngspice exited with {result.returncode}, see run.log:\n{tail}")
    try:
        return crossings.figures(result.stdout)
    except crossings.StudyError as error:
        raise DatasheetError(f"{scratch}: {error}") from None


def read_wave(path, columns):
    """Columns of a wrdata file with one header line; every line must hold them all as numbers."""
    if not Path(path).is_file():
        raise DatasheetError(f"ngspice wrote no {path}")
    lines = Path(path).read_text().splitlines()
    try:
        data = numpy.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise DatasheetError(f"{path}: a line is not all numbers") from None
    if data.ndim != 2 or len(data) < 2 or data.shape[1] != columns:
        raise DatasheetError(f"{path}: expected at least two lines of {columns} columns")
    return data.T


def same_run(run_dir, entries):
    """The run folder must hold exactly the figures of figures.csv."""
    path = Path(run_dir) / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path} not found: {run_dir} is not a signoff run folder")
    try:
        held = list(csv.DictReader(io.StringIO(path.read_text())))
        held = [{**row, "value": float(row["value"])} for row in held]
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    key = lambda row: (row["row"], row["where"], row["value"], row["unit"], row["netlist"])  # noqa: E731
    if sorted(map(key, held)) != sorted(map(key, entries)):
        raise DatasheetError(f"{path} holds other figures than the figures file: {run_dir} is not the run it names; run make figures")


def hold_to_figures(bench, echoed, rows, by_name, netlist):
    """Each figure that the re-run prints for a row at the plotted place must be the run's, and
    the deck must simulate the netlist that the figures name."""
    for row in rows:
        measured, _, figure = row["figure"].partition(".")
        found = [entry for entry in by_name.get(row["name"], []) if entry["where"] == PLACE]
        if measured != bench or not found:
            continue
        if NETLISTS.get(found[0]["netlist"], found[0]["netlist"]) != netlist:
            raise DatasheetError(f"the {bench} deck simulates the {netlist} netlist, the figures of {row['name']} the {found[0]['netlist']}")
        if figure not in echoed:
            raise DatasheetError(f"the re-run {bench} deck printed no {figure}")
        if abs(echoed[figure] - found[0]["value"]) > figures.TOLERANCE * max(abs(found[0]["value"]), 1e-30):
            raise DatasheetError(f"the re-run {bench} deck gives {figure} = {echoed[figure]:.6g}, the figures {found[0]['value']:.6g}")


def deck_netlist(source):
    try:
        return crossings.netlist_kind([(source / "cells.spice").read_text()])
    except crossings.StudyError as error:
        raise DatasheetError(f"{source}: {error}") from None


def unity_crossing(frequency, gain):
    """The first frequency where the gain falls through 0 dB, interpolated in log frequency."""
    for index in range(1, len(gain)):
        if gain[index - 1] >= 0 > gain[index]:
            share = gain[index - 1] / (gain[index - 1] - gain[index])
            low, high = math.log10(frequency[index - 1]), math.log10(frequency[index])
            return 10 ** (low + share * (high - low))
    return None


def bode_svg(frequency, gain, phase, caption):
    width, height = 720, 560
    x_range = (float(frequency[0]), float(frequency[-1]))
    gain_low, gain_high, gain_step = nice_range(min(gain), max(gain))
    phase_low, phase_high, phase_step = nice_range(min(phase), max(phase))
    top = Chart((80, 60, 600, 190), x_range, (gain_low, gain_high), x_log=True)
    bottom = Chart((80, 290, 600, 190), x_range, (phase_low, phase_high), x_log=True)
    ticks = log_ticks(*x_range)
    parts = top.frame(ticks, linear_ticks(gain_low, gain_high, gain_step), "", "gain (dB)")
    parts += bottom.frame(ticks, linear_ticks(phase_low, phase_high, phase_step), "frequency (Hz)", "phase (deg)")
    parts += [top.polyline(frequency, gain, "#1f4e9c"), bottom.polyline(frequency, phase, "#b03a2e")]
    unity = unity_crossing(frequency, gain)
    if unity is not None:
        at = float(numpy.interp(math.log10(unity), numpy.log10(frequency), phase))
        parts += [top.vertical(unity), bottom.vertical(unity), top.horizontal(0.0),
                  top.text(unity, gain_high, f"unity gain at {unity / 1e6:.3g} MHz", anchor="end", dx=-6, dy=14),
                  bottom.text(unity, at, f"phase {at:.1f} deg at unity gain", anchor="end", dx=-6, dy=-6)]
    return svg(width, height, "Open-loop response", ["Open-loop gain and phase, ac bench", *caption], parts)


def edge_times(time, signal):
    """Times where the signal crosses its mid level going up and going down, first of each."""
    middle = (signal.min() + signal.max()) / 2
    above = signal > middle
    rises = numpy.nonzero(~above[:-1] & above[1:])[0]
    falls = numpy.nonzero(above[:-1] & ~above[1:])[0]
    if not len(rises) or not len(falls):
        raise DatasheetError("the step bench's input has no rising and falling edge")
    return time[rises[0] + 1], time[falls[0] + 1]


def step_svg(time, source, output, caption):
    width, height = 720, 400
    rise, fall = edge_times(time, source)
    low, high = float(min(source.min(), output.min())), float(max(source.max(), output.max()))
    y_low, y_high, y_step = nice_range(low - 0.1 * (high - low), high + 0.1 * (high - low))
    # each window spans ten times the output's 10 to 90 % rise, and at least 20 ns
    swing = output.max() - output.min()
    after = (time > rise) & (time < fall)
    started = time[after & (output > output.min() + 0.1 * swing)]
    ended = time[after & (output > output.min() + 0.9 * swing)]
    span = max(10 * (ended[0] - started[0]) if len(started) and len(ended) else 0.0, 20e-9) * 1e9
    x_low, x_high, x_step = nice_range(-0.2 * span, span)
    parts = []
    for index, (edge, name) in enumerate(((rise, "rising edge"), (fall, "falling edge"))):
        chart = Chart((80 + index * 320, 70, 270, 260), (x_low, x_high), (y_low, y_high))
        parts += chart.frame(linear_ticks(x_low, x_high, x_step), linear_ticks(y_low, y_high, y_step),
                             "time from the input edge (ns)", "voltage (V)" if index == 0 else "", y_numbers=index == 0)
        window = (time >= edge + x_low * 1e-9) & (time <= edge + x_high * 1e-9)
        shifted = (time[window] - edge) * 1e9
        parts += [chart.polyline(shifted, source[window], "#999", dash="4,3"), chart.polyline(shifted, output[window], "#1f4e9c"),
                  chart.text(x_low, y_high, name, dx=6, dy=14)]
    return svg(width, height, "Follower step", ["Unity-gain follower step, step bench", *caption], parts)


def spectrum(values, periods, harmonics=thd.HARMONICS):
    """Amplitude of each DFT bin of the centred record, in the record's unit, from DC to one bin
    past the last harmonic; harmonic h sits in bin h * periods."""
    centred = numpy.asarray(values, dtype=float) - numpy.mean(values)
    amplitudes = 2 * numpy.abs(numpy.fft.rfft(centred)) / len(centred)
    return amplitudes[: (harmonics + 1) * periods + 1]


def coherent_record(path, f0, periods):
    times, values = thd.read(path)
    # as in benches/thd.py: the last sample of a linearized run sits on the end time
    if len(times) > 1 and abs((times[-1] - times[0]) * f0 - periods) < 1e-3:
        times, values = times[:-1], values[:-1]
    return times, values


def thd_svg(times, values, f0, periods, caption):
    width, height = 720, 400
    result, fundamental, _ = thd.thd(times, values, f0, periods)
    amplitudes = spectrum(values, periods)
    relative_db = 20 * numpy.log10(numpy.maximum(amplitudes / fundamental, 1e-12))
    marked = [(harmonic, float(relative_db[harmonic * periods])) for harmonic in range(2, thd.HARMONICS + 1)]
    floor = max(-200.0, 20 * math.floor((min(value for _, value in marked) - 20) / 20))
    frequency = numpy.arange(len(amplitudes)) * f0 / periods / 1e6
    chart = Chart((80, 70, 600, 260), (0.0, float(frequency[-1])), (floor, 10.0))
    x_low, x_high, x_step = nice_range(0.0, float(frequency[-1]), 10)
    parts = chart.frame(linear_ticks(x_low, min(x_high, float(frequency[-1])), x_step), linear_ticks(floor, 0.0, 20.0),
                        "frequency (MHz)", "amplitude (dBc)")
    parts.append(chart.polyline(frequency, relative_db, "#1f4e9c", clip=True))
    for harmonic, value in marked:
        parts += [chart.circle(harmonic * f0 / 1e6, max(value, floor), 4, "#b03a2e"),
                  chart.text(harmonic * f0 / 1e6, max(value, floor), str(harmonic), anchor="middle", dy=-8)]
    lines = [f"Output spectrum of the follower, thd bench: {periods} periods of {f0 / 1e3:g} kHz, THD {result:.1f} dB", *caption]
    return svg(width, height, "Distortion", lines, parts), result


def bench_post(kit):
    """--f0 and --periods of the thd bench's post command in signoff/ota_KIT.toml."""
    config = tomllib.loads(Path(f"signoff/ota_{kit}.toml").read_text())
    post = next((bench.get("post", "") for bench in config.get("bench", []) if bench.get("name") == "thd"), "")
    f0, periods = re.search(r"--f0\s+(\S+)", post), re.search(r"--periods\s+(\d+)", post)
    if not (f0 and periods):
        raise DatasheetError(f"signoff/ota_{kit}.toml: the thd bench's post command gives no --f0 and --periods: {post!r}")
    return float(f0.group(1)), int(periods.group(1))


def bench_plots(kit, run_dir, run, rows, by_name):
    scratch = Path(f"build/datasheet/{kit}")
    caption = [f"{kit}, tt, 5 pF, from the decks of {run}"]
    f0, periods = bench_post(kit)
    sources = {bench: bench_deck(run_dir, bench) for bench in ("ac", "step", "thd")}
    plots = {}

    source = sources["ac"]
    deck = wave_deck((source / "run.sp").read_text(), "ac", "datasheet_ac.txt", ["datasheet_gain", "datasheet_phase"],
                     ["let datasheet_gain = vdb(out)", "let datasheet_phase = 180 * cph(v(out)) / pi"])
    echoed = rerun(kit, source, scratch / "ac", deck)
    hold_to_figures("ac", echoed, rows, by_name, deck_netlist(source))
    frequency, gain, phase = read_wave(scratch / "ac" / "datasheet_ac.txt", 3)
    plots["bode"] = bode_svg(frequency, gain, phase, caption)

    source = sources["step"]
    deck = wave_deck((source / "run.sp").read_text(), "tran", "datasheet_step.txt", ["v(inp)", "v(out)"])
    echoed = rerun(kit, source, scratch / "step", deck)
    hold_to_figures("step", echoed, rows, by_name, deck_netlist(source))
    time, inp, out = read_wave(scratch / "step" / "datasheet_step.txt", 3)
    plots["step"] = step_svg(time, inp, out, caption)

    source = sources["thd"]
    echoed = rerun(kit, source, scratch / "thd", (source / "run.sp").read_text())
    try:
        times, values = coherent_record(scratch / "thd" / "thd_wave.txt", f0, periods)
        plots["thd"], echoed["thd_db"] = thd_svg(times, values, f0, periods, caption)
    except ValueError as error:
        raise DatasheetError(f"{scratch / 'thd'}: {error}") from None
    hold_to_figures("thd", echoed, rows, by_name, deck_netlist(source))
    return plots


# the search's front

def front_source(kit, given):
    if given:
        return Path(given)
    built = Path(f"build/size/{kit}/front.csv")
    return built if built.is_file() else Path(f"tests/cases/size/population_{kit}.csv")


def read_front(path):
    """(first comment line, rows as dicts of floats and the feasible flag)."""
    if not Path(path).is_file():
        raise DatasheetError(f"{path} not found: run make search")
    lines = Path(path).read_text().splitlines()
    comments = [line[1:].strip() for line in lines if line.startswith("#")]
    body = [line for line in lines if line.strip() and not line.startswith("#")]
    if not body:
        raise DatasheetError(f"{path} holds no points")
    reader = csv.DictReader(io.StringIO("\n".join(body)))
    needed = {"worst_gain_db", "worst_fom"}
    if not needed <= set(reader.fieldnames or []):
        raise DatasheetError(f"{path} has no worst_gain_db and worst_fom columns (only {', '.join((reader.fieldnames or [])[:4])}, ...): "
                             "plot the front of a search, build/size/KIT/front.csv from make search")
    points = []
    for line_number, row in enumerate(reader, start=2):
        point = {}
        for name, field in row.items():
            if name is None or field is None:
                raise DatasheetError(f"{path}, point line {line_number}: not as many fields as the header")
            if name == "feasible":
                point[name] = field == "true"
                continue
            try:
                point[name] = float(field)
            except ValueError:
                point[name] = field
        if not all(isinstance(point[name], float) and math.isfinite(point[name]) for name in needed):
            raise DatasheetError(f"{path}, point line {line_number}: worst_gain_db or worst_fom is not a number")
        points.append(point)
    return (comments[0] if comments else str(path)), points


def committed_point(points, sizing):
    """Index of the point whose vcm and every device's w, l and fingers are the sizing's, or None."""
    devices = sizing.get("device", {})
    vcm = sizing.get("amplifier", {}).get("vcm")
    for index, point in enumerate(points):
        wanted = [("vcm", vcm)] + [(f"{group}_{field}", size.get(field)) for group, size in devices.items() for field in ("w_um", "l_um", "fingers")]
        if all(isinstance(point.get(name), float) and value is not None and abs(point[name] - value) <= 1e-9 * max(abs(value), 1) for name, value in wanted):
            return index
    return None


def front_svg(path, rows, sizing):
    source, points = read_front(path)
    width, height = 720, 440
    gain = [point["worst_gain_db"] for point in points]
    fom = [point["worst_fom"] for point in points]
    limits = {row["name"]: row["min"] for row in rows}
    x_low, x_high, x_step = nice_range(min(gain), max(gain))
    y_low, y_high, y_step = nice_range(min(fom), max(fom))
    chart = Chart((80, 80, 600, 290), (x_low, x_high), (y_low, y_high))
    parts = chart.frame(linear_ticks(x_low, x_high, x_step), linear_ticks(y_low, y_high, y_step),
                        "worst-corner DC gain (dB)", "worst-corner FOM (MHz pF/mW)")
    # the front can be far narrower than its distance to the limits, so a limit outside it is named, not drawn
    outside = []
    for name, words, low, high, line in (("dc_gain", "gain", x_low, x_high, chart.vertical), ("fom", "FOM", y_low, y_high, chart.horizontal)):
        if limits.get(name) is None:
            continue
        if low <= limits[name] <= high:
            parts.append(line(limits[name]))
        else:
            outside.append(f"{words} limit {limits[name]:g} outside the plot")
    for point in points:
        fill = "#1f4e9c" if point.get("feasible", True) else None
        parts.append(chart.circle(point["worst_gain_db"], point["worst_fom"], 3, "#1f4e9c", fill))
    chosen = committed_point(points, sizing)
    if chosen is not None:
        point = points[chosen]
        parts += [chart.circle(point["worst_gain_db"], point["worst_fom"], 8, "#b03a2e"),
                  chart.text(point["worst_gain_db"], point["worst_fom"], "committed sizing", dx=11, dy=4)]
    note = ", ".join(["filled: feasible, hollow: misses a row", *outside] + ([] if chosen is not None else ["the committed sizing is not on this front"]))
    lines = ["Search front: worst-corner FOM against worst-corner gain, model figures", f"{relative(path)}, {source.split(';')[0]}", note]
    return svg(width, height, "Sizing front", lines, parts)


# the layout

def layout_svg(kit, gds):
    import klayout.db as db

    gds = Path(gds)
    if not gds.is_file():
        raise DatasheetError(f"{gds} not found: run make layout KIT={kit}")
    try:
        layers = tomllib.loads(Path(f"kits/{kit}/rules.toml").read_text())["layers"]
        wanted = [("diff", "#3a9d23", "0.45"), ("metal2", "#1f4e9c", "0.45"), ("metal3", "#b03a2e", "0.40")]
        numbers = {name: layers[name] for name, _, _ in wanted}
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"kits/{kit}/rules.toml gives no diff, metal2 and metal3 layers: {error!r}") from None
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise DatasheetError(f"cannot read {gds}: {error}") from None
    top = layout.cell("ota")
    if top is None or top.bbox().empty():
        raise DatasheetError(f"{gds} has no cell ota with shapes")
    box = top.dbbox()
    width = 900
    # the rows' names go in a margin on the left
    scale = (width - 100) / box.width()
    height = int(math.ceil(box.height() * scale)) + 90

    def x(value):
        return 80 + (value - box.left) * scale

    def y(value):
        return 70 + (box.top - value) * scale

    def path(points):
        return "M" + " L".join(f"{x(point.x * layout.dbu):.1f},{y(point.y * layout.dbu):.1f}" for point in points) + " Z"

    parts = []
    for name, colour, opacity in wanted:
        index = layout.find_layer(*numbers[name])
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
        if region.is_empty():
            raise DatasheetError(f"{gds}: cell ota has no shapes on {name} {numbers[name][0]}/{numbers[name][1]}")
        shapes = []
        for polygon in region.each():
            shapes.append(path(polygon.each_point_hull()))
            shapes += [path(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
        parts.append(f'<path d="{" ".join(shapes)}" fill="{colour}" fill-opacity="{opacity}" fill-rule="evenodd" stroke="none"><title>{name}</title></path>')
    for instance in sorted(top.each_inst(), key=lambda instance: (-instance.dbbox().top, instance.cell.name)):
        outline = instance.dbbox()
        parts.append(f'<rect x="{x(outline.left):.1f}" y="{y(outline.top):.1f}" width="{outline.width() * scale:.1f}" '
                     f'height="{outline.height() * scale:.1f}" fill="none" stroke="#000" stroke-width="1.2"/>')
        parts.append(f'<text x="{x(box.left) - 6:.1f}" y="{y(outline.center().y) + 4:.1f}" text-anchor="end">{escape(instance.cell.name)}</text>')
    lines = [f"Top cell ota of {relative(gds)}, {box.width():.1f} um by {box.height():.1f} um",
             "green: diffusion, blue: metal2, red: metal3, black: row outlines"]
    return svg(width, height, "Layout", lines, parts)


# output

def publish(out, text, plots):
    """The plots and then the text, each written whole before it replaces the old one."""
    folder = out.parent / out.stem
    staging = out.parent / f"{out.stem}.partial"
    shutil.rmtree(staging, ignore_errors=True)
    staging.mkdir(parents=True)
    for name, content in plots.items():
        (staging / f"{name}.svg").write_text(content)
    shutil.rmtree(folder, ignore_errors=True)
    staging.rename(folder)
    partial = out.with_name(out.name + ".partial")
    partial.write_text(text)
    partial.replace(out)


def check(out, text):
    if not out.is_file():
        return [f"{out} not found"]
    problems = []
    committed = out.read_text()
    if committed != text:
        diff = list(difflib.unified_diff(committed.splitlines(), text.splitlines(), str(out), "from the figures", lineterm=""))
        problems.append(f"{out} differs from the text that the figures give:\n" + "\n".join(diff[:40]))
    folder = out.parent / out.stem
    problems += [f"{folder / name}.svg not found" for name in PLOTS if not (folder / f"{name}.svg").is_file()]
    return problems


def main(argv):
    parser = argparse.ArgumentParser(prog="datasheet.py", description=__doc__.splitlines()[0])
    parser.add_argument("kit")
    parser.add_argument("--run-dir", help="the signoff run folder; default build/signoff/ota_KIT")
    parser.add_argument("--figures", help="default designs/KIT/figures.csv")
    parser.add_argument("--out", help="default doc/datasheet_KIT.md")
    parser.add_argument("--front", help="default build/size/KIT/front.csv, else tests/cases/size/population_KIT.csv")
    parser.add_argument("--gds", help="default build/gds/KIT/ota.gds")
    parser.add_argument("--check", action="store_true", help="rebuild the text only and compare it with --out")
    arguments = parser.parse_args(argv[1:])
    kit = arguments.kit
    out = Path(arguments.out or f"doc/datasheet_{kit}.md")
    try:
        kit_spice.devices(kit)
        figures_path = Path(arguments.figures) if arguments.figures else figures.figures_path(kit)
        run_line, entries = figures.read(kit, figures_path)
        rows = spec_rows(kit)
        by_name = held_figures(rows, entries)
        text = document(kit, run_line, figures_path, rows, by_name, out.stem)
        if arguments.check:
            problems = check(out, text)
            for problem in problems:
                print(f"datasheet: {problem}", file=sys.stderr)
            if problems:
                return 1
            print(f"datasheet: {out} matches {relative(figures_path)}")
            return 0

        run_dir = Path(arguments.run_dir or figures.run_dir(kit))
        if not run_dir.is_dir():
            raise DatasheetError(f"{run_dir} not found: run signoff run signoff/ota_{kit}.toml, or give --run-dir")
        same_run(run_dir, entries)
        front = front_source(kit, arguments.front)
        read_front(front)
        gds = Path(arguments.gds or f"build/gds/{kit}/ota.gds")
        if not gds.is_file():
            raise DatasheetError(f"{gds} not found: run make layout KIT={kit}")

        run, _ = run_words(run_line)
        plots = bench_plots(kit, run_dir, run, rows, by_name)
        plots["front"] = front_svg(front, rows, sizing_file(kit))
        plots["layout"] = layout_svg(kit, gds)
        for name, content in plots.items():
            if len(content.encode()) > MAX_SVG_BYTES:
                raise DatasheetError(f"the {name} plot is {len(content.encode())} bytes, over {MAX_SVG_BYTES}")
        publish(out, text, {name: plots[name] for name in PLOTS})
    except (OSError, ValueError, DatasheetError, figures.FiguresError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: {out} and {out.parent / out.stem}/{{{','.join(PLOTS)}}}.svg from {run}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
