import argparse
import math
import sys
from pathlib import Path
from typing import NamedTuple

from mamdera.model import AMPLIFIERS, ELECTRODE_F, PARAMETERS, Macro, ParameterError, read_parameters, solve_linear
from mamdera.tester import LAST_CODE, MID_CODE, TEST_FREQUENCY, TESTER_OHMS, read_phasors, same_frequency, two_points

# the model at tt at three die temperatures, written by make typical_model
TYPICAL_FOLDER = Path(__file__).resolve().parent / "typical"

# the tester's conditions, and the pads of its fixture at ela and elb
CALIBRATION_TEMPERATURE_C = 27
TESTER_PAD_F = 10e-12

# The die's poly resistors and MIM capacitors stand off the typical model's by a scale each,
# and each amplifier's gain-bandwidth follows its MIM Miller capacitor, so its dominant pole
# moves inversely with the capacitors' scale. The scales come from the tester's transimpedance.
RESISTORS = ("rf2_ohm", "rf3_ohm", "r4a_ohm", "r4b_ohm", "r4f_ohm", "op1_input_ohm")
CAPACITORS = ("cf2_pf", "cf3_pf", "c4f_pf")
MILLER_POLES = tuple(f"{name}_pole_hz" for name in AMPLIFIERS)

# beyond this a scale is no corner of the kit but a wrong file or fixture
SCALE_LIMITS = (0.7, 1.3)
SCALE_ITERATIONS = 30
SCALE_TOLERANCE = 1e-10

# three tissue admittances that fix the chain's bilinear response, spread over the tissues served
PROBE_SIEMENS = (1e-3, 1e-4, 1e-5)

# The stated ranges: tissues whose phase-error gain at the test frequency is at most these,
# with R1 recorded and with R1 measured. A phase error p of the transimpedance moves CM by
# p (G + (G^2 - B^2) R1)/B with G = 1/RE and B = 2 pi f CM, and the bounds are where the
# extraction bench's worst corner keeps CM within 1 %.
STATED_GAIN_RECORDED_R1 = 10
STATED_GAIN_MEASURED_R1 = 3

# the fit over several frequencies, started from a grid of R1
GRID_POINTS = 400
FIT_ITERATIONS = 100
FIT_TOLERANCE = 1e-12

INPUT_STATUS = 2
TISSUE_STATUS = 3

USAGE = f"""\
MEASURED holds the phasor (vout - vmid)/(vin - vmid) of the tissue, one line 'frequency real
imaginary' for each excitation frequency, in the tester's format. LOW and HIGH are the tester's
files at code {MID_CODE} with the {TESTER_OHMS[0] / 1e3:g} and the {TESTER_OHMS[1] / 1e3:g} kOhm resistor, at two frequencies or more,
and they must hold every frequency of MEASURED. One frequency needs R1 as recorded (--r1),
and two or more measure R1 as well.

exit status:
  0  RE and CM are printed, and R1 where it is measured
  {INPUT_STATUS}  unusable input: a missing, unreadable or unparsed file, a value that is not
     finite, a frequency with no calibration, swapped or inverted calibration, a die scale
     outside {SCALE_LIMITS[0]} to {SCALE_LIMITS[1]}, or a code, temperature, R1 or capacitance outside its range
  {TISSUE_STATUS}  the phasors fit no tissue: RE, CM or R1 comes out negative, or the fit
     over the frequencies does not converge
"""


class TissueError(ValueError):
    pass


class Extraction(NamedTuple):
    series_ohm: float
    parallel_ohm: float
    capacitance_f: float
    measured_series: bool
    residual: float
    scales: tuple
    impedances: dict


def phase_error_gain(series_ohm, parallel_ohm, capacitance_f, frequency=TEST_FREQUENCY):
    """CM's relative error for a unit phase error of the measured transimpedance, R1 known."""
    conductance = 1 / parallel_ohm
    susceptance = 2 * math.pi * frequency * capacitance_f
    return (conductance + (conductance**2 - susceptance**2) * series_ohm) / susceptance


