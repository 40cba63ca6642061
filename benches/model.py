import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import cmrr
import ngspice
from mamdera import fit
from mamdera.model import (DRIFT_FIELDS, EXCITATION_V, FREQUENCY_HZ, MID_CODE, Amplifier, Macro, Tissue,
                           read_parameters, write_parameters)
from trim import trim_sources

PARAMETER_FILE = "model_parameters.txt"
SPREAD_FILE = "block_spread.txt"
SPREAD_NAMES = ("op1_ratio", "op1_step_pct", "summer_mismatch_pct") + DRIFT_FIELDS
POINTS_FILE = "transistor_points.txt"
AGREEMENT_CM_PF = 2500
CM_POINTS_PF = (500, 1000, 1500, 2000, 2500, 3000, 3500, 4000, 4500, 5000)

# the op1 block's output sees OP3's input and the wire of u
U_LOAD = "40f"

# Each follower drives the load that its output sees in the macro, taken to AC ground:
# OP2 Rf2 || R4a with Cf2, OP3 Rf3 with Cf3, OP4 R4f with C4f and the 5 pF pin load.
FOLLOWERS = {
    "op2": ("ota", "ib1_2 ib2_2", "5.14k", "10p"),
    "op3": ("ota", "ib1_3 ib2_3", "5.73k", "10p"),
    "op4": ("ota_summer", "ib1_4 ib2_4", "75k", "58p"),
}

# the feedback networks outside OP1, simulated alone from their lines in ip/mamdera.spice
PASSIVES = {"xrf2": "rf2_ohm", "xcf2": "cf2_pf", "xrf3": "rf3_ohm", "xcf3": "cf3_pf",
            "xr4f": "r4f_ohm", "xc4f": "c4f_pf"}

SWEEP = "dec 10 0.01 1g"
TEST_TEMP = 27
TEST_VDD = 1.8
CHECK_POINTS = [(1.62, 0), (1.62, 70), (1.98, 0), (1.98, 70)]

# OP1's common-mode error is read at the cmrr bench's frequency, and the model's form of it is
# compared with the cmrr bench's Norton solve up to CMRR_FIT_HZ
REJECTION_AT_HZ = cmrr.REJECTION_AT_HZ
CMRR_FIT_HZ = 100e3


class BenchError(RuntimeError):
    pass


def drift_name(vdd, temp):
    return f"op1_drift_{round(vdd * 100)}_{temp}_pct"


def bias_fixture():
    # the bank's own ibk unit runs into a copy of the amplifier's reference, and I_K reaches
    # OP1's ibk pin from a bench current, so that it can be set to zero
    return """\
vdd vdd 0 {vdd}
ibias vdd ibias 5u
xbias ibias ib1_1 ib2_1 ibk_bank ib1_2 ib2_2 ib1_3 ib2_3 ib1_4 ib2_4 0 vdd 0 bias
vchosen ibk_bank ibk_copy 0
xcopy ibk_copy ibk_copy 0 0 sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
iik vdd ibk 0
"""


def blocks_deck(header, netlist):
    followers = []
    for name, (cell, bias, load_ohm, load_f) in FOLLOWERS.items():
        followers += [
            f"* {name} as a follower, with a second source inside its feedback",
            f"vp_{name} p_{name} quiet dc 0 ac 0",
            f"xamp_{name} p_{name} n_{name} out_{name} {bias} 0 vdd 0 {cell}",
            f"vf_{name} n_{name} out_{name} dc 0 ac 0",
            f"rl_{name} out_{name} quiet {load_ohm}",
            f"cl_{name} out_{name} quiet {load_f}",
            "",
        ]
    return "\n".join([
        "model blocks, op1 and the three other amplifiers from one bias bank",
        f".include {header}",
        f".include {netlist}",
        "",
        bias_fixture(),
        "vquiet quiet 0 0.9",
        "",
        "* op1 with x and s4 held at vmid through sense sources",
        "vmidsrc vmidg 0 dc 0.9 ac 0",
        "rmid vmidg vmid 100",
        "vinsrc ing vmidg dc 0 ac 0",
        "rin ing in 50",
        "vx x vmidg dc 0 ac 0",
        "vs4 s4 vmidg dc 0 ac 0",
        f"cu u 0 {U_LOAD}",
        trim_sources(MID_CODE, TEST_VDD),
        "xop1 in u x s4 vmid t0 t1 t2 t3 t4 t5 ib1_1 ib2_1 ibk 0 vdd 0 pw op1",
        "xwell pw vdd well_diode area=360 pj=84",
        "",
        *followers,
    ])


