import argparse
import dataclasses
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from model import burst
from model.blocks import ROOT, Bench, parameters
from model.errors import BlockError
from model.speedbalun import GAIN_FREQUENCY, PHASE_FREQUENCY, SPOT, Model, Parameters, Path as Pole, at

# the stated burst: 100 uV peak at the input, 4 MHz about the IF
BURST_LEVEL = 100e-6
BURST_BANDWIDTH = 4e6


def save(values, path):
    path.write_text(json.dumps(dataclasses.asdict(values), indent=1) + "\n")


def load(path):
    if not path.exists():
        raise BlockError(f"missing model parameters {path}")
    try:
        values = json.loads(path.read_text())
        for name in ("main_path", "mirrored_path", "buffer"):
            values[name] = Pole(**values[name])
        for name in ("core_offset", "buffer_offset"):
            values[name] = [tuple(item) for item in values[name]]
        return Parameters(**values)
    except (ValueError, TypeError, KeyError) as error:
        raise BlockError(f"model parameters {path} are garbled: {error}") from None


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BlockError(f"{name} is not set; the model bench runs under signoff")
    return value


def circuit_figures(reference):
    paths = reference["paths"]
    gain = (at(paths, "outp", GAIN_FREQUENCY) - at(paths, "outn", GAIN_FREQUENCY)) / at(paths, "ins", GAIN_FREQUENCY)
    split = math.degrees(np.angle(at(paths, "outp", PHASE_FREQUENCY) / -at(paths, "outn", PHASE_FREQUENCY)))
    return 20 * math.log10(abs(gain)), abs(split), reference["inoise"]


def bench(arguments):
    folder = Path(environment("SIGNOFF_DIR"))
    corner = environment("SIGNOFF_CORNER")
    blocks = Bench(folder / "blocks", environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), ROOT / "ip" / "speedbalun.spice",
                   reference_open=arguments.reference == "open", offset=arguments.offset)
    values = parameters(blocks, corner, float(environment("SIGNOFF_TEMP")))
    save(values, folder / "model.json")
    model = Model(values)
    circuit_gain, circuit_phase, circuit_noise = circuit_figures(blocks.circuit())

    noise = float(model.noise_in(SPOT))
    terms = model.noise_terms()
    product = model.gain_product()
    offsets = sorted(model.offset_terms().items(), key=lambda item: -item[1])
    result = burst.run(model, BURST_LEVEL, bandwidth=BURST_BANDWIDTH)
    figures = {
        "noise_err_pct": 100 * abs(noise - circuit_noise) / circuit_noise,
        "model_noise_nv": 1e9 * noise,
        "circuit_noise_nv": 1e9 * circuit_noise,
        "model_gain_db": model.gain_db(),
        "circuit_gain_db": circuit_gain,
        "model_phase_err_deg": abs(model.phase_error()),
        "circuit_phase_err_deg": circuit_phase,
        "model_imb_db": abs(model.imbalance()),
        "model_bw_mhz": model.bandwidth() / 1e6,
        "a_in": product["a_in"],
        "gm_ms": 1e3 * product["gm"],
        "r_l_ohm": product["r_l"],
        "a_buf": product["a_buf"],
        "core_noise_nv": 1e9 * terms["core"],
        "bias_noise_nv": 1e9 * terms["bias"],
        "load_noise_nv": 1e9 * terms["load"],
        "buffer_noise_nv": 1e9 * terms["buffers"],
        "reference_noise_nv": 1e9 * float(terms["reference"]),
        "reference_kohm": 1e-3 * values.reference_resistance,
        "reference_pf": 1e12 * values.reference_capacitance,
        "snr_db": result.snr_db,
    }
    if arguments.offset:
        figures["model_offset_sigma_mv"] = 1e3 * model.offset_sigma()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"burst: {BURST_LEVEL * 1e6:g} uV peak, {BURST_BANDWIDTH / 1e6:g} MHz about {burst.CARRIER / 1e6:g} MHz, seed {result.seed}")
    if arguments.offset:
        print("offset groups (mV at the output, largest first):")
        for label, value in offsets[:12]:
            print(f"  {1e3 * value:.3f}  {label}")
    else:
        print("offset not asked for: the block benches ran without their sensitivity analyses")


def snr(arguments):
    model = Model(load(Path(arguments.parameters)))
    levels = np.logspace(math.log10(arguments.low), math.log10(arguments.high), arguments.points)
    rows = burst.sweep(model, levels, bandwidth=arguments.bandwidth)
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    burst.write_sweep(output, rows)
    for level, value in rows:
        print(f"{model.corner} {1e6 * level:10.2f} uV  {value:7.2f} dB")


def parser():
    result = argparse.ArgumentParser(prog="python3 -m model", description="the speedbalun model from block benches")
    commands = result.add_subparsers(dest="command", required=True)
    run = commands.add_parser("bench", help="block benches at one corner under signoff, the model against the whole circuit")
    run.add_argument("--reference", choices=["driven", "open"], default="driven", help="REF driven, or left open to follow IN through sb_ref")
    run.add_argument("--no-offset", dest="offset", action="store_false", help="leave out the offset's sensitivity analyses")
    sweep = commands.add_parser("snr", help="burst SNR against input level from saved parameters")
    sweep.add_argument("parameters", help="model.json of a model bench run")
    sweep.add_argument("--output", required=True, help="CSV file of level_v and snr_db")
    sweep.add_argument("--low", type=float, default=10e-6, help="lowest input peak in V")
    sweep.add_argument("--high", type=float, default=10e-3, help="highest input peak in V")
    sweep.add_argument("--points", type=int, default=13)
    sweep.add_argument("--bandwidth", type=float, default=BURST_BANDWIDTH)
    return result


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        {"bench": bench, "snr": snr}[arguments.command](arguments)
    except (BlockError, burst.BurstError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
