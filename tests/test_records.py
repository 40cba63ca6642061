import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mamdera.model import Macro, ParameterError, read_parameters
from mamdera.records import main, output_fit, read_points, spread, trim_yield, trimmed, worst_error

CASES = Path(__file__).resolve().parent / "cases"


def nominal():
    return read_parameters(CASES / "model_parameters.txt")


class WorstError(unittest.TestCase):
    def test_both_orders(self):
        # 0.1 % high at one check point and 0.15 % low at another
        self.assertAlmostEqual(worst_error([1.001, 0.9985]), 0.15)
        self.assertAlmostEqual(worst_error([0.9985, 1.001]), 0.15)
        self.assertAlmostEqual(worst_error([1.0015, 0.999]), 0.15)
        self.assertAlmostEqual(worst_error([0.999, 1.0015]), 0.15)


class Trimmed(unittest.TestCase):
    def test_code_follows_the_summing_resistors(self):
        # R4b 0.1 % high asks OP1 for 0.1 % more gain, four steps of 0.025 % below the nominal code
        values = nominal()
        base_code = trimmed(Macro.from_parameters(values), [0, 0, 0, 0])[0]
        values["r4b_ohm"] *= 1.001
        code, _, error, _ = trimmed(Macro.from_parameters(values), [0, 0, 0, 0])
        self.assertEqual(base_code - code, round(0.1 / values["op1_step_pct"]))
        # the trimmed gain matches R4b/R4a, so its error is about the 0.1 % of the mismatch
        self.assertAlmostEqual(error, 0.1, delta=0.02)

    def test_drift_adds_to_the_error(self):
        macro = Macro.from_parameters(nominal())
        _, _, quiet, _ = trimmed(macro, [0, 0, 0, 0])
        _, _, drifting, _ = trimmed(macro, [0, 0.05, 0, 0])
        self.assertGreater(drifting, quiet)

    def test_range_failure_is_not_clamped(self):
        values = nominal()
        values["r4b_ohm"] *= 1.02
        code, ideal, error, _ = trimmed(Macro.from_parameters(values), [0, 0, 0, 0])
        self.assertIsNone(code)
        self.assertLess(ideal, 0)
        self.assertEqual(error, math.inf)


class Yield(unittest.TestCase):
    def test_seeded_and_repeatable(self):
        values = nominal()
        spreads = {"op1_ratio": (values["op1_ratio"], 1e-4), "op1_step_pct": (values["op1_step_pct"], 1e-4),
                   "summer_mismatch_pct": (0.0, 0.01)}
        spreads.update({name: (0.0, 0.0) for name in values if name.startswith("op1_drift")})
        first = trim_yield(values, spreads, 50, seed=3)
        self.assertEqual(first, trim_yield(values, spreads, 50, seed=3))
        self.assertNotEqual(first, trim_yield(values, spreads, 50, seed=4))

    def test_spread(self):
        samples = [dict(nominal(), summer_mismatch_pct=value) for value in (-0.02, 0.0, 0.02)]
        self.assertAlmostEqual(spread(samples)["summer_mismatch_pct"][1], 0.02)
        self.assertAlmostEqual(spread(samples)["op1_ratio"][1], 0.0)

    def test_too_few_samples_refused(self):
        with self.assertRaises(ParameterError):
            spread([nominal(), nominal()])

    def test_too_few_draws_refused(self):
        path = str(CASES / "model_parameters.txt")
        with self.assertRaises(ParameterError):
            main(["yield", path, path, path, path, "--draws", "9999"])

    def test_garbled_spread_file_refused(self):
        path = str(CASES / "model_parameters.txt")
        with self.assertRaises(ParameterError):
            main(["yield", path, path, path, path])


class OutputFit(unittest.TestCase):
    def test_points_and_line(self):
        result = output_fit(Macro.from_parameters(nominal()), [(2500, 0.28 + 0j)])
        self.assertEqual(result["capacitances"][0], 500)
        self.assertEqual(result["capacitances"][-1], 5000)
        self.assertGreater(result["slope_uv_per_pf"], 40)
        self.assertEqual(result["transistor_points"][0][0], 2500)

    def test_garbled_points_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "points.txt"
            path.write_text("2500 0.28\n")
            with self.assertRaises(ParameterError):
                read_points(path)
            path.write_text("")
            with self.assertRaises(ParameterError):
                read_points(path)


if __name__ == "__main__":
    unittest.main()