def blocks_control(s1, spread=False):
    """The control block of the blocks deck.

    With spread, only the runs that the spread figures need: OP1's two excitations (for its
    amplifier's gain at 10 kHz and r), x driven (R4a and R4b), the trim ladder (s) and the drift.
    The followers stay in the deck and are driven as in the full bench, so OP1's runs give the
    same figures in both; their operating point and noise runs are left out.
    """
    sources_a = ["vinsrc"] + [f"vp_{name}" for name in FOLLOWERS]
    sources_b = ["vmidsrc", "vinsrc"] + [f"vf_{name}" for name in FOLLOWERS]
    follower_vectors = " ".join(f"v(p_{name}) v(n_{name}) v(out_{name})" for name in FOLLOWERS)
    op1_vectors = f"v(in) v(u) v(vmid) v({s1}) i(vs4)"

    def excite(sources):
        return [f"alter {source} acmag=1" for source in sources]

    def quiet(sources):
        return [f"alter {source} acmag=0" for source in sources]

    lines = [".control", "set wr_singlescale",
             "op",
             "let ik_chosen = i(vchosen)",
             "set chosen = \"$&ik_chosen\""]
    if not spread:
        lines += ["wrdata dc.txt v(in) v(u) v(vmid) " + " ".join(f"v(p_{name}) v(out_{name})" for name in FOLLOWERS)]
    lines += ["alter iik dc=$chosen", "", "* first excitation, ik on"]
    lines += excite(sources_a) + [f"ac {SWEEP}", f"wrdata run_a_on.txt {op1_vectors} {follower_vectors}"]
    lines += quiet(sources_a) + ["", "* second excitation, ik on"]
    lines += excite(sources_b) + [f"ac {SWEEP}", f"wrdata run_b_on.txt {op1_vectors} {follower_vectors}"]
    lines += quiet(sources_b) + ["", "* x driven, for R4a"]
    lines += ["alter vx acmag=1", f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}", f"wrdata run_x.txt v(x) v(u) i(vs4)",
              "alter vx acmag=0", ""]
    if not spread:
        lines += ["* input noise of each block"]
        for name in FOLLOWERS:
            lines += [f"noise v(out_{name}) vp_{name} dec 10 10 1meg", "setplot previous",
                      f"wrdata noise_{name}.txt inoise_spectrum"]
        lines += ["noise v(u) vinsrc dec 10 10 1meg", "setplot previous", "wrdata noise_op1.txt inoise_spectrum", ""]

    lines += ["* trim ladder at both ends of the code"]
    for code in (0, 63):
        lines += [f"alter vtrim{index} dc={TEST_VDD * ((code >> index) & 1)}" for index in range(6)]
        lines += ["alter vinsrc acmag=1", f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
                  f"wrdata code_{code}.txt v(in) v(u) v(vmid)", "alter vinsrc acmag=0"]
    lines += [f"alter vtrim{index} dc={TEST_VDD * ((MID_CODE >> index) & 1)}" for index in range(6)]
    lines += [""]

    # The drift runs leave the corner's temperature and supply: each sets its own with option
    # temp and alter, and the high trim pin follows the supply. They come last for that reason.
    lines += ["* op1's gain at the test point and at the four corners of supply and temperature"]
    for vdd, temp in [(TEST_VDD, TEST_TEMP)] + CHECK_POINTS:
        lines += [f"option temp={temp}", f"alter vdd dc={vdd}", f"alter vtrim5 dc={vdd}",
                  "alter vinsrc acmag=1", f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
                  f"wrdata drift_{round(vdd * 100)}_{temp}.txt v(in) v(u) v(vmid)", "alter vinsrc acmag=0"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def tail_deck(header, netlist, tail, s1):
    # both inputs follow the tail, so the probe sees the tail capacitance that the common mode
    # sees; the servo on s1 holds u at 0.9 V below a nanohertz (as the neutral bench does)
    return "\n".join([
        "model block, tail capacitance of op1's amplifier with ik on and off",
        f".include {header}",
        f".include {netlist}",
        "",
        bias_fixture(),
        "vcm cm 0 0.9",
        f"rtail xdut.{tail} tail_low 1g",
        "ctail tail_low 0 1",
        f"evmid vmid cm xdut.{tail} tail_low 1",
        "rservo u u_low 1g",
        "cservo u_low 0 1",
        f"es1 xdut.{s1} vmid u_low cm 1",
        trim_sources(MID_CODE, TEST_VDD),
        "xdut cm u cm cm vmid t0 t1 t2 t3 t4 t5 ib1_1 ib2_1 ibk 0 vdd 0 pw op1",
        "xwell pw vdd well_diode area=360 pj=84",
        "cpw pw 0 1",
        f"iprobe 0 xdut.{tail} dc 0 ac 1",
        "",
        ".control",
        "set wr_singlescale",
        "op",
        "let ik_chosen = i(vchosen)",
        "set chosen = \"$&ik_chosen\"",
        "alter iik dc=$chosen",
        "ac lin 1 500k 500k",
        f"wrdata tail_on.txt v(xdut.{tail})",
        "alter iik dc=0",
        "ac lin 1 500k 500k",
        f"wrdata tail_off.txt v(xdut.{tail})",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def passive_lines(root):
    """The device lines of the feedback networks in ip/mamdera.spice, each on its own test nodes."""
    lines = []
    found = {}
    for line in (root / "ip" / "mamdera.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() in PASSIVES:
            name = fields[0].lower()
            model = next(index for index, field in enumerate(fields) if field.startswith("sky130_fd_pr__"))
            terminals = fields[1:model]
            nets = [f"drive_{name}", f"sense_{name}"] + ["0"] * (len(terminals) - 2)
            lines.append(" ".join([fields[0]] + nets + fields[model:]))
            found[name] = True
    missing = [name for name in PASSIVES if name not in found]
    if missing:
        raise BenchError(f"ip/mamdera.spice has no {', '.join(missing)}")
    return lines


def passives_deck(header, netlist, root):
    lines = ["model block, the feedback networks outside op1", f".include {header}", f".include {netlist}", ""]
    for name in PASSIVES:
        lines += [f"vd_{name} drive_{name} 0 dc 0.9 ac 1", f"vs_{name} sense_{name} 0 dc 0.9"]
    lines += passive_lines(root)
    currents = " ".join(f"i(vs_{name})" for name in PASSIVES)
    lines += ["", ".control", "set wr_singlescale", "ac lin 1 1 1", f"wrdata passives_low.txt {currents}",
              f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}", f"wrdata passives_10k.txt {currents}",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def macro_deck(header, netlist, root):
    steps = []
    for capacitance in CM_POINTS_PF:
        steps += [f"alter cm {capacitance}p", f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
                  "let point = v(vout) - v(vmid)", f"wrdata point_{capacitance}.txt point"]
    return "\n".join([
        "model comparison, the macro on transistors at 10 kHz",
        f".include {header}",
        f".include {netlist}",
        f".include {root / 'ip' / 'mamdera.spice'}",
        "",
        "vdd vdd 0 {vdd}",
        "vmidsrc vmidg 0 0.9",
        "rmid vmidg vmid 100",
        "ibias vdd ibias 5u",
        f"vexc vexc vmidg dc 0 ac {EXCITATION_V:g}",
        "rgen vexc vin 50",
        "rt5 vdd t5 1k",
        *(f"rt{index} t{index} 0 1k" for index in range(5)),
        "xdut vdd 0 vin vmid ibias ela elb vout t0 t1 t2 t3 t4 t5 0 mamdera",
        "cela ela 0 10p",
        "celb elb 0 10p",
        "cout vout 0 5p",
        "r1 ela mid 2k",
        "re mid elb 8k",
        "cm mid elb 2500p",
        "",
        ".control",
        "set wr_singlescale",
        *steps,
        "quit",
        ".endc",
        ".end",
        "",
    ])


def read_columns(path, width):
    """Rows of numbers from a wrdata file, each of the given width."""
    try:
        return ngspice.read_columns(path, width)
    except ngspice.SimulationError as error:
        raise BenchError(str(error)) from None


def read_phasors(path, count):
    """Frequencies and, for each of count complex vectors, its phasors."""
    rows = read_columns(path, 1 + 2 * count)
    frequencies = [row[0] for row in rows]
    vectors = [[complex(row[1 + 2 * index], row[2 + 2 * index]) for row in rows] for index in range(count)]
    return frequencies, vectors


def at(frequencies, values, frequency):
    index = min(range(len(frequencies)), key=lambda position: abs(math.log(frequencies[position] / frequency)))
    if abs(frequencies[index] / frequency - 1) > 1e-6:
        raise BenchError(f"no point at {frequency:g} Hz in the sweep")
    return values[index]


def inverse_ratio(gain, amplifier_gain):
    """r of the inverter from its gain g = -r/(1 + (1 + r)/A)."""
    return (-gain * (1 + 1 / amplifier_gain) / (1 + gain / amplifier_gain)).real


def amplifier_parameters(frequencies, first, second):
    gains, errors = [], []
    for index in range(len(frequencies)):
        differential, common = fit.gains_from_two_runs(first[index], second[index])
        gains.append(differential)
        errors.append(common / differential)
    gain_db, pole, second_pole = fit.two_pole_fit(frequencies, gains, FREQUENCY_HZ)
    return {"gain_db": gain_db, "pole_hz": pole, "second_pole_hz": second_pole}, gains, errors


OP1_VECTORS = 5


def op1_runs(folder):
    """Frequencies and the two excitations of the blocks deck, each a list of vectors: OP1's
    five (in, u, vmid, s1, the current into s4), then each follower's p, n and out."""
    count = OP1_VECTORS + 3 * len(FOLLOWERS)
    frequencies, first = read_phasors(folder / "run_a_on.txt", count)
    check, second = read_phasors(folder / "run_b_on.txt", count)
    if check != frequencies:
        raise BenchError("the two runs do not share their frequencies")
    return frequencies, first, second


def array_parameters(folder, runs):
    """OP1's amplifier at its own pins and what its array gives: r, s, the input resistance,
    R4a and R4b, and the drift of r, from op1_runs and the array's own runs. The spread mode
    needs no more than these."""
    frequencies, on_a, on_b = runs
    values = {}

    # op1's amplifier at its own pins: p = vmid, n = s1, out = u
    def pins(vectors):
        vin, u, vmid, s1, _ = vectors[:OP1_VECTORS]
        return list(zip(vmid, s1, u))

    gains, _, _ = amplifier_parameters(frequencies, pins(on_a), pins(on_b))
    for field, value in gains.items():
        values[f"op1_{field}"] = value
    a10k = Amplifier(**gains).gain(FREQUENCY_HZ)

    vin, u, vmid, s1, sense = on_a[:OP1_VECTORS]
    block_gain = [(out - mid) / (source - mid) for out, mid, source in zip(u, vmid, vin)]
    values["op1_ratio"] = inverse_ratio(at(frequencies, block_gain, FREQUENCY_HZ), a10k)

    # OP1's input resistor, behind the 50 Ohm generator driven with 1 V
    vin_10k = at(frequencies, vin, FREQUENCY_HZ)
    values["op1_input_ohm"] = (vin_10k * 50 / (1 - vin_10k)).real

    # summing resistors from the current into s4
    admittance_u = at(frequencies, sense, FREQUENCY_HZ) / at(frequencies, u, FREQUENCY_HZ)
    _, (x_drive, u_x, sense_x) = read_phasors(folder / "run_x.txt", 3)
    admittance_x = (sense_x[0] - admittance_u * u_x[0]) / x_drive[0]
    values["r4a_ohm"] = 1 / admittance_x.real
    values["r4b_ohm"] = 1 / admittance_u.real

    # trim ladder
    def ratio_from(file):
        _, (vin_code, u_code, vmid_code) = read_phasors(folder / file, 3)
        return inverse_ratio((u_code[0] - vmid_code[0]) / (vin_code[0] - vmid_code[0]), a10k)

    low_code, high_code = ratio_from("code_0.txt"), ratio_from("code_63.txt")
    values["op1_step_pct"] = 100 * (low_code - high_code) / (63 * values["op1_ratio"])
    straight = (31 * low_code + 32 * high_code) / 63

    # supply and temperature drift of op1's ratio
    reference = ratio_from(f"drift_{round(TEST_VDD * 100)}_{TEST_TEMP}.txt")
    for vdd, temp in CHECK_POINTS:
        values[drift_name(vdd, temp)] = 100 * (ratio_from(f"drift_{round(vdd * 100)}_{temp}.txt") / reference - 1)

    measured = {
        "ladder_error_pct": 100 * (values["op1_ratio"] / straight - 1),
        "op1_gain_10k": abs(at(frequencies, block_gain, FREQUENCY_HZ)),
    }
    return values, measured


def rejection_sweeps(folder):
    """OP1's rejection Gd/Gc in dB from the cmrr bench's Norton solve, ik on and off."""
    sweeps = {}
    for state in cmrr.STATES:
        frequencies, gains = cmrr.norton(folder, state)
        sweeps[state] = (frequencies, cmrr.rejection_db(gains))
    return sweeps


def rejection_parameters(folder, sweeps):
    """The model's common-mode error of OP1's amplifier, eps = eps0 + jf (eps0/fm + k C_T'),
    from eps = Gc/Gd of the Norton solve with ik on and off and the tail capacitances C_T'.

    eps0 is |eps| at the lowest frequency with ik on. In each state the part of eps in
    quadrature with that state's own low-frequency value is read from |eps| at 20 kHz; the two
    slopes give k from the two tail capacitances, and what is left with ik on is the mirror
    path's, eps0/fm. The model then gives the Norton solve's rejection with ik on at low
    frequency and at 20 kHz. Ik also moves the low-frequency value itself, by some tenths of a dB,
    which the form's one eps0 does not hold: the model's rejection with ik off is that far from the
    solve's at low frequency (printed as op1_cmrr_low_off_db beside op1_cmrr_db).
    """
    low = {state: 10 ** (-values[0] / 20) for state, (_, values) in sweeps.items()}
    rejection = {state: cmrr.at(frequencies, values, REJECTION_AT_HZ) for state, (frequencies, values) in sweeps.items()}
    slope_on, slope_off = (fit.slope_at(REJECTION_AT_HZ, 10 ** (-rejection[state] / 20), low[state])
                           for state in ("on", "off"))

    tail_on, tail_off = (tail_capacitance(folder / f"tail_{state}.txt") for state in ("on", "off"))
    if tail_off <= tail_on:
        raise BenchError(f"the tail capacitance with ik off ({tail_off:.4g} fF) is not above ik on ({tail_on:.4g} fF)")
    coefficient = (slope_off - slope_on) / (tail_off - tail_on)
    mirror = slope_on - coefficient * tail_on
    if mirror <= 0:
        raise BenchError("the common-mode error with ik on is below what the tail alone gives, so the mirror path is not separable")
    values = {
        "op1_cmrr_db": -20 * math.log10(low["on"]),
        "op1_cmrr_corner_hz": low["on"] / mirror,
        "op1_tail_on_ff": tail_on,
        "op1_tail_off_ff": tail_off,
        "op1_tail_coefficient": coefficient,
    }
    measured = {"op1_cmrr_low_off_db": -20 * math.log10(low["off"])}
    measured.update({f"op1_cmrr20k_{state}_db": rejection[state] for state in ("on", "off")})
    return values, measured


def block_parameters(folder, sweeps):
    runs = op1_runs(folder)
    values, measured = array_parameters(folder, runs)
    frequencies, on_a, on_b = runs

    # followers
    for position, name in enumerate(FOLLOWERS):
        base = OP1_VECTORS + 3 * position
        first = list(zip(*on_a[base:base + 3]))
        second = list(zip(*on_b[base:base + 3]))
        gains, _, errors = amplifier_parameters(frequencies, first, second)
        for field, value in gains.items():
            values[f"{name}_{field}"] = value
        values[f"{name}_cmrr_db"], values[f"{name}_cmrr_corner_hz"] = fit.rejection_fit(frequencies, errors)
        noise_frequencies, (density,) = read_columns_real(folder / f"noise_{name}.txt", 1)
        values[f"{name}_white_nv"], values[f"{name}_flicker_corner_hz"] = fit.noise_fit(noise_frequencies, density)

    # op1's common-mode error, from the cmrr bench's runs
    rejection, rejection_measured = rejection_parameters(folder, sweeps)
    values.update(rejection)

    noise_frequencies, (density,) = read_columns_real(folder / "noise_op1.txt", 1)
    values["op1_white_nv"], values["op1_flicker_corner_hz"] = fit.noise_fit(noise_frequencies, density)

    # offsets from the operating point: op1's referred to its block input
    dc = read_columns(folder / "dc.txt", 3 + 2 * len(FOLLOWERS) + 1)[0][1:]
    values["op1_offset_uv"] = -1e6 * (dc[1] - dc[2]) / values["op1_ratio"]
    for position, name in enumerate(FOLLOWERS):
        values[f"{name}_offset_uv"] = 1e6 * (dc[4 + 2 * position] - dc[3 + 2 * position])

    return values, {**rejection_measured, **measured}


def read_columns_real(path, count):
    rows = read_columns(path, 1 + count)
    return [row[0] for row in rows], [[row[1 + index] for row in rows] for index in range(count)]


def tail_capacitance(path):
    _, (tail,) = read_phasors(path, 1)
    return (1 / tail[0]).imag / (2 * math.pi * 500e3) * 1e15


def passive_parameters(folder):
    _, low = read_phasors(folder / "passives_low.txt", len(PASSIVES))
    _, high = read_phasors(folder / "passives_10k.txt", len(PASSIVES))
    values = {}
    for (name, parameter), low_current, high_current in zip(PASSIVES.items(), low, high):
        if parameter.endswith("_ohm"):
            values[parameter] = 1 / low_current[0].real
        else:
            values[parameter] = high_current[0].imag / (2 * math.pi * FREQUENCY_HZ) * 1e12
    return values


def transistor_points(folder):
    points = []
    for capacitance in CM_POINTS_PF:
        _, (point,) = read_phasors(folder / f"point_{capacitance}.txt", 1)
        points.append((capacitance, point[0]))
    return points


def main():
    parser = argparse.ArgumentParser(description="the model's parameters from block runs, and the model against the transistors")
    parser.add_argument("--spread", action="store_true",
                        help=f"only the figures of OP1's array that mismatch moves, written to {SPREAD_FILE}")
    args = parser.parse_args()
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        temperature = float(os.environ["SIGNOFF_TEMP"])
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
        vdd = None if args.spread else float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise BenchError(f"{missing} is not set") from None
    root = Path.cwd()
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.prepare(folder)
    for stale in folder.glob("*.txt"):
        stale.unlink()

    # the spread of the array's figures over mismatch samples, for the trim yield: OP1's runs alone
    if args.spread:
        ngspice.simulate(folder, "blocks", blocks_deck(header, netlist) + blocks_control("xop1.s1", spread=True))
        values, _ = array_parameters(folder, op1_runs(folder))
        values["summer_mismatch_pct"] = 100 * (values["r4b_ohm"] / values["r4a_ohm"] - 1)
        write_parameters(folder / SPREAD_FILE, values, f"op1's array at {corner}, from benches/model.py --spread",
                         SPREAD_NAMES)
        for name in SPREAD_NAMES:
            print(f"{name} = {values[name]:.6g}")
        return

    # OP1's inner nets as Magic names them, or as the schematic does
    tail = "xamp_tail" if "xamp_tail" in netlist.read_text() else "xamp.tail"
    ngspice.simulate(folder, "blocks", blocks_deck(header, netlist) + blocks_control("xop1.s1"))
    ngspice.simulate(folder, "tail", tail_deck(header, netlist, tail, "s1"))
    # OP1's common-mode rejection from the cmrr bench's own deck, its Norton solve with ik on and off
    ngspice.simulate(folder, "cmrr", cmrr.deck(header, netlist, vdd))
    ngspice.simulate(folder, "passives", passives_deck(header, netlist, root))
    ngspice.simulate(folder, "macro", macro_deck(header, netlist, root))
    evaluate(folder, temperature, corner)


def evaluate(folder, temperature, corner):
    sweeps = rejection_sweeps(folder)
    values, measured = block_parameters(folder, sweeps)
    values.update(passive_parameters(folder))
    values["temperature_c"] = temperature
    write_parameters(folder / PARAMETER_FILE, values, f"model parameters at {corner}, from the block runs of benches/model.py")
    values = read_parameters(folder / PARAMETER_FILE)

    macro = Macro.from_parameters(values)
    points = transistor_points(folder)
    (folder / POINTS_FILE).write_text("".join(f"{capacitance} {point.real:.9e} {point.imag:.9e}\n"
                                              for capacitance, point in points))
    errors = {capacitance: 100 * (abs(macro.output(FREQUENCY_HZ, Tissue(capacitance * 1e-12))) / abs(point) - 1)
              for capacitance, point in points}
    transistor = dict(points)[AGREEMENT_CM_PF]
    model = macro.output(FREQUENCY_HZ, Tissue(AGREEMENT_CM_PF * 1e-12))

    print(f"error_pct = {abs(errors[AGREEMENT_CM_PF]):.4g}")
    print(f"model_mv = {1e3 * abs(model):.6g}")
    print(f"transistor_mv = {1e3 * abs(transistor):.6g}")
    print(f"phase_error_deg = {math.degrees(math.atan2((model / transistor).imag, (model / transistor).real)):.4g}")
    print(f"worst_point_error_pct = {max(abs(error) for error in errors.values()):.4g}")
    tissue = Tissue(3500e-12)
    noise = macro.integrated_noise(tissue)
    signal = abs(macro.output(FREQUENCY_HZ, tissue)) / math.sqrt(2)
    print(f"model_noise_uv = {1e6 * noise:.4g}")
    print(f"model_dr_db = {20 * math.log10(signal / noise):.4g}")
    print(f"model_offset_mv = {1e3 * macro.output_offset():.4g}")
    for neutralized, state in ((True, "on"), (False, "off")):
        print(f"model_op1_cmrr20k_{state}_db = {macro.op1.rejection_db(REJECTION_AT_HZ, neutralized):.6g}")
    print(f"model_op1_cmrr_fit_worst_db = {rejection_fit_error(macro, sweeps):.4g}")
    for name, value in measured.items():
        print(f"{name} = {value:.6g}")

    # an infinite second pole stays in the parameter file but is not a figure
    for name, value in values.items():
        if math.isfinite(value):
            print(f"{name} = {value:.6g}")


def rejection_fit_error(macro, sweeps, highest=CMRR_FIT_HZ):
    """Largest difference in dB between the model's rejection of OP1's amplifier and the Norton
    solve's, ik on and off, up to highest."""
    return max(abs(macro.op1.rejection_db(frequency, state == "on") - measured)
               for state, (frequencies, rejection) in sweeps.items()
               for frequency, measured in zip(frequencies, rejection) if frequency <= highest)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, cmrr.BenchError, ngspice.SimulationError, fit.FitError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
