import importlib.util
import sys
import math
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
SPEC = importlib.util.spec_from_file_location("range_transfer", ROOT / "scripts" / "range_transfer.py")
range_transfer = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(range_transfer)

PEAK = 100.0
HALF_WIDTH_V = 0.004
CENTRE_V = 0.5


def parabola(step=1e-7, half_sweep=0.006):
    """gain = PEAK (1 - x^2) with x = (vin - CENTRE_V) / HALF_WIDTH_V, floored at 1; out is its integral."""
    vin = np.arange(CENTRE_V - half_sweep, CENTRE_V + half_sweep, step)
    x = (vin - CENTRE_V) / HALF_WIDTH_V
    gain = np.maximum(PEAK * (1 - x * x), 1.0)
    vout = np.concatenate(([0.0], np.cumsum((gain[1:] + gain[:-1]) / 2 * np.diff(vin))))
    return vin, vout


def out_at(x):
    # integral of PEAK (1 - x^2) HALF_WIDTH_V dx from -1, plus the part under the floor left of -1
    return PEAK * HALF_WIDTH_V * ((x - x ** 3 / 3) - (-1 + 1 / 3))


class ReadingTest(unittest.TestCase):
    def test_span_against_the_closed_form(self):
        vin, vout = parabola()
        peak, _, low, high = range_transfer.reading(vin, vout)
        edge = math.sqrt(1 - 1 / math.sqrt(2))  # where PEAK (1 - x^2) = PEAK / sqrt(2)
        self.assertAlmostEqual(peak, PEAK, delta=0.01)
        self.assertAlmostEqual(high - low, out_at(edge) - out_at(-edge), delta=1e-5)

    def test_unequal_shoulders_in_both_orders(self):
        # a gain that falls faster on the high side gives the same span mirrored
        vin, vout = parabola()
        vin_skew = CENTRE_V + (vin - CENTRE_V) * np.where(vin > CENTRE_V, 2.0, 1.0)
        order = np.argsort(vin_skew)
        _, _, low, high = range_transfer.reading(vin_skew[order], vout[order])
        mirrored_in = 2 * CENTRE_V - vin_skew[order][::-1]
        mirrored_out = vout[-1] - vout[order][::-1]
        _, _, low_m, high_m = range_transfer.reading(mirrored_in, mirrored_out)
        self.assertAlmostEqual(high - low, high_m - low_m, delta=1e-6)
        self.assertGreater(high - low, 0.0)

    def test_falling_or_short_sweep_fails(self):
        vin, vout = parabola()
        with self.assertRaisesRegex(ValueError, "rising"):
            range_transfer.reading(vin[::-1], vout[::-1])
        with self.assertRaisesRegex(ValueError, "three"):
            range_transfer.reading(vin[:2], vout[:2])

    def test_gain_over_the_floor_at_an_end_fails(self):
        vin, vout = parabola(half_sweep=0.002)
        with self.assertRaisesRegex(ValueError, "end of the sweep"):
            range_transfer.reading(vin, vout)

    def test_nan_in_the_sweep_fails(self):
        vin, vout = parabola()
        vin = vin.copy()
        vin[10] = float("nan")
        with self.assertRaisesRegex(ValueError, "finite"):
            range_transfer.reading(vin, vout)

    def test_outputs_missing_fail(self):
        vin, vout = parabola()
        with self.assertRaisesRegex(ValueError, "each with an output"):
            range_transfer.reading(vin, vout[:-1])


if __name__ == "__main__":
    unittest.main()
