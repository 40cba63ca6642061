import argparse
import math
import random
import statistics
import sys
from pathlib import Path

from mamdera.fit import FitError, straight_line
from mamdera.model import (DRIFT_FIELDS, FREQUENCY_HZ, Macro, ParameterError, Tissue, phase_degrees,
                           read_parameters)
from mamdera.tester import TESTER_OHMS, trim_code, within_trim_range

CM_LOW_PF = 500
CM_HIGH_PF = 5000
CM_STEP_PF = 100
GAIN_LIMIT_PCT = 0.2

# parameters that mismatch moves, each drawn from the spread of the block runs
DRAWN = ("op1_ratio", "op1_step_pct", "summer_mismatch_pct") + DRIFT_FIELDS


def read_points(path):
    """Transistor points of the model bench: capacitance (pF), real and imaginary vout (V)."""
    points = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            capacitance, real, imaginary = (float(field) for field in fields)
        except ValueError:
            raise ParameterError(f"{path}:{number}: expected capacitance, real and imaginary, read {line!r}") from None
        points.append((capacitance, complex(real, imaginary)))
    if not points:
        raise ParameterError(f"{path}: no points")
    return points


def output_fit(macro, points=()):
    """vout against CM from the model, its best straight line and its worst residual."""
    capacitances = list(range(CM_LOW_PF, CM_HIGH_PF + 1, CM_STEP_PF))
    outputs = [macro.output(FREQUENCY_HZ, Tissue(capacitance * 1e-12)) for capacitance in capacitances]
    amplitudes = [1e3 * abs(output) for output in outputs]
    # vout is the inverse of the tissue current, so its phase is read against -vout
    phases = [phase_degrees(-output) for output in outputs]
    slope, offset, residual, worst_at = straight_line(capacitances, amplitudes)
    phase_slope, phase_offset, phase_residual, phase_worst_at = straight_line(capacitances, phases)
    compared = [(capacitance, 1e3 * abs(point), 1e3 * abs(macro.output(FREQUENCY_HZ, Tissue(capacitance * 1e-12))))
                for capacitance, point in points]
    return {
        "capacitances": capacitances,
        "amplitudes_mv": amplitudes,
        "phases_deg": phases,
        "slope_uv_per_pf": 1e3 * slope,
        "offset_mv": offset,
        "worst_residual_uv": 1e3 * residual,
        "worst_residual_at_pf": worst_at,
        "worst_residual_pct_of_span": 100 * abs(residual) / (max(amplitudes) - min(amplitudes)),
        "phase_slope_mdeg_per_pf": 1e3 * phase_slope,
        "phase_offset_deg": phase_offset,
        "worst_phase_residual_deg": phase_residual,
        "worst_phase_residual_at_pf": phase_worst_at,
        "transistor_points": compared,
    }


def spread(samples):
    """Mean and standard deviation of each drawn quantity over the mismatch samples."""
    if len(samples) < 3:
        raise ParameterError(f"{len(samples)} mismatch samples, three or more are needed for a spread")
    return {name: (statistics.fmean(values[name] for values in samples),
                   statistics.stdev(values[name] for values in samples)) for name in DRAWN}


def worst_error(gains):
    """Largest gain error over the check points, in percent."""
    return max(100 * abs(gain - 1) for gain in gains)


def trimmed(macro, drifts):
    """Code from the tester procedure on the model, OP1's gain error after trim and before it.

    Returns (code, ideal code, trimmed error, pre-trim error), with the code None when the
    ideal code falls outside the trim range.
    """
    phasors = []
    for ohms in TESTER_OHMS:
        nodes = macro.solve(FREQUENCY_HZ, Tissue(0.0, series_ohm=ohms, parallel_ohm=0.0), {"excitation": 1.0})
        phasors.append(nodes[7] / nodes[0])
    trim = trim_code(*phasors, *TESTER_OHMS)
    pretrim = abs(abs(macro.op1.gain(FREQUENCY_HZ)) - 1) * 100
    if not within_trim_range(trim.ideal_code):
        return None, trim.ideal_code, math.inf, pretrim
    gain = abs(macro.op1.gain(FREQUENCY_HZ, trim.code))
    return trim.code, trim.ideal_code, worst_error([gain * (1 + drift / 100) for drift in drifts]), pretrim


