import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ngspice

# subcircuit, instance, and where its output net sits in the macro
TARGETS = {
    "op1": ("op1", "xamp", "xdut.u", "v.xdut.xop1.vprobe", "i.xdut.xop1.iprobe"),
    "op2": ("mamdera", "xop2", "xdut.x", "v.xdut.vprobe", "i.xdut.iprobe"),
    "op3": ("mamdera", "xop3", "xdut.y", "v.xdut.vprobe", "i.xdut.iprobe"),
    "op4": ("mamdera", "xop4", "vout", "v.xdut.vprobe", "i.xdut.iprobe"),
}

# OP1's amplifier and its load share the net u inside the drawn cell
OP1_OUTPUT = "u"
OP1_COMPENSATION = "xamp_z"

OTA_OUTPUT = 3
FIGURES = ("dc_db", "lg10k_db", "pm_deg", "gm_db")
LOOP_GAIN = "loop_gain.txt"


def loop_probes(net):
    """Tian's probes between the amplifier's output, now loop_break, and the net it drove."""
    return [f"vprobe {net} loop_break dc 0 ac 1", f"iprobe 0 {net} dc 0 ac 0"]


def break_loop(netlist, instance, probes=loop_probes):
    lines = netlist.splitlines()
    for number, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].lower() == instance:
            net = fields[OTA_OUTPUT]
            fields[OTA_OUTPUT] = "loop_break"
            lines[number] = " ".join(fields)
            lines[number + 1:number + 1] = probes(net)
            return "\n".join(lines) + "\n"
    raise ValueError(f"instance {instance} not found")


