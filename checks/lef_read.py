"""Reads each LEF abstract with OpenROAD beside the kit's technology LEF; any error or warning fails."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

OPENROAD_TIMEOUT_S = 300
MARKER = "lef_read:"

# The file paths go in through the environment, so no Tcl quoting is needed
SCRIPT = f"""\
read_lef $::env(LEF_READ_TECH)
puts "{MARKER} technology read"
read_lef $::env(LEF_READ_FILE)
foreach library [[ord::get_db] getLibs] {{
    foreach master [$library getMasters] {{ puts "{MARKER} macro [$master getName]" }}
}}
"""

MESSAGE = re.compile(r"^\[(ERROR|WARNING) ")


class InputError(Exception):
    pass


def lef_files(paths):
    files = []
    for path in paths:
        if path.is_dir():
            found = sorted(path.glob("*.lef"))
            if not found:
                raise InputError(f"folder {path} holds no *.lef file")
            files.extend(found)
        elif path.is_file():
            files.append(path)
        else:
            raise InputError(f"LEF file {path} not found")
    return files


def run_openroad(openroad, tech, lef, scratch):
    script = scratch / "read.tcl"
    script.write_text(SCRIPT)
    environment = dict(os.environ, LEF_READ_TECH=str(tech), LEF_READ_FILE=str(lef))
    command = [openroad, "-no_init", "-no_splash", "-exit", str(script)]
    try:
        result = subprocess.run(
            command, env=environment, cwd=scratch, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            text=True, errors="replace", timeout=OPENROAD_TIMEOUT_S,
        )
    except subprocess.TimeoutExpired:
        raise InputError(f"{lef}: OpenROAD ran over {OPENROAD_TIMEOUT_S} s")
    except OSError as error:
        raise InputError(f"cannot run {openroad}: {error}")
    return result.returncode, result.stdout.splitlines()


def judge(tech, returncode, lines):
    """(passed, first line, further lines) of one OpenROAD run."""
    tech_read = f"{MARKER} technology read"
    if tech_read not in lines:
        problems = [line for line in lines if MESSAGE.match(line)] or lines[-1:] or ["no output"]
        raise InputError(f"OpenROAD did not read the technology LEF {tech}: {problems[0]}")
    errors = [line for line in lines[:lines.index(tech_read)] if line.startswith("[ERROR ")]
    if errors:
        raise InputError(f"OpenROAD read the technology LEF {tech} with errors: {errors[0]}")

    after = lines[lines.index(tech_read) + 1:]
    problems = [line for line in after if MESSAGE.match(line)]
    if problems:
        return False, problems[0], problems[1:]
    if returncode != 0:
        return False, f"OpenROAD exited with {returncode}, {(after or ['no output'])[-1]}", []

    macros = [line.split(" macro ", 1)[1] for line in after if line.startswith(f"{MARKER} macro ")]
    if not macros:
        return False, "OpenROAD read no macro", []
    return True, "macro " + ", ".join(macros), []


def main(argv=None):
    parser = argparse.ArgumentParser(description="Reads LEF abstracts with OpenROAD's read_lef.")
    parser.add_argument("--tech", required=True, type=Path, help="technology LEF of the kit")
    parser.add_argument("paths", nargs="+", type=Path, help="LEF files, or folders of *.lef files")
    arguments = parser.parse_args(argv)

    try:
        if not arguments.tech.is_file():
            raise InputError(f"technology LEF {arguments.tech} not found")
        files = lef_files(arguments.paths)
        openroad = shutil.which("openroad")
        if openroad is None:
            raise InputError("openroad is not on the PATH")
    except InputError as error:
        print(f"lef_read: FAIL, cannot run: {error}", file=sys.stderr)
        return 1

    failed = 0
    for lef in files:
        try:
            with tempfile.TemporaryDirectory(prefix="lef_read_") as scratch:
                returncode, lines = run_openroad(openroad, arguments.tech.resolve(), lef.resolve(), Path(scratch))
            passed, message, further = judge(arguments.tech, returncode, lines)
        except InputError as error:
            print(f"lef_read: FAIL, cannot run: {error}", file=sys.stderr)
            return 1
        print(f"{lef}: {'pass' if passed else 'FAIL'}, {message}")
        for line in further:
            print(f"    {line}")
        failed += not passed

    total = f"{len(files)} file" + ("s" if len(files) != 1 else "")
    if failed:
        print(f"lef_read: FAIL, {failed} of {total}")
        return 1
    print(f"lef_read: pass, {total} read beside {arguments.tech.name}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        print(f"lef_read: FAIL, internal error: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
