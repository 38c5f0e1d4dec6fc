"""Schematic against extracted figures of one kit's amplifier. The last signoff run's figures and
the extracted netlist of the top cell are copied into build/extraction/KIT first, because the
next `signoff run` empties build/signoff/ota_KIT. Every bench that a spec row reads is then
simulated on the schematic with `signoff sim --schematic`, and `temvc extraction` writes the page.

usage: extraction.py KIT [REPORT.md]   (default doc/extraction_KIT.md)
"""
import hashlib
import json
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

TEMVC = "target/release/temvc"


class ExtractionError(Exception):
    pass


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ExtractionError(f"cannot read {path}: {error}") from None


def benches_of_rows(config_path):
    """The benches that the [[spec]] rows of the configuration and its included files read,
    in the order of the rows; a row that names no bench of the configuration fails."""
    config = read_toml(config_path)
    included = config.get("include", [])
    rows = list(config.get("spec", []))
    for path in [included] if isinstance(included, str) else included:
        rows += read_toml(path).get("spec", [])
    benches = [bench["name"] for bench in config.get("bench", [])]
    read = []
    for row in rows:
        source = row.get("figure", "").partition(".")[0]
        if source not in benches:
            raise ExtractionError(f"row {row.get('name')} reads '{row.get('figure')}', and {config_path} has no bench {source}")
        if source not in read:
            read.append(source)
    if not read:
        raise ExtractionError(f"{config_path} and its included files hold no [[spec]] row")
    return read


def stale_inputs(report_json, root=Path(".")):
    """The design files whose bytes differ from those that the signoff run read; the schematic
    simulated now must be the design that was extracted."""
    try:
        inputs = json.loads(Path(report_json).read_text())["inputs"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ExtractionError(f"cannot read the inputs of {report_json}: {error!r}") from None
    design = {path: digest for path, digest in inputs.items() if path.startswith(("designs/", "build/netlist/"))}
    if not design:
        raise ExtractionError(f"{report_json} names no design file among its inputs")
    stale = []
    for path, digest in sorted(design.items()):
        file = root / path
        if not file.is_file() or hashlib.sha256(file.read_bytes()).hexdigest() != digest:
            stale.append(path)
    return stale


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    kit = argv[1]
    report = argv[2] if len(argv) == 3 else f"doc/extraction_{kit}.md"
    config = f"signoff/ota_{kit}.toml"
    run_dir = Path(f"build/signoff/ota_{kit}")
    aside = Path(f"build/extraction/{kit}")

    # copies first, before any signoff command can empty the run folder
    values, netlist = run_dir / "spec/values.csv", run_dir / "netlists/ota.spice"
    for path in (values, netlist, run_dir / "report.json"):
        if not path.is_file():
            raise ExtractionError(f"no {path}: run `signoff run {config}` with the top cell's layout first")
    stale = stale_inputs(run_dir / "report.json")
    if stale:
        raise ExtractionError(f"the last signoff run read other versions of {', '.join(stale)}: run it again first")
    shutil.rmtree(aside, ignore_errors=True)
    aside.mkdir(parents=True)
    shutil.copy2(values, aside / "extracted.csv")
    shutil.copy2(netlist, aside / "ota.spice")
    day = time.strftime("%Y-%m-%d", time.gmtime((aside / "extracted.csv").stat().st_mtime))

    # schematic figures of every bench that a row reads
    benches = benches_of_rows(config)
    simulated = aside / "schematic"
    sim = ["signoff", "sim", config, *benches, "--schematic"]
    print(" ".join(sim), flush=True)
    # signoff sim exits 1 when a binding row misses on the schematic, which the page shows; a
    # run that failed leaves its row out of values.csv, which temvc extraction refuses
    status = subprocess.run([*sim, "--out", str(simulated)]).returncode
    if status not in (0, 1):
        raise ExtractionError(f"signoff sim exited {status}")
    if not (simulated / "spec/values.csv").is_file():
        raise ExtractionError(f"signoff sim wrote no {simulated / 'spec/values.csv'}")
    shutil.copy2(simulated / "spec/values.csv", aside / "schematic.csv")

    extraction = [
        TEMVC, "extraction", "--kit", kit,
        "--schematic", str(aside / "schematic.csv"), "--extracted", str(aside / "extracted.csv"),
        "--netlist", str(aside / "ota.spice"),
        "--run", f"signoff run {config} of {day}, with the schematic figures of `{' '.join(sim)}`",
        "--out", report,
    ]
    return subprocess.run(extraction).returncode


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except ExtractionError as error:
        print(f"extraction: {error}", file=sys.stderr)
        sys.exit(1)
