import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mamdera.model import (PARAMETERS, SOURCES, Amplifier, Inverter, Macro, ParameterError, Tissue, read_parameters,
                           write_parameters)

CASES = Path(__file__).resolve().parent / "cases"
IDEAL = Amplifier(math.inf, 1.0, math.inf)


def ideal_macro(c4f=0.0, r4b=50e3):
    return Macro(Inverter(IDEAL, 1.0, 0.025, math.inf), IDEAL, IDEAL, IDEAL,
                 rf2_ohm=5730, cf2_f=0.0, rf3_ohm=5730, cf3_f=0.0, r4a_ohm=50e3, r4b_ohm=r4b,
                 r4f_ohm=75e3, c4f_f=c4f, electrode_f=0.0, generator_ohm=0.0)


class Tissue2500(unittest.TestCase):
    # omega RE CM = 2 pi 10k 8k 2.5n = 1.2566371, so RE || CM = 8k (1 - j 1.2566371)/2.5791367
    # = 3101.8131 - j 3897.8529
    def test_impedance(self):
        impedance = Tissue(2500e-12).impedance(10e3)
        self.assertAlmostEqual(impedance.real, 5101.8131, places=3)
        self.assertAlmostEqual(impedance.imag, -3897.8529, places=3)

    def test_ideal_chain(self):
        # the tissue carries 2v/Zt and vout = -(R4f/R4a) Rf2 2v/Zt = -1719/Zt with v = 0.1 V,
        # which is -1719 (5101.8131 + j 3897.8529)/41221755.1
        vout = ideal_macro().output(10e3, Tissue(2500e-12))
        self.assertAlmostEqual(vout.real, -0.212752, places=6)
        self.assertAlmostEqual(vout.imag, -0.162545, places=6)
        self.assertAlmostEqual(abs(vout), 0.267740, places=6)

    def test_summer_pole(self):
        # R4f C4f = 75k 53p: the pole at 40.04 kHz divides vout by 1 + j 0.24976
        pole = 1 + 2j * math.pi * 10e3 * 75e3 * 53e-12
        vout = ideal_macro(c4f=53e-12).output(10e3, Tissue(2500e-12))
        expected = complex(-0.212752, -0.162545) / pole
        self.assertAlmostEqual(vout.real, expected.real, places=6)
        self.assertAlmostEqual(vout.imag, expected.imag, places=6)

    def test_feedthrough_of_unequal_summing_resistors(self):
        # with R4b 1 % high, vout gains -R4f v (1/R4a - 1/R4b) = -7.5 (0.1/50k) (1 - 1/1.01) mV... in volts
        base = ideal_macro().output(10e3, Tissue(2500e-12))
        unequal = ideal_macro(r4b=50.5e3).output(10e3, Tissue(2500e-12))
        self.assertAlmostEqual((unequal - base).real, -75e3 * 0.1 * (1 / 50e3 - 1 / 50.5e3), places=9)
        self.assertAlmostEqual((unequal - base).imag, 0.0, places=9)


class FiniteGain(unittest.TestCase):
    def test_amplifier_at_ten_kilohertz(self):
        # A0 = 100 dB, p1 = 50 Hz, p2 = 5 MHz: A = 1e5/((1 + j200)(1 + j0.002))
        gain = Amplifier(100, 50, 5e6).gain(10e3)
        expected = 1e5 / ((1 + 200j) * (1 + 0.002j))
        self.assertAlmostEqual(gain.real, expected.real, places=6)
        self.assertAlmostEqual(gain.imag, expected.imag, places=6)
        self.assertAlmostEqual(abs(gain), 499.99, places=1)

    def test_inverter(self):
        # u = -r vin/(1 + (1 + r)/A) with r = 1 and A = 1000: -1/1.002
        op1 = Inverter(Amplifier(60, 1e9, math.inf), 1.0, 0.025, 50e3)
        self.assertAlmostEqual(op1.gain(0.0).real, -1 / 1.002, places=9)
        self.assertAlmostEqual(op1.ratio_at(40), 1 - 8 * 0.00025, places=12)
        self.assertAlmostEqual(op1.ratio_at(24), 1 + 8 * 0.00025, places=12)

    def test_summer_gain_error(self):
        # OP4 with A = 1000 at every frequency: its loop gain is A/(1 + R4f (2/R4a)) = 1000/4,
        # so vout falls by 1/(1 + 4/1000) against the ideal chain
        finite = Amplifier(60, 1e12, math.inf)
        macro = ideal_macro()
        macro.op4 = finite
        ratio = macro.output(10e3, Tissue(2500e-12)) / ideal_macro().output(10e3, Tissue(2500e-12))
        self.assertAlmostEqual(ratio.real, 1 / 1.004, places=6)
        self.assertAlmostEqual(ratio.imag, 0.0, places=6)

    def test_noise_of_resistors_alone(self):
        # with ideal amplifiers and no tissue noise source but R4f, the s4 node's current noise
        # 4kT (1/R4a + 1/R4b + 1/R4f) reaches vout through R4f
        macro = ideal_macro()
        shares = macro.noise_shares(10e3, Tissue(2500e-12))
        four_kt = 4 * 1.380649e-23 * 300.15
        self.assertAlmostEqual(shares["s4"] / (four_kt * (2 / 50e3 + 1 / 75e3) * 75e3 ** 2), 1, places=9)
        self.assertEqual(shares["e1"], 0)


