import cmath
import math
from dataclasses import dataclass
from pathlib import Path

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# operating conditions of every bench, the datasheet's default conditions
EXCITATION_V = 0.1
FREQUENCY_HZ = 10e3
GENERATOR_OHM = 50
ELECTRODE_F = 10e-12
TISSUE_SERIES_OHM = 2e3
TISSUE_PARALLEL_OHM = 8e3
MID_CODE = 32

AMPLIFIERS = ("op1", "op2", "op3", "op4")
AMPLIFIER_FIELDS = ("gain_db", "pole_hz", "second_pole_hz", "offset_uv", "cmrr_db", "cmrr_corner_hz",
                    "white_nv", "flicker_corner_hz")
OP1_FIELDS = ("op1_ratio", "op1_step_pct", "op1_input_ohm", "op1_tail_on_ff", "op1_tail_off_ff",
              "op1_tail_coefficient")
DRIFT_FIELDS = ("op1_drift_162_0_pct", "op1_drift_162_70_pct", "op1_drift_198_0_pct", "op1_drift_198_70_pct")
PASSIVE_FIELDS = ("rf2_ohm", "cf2_pf", "rf3_ohm", "cf3_pf", "r4a_ohm", "r4b_ohm", "r4f_ohm", "c4f_pf")
PARAMETERS = (("temperature_c",) + PASSIVE_FIELDS + OP1_FIELDS + DRIFT_FIELDS
              + tuple(f"{name}_{field}" for name in AMPLIFIERS for field in AMPLIFIER_FIELDS))

# the sources of the chain that Macro.solve knows, each in series with or into one node
SOURCES = ("excitation", "e1", "e2", "e3", "e4", "tissue", "rf2", "rf3", "s4")


class ParameterError(ValueError):
    pass


