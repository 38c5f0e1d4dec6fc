"""Types out the LVS schematics of the six rows of one kit from its sizing: CELL.spice for
signoff's netgen LVS and CELL.cdl for the kit's KLayout LVS deck.

usage: python3 designs/rows_spice.py KIT OUT_DIR [SIZING]
"""
import sys
import tomllib
from pathlib import Path

# The graph of each row is stated here a second time, apart from src/layout/arrays.rs, so that LVS holds
# the tiler to an order it did not write. Each device is a link (name, group, gate, drain,
# source). The rail holds the body and the end dummies' gates, and "ends" lists the nets that the
# row may end on after the rail, most wanted first.
ROWS = {
    "p2_row": {
        "about": "tail source P2 of the P3 pair and its bias diode PB, on vdd",
        "devices": [("P2", "P2", "pbias", "t", "vdd"), ("PB", "PB", "pbias", "pbias", "vdd")],
        "rail": "vdd",
        "ends": ["t", "pbias"],
        "ports": "t pbias vdd",
    },
    "p3_row": {
        "about": "common-source pair P3 of the voltage combiner, in its own n-well on t",
        "devices": [("P3a", "P3", "inp", "xa", "t"), ("P3b", "P3", "inn", "xb", "t")],
        "rail": "t",
        "ends": ["xa", "xb"],
        "ports": "xa xb inp inn t",
    },
    "p1p0_row": {
        "about": "diodes P1 on da and db and output mirrors P0 at 1:k, on vdd",
        "devices": [
            ("P1a", "P1", "da", "da", "vdd"),
            ("P0a", "P0", "da", "out", "vdd"),
            ("P1b", "P1", "db", "db", "vdd"),
            ("P0b", "P0", "db", "ob", "vdd"),
        ],
        "rail": "vdd",
        "ends": ["out", "ob", "db", "da"],
        "ports": "da db out ob vdd",
    },
    "vc_row": {
        "about": "input pair N0 and folded common-drain pair N1 of the voltage combiner",
        "devices": [
            ("N0a", "N0", "inp", "da", "xa"),
            ("N1a", "N1", "inn", "vdd", "xa"),
            ("N1b", "N1", "inp", "vdd", "xb"),
            ("N0b", "N0", "inn", "db", "xb"),
        ],
        "rail": "vss",
        "ends": ["vdd", "xa", "xb", "da", "db"],
        "ports": "da db xa xb vdd inp inn vss",
    },
    "n2_row": {
        "about": "sinks N2 of the voltage combiner, the bias diode NB and NP, which feeds pbias, on vss",
        "devices": [
            ("N2a", "N2", "ibias", "xa", "vss"),
            ("NB", "NB", "ibias", "ibias", "vss"),
            ("NP", "NP", "ibias", "pbias", "vss"),
            ("N2b", "N2", "ibias", "xb", "vss"),
        ],
        "rail": "vss",
        "ends": ["ibias", "pbias", "xb", "xa"],
        "ports": "xa xb ibias pbias vss",
    },
    "n3_row": {
        "about": "output mirror N3 with its diode on ob, on vss",
        "devices": [("N3a", "N3", "ob", "out", "vss"), ("N3b", "N3", "ob", "ob", "vss")],
        "rail": "vss",
        "ends": ["out", "ob"],
        "ports": "out ob vss",
    },
}


class RowError(Exception):
    pass


