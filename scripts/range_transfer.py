"""Second reading of out_range_vdd: the open-loop DC transfer of the committed amplifier at tt,
with inn at vcm and inp swept in 5 uV steps, its gain d v(out) / d v(inp) tabulated against
v(out) every 50 mV, and the span where the gain stays within 3 dB of its peak. Outside CI.

usage: range_transfer.py KIT
"""
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

import kit_spice

SWEEP_V = 0.02
STEP_V = 5e-6


def reading(vin, vout):
    """(peak gain, out at the peak, low and high out where the gain falls 3 dB under its peak)."""
    if len(vin) < 3 or len(vout) != len(vin):
        raise ValueError("the sweep needs at least three input points, each with an output")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise ValueError("the sweep holds a value that is not a finite number")
    if np.any(np.diff(vin) <= 0):
        raise ValueError("the sweep's input points must be rising")
    gain = np.gradient(vout, vin)
    peak = int(np.argmax(gain))
    floor = gain[peak] / np.sqrt(2)
    low, high = peak, peak
    while low > 0 and gain[low - 1] >= floor:
        low -= 1
    while high < len(gain) - 1 and gain[high + 1] >= floor:
        high += 1
    if low == 0 or high == len(gain) - 1:
        raise ValueError("the gain stays over its 3 dB floor at an end of the sweep; widen the sweep")

    def cross(i, j):
        return vout[i] + (floor - gain[i]) / (gain[j] - gain[i]) * (vout[j] - vout[i])

    return gain[peak], vout[peak], cross(low - 1, low), cross(high, high + 1)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: range_transfer.py KIT")
    kit = sys.argv[1]
    try:
        vdd = kit_spice.supply_v(kit)
        lib = kit_spice.lib_line(kit, "tt")
    except ValueError as error:
        sys.exit(f"range_transfer: {error}")
    vcm = tomllib.loads(Path(f"designs/{kit}/sizing.toml").read_text())["amplifier"]["vcm"]
    # a drawn kit's subcircuit places the row subcircuits, which sit beside it
    includes = sorted(Path(f"designs/{kit}").glob("*_row.spice")) + [Path(f"designs/{kit}/ota.spice")]
    include_lines = "\n".join(f".include {path.resolve()}" for path in includes)
    folder = Path(f"build/range_transfer/{kit}")
    folder.mkdir(parents=True, exist_ok=True)
    deck = f"""* open-loop DC transfer of the committed {kit} ota at tt, inn at vcm, inp swept
{lib}
.temp 27
{include_lines}
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 10u
vinn inn 0 {vcm}
vinp inp 0 {vcm}
xota vdd vss inp inn out ibias ota
.control
dc vinp {vcm - SWEEP_V} {vcm + SWEEP_V} {STEP_V}
wrdata transfer.txt v(out)
.endc
.end
"""
    (folder / "dc.spice").write_text(deck)
    try:
        env = kit_spice.prepare(kit, folder)
    except ValueError as error:
        sys.exit(f"range_transfer: {error}")
    result = subprocess.run(["ngspice", "-b", "dc.spice"], cwd=folder, env=env, capture_output=True, text=True)
    transfer = folder / "transfer.txt"
    if result.returncode != 0 or not transfer.is_file():
        sys.exit(f"range_transfer: ngspice failed in {folder}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    data = np.loadtxt(transfer)
    vin, vout = data[:, 0], data[:, 1]
    peak, at, low, high = reading(vin, vout)
    gain = np.gradient(vout, vin)
    print(f"{kit} tt: out (V) against open-loop gain (V/V)")
    for level in np.arange(0.05, vdd, 0.05):
        index = int(np.argmin(abs(vout - level)))
        print(f"  {vout[index]:.3f}  {gain[index]:7.1f}")
    print(f"peak {peak:.1f} at {at:.3f} V; 3 dB floor {peak / np.sqrt(2):.1f} crossed at {low:.3f} and {high:.3f} V;"
          f" span {high - low:.3f} V = {(high - low) / vdd:.3f} VDD")


if __name__ == "__main__":
    main()