class Sources(unittest.TestCase):
    def test_unknown_source_is_refused(self):
        # a misspelt noise source would otherwise add nothing to the output
        macro = ideal_macro()
        for name in ("excitaton", "e5", "R4f", ""):
            with self.subTest(name=name):
                with self.assertRaises(ValueError) as caught:
                    macro.solve(10e3, Tissue(2500e-12), {"excitation": 0.1, name: 1})
                self.assertIn(repr(name), str(caught.exception))

    def test_every_noise_source_is_known(self):
        macro = ideal_macro()
        tissue = Tissue(2500e-12)
        self.assertEqual(set(macro.noise_sources(10e3, tissue)), set(SOURCES))
        for name in SOURCES:
            with self.subTest(name=name):
                macro.solve(10e3, tissue, {name: 1})

    def test_known_source_still_solves(self):
        # the excitation alone gives what output() gives
        macro = ideal_macro()
        nodes = macro.solve(10e3, Tissue(2500e-12), {"excitation": 0.1})
        self.assertEqual(nodes[7], macro.output(10e3, Tissue(2500e-12)))


class ParameterFile(unittest.TestCase):
    def test_reads_a_complete_file(self):
        values = read_parameters(CASES / "model_parameters.txt")
        self.assertEqual(set(values), set(PARAMETERS))
        self.assertEqual(values["op1_second_pole_hz"], math.inf)
        self.assertAlmostEqual(values["r4f_ohm"], 75012.4808)

    def refused(self, name, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "parameters.txt"
            path.write_text(text)
            with self.assertRaises(ParameterError) as caught:
                read_parameters(path)
        self.assertIn(name, str(caught.exception))
        return str(caught.exception)

    def lines(self):
        return (CASES / "model_parameters.txt").read_text().splitlines()

    def test_missing_value(self):
        text = "\n".join(line for line in self.lines() if not line.startswith("r4a_ohm"))
        self.assertIn("missing", self.refused("r4a_ohm", text))

    def test_garbled_value(self):
        text = "\n".join("c4f_pf = 53.2x" if line.startswith("c4f_pf") else line for line in self.lines())
        self.assertIn("not a number", self.refused("c4f_pf", text))

    def test_empty_value(self):
        text = "\n".join("op2_gain_db =" if line.startswith("op2_gain_db") else line for line in self.lines())
        self.refused("op2_gain_db", text)

    def test_nan(self):
        text = "\n".join("op3_white_nv = nan" if line.startswith("op3_white_nv") else line for line in self.lines())
        self.refused("op3_white_nv", text)

    def test_infinite_only_for_a_second_pole(self):
        text = "\n".join("op2_pole_hz = inf" if line.startswith("op2_pole_hz =") else line for line in self.lines())
        self.refused("op2_pole_hz", text)
        text = "\n".join("op2_second_pole_hz = -inf" if line.startswith("op2_second_pole_hz") else line
                         for line in self.lines())
        self.refused("op2_second_pole_hz", text)

    def test_twice_and_unknown(self):
        self.refused("rf2_ohm", "\n".join(self.lines() + ["rf2_ohm = 5730"]))
        self.refused("rf4_ohm", "\n".join(self.lines() + ["rf4_ohm = 5730"]))

    def test_missing_file(self):
        with self.assertRaises(ParameterError):
            read_parameters(CASES / "no_such_parameters.txt")

    def test_written_file_reads_back(self):
        values = read_parameters(CASES / "model_parameters.txt")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "parameters.txt"
            write_parameters(path, values, "copy")
            self.assertEqual(read_parameters(path), values)
            del values["op4_offset_uv"]
            with self.assertRaises(ParameterError):
                write_parameters(path, values)


if __name__ == "__main__":
    unittest.main()
