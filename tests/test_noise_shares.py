import importlib.util
import math
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("noise_shares", ROOT / "benches" / "noise_shares.py")
noise_shares = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_shares)

# integrated rms noise of each device, in volts, named as ngspice 45 names them
DEVICES = {
    "onoise_total.m.xdut.xop1.xamp.xm1a.msky130_fd_pr__nfet_01v8": 4e-6,
    "onoise_total.m.xdut.xop2.xmn1.msky130_fd_pr__nfet_01v8": 3e-6,
    "onoise_total_r.xdut.xop3.xrza.rbody": 1e-6,
    "onoise_total.m.xdut.xop4.xmp1a.msky130_fd_pr__pfet_01v8": 2e-6,
    "onoise_total_r.xdut.xr4f.rbody": 1e-6,
    "onoise_total_r1": 0.5e-6,
    "onoise_total.m.xdut.xbias.xmi0.msky130_fd_pr__nfet_01v8": 0.5e-6,
}
# partial sources of the first device, which must not be counted twice
PARTS = {
    "onoise_total.m.xdut.xop1.xamp.xm1a.msky130_fd_pr__nfet_01v8.1overf": 3e-6,
    "onoise_total.m.xdut.xop1.xamp.xm1a.msky130_fd_pr__nfet_01v8.id": math.sqrt(7) * 1e-6,
    "onoise_total_r.xdut.xr4f.rbody_thermal": 1e-6,
    "onoise_total_r1_thermal": 0.5e-6,
}


def raw(vectors):
    names = list(vectors)
    lines = ["Title: test", "Plotname: Integrated Noise", "Flags: real", f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(names)]
    lines += ["Values:", " 0\t" + f"{vectors[names[0]]:.12e}"]
    lines += [f"\t{vectors[name]:.12e}" for name in names[1:]]
    return "\n".join(lines) + "\n"


def vectors(total=None):
    power = sum(value**2 for value in DEVICES.values())
    result = {"onoise_total": math.sqrt(power) if total is None else total, "inoise_total": 1.0}
    result.update(DEVICES)
    result.update(PARTS)
    return result


class Shares(unittest.TestCase):
    def read(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / noise_shares.CONTRIBUTIONS
            path.write_text(text)
            return noise_shares.shares(noise_shares.read_raw(path))

    def test_known_shares(self):
        figures = self.read(raw(vectors()))
        power = sum(value**2 for value in DEVICES.values())
        self.assertAlmostEqual(figures["op1_share_pct"], 100 * 16 / (power * 1e12), places=6)
        self.assertAlmostEqual(figures["op2_share_pct"], 100 * 9 / (power * 1e12), places=6)
        self.assertAlmostEqual(figures["op3_share_pct"], 100 * 1 / (power * 1e12), places=6)
        self.assertAlmostEqual(figures["op4_share_pct"], 100 * 4 / (power * 1e12), places=6)
        self.assertAlmostEqual(figures["resistor_share_pct"], 100 * 1 / (power * 1e12), places=6)
        self.assertAlmostEqual(figures["fixture_share_pct"], 100 * 0.25 / (power * 1e12), places=6)
        self.assertAlmostEqual(figures["other_share_pct"], 100 * 0.25 / (power * 1e12), places=6)
        self.assertAlmostEqual(figures["flicker_share_pct"], 100 * 9 / (power * 1e12), places=6)
        self.assertAlmostEqual(sum(figures[f"{name}_share_pct"] for name in noise_shares.GROUPS), 100, places=6)

    def test_drawn_op1_splits_by_kind(self):
        drawn = {
            "onoise_total.m.xdut.xop1.x12.msky130_fd_pr__nfet_01v8": 3e-6,
            "onoise_total_r.xdut.xop1.x40": 4e-6,
        }
        power = sum(value**2 for value in drawn.values())
        figures = self.read(raw({"onoise_total": math.sqrt(power), **drawn}))
        self.assertAlmostEqual(figures["op1_share_pct"], 36, places=6)
        self.assertAlmostEqual(figures["resistor_share_pct"], 64, places=6)

    def test_total_that_the_devices_do_not_rebuild_fails(self):
        with self.assertRaises(ValueError):
            self.read(raw(vectors(total=4e-6)))

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ValueError):
                noise_shares.read_raw(Path(folder) / noise_shares.CONTRIBUTIONS)

    def test_garbled_value_fails(self):
        with self.assertRaises(ValueError):
            self.read(raw(vectors()).replace("Values:\n 0\t", "Values:\n 0\tgarbled "))

    def test_densities_group_at_each_frequency(self):
        names = ["frequency", "onoise.m.xdut.xop2.xmn1.msky130_fd_pr__nfet_01v8", "onoise_r.xdut.xr4f.rbody"]
        lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real", "No. Variables: 3", "No. Points: 2", "Variables:"]
        lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
        lines += ["Values:", " 0\t100", "\t3e-6", "\t1e-6", " 1\t1000", "\t2e-6", "\t1e-6"]
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "spectrum.raw"
            path.write_text("\n".join(lines) + "\n")
            vectors = noise_shares.read_points(path)
            with self.assertRaises(ValueError):
                noise_shares.read_raw(path)
        self.assertEqual(vectors["frequency"], [100, 1000])
        power, _ = noise_shares.powers({name: values[1] for name, values in vectors.items()}, "onoise")
        self.assertAlmostEqual(power["op2"] * 1e12, 4, places=6)
        self.assertAlmostEqual(power["resistor"] * 1e12, 1, places=6)

    def test_no_device_vectors_fails(self):
        with self.assertRaises(ValueError):
            self.read(raw({"onoise_total": 1e-6, "inoise_total": 1.0}))


if __name__ == "__main__":
    unittest.main()