def read_parameters(path, names=PARAMETERS):
    """The named values from a file of 'name = value' lines, every one present and finite."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such parameter file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, equals, value = (part.strip() for part in text.partition("="))
        if not equals or not name or not value:
            raise ParameterError(f"{path}:{number}: expected 'name = value', read {line!r}")
        if name not in names:
            raise ParameterError(f"{path}:{number}: unknown parameter {name}")
        if name in values:
            raise ParameterError(f"{path}:{number}: {name} is given twice")
        try:
            number_value = float(value)
        except ValueError:
            raise ParameterError(f"{path}:{number}: {name} is not a number: {value!r}") from None
        # an infinite second pole is an amplifier with its second pole cancelled
        if not math.isfinite(number_value) and not (name.endswith("second_pole_hz") and number_value == math.inf):
            raise ParameterError(f"{path}:{number}: {name} is {value}")
        values[name] = number_value
    missing = [name for name in names if name not in values]
    if missing:
        raise ParameterError(f"{path}: missing {', '.join(missing)}")
    return values


def write_parameters(path, values, comment="", names=PARAMETERS):
    missing = [name for name in names if name not in values]
    if missing:
        raise ParameterError(f"cannot write {path}: missing {', '.join(missing)}")
    lines = [f"# {comment}"] if comment else []
    lines += [f"{name} = {values[name]:.9g}" for name in names]
    Path(path).write_text("\n".join(lines) + "\n")


@dataclass
class Amplifier:
    """Two-stage OTA: two poles, an input offset, a common-mode error and its input noise.

    The common-mode error is eps = Acm/Ad, so that out = Ad (vd + eps vc). A gain of
    infinity makes an ideal amplifier.
    """
    gain_db: float
    pole_hz: float
    second_pole_hz: float
    offset_uv: float = 0.0
    cmrr_db: float = math.inf
    cmrr_corner_hz: float = math.inf
    white_nv: float = 0.0
    flicker_corner_hz: float = 0.0

    def gain(self, frequency):
        return 10 ** (self.gain_db / 20) / ((1 + 1j * frequency / self.pole_hz) * (1 + 1j * frequency / self.second_pole_hz))

    def inverse_gain(self, frequency):
        if math.isinf(self.gain_db):
            return 0j
        return 1 / self.gain(frequency)

    def common_mode_error(self, frequency):
        if math.isinf(self.cmrr_db):
            return 0j
        return 10 ** (-self.cmrr_db / 20) * (1 + 1j * frequency / self.cmrr_corner_hz)

    def noise_density(self, frequency):
        """Input-referred noise in V^2/Hz, white with a flicker part below its corner."""
        return (self.white_nv * 1e-9) ** 2 * (1 + self.flicker_corner_hz / frequency)


def unity_gain_hz(amplifier):
    """Frequency where |A| falls to one, by bisection on the two-pole gain."""
    low, high = amplifier.pole_hz, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(amplifier.gain(middle)) > 1:
            low = middle
        else:
            high = middle
    return low


@dataclass
class Inverter:
    """OP1 with its array: u = -r (1 - step (code - 32)) vin / (1 + (1 + r)/A1)."""
    amplifier: Amplifier
    ratio: float
    step_pct: float
    input_ohm: float
    tail_on_ff: float = 0.0
    tail_off_ff: float = 0.0
    tail_coefficient: float = 0.0

    def ratio_at(self, code):
        return self.ratio * (1 - self.step_pct / 100 * (code - MID_CODE))

    def gain(self, frequency, code=MID_CODE):
        ratio = self.ratio_at(code)
        return -ratio / (1 + (1 + ratio) * self.amplifier.inverse_gain(frequency))

    def common_mode_error(self, frequency, tail_ff):
        """Acm/Ad of OP1's amplifier: the mirror path plus the tail capacitance C_T' that the
        common mode sees, the two in quadrature with the low-frequency error."""
        low = 10 ** (-self.amplifier.cmrr_db / 20)
        mirror = low / self.amplifier.cmrr_corner_hz
        slope = mirror + self.tail_coefficient * tail_ff
        return low + 1j * frequency * slope

    def rejection_db(self, frequency, neutralized=True):
        tail = self.tail_on_ff if neutralized else self.tail_off_ff
        return -20 * math.log10(abs(self.common_mode_error(frequency, tail)))


@dataclass
class Tissue:
    capacitance_f: float
    series_ohm: float = TISSUE_SERIES_OHM
    parallel_ohm: float = TISSUE_PARALLEL_OHM

    def impedance(self, frequency):
        return self.series_ohm + self.parallel_ohm / (1 + 2j * math.pi * frequency * self.parallel_ohm * self.capacitance_f)


@dataclass
class Macro:
    op1: Inverter
    op2: Amplifier
    op3: Amplifier
    op4: Amplifier
    rf2_ohm: float
    cf2_f: float
    rf3_ohm: float
    cf3_f: float
    r4a_ohm: float
    r4b_ohm: float
    r4f_ohm: float
    c4f_f: float
    temperature_c: float = 27.0
    electrode_f: float = ELECTRODE_F
    generator_ohm: float = GENERATOR_OHM

    @classmethod
    def from_parameters(cls, values):
        amplifiers = {name: Amplifier(**{field: values[f"{name}_{field}"] for field in AMPLIFIER_FIELDS})
                      for name in AMPLIFIERS}
        op1 = Inverter(amplifiers["op1"], values["op1_ratio"], values["op1_step_pct"], values["op1_input_ohm"],
                       values["op1_tail_on_ff"], values["op1_tail_off_ff"], values["op1_tail_coefficient"])
        return cls(op1, amplifiers["op2"], amplifiers["op3"], amplifiers["op4"],
                   values["rf2_ohm"], values["cf2_pf"] * 1e-12, values["rf3_ohm"], values["cf3_pf"] * 1e-12,
                   values["r4a_ohm"], values["r4b_ohm"], values["r4f_ohm"], values["c4f_pf"] * 1e-12,
                   values["temperature_c"])

    def solve(self, frequency, tissue, sources, code=MID_CODE):
        """Node phasors for the given sources, from the eight node equations of the chain.

        sources: excitation (V), e1 to e4 (each amplifier's input noise or offset, in series
        with its + input; OP1's is referred to its block input), tissue (a series voltage in the
        tissue), rf2, rf3 (currents into the electrode nodes) and s4 (a current into s4).
        Unknowns in order: vin, u, a, b, x, y, s, vo, all from vmid. A name outside SOURCES
        raises ValueError, so that a misspelt source cannot contribute nothing unnoticed.
        """
        unknown = [name for name in sources if name not in SOURCES]
        if unknown:
            raise ValueError(f"unknown source {', '.join(map(repr, unknown))}, the chain's sources are {', '.join(SOURCES)}")
        omega = 2 * math.pi * frequency
        source = {name: 0j for name in SOURCES}
        source.update(sources)

        yt = 1 / tissue.impedance(frequency)
        yf2 = 1 / self.rf2_ohm + 1j * omega * self.cf2_f
        yf3 = 1 / self.rf3_ohm + 1j * omega * self.cf3_f
        yf4 = 1 / self.r4f_ohm + 1j * omega * self.c4f_f
        ye = 1j * omega * self.electrode_f
        g1 = self.op1.gain(frequency, code)
        inverse2, inverse3, inverse4 = (amplifier.inverse_gain(frequency) for amplifier in (self.op2, self.op3, self.op4))
        error2, error3, error4 = (amplifier.common_mode_error(frequency) for amplifier in (self.op2, self.op3, self.op4))
        vin, u, a, b, x, y, s, vo = range(8)

        rows = []
        # vin behind the generator, loaded by OP1's input resistor
        rows.append(({vin: 1 + self.generator_ohm / self.op1.input_ohm}, source["excitation"]))
        # OP1 block
        rows.append(({u: 1, vin: -g1}, g1 * source["e1"]))
        # OP2, out/A = vd + eps vc
        rows.append(({x: inverse2, vin: -1 - error2 / 2, a: 1 - error2 / 2}, (1 + error2 / 2) * source["e2"]))
        # electrode a
        rows.append(({x: yf2, a: -yf2 - yt - ye, b: yt}, yt * source["tissue"] - source["rf2"]))
        # OP3
        rows.append(({y: inverse3, u: -1 - error3 / 2, b: 1 - error3 / 2}, (1 + error3 / 2) * source["e3"]))
        # electrode b
        rows.append(({y: yf3, b: -yf3 - yt - ye, a: yt}, -yt * source["tissue"] - source["rf3"]))
        # OP4, + input at vmid
        rows.append(({vo: inverse4, s: 1 - error4 / 2}, (1 + error4 / 2) * source["e4"]))
        # summing node s4
        rows.append(({x: 1 / self.r4a_ohm, u: 1 / self.r4b_ohm, vo: yf4,
                      s: -1 / self.r4a_ohm - 1 / self.r4b_ohm - yf4}, -source["s4"]))
        return solve_linear(rows, 8)

    def output(self, frequency, tissue, code=MID_CODE, excitation=EXCITATION_V):
        """vout's phasor from vmid for an excitation phasor at vin's generator."""
        return self.solve(frequency, tissue, {"excitation": excitation}, code)[7]

    def noise_sources(self, frequency, tissue):
        """Each source of the chain with its density (V^2/Hz or A^2/Hz) at this frequency."""
        four_kt = 4 * BOLTZMANN * (self.temperature_c + ZERO_CELSIUS)
        summing = 1 / self.r4a_ohm + 1 / self.r4b_ohm + 1 / self.r4f_ohm
        return {
            "excitation": four_kt * self.generator_ohm,
            "e1": self.op1.amplifier.noise_density(frequency),
            "e2": self.op2.noise_density(frequency),
            "e3": self.op3.noise_density(frequency),
            "e4": self.op4.noise_density(frequency),
            "tissue": four_kt * tissue.impedance(frequency).real,
            "rf2": four_kt / self.rf2_ohm,
            "rf3": four_kt / self.rf3_ohm,
            "s4": four_kt * summing,
        }

    def noise_shares(self, frequency, tissue):
        """vout's noise density (V^2/Hz) from each source."""
        shares = {}
        for name, density in self.noise_sources(frequency, tissue).items():
            transfer = self.solve(frequency, tissue, {name: 1})[7]
            shares[name] = abs(transfer) ** 2 * density
        return shares

    def noise_density(self, frequency, tissue):
        return sum(self.noise_shares(frequency, tissue).values())

    def integrated_noise(self, tissue, low=100.0, high=100e3, points=400):
        """rms output noise over a band, trapezoids on a log grid."""
        frequencies = [low * (high / low) ** (index / (points - 1)) for index in range(points)]
        densities = [self.noise_density(frequency, tissue) for frequency in frequencies]
        total = sum((densities[index] + densities[index + 1]) / 2 * (frequencies[index + 1] - frequencies[index])
                    for index in range(points - 1))
        return math.sqrt(total)

    def output_offset(self):
        """vout's DC offset from the four input offsets, tissue and electrodes at DC."""
        tissue = Tissue(0.0)
        offsets = {f"e{index}": amplifier.offset_uv * 1e-6
                   for index, amplifier in enumerate((self.op1.amplifier, self.op2, self.op3, self.op4), 1)}
        return self.solve(0.0, tissue, offsets)[7].real


def solve_linear(rows, size):
    """Gaussian elimination with partial pivoting on sparse complex rows {column: value}, rhs."""
    matrix = [[0j] * size + [complex(rhs)] for _, rhs in rows]
    for row, (coefficients, _) in zip(matrix, rows):
        for column, value in coefficients.items():
            row[column] += value
    if len(matrix) != size:
        raise ValueError(f"{len(matrix)} equations for {size} unknowns")
    for column in range(size):
        pivot = max(range(column, size), key=lambda index: abs(matrix[index][column]))
        if matrix[pivot][column] == 0:
            raise ValueError("the chain's equations are singular")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        for index in range(column + 1, size):
            factor = matrix[index][column] / matrix[column][column]
            if factor:
                matrix[index] = [value - factor * pivot_value for value, pivot_value in zip(matrix[index], matrix[column])]
    result = [0j] * size
    for column in reversed(range(size)):
        known = sum(matrix[column][index] * result[index] for index in range(column + 1, size))
        result[column] = (matrix[column][size] - known) / matrix[column][column]
    return result


def phase_degrees(phasor):
    return math.degrees(cmath.phase(phasor))
