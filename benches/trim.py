import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import ngspice
from mamdera.tester import MID_CODE, TESTER_OHMS, read_phasor, trim_code

PHASOR_FILES = ("h_low.txt", "h_high.txt")

# This bench overrides the corner's temperature and supply: the header's .temp and vdd are
# ignored. It trims at the production test conditions below (option temp, and the fixture's
# supply and trim pins at TEST_VDD), then checks OP1's gain at each supply and temperature of
# CHECK_POINTS, setting the supply and the trim pins from the same vdd. Only the corner's
# process, resistor and capacitor models and its mismatch draw are taken from the header.
TEST_TEMP = 27
TEST_VDD = 1.8

CHECK_POINTS = [(1.62, 0), (1.62, 70), (1.98, 0), (1.98, 70)]

LEVELS_PREFIX = "levels_"

# The trim switches' p-well, tied to vmid through 100 kOhm. The kit's pw2dn well diode has a
# series resistance of 0.9 nOhm per um2, so its 360 um2 stamps about 4e11 S, and the 1e-5 S
# of the tie falls below the rounding of that conductance: ngspice leaves the well wherever
# the rounding puts it (often near 0.1 V), which adds body effect to every switch. Printed so
# that a reader sees how far the simulated well is from vmid.
PWELL = "xdut.pw"

FIXTURE = """\
Vsupply vdd 0 {vdd}
Vground vss 0 0
Vreference reference 0 0.9
Rreference reference vmid 100
Ibias vdd ibias 5u
Vexcitation excitation 0 dc 0.9 ac 1
Rexcitation excitation vin 50
Rtester ela elb {tester_ohms}
Cela ela 0 10p
Celb elb 0 10p
Cload vout 0 5p
{trim_sources}
Xdut vdd vss vin vmid ibias ela elb vout t0 t1 t2 t3 t4 t5 vss mamdera
"""

RESPONSE = "let h = (v(vout) - v(vmid)) / (v(vin) - v(vmid))"
OP1_GAIN = "let {name} = mag(v(xdut.u) - v(vmid)) / mag(v(vin) - v(vmid))"


def fail(message):
    print(f"trim: {message}", file=sys.stderr)
    sys.exit(1)


def bit(code, index):
    return (code >> index) & 1


def check_point_name(vdd, temp):
    return f"gain_{round(vdd * 100)}_{temp}"


def trim_sources(code, vdd):
    lines = []
    for index in range(6):
        lines.append(f"Vtrim{index} trim_source{index} 0 {vdd * bit(code, index)}")
        lines.append(f"Rtrim{index} trim_source{index} t{index} 1k")
    return "\n".join(lines)


def move_to(vdd, temp, name):
    """Lines that move supply and temperature away from the test conditions with the code kept.

    The trim pins are driven from the supply, so every pin level is set again from the same
    vdd as the supply, and the levels as ngspice holds them are echoed for check_levels.
    """
    lines = [f"option temp={temp}", f"alter vsupply dc={vdd}"]
    for index in range(6):
        weight = 2**index
        lines.append(f"let level = {vdd} * (floor($code / {weight}) - 2 * floor($code / {2 * weight}))")
        lines.append(f"alter vtrim{index} dc=$&level")
    lines.append("let supply = @vsupply[dc]")
    lines += [f"let pin{index} = @vtrim{index}[dc]" for index in range(6)]
    lines.append(f"echo {LEVELS_PREFIX}{name} = $&supply " + " ".join(f"$&pin{index}" for index in range(6)))
    return lines


def check_point(vdd, temp):
    """Lines that move to a point of supply and temperature and measure OP1 there."""
    name = check_point_name(vdd, temp)
    return move_to(vdd, temp, name) + ["ac lin 1 10k 10k", OP1_GAIN.format(name=name), f"print {name}"]


def check_levels(log, code, points=CHECK_POINTS):
    """Fails unless each point ran at its supply with the code's pins at that supply."""
    for vdd, temp in points:
        name = check_point_name(vdd, temp)
        rows = re.findall(rf"^{LEVELS_PREFIX}{name} = (.*)$", log, re.MULTILINE)
        if len(rows) != 1:
            fail(f"expected one '{LEVELS_PREFIX}{name}' line in the ngspice log, found {len(rows)}")
        try:
            supply, *pins = (float(value) for value in rows[0].split())
        except ValueError:
            fail(f"unparsed levels for {name}: {rows[0]}")
        expected = [vdd * bit(code, index) for index in range(6)]
        if len(pins) != 6 or abs(supply - vdd) > 1e-9 or any(abs(p - e) > 1e-9 for p, e in zip(pins, expected)):
            fail(f"at {name} the supply and trim pins are {supply} and {pins} V, expected {vdd} and {expected} V")


