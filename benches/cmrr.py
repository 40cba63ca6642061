import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import ngspice
from loop import broken_op1
from mamdera.tester import MID_CODE
from trim import trim_sources

# runs of the Norton solve and the sources each one drives
RUNS = {
    "common": ("vmidsrc", "vinsrc"),
    "differential": ("vinsrc",),
    "current": ("iinject",),
}
STATES = ("on", "off")
SWEEP = "dec 20 100 100meg"
REJECTION_AT_HZ = 20e3

# OP1's amplifier: inputs vmid (+) and s1 (-), its output current through vsense into u
NODES = ("vmid", "xdut.s1", "u", "v.xdut.vsense")


class BenchError(RuntimeError):
    pass


def sense_probe(net):
    """A zero-volt source from the amplifier's output, now loop_break, into the net it drove."""
    return [f"vsense loop_break {net} dc 0"]


def fixture(vdd):
    return "\n".join([
        "vdd vdd 0 {vdd}",
        "ibias vdd ibias 5u",
        "xbias ibias ib1 ib2 ibk_bank ib1_2 ib2_2 ib1_3 ib2_3 ib1_4 ib2_4 0 vdd 0 bias",
        "",
        "* other amplifiers' inputs, diodes sized as the ota's own references",
        *(line for index in (2, 3, 4) for line in (
            f"xib1_{index} ib1_{index} ib1_{index} 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            f"xib2_{index} ib2_{index} ib2_{index} 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58")),
        "",
        "* chosen ik, the bank's own unit into a copy of the ota's reference",
        "vchosen ibk_bank ibk_copy 0",
        "xcopy ibk_copy ibk_copy 0 0 sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58",
        "",
        "* ik into the amplifier's pin from a bench current, on and off in the control block",
        "iik vdd ibk 0",
        "",
        "* every far end of the array on a 50 ohm source, the common mode on vmidsrc and vinsrc",
        "vmidsrc vmidg 0 dc 0.9 ac 0",
        "rmid vmidg vmid 50",
        "vinsrc ing vmidg dc 0 ac 0",
        "rin ing in 50",
        "rx vmidg x 50",
        "rs4 vmidg s4 50",
        "cout u 0 0.2p",
        "iinject 0 u dc 0 ac 0",
        trim_sources(MID_CODE, vdd),
        "",
        "xdut in u x s4 vmid t0 t1 t2 t3 t4 t5 ib1 ib2 ibk 0 vdd 0 pw op1",
        "* The switch p-well rests on its tie to vmid and its junction to the deep n-well, as in",
        "* the macro, so it follows vmid in the common-mode run.",
        "xwell pw vdd well_diode area=360 pj=84",
        "",
    ])


def control(nodes, runs, states, sweep=SWEEP):
    """Three ac runs in each state, each written to RUN_STATE.txt as the amplifier's inputs,
    its output and its output current.

    states: name and the control lines that set it, in order.
    """
    inp, inn, out, sense = nodes
    lines = [".control", "set wr_singlescale", "op"]
    for state, setup in states:
        lines += ["", f"* {state}"] + list(setup)
        for run, sources in runs.items():
            lines += [f"alter {source} acmag=1" for source in sources]
            lines += [f"ac {sweep}", f"wrdata {run}_{state}.txt v({inp}) v({inn}) v({out}) i({sense})"]
            lines += [f"alter {source} acmag=0" for source in sources]
    lines += ["quit", ".endc", ""]
    return "\n".join(lines)


def read_run(path):
    """Frequencies and the phasors vp, vn, vout and iout of one run."""
    try:
        rows = ngspice.read_columns(path, 9)
    except ngspice.SimulationError as error:
        raise BenchError(str(error)) from None
    if len(rows) < 2:
        raise BenchError(f"{path.name} holds {len(rows)} points")
    phasors = [tuple(complex(row[index], row[index + 1]) for index in (1, 3, 5, 7)) for row in rows]
    return [row[0] for row in rows], phasors


def solve3(matrix, right):
    """Cramer's rule for three complex unknowns."""
    def determinant(m):
        return (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1])
                - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
                + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]))

    whole = determinant(matrix)
    scale = max(abs(value) for row in matrix for value in row) ** 3
    if abs(whole) <= 1e-12 * scale:
        raise BenchError("the three runs do not determine the amplifier's gains")
    unknowns = []
    for column in range(3):
        replaced = [[right[row] if index == column else matrix[row][index] for index in range(3)] for row in range(3)]
        unknowns.append(determinant(replaced) / whole)
    return unknowns


