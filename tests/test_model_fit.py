# Model parameter fit tests
import numpy as np
import pytest

from taplog.model_fit import (FitError, code_errors, diode_current, fit_diode, fit_kick, max_error,
                              node_capacitance, open_circuit_v, relax)

CURRENTS = [100e-12, 316e-12, 1e-9, 3.16e-9, 10e-9, 100e-9, 1e-6, 3.16e-6, 10e-6]
DIODE = {"N_VT": 0.0295, "IS_A": 3.1e-13, "LEAK_A": 6e-12}
NODE = {**DIODE, "CAP_F": 85e-15}


def synthetic_voc(leak_a=DIODE["LEAK_A"]):
    return open_circuit_v(CURRENTS, DIODE["N_VT"], DIODE["IS_A"], leak_a)


def test_diode_fit_known_answer():
    print("a synthetic diode with known n Vt, IS and leakage is fitted back to within 0.1%")
    fit = fit_diode(CURRENTS, synthetic_voc())
    assert fit["N_VT"] == pytest.approx(DIODE["N_VT"], rel=1e-3)
    assert fit["IS_A"] == pytest.approx(DIODE["IS_A"], rel=1e-3)
    assert fit["LEAK_A"] == pytest.approx(DIODE["LEAK_A"], rel=1e-3)
    assert fit["max_error_v"] < 1e-9


def test_diode_fit_leakage_sign():
    print("leakage into the node comes out negative, leakage out of it positive")
    into = fit_diode(CURRENTS, synthetic_voc(-6e-12))
    out = fit_diode(CURRENTS, synthetic_voc(6e-12))
    assert into["LEAK_A"] == pytest.approx(-6e-12, rel=1e-3)
    assert out["LEAK_A"] == pytest.approx(6e-12, rel=1e-3)


def test_diode_fit_catches_factor_two():
    print("halving n Vt or doubling IS moves the fit as far")
    fit = fit_diode(CURRENTS, open_circuit_v(CURRENTS, DIODE["N_VT"] / 2, DIODE["IS_A"], 0.0))
    assert fit["N_VT"] == pytest.approx(DIODE["N_VT"] / 2, rel=1e-3)
    fit = fit_diode(CURRENTS, open_circuit_v(CURRENTS, DIODE["N_VT"], 2 * DIODE["IS_A"], 0.0))
    assert fit["IS_A"] == pytest.approx(2 * DIODE["IS_A"], rel=1e-3)


def test_diode_fit_order_free():
    print("the points may come in any order")
    order = [4, 0, 8, 2, 6, 1, 7, 3, 5]
    fit = fit_diode([CURRENTS[i] for i in order], [synthetic_voc()[i] for i in order])
    assert fit["N_VT"] == pytest.approx(DIODE["N_VT"], rel=1e-3)


def test_diode_fit_rejects_bad_input():
    print("too few currents, unequal lengths, a falling or missing voltage must fail")
    volts = synthetic_voc()
    with pytest.raises(FitError):
        fit_diode(CURRENTS[:3], volts[:3])
    with pytest.raises(FitError):
        fit_diode(CURRENTS, volts[:-1])
    with pytest.raises(FitError):
        fit_diode(CURRENTS, volts[::-1])
    with pytest.raises(FitError):
        fit_diode(CURRENTS, list(volts[:-1]) + [float("nan")])
    with pytest.raises(FitError):
        fit_diode(CURRENTS, ["0.2"] * 8 + ["x"])


def charge_waveform(iph, cap, step=1e-9, points=4000):
    """A node charged from 0 V by iph against the synthetic diode, by small explicit steps."""
    time = np.arange(points) * step
    volts = np.zeros(points)
    for k in range(1, points):
        current = iph - diode_current(volts[k - 1], DIODE["N_VT"], DIODE["IS_A"], DIODE["LEAK_A"])
        volts[k] = volts[k - 1] + step * current / cap
    return time, volts


def test_capacitance_known_answer():
    print("a node of 85 fF charged at 20 nA reads 85 fF, and 170 fF reads twice that")
    time, volts = charge_waveform(20e-9, 85e-15)
    assert node_capacitance(time, volts, 20e-9, DIODE, 0.20, 0.23) == pytest.approx(85e-15, rel=2e-3)
    time, volts = charge_waveform(20e-9, 170e-15, points=8000)
    assert node_capacitance(time, volts, 20e-9, DIODE, 0.20, 0.23) == pytest.approx(170e-15, rel=2e-3)


