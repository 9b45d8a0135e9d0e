import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from model import netlist
from model.errors import BlockError
from model.speedbalun import Parameters, at, fit_path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.@\[\]()]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
STEP = 1e-3


def figures(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def need(values, names, where):
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise BlockError(f"{where} gave no {', '.join(missing)}")
    return [values[name] for name in names]


def run(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BlockError(f"ngspice failed on the {name} bench (exit {result.returncode}), see {folder / name}.log")
    for line in log.splitlines():
        if line.startswith("no figure") or re.match(r"^\s*Error\b", line):
            raise BlockError(f"the {name} bench: {line.strip()}")
    return figures(log)


def table(path, names):
    """columns of a wrdata file, complex vectors joined from their real and imaginary columns"""
    if not path.exists():
        raise BlockError(f"missing block result {path.name}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BlockError(f"block result {path.name} is empty or truncated")
    header = lines[0].split()
    for number, line in enumerate(lines[1:], start=2):
        if line.strip() and len(line.split()) != len(header):
            raise BlockError(f"block result {path.name} is truncated at line {number}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise BlockError(f"block result {path.name} is garbled: {error}") from None
    if data.ndim != 2 or data.shape[1] != 1 + 2 * len(names) or not np.all(np.isfinite(data)):
        raise BlockError(f"block result {path.name} has {data.shape} values, expected frequency and {len(names)} complex columns")
    if header[0].lower() != "frequency":
        raise BlockError(f"block result {path.name} does not start with frequency")
    columns = {"frequency": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
    return columns


def noise_shares(path, total):
    """squared output noise density of each block, from the device list of a .noise run"""
    if not path.exists():
        raise BlockError(f"missing block result {path.name}")
    values = {}
    for name, value in figures(path.read_text()).items():
        if name.startswith("onoise") and name != "onoise_spectrum":
            values[name] = value
    if not values:
        raise BlockError(f"block result {path.name} lists no noise source")
    names = set(values)
    shares = {}
    for name in values:
        cuts = [index for index, letter in enumerate(name) if letter in "._"]
        if any(name[:cut] in names for cut in cuts):
            continue
        words = name.split(".")
        words = words[2:] if words[0] == "onoise" else words[1:]
        block = words[0] if words else name.split("_", 1)[1]
        shares[block] = shares.get(block, 0.0) + values[name] ** 2
    summed = math.sqrt(sum(shares.values()))
    if not math.isclose(summed, total, rel_tol=0.02):
        raise BlockError(f"the device noise of {path.name} sums to {summed:.4g}, not the total {total:.4g}")
    return shares


def sensitivity(sources, expression):
    """op runs with a millivolt on one source at a time"""
    lines = [
        "  * output change for a millivolt at each source",
        "  op",
        f"  let sensitivity_base = {expression}",
        '  set sensitivity_base = "$&sensitivity_base"',
    ]
    for index, source in enumerate(sources):
        if source.kind != "res":
            continue
        if source.model == "res_xhigh_po":
            # the kit draws this one with a head at each end and a voltage-dependent body, which has no resistance to read
            lines.append(f"  let head = @r.{source.resistor}.rend1[resistance] + @r.{source.resistor}.rend2[resistance]")
            lines.append(f"  let current = @r.{source.resistor}.rend1[i]")
            lines.append(f"  let body = (v({source.resistor}.t1) - v({source.resistor}.t2))/current")
        else:
            lines.append(f"  let head = @r.{source.resistor}.rhead[resistance]")
            lines.append(f"  let body = @r.{source.resistor}.rbody[resistance]")
            lines.append(f"  let current = @r.{source.resistor}.rbody[i]")
        lines.append(f'  echo "head_{index} = $&head"')
        lines.append(f'  echo "body_{index} = $&body"')
        lines.append(f'  echo "current_{index} = $&current"')
    for index, source in enumerate(sources):
        lines.append(f"  alter @{source.path}[dc] = {STEP}")
        lines.append("  op")
        lines.append(f"  let change = ({expression} - $sensitivity_base)/{STEP}")
        lines.append(f'  echo "sensitivity_{index} = $&change"')
        lines.append(f"  alter @{source.path}[dc] = 0")
        lines.append("  destroy all")
    return "\n".join(lines)


def mismatch_constants(header):
    """the kit's mismatch coefficients, from the model files the header includes"""
    constants = {}
    for line in header.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].endswith("models_global.spice"):
            text = Path(words[1]).read_text()
            for match in re.finditer(r"(sw_mm_\w+)\s*=\s*([-+\d.eE]+)", text):
                constants[match.group(1)] = float(match.group(2))
    factor = re.search(r"mismatch_factor\s*=\s*([-+\d.eE]+)", header)
    if not constants or not factor:
        raise BlockError("the header gives no mismatch_factor or includes no models_global.spice with the kit's mismatch coefficients")
    constants["factor"] = float(factor.group(1))
    return constants


def resistor_spread(constants, source, head, body):
    """sigma of a poly resistor's resistance in Ohm, from its head and body; both heads of a res_xhigh_po share one draw"""
    head_sigma = constants["sw_mm_sky130_fd_pr__res_generic_po_head"] / math.sqrt(source.width)
    body_sigma = constants[f"sw_mm_sky130_fd_pr__{source.model}"] / math.sqrt(source.width * source.length)
    return math.hypot(head * head_sigma, body * body_sigma) * constants["factor"]


def sigma_shares(sources, values, constants, where):
    """each source's output sigma: a threshold over the root of its gate area, or a resistor's head and body"""
    shares = []
    for index, source in enumerate(sources):
        (change,) = need(values, [f"sensitivity_{index}"], where)
        if source.kind == "fet":
            key = f"sw_mm_vth0_sky130_fd_pr__{source.model}"
            if key not in constants:
                raise BlockError(f"the kit gives no threshold mismatch for {source.model}")
            sigma = constants[key] * constants["factor"] / math.sqrt(source.width * source.length)
            shares.append((source, abs(change) * sigma))
        else:
            head, body, current = need(values, [f"head_{index}", f"body_{index}", f"current_{index}"], where)
            shares.append((source, abs(change) * abs(current) * resistor_spread(constants, source, head, body)))
    return shares


class Bench:
    """the block benches of one corner, in one run folder"""

    def __init__(self, folder, header, cells, top, reference_open=False, offset=True):
        self.reference_open = reference_open
        self.offset = offset
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        for path in (Path(header), Path(cells), Path(top)):
            if not path.exists():
                raise BlockError(f"missing input {path}")
        self.header = Path(header).read_text()
        self.cells = Path(cells).read_text()
        self.top = Path(top).read_text()
        self.constants = mismatch_constants(self.header)
        shutil.copyfile(header, self.folder / "header.spice")
        (self.folder / "cells.spice").write_text(self.cells)
        (self.folder / "top.spice").write_text(netlist.top_cell(self.top))

    def deck(self, name, replace):
        text = (DECKS / f"{name}.sp").read_text()
        for key, value in replace.items():
            text = text.replace(f"@{key}@", value)
        left = re.findall(r"@[A-Z]+@", text)
        if left:
            raise BlockError(f"the {name} deck keeps {', '.join(left)}")
        return text

    def load(self):
        values = run(self.folder, "load", self.deck("load", {}))
        level, onoise, head, body = need(values, ["level_v", "load_onoise", "load_head", "load_body"], "the load bench")
        paths = table(self.folder / "load_paths.txt", ["lp", "ln", "outp", "outn"])
        shares = noise_shares(self.folder / "load_noise.txt", onoise)
        return {"level": level, "paths": paths, "noise": shares, "onoise": onoise, "head": head, "body": body}

    def core(self, level):
        cells, sources = netlist.with_sources(self.cells, {"sb_core": "xcore", "sb_bias": "xbias"})
        (self.folder / "core_cells.spice").write_text(cells)
        lines = sensitivity(sources, "i(vlp) - i(vln)") if self.offset else "* offset not asked for"
        text = self.deck("core", {"LEVEL": f"{level:.6g}", "SENSITIVITY": lines})
        values = run(self.folder, "core", text.replace("cells.spice", "core_cells.spice"))
        inoise, onoise, lp_dc, ln_dc = need(values, ["core_inoise", "core_onoise", "lp_dc_ua", "ln_dc_ua"], "the core bench")
        paths = table(self.folder / "core_paths.txt", ["lp", "ln", "inl", "in"])
        output = table(self.folder / "core_output.txt", ["lp"])
        shares = noise_shares(self.folder / "core_noise.txt", onoise)
        return {
            "paths": paths,
            "output": output,
            "inoise": inoise,
            "onoise": onoise,
            "noise": shares,
            "dc": (lp_dc * 1e-6, ln_dc * 1e-6),
            "offset": sigma_shares(sources, values, self.constants, "the core bench") if self.offset else [],
        }

    def buffer(self, level):
        cells, sources = netlist.with_sources(self.cells, {"sb_buf": "xbuf"})
        (self.folder / "buffer_cells.spice").write_text(cells)
        lines = sensitivity(sources, "v(out)") if self.offset else "* offset not asked for"
        text = self.deck("buffer", {"LEVEL": f"{level:.6g}", "SENSITIVITY": lines})
        values = run(self.folder, "buffer", text.replace("cells.spice", "buffer_cells.spice"))
        inoise, onoise = need(values, ["buffer_inoise", "buffer_onoise"], "the buffer bench")
        shares = noise_shares(self.folder / "buffer_noise.txt", onoise)
        return {
            "inoise": inoise,
            "onoise": onoise,
            "noise": shares,
            "offset": sigma_shares(sources, values, self.constants, "the buffer bench") if self.offset else [],
        }

    def reference(self):
        values = run(self.folder, "reference", self.deck("reference", {}))
        resistance, time = need(values, ["reference_ohm", "reference_time"], "the reference bench")
        return {"resistance": resistance, "capacitance": time / resistance}

    def circuit(self):
        # REF behind 1e15 ohm when open, as in the harness
        values = run(self.folder, "circuit", self.deck("circuit", {"REFERENCE": "1e15" if self.reference_open else "1m"}))
        (inoise,) = need(values, ["circuit_inoise"], "the whole-circuit bench")
        paths = table(self.folder / "circuit_paths.txt", ["outp", "outn", "ins"])
        return {"inoise": inoise, "paths": paths}


def resistor_geometry(cells, cell, node):
    """width and length of the res_high_po in a cell that touches a node"""
    _, sources = netlist.with_sources(cells, {cell: "x"})
    for source in sources:
        if source.kind == "res" and f" {node} " in f" {source.label} ":
            return source
    raise BlockError(f"{cell} has no resistor at {node}")


def parameters(bench, corner, temperature=27.0):
    reference = bench.reference()
    load = bench.load()
    core = bench.core(load["level"])
    buffer = bench.buffer(load["level"])

    # load and buffers
    paths = load["paths"]
    differential = paths["lp"] - paths["ln"]
    low = paths["frequency"] <= 300e6
    impedance = differential[low]
    omega = 2 * math.pi * paths["frequency"][low]
    resistance = float(impedance[0].real) / 2
    # 2R / Z = 1 + s R C, so C follows from the imaginary part by least squares
    capacitance = float(np.sum((2 * resistance / impedance).imag * omega) / np.sum(omega**2)) / resistance
    buffers = fit_path(paths["frequency"], (paths["outp"] - paths["outn"]) / differential, low=paths["frequency"][0], high=100e6)
    spot = abs(at({"frequency": paths["frequency"], "z": differential}, "z", 10e6))

    # core paths from the source, and its output admittance
    paths = core["paths"]
    main = fit_path(paths["frequency"], paths["lp"])
    mirrored = fit_path(paths["frequency"], paths["ln"])
    follower = abs(at(paths, "inl", 1e6) / at(paths, "in", 1e6))
    output = core["output"]
    admittance = -output["lp"]
    band = (output["frequency"] >= 1e6) & (output["frequency"] <= 100e6)
    conductance = float(admittance[0].real)
    omega = 2 * math.pi * output["frequency"][band]
    output_capacitance = float(np.sum(admittance[band].imag * omega) / np.sum(omega**2))

    # noise, each block's share of its bench's input-referred density
    def share(result, block):
        if block not in result["noise"]:
            raise BlockError(f"the noise list names no {block}")
        return math.sqrt(result["noise"][block]) / result["onoise"]

    core_noise = core["inoise"] * share(core, "xcore")
    bias_noise = core["inoise"] * share(core, "xbias")
    if "xload" not in load["noise"]:
        raise BlockError("the noise list of the load bench names no xload")
    load_noise = math.sqrt(load["noise"]["xload"]) / spot
    buffer_noise = buffer["inoise"] * share(buffer, "xbuf")

    # offset
    load_offset = 0.0
    if bench.offset:
        resistor = resistor_geometry(bench.cells, "sb_load", "lp")
        load_offset = math.hypot(*core["dc"]) * resistor_spread(bench.constants, resistor, load["head"], load["body"])

    return Parameters(
        corner=corner,
        follower_gain=follower,
        main_path=main,
        mirrored_path=mirrored,
        core_conductance=conductance,
        core_capacitance=output_capacitance,
        load_resistance=resistance,
        load_capacitance=capacitance,
        buffer=buffers,
        core_noise=core_noise,
        bias_noise=bias_noise,
        load_noise=load_noise,
        buffer_noise=buffer_noise,
        core_offset=[(f"{source.block} {source.label}", sigma) for source, sigma in core["offset"]],
        buffer_offset=[(f"{source.block} {source.label}", sigma) for source, sigma in buffer["offset"]],
        load_offset=load_offset,
        reference_resistance=reference["resistance"],
        reference_capacitance=reference["capacitance"],
        reference_open=bench.reference_open,
        kelvin=273.15 + temperature,
    )
