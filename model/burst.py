import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class BurstError(Exception):
    pass


CARRIER = 10e6
# 32 samples a carrier period, Nyquist well above the model's 100 MHz corner
SAMPLE_RATE = 320e6
BIT_TIME = 0.5e-6
BANDWIDTH = 4e6
PREAMBLE_BITS = 512
ADDRESS_BITS = 3584
ADDRESS_SEED = 2026
NOISE_SEED = 1
# a ratio within this of a whole number counts as whole
WHOLE_SLACK = 1e-6
# fewer frequency bins than this in the band give no usable noise power
MINIMUM_BAND_BINS = 16


@dataclass(frozen=True)
class BurstResult:
    """Figures in V and dB; signal_share is the in-band part of the output signal power over the on bits."""

    corner: object
    level_v: float
    bandwidth_hz: float
    seed: int
    on_bits: int
    bit_count: int
    snr_db: float
    expected_snr_db: float
    signal_share: float
    output_amplitude_v: float
    output_noise_rms_v: float
    noise_density_v: float
    time: np.ndarray = field(repr=False)
    signal: np.ndarray = field(repr=False)
    noise: np.ndarray = field(repr=False)
    output: np.ndarray = field(repr=False)


def wake_up_bits(preamble=PREAMBLE_BITS, address=ADDRESS_BITS, seed=ADDRESS_SEED):
    """1010...10 preamble, then a fixed pseudo-random address."""
    for name, count in (("preamble", preamble), ("address", address)):
        if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 0:
            raise BurstError(f"{name} length {count!r} is not a whole number of bits")
    if preamble + address == 0:
        raise BurstError("the pattern has no bits")
    head = (np.arange(preamble) + 1) % 2
    tail = np.random.default_rng(seed).integers(0, 2, address)
    return np.concatenate((head, tail)).astype(np.int8)


def check_bits(bits):
    if isinstance(bits, str):
        if not bits:
            raise BurstError("bit pattern is empty")
        stray = sorted(set(bits) - {"0", "1"})
        if stray:
            raise BurstError(f"bit pattern holds {''.join(stray)!r}; only 0 and 1 are bits")
        array = np.frombuffer(bits.encode(), dtype=np.uint8) - ord("0")
    else:
        try:
            array = np.asarray(bits)
        except (TypeError, ValueError) as error:
            raise BurstError(f"bit pattern is not a sequence of 0 and 1 ({error})") from None
        if array.ndim != 1:
            raise BurstError(f"bit pattern has shape {array.shape}, not a flat sequence")
        if array.size == 0:
            raise BurstError("bit pattern is empty")
        if array.dtype.kind not in "biuf":
            raise BurstError(f"bit pattern holds {array.dtype} values, not 0 and 1")
        stray = np.flatnonzero((array != 0) & (array != 1))
        if stray.size:
            raise BurstError(
                f"bit pattern holds {array[stray[0]]!r} at bit {stray[0]}; only 0 and 1 are bits"
            )
    if not array.any():
        raise BurstError("bit pattern has no on bits, so there is no signal to measure")
    return array.astype(np.int8)


def positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise BurstError(f"{name} {value!r} is not a number") from None
    if not (math.isfinite(number) and number > 0):
        raise BurstError(f"{name} {value!r} is not a positive number")
    return number


def whole(name, ratio):
    count = round(ratio)
    if count < 1 or abs(ratio - count) > WHOLE_SLACK * count:
        raise BurstError(f"{name} is {ratio:.9g}, not a whole number")
    return count


def response(model, name, frequency):
    method = getattr(model, name, None)
    if not callable(method):
        raise BurstError(f"model has no {name}(frequency)")
    values = np.asarray(method(frequency.copy()))
    if values.shape != frequency.shape:
        raise BurstError(
            f"model {name} returned shape {values.shape} for {frequency.size} frequencies"
        )
    if values.dtype.kind not in "biufc":
        raise BurstError(f"model {name} returned {values.dtype} values, not numbers")
    bad = ~np.isfinite(values)
    if bad.any():
        raise BurstError(
            f"model {name} is not finite at {frequency[bad][0]:.6g} Hz "
            f"({np.count_nonzero(bad)} of {frequency.size} points)"
        )
    return values


def density(model, frequency):
    values = response(model, "noise_in", frequency)
    if np.iscomplexobj(values):
        raise BurstError("model noise_in returned complex values, not a density")
    if np.any(values < 0):
        raise BurstError("model noise_in returned a negative density")
    return values.astype(float)