class Admittance(NamedTuple):
    siemens: complex

    def impedance(self, frequency):
        return 1 / self.siemens


def typical_parameters(paths, temperature):
    """The model's parameters at a die temperature, each interpolated through its values at the
    temperatures of the files, which the temperature must lie within."""
    points = sorted((read_parameters(path) for path in paths), key=lambda values: values["temperature_c"])
    if not points:
        raise ParameterError("no model parameter file is given")
    temperatures = [values["temperature_c"] for values in points]
    if len(set(temperatures)) != len(temperatures):
        raise ParameterError(f"two model parameter files are at one temperature, {temperatures} C")
    if not temperatures[0] <= temperature <= temperatures[-1]:
        raise ParameterError(f"die temperature {temperature:g} C is outside the model's {temperatures[0]:g} "
                             f"to {temperatures[-1]:g} C")

    weights = []
    for index, known in enumerate(temperatures):
        weight = 1.0
        for other_index, other in enumerate(temperatures):
            if other_index != index:
                weight *= (temperature - other) / (known - other)
        weights.append(weight)

    values = {}
    for name in PARAMETERS:
        column = [point[name] for point in points]
        # a second pole cancelled at every temperature stays cancelled
        if all(math.isinf(value) for value in column):
            values[name] = column[0]
        elif not all(math.isfinite(value) for value in column):
            raise ParameterError(f"{name} is infinite at some temperatures only")
        else:
            values[name] = sum(weight * value for weight, value in zip(weights, column))
    return values


def scaled(values, scales, electrode_f):
    """The model with the die's resistors and capacitors, scales = (resistors, capacitors)."""
    resistor_scale, capacitor_scale = scales
    values = dict(values)
    for name in RESISTORS:
        values[name] *= resistor_scale
    for name in CAPACITORS:
        values[name] *= capacitor_scale
    for name in MILLER_POLES:
        values[name] /= capacitor_scale
    macro = Macro.from_parameters(values)
    macro.electrode_f = electrode_f
    return macro


def response(macro, frequency, admittance, code):
    """The model's (vout - vmid)/(vin - vmid) with a tissue of this admittance."""
    nodes = macro.solve(frequency, Admittance(admittance), {"excitation": 1}, code)
    return nodes[7] / nodes[0]


def bilinear(macro, frequency, code):
    """a, b, c of H = (a + b Y)/(1 + c Y). The tissue is one two-terminal admittance Y in a
    linear chain, so the response is bilinear in it, and three admittances fix it exactly."""
    rows = []
    for probe in PROBE_SIEMENS:
        h = response(macro, frequency, probe, code)
        rows.append(({0: 1, 1: probe, 2: -probe * h}, h))
    return solve_linear(rows, 3)


def die_scales(values, calibration, tester_f=TESTER_PAD_F):
    """The scales of the die's resistors and capacitors that give the model the magnitude of the
    tester's transimpedance at every calibrated frequency, by Gauss-Newton in their logarithms.
    The lowest frequency sees the resistors, and the summer's pole sets the others."""
    if len(calibration) < 2:
        raise ValueError("the calibration needs two frequencies to tell the die's resistors from its capacitors")
    measured = {frequency: abs(two_points(*points)[1]) for frequency, points in calibration.items()}

    def misfits(logs):
        macro = scaled(values, [math.exp(value) for value in logs], tester_f)
        return [math.log(abs(model_points(macro, frequency)[1]) / target) for frequency, target in measured.items()]

    logs = [0.0, 0.0]
    for _ in range(SCALE_ITERATIONS):
        current = misfits(logs)
        slopes = []
        for index in range(2):
            nudged = list(logs)
            nudged[index] += 1e-6
            slopes.append([(after - before) / 1e-6 for after, before in zip(misfits(nudged), current)])
        normal = [{j: sum(a * b for a, b in zip(slopes[i], slopes[j])) for j in range(2)} for i in range(2)]
        gradient = [-sum(a * b for a, b in zip(slopes[i], current)) for i in range(2)]
        try:
            step = [value.real for value in solve_linear(list(zip(normal, gradient)), 2)]
        except ValueError:
            raise ValueError("the calibrated frequencies do not tell the die's resistors from its capacitors") from None
        logs = [value + delta for value, delta in zip(logs, step)]
        if max(abs(delta) for delta in step) < SCALE_TOLERANCE:
            break
    else:
        raise ValueError(f"the die's resistor and capacitor scales do not converge in {SCALE_ITERATIONS} steps")

    scales = [math.exp(value) for value in logs]
    for name, scale in zip(("resistors", "capacitors"), scales):
        if not SCALE_LIMITS[0] <= scale <= SCALE_LIMITS[1]:
            raise ValueError(f"the calibration puts the die's {name} at {scale:.3f} times the typical model's, "
                             f"outside {SCALE_LIMITS[0]} to {SCALE_LIMITS[1]}, so a file or the fixture is wrong")
    return scales