def control(script):
    lines = [
        ".control",
        "set numdgt=12",
        f"option temp={TEST_TEMP}",
        "",
        "* the switch p-well should sit at vmid through its tie; see PWELL",
        "op",
        f"let pwell_offset_mv = 1000 * (v({PWELL}) - v(vmid))",
        "print pwell_offset_mv",
        "",
        "* tester step at the mid code",
        "ac lin 1 10k 10k",
        RESPONSE,
        f"wrdata {PHASOR_FILES[0]} h",
        OP1_GAIN.format(name="gain_pretrim"),
        "print gain_pretrim",
        f"alter rtester {TESTER_OHMS[1]:g}",
        "ac lin 1 10k 10k",
        RESPONSE,
        f"wrdata {PHASOR_FILES[1]} h",
        f"alter rtester {TESTER_OHMS[0]:g}",
        "",
        "* code from the tester procedure",
        f"set code = `{sys.executable} {script} --code`",
        "echo applied_code = $code",
    ]

    # the same circuit keeps its mismatch draw, so the code is applied by the pin sources
    for vdd, temp in CHECK_POINTS:
        lines += [""] + check_point(vdd, temp)

    lines.append(".endc")
    return "\n".join(lines)


def solve(folder):
    # the code is clamped here, so the trim_range row still judges the ideal code beyond the range
    h_low, h_high = (read_phasor(folder / name) for name in PHASOR_FILES)
    return trim_code(h_low, h_high, *TESTER_OHMS)


def print_code():
    # called from inside the ngspice session, which reads the code from stdout
    try:
        print(solve(Path.cwd()).code)
    except ValueError as error:
        fail(error)


def printed(log, name):
    values = re.findall(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)
    if len(values) != 1:
        fail(f"expected one '{name} = ' line in the ngspice log, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        fail(f"unparsed value for {name}: {values[0]}")
    if not math.isfinite(value):
        fail(f"{name} is {value}")
    return value


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError as missing:
        fail(f"{missing} is not set")
    root = Path.cwd()
    levels = [root / "ip" / "op1.spice", root / "ip" / "mamdera.spice"]
    for path in [header, netlist] + levels:
        if not path.is_file():
            fail(f"{path} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    for name in PHASOR_FILES:
        (folder / name).unlink(missing_ok=True)

    # any relative .include names a file from the project's root
    ngspice.prepare(folder, root)

    # the leaf cells come from signoff's netlist, extracted once drawn, and ngspice keeps
    # the first copy of a subcircuit, so a level that includes a leaf again cannot displace it
    deck = "\n".join([
        "mamdera gain trim",
        f".include {header}",
        f".include {netlist}",
        *(f".include {level}" for level in levels),
        "",
        FIXTURE.format(vdd=TEST_VDD, tester_ohms=f"{TESTER_OHMS[0]:g}",
                       trim_sources=trim_sources(MID_CODE, TEST_VDD)),
        control(Path(__file__).resolve()),
        ".end",
        "",
    ])

    log_path = folder / "trim.log"
    try:
        log = ngspice.run(folder, "trim", deck)
    except ngspice.SimulationError as error:
        fail(error)

    # a refused reference also leaves errors in the log, so its reason is given first
    try:
        trim = solve(folder)
    except ValueError as error:
        fail(f"{error}, see {log_path}")

    try:
        ngspice.check(log, "trim")
    except ngspice.SimulationError as error:
        fail(f"{error}, see {log_path}")

    # every analysis must have run at the temperature asked for
    temps = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)]
    expected = [TEST_TEMP] * 3 + [temp for _, temp in CHECK_POINTS]
    if temps != expected:
        fail(f"analyses ran at {temps} C, expected {expected}")

    applied = printed(log, "applied_code")
    if applied != trim.code:
        fail(f"ngspice applied code {applied}, the procedure gives {trim.code}")

    check_levels(log, trim.code)

    pwell_offset = printed(log, "pwell_offset_mv")
    pretrim = printed(log, "gain_pretrim")
    trimmed = [printed(log, check_point_name(vdd, temp)) for vdd, temp in CHECK_POINTS]

    print(f"error_pct = {max(100 * abs(gain - 1) for gain in trimmed):.6g}")
    print(f"pretrim_error_pct = {100 * abs(pretrim - 1):.6g}")
    print(f"ideal_code = {trim.ideal_code:.4f}")
    print(f"code = {trim.code}")
    print(f"pwell_offset_mv = {pwell_offset:.4g}")


if __name__ == "__main__":
    if sys.argv[1:] == ["--code"]:
        print_code()
    else:
        main()
