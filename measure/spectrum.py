import math

import numpy as np
from scipy.interpolate import CubicSpline

from measure.errors import MeasureError


class SpectrumError(MeasureError):
    pass


MINIMUM_SAMPLES_PER_PERIOD = 64
MAXIMUM_SAMPLES = 1 << 21
TONE_SHARE = 0.5
# a period count within this fraction of a whole number counts as whole
PERIOD_SLACK = 1e-6
# floor for an ideal source with no harmonics at all
THD_FLOOR = 1e-30


def wrap_degrees(angle):
    return angle - 360.0 * math.ceil((angle - 180.0) / 360.0)


def check_inputs(time, waves, f0):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 4:
        raise SpectrumError("time needs at least four points")
    if not np.all(np.isfinite(time)):
        raise SpectrumError("time holds non-finite values")
    if np.any(np.diff(time) < 0):
        raise SpectrumError("time is not increasing")
    if not (math.isfinite(f0) and f0 > 0):
        raise SpectrumError(f"tone frequency {f0} is not a positive number")
    checked = {}
    for name, wave in waves.items():
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape:
            raise SpectrumError(f"{name} has {wave.size} points, time has {time.size}")
        if not np.all(np.isfinite(wave)):
            raise SpectrumError(f"{name} holds non-finite values")
        checked[name] = wave
    return time, checked


def whole_periods(time, f0, start, stop):
    if start is None:
        start = time[0]
    if stop is None:
        stop = time[-1]
    span = time[-1] - time[0]
    if start < time[0] - 1e-9 * span or stop > time[-1] + 1e-9 * span:
        raise SpectrumError(
            f"window {start:g} to {stop:g} s lies outside the run "
            f"({time[0]:g} to {time[-1]:g} s)"
        )
    periods = math.floor((stop - start) * f0 + PERIOD_SLACK)
    if periods < 1:
        raise SpectrumError(
            f"window {start:g} to {stop:g} s is shorter than one period of {f0:g} Hz"
        )
    return start, periods


