import math

import numpy as np
import pytest

from model.burst import BurstError, run, sweep, wake_up_bits, write_sweep

LEVEL = 1e-3
DENSITY = 10e-9


class Flat:
    corner = "tt"

    def __init__(self, gain=2.0, density=DENSITY):
        self.value = gain
        self.density = density

    def gain(self, frequency):
        return np.full(frequency.shape, self.value, dtype=complex)

    def noise_in(self, frequency):
        return np.full(frequency.shape, self.density)


class Delay(Flat):
    def __init__(self, samples, sample_rate=320e6):
        super().__init__()
        self.delay = samples / sample_rate

    def gain(self, frequency):
        return 2.0 * np.exp(-2j * np.pi * frequency * self.delay)


class Broken(Flat):
    def __init__(self, part, fault):
        super().__init__()
        self.part = part
        self.fault = fault

    def gain(self, frequency):
        return self.spoil("gain", super().gain(frequency))

    def noise_in(self, frequency):
        return self.spoil("noise_in", super().noise_in(frequency))

    def spoil(self, part, values):
        if part != self.part:
            return values
        if self.fault == "scalar":
            return values[0]
        values = values.copy()
        values[-1] = np.nan if self.fault == "nan" else np.inf
        return values


def analytic_db(level, density, bandwidth):
    return 10 * math.log10((level**2 / 2) / (density**2 * bandwidth))


def test_flat_model_gives_analytic_snr():
    result = run(Flat(), LEVEL)
    expected = analytic_db(LEVEL, DENSITY, 4e6)
    assert result.expected_snr_db == pytest.approx(expected, abs=1e-9)
    assert result.snr_db == pytest.approx(expected, abs=0.5)
    # the rest is the keyed sidebands outside 4 MHz, which the share counts
    share_db = 10 * math.log10(result.signal_share)
    assert -0.5 < share_db < 0
    assert result.snr_db == pytest.approx(expected + share_db, abs=0.2)
    assert result.output_amplitude_v == pytest.approx(2 * LEVEL, rel=1e-9)
    assert result.output_noise_rms_v == pytest.approx(2 * DENSITY * math.sqrt(4e6), rel=0.03)


def test_wide_band_keeps_whole_signal():
    result = run(Flat(), LEVEL, bandwidth=16e6)
    assert result.snr_db == pytest.approx(analytic_db(LEVEL, DENSITY, 16e6), abs=0.25)


def test_gain_cancels_and_noise_scales():
    base = run(Flat(), LEVEL)
    higher_gain = run(Flat(gain=5.0), LEVEL)
    noisier = run(Flat(density=2 * DENSITY), LEVEL)
    assert higher_gain.snr_db == pytest.approx(base.snr_db, abs=1e-9)
    assert noisier.snr_db == pytest.approx(base.snr_db - 20 * math.log10(2), abs=1e-9)


def test_double_level_adds_six_db():
    rows = sweep(Flat(), [0.5e-3, 1e-3, 2e-3])
    assert [level for level, _ in rows] == [0.5e-3, 1e-3, 2e-3]
    steps = np.diff([snr for _, snr in rows])
    assert steps == pytest.approx([20 * math.log10(2)] * 2, abs=1e-6)
    assert rows[1][1] == pytest.approx(run(Flat(), 1e-3).snr_db, abs=1e-9)


def test_delay_shifts_waveform_only():
    straight = run(Flat(), LEVEL)
    delayed = run(Delay(3), LEVEL)
    assert np.allclose(delayed.signal, np.roll(straight.signal, 3), atol=1e-15)
    assert np.allclose(delayed.noise, np.roll(straight.noise, 3), atol=1e-15)
    assert np.array_equal(delayed.output, delayed.signal + delayed.noise)


def test_same_seed_repeats_other_seed_differs():
    first = run(Flat(), LEVEL, seed=7)
    again = run(Flat(), LEVEL, seed=7)
    other = run(Flat(), LEVEL, seed=8)
    assert again.snr_db == first.snr_db
    assert np.array_equal(again.output, first.output)
    assert other.snr_db != first.snr_db
    assert not np.array_equal(other.noise, first.noise)


def test_wake_up_pattern():
    bits = wake_up_bits()
    assert bits.size >= 2000
    assert list(bits[:8]) == [1, 0, 1, 0, 1, 0, 1, 0]
    assert np.array_equal(bits, wake_up_bits())
    assert set(np.unique(bits)) == {0, 1}


def test_given_pattern_forms_agree():
    text = run(Flat(), LEVEL, bits="1011" * 64)
    listed = run(Flat(), LEVEL, bits=[1, 0, 1, 1] * 64)
    assert text.snr_db == listed.snr_db
    assert (text.on_bits, text.bit_count) == (192, 256)


@pytest.mark.parametrize("part", ["gain", "noise_in"])
@pytest.mark.parametrize("fault", ["nan", "inf", "scalar"])
def test_broken_model_fails(part, fault):
    with pytest.raises(BurstError, match=f"model {part}"):
        run(Broken(part, fault), LEVEL)


def test_model_without_noise_fails():
    class Silent(Flat):
        noise_in = None

    with pytest.raises(BurstError, match="noise_in"):
        run(Silent(), LEVEL)
    with pytest.raises(BurstError, match="no noise"):
        run(Flat(density=0.0), LEVEL)


@pytest.mark.parametrize(
    "bits, message",
    [
        ("", "empty"),
        ([], "empty"),
        ("10x1", "only 0 and 1"),
        ("1 0 1", "only 0 and 1"),
        ([1, 0, 2], "only 0 and 1"),
        ([1, 0.5], "only 0 and 1"),
        ([[1, 0], [0, 1]], "flat"),
        (["1", "0"], "not 0 and 1"),
        ("0000", "no on bits"),
    ],
)
def test_bad_pattern_fails(bits, message):
    with pytest.raises(BurstError, match=message):
        run(Flat(), LEVEL, bits=bits)


@pytest.mark.parametrize(
    "options, message",
    [
        ({"level": 0}, "input level"),
        ({"level": -1e-3}, "input level"),
        ({"level": math.nan}, "input level"),
        ({"bandwidth": 0}, "bandwidth"),
        ({"bit_time": -0.5e-6}, "bit time"),
        ({"bit_time": 0.33e-6}, "samples per bit"),
        ({"bandwidth": 20e6}, "does not fit"),
        ({"sample_rate": 20e6}, "does not fit"),
        ({"sample_rate": 75e6}, "samples per carrier period"),
        ({"bandwidth": 1e3}, "lengthen the pattern"),
    ],
)
def test_bad_setting_fails(options, message):
    options = {"level": LEVEL, **options}
    with pytest.raises(BurstError, match=message):
        run(Flat(), **options)


def test_sweep_csv(tmp_path):
    rows = sweep(Flat(), [1e-4, 1e-3], bits="10" * 256)
    path = write_sweep(tmp_path / "snr.csv", rows)
    lines = path.read_text().splitlines()
    assert lines[0] == "level_v,snr_db"
    assert len(lines) == 3
    for line, (level, snr) in zip(lines[1:], rows):
        written = [float(value) for value in line.split(",")]
        assert written == pytest.approx([level, snr], abs=1e-4)
    with pytest.raises(BurstError):
        write_sweep(tmp_path / "empty.csv", [])
    with pytest.raises(BurstError):
        write_sweep(tmp_path / "bad.csv", [(1e-3, math.nan)])
    with pytest.raises(BurstError):
        sweep(Flat(), [])
