import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import BlockError
from model.__main__ import load, save
from model.blocks import figures, need, noise_shares, sensitivity, table
from model.netlist import with_sources
from model.speedbalun import Model, Parameters, Path as Pole, fit_path

ROOT = Path(__file__).resolve().parent.parent
FLAT = 1e12


def parameters(**changes):
    values = dict(
        corner="tt",
        follower_gain=0.98,
        main_path=Pole(1e-3, FLAT, 0.5, 0.0),
        mirrored_path=Pole(-1e-3, FLAT, 0.5, 0.0),
        core_conductance=0.0,
        core_capacitance=0.0,
        load_resistance=1000.0,
        load_capacitance=0.0,
        buffer=Pole(0.9, FLAT, 0.5, 0.0),
        core_noise=8e-9,
        bias_noise=0.0,
        load_noise=2e-12,
        buffer_noise=3e-9,
        core_offset=[("core pair", 1e-6)],
        buffer_offset=[("buffer follower", 1e-3)],
        load_offset=0.0,
    )
    values.update(changes)
    return Parameters(**values)


def test_gain_is_two_a_in_gm_r_l_a_buf():
    model = Model(parameters())
    product = model.gain_product()
    assert product["gm"] == pytest.approx(1e-3 / 0.98, rel=1e-6)
    assert product["r_l"] == pytest.approx(1000.0, rel=1e-6)
    assert abs(model.gain(1e6)) == pytest.approx(2 * 0.98 * (1e-3 / 0.98) * 1000 * 0.9, rel=1e-6)
    assert product["gain"] == pytest.approx(1.8, rel=1e-6)
    assert model.gain_db() == pytest.approx(20 * math.log10(1.8), abs=1e-6)


def test_load_pole_sets_the_bandwidth():
    model = Model(parameters(load_capacitance=1 / (2 * math.pi * 1000 * 100e6)))
    assert model.bandwidth() == pytest.approx(100e6, rel=1e-3)


def test_noise_is_the_sum_of_the_blocks():
    model = Model(parameters())
    terms = model.noise_terms()
    assert terms["load"] == pytest.approx(2e-12 / 1e-3, rel=1e-6)
    assert terms["buffers"] == pytest.approx(math.sqrt(2) * 3e-9 / (1e-3 * 2000), rel=1e-6)
    expected = math.sqrt(8e-9**2 + 2e-9**2 + 2 * (3e-9 / 2) ** 2)
    assert float(model.noise_in(10e6)) == pytest.approx(expected, rel=1e-6)
    assert float(model.noise_in(10e6)) > 1.05 * 8e-9


def test_delay_between_the_paths_is_the_phase_error():
    delay = 100e-12
    model = Model(parameters(mirrored_path=Pole(-1e-3, FLAT, 0.5, delay)))
    assert model.phase_error(20e6) == pytest.approx(360 * 20e6 * delay, rel=1e-6)
    swapped = Model(parameters(main_path=Pole(1e-3, FLAT, 0.5, delay)))
    assert swapped.phase_error(20e6) == pytest.approx(-360 * 20e6 * delay, rel=1e-6)
    assert model.imbalance() == pytest.approx(0.0, abs=1e-9)


def test_offset_adds_groups_in_power():
    model = Model(parameters())
    terms = model.offset_terms()
    assert terms["core pair"] == pytest.approx(1.8 * 1e-6 / 2e-3, rel=1e-6)
    assert terms["buffer follower"] == pytest.approx(math.sqrt(2) * 1e-3, rel=1e-6)
    assert model.offset_sigma() == pytest.approx(math.hypot(0.9e-3, math.sqrt(2) * 1e-3), rel=1e-6)


def test_fit_recovers_a_known_path():
    frequency = np.logspace(5, 9, 81)
    known = Pole(1.5e-3, 150e6, 0.7, 1e-9)
    fitted = fit_path(frequency, known(frequency))
    assert fitted.gain == pytest.approx(known.gain, rel=1e-3)
    assert fitted.natural == pytest.approx(known.natural, rel=1e-3)
    assert fitted.quality == pytest.approx(known.quality, rel=1e-3)
    assert fitted.delay == pytest.approx(known.delay, rel=1e-3)


def test_saved_parameters_read_back(tmp_path):
    saved = parameters()
    save(saved, tmp_path / "model.json")
    assert load(tmp_path / "model.json") == saved


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(BlockError, match="missing model parameters"):
        load(tmp_path / "model.json")


def test_garbled_parameters_fail(tmp_path):
    (tmp_path / "model.json").write_text('{"corner": "tt", "main_path": 3}\n')
    with pytest.raises(BlockError, match="garbled"):
        load(tmp_path / "model.json")