def break_extracted(subcircuit, probes=loop_probes):
    """Moves the amplifier's side of OP1's output net onto the probe in a flat extraction.

    The amplifier's side is every transistor on the net and the nulling resistor, whose
    other end is the compensation node. The array's resistors and the wiring stay on u.
    """
    lines = subcircuit.splitlines()
    moved = 0
    for number, line in enumerate(lines):
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        model = next((index for index, field in enumerate(fields) if field.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        terminals = fields[1:model]
        amplifier = "fet_" in fields[model] or ("res_" in fields[model] and OP1_COMPENSATION in terminals)
        if amplifier and OP1_OUTPUT in terminals:
            fields[1:model] = ["loop_break" if net == OP1_OUTPUT else net for net in terminals]
            lines[number] = " ".join(fields)
            moved += 1
    if moved == 0:
        raise ValueError(f"no device of OP1's amplifier found on {OP1_OUTPUT}")
    end = max(number for number, line in enumerate(lines) if line.lower().startswith(".ends"))
    lines[end:end] = probes(OP1_OUTPUT)
    return "\n".join(lines) + "\n"


def subcircuit_of(netlist, name):
    """The text of one .subckt in a netlist, from its line to its .ends."""
    lines = netlist.splitlines()
    starts = [number for number, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise ValueError(f"expected one subcircuit {name} in the netlist, found {len(starts)}")
    for end in range(starts[0], len(lines)):
        if lines[end].lower().startswith(".ends"):
            return "\n".join(lines[starts[0]:end + 1]) + "\n"
    raise ValueError(f"subcircuit {name} has no .ends")


def broken_op1(netlist, probes=loop_probes):
    """OP1 with its amplifier's output broken, from the schematic or from the drawn cell."""
    op1 = subcircuit_of(netlist, "op1")
    instances = [line.split()[0].lower() for line in op1.splitlines() if line.strip()]
    if "xamp" in instances:
        return break_loop(op1, "xamp", probes)
    return break_extracted(op1, probes)


# Tian's method from two .ac runs: a is the load-side voltage of the voltage
# run and d the probe current of the current run, T = (d - a) / (1 + a - d).
def tian_control(node, vprobe, iprobe):
    return f"""
.control
ac dec 40 1 1g
alter {vprobe} acmag=0
alter {iprobe} acmag=1
ac dec 40 1 1g
let a = ac1.v({node})
let d = ac2.i({vprobe})
let t = (d - a)/(1 + a - d)
let tdb = db(t)
let tph = 180/pi*cph(t)
wrdata {LOOP_GAIN} tdb tph
quit
.endc
"""


def read_loop_gain(path):
    """Frequency, gain in dB and continuous phase in degrees from the wrdata file."""
    rows = [(frequency, gain, phase) for frequency, gain, _, phase in ngspice.read_columns(path, 4)]
    if len(rows) < 2:
        raise ngspice.SimulationError(f"{path.name} holds {len(rows)} points")
    return rows


def _between(rows, index, value, column):
    """Log-frequency interpolation of every column where column crosses value between index and index + 1."""
    low, high = rows[index], rows[index + 1]
    share = (value - low[column]) / (high[column] - low[column])
    frequency = low[0] * (high[0] / low[0]) ** share
    return frequency, low[1] + share * (high[1] - low[1]), low[2] + share * (high[2] - low[2])


def crossings(rows, value, column):
    """Every point where a column crosses value, in rising frequency."""
    found = []
    for index in range(len(rows) - 1):
        below = rows[index][column] - value
        above = rows[index + 1][column] - value
        if below == 0 or below * above < 0:
            found.append(_between(rows, index, value, column))
    return found


def at_frequency(rows, frequency):
    for index in range(len(rows) - 1):
        if rows[index][0] <= frequency <= rows[index + 1][0]:
            return _between(rows, index, frequency, 0)[1]
    raise RuntimeError(f"{frequency:g} Hz lies outside the sweep")


def referred(rows):
    """Rows with the phase of a loop that starts near 180 degrees, which feeds back positively, taken 360 degrees lower."""
    wrap = 360 if rows[0][2] > 90 else 0
    return [(frequency, gain, phase - wrap) for frequency, gain, phase in rows]


def loop_figures(rows):
    """DC gain, gain at 10 kHz, phase margin at the last 0 dB crossing and gain margin.

    The gain margin is the smallest of the margins at the -180 degree crossings that
    lie above the last 0 dB crossing. A missing crossing raises.
    """
    rows = referred(rows)

    unity = crossings(rows, 0, 1)
    if not unity:
        raise RuntimeError("the loop gain never crosses 0 dB")
    unity_frequency, _, unity_phase = unity[-1]

    phase_crossings = [row for row in crossings(rows, -180, 2) if row[0] > unity_frequency]
    if not phase_crossings:
        raise RuntimeError("the loop phase never crosses -180 degrees above the last 0 dB crossing")

    return {
        "dc_db": rows[0][1],
        "lg10k_db": at_frequency(rows, 10e3),
        "pm_deg": 180 + unity_phase,
        "gm_db": min(-gain for _, gain, _ in phase_crossings),
    }


def fixture(tissue):
    # tissue: "normal", "dry" (R1 = 20 kOhm) or "open" (electrodes lifted)
    lines = [
        "vdd vdd 0 {vdd}",
        "vmidsrc vmidg 0 0.9",
        "rmid vmidg vmid 100",
        "ibias vdd ibias 5u",
        "vexc vexc vmidg dc 0",
        "rgen vexc vin 50",
        "vhi hi 0 {vdd}",
        "rt5 hi t5 1k",
        "rt4 t4 0 1k",
        "rt3 t3 0 1k",
        "rt2 t2 0 1k",
        "rt1 t1 0 1k",
        "rt0 t0 0 1k",
        "xdut vdd 0 vin vmid ibias ela elb vout t0 t1 t2 t3 t4 t5 0 mamdera",
        "cela ela 0 10p",
        "celb elb 0 10p",
        "cout vout 0 5p",
    ]
    if tissue != "open":
        r1 = "20k" if tissue == "dry" else "2k"
        lines += [f"r1 ela mid {r1}", "re mid elb 8k", "cm mid elb 3500p"]
    return "\n".join(lines) + "\n"


def deck(amplifier, tissue, root):
    level, instance, node, vprobe, iprobe = TARGETS[amplifier]
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    macro = (root / "ip/mamdera.spice").read_text()

    # ngspice keeps the first copy of a subcircuit, so a broken op1 goes before the netlist's own
    broken = ""
    if level == "op1":
        broken = broken_op1(netlist.read_text())
    else:
        macro = break_loop(macro, instance)
    return (
        f"loop of {amplifier}, tissue {tissue}\n"
        f".include {os.environ['SIGNOFF_HEADER']}\n"
        + broken
        + f".include {netlist}\n"
        + macro
        + fixture(tissue)
        + tian_control(node, vprobe, iprobe)
        + ".end\n"
    )


def run(deck_text, folder, name):
    result = folder / LOOP_GAIN
    result.unlink(missing_ok=True)
    ngspice.prepare(folder)
    ngspice.simulate(folder, name, deck_text)
    return loop_figures(read_loop_gain(result))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("amplifiers", nargs="+", choices=sorted(TARGETS))
    parser.add_argument("--tissue", choices=("normal", "dry", "open"), default="normal")
    parser.add_argument("--prefix", action="store_true", help="name each figure after its amplifier")
    args = parser.parse_args()

    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    for amplifier in args.amplifiers:
        figures = run(deck(amplifier, args.tissue, root), folder, f"loop_{amplifier}")
        for figure, value in figures.items():
            name = f"{amplifier}_{figure}" if args.prefix else figure
            print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
