"""Verilog-A macro-model of the OTA from the tt figures of designs/KIT/figures.csv.

usage: views_va.py KIT OUT_DIR [--figures PATH]   writes OUT_DIR/ota.va
"""
import argparse
import math
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import figures  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
WHERE = "tt cload=5e-12"
SIGMA_WHERE = "tt cload=5e-12, sigma of "
CLOAD = 5e-12
STEP_V = 0.1
CIN = 10e-15
UNITS = {
    "dc_gain": "dB",
    "gbw": "MHz",
    "phase_margin": "deg",
    "supply_current": "uA",
    "output_range": "VDD",
    "rise_time": "ns",
    "fall_time": "ns",
}

# The clamp's conductance beyond each edge is CLAMP_RATIO over rout, and it turns on over
# WIDTH. Both are fixed here so that the model can place its edges from the headroom alone.
CLAMP_RATIO = 1000.0
WIDTH = 5e-3

# ibias sinks the reference into a resistor that puts the pin near the schematic's diode
# voltage at 10 uA and tt (0.31 V on SG13G2, 0.65 V on SKY130).
RBIAS = {"sg13g2": 31e3, "sky130": 65e3}

# follower step integration
TIME_STEP = 10e-12
EDGE = 100e-12
FIT_STEPS = 30


class ViewError(Exception):
    pass


# inputs

def kits():
    return sorted(path.parent.name for path in (ROOT / "kits").glob("*/devices.toml"))


def read_toml(path):
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ViewError(f"cannot read {path.relative_to(ROOT)}: {error}") from None


def kit_inputs(kit):
    known = kits()
    if kit not in known or kit not in RBIAS:
        raise ViewError(f"unknown kit {kit!r}: expected one of {', '.join(k for k in known if k in RBIAS)}")
    devices = read_toml(ROOT / "kits" / kit / "devices.toml")
    sizing = read_toml(ROOT / "designs" / kit / "sizing.toml")
    amplifier = sizing.get("amplifier", {})
    try:
        supply = float(devices["supply_v"])
        vcm = float(amplifier["vcm"])
        ibias = float(amplifier["ibias_ua"]) * 1e-6
    except (KeyError, TypeError, ValueError) as error:
        raise ViewError(f"{kit}: kits/{kit}/devices.toml needs supply_v and designs/{kit}/sizing.toml [amplifier] vcm and ibias_ua ({error!r})") from None
    return supply, vcm, ibias


def read_figures(kit, path):
    try:
        run, rows = figures.read(kit, path)
        values = {}
        for row, unit in UNITS.items():
            values[row] = figures.figure(rows, row, WHERE)
            found = next(entry for entry in rows if entry["row"] == row and entry["where"] == WHERE)
            if found["unit"] != unit:
                raise ViewError(f"{path}: {row} at {WHERE} is in {found['unit']!r}, expected {unit}")
    except figures.FiguresError as error:
        raise ViewError(str(error)) from None
    except UnicodeDecodeError:
        raise ViewError(f"{path} is not text") from None
    sigmas = [entry for entry in rows if entry["row"] == "offset_sigma" and entry["where"].startswith(SIGMA_WHERE)]
    if len(sigmas) > 1:
        raise ViewError(f"{path} holds {len(sigmas)} figures of offset_sigma at {WHERE}, expected at most one")
    if sigmas and sigmas[0]["unit"] != "mV":
        raise ViewError(f"{path}: offset_sigma is in {sigmas[0]['unit']!r}, expected mV")
    sigma = (sigmas[0]["value"] * 1e-3, sigmas[0]["where"]) if sigmas else None
    return run, values, sigma


# small signal

def poles(gain, crossing, margin):
    """Dominant and second pole (rad/s) that put the unity crossing of gain / (1 + s/p1) / (1 + s/p2)
    at crossing with the given margin (rad). With a = crossing / p1 and b = crossing / p2,
    atan a + atan b = pi - margin and (1 + a^2)(1 + b^2) = gain^2; the root with a > b is taken."""
    if not 0 < margin < math.pi / 2:
        raise ViewError(f"a two-pole model cannot give a phase margin of {math.degrees(margin):.4g} deg")

    def excess(a):
        b = math.tan(math.pi - margin - math.atan(a))
        return (1 + a * a) * (1 + b * b) - gain * gain

    low, high = math.tan((math.pi - margin) / 2), gain
    if excess(low) >= 0:
        least = 180 - 2 * math.degrees(math.acos(1 / math.sqrt(gain)))
        raise ViewError(f"with a gain of {gain:.4g} two poles cannot give a phase margin under {least:.4g} deg ({math.degrees(margin):.4g} deg in the figures)")
    for _ in range(200):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if excess(middle) < 0 else (low, middle)
    a = 0.5 * (low + high)
    b = math.tan(math.pi - margin - math.atan(a))
    return crossing / a, crossing / b