def model_points(macro, frequency):
    """The model's feed-through and transimpedance at the tester's two resistors, code 32."""
    return two_points(response(macro, frequency, 1 / TESTER_OHMS[0], MID_CODE),
                      response(macro, frequency, 1 / TESTER_OHMS[1], MID_CODE))


def tissue_admittance(h, points, frequency, calibration, use, code):
    """The tissue's admittance from its phasor h and the tester's two points at one frequency.

    After the scales, the die still differs from the model in its transimpedance and feed-through,
    which the tester's points give at code 32 and 27 C. The die's response is taken as offset +
    scale times the model's, both from the tester's points, and the model at the trimmed code, the
    die temperature and the user's electrodes gives the rest: the amplifiers' finite gain, the
    code's change of OP1's gain and the resistors' temperature coefficients.
    """
    die_feedthrough, die_transimpedance = two_points(*points)
    model_feedthrough, model_transimpedance = model_points(calibration, frequency)
    scale = die_transimpedance / model_transimpedance
    offset = die_feedthrough - scale * model_feedthrough

    target = (h - offset) / scale
    a, b, c = bilinear(use, frequency, code)
    return (target - a) / (b - c * target)


def one_frequency(impedance, frequency, series_ohm):
    """RE and CM from the tissue's impedance at one frequency with R1 known."""
    admittance = 1 / (impedance - series_ohm)
    if admittance.real <= 0:
        raise TissueError(f"RE comes out negative or infinite at {frequency:g} Hz "
                          f"(conductance {admittance.real:.4g} S) with R1 of {series_ohm:g} Ohm")
    if admittance.imag <= 0:
        raise TissueError(f"CM comes out negative at {frequency:g} Hz ({admittance.imag / (2 * math.pi * frequency):.4g} F) "
                          f"with R1 of {series_ohm:g} Ohm")
    return 1 / admittance.real, admittance.imag / (2 * math.pi * frequency)


