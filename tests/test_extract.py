import importlib.util
import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mamdera.extract import TissueError, die_scales, extract, phase_error_gain, response, scaled, typical_parameters
from mamdera.model import AMPLIFIER_FIELDS, AMPLIFIERS, DRIFT_FIELDS, write_parameters
from mamdera.tester import read_phasors

CASES = Path("tests") / "cases"

bench_spec = importlib.util.spec_from_file_location("extraction_bench", ROOT / "benches" / "extract.py")
bench = importlib.util.module_from_spec(bench_spec)
bench_spec.loader.exec_module(bench)

# the chain of tests/test_tester.py, whose tester files give code 45
R4F, C4F, RF2, CF2, R4A, R4B, STEP = 75e3, 53.2e-12, 5.73e3, 10e-12, 50e3, 50e3, 2.5e-4
GAIN_32 = R4B / R4A + 1.5 * STEP * (44.7 - 32) * R4B / R4F - 2e-4j
TISSUE = (2e3, 8e3, 2.5e-9)
RESISTOR_TC = 1e-3


def chain(frequency, admittance, code, gain_32=GAIN_32, resistor_scale=1.0, capacitor_scale=1.0, electrode_f=0.0):
    """(vout - vmid)/(vin - vmid) of the chain with ideal amplifiers, worked by hand.

    OP2 holds ela at v and OP3 holds elb at u = -g v, so the tissue carries (1 + g) v Y and
    electrode a carries jwCe v more. x = v + Zf2 (current out of ela), and the summer gives
    vout = -Zf4 (x/R4a + u/R4b) with Zf4 = R4f || C4f.
    """
    omega = 2 * math.pi * frequency
    gain = gain_32 * (1 - STEP * (code - 32))
    rf2, r4a, r4b, r4f = (value * resistor_scale for value in (RF2, R4A, R4B, R4F))
    cf2, c4f = CF2 * capacitor_scale, C4F * capacitor_scale
    zf2 = rf2 / (1 + 1j * omega * rf2 * cf2)
    zf4 = r4f / (1 + 1j * omega * r4f * c4f)
    x = 1 + zf2 * ((1 + gain) * admittance + 1j * omega * electrode_f)
    return -zf4 * (x / r4a - gain / r4b)


def tissue_admittance(frequency, series=TISSUE[0], parallel=TISSUE[1], capacitance=TISSUE[2]):
    return 1 / (series + parallel / (1 + 2j * math.pi * frequency * parallel * capacitance))


def ideal_values(temperature=27.0):
    """The chain above as the model's parameters, amplifiers of 300 dB, resistors drifting by RESISTOR_TC."""
    drift = 1 + RESISTOR_TC * (temperature - 27)
    values = {"temperature_c": temperature, "rf2_ohm": RF2 * drift, "cf2_pf": CF2 * 1e12, "rf3_ohm": RF2 * drift,
              "cf3_pf": CF2 * 1e12, "r4a_ohm": R4A * drift, "r4b_ohm": R4B * drift, "r4f_ohm": R4F * drift,
              "c4f_pf": C4F * 1e12, "op1_ratio": 1.0, "op1_step_pct": 100 * STEP, "op1_input_ohm": 50e3 * drift,
              "op1_tail_on_ff": 50.0, "op1_tail_off_ff": 180.0, "op1_tail_coefficient": 0.0}
    values.update({name: 0.0 for name in DRIFT_FIELDS})
    ideal = {"gain_db": 300.0, "pole_hz": 1.0, "second_pole_hz": math.inf, "offset_uv": 0.0, "cmrr_db": 300.0,
             "cmrr_corner_hz": 1e9, "white_nv": 0.0, "flicker_corner_hz": 0.0}
    values.update({f"{name}_{field}": ideal[field] for name in AMPLIFIERS for field in AMPLIFIER_FIELDS})
    return values


