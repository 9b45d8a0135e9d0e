import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq, least_squares

from model.errors import BlockError

SPOT = 10e6
PHASE_FREQUENCY = 20e6
GAIN_FREQUENCY = 1e6
# the specification's source resistance at IN
SOURCE_RESISTANCE = 1e3
BOLTZMANN = 1.380649e-23


@dataclass
class Path:
    """a gain behind a pole pair and a delay: g exp(-s delay) / (1 + s / (w0 q) + (s / w0)^2), w0 = 2 pi natural"""

    gain: float
    natural: float
    quality: float
    delay: float

    def __call__(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        w0 = 2 * np.pi * self.natural
        return self.gain * np.exp(-s * self.delay) / (1 + s / (w0 * self.quality) + (s / w0) ** 2)


def fit_path(frequency, response, low=5e6, high=300e6):
    """the pole pair and delay through a measured response between two frequencies

    the band starts above the paths' slow doublets of a few MHz, which move the phase below 5 MHz by under a degree
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    keep = (frequency >= low) & (frequency <= high)
    frequency, response = frequency[keep], response[keep]
    if frequency.size < 8 or not np.all(np.isfinite(response)) or np.any(response == 0):
        raise BlockError("a path response is too short or holds zeros")
    first = response[0]
    sign = 1.0 if first.real >= 0 else -1.0

    def error(values):
        trial = Path(sign * values[0], values[1], values[2], values[3])(frequency)
        return np.concatenate([(trial - response).real, (trial - response).imag]) / abs(first)

    start = (abs(first), 2 * high, 0.7, 0.0)
    bounds = ([0, frequency[0], 0.05, -1e-8], [np.inf, 1e12, 20, 1e-8])
    result = least_squares(error, start, bounds=bounds, x_scale=(abs(first), high, 1, 1e-10))
    if not result.success:
        raise BlockError(f"the path fit did not converge: {result.message}")
    return Path(sign * result.x[0], *result.x[1:])


def at(columns, name, frequency):
    index = int(np.argmin(abs(columns["frequency"] - frequency)))
    if not math.isclose(columns["frequency"][index], frequency, rel_tol=0.02):
        raise BlockError(f"the sweep of {name} has no point near {frequency:g} Hz")
    return columns[name][index]


@dataclass
class Parameters:
    """block figures of one corner"""

    corner: str
    follower_gain: float
    main_path: Path
    mirrored_path: Path
    core_conductance: float
    core_capacitance: float
    load_resistance: float
    load_capacitance: float
    buffer: Path
    core_noise: float
    bias_noise: float
    load_noise: float
    buffer_noise: float
    core_offset: list = field(default_factory=list)
    buffer_offset: list = field(default_factory=list)
    load_offset: float = 0.0
    # the auto-reference low-pass from IN to REF; REF open or driven
    reference_resistance: float = math.inf
    reference_capacitance: float = 0.0
    reference_open: bool = False
    kelvin: float = 300.15


class Model:
    def __init__(self, parameters):
        self.parameters = parameters
        self.corner = parameters.corner

    # inputs
    def inputs(self, frequency):
        """IN and REF per volt of the source: the low-pass R, C from IN to REF behind the source's Rs

        driven REF: IN = R / (Rs + R), REF = 0; open REF: IN = (R + Zc) / (Rs + R + Zc), REF = Zc / (Rs + R + Zc)
        """
        p = self.parameters
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        r = p.reference_resistance
        if math.isinf(r):
            return np.ones_like(s), np.zeros_like(s)
        if not p.reference_open:
            return np.ones_like(s) * r / (SOURCE_RESISTANCE + r), np.zeros_like(s)
        # at dc the open REF sits at IN's level: y = 1 / Zc = 0 gives IN = REF = 1
        y = s * p.reference_capacitance
        total = (SOURCE_RESISTANCE + r) * y + 1
        return ((r * y + 1) / total, 1 / total)

    # paths
    def currents(self, frequency):
        """currents into LP and LN per volt of the source; the replica's paths are the main cell's, outputs swapped"""
        p = self.parameters
        main, mirrored = p.main_path(frequency), p.mirrored_path(frequency)
        vin, vref = self.inputs(frequency)
        return main * vin + mirrored * vref, mirrored * vin + main * vref

    def transconductance(self, frequency):
        """differential current (i_P - i_N) / 2 into the load per volt of the source"""
        positive, negative = self.currents(frequency)
        return (positive - negative) / 2

    def load(self, frequency):
        """differential impedance at LP, LN: two loads with the buffers and wires, against the core's output"""
        p = self.parameters
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        load = 2 * p.load_resistance / (1 + s * p.load_resistance * p.load_capacitance)
        core = p.core_conductance + s * p.core_capacitance
        return 1 / (1 / load + core / 2)

    def gain(self, frequency):
        return self.transconductance(frequency) * self.load(frequency) * self.parameters.buffer(frequency)

    def gain_product(self):
        """2 A_in gm R_L A_buf at 1 MHz, term by term"""
        p = self.parameters
        gm = abs(self.transconductance(GAIN_FREQUENCY)) / p.follower_gain
        load = abs(self.load(GAIN_FREQUENCY)) / 2
        return {"a_in": p.follower_gain, "gm": gm, "r_l": load, "a_buf": abs(p.buffer(GAIN_FREQUENCY)),
                "gain": 2 * p.follower_gain * gm * load * abs(p.buffer(GAIN_FREQUENCY))}

    def gain_db(self):
        return 20 * math.log10(abs(self.gain(GAIN_FREQUENCY)))

    def bandwidth(self):
        reference = abs(self.gain(GAIN_FREQUENCY)) / math.sqrt(2)
        edge = lambda frequency: abs(self.gain(frequency)) - reference
        if edge(10e9) > 0:
            raise BlockError("the model's gain does not fall 3 dB below 10 GHz")
        return brentq(edge, GAIN_FREQUENCY, 10e9)

    # balance
    def phase_error(self, frequency=PHASE_FREQUENCY):
        """degrees from opposite phase between the outputs, which follow the two paths"""
        positive, negative = self.currents(frequency)
        return math.degrees(np.angle(positive / -negative))

    def imbalance(self, frequency=PHASE_FREQUENCY):
        positive, negative = self.currents(frequency)
        return 20 * math.log10(abs(positive / negative))

    # noise
    def noise_terms(self, frequency=SPOT):
        """input-referred density of each block, V/rtHz"""
        p = self.parameters
        transconductance = abs(self.transconductance(frequency))
        node = transconductance * abs(self.load(frequency))
        return {
            "core": p.core_noise,
            "bias": p.bias_noise,
            "load": p.load_noise / transconductance,
            "buffers": math.sqrt(2) * p.buffer_noise / node,
            "reference": self.reference_noise(frequency),
        }

    def reference_noise(self, frequency=SPOT):
        """the low-pass resistor's density at the input: its 4kTR in series, seen as IN - REF per volt of the source

        driven REF: Rs / (Rs + R); open REF: |Rs + Zc| / |Rs + R + Zc|
        """
        p = self.parameters
        r = p.reference_resistance
        if math.isinf(r):
            return 0.0
        density = math.sqrt(4 * BOLTZMANN * p.kelvin * r)
        if not p.reference_open:
            return density * SOURCE_RESISTANCE / (SOURCE_RESISTANCE + r)
        y = 2j * np.pi * np.asarray(frequency, dtype=float) * p.reference_capacitance
        return density * np.abs(SOURCE_RESISTANCE * y + 1) / np.abs((SOURCE_RESISTANCE + r) * y + 1)

    def noise_in(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        terms = self.noise_terms(frequency)
        return np.sqrt(sum(np.asarray(value) ** 2 for value in terms.values())) * np.ones_like(frequency)

    # offset
    def offset_terms(self):
        """output sigma of each device group, V"""
        p = self.parameters
        # a differential current into the loads reaches the outputs through the loads and buffers alone
        scale = abs(self.load(0.0) * p.buffer(0.0)) / 2
        terms = {}
        for label, current in p.core_offset:
            terms[label] = terms.get(label, 0.0) + (scale * current) ** 2
        for label, voltage in p.buffer_offset:
            terms[label] = terms.get(label, 0.0) + 2 * voltage**2
        terms["sb_load loads"] = p.load_offset**2
        return {label: math.sqrt(value) for label, value in terms.items()}

    def offset_sigma(self):
        return math.sqrt(sum(value**2 for value in self.offset_terms().values()))
