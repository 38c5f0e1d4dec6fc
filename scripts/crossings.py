"""Crossings study of one kit, outside CI: the ac, loop and range benches at the process and
temperature crossings that the locked corners leave out (slow at -40 C, fast at 125 C), at the
full supply and at 90 % of it, on the netlist that Magic extracted in the last signoff run and on
the schematic beside it. Each deck is signoff's own deck of the ss_hot or ff_cold run (the
extracted ones from build/signoff/ota_KIT, the schematic ones from `signoff sim --schematic`),
with its temperature and supply changed; the binding rows that these benches measure are held
against their limits.

usage: crossings.py KIT REPORT.md
"""
import datetime
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import kit_spice
from extraction import ExtractionError, stale_inputs

BENCHES = ["ac", "loop", "range"]
# crossing: (signoff corner whose deck is taken, temperature in C)
CROSSINGS = {"ss_cold": ("ss_hot", -40), "ff_hot": ("ff_cold", 125)}
SUPPLY_FRACTIONS = [1.0, 0.9]
CORNERS = sorted({corner for corner, _ in CROSSINGS.values()})
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
# ngspice runs one deck of these three benches in seconds; this bound only stops a hung run
RUN_TIMEOUT_S = 600


class StudyError(Exception):
    pass


def binding_rows(limits_text):
    """(name, bench, figure, min, max) of every binding row that the benches here measure."""
    rows = []
    for row in tomllib.loads(limits_text).get("spec", []):
        if row.get("stretch") or "samples" in row or "at" in row and set(row["at"]) - {"cload"}:
            continue
        bench, _, figure = row["figure"].partition(".")
        if bench in BENCHES:
            rows.append((row["name"], bench, figure, row.get("min"), row.get("max")))
    if not rows:
        raise StudyError("the limits file holds no binding row of the ac, loop or range bench")
    return rows


def netlist_kind(cells_texts):
    """What the decks simulate: signoff heads the amplifier's cells with '* ota, extracted by
    Magic' when it simulates the layout and '* ota' when it simulates the schematic. A deck with
    neither, or decks that disagree, are refused."""
    kinds = set()
    for text in cells_texts:
        lines = [line.strip() for line in text.splitlines()]
        if "* ota, extracted by Magic" in lines:
            kinds.add("extracted")
        elif "* ota" in lines:
            kinds.add("schematic")
        else:
            raise StudyError("a deck's cells.spice names neither the schematic nor the extracted ota")
    if len(kinds) != 1:
        raise StudyError(f"the decks simulate different netlists: {', '.join(sorted(kinds))}")
    return kinds.pop()


def crossing_deck(run_sp, temp_c, vdd):
    """signoff's deck with its temperature and supply lines replaced; each must be there."""
    lines = run_sp.splitlines()
    temps = [i for i, line in enumerate(lines) if line.startswith(".temp ")]
    supplies = [i for i, line in enumerate(lines) if re.match(r"^\.param vdd=", line)]
    if len(temps) != 1 or not supplies:
        raise StudyError(f"the deck has {len(temps)} .temp lines and {len(supplies)} .param vdd lines; expected one and some")
    lines[temps[0]] = f".temp {temp_c}"
    for i in supplies:
        lines[i] = f".param vdd={vdd:g}"
    return "\n".join(lines) + "\n"


