import argparse
import cmath
import math
import sys
from pathlib import Path
from typing import NamedTuple

MID_CODE = 32
LAST_CODE = 63

# the tester resistors in place of the tissue, low and high
TESTER_OHMS = (8e3, 100e3)

# one code step lowers OP1's gain by this much
CODE_STEP = 2.5e-4

# OP4's gain from u at the test frequency, R4f/R4b with the pole of C4f across R4f
# (75 kOhm and 53.2 pF, 39.9 kHz). The pole turns the excitation feed-through by 14
# degrees, so the code is taken from the feed-through divided by this complex weight.
TEST_FREQUENCY = 10e3
R4F = 75e3
R4B = 50e3
C4F = 53.2e-12
U_WEIGHT = (R4F / R4B) / complex(1, 2 * math.pi * TEST_FREQUENCY * R4F * C4F)

# OP2's feedback network, whose small phase the transimpedance carries besides the pole's
RF2 = 5.73e3
CF2 = 10e-12

# wrdata prints the frequency in exponent form, so it is compared within this fraction
FREQUENCY_TOLERANCE = 1e-9

INPUT_STATUS = 2
RANGE_STATUS = 3

USAGE = f"""\
LOW and HIGH are the files that the tester writes at code {MID_CODE}, with the 8 kOhm and then
the 100 kOhm tester resistor in place of the tissue. Each holds one line, 'frequency real
imaginary', as ngspice's wrdata writes it: (vout - vmid)/(vin - vmid) at 10 kHz.
The command prints the code and the ideal code before rounding.

exit status:
  0  the code is printed
  {INPUT_STATUS}  unusable input: a missing, unreadable or unparsed file, a frequency other
     than 10 kHz, a value that is not finite, swapped files or an inverted reference
  {RANGE_STATUS}  the ideal code lies outside the trim range 0 to {LAST_CODE}
"""


class Trim(NamedTuple):
    code: int
    ideal_code: float
    feedthrough: complex
    transimpedance: complex


class TrimRangeError(ValueError):
    pass


def _measured(name, phasor):
    if phasor is None:
        raise ValueError(f"{name} is missing")
    phasor = complex(phasor)
    if not cmath.isfinite(phasor):
        raise ValueError(f"{name} is not a number: {phasor}")
    return phasor