class IdealModel(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.models = []
        for temperature in (0.0, 27.0, 70.0):
            path = Path(cls.folder.name) / f"ideal_{temperature:g}c.txt"
            write_parameters(path, ideal_values(temperature), "the ideal chain of tests/test_extract.py")
            cls.models.append(path)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def calibration(self, gain_32=1.0, resistor_scale=1.0, capacitor_scale=1.0):
        low = {frequency: chain(frequency, 1 / 8e3, 32, gain_32, resistor_scale, capacitor_scale) for frequency in (1e3, 1e4)}
        high = {frequency: chain(frequency, 1 / 100e3, 32, gain_32, resistor_scale, capacitor_scale) for frequency in (1e3, 1e4)}
        return low, high

    def extract(self, measured, low, high, code=45, temperature=27.0, series=TISSUE[0], electrode_f=0.0):
        return extract(measured, low, high, code, temperature, series, electrode_f, self.models, tester_f=0.0)

    def assertTissue(self, tissue, series=TISSUE[0], parallel=TISSUE[1], capacitance=TISSUE[2], tolerance=1e-7):
        self.assertAlmostEqual(tissue.series_ohm / series, 1, delta=tolerance)
        self.assertAlmostEqual(tissue.parallel_ohm / parallel, 1, delta=tolerance)
        self.assertAlmostEqual(tissue.capacitance_f / capacitance, 1, delta=tolerance)


class HandWorkedChain(IdealModel):
    def test_model_is_the_hand_worked_chain(self):
        macro = scaled(typical_parameters(self.models, 27.0), (1.0, 1.0), 0.0)
        for frequency in (1e3, 1e4):
            for code in (0, 32, 63):
                with self.subTest(frequency=frequency, code=code):
                    expected = chain(frequency, tissue_admittance(frequency), code, gain_32=1.0)
                    got = response(macro, frequency, tissue_admittance(frequency), code)
                    self.assertAlmostEqual(abs(got / expected - 1), 0, delta=1e-9)

    def test_design_tissue_by_hand(self):
        # Zt = 2k + 8k/(1 + j 1.2566) = 5101.813 - j 3897.853 Ohm at 10 kHz, the tissue carries
        # 2v/Zt and vout = -1.5 (5.73k/(1 + j 0.0036)) 2 Zt^-1 v/(1 + j 0.25067)
        h = chain(1e4, tissue_admittance(1e4), 32, gain_32=1.0)
        zf2 = 5730 / (1 + 2j * math.pi * 1e4 * 5730 * 10e-12)
        expected = -1.5 * zf2 * 2 / complex(5101.8131, -3897.8529) / (1 + 2j * math.pi * 1e4 * 75e3 * 53.2e-12)
        self.assertAlmostEqual(abs(h / expected - 1), 0, delta=1e-7)


class Recovery(IdealModel):
    # A die of the model's own family, OP1 at unity gain at code 32, comes back to rounding.
    def measured(self, frequencies, code=45, gain_32=1.0, **die):
        return {frequency: chain(frequency, tissue_admittance(frequency), code, gain_32, **die) for frequency in frequencies}

    def test_op1_off_the_model(self):
        # OP1 0.32 % high with a lag of 0.2 mrad at code 32, which the model does not hold
        low, high = self.calibration(gain_32=GAIN_32)
        self.assertTissue(self.extract(self.measured([1e4], gain_32=GAIN_32), low, high), tolerance=3e-5)

    def test_one_frequency(self):
        low, high = self.calibration()
        self.assertTissue(self.extract(self.measured([1e4]), low, high))

    def test_two_frequencies_in_either_order(self):
        low, high = self.calibration()
        for frequencies in ((1e3, 1e4), (1e4, 1e3)):
            with self.subTest(frequencies=frequencies):
                tissue = self.extract(self.measured(frequencies), low, high, series=None)
                self.assertTrue(tissue.measured_series)
                self.assertTissue(tissue, tolerance=1e-6)

    def test_swapped_frequencies(self):
        # each phasor under the other's frequency
        low, high = self.calibration()
        measured = self.measured([1e3, 1e4])
        swapped = {1e3: measured[1e4], 1e4: measured[1e3]}
        try:
            tissue = self.extract(swapped, low, high, series=None)
        except TissueError:
            return
        self.assertGreater(abs(tissue.capacitance_f / TISSUE[2] - 1), 0.1)

    def test_die_at_a_corner(self):
        die = {"resistor_scale": 1.1, "capacitor_scale": 0.9}
        low, high = self.calibration(**die)
        typical = typical_parameters(self.models, 27.0)
        calibration = {frequency: (low[frequency], high[frequency]) for frequency in low}
        resistors, capacitors = die_scales(typical, calibration, 0.0)
        self.assertAlmostEqual(resistors, 1.1, places=6)
        self.assertAlmostEqual(capacitors, 0.9, places=6)
        self.assertTissue(self.extract(self.measured([1e4], **die), low, high))

    def test_die_temperature(self):
        # the die at 70 C has its resistors 4.3 % up on the calibration at 27 C
        low, high = self.calibration()
        hot = self.measured([1e4], resistor_scale=1 + RESISTOR_TC * 43)
        self.assertTissue(self.extract(hot, low, high, temperature=70.0))
        blind = self.extract(hot, low, high, temperature=27.0)
        self.assertGreater(abs(blind.capacitance_f / TISSUE[2] - 1), 0.01)

    def test_trimmed_code(self):
        low, high = self.calibration()
        measured = self.measured([1e4], code=13)
        self.assertTissue(self.extract(measured, low, high, code=13))
        # 19 codes move OP1's gain by 0.48 %, which moves CM by about 0.15 % at this tissue
        blind = self.extract(measured, low, high, code=32)
        self.assertGreater(abs(blind.capacitance_f / TISSUE[2] - 1), 1e-3)

    def test_electrode_capacitance(self):
        low, high = self.calibration()
        measured = self.measured([1e4], electrode_f=100e-12)
        self.assertTissue(self.extract(measured, low, high, electrode_f=100e-12))
        blind = self.extract(measured, low, high, electrode_f=0.0)
        self.assertGreater(abs(blind.capacitance_f / TISSUE[2] - 1), 0.01)


class CaseFiles(unittest.TestCase):
    def test_cases_follow_the_chain(self):
        # the tissue files are chain() at code 45 typed to 13 digits, the 1 kHz tester files at code 32
        cases = {
            "tester_code45_low_1k.txt": lambda f: chain(f, 1 / 8e3, 32),
            "tester_code45_high_1k.txt": lambda f: chain(f, 1 / 100e3, 32),
            "extract_tissue.txt": lambda f: chain(f, tissue_admittance(f), 45),
            "extract_tissue_10k.txt": lambda f: chain(f, tissue_admittance(f), 45),
            "extract_5k.txt": lambda f: chain(f, tissue_admittance(f), 45),
        }
        for name, expected in cases.items():
            for frequency, phasor in read_phasors(ROOT / CASES / name).items():
                with self.subTest(name=name, frequency=frequency):
                    self.assertAlmostEqual(abs(phasor / expected(frequency) - 1), 0, delta=1e-11)


class PhaseErrorGain(unittest.TestCase):
    def test_design_tissue(self):
        # G = 1.25e-4, B = 1.5708e-4 S: (1.25e-4 + (1.5625e-8 - 2.4674e-8) 2000)/1.5708e-4 = 0.68057
        self.assertAlmostEqual(phase_error_gain(2e3, 8e3, 2.5e-9), 0.68057, places=4)

    def test_worst_corner_of_the_sweep(self):
        # R1 10k, RE 2k, CM 0.1n: (5e-4 + (2.5e-7 - 3.948e-11) 1e4)/6.2832e-6 = 477.4
        self.assertAlmostEqual(phase_error_gain(10e3, 2e3, 0.1e-9), 477.40, places=1)


def extraction(*arguments):
    return subprocess.run([sys.executable, "-m", "mamdera.extract", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


class Command(IdealModel):
    LOW = ["--low", CASES / "tester_code45_low.txt", "--low", CASES / "tester_code45_low_1k.txt"]
    HIGH = ["--high", CASES / "tester_code45_high.txt", "--high", CASES / "tester_code45_high_1k.txt"]

    def run_with(self, *arguments, low=None, high=None, electrode_pf=0):
        models = [item for path in self.models for item in ("--model", path)]
        return extraction(*arguments, *(low or self.LOW), *(high or self.HIGH), "--code", 45, "--temperature", 27,
                          "--electrode-pf", electrode_pf, "--tester-pf", 0, *models)

    def assertRefused(self, result, status, reason, *paths):
        self.assertEqual(result.returncode, status, result.stderr)
        self.assertEqual(result.stdout, "")
        lines = result.stderr.splitlines()
        self.assertEqual(len(lines), 1, result.stderr)
        self.assertRegex(lines[0], reason)
        for path in paths:
            self.assertIn(str(path), lines[0])

    def printed(self, result):
        self.assertEqual(result.returncode, 0, result.stderr)
        return dict(line.split(" = ") for line in result.stdout.splitlines())

    def test_tester_files_with_r1_recorded(self):
        values = self.printed(self.run_with(CASES / "extract_tissue_10k.txt", "--r1", 2000))
        self.assertAlmostEqual(float(values["re_ohm"]), 8000, delta=0.5)
        self.assertAlmostEqual(float(values["cm_pf"]), 2500, delta=0.2)
        self.assertNotIn("r1_ohm", values)
        self.assertEqual(values["stated_range"], "inside")

    def test_tester_files_with_r1_measured(self):
        values = self.printed(self.run_with(CASES / "extract_tissue.txt"))
        self.assertAlmostEqual(float(values["r1_ohm"]), 2000, delta=0.5)
        self.assertAlmostEqual(float(values["re_ohm"]), 8000, delta=0.5)
        self.assertAlmostEqual(float(values["cm_pf"]), 2500, delta=0.2)

    def test_missing_file(self):
        absent = CASES / "extract_absent.txt"
        self.assertRefused(self.run_with(absent, "--r1", 2000), 2, "no such file$", absent)
        self.assertRefused(self.run_with(CASES / "extract_tissue_10k.txt", "--r1", 2000,
                                         low=["--low", absent, "--low", CASES / "tester_code45_low_1k.txt"]),
                           2, "no such file$", absent)

    def test_unparsed_and_not_finite(self):
        for name, reason in (("tester_two_fields.txt", "found 2 fields"), ("tester_not_a_number.txt", "expected three numbers"),
                             ("tester_empty.txt", "holds no line"), ("tester_nan.txt", "not finite"),
                             ("tester_infinite.txt", "not finite")):
            path = CASES / name
            with self.subTest(name=name):
                self.assertRefused(self.run_with(path, "--r1", 2000), 2, reason, path)

    def test_frequency_without_calibration(self):
        self.assertRefused(self.run_with(CASES / "extract_5k.txt", "--r1", 2000), 2, "5000 Hz has no calibration")

    def test_calibration_at_one_frequency(self):
        result = self.run_with(CASES / "extract_tissue_10k.txt", "--r1", 2000, low=["--low", CASES / "tester_code45_low.txt"],
                               high=["--high", CASES / "tester_code45_high.txt"])
        self.assertRefused(result, 2, "needs two frequencies")

    def test_swapped_calibration(self):
        swapped_low = [item.replace("--high", "--low") if isinstance(item, str) else item for item in self.HIGH]
        swapped_high = [item.replace("--low", "--high") if isinstance(item, str) else item for item in self.LOW]
        self.assertRefused(self.run_with(CASES / "extract_tissue_10k.txt", "--r1", 2000, low=swapped_low,
                                         high=swapped_high), 2, "swapped")

    def test_calibration_twice_too_large(self):
        with tempfile.TemporaryDirectory() as folder:
            files = {}
            for side, paths in (("low", self.LOW[1::2]), ("high", self.HIGH[1::2])):
                files[side] = []
                for path in paths:
                    (frequency, phasor), = read_phasors(ROOT / path).items()
                    doubled = Path(folder) / f"{side}_{frequency:g}.txt"
                    doubled.write_text(f" {frequency:.12e} {2 * phasor.real:.12e}  {2 * phasor.imag:.12e} \n")
                    files[side] += [f"--{side}", doubled]
            self.assertRefused(self.run_with(CASES / "extract_tissue_10k.txt", "--r1", 2000, low=files["low"],
                                             high=files["high"]), 2, "outside 0.7 to 1.3")

    def test_negative_tissue(self):
        self.assertRefused(self.run_with(CASES / "extract_negative_cm.txt", "--r1", 2000), 3, "CM comes out negative")
        self.assertRefused(self.run_with(CASES / "extract_negative_re.txt", "--r1", 2000), 3, "RE comes out negative")

    def test_r1_and_frequencies_disagree(self):
        self.assertRefused(self.run_with(CASES / "extract_tissue_10k.txt"), 2, "needs R1 as recorded")
        self.assertRefused(self.run_with(CASES / "extract_tissue.txt", "--r1", 2000), 2, "give R1 with one frequency")

    def test_out_of_range_inputs(self):
        tissue = CASES / "extract_tissue_10k.txt"
        models = [item for path in self.models for item in ("--model", path)]
        self.assertRefused(self.run_with(tissue, "--r1", -5), 2, "R1 of -5")
        self.assertRefused(self.run_with(tissue, "--r1", 2000, electrode_pf=-1), 2, "electrode capacitance")
        for code, temperature, reason in ((64, 27, "code 64"), (45, 85, "outside the model's 0 to 70 C")):
            with self.subTest(code=code, temperature=temperature):
                result = extraction(tissue, "--r1", 2000, *self.LOW, *self.HIGH, "--code", code, "--temperature", temperature,
                                    "--electrode-pf", 0, "--tester-pf", 0, *models)
                self.assertRefused(result, 2, reason)


class ErrorPicks(unittest.TestCase):
    def rows(self, first, second):
        return [{"series": 2e3, "parallel": 8e3, "capacitance": 2.5e-9, "cm_one": first},
                {"series": 500, "parallel": 50e3, "capacitance": 10e-9, "cm_one": second}]

    def test_worst_in_both_orders(self):
        for first, second in ((0.3, -0.8), (-0.8, 0.3), (0.8, -0.3), (-0.3, 0.8)):
            with self.subTest(first=first, second=second):
                self.assertEqual(bench.worst(self.rows(first, second), "cm_one"), 0.8)

    def test_refused_tissue_counted_not_picked(self):
        for first, second in ((math.nan, -0.8), (-0.8, math.nan)):
            with self.subTest(first=first, second=second):
                rows = self.rows(first, second)
                self.assertEqual(bench.worst(rows, "cm_one"), 0.8)
                self.assertEqual(bench.refused(rows, "cm_one"), 1)

    def test_nothing_to_pick(self):
        with self.assertRaises(SystemExit):
            bench.worst(self.rows(math.nan, math.nan), "cm_one")

    def test_stated_range(self):
        # gains 0.68 and 477.4
        inside = {"series": 2e3, "parallel": 8e3, "capacitance": 2.5e-9}
        outside = {"series": 10e3, "parallel": 2e3, "capacitance": 0.1e-9}
        self.assertTrue(bench.in_range(inside))
        self.assertFalse(bench.in_range(outside))


if __name__ == "__main__":
    unittest.main()
