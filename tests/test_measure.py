import itertools
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, RawFileError, burst, read, thd, tone, worst
from measure.corners import CornerError
from measure.rawfile import FormatError, MissingFileError, MissingVariableError, TruncatedError
from measure.spectrum import SpectrumError, harmonics, wrap_degrees

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NODES = ("time", "v(in)", "v(outp)", "v(outn)")
F0 = 20e6
OMEGA = 2 * math.pi * F0


def write_raw(path, vectors, ascii=False):
    names = list(vectors)
    table = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    lines = [
        "Title: synthetic",
        "Date: Thu Jan  1 00:00:00  2026",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(table)}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        lines.append(f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}")
    if ascii:
        lines.append("Values:")
        text = "\n".join(lines) + "\n"
        for point, row in enumerate(table):
            text += f" {point}\t{row[0]:.15e}\n"
            text += "".join(f"\t{value:.15e}\n" for value in row[1:]) + "\n"
        Path(path).write_text(text)
    else:
        lines.append("Binary:")
        header = ("\n".join(lines) + "\n").encode()
        Path(path).write_bytes(header + table.astype("<f8").tobytes())


def uneven_time(stop, smallest=0.1e-9, largest=0.9e-9, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(smallest, largest, int(stop / smallest) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[: np.searchsorted(time, stop) + 1]


def balun_waves(time, gain_positive=1.1, gain_negative=0.9, shift=-0.2, skew_deg=2.0):
    phase = OMEGA * time + 0.3
    vin = 0.9 + 0.1 * np.cos(phase)
    voutp = 0.9 + 0.1 * gain_positive * np.cos(phase + shift)
    voutn = 0.9 + 0.1 * gain_negative * np.cos(phase + shift - math.pi - math.radians(skew_deg))
    return vin, voutp, voutn


def expected_gain(gain_positive, gain_negative, skew_deg):
    positive = gain_positive
    negative = gain_negative * np.exp(-1j * (math.pi + math.radians(skew_deg)))
    return 20 * math.log10(abs(positive - negative))


def run(*arguments, environment=None):
    variables = dict(os.environ)
    variables.pop("SIGNOFF_DIR", None)
    variables.update(environment or {})
    return subprocess.run(
        [sys.executable, "-m", "measure", *arguments],
        cwd=ROOT,
        env=variables,
        capture_output=True,
        text=True,
        timeout=60,
    )


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = [line.split(" = ") for line in result.stdout.splitlines()]
    return {name: float(value) for name, value in pairs}


@pytest.mark.parametrize("even", [True, False])
def test_tone_known_gain_phase_imbalance(even):
    time = np.arange(0, 600e-9, 0.5e-9) if even else uneven_time(600e-9)
    vin, voutp, voutn = balun_waves(time)
    # 10.34 periods: the window is trimmed to 10
    result = tone(time, vin, voutp, voutn, F0, 30e-9, 547e-9)
    assert result["gain_db"] == pytest.approx(expected_gain(1.1, 0.9, 2.0), abs=1e-3)
    assert result["phase_err_signed_deg"] == pytest.approx(2.0, abs=1e-3)
    assert result["phase_err_deg"] == pytest.approx(2.0, abs=1e-3)
    assert result["imb_signed_db"] == pytest.approx(20 * math.log10(1.1 / 0.9), abs=1e-3)
    assert result["imb_db"] == pytest.approx(20 * math.log10(1.1 / 0.9), abs=1e-3)


def test_tone_ideal_balun_is_six_db():
    time = uneven_time(400e-9, seed=2)
    vin, voutp, voutn = balun_waves(time, 1.0, 1.0, 0.7, 0.0)
    result = tone(time, vin, voutp, voutn, F0, 100e-9, 400e-9)
    assert result["gain_db"] == pytest.approx(20 * math.log10(2), abs=1e-3)
    assert result["phase_err_deg"] == pytest.approx(0, abs=1e-3)
    assert result["imb_db"] == pytest.approx(0, abs=1e-4)


def test_swap_flips_signed_figures_only():
    time = uneven_time(400e-9, seed=3)
    vin, voutp, voutn = balun_waves(time, 1.05, 0.97, 0.4, -2.5)
    straight = tone(time, vin, voutp, voutn, F0, 50e-9, 400e-9)
    swapped = tone(time, vin, voutn, voutp, F0, 50e-9, 400e-9)
    assert straight["phase_err_signed_deg"] == pytest.approx(-2.5, abs=1e-3)
    assert swapped["phase_err_signed_deg"] == pytest.approx(2.5, abs=1e-3)
    assert straight["imb_signed_db"] == pytest.approx(20 * math.log10(1.05 / 0.97), abs=1e-3)
    assert swapped["imb_signed_db"] == pytest.approx(-straight["imb_signed_db"], abs=1e-9)
    for name in ("phase_err_deg", "imb_db", "gain_db"):
        assert swapped[name] == pytest.approx(straight[name], abs=1e-6)


@pytest.mark.parametrize(
    "angle, wrapped",
    [(0, 0), (180, 180), (-180, 180), (190, -170), (-190, 170), (540, 180), (-359, 1)],
)
def test_wrap_degrees(angle, wrapped):
    assert wrap_degrees(angle) == pytest.approx(wrapped)


def distorted(time, second=0.004, third=0.002):
    phase = OMEGA * time
    difference = 0.4 * np.cos(phase) + second * np.cos(2 * phase + 0.5) + third * np.cos(3 * phase - 1)
    common = 0.9 + 0.01 * np.cos(2 * phase)
    return common + difference / 2, common - difference / 2


def test_thd_known_harmonics():
    time = uneven_time(400e-9, seed=4)
    voutp, voutn = distorted(time)
    result = thd(time, voutp, voutn, F0, 20e-9, 400e-9)
    expected = 10 * math.log10((0.004**2 + 0.002**2) / 0.4**2)
    assert result["thd_dbc"] == pytest.approx(expected, abs=0.02)
    assert result["fund_vpp"] == pytest.approx(0.8, rel=1e-4)


def test_thd_counts_ninth_harmonic():
    time = uneven_time(400e-9, seed=5)
    phase = OMEGA * time
    voutp = 0.2 * np.cos(phase) + 0.002 * np.cos(9 * phase)
    result = thd(time, voutp, -voutp, F0, 0, 400e-9)
    assert result["thd_dbc"] == pytest.approx(-40, abs=0.05)
    assert harmonics(time, voutp, F0, 0, 400e-9)[9] == pytest.approx(0.002, abs=1e-5)


def test_thd_harmonic_above_half_sample_rate_fails():
    time = np.arange(0, 400e-9, 3e-9)
    voutp, voutn = distorted(time)
    with pytest.raises(SpectrumError, match="half the sample rate"):
        thd(time, voutp, voutn, F0, 0, 390e-9)
    assert tone(time, 0.1 * np.cos(OMEGA * time), voutp, voutn, F0, 0, 390e-9)["gain_db"] > 0


def test_window_outside_run_fails():
    time = uneven_time(200e-9)
    vin, voutp, voutn = balun_waves(time)
    with pytest.raises(SpectrumError):
        tone(time, vin, voutp, voutn, F0, 100e-9, 300e-9)
    with pytest.raises(SpectrumError):
        tone(time, vin, voutp, voutn, F0, 100e-9, 140e-9)


def keyed(time, bits, bit, gain=2.0, settle=20e-9, amplitude=0.05):
    index = np.floor(time / bit).astype(int)
    gate = np.array([bits[number % len(bits)] == "1" for number in index], dtype=float)
    envelope = np.empty_like(time)
    level = 0.0
    for number in range(index.max() + 1):
        inside = index == number
        target = float(bits[number % len(bits)] == "1")
        envelope[inside] = target + (level - target) * np.exp(-(time[inside] - number * bit) / settle)
        level = target + (level - target) * math.exp(-bit / settle)
    phase = OMEGA * time
    vin = 0.9 + amplitude * gate * np.cos(phase)
    difference = gain * amplitude * envelope * np.cos(phase - 0.5)
    return vin, 0.9 + 0.525 * difference, 0.9 - 0.475 * difference


def test_burst_known_gain():
    time = uneven_time(8e-6, 0.2e-9, 0.8e-9, seed=6)
    vin, voutp, voutn = keyed(time, "1101", 1e-6)
    # one weak bit moves a mean but not the median
    weak = time >= 4e-6
    weak &= time < 5e-6
    voutp[weak] = 0.9 + (voutp[weak] - 0.9) / 2
    voutn[weak] = 0.9 + (voutn[weak] - 0.9) / 2
    result = burst(time, vin, voutp, voutn, F0, "1101", 1e-6, 0, 8e-6)
    assert result["gain_db"] == pytest.approx(20 * math.log10(2), abs=1e-3)
    assert result["on_bits"] == 6


def test_burst_window_selects_bits():
    time = uneven_time(8e-6, 0.2e-9, 0.8e-9, seed=7)
    vin, voutp, voutn = keyed(time, "1101", 1e-6, gain=0.5)
    result = burst(time, vin, voutp, voutn, F0, "1101", 1e-6, 2.1e-6, 3.9e-6)
    assert result["on_bits"] == 1
    assert result["gain_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-3)
    with pytest.raises(SpectrumError, match="no on bit"):
        burst(time, vin, voutp, voutn, F0, "1101", 1e-6, 2.0e-6, 3.0e-6)
    with pytest.raises(SpectrumError, match="no on bit"):
        burst(time, vin, voutp, voutn, F0, "0000", 1e-6, 0, 8e-6)


def test_burst_silent_output_fails():
    time = uneven_time(4e-6, 0.2e-9, 0.8e-9, seed=8)
    vin, voutp, voutn = keyed(time, "1101", 1e-6)
    with pytest.raises(SpectrumError, match="no tone"):
        burst(time, vin, np.full_like(time, 0.9), np.full_like(time, 0.9), F0, "1101", 1e-6)
    with pytest.raises(SpectrumError, match="in shows no tone"):
        burst(time, vin, voutp, voutn, F0, "0110", 1e-6)


@pytest.mark.parametrize(
    "sense, corner, value",
    [("max", "ss", 3.0), ("min", "ff", -4.0), ("abs", "ff", -4.0)],
)
def test_worst_corner_any_order(sense, corner, value):
    figures = {"tt": 1.0, "ss": 3.0, "ff": -4.0}
    for order in itertools.permutations(figures.items()):
        assert worst(dict(order), sense) == (corner, value)
    for pair in itertools.permutations([("tt", 1.0), ("ss", 3.0)]):
        assert worst(dict(pair), sense) == (("ss", 3.0) if sense != "min" else ("tt", 1.0))


def test_worst_corner_ties_are_stable():
    for order in itertools.permutations([("tt", 2.0), ("ss", -2.0), ("ff", 2.0)]):
        assert worst(dict(order), "abs") == ("ff", 2.0)
        assert worst(dict(order), "min") == ("ss", -2.0)
    with pytest.raises(CornerError):
        worst({}, "max")
    with pytest.raises(CornerError):
        worst({"tt": float("nan")}, "max")
    with pytest.raises(CornerError):
        worst({"tt": 1.0}, "worst")


def test_ngspice_binary_and_ascii_agree():
    binary = read(CASES / "balun_rc_binary.raw", NODES)
    text = read(CASES / "balun_rc_ascii.raw", NODES)
    assert set(binary) == set(NODES)
    for name in NODES:
        assert binary[name] == pytest.approx(text[name], abs=1e-12)
    assert binary["time"][0] == 0 and binary["time"][-1] == pytest.approx(150e-9)
    everything = read(CASES / "balun_rc_binary.raw")
    assert list(everything) == list(NODES)


def reference_balun():
    first = 1 / (1 + 1j * OMEGA * 1e-9)
    second = 1 / (1 + 1j * OMEGA * 0.5e-9)
    return first, -0.9 * first * second


def test_ngspice_tone_matches_circuit():
    positive, negative = reference_balun()
    vectors = read(CASES / "balun_rc_binary.raw", NODES)
    result = tone(*(vectors[name] for name in NODES), F0, 50e-9, 150e-9)
    assert result["gain_db"] == pytest.approx(20 * math.log10(abs(positive - negative)), abs=5e-3)
    skew = math.degrees(np.angle(positive) - np.angle(negative)) - 180 + 360
    assert result["phase_err_signed_deg"] == pytest.approx(skew, abs=0.01)
    assert result["imb_signed_db"] == pytest.approx(
        20 * math.log10(abs(positive) / abs(negative)), abs=2e-3
    )


@pytest.mark.parametrize("name", ["balun_rc_ac.raw", "balun_rc_ac_ascii.raw"])
def test_ngspice_complex_ac(name):
    vectors = read(CASES / name, ["frequency", "v(outp)", "v(outn)"])
    frequency = vectors["frequency"]
    assert frequency.dtype == float
    first = 1 / (1 + 2j * np.pi * frequency * 1e-9)
    second = 1 / (1 + 2j * np.pi * frequency * 0.5e-9)
    assert vectors["v(outp)"] == pytest.approx(first, abs=1e-6)
    assert vectors["v(outn)"] == pytest.approx(-0.9 * first * second, abs=1e-6)


def test_missing_variable(tmp_path):
    path = tmp_path / "partial.raw"
    write_raw(path, {"time": np.arange(10.0), "v(in)": np.zeros(10)})
    with pytest.raises(MissingVariableError, match="v\\(outp\\)"):
        read(path, NODES)


def test_second_plot_is_found(tmp_path):
    first = tmp_path / "first.raw"
    second = tmp_path / "second.raw"
    write_raw(first, {"time": np.arange(5.0), "v(x)": np.ones(5)})
    write_raw(second, {"time": np.arange(6.0), "v(in)": np.arange(6.0) * 2}, ascii=True)
    both = tmp_path / "both.raw"
    both.write_bytes(first.read_bytes() + second.read_bytes())
    assert read(both, ["time", "v(in)"])["v(in)"] == pytest.approx(np.arange(6.0) * 2)


def broken_files(folder):
    binary = (CASES / "balun_rc_binary.raw").read_bytes()
    text = (CASES / "balun_rc_ascii.raw").read_bytes()
    made = {}

    def make(name, data):
        made[name] = folder / f"{name}.raw"
        made[name].write_bytes(data)

    make("binary_cut_block", binary[: len(binary) - 100])
    make("binary_cut_header", binary[: binary.index(b"Binary:") - 20])
    points = binary.split(b"No. Points: ")[1].split(b"\n")[0]
    make("binary_more_points", binary.replace(b"No. Points: " + points, b"No. Points: 9999"))
    make("ascii_cut_lines", text[: text.rindex(b"\n 200\t")])
    make("ascii_cut_number", text[:-10])
    make("garbage_bytes", np.random.default_rng(9).bytes(4000))
    make("garbage_text", b"Title: x\nthis is not a raw file\nValues:\n1 2 3\n")
    make("empty", b"")
    return made


def test_broken_files_raise(tmp_path):
    kinds = {
        "binary_cut_block": TruncatedError,
        "binary_cut_header": TruncatedError,
        "binary_more_points": TruncatedError,
        "ascii_cut_lines": TruncatedError,
        "ascii_cut_number": TruncatedError,
        "garbage_bytes": FormatError,
        "garbage_text": FormatError,
        "empty": FormatError,
    }
    for name, path in broken_files(tmp_path).items():
        with pytest.raises(kinds[name]) as caught:
            read(path, NODES)
        assert isinstance(caught.value, RawFileError)
        assert isinstance(caught.value, MeasureError)
    with pytest.raises(MissingFileError):
        read(tmp_path / "absent.raw", NODES)


def test_command_line_fails_cleanly(tmp_path):
    paths = broken_files(tmp_path)
    paths["absent"] = tmp_path / "absent.raw"
    calls = [("tone", name) for name in paths]
    calls += [(kind, "binary_cut_block") for kind in ("imbalance", "thd")]
    calls += [("burst", "ascii_cut_number")]
    for kind, name in calls:
        extra = ["--bits", "1", "--bit", "1e-6"] if kind == "burst" else []
        result = run(kind, "--raw", str(paths[name]), *extra)
        assert result.returncode == 1, name
        assert result.stdout == "", name
        assert "measure:" in result.stderr and "Traceback" not in result.stderr, name


def test_command_line_usage_errors(tmp_path):
    raw = str(CASES / "balun_rc_binary.raw")
    for arguments in (
        ["tone"],
        ["louder", "--raw", raw],
        ["burst", "--raw", raw],
        ["tone", "--raw", raw, "--f0", "fast"],
        ["tone", "--raw", raw, "--bits", "101", "--bit", "1e-6"],
        ["tone", "--raw", raw, "--start", "100e-9", "--stop", "140e-9"],
        ["thd", "--raw", raw, "--f0", "200e6"],
    ):
        result = run(*arguments)
        assert result.returncode == 1, arguments
        assert result.stdout == "", arguments
        assert result.stderr.startswith("measure:"), arguments


def test_command_line_tone_and_imbalance(tmp_path):
    positive, negative = reference_balun()
    raw = str(CASES / "balun_rc_binary.raw")
    result = figures(run("tone", "--raw", raw, "--f0", "20e6", "--start", "50e-9", "--stop", "150e-9"))
    assert list(result) == ["gain_db", "phase_err_deg", "phase_err_signed_deg", "imb_db"]
    assert result["gain_db"] == pytest.approx(20 * math.log10(abs(positive - negative)), abs=5e-3)
    assert result["phase_err_signed_deg"] == pytest.approx(3.596, abs=0.01)
    (tmp_path / "imbalance.raw").write_bytes(Path(raw).read_bytes())
    result = figures(run("imbalance", "--start", "50e-9", environment={"SIGNOFF_DIR": str(tmp_path)}))
    assert list(result) == ["imb_db", "imb_signed_db", "phase_err_deg"]
    assert result["imb_signed_db"] == pytest.approx(20 * math.log10(abs(positive) / abs(negative)), abs=2e-3)


def test_command_line_thd_and_burst(tmp_path):
    time = uneven_time(400e-9, seed=10)
    voutp, voutn = distorted(time)
    write_raw(tmp_path / "thd.raw", {"time": time, "v(in)": np.zeros_like(time), "v(outp)": voutp, "v(outn)": voutn})
    result = figures(run("thd", "--start", "20e-9", environment={"SIGNOFF_DIR": str(tmp_path)}))
    assert list(result) == ["thd_dbc", "fund_vpp"]
    assert result["thd_dbc"] == pytest.approx(10 * math.log10(20e-6 / 0.16), abs=0.02)
    assert result["fund_vpp"] == pytest.approx(0.8, rel=1e-4)
    time = uneven_time(6e-6, 0.2e-9, 0.8e-9, seed=11)
    vin, voutp, voutn = keyed(time, "110", 1e-6, gain=1.8)
    path = tmp_path / "keyed.raw"
    write_raw(path, {"time": time, "v(in)": vin, "v(outp)": voutp, "v(outn)": voutn}, ascii=True)
    result = figures(run("burst", "--raw", str(path), "--bits", "110", "--bit", "1e-6"))
    assert list(result) == ["gain_db", "on_bits"]
    assert result["gain_db"] == pytest.approx(20 * math.log10(1.8), abs=1e-3)
    assert result["on_bits"] == 4


def test_command_line_thd_sweep(tmp_path):
    time = uneven_time(400e-9, seed=12)
    for tag, second, third in (("25mv", 0.004, 0.002), ("150mv", 0.04, 0.02)):
        voutp, voutn = distorted(time, second, third)
        write_raw(tmp_path / f"thd_{tag}.raw", {"time": time, "v(in)": np.zeros_like(time), "v(outp)": voutp, "v(outn)": voutn})
    result = figures(run("thd", "--sweep", "25mv,150mv", "--start", "20e-9", environment={"SIGNOFF_DIR": str(tmp_path)}))
    assert list(result) == ["thd_dbc_25mv", "fund_vpp_25mv", "thd_dbc_150mv", "fund_vpp_150mv"]
    assert result["thd_dbc_25mv"] == pytest.approx(10 * math.log10(20e-6 / 0.16), abs=0.02)
    assert result["thd_dbc_150mv"] == pytest.approx(10 * math.log10(2000e-6 / 0.16), abs=0.02)
    assert result["fund_vpp_25mv"] == pytest.approx(0.8, rel=1e-4)
    assert result["fund_vpp_150mv"] == pytest.approx(0.8, rel=1e-4)
    template = str(tmp_path / "thd_{tag}.raw")
    assert figures(run("thd", "--raw", template, "--sweep", "150mv", "--start", "20e-9")) == {
        "thd_dbc_150mv": result["thd_dbc_150mv"],
        "fund_vpp_150mv": result["fund_vpp_150mv"],
    }


def test_command_line_thd_sweep_fails_whole(tmp_path):
    time = uneven_time(400e-9, seed=13)
    voutp, voutn = distorted(time)
    write_raw(tmp_path / "thd_25mv.raw", {"time": time, "v(in)": np.zeros_like(time), "v(outp)": voutp, "v(outn)": voutn})
    garbled = (tmp_path / "thd_25mv.raw").read_bytes()
    (tmp_path / "thd_50mv.raw").write_bytes(garbled[: len(garbled) // 2])
    template = str(tmp_path / "thd_{tag}.raw")
    for arguments in (
        ["--sweep", "25mv,50mv"],
        ["--sweep", "25mv,75mv"],
        ["--sweep", "25mv,25mv"],
        ["--sweep", "25mv,"],
        ["--sweep", "25mV"],
        ["--sweep", "25mv", "--raw", str(tmp_path / "thd_25mv.raw")],
        ["--raw", template],
    ):
        result = run("thd", *arguments, "--start", "20e-9", environment={"SIGNOFF_DIR": str(tmp_path)})
        assert result.returncode == 1, arguments
        assert result.stdout == "", arguments
        assert result.stderr.startswith("measure:") and "Traceback" not in result.stderr, arguments
    result = run("thd", "--sweep", "25mv,50mv", environment={"SIGNOFF_DIR": str(tmp_path)})
    assert "thd_50mv.raw" in result.stderr
