import math
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "benches" / "templates" / "step.spice"

# A follower with a loop gain of wu / s / (1 + s / p2) has the closed-loop response
# wn^2 / (s^2 + 2 zeta wn s + wn^2), wn = sqrt(wu p2), zeta = sqrt(p2 / wu) / 2.
GBW_HZ = 10e6
# p2 / wu = 0.6 gives zeta = 0.387 and 27 % overshoot, more than the 10 % at which the levels
# of a 10 % to 90 % reading taken from the waveform's extremes pass the settled ones
POLE_RATIO = 0.6

MODEL = """
* behavioural test amplifier: an integrator to GBW_HZ and a second pole, buffered
.subckt ota vdd vss inp inn out ibias
gint 0 x inp inn {gm}
cint x 0 1p
rdc x 0 1e12
ebuf y 0 x 0 1
rpole y z 1k
cpole z 0 {cpole}
eout out 0 z 0 1
.ends ota
"""


def deck(folder, pole_ratio):
    text = TEMPLATE.read_text()
    for key, value in {"@KIT@": "test", "@SIZING@": "test", "@VCM@": "0.6", "@IBIAS@": "10u", "@HALF_MV@": "50", "@STEP_MV@": "100"}.items():
        text = text.replace(key, value)
    # gm / 1 pF is 2 pi GBW_HZ, and the second pole is pole_ratio times that
    omega_u = 2 * math.pi * GBW_HZ
    parameters = f".param vdd=1.2\n.param cload=5p\n.param gm={omega_u * 1e-12}\n.param cpole={1 / (1e3 * pole_ratio * omega_u)}\n"
    lines = text.splitlines()
    # the title line stays first
    text = "\n".join([lines[0], parameters + MODEL] + lines[1:]) + "\n"
    path = Path(folder) / "step.spice"
    path.write_text(text)
    return path


def simulate(pole_ratio):
    with tempfile.TemporaryDirectory() as folder:
        path = deck(folder, pole_ratio)
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder, timeout=120)
    figures = {}
    for name in ("rise_ns", "fall_ns"):
        match = re.search(rf"^{name} = (\S+)", result.stdout, re.MULTILINE)
        if match is None:
            raise AssertionError(f"ngspice printed no {name}:\n{result.stdout}\n{result.stderr}")
        figures[name] = float(match.group(1))
    return figures


def second_order_rise_ns(pole_ratio):
    """10 % to 90 % time of the first rise of the closed-loop step, from its closed form."""
    omega_u = 2 * math.pi * GBW_HZ
    omega_n = math.sqrt(omega_u * pole_ratio * omega_u)
    zeta = math.sqrt(pole_ratio) / 2
    omega_d = omega_n * math.sqrt(1 - zeta * zeta)

    def response(time):
        decay = math.exp(-zeta * omega_n * time)
        return 1 - decay * (math.cos(omega_d * time) + zeta / math.sqrt(1 - zeta * zeta) * math.sin(omega_d * time))

    def crossing(level):
        low, high = 0.0, math.pi / omega_d
        for _ in range(200):
            middle = 0.5 * (low + high)
            low, high = (middle, high) if response(middle) < level else (low, middle)
        return low

    return (crossing(0.9) - crossing(0.1)) * 1e9


class StepBenchTest(unittest.TestCase):
    def test_rise_and_fall_against_the_closed_form(self):
        expected = second_order_rise_ns(POLE_RATIO)
        overshoot = math.exp(-math.pi * (math.sqrt(POLE_RATIO) / 2) / math.sqrt(1 - POLE_RATIO / 4))
        self.assertGreater(overshoot, 0.10)
        figures = simulate(POLE_RATIO)
        print(f"second order, overshoot {100 * overshoot:.1f} %: rise {figures['rise_ns']} ns, fall {figures['fall_ns']} ns against {expected:.3f} ns")
        for name in ("rise_ns", "fall_ns"):
            self.assertLess(abs(figures[name] - expected), 0.02 * expected, name)

    def test_a_slower_loop_gives_a_longer_rise(self):
        # a further second pole rises faster, so the two cases must come out in that order
        slow, fast = simulate(0.6), simulate(3.0)
        self.assertLess(fast["rise_ns"], slow["rise_ns"])
        self.assertLess(abs(fast["rise_ns"] - second_order_rise_ns(3.0)), 0.02 * second_order_rise_ns(3.0))


if __name__ == "__main__":
    unittest.main()