def norton(folder, state, runs=RUNS):
    """Gd, Gc and Yo at each frequency from i_out = Gd vd + Gc vc - Yo v_out in three runs."""
    sweeps = [read_run(folder / f"{run}_{state}.txt") for run in runs]
    frequencies = sweeps[0][0]
    if any(sweep[0] != frequencies for sweep in sweeps):
        raise BenchError(f"the runs with ik {state} do not share their frequencies")
    gains = []
    for index in range(len(frequencies)):
        matrix, right = [], []
        for _, rows in sweeps:
            plus, minus, out, current = rows[index]
            matrix.append([plus - minus, (plus + minus) / 2, -out])
            right.append(current)
        gains.append(tuple(solve3(matrix, right)))
    return frequencies, gains


def rejection_db(gains):
    return [20 * math.log10(abs(differential / common)) for differential, common, _ in gains]


def corner(frequencies, rejection):
    """Frequency where the rejection first falls 3 dB below its value at the lowest frequency."""
    target = rejection[0] - 3
    for index in range(1, len(rejection)):
        if rejection[index] < target:
            low, high = rejection[index - 1], rejection[index]
            share = (low - target) / (low - high)
            return frequencies[index - 1] * (frequencies[index] / frequencies[index - 1]) ** share
    raise BenchError(f"the rejection stays within 3 dB of {rejection[0]:.4g} dB up to {frequencies[-1]:.4g} Hz")


def at(frequencies, values, frequency):
    """A value at a frequency inside the sweep, interpolated in log frequency."""
    for index in range(len(frequencies) - 1):
        low, high = frequencies[index], frequencies[index + 1]
        if low <= frequency <= high:
            share = math.log(frequency / low) / math.log(high / low)
            return values[index] + share * (values[index + 1] - values[index])
    raise BenchError(f"{frequency:g} Hz lies outside the sweep")


def figures(folder):
    result = {}
    for state in STATES:
        frequencies, gains = norton(folder, state)
        rejection = rejection_db(gains)
        result[f"cmrr_low_ik_{state}_db"] = rejection[0]
        result[f"cmrr20k_ik_{state}_db"] = at(frequencies, rejection, REJECTION_AT_HZ)
        result[f"bw_ik_{state}_hz"] = corner(frequencies, rejection)
    return {
        "cmrr20k_db": result["cmrr20k_ik_on_db"],
        "bw_ratio": result["bw_ik_on_hz"] / result["bw_ik_off_hz"],
        **result,
    }


def deck(header, netlist, vdd):
    # ngspice keeps the first copy of a subcircuit, so the broken op1 goes before the netlist's own
    chosen = ["let ik_chosen = i(vchosen)", "set chosen = \"$&ik_chosen\"", "alter iik dc=$chosen"]
    return "\n".join([
        "common-mode rejection of op1's amplifier from its output current, ik on and off",
        f".include {header}",
        broken_op1(netlist.read_text(), sense_probe),
        f".include {netlist}",
        "",
        fixture(vdd),
        control(NODES, RUNS, [("on", chosen), ("off", ["alter iik dc=0"])]),
        ".end",
        "",
    ])


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise BenchError(f"{missing} is not set") from None
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    ngspice.prepare(folder)
    ngspice.simulate(folder, "cmrr", deck(header, netlist, vdd))
    for name, value in figures(folder).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ngspice.SimulationError, ValueError, OSError) as error:
        print(f"cmrr bench failed: {error}", file=sys.stderr)
        sys.exit(1)
