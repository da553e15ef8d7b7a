import math
import subprocess
import sys
import unittest
from pathlib import Path

from cenmir import measure

CASES = Path(__file__).parent / "cases"


def ramp(slope, knee, stop, points=2001):
    """A ramp from 1.1 V that clips hard at the knee."""
    times = [stop * k / (points - 1) for k in range(points)]
    return times, [1.1 + slope * min(time, knee) for time in times]


class LinearSpan(unittest.TestCase):
    def test_clipped_ramp(self):
        times, volts = ramp(0.05e9, 30e-9, 44e-9)
        self.assertAlmostEqual(measure.linear_span(times, volts), 1.5, delta=0.02)

    def test_twice_the_slope(self):
        times, volts = ramp(0.1e9, 15e-9, 44e-9)
        self.assertAlmostEqual(measure.linear_span(times, volts), 1.5, delta=0.02)
        times, volts = ramp(0.1e9, 30e-9, 44e-9)
        self.assertAlmostEqual(measure.linear_span(times, volts), 3.0, delta=0.04)

    def test_falling_ramp_has_no_span(self):
        times, volts = ramp(-0.05e9, 30e-9, 44e-9)
        self.assertEqual(measure.linear_span(times, volts), 0.0)

    def test_soft_compression(self):
        # v = a t - b t^2: the deviation from the chord peaks at b T^2 / 4, so 1 % of a T - b T^2 sets T
        times = [k * 2e-11 for k in range(2251)]
        a, b = 0.05e9, 6.4e13
        volts = [1.1 + a * t - b * t * t for t in times]
        limit = 0.04 * a / (b * (1 + 0.04))
        expected = a * limit - b * limit ** 2
        self.assertAlmostEqual(measure.linear_span(times, volts), expected, delta=0.01 * expected)

    def test_worst_deviation_in_either_order(self):
        # a bump above and a dip below the line, each in both orders, with unequal sizes
        times = [k * 1e-9 for k in range(11)]
        line = [0.1 * k for k in range(11)]
        for first, second in ((0.004, -0.02), (-0.02, 0.004), (0.02, -0.004), (-0.004, 0.02)):
            volts = list(line)
            volts[3] += first
            volts[6] += second
            span = measure.linear_span(times, volts)
            # 20 mV off a line of 1 V rise stays out until the endpoint passes 2 V, which it never does
            self.assertLess(span, 0.65, (first, second))
            self.assertGreaterEqual(span, 0.2, (first, second))

    def test_bad_input(self):
        with self.assertRaises(measure.MeasureError):
            measure.linear_span([0.0], [1.0])
        with self.assertRaises(measure.MeasureError):
            measure.linear_span([0.0, 0.0, 1.0], [1.0, 1.1, 1.2])
        with self.assertRaises(measure.MeasureError):
            measure.linear_span([0.0, 1.0], [1.0])


class WindowNoise(unittest.TestCase):
    def grid(self, stop=1e13, per_decade=400):
        return [10 ** (3 + k / per_decade) for k in range(int(per_decade * math.log10(stop / 1e3)) + 1)]

    def test_white_noise(self):
        # a white current noise S integrated for T has a charge variance of S T / 2
        frequencies, density, window = self.grid(), 4e-25, 45e-9
        charge = measure.window_charge_noise(frequencies, [density] * len(frequencies), window)
        self.assertAlmostEqual(charge, math.sqrt(density * window / 2), delta=0.02 * charge)

    def test_window_scales(self):
        frequencies, density = self.grid(), 4e-25
        short = measure.window_charge_noise(frequencies, [density] * len(frequencies), 22.5e-9)
        long = measure.window_charge_noise(frequencies, [density] * len(frequencies), 45e-9)
        self.assertAlmostEqual(long / short, math.sqrt(2), delta=0.03)

    def test_bad_input(self):
        for frequencies, densities, window in (([1e3], [1e-25], 45e-9), ([1e3, 1e4], [1e-25, -1e-25], 45e-9),
                                               ([1e4, 1e3], [1e-25, 1e-25], 45e-9), ([1e3, 1e4], [1e-25, 1e-25], 0)):
            with self.assertRaises(measure.MeasureError):
                measure.window_charge_noise(frequencies, densities, window)


class NoiseSum(unittest.TestCase):
    def test_reset_noise(self):
        self.assertAlmostEqual(measure.reset_noise_electrons(20e-15, 300), 56.9, delta=0.2)

    def test_parts_add_in_quadrature(self):
        frequencies = [10 ** (3 + k / 200) for k in range(2001)]
        # output noise twice the input-referred, so the mirror part is halved back
        spectrum = [(f, 2 * 6.3e-13, f, 6.3e-13) for f in frequencies]
        printed = {"cnode_f": 20e-15, "follower_gain_f": 0.8, "follower_vrms": 0.8e-3, "cpd_f": 150e-15, "cgp_f": 50e-15}
        parts = measure.noise_electrons(spectrum, printed, 300)
        mirror = math.sqrt(6.3e-13 ** 2 * 45e-9 / 2) / measure.ELECTRON
        self.assertAlmostEqual(parts["mirror_e"], mirror, delta=0.02 * mirror)
        self.assertAlmostEqual(parts["follower_e"], 1e-3 * 20e-15 / measure.ELECTRON, delta=0.1)
        # kT/C of 200 fF at 300 K is 180 e-
        self.assertAlmostEqual(parts["clamp_e"], 180.0, delta=1.0)
        total = math.sqrt(parts["mirror_e"] ** 2 + parts["reset_e"] ** 2 + parts["follower_e"] ** 2 + parts["clamp_e"] ** 2)
        self.assertAlmostEqual(parts["input_e"], total, places=6)

    def test_missing_clamp_capacitance(self):
        frequencies = [1e3, 1e6, 1e9]
        spectrum = [(f, 1e-12, f, 1e-12) for f in frequencies]
        printed = {"cnode_f": 20e-15, "follower_gain_f": 0.8, "follower_vrms": 0.8e-3, "cpd_f": 0.0, "cgp_f": 50e-15}
        with self.assertRaises(measure.MeasureError):
            measure.noise_electrons(spectrum, printed, 300)


class Inputs(unittest.TestCase):
    def test_garbled_table(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_table(CASES / "garbled_ramp.txt", 2)

    def test_missing_table(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_table(CASES / "absent.txt", 2)

    def test_missing_printed_value(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_printed(CASES / "noise_log_missing.txt", ["cnode_f", "follower_vrms"])

    def test_command_fails_on_missing_frames(self):
        done = subprocess.run([sys.executable, "-m", "cenmir.measure", "swing", str(CASES / "noise_log_missing.txt"), "20"],
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("linear10_v", done.stdout)


if __name__ == "__main__":
    unittest.main()
