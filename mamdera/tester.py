import cmath
import math
from typing import NamedTuple

MID_CODE = 32
LAST_CODE = 63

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


class Trim(NamedTuple):
    code: int
    ideal_code: float
    feedthrough: complex
    transimpedance: complex


def _measured(name, phasor):
    if phasor is None:
        raise ValueError(f"{name} is missing")
    phasor = complex(phasor)
    if not cmath.isfinite(phasor):
        raise ValueError(f"{name} is not a number: {phasor}")
    return phasor


def trim_code(h_low, h_high, r_low=8e3, r_high=100e3, u_weight=U_WEIGHT, step=CODE_STEP):
    """Code that nulls the excitation feed-through at vout.

    h_low and h_high are (vout - vmid)/(vin - vmid) at 10 kHz, taken at the mid code
    with the tester resistors r_low and r_high in place of the tissue.
    """
    h_low = _measured("the low-resistor measurement", h_low)
    h_high = _measured("the high-resistor measurement", h_high)
    if not 0 < r_low < r_high:
        raise ValueError(f"tester resistors {r_low} and {r_high} Ohm must be positive and in rising order")

    # H = A + B/Rt at both points
    b = (h_low - h_high) / (1 / r_low - 1 / r_high)
    a = h_low - b / r_low

    # B = -(R4f/R4a) Rf2 (1 + g) times the summer's pole is negative whatever the code
    if b.real >= 0:
        raise ValueError(f"transimpedance {b.real:.4g} Ohm is not negative, so the reference has the wrong sign")

    # A = (-R4f/R4a + g R4f/R4b) times the pole, and each code step lowers g by step
    ideal_code = MID_CODE + (a / (u_weight * step)).real
    code = min(max(math.floor(ideal_code + 0.5), 0), LAST_CODE)
    return Trim(code, ideal_code, a, b)
