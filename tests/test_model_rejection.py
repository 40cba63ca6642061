import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model as model_bench
from mamdera.model import Amplifier, Inverter

# an amplifier whose common-mode error follows the model's form, eps(f) = eps0 + jf (eps0/fm + k C_T'),
# with the tail capacitance C_T' moved by I_K, and I_K off also lowering the low-frequency error,
# which the form's one eps0 does not hold
EPS0 = 1e-6
EPS0_OFF = 0.93e-6
MIRROR_CORNER_HZ = 5e3
COEFFICIENT = -1e-13
TAILS_FF = {"on": 60.0, "off": 180.0}
DIFFERENTIAL = 1e-3
OUTPUT_ADMITTANCE = 1e-6

# the grid holds 20 kHz itself, from about 1 Hz up, 20 points a decade
FREQUENCIES = [20e3 * 10 ** (index / 20) for index in range(-86, 81)]

# each run's (vp, vn, vout), three independent excitations
RUNS = {
    "common": (1.0, 0.999, 0.02),
    "differential": (0.5, -0.5, -3.0),
    "current": (1e-4, 2e-4, 1.0),
}


def error(frequency, state, low=None):
    if low is None:
        low = EPS0 if state == "on" else EPS0_OFF
    return low + 1j * frequency * (EPS0 / MIRROR_CORNER_HZ + COEFFICIENT * TAILS_FF[state])


def write_case(folder):
    for state in TAILS_FF:
        for run, (plus, minus, out) in RUNS.items():
            lines = []
            for frequency in FREQUENCIES:
                common = DIFFERENTIAL * error(frequency, state)
                current = DIFFERENTIAL * (plus - minus) + common * (plus + minus) / 2 - OUTPUT_ADMITTANCE * out
                values = [complex(plus), complex(minus), complex(out), current]
                lines.append(" ".join([f"{frequency:.12e}"] + [f"{part:.15e}" for value in values
                                                               for part in (value.real, value.imag)]))
            (folder / f"{run}_{state}.txt").write_text("\n".join(lines) + "\n")
        # the tail run's probe voltage for 1 A into C_T' at 500 kHz
        tail = 1 / (2j * math.pi * 500e3 * TAILS_FF[state] * 1e-15)
        (folder / f"tail_{state}.txt").write_text(f"5e5 {tail.real:.15e} {tail.imag:.15e}\n")


class RejectionFromNorton(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        write_case(Path(self.folder.name))
        folder = Path(self.folder.name)
        self.values, self.measured = model_bench.rejection_parameters(folder, model_bench.rejection_sweeps(folder))

    def tearDown(self):
        self.folder.cleanup()

    def test_parameters_of_the_form(self):
        self.assertAlmostEqual(self.values["op1_cmrr_db"], 120.0, places=4)
        self.assertAlmostEqual(self.values["op1_cmrr_corner_hz"] / MIRROR_CORNER_HZ, 1, places=4)
        self.assertAlmostEqual(self.values["op1_tail_coefficient"] / COEFFICIENT, 1, places=4)
        self.assertAlmostEqual(self.values["op1_tail_on_ff"], TAILS_FF["on"], places=6)
        self.assertAlmostEqual(self.values["op1_tail_off_ff"], TAILS_FF["off"], places=6)

    def test_low_frequency_rejection_with_ik_off_is_printed(self):
        self.assertAlmostEqual(self.measured["op1_cmrr_low_off_db"], -20 * math.log10(EPS0_OFF), places=4)

    def test_model_gives_the_measured_rejection_at_20k(self):
        amplifier = Amplifier(100, 10, math.inf, cmrr_db=self.values["op1_cmrr_db"],
                              cmrr_corner_hz=self.values["op1_cmrr_corner_hz"])
        op1 = Inverter(amplifier, 1.0, 0.025, 50e3, self.values["op1_tail_on_ff"], self.values["op1_tail_off_ff"],
                       self.values["op1_tail_coefficient"])
        for state, neutralized in (("on", True), ("off", False)):
            measured = -20 * math.log10(abs(error(20e3, state)))
            self.assertAlmostEqual(self.measured[f"op1_cmrr20k_{state}_db"], measured, places=6)
            # with ik off the model keeps ik on's eps0 and the slope that ik off measures
            modelled = -20 * math.log10(abs(error(20e3, state, low=EPS0)))
            self.assertAlmostEqual(op1.rejection_db(20e3, neutralized), modelled, places=6)


if __name__ == "__main__":
    unittest.main()