def analyse(time, waves, f0, start, stop, count):
    time, waves = check_inputs(time, waves, f0)
    start, periods = whole_periods(time, f0, start, stop)
    stop = start + periods / f0
    first = max(np.searchsorted(time, start, side="right") - 1, 0)
    last = min(np.searchsorted(time, stop, side="left") + 1, time.size)
    keep = np.arange(first, last)
    keep = keep[np.concatenate(([True], np.diff(time[keep]) > 0))]
    if keep.size < 4:
        raise SpectrumError(f"too few time points between {start:g} and {stop:g} s")
    steps = np.diff(time[keep])
    rate = 1.0 / steps.max()
    if count * f0 > rate / 2:
        raise SpectrumError(
            f"harmonic {count} at {count * f0:g} Hz lies above half the sample rate "
            f"({rate / 2:g} Hz, from the largest time step {steps.max():g} s)"
        )
    per_period = max(MINIMUM_SAMPLES_PER_PERIOD, math.ceil(1.0 / (f0 * np.median(steps))))
    per_period = min(per_period, max(MINIMUM_SAMPLES_PER_PERIOD, MAXIMUM_SAMPLES // periods))
    samples = periods * per_period
    grid = start + np.arange(samples) / (per_period * f0)
    grid = np.clip(grid, time[keep[0]], time[keep[-1]])
    phasors = {}
    shares = {}
    for name, wave in waves.items():
        uniform = CubicSpline(time[keep], wave[keep])(grid)
        spectrum = np.fft.rfft(uniform) * 2.0 / samples
        phasors[name] = spectrum[periods * np.arange(count + 1)]
        phasors[name][0] /= 2.0
        ac_power = np.mean((uniform - uniform.mean()) ** 2)
        tone_power = abs(phasors[name][1]) ** 2 / 2.0
        shares[name] = tone_power / ac_power if ac_power > 0 else 0.0
    return phasors, shares


def harmonics(time, wave, f0, start=None, stop=None, count=9):
    phasors, _ = analyse(time, {"wave": wave}, f0, start, stop, count)
    return phasors["wave"]


def require_tone(name, share, where=""):
    if share < TONE_SHARE:
        raise SpectrumError(f"{name} shows no tone at the given frequency{where}")


def tone(time, vin, voutp, voutn, f0, start=None, stop=None):
    waves = {"in": vin, "outp": voutp, "outn": voutn}
    phasors, shares = analyse(time, waves, f0, start, stop, 1)
    require_tone("in", shares["in"])
    source = phasors["in"][1]
    positive = phasors["outp"][1]
    negative = phasors["outn"][1]
    for name, value in (("outp", positive), ("outn", negative)):
        if abs(value) == 0:
            raise SpectrumError(f"{name} carries nothing at the given frequency")
    difference = positive - negative
    if abs(difference) == 0:
        raise SpectrumError("outp - outn carries nothing at the given frequency")
    # positive when outp leads outn by more than 180 degrees
    signed_phase = wrap_degrees(
        math.degrees(np.angle(positive) - np.angle(negative)) - 180.0
    )
    signed_imbalance = 20.0 * math.log10(abs(positive) / abs(negative))
    return {
        "gain_db": 20.0 * math.log10(abs(difference) / abs(source)),
        "phase_err_deg": abs(signed_phase),
        "phase_err_signed_deg": signed_phase,
        "imb_db": abs(signed_imbalance),
        "imb_signed_db": signed_imbalance,
    }


def thd(time, voutp, voutn, f0, start=None, stop=None, count=9):
    difference = np.asarray(voutp, dtype=float) - np.asarray(voutn, dtype=float)
    phasors, shares = analyse(time, {"outp - outn": difference}, f0, start, stop, count)
    require_tone("outp - outn", shares["outp - outn"])
    spectrum = phasors["outp - outn"]
    fundamental = abs(spectrum[1]) ** 2
    distortion = np.sum(np.abs(spectrum[2:]) ** 2) / fundamental
    return {
        "thd_dbc": 10.0 * math.log10(max(distortion, THD_FLOOR)),
        "fund_vpp": 2.0 * abs(spectrum[1]),
    }


def on_bit_windows(bits, bit, f0, start, stop):
    if not bits or set(bits) - {"0", "1"}:
        raise SpectrumError(f"bit pattern {bits!r} must be a string of 0 and 1")
    if not (math.isfinite(bit) and bit > 0):
        raise SpectrumError(f"bit length {bit} is not a positive number")
    periods = math.floor(bit / 2 * f0 + PERIOD_SLACK)
    if periods < 1:
        raise SpectrumError(f"the middle half of a {bit:g} s bit holds no whole period")
    slack = PERIOD_SLACK * bit
    first = math.ceil((start - bit / 4 - slack) / bit)
    last = math.floor((stop - 3 * bit / 4 + slack) / bit)
    offset = (bit / 2 - periods / f0) / 2
    windows = []
    for index in range(max(first, 0), last + 1):
        if bits[index % len(bits)] == "1":
            begin = index * bit + bit / 4 + offset
            windows.append((begin, begin + periods / f0))
    return windows


def burst(time, vin, voutp, voutn, f0, bits, bit, start=None, stop=None):
    time = np.asarray(time, dtype=float)
    if time.size < 4:
        raise SpectrumError("time needs at least four points")
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    windows = on_bit_windows(bits, bit, f0, start, stop)
    if not windows:
        raise SpectrumError(f"no on bit lies within {start:g} to {stop:g} s")
    difference = np.asarray(voutp, dtype=float) - np.asarray(voutn, dtype=float)
    gains = []
    silent = 0
    for begin, end in windows:
        waves = {"in": vin, "out": difference}
        phasors, shares = analyse(time, waves, f0, begin, end, 1)
        require_tone("in", shares["in"], f" in the on bit at {begin:g} s")
        if shares["out"] < TONE_SHARE:
            silent += 1
        with np.errstate(divide="ignore"):
            gains.append(20.0 * np.log10(abs(phasors["out"][1]) / abs(phasors["in"][1])))
    # the median stands only while most on bits carry the tone
    if 2 * silent >= len(windows):
        raise SpectrumError(
            f"outp - outn shows no tone in {silent} of {len(windows)} on bits"
        )
    return {"gain_db": float(np.median(gains)), "on_bits": len(windows)}