def _rows(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ValueError(f"{path}: no such file") from None
    except OSError as error:
        raise ValueError(f"{path}: cannot be read ({error.strerror or error})") from None
    except UnicodeDecodeError:
        raise ValueError(f"{path}: cannot be read as text") from None
    return [line.split() for line in text.splitlines() if line.strip()]


def _point(path, fields):
    if len(fields) != 3:
        raise ValueError(f"{path}: expected 'frequency real imaginary', found {len(fields)} fields")
    try:
        frequency, real, imaginary = (float(value) for value in fields)
    except ValueError:
        raise ValueError(f"{path}: expected three numbers, found '{' '.join(fields)}'") from None
    if not all(math.isfinite(value) for value in (frequency, real, imaginary)):
        raise ValueError(f"{path}: a value is not finite in '{' '.join(fields)}'")
    return frequency, complex(real, imaginary)


def same_frequency(first, second):
    return abs(first - second) <= FREQUENCY_TOLERANCE * max(abs(first), abs(second))


def read_phasor(path):
    """The phasor in a file of one line, 'frequency real imaginary', at the test frequency."""
    rows = _rows(path)
    if len(rows) != 1:
        raise ValueError(f"{path}: expected one line 'frequency real imaginary', found {len(rows)} lines")
    frequency, phasor = _point(path, rows[0])
    if not same_frequency(frequency, TEST_FREQUENCY):
        raise ValueError(f"{path}: taken at {frequency:.10g} Hz, expected {TEST_FREQUENCY:g} Hz")
    return phasor


def read_phasors(path):
    """The phasors of a file of lines 'frequency real imaginary', by frequency, each frequency once."""
    rows = _rows(path)
    if not rows:
        raise ValueError(f"{path}: holds no line 'frequency real imaginary'")
    phasors = {}
    for fields in rows:
        frequency, phasor = _point(path, fields)
        if frequency <= 0:
            raise ValueError(f"{path}: frequency {frequency:.10g} Hz is not positive")
        if any(same_frequency(frequency, known) for known in phasors):
            raise ValueError(f"{path}: {frequency:.10g} Hz is given twice")
        phasors[frequency] = phasor
    return phasors


def two_points(h_low, h_high, r_low=TESTER_OHMS[0], r_high=TESTER_OHMS[1]):
    """Feed-through A and transimpedance B of H = A + B/Rt from the two tester points."""
    h_low = _measured("the low-resistor measurement", h_low)
    h_high = _measured("the high-resistor measurement", h_high)
    if not 0 < r_low < r_high:
        raise ValueError(f"tester resistors {r_low} and {r_high} Ohm must be positive and in rising order")

    # the low resistor carries the larger tissue current, and the feed-through is far smaller
    if abs(h_low) <= abs(h_high):
        raise ValueError(f"the low-resistor measurement, magnitude {abs(h_low):.4g}, is not larger than the "
                         f"high-resistor one, {abs(h_high):.4g}, so the two are swapped")

    b = (h_low - h_high) / (1 / r_low - 1 / r_high)
    a = h_low - b / r_low

    # B = -(R4f/R4a) Rf2 (1 + g) times the summer's pole is negative whatever the code
    if b.real >= 0:
        raise ValueError(f"transimpedance {b.real:.4g} Ohm is not negative, so the reference is inverted")
    return a, b


def within_trim_range(ideal_code):
    return 0 <= ideal_code <= LAST_CODE


def trim_code(h_low, h_high, r_low=TESTER_OHMS[0], r_high=TESTER_OHMS[1], u_weight=U_WEIGHT, step=CODE_STEP):
    """Code that nulls the excitation feed-through at vout, clamped to the trim range.

    h_low and h_high are (vout - vmid)/(vin - vmid) at 10 kHz, taken at the mid code
    with the tester resistors r_low and r_high in place of the tissue.
    """
    a, b = two_points(h_low, h_high, r_low, r_high)

    # A = (-R4f/R4a + g R4f/R4b) times the pole, and each code step lowers g by step.
    # The electrode capacitance adds a feed-through in quadrature, which stays out of the real
    # part only if the weight's phase is the pole's own. The pole moves by several degrees over
    # the corners of the resistors and capacitors, so its phase is read from B, which carries it.
    pole_phase = cmath.phase(-b) + math.atan(2 * math.pi * TEST_FREQUENCY * RF2 * CF2)
    weight = abs(u_weight) * cmath.exp(1j * pole_phase)
    ideal_code = MID_CODE + (a / (weight * step)).real
    code = min(max(math.floor(ideal_code + 0.5), 0), LAST_CODE)
    return Trim(code, ideal_code, a, b)


def production_trim(low_path, high_path):
    """Trim from the tester's two files, refusing an ideal code outside the trim range."""
    h_low = read_phasor(low_path)
    h_high = read_phasor(high_path)
    try:
        trim = trim_code(h_low, h_high)
    except ValueError as error:
        raise ValueError(f"{low_path} and {high_path}: {error}") from None
    if not within_trim_range(trim.ideal_code):
        raise TrimRangeError(f"{low_path} and {high_path}: ideal code {trim.ideal_code:.4f} "
                             f"is outside the trim range 0 to {LAST_CODE}")
    return trim


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m mamdera.tester", epilog=USAGE,
                                     formatter_class=argparse.RawDescriptionHelpFormatter,
                                     description="Gain-trim code of OP1 from the two tester measurements.")
    parser.add_argument("low", type=Path, metavar="LOW", help="measurement with the 8 kOhm tester resistor")
    parser.add_argument("high", type=Path, metavar="HIGH", help="measurement with the 100 kOhm tester resistor")
    options = parser.parse_args(arguments)

    try:
        trim = production_trim(options.low, options.high)
    except TrimRangeError as error:
        print(f"tester: {error}", file=sys.stderr)
        return RANGE_STATUS
    except ValueError as error:
        print(f"tester: {error}", file=sys.stderr)
        return INPUT_STATUS

    print(f"code = {trim.code}")
    print(f"ideal_code = {trim.ideal_code:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