def several_frequencies(impedances):
    """R1, RE and CM that fit the tissue's impedances at two or more frequencies, by least squares
    on each misfit relative to its impedance, from the best start on a grid of R1."""
    highest = max(impedances)
    ceiling = min(impedance.real for impedance in impedances.values())
    if ceiling <= 0:
        raise TissueError("the tissue's resistance is not positive at every frequency")

    # R1, G and C in units that make each of order one
    ohm = abs(impedances[highest])
    farad = 1 / (2 * math.pi * highest * ohm)

    def physical(unknowns):
        return unknowns[0] * ohm, unknowns[1] / ohm, unknowns[2] * farad

    def misfits(unknowns):
        series, conductance, capacitance = physical(unknowns)
        rows = []
        for frequency, impedance in impedances.items():
            omega = 2 * math.pi * frequency
            admittance = conductance + 1j * omega * capacitance
            weight = 1 / abs(impedance)
            misfit = (impedance - series - 1 / admittance) * weight
            slopes = (-ohm * weight, weight / (ohm * admittance**2), 1j * omega * farad * weight / admittance**2)
            rows.append((misfit.real, [slope.real for slope in slopes]))
            rows.append((misfit.imag, [slope.imag for slope in slopes]))
        return rows

    def cost(unknowns):
        return sum(misfit**2 for misfit, _ in misfits(unknowns))

    # start from the exact fit at the highest frequency for the R1 that best fits the others
    starts = []
    for index in range(GRID_POINTS):
        series = ceiling * index / GRID_POINTS
        admittance = 1 / (impedances[highest] - series)
        unknowns = [series / ohm, admittance.real * ohm, admittance.imag / (2 * math.pi * highest) / farad]
        starts.append((cost(unknowns), unknowns))
    before, unknowns = min(starts)

    # Gauss-Newton, halving a step that does not lower the cost
    for _ in range(FIT_ITERATIONS):
        rows = misfits(unknowns)
        normal = [{j: sum(row[i] * row[j] for _, row in rows) for j in range(3)} for i in range(3)]
        gradient = [-sum(misfit * row[i] for misfit, row in rows) for i in range(3)]
        try:
            step = [value.real for value in solve_linear(list(zip(normal, gradient)), 3)]
        except ValueError:
            raise TissueError("the frequencies do not separate R1 from the tissue") from None
        shrink = 1.0
        while True:
            trial = [value + shrink * delta for value, delta in zip(unknowns, step)]
            after = cost(trial)
            if after <= before or shrink < FIT_TOLERANCE:
                break
            shrink /= 2
        if after <= before:
            unknowns, before = trial, after
        if max(abs(shrink * delta) for delta in step) < FIT_TOLERANCE:
            break
    else:
        raise TissueError(f"the fit over {len(impedances)} frequencies does not converge in {FIT_ITERATIONS} steps")

    series, conductance, capacitance = physical(unknowns)
    if series < 0:
        raise TissueError(f"R1 comes out negative ({series:.4g} Ohm)")
    if conductance <= 0:
        raise TissueError(f"RE comes out negative or infinite (conductance {conductance:.4g} S)")
    if capacitance <= 0:
        raise TissueError(f"CM comes out negative ({capacitance:.4g} F)")
    return series, 1 / conductance, capacitance, math.sqrt(before / (2 * len(impedances)))


def extract(measured, low, high, code, temperature, series_ohm=None, electrode_f=ELECTRODE_F, models=None,
            tester_f=TESTER_PAD_F):
    """The tissue from its phasors by frequency and the tester's two points by frequency."""
    if not (isinstance(code, int) and 0 <= code <= LAST_CODE):
        raise ValueError(f"code {code} is not a whole number from 0 to {LAST_CODE}")
    if not math.isfinite(temperature):
        raise ValueError(f"die temperature {temperature} is not finite")
    for name, value in (("electrode", electrode_f), ("tester pad", tester_f)):
        if not (math.isfinite(value) and value >= 0):
            raise ValueError(f"{name} capacitance {value} F is not a finite value of zero or more")
    if series_ohm is not None and not (math.isfinite(series_ohm) and series_ohm >= 0):
        raise ValueError(f"R1 of {series_ohm} Ohm is not a finite value of zero or more")
    if not measured:
        raise ValueError("no measured phasor is given")
    if series_ohm is None and len(measured) < 2:
        raise ValueError("one frequency needs R1 as recorded, or give two frequencies to measure it")
    if series_ohm is not None and len(measured) > 1:
        raise ValueError(f"R1 is given and {len(measured)} frequencies are measured; give R1 with one frequency only")

    def calibrated(points, frequency, name):
        found = [phasor for known, phasor in points.items() if same_frequency(known, frequency)]
        if not found:
            raise ValueError(f"{frequency:.10g} Hz has no calibration in the {name} file")
        return found[0]

    calibration = {frequency: (phasor, calibrated(high, frequency, "high-resistor")) for frequency, phasor in low.items()}
    for frequency in high:
        calibrated(low, frequency, "low-resistor")

    paths = models if models is not None else sorted(TYPICAL_FOLDER.glob("*.txt"))
    typical = typical_parameters(paths, CALIBRATION_TEMPERATURE_C)
    scales = die_scales(typical, calibration, tester_f)
    at_calibration = scaled(typical, scales, tester_f)
    in_use = scaled(typical_parameters(paths, temperature), scales, electrode_f)

    impedances = {}
    for frequency, h in measured.items():
        points = (calibrated(low, frequency, "low-resistor"), calibrated(high, frequency, "high-resistor"))
        try:
            admittance = tissue_admittance(h, points, frequency, at_calibration, in_use, code)
        except ZeroDivisionError:
            raise TissueError(f"the phasor at {frequency:g} Hz fits no finite tissue") from None
        impedances[frequency] = 1 / admittance

    if series_ohm is not None:
        (frequency, impedance), = impedances.items()
        parallel, capacitance = one_frequency(impedance, frequency, series_ohm)
        return Extraction(series_ohm, parallel, capacitance, False, 0.0, tuple(scales), impedances)
    series, parallel, capacitance, residual = several_frequencies(impedances)
    return Extraction(series, parallel, capacitance, True, residual, tuple(scales), impedances)


