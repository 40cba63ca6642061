import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import ngspice
import trim
from mamdera.extract import (STATED_GAIN_MEASURED_R1, STATED_GAIN_RECORDED_R1, TissueError, extract, merged,
                             phase_error_gain)
from mamdera.tester import MID_CODE, TEST_FREQUENCY, TESTER_OHMS, read_phasors

FREQUENCIES = (1e3, 10e3)

# the tissue sweep, every combination
SERIES_OHMS = (500, 1e3, 2e3, 5e3, 10e3)
PARALLEL_OHMS = (2e3, 5e3, 8e3, 20e3, 50e3)
CAPACITANCES_F = (0.1e-9, 0.2e-9, 0.5e-9, 1e-9, 1.5e-9, 2.5e-9, 3.5e-9, 5e-9, 10e-9)

# the specification's tissue, worked through in the datasheet
EXAMPLE = (2e3, 8e3, 2.5e-9)

MAP_FILE = "extraction_map.txt"
NODES_FILE = "nodes.ic"

# The tissue's network stands beside the tester resistor, and whichever is not in use is lifted
# to this resistance, which leaves 1e-15 S across the electrodes.
LIFTED_OHMS = 1e15

TISSUE = """\
Rseries ela middle {lifted}
Rparallel middle elb 8k
Cmembrane middle elb 1n
"""


def fail(message):
    print(f"extract: {message}", file=sys.stderr)
    sys.exit(1)


def tissues():
    return [(series, parallel, capacitance) for series in SERIES_OHMS for parallel in PARALLEL_OHMS
            for capacitance in CAPACITANCES_F]


def in_range(row, bound=STATED_GAIN_RECORDED_R1):
    return abs(phase_error_gain(row["series"], row["parallel"], row["capacitance"])) <= bound


def tester_file(name, frequency):
    """The tester procedure's name at the test frequency, with the frequency added at others."""
    return f"{name}.txt" if frequency == TEST_FREQUENCY else f"{name}_{frequency / 1e3:g}k.txt"


def tester_files(tester_ohms, name):
    lines = [f"alter rtester {tester_ohms:g}"]
    for frequency in FREQUENCIES:
        lines += [f"ac lin 1 {frequency:g} {frequency:g}", trim.RESPONSE, f"wrdata {tester_file(name, frequency)} h"]
    return lines


def tester_control(script, vdd, temp):
    lines = [".control", f"option temp={trim.TEST_TEMP}", "", "* tester points at code 32, both frequencies"]
    lines += tester_files(TESTER_OHMS[0], "h_low") + tester_files(TESTER_OHMS[1], "h_high")
    lines += [f"alter rtester {LIFTED_OHMS:g}", "", "* code from the tester procedure", f"set code = `{sys.executable} {script} --code`",
              "echo applied_code = $code", "", "* the operating point at the corner with the code kept"]
    lines += trim.move_to(vdd, temp, trim.check_point_name(vdd, temp))
    lines += ["op", f"wrnodev {NODES_FILE}", ".endc"]
    return "\n".join(lines)


def sweep_control(sweep):
    # KLU gave the same phasors as Sparse to the last printed digit on three tissues at tt, in
    # half the time
    lines = [".control", "option klu"]
    for index, (series, parallel, capacitance) in enumerate(sweep):
        lines += [f"alter rseries {series:g}", f"alter rparallel {parallel:g}", f"alter cmembrane {capacitance:g}",
                  f"ac dec 1 {FREQUENCIES[0]:g} {FREQUENCIES[1]:g}", trim.RESPONSE, f"wrdata tissue_{index}.txt h", "destroy all"]
    lines.append(".endc")
    return "\n".join(lines)


def nodesets(folder):
    """The tester run's operating point at the corner as .nodeset lines. Every tissue's operating
    point is the same, since no DC flows through the tissue, and from this start each one
    converges in a few Newton steps instead of a gmin stepping of several seconds."""
    path = folder / NODES_FILE
    if not path.is_file():
        fail(f"{NODES_FILE} was not written")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith(".ic "):
            lines.append(".nodeset " + line[len(".ic "):])
        elif line.strip() and not line.startswith("*"):
            fail(f"unparsed line in {NODES_FILE}: {line!r}")
    if not lines:
        fail(f"{NODES_FILE} holds no node")
    return "\n".join(lines)


def check_temperatures(log, expected):
    temps = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)]
    if len(temps) != len(expected) or any(abs(got - want) > 1e-9 for got, want in zip(temps, expected)):
        fail(f"analyses ran at {temps} C, expected {expected}")


def error_pct(value, true):
    return 100 * (value / true - 1)


def evaluate(folder, sweep, code, temp):
    low, high = (merged([folder / tester_file(name, frequency) for frequency in FREQUENCIES], name)
                 for name in ("h_low", "h_high"))

    rows = []
    for index, (series, parallel, capacitance) in enumerate(sweep):
        measured = read_phasors(folder / f"tissue_{index}.txt")
        if len(measured) != len(FREQUENCIES):
            fail(f"tissue_{index}.txt holds {len(measured)} frequencies, expected {len(FREQUENCIES)}")
        at_test = {frequency: h for frequency, h in measured.items() if frequency == max(measured)}
        row = {"series": series, "parallel": parallel, "capacitance": capacitance}

        # a tissue that the procedure refuses keeps nan in its errors
        try:
            one = extract(at_test, low, high, code, temp, series)
            row.update(cm_one=error_pct(one.capacitance_f, capacitance), re_one=error_pct(one.parallel_ohm, parallel),
                       scales=one.scales, impedance=one.impedances[max(measured)], h=at_test[max(measured)])
        except TissueError:
            row.update(cm_one=math.nan, re_one=math.nan)
        try:
            two = extract(measured, low, high, code, temp)
            row.update(cm_two=error_pct(two.capacitance_f, capacitance), re_two=error_pct(two.parallel_ohm, parallel),
                       r1_two=error_pct(two.series_ohm, series))
        except TissueError:
            row.update(cm_two=math.nan, re_two=math.nan, r1_two=math.nan)
        rows.append(row)
    return rows


