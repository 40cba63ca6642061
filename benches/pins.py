import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from corners import ROOT, DeckError as Failed, bench_deck, configuration, header, netlist

RESULT = ROOT / "doc" / "pins.txt"
COMMAND = "make pins"

# at most two simulations at once, one thread each
RUNS_AT_ONCE = 2

# the vmid range holds while the vout amplitude at 10 kHz stays within 0.1 % of that at 0.9 V
VMID_NOMINAL = 0.9
VMID_TOLERANCE = 1e-3

# excitation amplitudes of the swing search, stopped at the first that fails
AMPLITUDES_MV = (100, 150, 200, 250, 300)
THD_LIMIT_DBC = -60
FREQUENCY = 10e3
PERIODS = 4
POINTS = 4000
WINDOW_START = 120e-6
HARMONICS = range(2, 11)

# The operating point of the AC runs must land on the state that the ramped transient settles to.
# The start-up ties discharge along a logarithm, so at 1.2 ms the transient still draws up to
# about 1 % more than the operating point (ss_hot), and still falls towards it.
OP_TOLERANCE_V = 2e-3
OP_TOLERANCE_SUPPLY = 1e-2
OP_ABOVE_TRANSIENT = 1e-3

# the transient must move its supply current by less than this over its last 100 us
SETTLED_SUPPLY = 2e-3

TRANSIENT_OP = "Transient op started"
ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|undefined parameter|too (few|many) parameters|is not a valid", re.IGNORECASE | re.MULTILINE)


def simulate(deck, folder, name):
    """Runs a deck on one thread and returns its log, failing on any error or a transient operating point."""
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise Failed(f"ngspice exited with {result.returncode} on {folder / name}.sp")
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if errors:
        raise Failed(f"ngspice reported on {folder / name}.sp: {errors[0]}")
    if TRANSIENT_OP in log:
        raise Failed(f"the operating point of {folder / name}.sp did not converge and became a transient one")
    return log


def printed(log, names, run):
    """The named figures that a run printed as name = number, each required and finite."""
    figures = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                figures[match[1].lower()] = float(match[2])
            except ValueError:
                figures[match[1].lower()] = math.nan
    values = {}
    for name in names:
        if name not in figures:
            raise Failed(f"{run} printed no {name}")
        if not math.isfinite(figures[name]):
            raise Failed(f"{run} printed {name} as {figures[name]}")
        values[name] = figures[name]
    return values


def finite(value, what):
    if not math.isfinite(value):
        raise Failed(f"{what} is {value}")
    return value


# levels and currents after a supply ramp
DC_NAMES = ("ibias_v", "ibias_low_v", "ibias_high_v", "supply_ua", "supply_early_ua", "supply_4u5_ua", "supply_5u5_ua",
            "vmid_na", "vmid_lifted_na", "vin_na", "rin_kohm", "ela_v", "elb_v", "ela_lifted_v", "elb_lifted_v",
            "vout_v", "vout_lifted_v", "u_v", "x_v", "y_v")


def dc_run(cells, header_path, netlist_path, folder):
    run = f"pins_dc at {folder.name}"
    figures = printed(simulate(bench_deck("pins_dc", cells, header_path, netlist_path), folder, "pins_dc"), DC_NAMES, run)
    drift = abs(figures["supply_early_ua"] / figures["supply_ua"] - 1)
    if drift > SETTLED_SUPPLY:
        raise Failed(f"{run}: the supply current moves by {drift:.2%} over the last 100 us, so it has not settled")
    return figures


