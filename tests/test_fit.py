import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mamdera.fit import (FitError, gains_from_two_runs, noise_fit, rejection_fit, slope_at, straight_line,
                         two_pole_fit)

FREQUENCIES = [0.01 * 10 ** (index / 10) for index in range(111)]


def two_pole(frequency, a0=1e5, pole=50.0, second=5e6):
    return a0 / ((1 + 1j * frequency / pole) * (1 + 1j * frequency / second))


class TwoRuns(unittest.TestCase):
    def test_known_gains(self):
        # out = Ad (p - n) + Acm (p + n)/2 with Ad = 1000 - 50j and Acm = 0.2 + 0.1j
        differential, common = 1000 - 50j, 0.2 + 0.1j
        runs = []
        for p, n in ((1.0, 0.999), (0.0, -0.001 + 0.0002j)):
            runs.append((p, n, differential * (p - n) + common * (p + n) / 2))
        found = gains_from_two_runs(*runs)
        self.assertAlmostEqual(found[0], differential, places=6)
        self.assertAlmostEqual(found[1], common, places=9)

    def test_alike_runs_refused(self):
        with self.assertRaises(FitError):
            gains_from_two_runs((1, 0.5, 1), (2, 1, 2))


class TwoPoles(unittest.TestCase):
    def test_recovers_the_poles(self):
        gains = [two_pole(frequency) for frequency in FREQUENCIES]
        gain_db, pole, second = two_pole_fit(FREQUENCIES, gains, 10e3)
        self.assertAlmostEqual(gain_db, 100, places=3)
        self.assertAlmostEqual(pole / 50, 1, places=3)
        self.assertAlmostEqual(second / 5e6, 1, delta=0.02)

    def test_a_factor_of_two_in_the_pole_shows(self):
        gains = [two_pole(frequency, pole=100.0) for frequency in FREQUENCIES]
        self.assertAlmostEqual(two_pole_fit(FREQUENCIES, gains, 10e3)[1] / 100, 1, places=3)

    def test_cancelled_second_pole(self):
        # a zero on the second pole leaves one pole, and no 45 degree point
        gains = [1e5 / (1 + 1j * frequency / 50) for frequency in FREQUENCIES]
        self.assertEqual(two_pole_fit(FREQUENCIES, gains, 10e3)[2], math.inf)

    def test_middle_off_the_slope_refused(self):
        gains = [two_pole(frequency, pole=5e3) for frequency in FREQUENCIES]
        with self.assertRaises(FitError):
            two_pole_fit(FREQUENCIES, gains, 10e3)

    def test_gain_below_one_refused(self):
        with self.assertRaises(FitError):
            two_pole_fit(FREQUENCIES, [0.5 + 0j] * len(FREQUENCIES), 10e3)


class Rejection(unittest.TestCase):
    def test_corner(self):
        # |Acm/Ad| = 1e-5 |1 + jf/2 kHz|: 100 dB, corner at 2 kHz
        errors = [1e-5 * (1 + 1j * frequency / 2e3) for frequency in FREQUENCIES]
        cmrr_db, corner = rejection_fit(FREQUENCIES, errors)
        self.assertAlmostEqual(cmrr_db, 100, places=6)
        self.assertAlmostEqual(corner / 2e3, 1, delta=0.01)

    def test_slope(self):
        self.assertAlmostEqual(slope_at(20e3, 1e-5 * (1 + 10j), 1e-5), 1e-4 / 20e3)
        with self.assertRaises(FitError):
            slope_at(20e3, 0.5e-5, 1e-5)


class Noise(unittest.TestCase):
    def test_white_and_flicker(self):
        # 20 nV/rtHz with a 3 kHz flicker corner
        densities = [20e-9 * math.sqrt(1 + 3e3 / frequency) for frequency in FREQUENCIES]
        white, corner = noise_fit(FREQUENCIES, densities)
        self.assertAlmostEqual(white, 20, places=6)
        self.assertAlmostEqual(corner, 3e3, places=3)

    def test_too_few_points_refused(self):
        with self.assertRaises(FitError):
            noise_fit([1e3, 2e3], [1e-8, 1e-8])

    def test_zero_density_refused(self):
        with self.assertRaises(FitError):
            noise_fit(FREQUENCIES, [0.0] * len(FREQUENCIES))


class Line(unittest.TestCase):
    def test_worst_residual_in_both_orders(self):
        # y = 2x + 1 with +0.3 at x = 1 and -0.1 at x = 3: the worst is the larger, whatever its place
        xs = [0.0, 1.0, 2.0, 3.0, 4.0]
        ys = [1.0, 3.3, 5.0, 6.9, 9.0]
        for order in (xs, list(reversed(xs))):
            values = [ys[xs.index(x)] for x in order]
            slope, offset, residual, where = straight_line(order, values)
            self.assertEqual(where, 1.0)
            self.assertGreater(residual, 0.2)
        flipped = [1.0, 3.1, 5.0, 6.7, 9.0]
        self.assertEqual(straight_line(xs, flipped)[3], 3.0)
        self.assertEqual(straight_line(list(reversed(xs)), list(reversed(flipped)))[3], 3.0)

    def test_known_line(self):
        slope, offset, residual, _ = straight_line([500, 5000], [0.2, 0.45])
        self.assertAlmostEqual(slope, 0.25 / 4500)
        self.assertAlmostEqual(offset, 0.2 - 500 * 0.25 / 4500)
        self.assertAlmostEqual(residual, 0.0)


if __name__ == "__main__":
    unittest.main()