def worst(rows, name):
    """The largest error magnitude over the tissues that the procedure did not refuse."""
    values = [abs(row[name]) for row in rows if not math.isnan(row[name])]
    if not values:
        fail(f"no tissue gives {name}")
    return max(values)


def refused(rows, name):
    return sum(1 for row in rows if math.isnan(row[name]))


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        fail(f"{missing} is not set")
    root = Path.cwd()
    folder.mkdir(parents=True, exist_ok=True)
    for stale in [*folder.glob("*.txt"), folder / NODES_FILE]:
        stale.unlink(missing_ok=True)
    ngspice.prepare(folder, root)

    # The tester run leaves the header's temperature and supply for the tester's conditions,
    # trims there, and returns to the corner's own, which it takes from SIGNOFF_VDD and
    # SIGNOFF_TEMP. The sweep runs at the header's own, with the code on the trim pins.
    levels = [f".include {header}", f".include {netlist}", f".include {root / 'ip' / 'op1.spice'}",
              f".include {root / 'ip' / 'mamdera.spice'}", ""]
    tissue = TISSUE.format(lifted=f"{LIFTED_OHMS:g}")

    def simulate(name, title, fixture, *parts):
        try:
            return ngspice.simulate(folder, name, "\n".join([title, *levels, fixture, tissue, *parts, ".end", ""]))
        except ngspice.SimulationError as error:
            fail(error)

    log = simulate("tester", "mamdera tissue extraction, tester points",
                   trim.FIXTURE.format(vdd=trim.TEST_VDD, tester_ohms=f"{TESTER_OHMS[0]:g}",
                                       trim_sources=trim.trim_sources(MID_CODE, trim.TEST_VDD)),
                   tester_control(Path(trim.__file__).resolve(), vdd, temp))
    code = trim.printed(log, "applied_code")
    if code != int(code):
        fail(f"applied code {code} is not a whole number")
    code = int(code)
    trim.check_levels(log, code, [(vdd, temp)])
    check_temperatures(log, [trim.TEST_TEMP] * 2 * len(TESTER_OHMS) + [temp])

    sweep = tissues()
    log = simulate("sweep", "mamdera tissue extraction, tissue sweep",
                   trim.FIXTURE.format(vdd=vdd, tester_ohms=f"{LIFTED_OHMS:g}", trim_sources=trim.trim_sources(code, vdd)),
                   nodesets(folder), sweep_control(sweep))
    check_temperatures(log, [temp] * len(sweep))

    try:
        rows = evaluate(folder, sweep, code, temp)
    except ValueError as error:
        fail(error)

    columns = ("series", "parallel", "capacitance", "cm_one", "re_one", "cm_two", "re_two", "r1_two")
    (folder / MAP_FILE).write_text("# R1 RE CM, then the errors in % of CM and RE with R1 recorded, and of CM, RE and "
                                   "R1 with R1 measured\n"
                                   + "".join(" ".join(f"{row[name]:.6g}" for name in columns) + "\n" for row in rows))

    report(rows, code)


def report(rows, code):
    # each row judges CM inside its stated range, so a tissue refused there voids it
    inside = [row for row in rows if in_range(row)]
    inside_two = [row for row in rows if in_range(row, STATED_GAIN_MEASURED_R1)]
    for name, tissues in (("cm_one", inside), ("cm_two", inside_two)):
        if refused(tissues, name):
            fail(f"the procedure refused {refused(tissues, name)} tissues inside the stated range ({name})")

    print(f"code = {code}")
    print(f"stated_gain = {STATED_GAIN_RECORDED_R1:g}")
    print(f"stated_tissues = {len(inside)}")
    print(f"cm_error_pct = {worst(inside, 'cm_one'):.4g}")
    print(f"re_error_pct = {worst(inside, 're_one'):.4g}")
    print(f"stated_gain_two = {STATED_GAIN_MEASURED_R1:g}")
    print(f"stated_tissues_two = {len(inside_two)}")
    print(f"cm_error_two_pct = {worst(inside_two, 'cm_two'):.4g}")
    print(f"re_error_two_pct = {worst(inside_two, 're_two'):.4g}")
    print(f"r1_error_two_pct = {worst(inside_two, 'r1_two'):.4g}")
    print(f"sweep_tissues = {len(rows)}")
    print(f"cm_error_sweep_pct = {worst(rows, 'cm_one'):.4g}")
    print(f"cm_error_two_sweep_pct = {worst(rows, 'cm_two'):.4g}")
    print(f"sweep_refused = {refused(rows, 'cm_one')}")
    print(f"sweep_refused_two = {refused(rows, 'cm_two')}")

    example = next(row for row in rows if (row["series"], row["parallel"], row["capacitance"]) == EXAMPLE)
    resistor_scale, capacitor_scale = example["scales"]
    print(f"resistor_scale = {resistor_scale:.6g}")
    print(f"capacitor_scale = {capacitor_scale:.6g}")
    print(f"example_h_real = {example['h'].real:.6g}")
    print(f"example_h_imag = {example['h'].imag:.6g}")
    print(f"example_zt_real_ohm = {example['impedance'].real:.6g}")
    print(f"example_zt_imag_ohm = {example['impedance'].imag:.6g}")
    print(f"example_cm_error_pct = {example['cm_one']:.4g}")
    print(f"example_re_error_pct = {example['re_one']:.4g}")


if __name__ == "__main__":
    main()