def merged(paths, name):
    points = {}
    for path in paths:
        for frequency, phasor in read_phasors(path).items():
            if any(same_frequency(frequency, known) for known in points):
                raise ValueError(f"{path}: {frequency:.10g} Hz is given twice among the {name} files")
            points[frequency] = phasor
    return points


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m mamdera.extract", epilog=USAGE,
                                     formatter_class=argparse.RawDescriptionHelpFormatter,
                                     description="RE, CM and R1 of the tissue from the output phasors.")
    parser.add_argument("measured", type=Path, nargs="+", metavar="MEASURED", help="the tissue's phasors")
    parser.add_argument("--low", type=Path, action="append", required=True, metavar="LOW",
                        help=f"tester file with the {TESTER_OHMS[0] / 1e3:g} kOhm resistor, once for each file")
    parser.add_argument("--high", type=Path, action="append", required=True, metavar="HIGH",
                        help=f"tester file with the {TESTER_OHMS[1] / 1e3:g} kOhm resistor, once for each file")
    parser.add_argument("--code", type=int, required=True, help="the trim code applied to the die")
    parser.add_argument("--temperature", type=float, required=True, help="die temperature in C")
    parser.add_argument("--r1", type=float, help="R1 as recorded, in Ohm, with one frequency")
    parser.add_argument("--electrode-pf", type=float, default=ELECTRODE_F * 1e12,
                        help=f"capacitance of each electrode to vss in pF (default {ELECTRODE_F * 1e12:g})")
    parser.add_argument("--tester-pf", type=float, default=TESTER_PAD_F * 1e12,
                        help=f"capacitance of each tester pad to vss in pF (default {TESTER_PAD_F * 1e12:g})")
    parser.add_argument("--model", type=Path, action="append",
                        help="model parameter file at tt, once for each temperature (default the shipped set)")
    options = parser.parse_args(arguments)

    try:
        measured = merged(options.measured, "measured")
        low = merged(options.low, "low-resistor")
        high = merged(options.high, "high-resistor")
        tissue = extract(measured, low, high, options.code, options.temperature, options.r1,
                         options.electrode_pf * 1e-12, options.model, options.tester_pf * 1e-12)
    except TissueError as error:
        print(f"extract: {error}", file=sys.stderr)
        return TISSUE_STATUS
    except ValueError as error:
        print(f"extract: {error}", file=sys.stderr)
        return INPUT_STATUS

    gain = phase_error_gain(tissue.series_ohm, tissue.parallel_ohm, tissue.capacitance_f)
    print(f"re_ohm = {tissue.parallel_ohm:.6g}")
    print(f"cm_pf = {tissue.capacitance_f * 1e12:.6g}")
    if tissue.measured_series:
        print(f"r1_ohm = {tissue.series_ohm:.6g}")
        print(f"fit_residual_pct = {100 * tissue.residual:.3g}")
    print(f"phase_error_gain = {gain:.4g}")
    bound = STATED_GAIN_MEASURED_R1 if tissue.measured_series else STATED_GAIN_RECORDED_R1
    print(f"stated_range = {'inside' if abs(gain) <= bound else 'outside'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