# large signal, the same equations as the Verilog-A below

def softplus(x):
    return x + math.log1p(math.exp(-x)) if x > 0 else math.log1p(math.exp(x))


def output_current(drive, source, sink):
    return source * math.tanh(drive / source) if drive > 0 else sink * math.tanh(drive / sink)


class Model:
    def __init__(self, values, supply):
        self.gm, self.rout, self.tau = values["gm"], values["rout"], values["tau"]
        self.headroom, self.supply = values["headroom"], supply
        self.shift = WIDTH * math.log(CLAMP_RATIO / (math.sqrt(2) - 1) - 1)
        self.gclamp = CLAMP_RATIO / self.rout

    def load(self, out):
        high = (out - (self.supply - self.headroom + self.shift)) / WIDTH
        low = ((self.headroom - self.shift) - out) / WIDTH
        clamp = self.gclamp * WIDTH * (softplus(high) - softplus(low))
        return (out - 0.5 * self.supply) / self.rout + clamp

    def settled(self, level, source, sink):
        """Follower output at a DC input: the pole node holds level - out."""
        low, high = 0.0, self.supply
        for _ in range(100):
            middle = 0.5 * (low + high)
            excess = output_current(self.gm * (level - middle), source, sink) - self.load(middle)
            low, high = (middle, high) if excess > 0 else (low, middle)
        return 0.5 * (low + high)

    def edge_time(self, start, end, source, sink, give_up=math.inf):
        """10 % to 90 % time of the follower's first swing from start to end, from RK4; inf once
        the swing has taken longer than give_up."""
        first, last = self.settled(start, source, sink), self.settled(end, source, sink)
        ten, ninety = first + 0.1 * (last - first), first + 0.9 * (last - first)
        sign = 1.0 if last > first else -1.0

        def slope(time, pole, out):
            level = start + (end - start) * min(time / EDGE, 1.0)
            current = output_current(self.gm * pole, source, sink)
            return (level - out - pole) / self.tau, (current - self.load(out)) / (CLOAD + CIN)

        time, pole, out = 0.0, start - first, first
        crossings = []
        while len(crossings) < 2:
            if time > give_up:
                return math.inf
            k1 = slope(time, pole, out)
            k2 = slope(time + TIME_STEP / 2, pole + TIME_STEP / 2 * k1[0], out + TIME_STEP / 2 * k1[1])
            k3 = slope(time + TIME_STEP / 2, pole + TIME_STEP / 2 * k2[0], out + TIME_STEP / 2 * k2[1])
            k4 = slope(time + TIME_STEP, pole + TIME_STEP * k3[0], out + TIME_STEP * k3[1])
            after = out + TIME_STEP / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
            pole += TIME_STEP / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
            target = ten if not crossings else ninety
            if sign * (after - target) >= 0:
                crossings.append(time + TIME_STEP * (target - out) / (after - out))
                if len(crossings) == 1 and sign * (after - ninety) >= 0:
                    crossings.append(time + TIME_STEP * (ninety - out) / (after - out))
            time, out = time + TIME_STEP, after
        return crossings[1] - crossings[0]


def fit_limit(measure, target, low, high):
    """The current limit in [low, high] whose edge time is target; edge time falls as the limit rises."""
    for _ in range(FIT_STEPS):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if measure(middle) > target else (low, middle)
    return math.sqrt(low * high)


def limits(model, vcm, rise, fall):
    """Source and sink limits, each fitted to the figures' edge on the bench's step, or left
    loose when that edge is no slower than the model's linear response."""
    start, end = vcm - STEP_V / 2, vcm + STEP_V / 2
    loose = 5 * model.gm * STEP_V
    linear_rise = model.edge_time(start, end, loose, loose, 1e3 * model.tau)
    linear_fall = model.edge_time(end, start, loose, loose, 1e3 * model.tau)
    fit_rise, fit_fall = rise > linear_rise, fall > linear_fall

    # a pure slew of the 80 % swing at the limit takes at least the figure, so it brackets below
    source, sink = loose, loose
    for _ in range(2):
        if fit_rise:
            source = fit_limit(lambda trial: model.edge_time(start, end, trial, sink, 4 * rise), rise, 0.8 * STEP_V * CLOAD / rise, loose)
        if fit_fall:
            sink = fit_limit(lambda trial: model.edge_time(end, start, source, trial, 4 * fall), fall, 0.8 * STEP_V * CLOAD / fall, loose)

    notes = [f"On the {STEP_V * 1e3:g} mV follower step about vcm = {vcm:g} V the linear model (both limits loose) "
             f"rises in {linear_rise * 1e9:.4g} ns and falls in {linear_fall * 1e9:.4g} ns."]
    for name, fitted, figure in (("isource", fit_rise, rise), ("isink", fit_fall, fall)):
        edge = "rise" if name == "isource" else "fall"
        if fitted:
            notes.append(f"The figures' {edge} of {figure * 1e9:.4g} ns is slower, so {name} is fitted to it.")
        else:
            notes.append(f"The figures' {edge} of {figure * 1e9:.4g} ns is no slower, so that step is taken as linear and "
                         f"{name} is 5 gm times the step, which binds only on larger steps.")
    return source, sink, " ".join(notes)


