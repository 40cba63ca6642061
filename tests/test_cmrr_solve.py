import importlib.util
import math
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "cmrr_norton.sp"

sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("cmrr_bench", ROOT / "benches" / "cmrr.py")
cmrr_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cmrr_bench)

DIFFERENTIAL = 1e-3
COMMON = 1e-7
OUTPUT_CONDUCTANCE = 1e-6
OUTPUT_CAPACITANCE = 1e-12
NODES = ("vmid", "s1", "u", "vsense")


def common_capacitance(corner_hz):
    """ccm that puts the common-mode gain's zero, and so the rejection's corner, at corner_hz."""
    return COMMON / (2 * math.pi * corner_hz)


def run_case(folder, corners):
    """The linear case with ccm set for each state's corner, solved by the bench's own reader."""
    states = [(state, [f"alter ccm = {common_capacitance(corner)}"]) for state, corner in corners.items()]
    deck = CASE.read_text() + cmrr_bench.control(NODES, cmrr_bench.RUNS, states) + ".end\n"
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)


class NortonSolve(unittest.TestCase):
    def setUp(self):
        # a measurement that cannot run is a failure, not a skip
        self.assertIsNotNone(shutil.which("ngspice"), "ngspice is not installed")
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def test_returns_the_known_gains(self):
        run_case(self.folder, {"on": 1e6, "off": 400e3})
        frequencies, gains = cmrr_bench.norton(self.folder, "on")
        for frequency, (differential, common, admittance) in zip(frequencies, gains):
            omega = 2 * math.pi * frequency
            self.assertAlmostEqual(abs(differential / DIFFERENTIAL), 1, delta=1e-4)
            self.assertAlmostEqual(abs(common / complex(COMMON, omega * common_capacitance(1e6))), 1, delta=1e-4)
            expected = complex(OUTPUT_CONDUCTANCE, omega * OUTPUT_CAPACITANCE)
            self.assertAlmostEqual(abs(admittance / expected), 1, delta=1e-4)

    def test_figures_of_unequal_corners_in_both_orders(self):
        run_case(self.folder, {"on": 1e6, "off": 400e3})
        figures = cmrr_bench.figures(self.folder)
        self.assertAlmostEqual(figures["cmrr_low_ik_on_db"], 80, delta=0.01)
        self.assertAlmostEqual(figures["bw_ik_on_hz"] / 1e6, 1, delta=0.01)
        self.assertAlmostEqual(figures["bw_ik_off_hz"] / 400e3, 1, delta=0.01)
        self.assertAlmostEqual(figures["bw_ratio"], 2.5, delta=0.03)
        at_20k = -10 * math.log10(1 + (20e3 / 1e6) ** 2)
        self.assertAlmostEqual(figures["cmrr20k_db"], 80 + at_20k, delta=0.01)

        run_case(self.folder, {"on": 400e3, "off": 1e6})
        figures = cmrr_bench.figures(self.folder)
        self.assertAlmostEqual(figures["bw_ratio"], 0.4, delta=0.005)
        at_20k = -10 * math.log10(1 + (20e3 / 400e3) ** 2)
        self.assertAlmostEqual(figures["cmrr20k_db"], 80 + at_20k, delta=0.01)

    def test_missing_run_fails(self):
        run_case(self.folder, {"on": 1e6, "off": 400e3})
        (self.folder / "current_off.txt").unlink()
        with self.assertRaises(cmrr_bench.BenchError):
            cmrr_bench.figures(self.folder)

    def test_garbled_run_fails(self):
        run_case(self.folder, {"on": 1e6, "off": 400e3})
        path = self.folder / "common_on.txt"
        lines = path.read_text().splitlines()
        for garbled in ("nan" + lines[3][3:], lines[3].replace(" ", " x ", 1), " ".join(lines[3].split()[:7])):
            with self.subTest(garbled=garbled):
                path.write_text("\n".join(lines[:3] + [garbled] + lines[4:]) + "\n")
                with self.assertRaises(cmrr_bench.BenchError):
                    cmrr_bench.figures(self.folder)

    def test_runs_that_share_a_source_fail(self):
        run_case(self.folder, {"on": 1e6, "off": 400e3})
        shutil.copy(self.folder / "common_on.txt", self.folder / "differential_on.txt")
        with self.assertRaises(cmrr_bench.BenchError):
            cmrr_bench.norton(self.folder, "on")

    def test_flat_rejection_has_no_corner(self):
        frequencies = [1e2, 1e3, 1e4]
        with self.assertRaises(cmrr_bench.BenchError):
            cmrr_bench.corner(frequencies, [80, 79, 78])
        self.assertAlmostEqual(cmrr_bench.corner(frequencies, [80, 78, 76]), 1e3 * 10 ** 0.5, delta=1)


if __name__ == "__main__":
    unittest.main()