def number(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def instance_template(kit, kits=Path("kits")):
    """The kit's device line, as its devices.toml gives it for the netlister."""
    path = kits / kit / "devices.toml"
    try:
        template = tomllib.loads(path.read_text())["spice"]["instance"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise RowError(f"cannot read the device line of {path}: {error!r}")
    if not template.startswith("X{name} "):
        raise RowError(f"{path}: the device line must start with X{{name}}: {template}")
    return template


def diffusion_nets(row):
    nets = []
    for _, _, _, drain, source in row["devices"]:
        for net in (drain, source):
            if net not in nets:
                nets.append(net)
    return nets


def end_net(cell, row, halves):
    """Net at both ends of a mirrored shared-diffusion row, given each device's fingers in a half.

    A half-row is an Euler trail over the diffusion nets, so it starts and ends on the two nets
    that meet an odd number of finger ends, or anywhere when none does. The mirrored half comes
    back to where the first one started, which is the row's end net at both sides.
    """
    nets = diffusion_nets(row)
    finger_ends = dict.fromkeys(nets, 0)
    for (_, _, _, drain, source), count in zip(row["devices"], halves):
        finger_ends[drain] += count
        finger_ends[source] += count
    odd = [net for net in nets if finger_ends[net] % 2 == 1]
    if len(odd) > 2:
        raise RowError(
            f"{cell}: the nets {', '.join(odd)} each meet an odd number of finger ends in a "
            "half-row; a shared-diffusion row allows at most two"
        )

    # the rail first, then the row's own order; a net in neither comes last, in link order
    preference = [row["rail"]] + row["ends"]

    def rank(net):
        return preference.index(net) if net in preference else len(preference) + nets.index(net)

    return min(odd or nets, key=rank)


def row_devices(cell, row, sizing):
    """(name, drain, gate, source, body, model, total W, L, fingers) of each device, end dummies last."""
    halves = []
    unit = None
    devices = []
    for name, group, gate, drain, source in row["devices"]:
        try:
            size = sizing["device"][group]
            fingers = int(size["fingers"])
            w, l, model = float(size["w_um"]), float(size["l_um"]), str(size["model"])
        except (KeyError, TypeError, ValueError) as error:
            raise RowError(f"{cell}: device {group}: {error!r}")
        if fingers < 2 or fingers % 2:
            raise RowError(
                f"{cell}: {group} has {fingers} fingers a side; each device's fingers are split "
                "between the two mirrored half-rows, so the count must be even and at least 2"
            )
        if unit and unit != (model, w, l):
            raise RowError(
                f"{cell}: every device of one row is drawn from one unit finger, but {group} is "
                f"{model} {w} um / {l} um against {unit[0]} {unit[1]} um / {unit[2]} um"
            )
        unit = (model, w, l)
        halves.append(fingers // 2)
        devices.append((name, drain, gate, source, row["rail"], model, w * fingers, l, fingers))

    # end dummies: one unit finger each, drain and source on the row's end net, gate on the rail
    model, w, l = unit
    net = end_net(cell, row, halves)
    for side in ("left", "right"):
        devices.append((f"dummy_{side}", net, row["rail"], net, row["rail"], model, w, l, 1))
    return devices


def header(cell, row, kit, sizing_path):
    return [
        f"* {cell}: {row['about']}, {kit}.",
        f"* Generated by designs/rows_spice.py from {sizing_path}; do not edit.",
    ]


def device_line(prefix, device, template):
    name, drain, gate, source, body, model, w, l, fingers = device
    line = template.format(name=name, d=drain, g=gate, s=source, b=body, model=model, w_um=number(w), l_um=number(l), fingers=fingers)
    return prefix + line[1:]


def spice_lines(cell, row, devices, kit, sizing_path, template):
    lines = header(cell, row, kit, sizing_path) + [f".subckt {cell} {row['ports']}"]
    lines += [device_line("X", device, template) for device in devices]
    return lines + [f".ends {cell}"]


# Whether the kit's KLayout LVS deck drops a device with every terminal on one net from the
# extracted layout (SG13G2's purge_devices); SKY130's deck keeps it, so its CDL must list it.
DECK_PURGES_SHORTED = {"sg13g2": True, "sky130": False}


def cdl_lines(cell, row, devices, kit, sizing_path, template):
    if kit not in DECK_PURGES_SHORTED:
        raise RowError(f"no CDL dialect for kit '{kit}'; known: {', '.join(DECK_PURGES_SHORTED)}")
    lines = header(cell, row, kit, sizing_path)
    if DECK_PURGES_SHORTED[kit]:
        kept = [device for device in devices if len(set(device[1:5])) > 1]
    else:
        kept = devices
    if len(kept) < len(devices):
        left_out = ", ".join(device[0] for device in devices if device not in kept)
        lines += [
            f"* Left out: {left_out}, with every terminal on one net. The deck purges such a device",
            "* from the extracted layout, so listing it here would fail the compare.",
        ]
    lines.append(f".SUBCKT {cell} {row['ports']}")
    lines += [device_line("M", device, template) for device in kept]
    return lines + [f".ENDS {cell}"]


def views(kit, sizing, sizing_path, kits=Path("kits")):
    """File name and text of every view; raises RowError before any is written."""
    template = instance_template(kit, kits)
    files = {}
    for cell, row in ROWS.items():
        devices = row_devices(cell, row, sizing)
        for suffix, lines in (("spice", spice_lines), ("cdl", cdl_lines)):
            files[f"{cell}.{suffix}"] = "\n".join(lines(cell, row, devices, kit, sizing_path, template)) + "\n"
    return files


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: rows_spice.py KIT OUT_DIR [SIZING]")
    kit, out = sys.argv[1], Path(sys.argv[2])
    sizing_path = Path(sys.argv[3]) if len(sys.argv) == 4 else Path("designs") / kit / "sizing.toml"
    try:
        sizing = tomllib.loads(sizing_path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"rows_spice: cannot read {sizing_path}: {error}")
    try:
        files = views(kit, sizing, sizing_path)
    except RowError as error:
        sys.exit(f"rows_spice: {sizing_path}: {error}")
    out.mkdir(parents=True, exist_ok=True)
    for name, text in files.items():
        (out / name).write_text(text)


if __name__ == "__main__":
    main()
