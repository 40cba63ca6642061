import math
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mamdera.tester import CODE_STEP, MID_CODE, trim_code

R4F = 75e3
C4F = 53.2e-12
RF2 = 5.73e3
CF2 = 10e-12
OMEGA = 2 * math.pi * 10e3
R_LOW = 8e3
R_HIGH = 100e3
TOLERANCE = 5e-4

CASES = Path("tests") / "cases"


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
        self.assertAlmostEqual(trim.ideal_code, 41.3, places=3)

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
            self.assertAlmostEqual(trim.ideal_code, ideal, places=3)


class Refused(unittest.TestCase):
    def setUp(self):
        gain = gain_for(38.2)
        self.low = response(R_LOW, gain)
        self.high = response(R_HIGH, gain)

    def test_swapped_resistors(self):
        with self.assertRaisesRegex(ValueError, "swapped"):
            trim_code(self.high, self.low, R_LOW, R_HIGH)

    def test_inverted_reference(self):
        with self.assertRaisesRegex(ValueError, "inverted"):
            trim_code(-self.low, -self.high, R_LOW, R_HIGH)

    def test_swapped_and_inverted(self):
        with self.assertRaisesRegex(ValueError, "swapped"):
            trim_code(-self.high, -self.low, R_LOW, R_HIGH)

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


def tester(*arguments):
    return subprocess.run([sys.executable, "-m", "mamdera.tester", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


class Command(unittest.TestCase):
    # response() at 8 and 100 kOhm with gain_for(44.7), typed to 13 digits
    LOW = CASES / "tester_code45_low.txt"
    HIGH = CASES / "tester_code45_high.txt"

    def assertRefused(self, result, status, reason, *paths):
        self.assertEqual(result.returncode, status, result.stderr)
        self.assertEqual(result.stdout, "")
        lines = result.stderr.splitlines()
        self.assertEqual(len(lines), 1, result.stderr)
        self.assertRegex(lines[0], reason)
        for path in paths:
            self.assertIn(str(path), lines[0])

    def test_known_code(self):
        # the feed-through over the procedure's weight is (g - 1)/2.5e-4 = 12.7 - 0.8j, so the
        # ideal code is 44.7 and the code 45. The weight takes its phase from the transimpedance,
        # which also carries OP1's lag of 1e-4 rad in (1 + g), and 0.8 times that moves the
        # ideal code to 44.70008.
        result = tester(self.LOW, self.HIGH)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines(), ["code = 45", "ideal_code = 44.7001"])
        self.assertEqual(result.stderr, "")

    def test_swapped_files(self):
        self.assertRefused(tester(self.HIGH, self.LOW), 2, "so the two are swapped$", self.HIGH, self.LOW)

    def test_inverted_reference(self):
        # the code 45 files negated
        low = CASES / "tester_inverted_low.txt"
        high = CASES / "tester_inverted_high.txt"
        self.assertRefused(tester(low, high), 2, "not negative, so the reference is inverted$", low, high)

    def test_missing_file(self):
        absent = CASES / "tester_absent.txt"
        self.assertFalse((ROOT / absent).exists())
        self.assertRefused(tester(absent, self.HIGH), 2, "no such file$", absent)
        self.assertRefused(tester(self.LOW, absent), 2, "no such file$", absent)

    def test_unreadable_file(self):
        self.assertRefused(tester(CASES, self.HIGH), 2, "cannot be read", CASES)

    def test_unparsed_line(self):
        for name, reason in (("tester_two_fields.txt", "found 2 fields"),
                             ("tester_not_a_number.txt", "expected three numbers"),
                             ("tester_empty.txt", "found 0 lines"),
                             ("tester_two_lines.txt", "found 2 lines")):
            path = CASES / name
            with self.subTest(name=name):
                self.assertRefused(tester(self.LOW, path), 2, reason, path)
                self.assertRefused(tester(path, self.HIGH), 2, reason, path)

    def test_wrong_frequency(self):
        # the code 45 high point written at 100 kHz
        path = CASES / "tester_wrong_frequency.txt"
        self.assertRefused(tester(self.LOW, path), 2, "taken at 100000 Hz, expected 10000 Hz$", path)

    def test_not_finite(self):
        for name in ("tester_nan.txt", "tester_infinite.txt"):
            path = CASES / name
            with self.subTest(name=name):
                self.assertRefused(tester(self.LOW, path), 2, "a value is not finite", path)

    def test_above_trim_range(self):
        # response() with gain_for(70.2), which trim_code clamps to 63
        low = CASES / "tester_above_range_low.txt"
        high = CASES / "tester_above_range_high.txt"
        self.assertRefused(tester(low, high), 3, "ideal code 70.2001 is outside the trim range 0 to 63$", low, high)

    def test_below_trim_range(self):
        # response() with gain_for(-5.4), which trim_code clamps to 0
        low = CASES / "tester_below_range_low.txt"
        high = CASES / "tester_below_range_high.txt"
        self.assertRefused(tester(low, high), 3, "ideal code -5.3999 is outside the trim range 0 to 63$", low, high)

    def test_one_file_is_a_usage_error(self):
        result = tester(self.LOW)
        self.assertEqual(result.returncode, 2)
        self.assertEqual(result.stdout, "")

if __name__ == "__main__":
    unittest.main()