# input admittance and the vmid sweep, from operating points checked against the transient
def ac_run(cells, header_path, netlist_path, folder, dc):
    run = f"pins_ac at {folder.name}"
    log = simulate(bench_deck("pins_ac", cells, header_path, netlist_path), folder, "pins_ac")
    figures = printed(log, ("supply_ua", "vout_v", "u_v", "x_v", "y_v", "cin_pf", "gin_us"), run)
    for name in ("vout_v", "u_v", "x_v", "y_v"):
        if abs(figures[name] - dc[name]) > OP_TOLERANCE_V:
            raise Failed(f"{run}: the operating point puts {name[:-2]} at {figures[name]:.4f} V against {dc[name]:.4f} V in the transient")
    falling = dc["supply_early_ua"] >= dc["supply_ua"]
    below = figures["supply_ua"] <= dc["supply_ua"] * (1 + OP_ABOVE_TRANSIENT)
    if abs(figures["supply_ua"] / dc["supply_ua"] - 1) > OP_TOLERANCE_SUPPLY or not (falling and below):
        raise Failed(f"{run}: the operating point draws {figures['supply_ua']:.2f} uA against {dc['supply_ua']:.2f} uA "
                     f"in the transient, which moved from {dc['supply_early_ua']:.2f} uA 100 us before")

    sweep = []
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] == ["sweep"]:
            if len(fields) != 5:
                raise Failed(f"{run}: unparsed sweep line {line.strip()!r}")
            sweep.append(tuple(finite(float(field), f"{run} sweep value") for field in fields[1:]))
    levels = [round(level, 3) for level, _, _, _ in sweep]
    expected = [round(0.8 + 0.01 * step, 3) for step in range(21)]
    if levels != expected:
        raise Failed(f"{run}: the vmid sweep gave levels {levels}")
    nominal = dict((round(level, 3), amplitude) for level, amplitude, _, _ in sweep)[VMID_NOMINAL]
    inside = [abs(amplitude / nominal - 1) <= VMID_TOLERANCE for _, amplitude, _, _ in sweep]
    centre = levels.index(VMID_NOMINAL)
    low = high = centre
    while low > 0 and inside[low - 1]:
        low -= 1
    while high < len(levels) - 1 and inside[high + 1]:
        high += 1
    return figures, {
        "sweep": sweep, "nominal_mv": nominal, "low": levels[low], "high": levels[high],
        "low_open": low == 0, "high_open": high == len(levels) - 1,
    }


# trim pin thresholds
def trim_run(cells, header_path, netlist_path, folder, vdd):
    run = f"pins_trim at {folder.name}"
    log = simulate(bench_deck("pins_trim", cells, header_path, netlist_path), folder, "pins_trim")
    names = [f"{kind}_t{bit}" for bit in range(6) for kind in ("threshold", "current", "low", "high")]
    figures = printed(log, names, run)
    for bit in range(6):
        if figures[f"low_t{bit}"] < 0.9 * vdd or figures[f"high_t{bit}"] > 0.1 * vdd:
            raise Failed(f"{run}: the driver of t{bit} does not swing from vdd to vss over the sweep")
    return figures


def harmonics(path):
    """THD over the 2nd to 10th harmonics and the extremes of vout, x, y and u, over four periods from 120 us."""
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[1] != 6:
        raise Failed(f"{path} holds {data.shape[1]} columns, expected time and five voltages")
    start = int(numpy.searchsorted(data[:, 0], WINDOW_START - 1e-12))
    window = data[start:start + POINTS]
    if len(window) != POINTS or not numpy.all(numpy.isfinite(window)):
        raise Failed(f"{path} holds no {POINTS} finite points from {WINDOW_START * 1e6:g} us")
    step = numpy.diff(window[:, 0])
    if abs(step.mean() * POINTS - PERIODS / FREQUENCY) > 1e-9 or numpy.ptp(step) > 1e-12:
        raise Failed(f"{path} is not {PERIODS} periods on a uniform grid")
    deviation = window[:, 1] - window[:, 2]
    spectrum = numpy.abs(numpy.fft.rfft(deviation)) / POINTS * 2
    fundamental = spectrum[PERIODS]
    distortion = math.sqrt(sum(spectrum[PERIODS * k] ** 2 for k in HARMONICS))
    thd = 20 * math.log10(distortion / fundamental)
    nodes = {name: (window[:, column].min(), window[:, column].max()) for column, name in ((3, "x"), (4, "y"), (5, "u"))}
    return finite(thd, f"THD in {path}"), fundamental, deviation.min(), deviation.max(), nodes


# output swing, the largest amplitude whose THD holds
def swing_run(cells, header_path, netlist_path, folder):
    results = []
    for amplitude in AMPLITUDES_MV:
        name = f"pins_swing_{amplitude}"
        deck = bench_deck("pins_swing", cells, header_path, netlist_path, {"amplitude": f"{amplitude / 1000:g}"})
        (folder / "swing.txt").unlink(missing_ok=True)
        log = simulate(deck, folder, name)
        figures = printed(log, ("vout_min_v", "vout_max_v"), f"{name} at {folder.name}")
        path = folder / "swing.txt"
        if not path.is_file():
            raise Failed(f"{name} at {folder.name} wrote no swing.txt")
        path.rename(folder / f"{name}.txt")
        thd, fundamental, low, high, nodes = harmonics(folder / f"{name}.txt")
        results.append({"amplitude_mv": amplitude, "thd_dbc": thd, "fundamental_mv": fundamental * 1e3,
                        "low_mv": low * 1e3, "high_mv": high * 1e3, "nodes": nodes, **figures})
        if thd > THD_LIMIT_DBC:
            break
    return results


