# Frame command tests
import pathlib
import subprocess

import pytest

from taplog.codes import WaveformError
from taplog.frame import compose_deck, echoed, expand, finish_frame


def project(tmp_path):
    root = tmp_path / "root"
    (root / "tb").mkdir(parents=True)
    (root / "tb" / "circuit.sp").write_text("* circuit\n.include tb/model.sp\nR1 a 0 1k\n")
    (root / "tb" / "model.sp").write_text("* model\n.model ctrl d_cosim (sim_args=[\"$ROOT/build/ctrl.vvp\"])\n")
    (root / "tb" / "frame.sp").write_text("* frame deck title\n.include tb/circuit.sp\n.include /kit/cells.spice\n.end\n")
    return root


def test_expand_reads_project_includes_in_place(tmp_path):
    print("relative includes are read in place, absolute ones stay, ROOT points at the run's link")
    root = project(tmp_path)
    lines = expand(root / "tb" / "frame.sp", root)
    assert "R1 a 0 1k" in lines
    assert ".include /kit/cells.spice" in lines
    assert not any(".include tb/" in line for line in lines)
    assert any("./root/build/ctrl.vvp" in line for line in lines)
    assert not any("$ROOT" in line for line in lines)


def test_compose_puts_models_first_and_drops_the_title(tmp_path):
    print("the deck's own title gives way to the run's title, the header and the netlist")
    root = project(tmp_path)
    text = compose_deck(root / "tb" / "frame.sp", root, "/run/header.spice", "/run/cells.spice", "main frame")
    lines = text.splitlines()
    assert lines[0] == "* main frame"
    assert lines[1] == ".include /run/header.spice" and lines[2] == ".include /run/cells.spice"
    assert "* frame deck title" not in lines
    assert lines[-1] == ".end"


def test_missing_include_fails(tmp_path):
    root = project(tmp_path)
    (root / "tb" / "frame.sp").write_text("* title\n.include tb/absent.sp\n")
    with pytest.raises(FileNotFoundError):
        expand(root / "tb" / "frame.sp", root)


def test_echoed_figure_needs_exactly_one_value():
    print("a printed figure is read once; a missing or repeated one fails")
    assert echoed("x\npixel_power_nw = 139.5\ny\n", ["pixel_power_nw"]) == {"pixel_power_nw": 139.5}
    with pytest.raises(WaveformError):
        echoed("pixel_power_nw = nan-ish\n", ["pixel_power_nw"])
    with pytest.raises(WaveformError):
        echoed("pixel_power_nw = 1\npixel_power_nw = 2\n", ["pixel_power_nw"])


def test_failed_run_fails(tmp_path):
    print("an ngspice error, an abort or a missing waveform file fails the frame")
    folder = tmp_path / "main"
    folder.mkdir()
    (folder / "frame.log").write_text("Error on line 12\n")
    (folder / "frame.dat").write_text("time v(lstb)\n")
    with pytest.raises(WaveformError):
        finish_frame(folder, subprocess.Popen(["true"]))
    (folder / "frame.log").write_text("all fine\n")
    (folder / "frame.dat").unlink()
    with pytest.raises(WaveformError):
        finish_frame(folder, subprocess.Popen(["true"]))
    (folder / "frame.dat").write_text("time v(lstb)\n")
    with pytest.raises(WaveformError):
        finish_frame(folder, subprocess.Popen(["false"]))
    assert finish_frame(folder, subprocess.Popen(["true"])) == "all fine\n"
