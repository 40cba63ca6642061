import cmath
import math


class FitError(ValueError):
    pass


def gains_from_two_runs(first, second):
    """Differential and common-mode gain from two runs: out = Ad (p - n) + Acm (p + n)/2.

    Each run is a (p, n, out) triple of phasors at one frequency, and the two runs must
    excite the amplifier in independent ways.
    """
    (p1, n1, out1), (p2, n2, out2) = first, second
    d1, c1 = p1 - n1, (p1 + n1) / 2
    d2, c2 = p2 - n2, (p2 + n2) / 2
    determinant = d1 * c2 - d2 * c1
    if determinant == 0:
        raise FitError("the two runs excite the amplifier alike")
    return (out1 * c2 - out2 * c1) / determinant, (d1 * out2 - d2 * out1) / determinant


def _crossing(frequencies, values, level):
    """First frequency, log-interpolated, where values pass through level."""
    for index in range(len(values) - 1):
        low, high = values[index] - level, values[index + 1] - level
        if low == 0:
            return frequencies[index]
        if low * high < 0:
            share = low / (low - high)
            return frequencies[index] * (frequencies[index + 1] / frequencies[index]) ** share
    return None


def two_pole_fit(frequencies, gains, middle):
    """DC gain, dominant pole and second pole of A = A0 / ((1 + jf/p1)(1 + jf/p2)).

    A0 is the gain at the lowest frequency, and p1 gives the measured gain at the frequency
    middle, which must lie on the -20 dB/decade slope. A slow doublet near p1 moves the
    -3 dB point but not that slope. p2 is where the phase has fallen 45 degrees beyond what
    the dominant pole gives, searched while the gain stays above 0.1 and does not rise (beyond that
    the feed-forward of the test circuit shows). An amplifier whose nulling zero cancels its
    second pole never gets there, and its p2 is infinite.
    """
    if len(frequencies) != len(gains) or len(frequencies) < 3:
        raise FitError("a gain fit needs three or more points")
    magnitudes = [abs(gain) for gain in gains]
    a0 = magnitudes[0]
    if a0 <= 1:
        raise FitError(f"the gain at {frequencies[0]:g} Hz is {a0:.3g}, not above one")
    if magnitudes[1] < a0 * 0.99:
        raise FitError(f"the sweep starts above the dominant pole ({magnitudes[1] / a0:.3f} of A0 at its second point)")

    index = min(range(len(frequencies)), key=lambda position: abs(math.log(frequencies[position] / middle)))
    if abs(frequencies[index] / middle - 1) > 1e-6:
        raise FitError(f"no point at {middle:g} Hz in the sweep")
    if magnitudes[index] > a0 / 10:
        raise FitError(f"the gain at {middle:g} Hz is within 20 dB of its DC value, not on the dominant slope")
    pole = middle / math.sqrt((a0 / magnitudes[index]) ** 2 - 1)

    # unwrapped phase from the lowest frequency on
    phases = [cmath.phase(gains[0])]
    for gain in gains[1:]:
        step = cmath.phase(gain) - phases[-1]
        step -= 2 * math.pi * round(step / (2 * math.pi))
        phases.append(phases[-1] + step)
    excess = [math.degrees(phases[0] - phase - math.atan(frequency / pole))
              for frequency, phase in zip(frequencies, phases)]
    band = next((index for index in range(1, len(magnitudes))
                 if magnitudes[index] < 0.1 or magnitudes[index] > 1.01 * magnitudes[index - 1]), len(magnitudes))
    second = _crossing(frequencies[:band], excess[:band], 45.0)
    return 20 * math.log10(a0), pole, math.inf if second is None else second


def rejection_fit(frequencies, errors):
    """Low-frequency CMRR and the corner where |Acm/Ad| has risen by 3 dB."""
    magnitudes = [abs(error) for error in errors]
    if not magnitudes or magnitudes[0] <= 0:
        raise FitError("no common-mode error at the lowest frequency")
    low = magnitudes[0]
    rise = [20 * math.log10(value / low) for value in magnitudes]
    corner = _crossing(frequencies, rise, 3.0103)
    if corner is None:
        raise FitError("the common-mode error does not rise by 3 dB within the sweep")
    return -20 * math.log10(low), corner


def slope_at(frequency, error, low):
    """Rise of |Acm/Ad| per hertz at one frequency, in quadrature with the low-frequency error."""
    square = abs(error) ** 2 - low ** 2
    if square <= 0:
        raise FitError(f"the common-mode error at {frequency:g} Hz is not above its low-frequency value")
    return math.sqrt(square) / frequency


def noise_fit(frequencies, densities, low=100.0, high=100e3):
    """White density (nV/rtHz) and flicker corner (Hz) of S = w^2 (1 + fc/f) over a band.

    Least squares on the relative error, so every point of the log grid counts alike.
    densities are in V/rtHz.
    """
    points = [(frequency, density ** 2) for frequency, density in zip(frequencies, densities)
              if low <= frequency <= high]
    if len(points) < 4:
        raise FitError(f"{len(points)} noise points between {low:g} and {high:g} Hz")
    if any(not math.isfinite(value) or value <= 0 for _, value in points):
        raise FitError("a noise density is not positive")

    # (white + flicker/f)/S = 1 for every point, solved for white and flicker
    s11 = s12 = s22 = t1 = t2 = 0.0
    for frequency, value in points:
        first, second = 1 / value, 1 / (frequency * value)
        s11 += first * first
        s12 += first * second
        s22 += second * second
        t1 += first
        t2 += second
    determinant = s11 * s22 - s12 * s12
    white = (t1 * s22 - t2 * s12) / determinant
    flicker = (s11 * t2 - s12 * t1) / determinant
    if white <= 0:
        raise FitError("the fitted white noise is not positive")
    return math.sqrt(white) * 1e9, max(flicker, 0.0) / white


def straight_line(xs, ys):
    """Least-squares line through the points, with its worst residual and where it lies."""
    count = len(xs)
    if count < 2 or count != len(ys):
        raise FitError("a line needs two or more points")
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise FitError("the points share one abscissa")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    offset = mean_y - slope * mean_x
    residuals = [y - (offset + slope * x) for x, y in zip(xs, ys)]
    worst = max(range(count), key=lambda index: abs(residuals[index]))
    return slope, offset, residuals[worst], xs[worst]
