import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ("tt", "ss_cold", "ff_cold", "fs_hot", "sf_cold")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_cold": "tab:red", "fs_hot": "tab:orange", "sf_cold": "tab:green"}
WHOLE_RUN = "build/signoff/speedbalun/spec"
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s+=\s+(\S+)", re.MULTILINE)
# 600 x 400 px
SIZE = (6, 4)
DPI = 100
GAIN_LIMITS = (4.5, 7.5)


class MissingRun(Exception):
    pass


def table(path, names):
    if not path.is_file():
        raise MissingRun(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MissingRun(f"{path}: holds {len(lines)} lines, not a header and points")
    header = lines[0].split()
    for name in names:
        if name not in header:
            raise MissingRun(f"{path}: no column {name} (it holds {', '.join(header)})")
    try:
        values = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise MissingRun(f"{path}: unreadable number") from None
    if values.ndim != 2 or values.shape[1] != len(header):
        raise MissingRun(f"{path}: rows do not match the header's {len(header)} columns")
    if not np.all(np.isfinite(values)):
        raise MissingRun(f"{path}: non-finite value")
    return {name: values[:, header.index(name)] for name in names}


# a deck prints into run.log and a post script into post.log
def figures(folder):
    log = folder / "run.log"
    if not log.is_file():
        raise MissingRun(f"{log}: no such file")
    text = log.read_text(errors="replace")
    if (folder / "post.log").is_file():
        text += (folder / "post.log").read_text(errors="replace")
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            continue
    return found


def figure(folder, name):
    found = figures(folder)
    if name not in found or not math.isfinite(found[name]):
        raise MissingRun(f"{folder}: no figure {name} in run.log or post.log")
    return found[name]


def corner_runs(root, bench, corners):
    folder = Path(root) / bench
    if not folder.is_dir():
        raise MissingRun(f"{folder}: no such folder")
    present = [corner for corner in corners if (folder / corner).is_dir()]
    if "tt" in corners and "tt" not in present:
        raise MissingRun(f"{folder / 'tt'}: no such folder")
    absent = [corner for corner in corners if corner not in present]
    if absent:
        print(f"{bench}: no run at {', '.join(absent)} in {folder}, drawn without")
    return folder, {corner: folder / corner for corner in present}


def new_plot(rows=1):
    if rows == 1:
        plot, axes = plt.subplots(figsize=SIZE, dpi=DPI)
        return plot, [axes]
    plot, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True)
    return plot, list(axes)


def save(plot, path, source):
    plot.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    plot.savefig(path, dpi=DPI, metadata={"Software": "doc/plots.py"})
    plt.close(plot)
    print(f"{path}: from {source}")


def limit_lines(axes, values):
    for value in values:
        axes.axhline(value, color="grey", linestyle="--", linewidth=0.8)


def gain_phase(options, out):
    folder, runs = corner_runs(options.ac, "ac", options.corners)
    plot, (gain, phase) = new_plot(2)
    for corner, run in runs.items():
        data = table(run / "ac.dat", ("frequency", "gain", "phase_error"))
        keep = data["frequency"] <= 1e9
        frequency = data["frequency"][keep] / 1e6
        gain.semilogx(frequency, data["gain"][keep], color=COLOURS[corner], label=corner, linewidth=1)
        phase.semilogx(frequency, data["phase_error"][keep], color=COLOURS[corner], linewidth=1)
    limit_lines(gain, GAIN_LIMITS)
    limit_lines(phase, (-3, 3))
    phase.axvline(20, color="grey", linestyle=":", linewidth=0.8)
    gain.set_ylabel("gain (dB)")
    gain.set_ylim(-6, 12)
    phase.set_ylabel("phase error (deg)")
    phase.set_ylim(-10, 10)
    phase.set_xlabel("frequency (MHz)")
    gain.legend(fontsize=7, ncol=5, loc="lower left")
    gain.grid(True, which="both", linewidth=0.3)
    phase.grid(True, which="both", linewidth=0.3)
    save(plot, out / "gain_phase.png", f"{folder}/{{{','.join(runs)}}}")


def noise(options, out):
    folder, runs = corner_runs(options.noise, "noise", options.corners)
    plot, (axes,) = new_plot()
    for corner, run in runs.items():
        data = table(run / "noise.dat", ("frequency", "inoise_spectrum"))
        axes.loglog(data["frequency"] / 1e6, 1e9 * data["inoise_spectrum"], color=COLOURS[corner], label=corner, linewidth=1)
    axes.plot([10], [15], marker="v", color="grey", linestyle="none", label="limit at 10 MHz")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    # above the bandwidth the input-referred density climbs out of sight
    axes.set_ylim(5, 200)
    axes.legend(fontsize=7)
    axes.grid(True, which="both", linewidth=0.3)
    save(plot, out / "noise.png", f"{folder}/{{{','.join(runs)}}}")


