# Model bench tests
import json
import pathlib

import pytest

from taplog import model_benches as benches
from taplog import rnm
from taplog.model import BenchError, Simulation, charge_levels, crossing_code

ROOT = pathlib.Path(__file__).resolve().parents[1]
PARAMS = {"N_VT": 0.0259, "IS_A": 2.7e-14, "LEAK_A": -1.4e-12, "CAP_F": 86e-15, "KICK_V": -3.1e-3,
          "OFFSET_V": 0.84e-3, "DELAY_NS": 272.0, "LOCK_NS": 1.9, "BOTTOM_V": 0.0497, "STEP_V": 4.3e-3,
          "FALL_NS": 5.8, "RISE_NS": 75.2}


def test_flat_names_follow_the_extraction():
    print("hierarchical probes of the cluster become the flat extraction's names, others stay")
    line = "save v(xcl.xp00.fq) v(xtop.xcl.xp11.xcmp.tail) v(ramp) v(xdut.x1.n)"
    flat = benches.flatten_names(line, True)
    assert "v(xcl.xp00_fq)" in flat and "v(xtop.xcl.xp11_xcmp_tail)" in flat
    assert "v(ramp)" in flat and "v(xdut.x1.n)" in flat
    assert benches.flatten_names(line, False) == line
    assert benches.cluster_node(True, (1, 0), "lq") == "xcl.xp10_lq"
    assert benches.cluster_node(False, (0, 1), "lq") == "xcl.xp01.lq"


def test_compose_takes_cells_from_the_netlist(tmp_path):
    print("a project deck keeps its title and benches, drops its cells and reads the sign-off netlist")
    text = benches.compose(ROOT / "tb" / "offset.sp", ROOT, tmp_path / "header.spice", tmp_path / "cells.spice", True)
    lines = text.splitlines()
    assert lines[0] == "* comparator offset on the test bus"
    assert lines[1] == f".include {tmp_path / 'header.spice'}" and lines[2] == f".include {tmp_path / 'cells.spice'}"
    assert not any(line.startswith(".include cells/") for line in lines)
    assert f".include {ROOT / 'tb' / 'photodiode.sp'}" in lines
    assert "v(xcl.xp00_fq)" in text and "v(xcl.xp00.fq)" not in text


def test_charge_sources_are_off_outside_the_window():
    print("the bench conductance is zero before and after the charge window and pulls each node to its level")
    levels = {pixel: 0.2 + 0.1 * index for index, pixel in enumerate(benches.PIXELS)}
    text = benches.charge_sources(levels)
    assert "VCHG charge 0 pwl(0 0 1.7e-06 0 1.75e-06 1 2.25e-06 1 2.3e-06 0)" in text
    assert "BCH11 pd_1_1 0 i = 1e-05 * v(charge) * (v(pd_1_1) - 0.5)" in text


def test_code_sources_bits():
    print("code 35 drives bits 0, 1 and 5 high")
    text = benches.code_sources(35)
    assert "VC0 c0 0 {vdd*1}" in text and "VC1 c1 0 {vdd*1}" in text and "VC5 c5 0 {vdd*1}" in text
    assert "VC2 c2 0 {vdd*0}" in text and "VC6 c6 0 {vdd*0}" in text


def test_crossing_code_known_answer():
    print("the first code whose ramp passes the node by the offset, on either side of a code edge")
    params = {"OFFSET_V": 1e-3, "BOTTOM_V": 0.05, "STEP_V": 4e-3}
    assert crossing_code(0.2135, params) == 42
    assert crossing_code(0.05 + 10 * 4e-3 - 1e-3 - 1e-6, params) == 10
    assert crossing_code(0.05 + 10 * 4e-3 - 1e-3 + 1e-6, params) == 11
    assert crossing_code(0.2135, {**params, "OFFSET_V": -1e-3}) == 41


def test_charge_levels_per_pixel():
    print("each pixel is charged to its own measured level, and a missing one fails")
    voc = [{"column": c, "row": r, "current": 100e-12, "volts": 0.21 + 0.001 * (2 * r + c)}
           for c, r in benches.PIXELS]
    frame = {pixel: 100e-12 for pixel in benches.PIXELS}
    assert charge_levels(voc, frame)[(1, 1)] == pytest.approx(0.213)
    with pytest.raises(BenchError):
        charge_levels(voc[:3], frame)
    with pytest.raises(BenchError):
        charge_levels(voc, {(0, 0): 1e-9})


def test_printed_values_counted(tmp_path):
    print("a figure printed too few or too many times, or garbled, fails")
    run = Simulation(tmp_path, "aer", "")
    run.log = "request_fall_ns = 3.3\nrequest_fall_ns = 5.8\noffset_mv = \nlock_ns = x\n"
    assert run.printed("request_fall_ns", 2) == [3.3, 5.8]
    for name in ("request_fall_ns", "offset_mv", "lock_ns", "decision_ns"):
        with pytest.raises(BenchError):
            run.printed(name)


def test_parameter_file_round_trip(tmp_path):
    print("the parameter file gives the model's parameters back, and a missing or garbled one fails")
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps({"corner": "tt", **PARAMS, "open_circuit_v": []}))
    assert rnm.read_parameters(path) == PARAMS
    path.write_text(json.dumps({"corner": "tt", **{k: v for k, v in PARAMS.items() if k != "CAP_F"}}))
    with pytest.raises(rnm.ModelError):
        rnm.read_parameters(path)
    path.write_text("{\"N_VT\": ")
    with pytest.raises(rnm.ModelError):
        rnm.read_parameters(path)
    with pytest.raises(rnm.ModelError):
        rnm.read_parameters(tmp_path / "missing.json")
