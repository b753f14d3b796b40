# Ramp sigma measurement tests
import pytest

from taplog.ramp_sigma import SampleError, corner_header, deck_text, parse_figures, sample_level, spread

LOG = """Circuit: * ramp at code 81 from the bias reference
ramp_level          =  4.012345e-01 from=  3.500000e-05 to=  4.000000e-05
ramp_v = 0.401234
iref_ua = 1.8114
"""


def test_level_read_from_log():
    print("the ramp level and IREF come from the echoed lines, not the meas line")
    ramp, iref = sample_level(LOG)
    assert ramp == pytest.approx(0.401234)
    assert iref == pytest.approx(1.8114)


def test_missing_or_garbled_log_fails():
    print("a log without a level, or with a garbled one, gives no sample")
    with pytest.raises(SampleError):
        sample_level("Circuit: * ramp\ndoAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(SampleError):
        sample_level("ramp_v = 0.4o1\niref_ua = 1.81\n")
    with pytest.raises(SampleError):
        sample_level("ramp_v = 0.0012\niref_ua = 0.0003\n")


def test_parse_keeps_every_value():
    figures = parse_figures("a_v = 1\nb = 2e-3\na_v = -3\nnot a figure = 4\n")
    assert figures == {"a_v": [1.0, -3.0], "b": [0.002]}


def test_sigma_known_answer():
    print("levels 2 mV apart on either side of the mean give a sigma of 2 mV, in mV")
    levels = {1: 0.398, 2: 0.402, 3: 0.398, 4: 0.402}
    result = spread(levels, 0.400)
    assert result["sigma_mv"] == pytest.approx(2.0 * (4 / 3) ** 0.5)
    assert result["mean_shift_mv"] == pytest.approx(0.0, abs=1e-9)


def test_worst_sample_both_orders():
    print("the worst sample is found early or late, above or below the mismatch-free level")
    assert spread({1: 0.3950, 2: 0.4010, 3: 0.4002}, 0.400)["worst_seed"] == 1
    assert spread({1: 0.4002, 2: 0.4010, 3: 0.3950}, 0.400)["worst_seed"] == 3
    result = spread({1: 0.4002, 2: 0.4070, 3: 0.3950}, 0.400)
    assert result["worst_seed"] == 2
    assert result["worst_mv"] == pytest.approx(7.0)
    assert spread({1: 0.3930, 2: 0.4050}, 0.400)["worst_mv"] == pytest.approx(-7.0)


def test_too_few_samples_fail():
    with pytest.raises(SampleError):
        spread({1: 0.4}, 0.4)


def test_header_has_mismatch_only_with_a_seed():
    print("a seed swaps every section for its mismatch one at the slow corner's supply and temperature")
    plain = corner_header("slow")
    sampled = corner_header("slow", seed=7)
    assert "_mismatch" not in plain and "seed" not in plain
    assert "mos_ss_mismatch" in sampled and "res_wcs_mismatch" in sampled and "hbt_wcs_mismatch" in sampled
    assert ".option seed=7" in sampled
    assert ".temp 0" in sampled and "vdd=1.08" in sampled


def test_deck_holds_code_81():
    print("code 81 is bits 0, 4 and 6")
    deck = deck_text("* header", "/root")
    for bit, level in enumerate([1, 0, 0, 0, 1, 0, 1]):
        assert f"vc{bit} c{bit}s 0 {{{level}*vdd}}" in deck