def offset_histogram(options, out):
    folder = Path(options.offset) / "offset"
    if not folder.is_dir():
        raise MissingRun(f"{folder}: no such folder")
    samples = sorted(folder.glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(samples) != options.samples:
        raise MissingRun(f"{folder}: holds {len(samples)} tt_sample_N folders, not {options.samples}")
    offsets = np.array([figure(sample, "vos_mv") for sample in samples])
    sigma = offsets.std(ddof=1)
    plot, (axes,) = new_plot()
    reach = max(12, math.ceil(np.abs(offsets).max()) + 1)
    axes.hist(offsets, bins=np.arange(-reach, reach + 0.5, 1), color="tab:blue", edgecolor="black", linewidth=0.5)
    axes.set_xlabel("differential output offset (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"{len(offsets)} mismatch samples at tt, sigma {sigma:.2f} mV", fontsize=9)
    save(plot, out / "offset.png", f"{folder}/tt_sample_{{1..{len(samples)}}}")


def traces(runs, name, columns, window, marker, labels, xlabel, legend):
    """three waveforms of each corner against time in us, one above the other"""
    plot, panels = new_plot(3)
    for corner, run in runs.items():
        data = table(run / name, ("time",) + columns)
        keep = (data["time"] >= window[0]) & (data["time"] <= window[1])
        time = 1e6 * data["time"][keep]
        for number, (axes, column) in enumerate(zip(panels, columns)):
            axes.plot(time, data[column][keep], color=COLOURS[corner], label=corner if number == 0 else None, linewidth=1)
    for axes, label in zip(panels, labels):
        axes.axvline(marker, color="grey", linestyle=":", linewidth=0.8)
        axes.grid(True, linewidth=0.3)
        axes.set_ylabel(label, fontsize=8)
    panels[-1].set_xlabel(xlabel)
    panels[0].legend(fontsize=6, ncol=5, loc=legend)
    return plot, panels


def startup(options, out):
    folder, runs = corner_runs(options.startup, "startup", options.corners)
    plot, _ = traces(runs, "startup.dat", ("bias_current_ua", "cell_current_ua", "output_common_v"), (8e-6, 16e-6), 10,
                     ("bias (uA)", "cell (uA)", "output cm (V)"), "time (us); the supply ramp ends at 10 us", "lower right")
    save(plot, out / "startup.png", f"{folder}/{{{','.join(runs)}}}")


def thd(options, out):
    run = Path(options.thd) / "thd_sweep" / "tt"
    if not run.is_dir():
        raise MissingRun(f"{run}: no such folder")
    found = figures(run)
    levels = sorted(int(name[8:-2]) for name in found if re.fullmatch(r"thd_dbc_\d+mv", name))
    if not levels:
        raise MissingRun(f"{run}: no figure thd_dbc_NNmv in run.log or post.log")
    swing = np.array([figure(run, f"fund_vpp_{level}mv") for level in levels])
    distortion = np.array([figure(run, f"thd_dbc_{level}mv") for level in levels])
    plot, (axes,) = new_plot()
    axes.plot(swing, distortion, marker="o", color="black", linewidth=1)
    for level, x, y in zip(levels, swing, distortion):
        axes.annotate(f"{level} mV", (x, y), textcoords="offset points", xytext=(4, 4), fontsize=7)
    limit_lines(axes, (-40,))
    axes.annotate("stretch limit", (0, -40), xycoords=("axes fraction", "data"), xytext=(4, 3), textcoords="offset points", fontsize=7, color="grey")
    axes.set_xlabel("differential output (Vpp)")
    axes.set_ylabel("THD at 5 MHz (dBc)")
    axes.set_ylim(-50, 0)
    axes.grid(True, linewidth=0.3)
    save(plot, out / "thd.png", run)


def window(options, out):
    folder, runs = corner_runs(options.window, "window", options.corners)
    plot, (axes,) = new_plot()
    for corner, run in runs.items():
        data = table(run / "window.dat", ("offset_mv", "gain_db"))
        axes.plot(data["offset_mv"], data["gain_db"], color=COLOURS[corner], label=corner, linewidth=1)
        edges = [figure(run, "window_low_mv"), figure(run, "window_high_mv")]
        axes.plot(edges, np.interp(edges, data["offset_mv"], data["gain_db"]), marker="|", markersize=10, color=COLOURS[corner], linestyle="none")
    limit_lines(axes, GAIN_LIMITS)
    axes.set_xlabel("IN - REF (mV)")
    axes.set_ylabel("gain at 1 MHz (dB)")
    axes.legend(fontsize=7)
    axes.grid(True, linewidth=0.3)
    save(plot, out / "window.png", f"{folder}/{{{','.join(runs)}}}")


def snr(options, out):
    folder = Path(options.records)
    if not folder.is_dir():
        raise MissingRun(f"{folder}: no such folder")
    paths = {corner: folder / f"snr_{corner}.csv" for corner in options.corners}
    if "tt" in paths and not paths["tt"].is_file():
        raise MissingRun(f"{paths['tt']}: no such file")
    absent = [corner for corner, path in paths.items() if not path.is_file()]
    if absent:
        print(f"snr: no record at {', '.join(absent)} in {folder}, drawn without")
    plot, (axes,) = new_plot()
    used = []
    for corner, path in paths.items():
        if corner in absent:
            continue
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != ["level_v", "snr_db"]:
                raise MissingRun(f"{path}: header is {reader.fieldnames}, not level_v,snr_db")
            try:
                rows = [(float(row["level_v"]), float(row["snr_db"])) for row in reader]
            except (TypeError, ValueError):
                raise MissingRun(f"{path}: unreadable number") from None
        if len(rows) < 2 or not all(math.isfinite(a) and math.isfinite(b) and a > 0 for a, b in rows):
            raise MissingRun(f"{path}: needs two or more rows of a positive level and a finite SNR")
        level, ratio = np.array(sorted(rows)).T
        axes.semilogx(1e3 * level, ratio, color=COLOURS[corner], label=corner, linewidth=1, marker=".")
        used.append(path.name)
    axes.set_xlabel("input peak level (mV)")
    axes.set_ylabel("SNR (dB)")
    axes.legend(fontsize=7)
    axes.grid(True, which="both", linewidth=0.3)
    save(plot, out / "snr.png", f"{folder}/{{{','.join(used)}}}")


def wake(options, out):
    folder, runs = corner_runs(options.power_down, "power_down", options.corners)
    plot, panels = traces(runs, "wake.dat", ("pd_v", "cell_current_ua", "differential_mv"), (-1, 1), 3,
                          ("PD (V)", "cell (uA)", "OUTP - OUTN (mV)"),
                          "time (us); PD falls at 1 us, the wake row's limit is 2 us after it", "center right")
    panels[-1].set_ylim(-20, 20)
    save(plot, out / "wake.png", f"{folder}/{{{','.join(runs)}}}")


def modes(options, out):
    folder, runs = corner_runs(options.modes_gain, "modes_gain", options.corners)
    plot, (axes,) = new_plot(1)
    for corner, run in runs.items():
        data = table(run / "modes_gain.dat", ("frequency", "driven_db", "open_db"))
        axes.semilogx(data["frequency"], data["driven_db"], color=COLOURS[corner], label=f"{corner}, REF driven", linewidth=1)
        axes.semilogx(data["frequency"], data["open_db"], color=COLOURS[corner], linestyle="--", linewidth=1)
    limit_lines(axes, GAIN_LIMITS)
    axes.set_ylim(-40, 12)
    axes.set_xlabel("frequency (Hz); dashed: REF undriven, following IN through sb_ref")
    axes.set_ylabel("gain (dB)")
    axes.legend(fontsize=6, ncol=2, loc="lower right")
    axes.grid(True, which="both", linewidth=0.3)
    save(plot, out / "modes_gain.png", f"{folder}/{{{','.join(runs)}}}")


PLOTS = {
    "gain_phase": gain_phase,
    "noise": noise,
    "offset": offset_histogram,
    "startup": startup,
    "thd": thd,
    "window": window,
    "snr": snr,
    "wake": wake,
    "modes": modes,
}


def parser():
    result = argparse.ArgumentParser(
        description="the datasheet's curves, from signoff run folders, into small PNG files",
        epilog="each bench folder holds one folder a corner, as signoff run and signoff sim leave it",
    )
    result.add_argument("plots", nargs="*", help=f"plots to draw, of {' '.join(PLOTS)} (default all)")
    result.add_argument("--runs", default=WHOLE_RUN, help="default for --ac --noise --startup --window --offset --power_down --modes_gain")
    for bench in ("ac", "noise", "startup", "window", "offset", "power_down", "modes_gain"):
        result.add_argument(f"--{bench}", help=f"folder that holds {bench}/CORNER (default --runs)")
    result.add_argument("--thd", default="build/signoff/curves.sim.thd_sweep/spec", help="folder that holds thd_sweep/tt")
    result.add_argument("--records", default="build/records", help="folder of the model's snr_CORNER.csv")
    result.add_argument("--corners", default=",".join(CORNERS), help="corners to draw; tt must be there")
    result.add_argument("--samples", type=int, default=30, help="mismatch samples the offset folder must hold")
    result.add_argument("--out", default="doc/plots", help="folder for the PNG files")
    return result


def main(arguments=None):
    options = parser().parse_args(arguments)
    for bench in ("ac", "noise", "startup", "window", "offset", "power_down", "modes_gain"):
        if getattr(options, bench) is None:
            setattr(options, bench, options.runs)
    options.corners = options.corners.split(",")
    unknown = [corner for corner in options.corners if corner not in CORNERS]
    if unknown:
        print(f"plots: unknown corner {', '.join(unknown)}", file=sys.stderr)
        return 2
    unknown = [name for name in options.plots if name not in PLOTS]
    if unknown:
        print(f"plots: unknown plot {', '.join(unknown)}", file=sys.stderr)
        return 2
    failed = []
    for name in options.plots or PLOTS:
        try:
            PLOTS[name](options, Path(options.out))
        except MissingRun as error:
            print(f"plots: {name} not drawn: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"plots: FAILED {' '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
