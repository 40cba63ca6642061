import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mamdera.tester import CODE_STEP, MID_CODE, trim_code

R4F = 75e3
C4F = 53.2e-12
RF2 = 5.73e3
CF2 = 10e-12
OMEGA = 2 * math.pi * 10e3
R_LOW = 8e3
R_HIGH = 100e3
TOLERANCE = 5e-4


def response(rt, gain, r4a=50e3, r4b=50e3, c4f=C4F):
    zf2 = RF2 / (1 + 1j * OMEGA * RF2 * CF2)
    pole = 1 / (1 + 1j * OMEGA * R4F * c4f)
    a = -R4F * (1 / r4a - gain / r4b) * pole
    b = -(R4F / r4a) * zf2 * (1 + gain) * pole
    return a + b / rt


def gain_for(ideal_code, r4a=50e3, r4b=50e3):
    # the procedure takes R4f/R4b as 1.5, and OP1 lags slightly at 10 kHz
    return r4b / r4a + 1.5 * CODE_STEP * (ideal_code - MID_CODE) * r4b / R4F - 2e-4j


class KnownCode(unittest.TestCase):
    def test_above_mid(self):
        gain = gain_for(41.3)
        trim = trim_code(response(R_LOW, gain), response(R_HIGH, gain), R_LOW, R_HIGH)
        self.assertEqual(trim.code, 41)
        self.assertAlmostEqual(trim.ideal_code, 41.3, places=6)

    def test_below_mid_with_unequal_summer_resistors(self):
        r4a, r4b = 50e3, 50.02e3
        gain = gain_for(20.6, r4a, r4b)
        trim = trim_code(response(R_LOW, gain, r4a, r4b), response(R_HIGH, gain, r4a, r4b), R_LOW, R_HIGH)
        self.assertEqual(trim.code, 21)
        self.assertAlmostEqual(trim.ideal_code, 20.6, delta=0.01)

    def test_transimpedance(self):
        gain = gain_for(32)
        trim = trim_code(response(R_LOW, gain), response(R_HIGH, gain), R_LOW, R_HIGH)
        expected = response(R_LOW, gain) - response(R_HIGH, gain)
        self.assertAlmostEqual(trim.transimpedance.real, (expected / (1 / R_LOW - 1 / R_HIGH)).real, delta=1.0)
        self.assertLess(trim.transimpedance.real, -1.5 * RF2 * 2 * 0.9)
        self.assertEqual(trim.code, 32)

    def test_far_below_mid_through_the_summer_pole(self):
        # a real weight of 1.5 would read 13.5 here, since the pole turns the feed-through
        gain = gain_for(12.3)
        trim = trim_code(response(R_LOW, gain), response(R_HIGH, gain), R_LOW, R_HIGH)
        self.assertEqual(trim.code, 12)
        self.assertAlmostEqual(trim.ideal_code, 12.3, delta=0.01)

    def test_pole_off_by_a_corner(self):
        # a pole 35 % lower, as with resistors and capacitors both 16 % high, costs at most a step
        for ideal in (9.4, 54.6):
            gain = gain_for(ideal)
            low = response(R_LOW, gain, c4f=C4F * 1.16**2)
            high = response(R_HIGH, gain, c4f=C4F * 1.16**2)
            with self.subTest(ideal=ideal):
                self.assertLessEqual(abs(trim_code(low, high, R_LOW, R_HIGH).code - round(ideal)), 1)

    def test_clamped_both_ends(self):
        for ideal, code in ((70.2, 63), (-5.4, 0)):
            gain = gain_for(ideal)
            trim = trim_code(response(R_LOW, gain), response(R_HIGH, gain), R_LOW, R_HIGH)
            self.assertEqual(trim.code, code)
            self.assertAlmostEqual(trim.ideal_code, ideal, places=6)


class Refused(unittest.TestCase):
    def setUp(self):
        gain = gain_for(38.2)
        self.low = response(R_LOW, gain)
        self.high = response(R_HIGH, gain)

    def test_swapped_resistors(self):
        with self.assertRaises(ValueError):
            trim_code(self.high, self.low, R_LOW, R_HIGH)

    def test_inverted_reference(self):
        with self.assertRaises(ValueError):
            trim_code(-self.low, -self.high, R_LOW, R_HIGH)

    def test_missing_measurement(self):
        with self.assertRaises(ValueError):
            trim_code(self.low, None, R_LOW, R_HIGH)
        with self.assertRaises(ValueError):
            trim_code(None, self.high, R_LOW, R_HIGH)

    def test_garbled_measurement(self):
        for bad in (complex(math.nan, 0), complex(0, math.nan), complex(math.inf, 0), "garbled"):
            with self.subTest(bad=bad), self.assertRaises(ValueError):
                trim_code(self.low, bad, R_LOW, R_HIGH)

    def test_resistors_out_of_order(self):
        with self.assertRaises(ValueError):
            trim_code(self.low, self.high, R_HIGH, R_LOW)


class ResistorTolerance(unittest.TestCase):
    def test_each_resistor_both_directions(self):
        for ideal in (12.3, 32.0, 47.8):
            gain = gain_for(ideal)
            nominal = trim_code(response(R_LOW, gain), response(R_HIGH, gain), R_LOW, R_HIGH)
            for low_error, high_error in ((TOLERANCE, 0), (-TOLERANCE, 0), (0, TOLERANCE), (0, -TOLERANCE)):
                with self.subTest(ideal=ideal, low_error=low_error, high_error=high_error):
                    low = response(R_LOW * (1 + low_error), gain)
                    high = response(R_HIGH * (1 + high_error), gain)
                    trim = trim_code(low, high, R_LOW, R_HIGH)
                    self.assertLessEqual(abs(trim.code - nominal.code), 1)


if __name__ == "__main__":
    unittest.main()
