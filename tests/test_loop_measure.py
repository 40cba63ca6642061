import cmath
import importlib.util
import math
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CASE = CASES / "loop_toy.sp"

spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_bench)


def loop_gain(circuit):
    """Rows of frequency, gain and phase that the bench's control block writes for a circuit."""
    deck = loop_bench.break_loop(circuit, "xamp") + loop_bench.tian_control("out", "vprobe", "iprobe") + ".end\n"
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        (folder / "deck.sp").write_text(deck)
        subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
        return loop_bench.read_loop_gain(folder / loop_bench.LOOP_GAIN)


def one_pole(gain, pole_hz, frequency):
    return gain / complex(1, frequency / pole_hz)


def shelf(frequency):
    """Loop gain of loop_shelf.sp: the one-pole and band-pass paths, two far poles, times 0.1."""
    quality, resonance = 5, 1e6
    band = 1 / complex(1, quality * (frequency / resonance - resonance / frequency))
    return 0.1 * (one_pole(1000, 100, frequency) + 30 * band) * one_pole(1, 50e6, frequency) ** 2


def last_unity(function, low, high):
    """Bisection on the falling edge of |function| through one between low and high."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(function(middle)) > 1:
            low = middle
        else:
            high = middle
    return low


class TianLoopGain(unittest.TestCase):
    def setUp(self):
        # a measurement that cannot run is a failure, not a skip
        self.assertIsNotNone(shutil.which("ngspice"), "ngspice is not installed")

    def test_voltage_driven_loop(self):
        rows = loop_gain(CASE.read_text())
        self.assertAlmostEqual(rows[0][1], 20 * math.log10(abs(one_pole(100, 100, 1))), delta=0.01)
        self.assertAlmostEqual(loop_bench.at_frequency(rows, 10e3), 20 * math.log10(abs(one_pole(100, 100, 10e3))), delta=0.05)
        unity = 100 * math.sqrt(100**2 - 1)
        _, _, phase = loop_bench.crossings(rows, 0, 1)[-1]
        self.assertAlmostEqual(180 + phase, 180 - math.degrees(math.atan(unity / 100)), delta=0.2)

    def test_loaded_output_lowers_the_loop_gain(self):
        loaded = CASE.read_text().replace(".param rout = 1m", ".param rout = 1k")
        rows = loop_gain(loaded)
        self.assertAlmostEqual(rows[0][1], 20 * math.log10(100 * 10e3 / 11e3), delta=0.01)

    def test_one_pole_loop_has_no_gain_margin_and_fails(self):
        with self.assertRaises(RuntimeError):
            loop_bench.loop_figures(loop_gain(CASE.read_text()))

    def test_positive_feedback_fails(self):
        swapped = CASE.read_text().replace("xamp 0 inn out amplifier", "xamp inn 0 out amplifier")
        with self.assertRaises(RuntimeError):
            loop_bench.loop_figures(loop_gain(swapped))

    def test_margin_at_the_last_of_three_crossings(self):
        rows = loop_gain((CASES / "loop_shelf.sp").read_text())
        self.assertEqual(len(loop_bench.crossings(rows, 0, 1)), 3)
        frequency = last_unity(shelf, 1e6, 10e6)
        expected = 180 + math.degrees(cmath.phase(shelf(frequency)))
        first = 180 + math.degrees(cmath.phase(shelf(last_unity(shelf, 1e3, 1e5))))
        self.assertGreater(abs(expected - first), 10)
        figures = loop_bench.loop_figures(rows)
        self.assertAlmostEqual(figures["pm_deg"], expected, delta=0.5)

    def test_three_poles_give_the_known_margins(self):
        figures = loop_bench.loop_figures(loop_gain((CASES / "loop_three_pole.sp").read_text()))
        unity = math.sqrt(2 ** (2 / 3) - 1)
        self.assertAlmostEqual(figures["pm_deg"], 180 - 3 * math.degrees(math.atan(unity)), delta=0.3)
        self.assertAlmostEqual(figures["gm_db"], 20 * math.log10(8 / 2), delta=0.05)
        self.assertAlmostEqual(figures["dc_db"], 20 * math.log10(2), delta=0.01)

    def test_loop_below_0_db_fails(self):
        weak = (CASES / "loop_three_pole.sp").read_text().replace(".param gain = 20", ".param gain = 5")
        with self.assertRaises(RuntimeError):
            loop_bench.loop_figures(loop_gain(weak))

    def test_unknown_instance_is_refused(self):
        with self.assertRaises(ValueError):
            loop_bench.break_loop(CASE.read_text(), "xnone")


class ExtractedBreak(unittest.TestCase):
    def setUp(self):
        self.cell = (CASES / "op1_extracted.spice").read_text()

    def test_amplifier_side_moves_to_the_probe(self):
        lines = {line.split()[0]: line.split() for line in loop_bench.broken_op1(self.cell).splitlines() if line.strip()}
        self.assertEqual(lines["X1"][3], "loop_break")
        self.assertEqual(lines["X2"][1], "loop_break")
        self.assertEqual(lines["X3"][2], "loop_break")
        self.assertEqual(lines["X4"][2], "u")
        self.assertEqual(lines["X5"][2], "u")
        self.assertEqual(lines["Cw1"][1], "u")
        self.assertEqual(lines["vprobe"][1:3], ["u", "loop_break"])

    def test_cell_without_amplifier_on_u_fails(self):
        with self.assertRaises(ValueError):
            loop_bench.broken_op1(self.cell.replace(" u ", " w ").replace(" u\n", " w\n"))

    def test_missing_cell_fails(self):
        with self.assertRaises(ValueError):
            loop_bench.broken_op1(self.cell.replace(".subckt op1", ".subckt op9"))


class LoopFiguresFromRows(unittest.TestCase):
    def rows(self, function, low=1.0, high=1e9, points=2000):
        rows = []
        phase_offset = 0
        last = None
        for index in range(points):
            frequency = low * (high / low) ** (index / (points - 1))
            value = function(frequency)
            phase = math.degrees(cmath.phase(value))
            if last is not None and phase - last > 180:
                phase_offset -= 360
            last = phase
            rows.append((frequency, 20 * math.log10(abs(value)), phase + phase_offset))
        return rows

    def test_smallest_margin_of_two_phase_crossings(self):
        # phase dips through -180 twice above the 0 dB crossing: take the worse margin
        def loop(frequency):
            s = 1j * frequency
            return 2 / (1 + s / 1e5) ** 3 * (1 + s / 1e6) ** 2 / (1 + s / 3e6) ** 2 / (1 + s / 1e8) ** 2

        rows = self.rows(loop)
        phases = [row for row in loop_bench.crossings(rows, -180, 2)]
        self.assertGreaterEqual(len(phases), 1)
        expected = min(-gain for frequency, gain, _ in phases if frequency > loop_bench.crossings(rows, 0, 1)[-1][0])
        self.assertAlmostEqual(loop_bench.loop_figures(rows)["gm_db"], expected, places=6)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / loop_bench.LOOP_GAIN
            path.write_text("1 20 1\n10 nan x 3\n")
            with self.assertRaises(RuntimeError):
                loop_bench.read_loop_gain(path)
            path.unlink()
            with self.assertRaises(RuntimeError):
                loop_bench.read_loop_gain(path)


if __name__ == "__main__":
    unittest.main()