def figures(log):
    """The 'name = value' lines that a bench echoes; a value that is not a number fails."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise StudyError(f"figure {match.group(1)} = '{match.group(2)}' is not a number") from None
    return found


def verdict(value, least, greatest):
    if value != value:
        return "missed"
    if least is not None and value < least:
        return "missed"
    if greatest is not None and value > greatest:
        return "missed"
    return "met"


def run_one(kit, decks, netlist, bench, crossing, fraction, vdd_nominal):
    corner, temp_c = CROSSINGS[crossing]
    source = decks / bench / f"{corner}_cload_5e-12"
    for needed in ("run.sp", "cells.spice"):
        if not (source / needed).is_file():
            raise StudyError(f"{source / needed} not found; run signoff run signoff/ota_{kit}.toml first")
    folder = Path(f"build/crossings/{kit}/{netlist}/{bench}_{crossing}_{int(round(fraction * 100))}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text((source / "cells.spice").read_text())
    (folder / "run.sp").write_text(crossing_deck((source / "run.sp").read_text(), temp_c, vdd_nominal * fraction))
    try:
        env = kit_spice.prepare(kit, folder)
    except ValueError as error:
        raise StudyError(str(error)) from None
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=RUN_TIMEOUT_S, env=env)
    except subprocess.TimeoutExpired:
        raise StudyError(f"{folder}: ngspice ran over {RUN_TIMEOUT_S} s") from None
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise StudyError(f"{folder}: ngspice exited with {result.returncode}, see run.log")
    return figures(result.stdout)


def decks_kind(decks):
    return netlist_kind(
        (decks / bench / f"{corner}_cload_5e-12" / "cells.spice").read_text()
        for bench in BENCHES for corner in CORNERS
    )


def schematic_decks(kit):
    """signoff's own decks of the two corners on the schematic, nominal sample only; signoff sim
    exits 1 when a row misses on the schematic, which the table shows."""
    roots = {}
    for corner in CORNERS:
        out = Path(f"build/crossings/{kit}/signoff_sim_{corner}")
        shutil.rmtree(out, ignore_errors=True)
        command = ["signoff", "sim", f"signoff/ota_{kit}.toml", *BENCHES, "--corner", corner, "--schematic",
                   "--samples", "0", "--out", str(out)]
        print(" ".join(command), flush=True)
        status = subprocess.run(command, capture_output=True, text=True).returncode
        if status not in (0, 1):
            raise StudyError(f"{' '.join(command)} exited {status}")
        roots[corner] = out / "spec"
    # one tree of decks, as under a signoff run's folder
    merged = Path(f"build/crossings/{kit}/schematic_decks")
    shutil.rmtree(merged, ignore_errors=True)
    for corner, root in roots.items():
        for bench in BENCHES:
            source = root / bench / f"{corner}_cload_5e-12"
            if not source.is_dir():
                raise StudyError(f"signoff sim wrote no {source}")
            shutil.copytree(source, merged / bench / source.name)
    return merged


def table_lines(rows, results, netlists):
    """One line a row and netlist; the misses of every netlist."""
    lines = [
        "| row | limit | netlist | " + " | ".join(f"{c} {int(f * 100)} %" for c in CROSSINGS for f in SUPPLY_FRACTIONS) + " |",
        "|---|---|---|" + "---|" * (len(CROSSINGS) * len(SUPPLY_FRACTIONS)),
    ]
    misses = []
    for name, bench, figure, least, greatest in rows:
        limit = f">= {least:g}" if least is not None else f"<= {greatest:g}"
        for netlist in netlists:
            cells = []
            for crossing in CROSSINGS:
                for fraction in SUPPLY_FRACTIONS:
                    found = results[(netlist, bench, crossing, fraction)]
                    if figure not in found:
                        raise StudyError(f"{bench} at {crossing} {fraction:g} on the {netlist} printed no {figure}")
                    value = found[figure]
                    state = verdict(value, least, greatest)
                    if state == "missed":
                        misses.append(f"{name} at {crossing}, {int(fraction * 100)} % supply, {netlist}: {value:.4g}")
                    cells.append(f"{value:.4g}" + ("" if state == "met" else " (missed)"))
            lines.append(f"| {name} | {limit} | {netlist} | " + " | ".join(cells) + " |")
    return lines, misses


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: crossings.py KIT REPORT.md")
    kit, report = sys.argv[1], Path(sys.argv[2])
    limits_path = Path(f"signoff/ota_{kit}.limits.toml")
    if not limits_path.is_file():
        sys.exit(f"crossings: {limits_path} not found")
    try:
        vdd = kit_spice.supply_v(kit)
    except ValueError as error:
        sys.exit(f"crossings: {error}")
    run_dir = Path(f"build/signoff/ota_{kit}")
    report_json = run_dir / "report.json"
    if not report_json.is_file():
        sys.exit(f"crossings: {report_json} not found; the last signoff run did not end")
    rows = binding_rows(limits_path.read_text())

    try:
        # the schematic simulated now must be the design that the run extracted
        stale = stale_inputs(report_json)
        if stale:
            raise StudyError(f"the last signoff run read other versions of {', '.join(stale)}: run it again first")
        extracted = run_dir / "spec"
        if decks_kind(extracted) != "extracted":
            raise StudyError(f"the last signoff run of {kit} simulated the schematic, not an extracted layout")
        schematic = schematic_decks(kit)
        if decks_kind(schematic) != "schematic":
            raise StudyError("signoff sim --schematic wrote decks of another netlist")
        decks = {"schematic": schematic, "extracted": extracted}
        jobs = [(netlist, bench, crossing, fraction) for netlist in decks for bench in BENCHES
                for crossing in CROSSINGS for fraction in SUPPLY_FRACTIONS]
        with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
            found = pool.map(lambda job: run_one(kit, decks[job[0]], *job, vdd), jobs)
            results = dict(zip(jobs, found))
        table, misses = table_lines(rows, results, list(decks))
    except (OSError, StudyError, ExtractionError) as error:
        sys.exit(f"crossings: {error}")

    run_date = datetime.datetime.fromtimestamp(report_json.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d")
    lines = [
        f"# Crossings study of {kit}",
        "",
        f"Written by `make crossings KIT={kit}` (scripts/crossings.py). The ss_hot and ff_cold decks of the",
        f"ac, loop and range benches are run again by ngspice with the temperature and supply changed: slow",
        f"at -40 C and fast at 125 C, each at the full {vdd:g} V and at 90 % of it. The extracted decks are",
        f"those of the `signoff run signoff/ota_{kit}.toml` of {run_date}, on the netlist that Magic",
        f"extracted from the top cell; the schematic decks come from `signoff sim --schematic --samples 0`",
        "on the same design files. Outside CI; a row missed here is listed in signoff/pending.",
        "",
        *table,
        "",
        "Misses: " + ("; ".join(misses) if misses else "none") + ".",
    ]
    report.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
