# Model sweeps and datasheet inputs
import json
import math

import pytest

from taplog import datasheet, model_curves, rnm

PARAMS = {"N_VT": 0.03, "IS_A": 1e-15, "LEAK_A": 0.0, "CAP_F": 1e-13, "KICK_V": 0.0,
          "OFFSET_V": 0.002, "DELAY_NS": 300.0, "LOCK_NS": 20.0, "BOTTOM_V": 0.05,
          "STEP_V": 0.004, "FALL_NS": 100.0, "RISE_NS": 300.0}


def test_crossing_current_known_answer():
    code = 60
    level = 0.05 + 59.5 * 0.004 - 0.002
    current = model_curves.crossing_current(PARAMS, code)
    assert current == pytest.approx(1e-15 * math.expm1(level / 0.03), rel=1e-9)
    # one code higher is one step of node voltage, a factor exp(step / n Vt)
    ratio = model_curves.crossing_current(PARAMS, code + 1) / current
    assert ratio == pytest.approx(math.exp(0.004 / 0.03), rel=1e-3)


def test_crossing_current_follows_offset_sign():
    raised = dict(PARAMS, OFFSET_V=-0.002)
    assert model_curves.crossing_current(raised, 60) > model_curves.crossing_current(PARAMS, 60)


def test_load_params_fails_on_missing_and_garbled(tmp_path):
    with pytest.raises(rnm.ModelError):
        model_curves.load_params(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{N_VT: 0.03")
    with pytest.raises(rnm.ModelError):
        model_curves.load_params(garbled)
    short = tmp_path / "short.json"
    short.write_text(json.dumps({key: value for key, value in PARAMS.items() if key != "STEP_V"}))
    with pytest.raises(rnm.ModelError):
        model_curves.load_params(short)
    good = tmp_path / "good.json"
    good.write_text(json.dumps(dict(PARAMS, corner="tt")))
    assert model_curves.load_params(good)["STEP_V"] == 0.004


def test_parameters_must_be_finite_and_positive():
    with pytest.raises(rnm.ModelError):
        rnm.check_parameters(dict(PARAMS, N_VT=float("nan")))
    with pytest.raises(rnm.ModelError):
        rnm.check_parameters(dict(PARAMS, STEP_V=-0.004))
    with pytest.raises(rnm.ModelError):
        rnm.check_parameters(dict(PARAMS, EXTRA=1.0))


def test_reads_need_the_run_end():
    text = "read 1 0 57 at 441950000\nread 0 1 83 at 467950000\ndone at 520200000\n"
    assert rnm.parse_reads(text) == [(1, 0, 57, 441950000), (0, 1, 83, 467950000)]
    with pytest.raises(rnm.ModelError):
        rnm.parse_reads("read 1 0 57 at 441950000\n")


def test_pixel_read_twice_fails():
    with pytest.raises(rnm.ModelError):
        rnm.codes_by_pixel([(0, 0, 40, 1), (0, 0, 41, 2)])


def test_frame_codes_need_four_single_reads(tmp_path):
    log = tmp_path / "command.log"
    lines = [f"frame: pixel ({x}, {y}) at {current} A read 1 times, code {code}"
             for (x, y), current, code in (((0, 0), "1e-10", 39), ((1, 0), "1e-08", 67),
                                           ((0, 1), "1e-06", 94), ((1, 1), "1e-05", 108))]
    log.write_text("\n".join(lines) + "\n")
    assert datasheet.frame_codes(log)[0] == (1e-10, 39)
    log.write_text("\n".join(lines[:3] + [lines[3].replace("read 1 times", "read 2 times")]) + "\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.frame_codes(log)


def test_printed_figure_missing_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("offset_mv = -1.25\n")
    assert datasheet.printed_figure(log, "offset_mv") == -1.25
    with pytest.raises(datasheet.DatasheetError):
        datasheet.printed_figure(log, "decision_ns")