def test_capacitance_subtracts_the_diode():
    print("near the diode's own current the charge is corrected for it")
    time, volts = charge_waveform(1e-9, 85e-15, step=5e-9, points=8000)
    assert node_capacitance(time, volts, 1e-9, DIODE, 0.19, 0.21) == pytest.approx(85e-15, rel=1e-2)


def test_capacitance_rejects_bad_input():
    print("a node that never reaches the window, a reversed window or a falling node must fail")
    time, volts = charge_waveform(20e-9, 85e-15)
    with pytest.raises(FitError):
        node_capacitance(time, volts, 20e-9, DIODE, 0.20, 0.90)
    with pytest.raises(FitError):
        node_capacitance(time, volts, 20e-9, DIODE, 0.23, 0.20)
    with pytest.raises(FitError):
        node_capacitance(time, volts[::-1], 20e-9, DIODE, 0.20, 0.23)
    with pytest.raises(FitError):
        node_capacitance(time[:-1], volts, 20e-9, DIODE, 0.20, 0.23)


def test_relax_settles_to_open_circuit():
    print("a node released away from its level settles to the open-circuit voltage with C n Vt / I")
    level = float(open_circuit_v(100e-12, DIODE["N_VT"], DIODE["IS_A"], DIODE["LEAK_A"]))
    tau = NODE["CAP_F"] * DIODE["N_VT"] / (100e-12 - DIODE["LEAK_A"] + DIODE["IS_A"])
    assert float(relax(level - 0.05, 100 * tau, 100e-12, NODE)) == pytest.approx(level, abs=1e-9)
    small = float(relax(level - 1e-4, tau, 100e-12, NODE))
    assert level - small == pytest.approx(1e-4 * np.exp(-1), rel=1e-2)


def kick_waveform(step, t_enable=2.5e-6):
    level = float(open_circuit_v(100e-12, DIODE["N_VT"], DIODE["IS_A"], DIODE["LEAK_A"]))
    time = np.linspace(0, 15e-6, 1501)
    volts = np.where(time < t_enable, level, relax(level + step, time - t_enable, 100e-12, NODE))
    return time, volts, level


def test_kick_known_answer_and_sign():
    print("steps of -3 mV and +6 mV at the enable are fitted back with their sign")
    for step in (-3e-3, 6e-3):
        time, volts, level = kick_waveform(step)
        kick, residual, before = fit_kick(time, volts, 2.5e-6, 100e-12, NODE, (1e-6, 12e-6))
        assert kick == pytest.approx(step, rel=1e-4)
        assert before == pytest.approx(level)
        assert residual < 1e-7


def test_kick_rejects_short_waveform():
    print("a waveform that stops before the window ends must fail")
    time, volts, _ = kick_waveform(-3e-3)
    keep = time < 10e-6
    with pytest.raises(FitError):
        fit_kick(time[keep], volts[keep], 2.5e-6, 100e-12, NODE, (1e-6, 12e-6))


def test_code_errors_worst_both_orders():
    print("the worst code error is found whichever pixel and frame hold it, either sign")
    model = {(0, 0): 38, (1, 0): 53, (0, 1): 66, (1, 1): 94}
    assert code_errors(model, {(0, 0): 40, (1, 0): 53, (0, 1): 65, (1, 1): 94}) == {
        (0, 0): 2, (1, 0): 0, (0, 1): 1, (1, 1): 0}
    bright = {(0, 0): 108, (1, 0): 108, (0, 1): 108, (1, 1): 108}
    late = {(0, 0): 108, (1, 0): 108, (0, 1): 108, (1, 1): 111}
    assert max_error([(model, model), (bright, late)]) == 3
    assert max_error([(bright, late), (model, model)]) == 3
    assert max_error([(late, bright), (model, model)]) == 3


def test_code_errors_need_the_same_pixels():
    print("a pixel that one side did not read fails the comparison")
    with pytest.raises(FitError):
        code_errors({(0, 0): 38, (1, 0): 53}, {(0, 0): 38})
    with pytest.raises(FitError):
        code_errors({}, {})
    with pytest.raises(FitError):
        max_error([])