# parameters

def parameters(kit, inputs, values, sigma):
    supply, vcm, ibias = inputs
    gain = 10 ** (values["dc_gain"] / 20)
    crossing = 2 * math.pi * values["gbw"] * 1e6
    margin = math.radians(values["phase_margin"])
    for row in ("gbw", "supply_current", "rise_time", "fall_time"):
        if values[row] <= 0:
            raise ViewError(f"{row} at {WHERE} is {values[row]:g}, expected above 0")
    if gain <= 1:
        raise ViewError(f"dc_gain at {WHERE} is {values['dc_gain']:g} dB, expected above 0 dB")
    if not 0 < values["output_range"] < 1:
        raise ViewError(f"output_range at {WHERE} is {values['output_range']:g} VDD, expected between 0 and 1")
    quiescent = values["supply_current"] * 1e-6 - ibias
    if quiescent <= 0:
        raise ViewError(f"supply_current at {WHERE} is {values['supply_current']:g} uA, not above the {ibias * 1e6:g} uA reference")

    dominant, second = poles(gain, crossing, margin)
    rout = 1 / (dominant * CLOAD)
    model_values = {
        "gm": gain / rout,
        "rout": rout,
        "tau": 1 / second,
        "headroom": (1 - values["output_range"]) * supply / 2,
    }
    # round first, so that the fit sees the parameters that are written
    model_values = {name: float(f"{value:.6g}") for name, value in model_values.items()}
    model = Model(model_values, supply)
    source, sink, note = limits(model, vcm, values["rise_time"] * 1e-9, values["fall_time"] * 1e-9)
    return {
        **model_values,
        "supply": supply,
        "vcm": vcm,
        "ibias": ibias,
        "gain": gain,
        "dominant_hz": dominant / (2 * math.pi),
        "second_hz": second / (2 * math.pi),
        "isource": float(f"{source:.6g}"),
        "isink": float(f"{sink:.6g}"),
        "note": note,
        "iquiescent": float(f"{quiescent:.6g}"),
        "rbias": RBIAS[kit],
        "sigma": sigma,
    }


# text

def number(value):
    return f"{value:.6g}"