def trim_yield(nominal, spreads, draws, seed):
    """The tester procedure on model draws: each drawn quantity keeps the nominal run's value
    plus a normal deviation with the spread of the sample runs."""
    generator = random.Random(seed)
    results = []
    for _ in range(draws):
        values = dict(nominal)
        for name in DRAWN:
            deviation = generator.gauss(0.0, spreads[name][1])
            if name == "summer_mismatch_pct":
                values["r4b_ohm"] = nominal["r4b_ohm"] * (1 + deviation / 100)
            else:
                values[name] = nominal[name] + deviation
        macro = Macro.from_parameters(values)
        results.append(trimmed(macro, [values[name] for name in DRIFT_FIELDS]))
    return results


def summary(results):
    errors = [error for _, _, error, _ in results]
    ideal = [ideal_code for _, ideal_code, _, _ in results]
    pretrim = [value for _, _, _, value in results]
    passing = sum(error <= GAIN_LIMIT_PCT for error in errors)
    outside = sum(code is None for code, _, _, _ in results)
    finite = sorted(error for error in errors if math.isfinite(error))
    mean_code, sigma_code = statistics.fmean(ideal), statistics.stdev(ideal)
    return {
        "draws": len(results),
        "yield_pct": 100 * passing / len(results),
        "trim_range_failures": outside,
        "worst_error_pct": max(errors),
        "median_error_pct": finite[len(finite) // 2] if finite else math.inf,
        "pretrim_mean_pct": statistics.fmean(pretrim),
        "pretrim_worst_pct": max(pretrim),
        "ideal_code_mean": mean_code,
        "ideal_code_sigma": sigma_code,
        "code_3sigma_low": mean_code - 3 * sigma_code,
        "code_3sigma_high": mean_code + 3 * sigma_code,
    }


def print_figures(figures, out=sys.stdout):
    for name, value in figures.items():
        if isinstance(value, (int, float)):
            print(f"{name} = {value:.6g}", file=out)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m mamdera.records")
    commands = parser.add_subparsers(dest="command", required=True)
    fit_command = commands.add_parser("fit", help="vout against CM from the model, with the transistor points")
    fit_command.add_argument("parameters")
    fit_command.add_argument("points")
    fit_command.add_argument("--tables", help="folder for the model's curve, its line and the transistor points")
    yield_command = commands.add_parser("yield", help="the tester procedure on model draws")
    yield_command.add_argument("parameters")
    yield_command.add_argument("samples", nargs="+", help="block_spread.txt of each mismatch sample")
    yield_command.add_argument("--draws", type=int, default=10000)
    yield_command.add_argument("--seed", type=int, default=1)
    yield_command.add_argument("--table", help="write each draw's code and errors here")
    args = parser.parse_args(arguments)

    nominal = read_parameters(args.parameters)
    macro = Macro.from_parameters(nominal)
    if args.command == "fit":
        result = output_fit(macro, read_points(args.points))
        print_figures(result)
        for capacitance, transistor, model in result["transistor_points"]:
            print(f"point_{capacitance:g}pf = transistor {transistor:.5f} mV, model {model:.5f} mV, "
                  f"{100 * (model / transistor - 1):+.4f} %")
        if args.tables:
            folder = Path(args.tables)
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "output_fit.txt").write_text("".join(
                f"{capacitance} {amplitude:.6f} {phase:.5f}\n"
                for capacitance, amplitude, phase in zip(result["capacitances"], result["amplitudes_mv"], result["phases_deg"])))
            (folder / "output_line.txt").write_text("".join(
                f"{capacitance} {result['offset_mv'] + 1e-3 * result['slope_uv_per_pf'] * capacitance:.6f}\n"
                for capacitance in (CM_LOW_PF, CM_HIGH_PF)))
            (folder / "transistor_points.txt").write_text("".join(
                f"{capacitance:g} {transistor:.6f}\n" for capacitance, transistor, _ in result["transistor_points"]))
        return 0

    if args.draws < 10000:
        raise ParameterError(f"{args.draws} draws, the record needs 10000 or more")
    spreads = spread([read_parameters(path, DRAWN) for path in args.samples])
    for name, (mean, sigma) in spreads.items():
        print(f"sigma_{name} = {sigma:.4g}")
    print(f"samples = {len(args.samples)}")
    results = trim_yield(nominal, spreads, args.draws, args.seed)
    print_figures(summary(results))
    if args.table:
        Path(args.table).write_text("".join(
            f"{'none' if code is None else code} {ideal:.4f} {error:.6f} {pretrim:.6f}\n"
            for code, ideal, error, pretrim in results))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ParameterError, FitError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
