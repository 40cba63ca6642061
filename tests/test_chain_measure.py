import math
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "chain.sp"
CASE = ROOT / "tests" / "cases" / "chain_synthetic.sp"


def control_block():
    text = BENCH.read_text()
    start = text.index(".control")
    end = text.index(".endc") + len(".endc")
    return text[start:end]


def run(circuit, control):
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        (folder / "deck.sp").write_text(circuit + "\n" + control + "\n.end\n")
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", result.stdout, re.MULTILINE))
    return result, {name: float(value) for name, value in figures.items()}


class ChainMeasurement(unittest.TestCase):
    def setUp(self):
        # a measurement that cannot run is a failure, not a skip
        self.assertIsNotNone(shutil.which("ngspice"), "ngspice is not installed")
        self.circuit = CASE.read_text()
        self.control = control_block()

    def test_known_harmonics(self):
        result, figures = run(self.circuit, self.control)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertAlmostEqual(figures["thd1500_dbc"], 10 * math.log10((2e-3**2 + 1e-3**2) / 0.2**2), delta=0.1)
        self.assertAlmostEqual(figures["thd3500_dbc"], 20 * math.log10(0.3e-3 / 0.3), delta=0.1)
        self.assertAlmostEqual(figures["vout1500_mv"], 200, delta=0.2)
        self.assertAlmostEqual(figures["vout3500_mv"], 300, delta=0.3)

    def test_sensitivity_and_proportionality(self):
        _, figures = run(self.circuit, self.control)
        self.assertAlmostEqual(figures["sensitivity_uv_pf"], 0.1 / 2000 * 1e6, delta=0.1)
        self.assertAlmostEqual(figures["tissue1500_ua"], 25, delta=0.05)
        self.assertAlmostEqual(figures["tissue3500_ua"], 36, delta=0.05)
        expected = 100 * abs((0.3 / 36) / (0.2 / 25) - 1)
        self.assertAlmostEqual(figures["proportional_err_pct"], expected, delta=0.05)

    def test_outputs_swapped_give_negative_sensitivity(self):
        swapped = self.circuit.replace("outa", "swap").replace("outb", "outa").replace("swap", "outb")
        _, figures = run(swapped, self.control)
        self.assertLess(figures["sensitivity_uv_pf"], 0)

    def test_missing_output_is_an_error(self):
        missing = self.circuit.replace("outb", "elsewhere")
        result, _ = run(missing, self.control)
        self.assertIn("Error: no such vector v(outb)", result.stdout + result.stderr)