def measure(config, corner, cells_of, extracted, out):
    folder = out / corner["name"]
    folder.mkdir(parents=True, exist_ok=True)
    header_path = header(config, corner, folder)
    netlist_path, cells = netlist(config, extracted, folder)
    dc = dc_run(cells, header_path, netlist_path, folder)
    ac, vmid = ac_run(cells, header_path, netlist_path, folder, dc)
    trim = trim_run(cells, header_path, netlist_path, folder, corner["vdd"])
    swing = swing_run(cells, header_path, netlist_path, folder)
    print(f"pins: {corner['name']} done", flush=True)
    return {"dc": dc, "ac": ac, "vmid": vmid, "trim": trim, "swing": swing}


def describe(corner):
    passives = f", resistors and capacitors {corner['res']}" if "res" in corner else ""
    return f"{corner['name']} ({corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C{passives})"


def report(corners, results):
    lines = [
        f"Generated by benches/pins.py ({COMMAND}); do not edit by hand.",
        "Every figure comes from ngspice runs of the decks benches/pins_dc.sp, pins_ac.sp, pins_trim.sp and",
        "pins_swing.sp with OP1 extracted from its layout and the other blocks from ip/, no mismatch.",
        "The fixture is that of the noise bench: vmid 0.9 V through 100 Ohm, ibias 5 uA, vin from a 50 Ohm",
        "source, code 32, 10 pF on each electrode, 5 pF on vout, and the tissue 2 kOhm + (8 kOhm || 3500 pF).",
        "DC figures are averages over 20 us of a transient that starts with a supply ramp (pins_dc). AC figures",
        "come from operating points that match the transient's within 2 mV at u, x, y and vout (pins_ac).",
        "Currents are positive into the pin. The supply currents at ibias 4.5 and 5.5 uA come from two more",
        "macros in the same run, and ibias is fed from a source of its own, so no supply current counts it.",
        "The start-up ties discharge along a logarithm, so every transient supply current at 1.2 ms still lies",
        "above the DC operating point's, by as much as the two 5 uA lines of a corner differ.",
        "Each trim pin is ramped from 0 V to vdd over 15 us in turn, and its threshold is the pin level where",
        "the array's driver inverter output crosses vdd/2 (pins_trim). The swing search runs 520 us transients",
        "at 10 kHz and takes a fixed 4000-point FFT of vout - vmid over four periods from 120 us (pins_swing).",
    ]
    for corner in corners:
        result = results[corner["name"]]
        dc, ac, vmid, trim, swing = (result[key] for key in ("dc", "ac", "vmid", "trim", "swing"))
        name = corner["name"]
        lines += ["", f"[{describe(corner)}]", ""]

        lines += [
            f"ibias  {name}  pin voltage while it sinks 5 uA  {dc['ibias_v']:.4f} V  (4.5 uA {dc['ibias_low_v']:.4f} V, 5.5 uA {dc['ibias_high_v']:.4f} V)  pins_dc",
            f"vdd    {name}  supply current at ibias 5 uA, 1.2 ms after the ramp  {dc['supply_ua']:.2f} uA  pins_dc",
            f"vdd    {name}  supply current at ibias 5 uA at the DC operating point, which the transient still approaches  {ac['supply_ua']:.2f} uA  pins_ac",
            f"vdd    {name}  supply current at ibias 4.5 uA  {dc['supply_4u5_ua']:.2f} uA  pins_dc",
            f"vdd    {name}  supply current at ibias 5.5 uA  {dc['supply_5u5_ua']:.2f} uA  pins_dc",
        ]

        bounds = []
        if vmid["low_open"]:
            bounds.append("the low end is the sweep's own limit")
        if vmid["high_open"]:
            bounds.append("the high end is the sweep's own limit")
        note = f" ({', '.join(bounds)})" if bounds else ""
        worst = max(abs(amplitude / vmid["nominal_mv"] - 1) for level, amplitude, _, _ in vmid["sweep"]
                    if vmid["low"] <= level + 1e-9 and level - 1e-9 <= vmid["high"])
        lines += [
            f"vmid   {name}  DC current on skin  {dc['vmid_na']:+.3f} nA  pins_dc",
            f"vmid   {name}  DC current with the electrodes lifted  {dc['vmid_lifted_na']:+.3f} nA  pins_dc",
            f"vmid   {name}  range with the vout amplitude at 10 kHz within 0.1 % of that at 0.9 V  {vmid['low']:.2f} to {vmid['high']:.2f} V{note}, worst {worst * 100:.3f} % inside  pins_ac",
            f"vmid   {name}  vout amplitude at 10 kHz, 0.9 V, 100 mV peak excitation  {vmid['nominal_mv']:.2f} mV peak  pins_ac",
            f"vmid   {name}  sweep, level V: vout amplitude mV peak, change %, vout offset from vmid mV, supply uA",
        ]
        for level, amplitude, supply, offset in vmid["sweep"]:
            lines.append(f"         {level:.2f}: {amplitude:.3f}, {(amplitude / vmid['nominal_mv'] - 1) * 100:+.3f}, {offset:+.2f}, {supply:.2f}")

        lines += [
            f"vin    {name}  DC level {dc['vin_na']:+.2f} nA at vmid  pins_dc",
            f"vin    {name}  DC input resistance, 10 mV step  {dc['rin_kohm']:.2f} kOhm  pins_dc",
            f"vin    {name}  input capacitance at 10 kHz  {ac['cin_pf']:.3f} pF, conductance {ac['gin_us']:.3f} uS  pins_ac",
        ]

        lines += [
            f"ela    {name}  DC level on skin  {dc['ela_v']:.4f} V, lifted {dc['ela_lifted_v']:.4f} V  pins_dc",
            f"elb    {name}  DC level on skin  {dc['elb_v']:.4f} V, lifted {dc['elb_lifted_v']:.4f} V  pins_dc",
            f"vout   {name}  DC level on skin  {dc['vout_v']:.4f} V, electrodes lifted {dc['vout_lifted_v']:.4f} V  pins_dc",
        ]

        passing = [step for step in swing if step["thd_dbc"] <= THD_LIMIT_DBC]
        for step in swing:
            verdict = "holds" if step["thd_dbc"] <= THD_LIMIT_DBC else "fails"
            lines.append(
                f"vout   {name}  excitation {step['amplitude_mv']} mV peak: THD {step['thd_dbc']:.1f} dBc ({verdict}), "
                f"vout {step['vout_min_v']:.4f} to {step['vout_max_v']:.4f} V, fundamental {step['fundamental_mv']:.1f} mV peak  pins_swing")
        if not passing:
            raise Failed(f"at {name} even {AMPLITUDES_MV[0]} mV peak fails THD, so the swing search found nothing")
        best = passing[-1]
        last_note = "" if len(passing) < len(swing) else f", the search's last step"
        lines.append(
            f"vout   {name}  largest excitation with THD at most {THD_LIMIT_DBC} dBc  {best['amplitude_mv']} mV peak{last_note}, "
            f"vout swings {best['vout_min_v']:.3f} to {best['vout_max_v']:.3f} V ({best['low_mv']:+.0f} to {best['high_mv']:+.0f} mV from vmid)  pins_swing")

        for bit in range(6):
            lines.append(
                f"t{bit}     {name}  threshold {trim[f'threshold_t{bit}']:.3f} V rising, DC input current at 0 V and at vdd, the larger, "
                f"{trim[f'current_t{bit}']:.3g} pA  pins_trim")
    RESULT.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted", type=Path, help="folder of the drawn cells' extracted netlists, and of the runs")
    parser.add_argument("--corner", action="append", help="run only these corners, while working; writes no report")
    args = parser.parse_args()

    config, corners = configuration()
    if args.corner:
        corners = [corner for corner in corners if corner["name"] in args.corner]
        if len(corners) != len(args.corner):
            raise Failed(f"unknown corner among {args.corner}")
    out = args.extracted.resolve()
    with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        futures = {corner["name"]: pool.submit(measure, config, corner, None, out, out) for corner in corners}
        results = {name: future.result() for name, future in futures.items()}
    if args.corner:
        for name, result in results.items():
            print(name, result)
        return
    report(corners, results)


if __name__ == "__main__":
    try:
        main()
    except (Failed, ValueError, KeyError, OSError) as error:
        print(f"pins failed: {error}", file=sys.stderr)
        sys.exit(1)