def write_sweep(path, rows):
    lines = [" frequency v(lp) v(lp) v(ln) v(ln)"]
    lines += [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_block_sweep_reads_complex_columns(tmp_path):
    write_sweep(tmp_path / "paths.txt", [(1e6, 1, 2, 3, 4), (2e6, 5, 6, 7, 8)])
    columns = table(tmp_path / "paths.txt", ["lp", "ln"])
    assert columns["ln"][1] == 7 + 8j


def test_missing_block_result_fails(tmp_path):
    with pytest.raises(BlockError, match="missing block result paths.txt"):
        table(tmp_path / "paths.txt", ["lp", "ln"])


def test_truncated_block_result_fails(tmp_path):
    write_sweep(tmp_path / "paths.txt", [(1e6, 1, 2, 3, 4), (2e6, 5, 6, 7, 8)])
    text = (tmp_path / "paths.txt").read_text().splitlines()
    (tmp_path / "paths.txt").write_text("\n".join(text[:-1] + [text[-1][:30]]) + "\n")
    with pytest.raises(BlockError, match="truncated at line 3"):
        table(tmp_path / "paths.txt", ["lp", "ln"])


def test_garbled_block_result_fails(tmp_path):
    write_sweep(tmp_path / "paths.txt", [(1e6, 1, 2, 3, 4), (2e6, 5, 6, 7, 8)])
    text = (tmp_path / "paths.txt").read_text().replace("5.000000e+00", "nan-ish")
    (tmp_path / "paths.txt").write_text(text)
    with pytest.raises(BlockError, match="garbled"):
        table(tmp_path / "paths.txt", ["lp", "ln"])


def test_missing_figure_fails():
    values = figures("level_v = 0.91\nload_onoise = not a number\n")
    assert values == {"level_v": 0.91}
    with pytest.raises(BlockError, match="the load bench gave no load_onoise"):
        need(values, ["level_v", "load_onoise"], "the load bench")


def test_noise_list_must_add_up(tmp_path):
    listing = "\n".join([
        "onoise.m.xcore.x1.msky130_fd_pr__nfet_01v8_lvt = 3e-09",
        "onoise.m.xcore.x1.msky130_fd_pr__nfet_01v8_lvt.id = 3e-09",
        "onoise_r.xload.xrp.rbody = 4e-09",
        "onoise_r.xload.xrp.rbody_thermal = 4e-09",
    ])
    (tmp_path / "noise.txt").write_text(listing + "\n")
    shares = noise_shares(tmp_path / "noise.txt", 5e-9)
    assert math.sqrt(shares["xcore"]) == pytest.approx(3e-9)
    assert math.sqrt(shares["xload"]) == pytest.approx(4e-9)
    with pytest.raises(BlockError, match="sums to"):
        noise_shares(tmp_path / "noise.txt", 10e-9)


def test_sources_follow_gates_and_resistors():
    text = "\n".join([
        ".subckt cell VDD VSS A B",
        "X1 B A S VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5",
        "X2 S A B VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5",
        "X3 S VSS VSS sky130_fd_pr__res_high_po_5p73 l=10",
        "X4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5",
        ".ends cell",
    ])
    netlist, sources = with_sources(text, {"cell": "xdut"})
    fets = [source for source in sources if source.kind == "fet"]
    resistors = [source for source in sources if source.kind == "res"]
    assert len(fets) == 1 and fets[0].width == 20.0 and fets[0].path == "v.xdut.vsens0"
    assert len(resistors) == 1 and resistors[0].width == 5.73 and resistors[0].resistor == "xdut.x3.x0"
    assert "Vsens0 sens_g0 a 0" in netlist


def test_xhigh_resistor_is_read_from_its_two_heads():
    text = "\n".join([
        ".subckt cell VDD VSS A",
        "X1 A VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=294",
        "X2 A VDD VSS sky130_fd_pr__res_high_po w=0.35 l=100",
        ".ends cell",
    ])
    _, sources = with_sources(text, {"cell": "xdut"})
    deck = sensitivity(sources, "v(a)")
    assert "@r.xdut.x1.rend1[resistance] + @r.xdut.x1.rend2[resistance]" in deck
    assert "(v(xdut.x1.t1) - v(xdut.x1.t2))/current" in deck
    assert "@r.xdut.x2.rhead[resistance]" in deck
    assert deck.count('echo "head_') == 2 and deck.count('echo "current_') == 2


def test_bench_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "model", "bench"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_open_reference_is_a_high_pass():
    resistance, capacitance = 1e6, 16e-12
    driven = Model(parameters(reference_resistance=resistance, reference_capacitance=capacitance))
    opened = Model(parameters(reference_resistance=resistance, reference_capacitance=capacitance, reference_open=True))
    corner = 1 / (2 * math.pi * resistance * capacitance)
    assert abs(opened.gain(1.0)) < 1e-3 * abs(driven.gain(1.0))
    assert abs(opened.gain(corner * 1.001)) == pytest.approx(abs(driven.gain(corner)) / math.sqrt(2), rel=2e-3)
    assert abs(opened.gain(2e6)) == pytest.approx(abs(driven.gain(2e6)), rel=1e-3)
    # matched paths: REF moves both outputs alike, so the split stays opposite
    assert abs(opened.phase_error(2e6)) < 1e-9


def test_reference_resistor_noise_at_the_input():
    resistance, capacitance = 1e6, 16e-12
    density = math.sqrt(4 * 1.380649e-23 * 300.15 * resistance)
    driven = Model(parameters(reference_resistance=resistance, reference_capacitance=capacitance))
    assert driven.reference_noise() == pytest.approx(density * 1e3 / (1e3 + resistance), rel=1e-9)
    opened = Model(parameters(reference_resistance=resistance, reference_capacitance=capacitance, reference_open=True))
    zc = 1 / (2j * math.pi * 10e6 * capacitance)
    assert opened.reference_noise() == pytest.approx(density * abs(1e3 + zc) / abs(1e3 + resistance + zc), rel=1e-9)
    assert opened.noise_terms()["reference"] == opened.reference_noise()