def wrap(text, prefix="// ", width=96):
    lines, line = [], ""
    for word in text.split():
        if line and len(prefix) + len(line) + 1 + len(word) > width:
            lines.append(prefix + line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    lines.append(prefix + line)
    return "\n".join(lines)


def verilog_a(kit, source_name, run, values, model):
    sigma = model["sigma"]
    if sigma:
        sigma_line = f"    parameter real offset_sigma = {number(sigma[0])};  // V, {sigma[1]}; not applied"
    else:
        sigma_line = "    parameter real offset_sigma = 0;  // V, no offset_sigma in the figures; not applied"
    figures_line = ", ".join(f"{row} {number(values[row])} {UNITS[row]}" for row in UNITS)
    return f"""// Macro-model of the temvc OTA on {kit}, generated by scripts/views_va.py from {source_name}; do not edit.
// {run}
// Figures at {WHERE}: {figures_line}.
// supply_v {number(model['supply'])} V (kits/{kit}/devices.toml), vcm {number(model['vcm'])} V and ibias {number(model['ibias'] * 1e6)} uA (designs/{kit}/sizing.toml).
`include "disciplines.vams"

module ota(vdd, vss, inp, inn, out, ibias);
    inout vdd, vss, inp, inn, out, ibias;
    electrical vdd, vss, inp, inn, out, ibias;
    electrical pole;

    // gain and dominant pole
    // gm and rout put the unity crossing of gm rout / (1 + s rout cload) / (1 + s tau) at gbw
    // into 5 pF, so gbw scales with the load. gm is above 2 pi gbw 5 pF by the second pole's
    // share of the crossing. Dominant pole {number(model['dominant_hz'])} Hz, DC gain {number(model['gain'])}.
    parameter real gm = {number(model['gm'])} from (0:inf);
    parameter real rout = {number(model['rout'])} from (0:inf);

    // second pole, {number(model['second_hz'])} Hz, placed for the phase margin at gbw
    parameter real tau = {number(model['tau'])} from (0:inf);

    // input offset, added to V(inp, inn). Draw it from a normal of offset_sigma for a mismatch sample.
    parameter real offset = 0;
{sigma_line}

    // input capacitance, from each input to vss. The loop bench's current injection needs the
    // inputs to draw some current, and 10 fF moves the crossing by 0.2 % of the 5 pF load.
    parameter real cin = {number(CIN)} from [0:inf);

    // output span
    // out is within 3 dB of its gain down to headroom from each rail (output_range centred
    // on mid-supply). Past that a clamp of {number(CLAMP_RATIO)} / rout turns on over width, so out
    // runs a few tens of mV beyond the span at most.
    parameter real headroom = {number(model['headroom'])} from (0:inf);
    parameter real width = {number(WIDTH)} from (0:inf);
    parameter real clamp_ratio = {number(CLAMP_RATIO)} from (1:inf);

    // output current limits, tanh soft
{wrap(model['note'], prefix="    // ")}
    parameter real isource = {number(model['isource'])} from (0:inf);
    parameter real isink = {number(model['isink'])} from (0:inf);

    // supply and bias
    // iquiescent is supply_current less the ibias reference, which the benches also draw from vdd.
    parameter real iquiescent = {number(model['iquiescent'])} from [0:inf);
    parameter real rbias = {number(model['rbias'])} from (0:inf);

    real drive, current, shift, gclamp, top, bottom, clamp_top, clamp_bottom;

    analog begin
        // second pole
        I(pole) <+ V(pole) - (V(inp, inn) + offset);
        I(pole) <+ ddt(tau * V(pole));

        // inputs
        I(inp, vss) <+ ddt(cin * V(inp, vss));
        I(inn, vss) <+ ddt(cin * V(inn, vss));

        // output stage
        drive = gm * V(pole);
        if (drive > 0)
            current = isource * tanh(drive / isource);
        else
            current = isink * tanh(drive / isink);
        I(out) <+ -current;
        I(out) <+ (V(out) - 0.5 * (V(vdd) + V(vss))) / rout;

        // clamps
        // Each edge sits shift past its 3 dB point, where the clamp's slope is (sqrt(2) - 1) / rout.
        shift = width * ln(clamp_ratio / (sqrt(2) - 1) - 1);
        gclamp = clamp_ratio / rout;
        top = (V(out) - V(vdd) + headroom - shift) / width;
        bottom = (V(vss) + headroom - shift - V(out)) / width;
        clamp_top = top > 0 ? top + ln(1 + exp(-top)) : ln(1 + exp(top));
        clamp_bottom = bottom > 0 ? bottom + ln(1 + exp(-bottom)) : ln(1 + exp(bottom));
        I(out) <+ gclamp * width * (clamp_top - clamp_bottom);

        // supply and bias
        I(vdd, vss) <+ iquiescent;
        I(ibias, vss) <+ V(ibias, vss) / rbias;
    end
endmodule
"""


def main(argv):
    parser = argparse.ArgumentParser(description="Verilog-A macro-model of the OTA from designs/KIT/figures.csv")
    parser.add_argument("kit")
    parser.add_argument("out_dir")
    parser.add_argument("--figures", help="figures file (default designs/KIT/figures.csv)")
    arguments = parser.parse_args(argv[1:])
    kit = arguments.kit
    try:
        inputs = kit_inputs(kit)
        if arguments.figures:
            path, source_name = Path(arguments.figures), arguments.figures
        else:
            path, source_name = ROOT / figures.figures_path(kit), str(figures.figures_path(kit))
        run, values, sigma = read_figures(kit, path)
        model = parameters(kit, inputs, values, sigma)
        text = verilog_a(kit, source_name, run, values, model)
        folder = Path(arguments.out_dir)
        folder.mkdir(parents=True, exist_ok=True)
        target = folder / "ota.va"
        partial = folder / "ota.va.partial"
        partial.write_text(text)
        partial.replace(target)
    except (OSError, ViewError) as error:
        print(f"views_va: {error}", file=sys.stderr)
        return 1
    print(f"views_va: {target} from {source_name} ({run})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