class Record:
    """One burst record through one model: the noise once, the signal at each level."""

    def __init__(self, model, bits=None, bit_time=BIT_TIME, bandwidth=BANDWIDTH, carrier=CARRIER, sample_rate=SAMPLE_RATE, seed=NOISE_SEED):
        self.corner = getattr(model, "corner", None)
        self.bits = check_bits(wake_up_bits() if bits is None else bits)
        bit_time = positive("bit time", bit_time)
        self.bandwidth = positive("bandwidth", bandwidth)
        carrier = positive("carrier", carrier)
        sample_rate = positive("sample rate", sample_rate)
        if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 0:
            raise BurstError(f"seed {seed!r} is not a whole number")
        self.seed = int(seed)
        low = carrier - self.bandwidth / 2
        high = carrier + self.bandwidth / 2
        if low <= 0 or high >= sample_rate / 2:
            raise BurstError(
                f"band {low:.6g} to {high:.6g} Hz does not fit between 0 Hz and "
                f"the Nyquist frequency {sample_rate / 2:.6g} Hz"
            )
        per_period = whole("samples per carrier period", sample_rate / carrier)
        per_bit = whole("samples per bit", bit_time * sample_rate)
        size = per_bit * self.bits.size
        self.size = size
        self.time = np.arange(size) / sample_rate
        self.on = np.repeat(self.bits.astype(bool), per_bit)
        # phase from the sample count within a period, exact over long records
        self.keyed = self.on * np.cos(2 * np.pi * (np.arange(size) % per_period) / per_period)

        frequency = np.fft.rfftfreq(size, 1 / sample_rate)
        self.band = (frequency >= low) & (frequency < high)
        if np.count_nonzero(self.band) < MINIMUM_BAND_BINS:
            raise BurstError(
                f"band of {self.bandwidth:.6g} Hz holds {np.count_nonzero(self.band)} bins "
                f"of {sample_rate / size:.6g} Hz; lengthen the pattern or widen the band"
            )
        self.gain = response(model, "gain", frequency).astype(complex)
        # dc noise left at zero: a flicker model may be infinite there
        shape = np.zeros(frequency.size)
        shape[1:] = density(model, frequency[1:])

        # white sequence of density e at rate fs has variance e^2 fs / 2
        white = np.random.default_rng(self.seed).standard_normal(size)
        noise_spectrum = np.fft.rfft(white) * shape * math.sqrt(sample_rate / 2) * self.gain
        self.noise = np.fft.irfft(noise_spectrum, size)
        in_band = np.fft.irfft(noise_spectrum * self.band, size)
        self.noise_power = float(np.mean(in_band**2))
        if not (math.isfinite(self.noise_power) and self.noise_power > 0):
            raise BurstError("no noise at the output in band, so the SNR has no value")
        self.density_at_carrier = float(density(model, np.array([carrier]))[0])
        if self.density_at_carrier == 0:
            raise BurstError(f"model noise_in is zero at the carrier {carrier:.6g} Hz")

    def result(self, level):
        level = positive("input level", level)
        spectrum = np.fft.rfft(level * self.keyed) * self.gain
        signal = np.fft.irfft(spectrum, self.size)
        in_band = np.fft.irfft(spectrum * self.band, self.size)
        on_power = float(np.mean(in_band[self.on] ** 2))
        full_power = float(np.mean(signal[self.on] ** 2))
        if not (math.isfinite(on_power) and on_power > 0):
            raise BurstError("no signal at the output in band, so the SNR has no value")
        expected = (level**2 / 2) / (self.density_at_carrier**2 * self.bandwidth)
        figures = {
            "snr_db": 10 * math.log10(on_power / self.noise_power),
            "expected_snr_db": 10 * math.log10(expected),
            "signal_share": on_power / full_power,
            "output_amplitude_v": math.sqrt(2 * full_power),
            "output_noise_rms_v": math.sqrt(self.noise_power),
        }
        for name, value in figures.items():
            if not math.isfinite(value):
                raise BurstError(f"{name} came out {value!r}")
        return BurstResult(
            corner=self.corner,
            level_v=level,
            bandwidth_hz=self.bandwidth,
            seed=self.seed,
            on_bits=int(np.count_nonzero(self.bits)),
            bit_count=int(self.bits.size),
            noise_density_v=self.density_at_carrier,
            time=self.time,
            signal=signal,
            noise=self.noise,
            output=signal + self.noise,
            **figures,
        )


def run(model, level, **settings):
    """OOK burst of input peak level (V) through the model; SNR in the band about the carrier."""
    return Record(model, **settings).result(level)


def sweep(model, levels, **settings):
    """Rows (level_v, snr_db), one a level, all with the same noise record."""
    levels = list(levels)
    if not levels:
        raise BurstError("no input levels to sweep")
    record = Record(model, **settings)
    rows = []
    for level in levels:
        result = record.result(level)
        rows.append((result.level_v, result.snr_db))
    return rows


def write_sweep(path, rows):
    """CSV file with header level_v,snr_db."""
    rows = list(rows)
    if not rows:
        raise BurstError("no rows to write")
    lines = ["level_v,snr_db"]
    for row in rows:
        try:
            level, snr = (float(value) for value in row)
        except (TypeError, ValueError):
            raise BurstError(f"row {row!r} is not a pair of numbers (level_v, snr_db)") from None
        if not (math.isfinite(level) and math.isfinite(snr)):
            raise BurstError(f"row {row!r} holds a non-finite value")
        lines.append(f"{level:.9g},{snr:.4f}")
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path
