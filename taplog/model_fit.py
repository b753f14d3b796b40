# Model parameter fits
import math

import numpy as np
from scipy.optimize import least_squares


class FitError(ValueError):
    """Bench results from which a model parameter can't be taken."""


def _finite_array(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise FitError(f"{name} are not numbers") from error
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise FitError(f"{name} must be a list of finite numbers")
    return array


def open_circuit_v(current, n_vt, is_a, leak_a):
    """Equilibrium of the node equation: n Vt ln((Iph - Ileak) / IS + 1)."""
    return n_vt * np.log((np.asarray(current, dtype=float) - leak_a) / is_a + 1.0)


def diode_current(volts, n_vt, is_a, leak_a):
    """Current that leaves the node at this voltage besides the photocurrent."""
    return is_a * np.expm1(np.asarray(volts, dtype=float) / n_vt) + leak_a


def fit_diode(currents, volts):
    """N_VT, IS_A and LEAK_A that fit open-circuit voltages against photocurrent by least squares."""
    currents = _finite_array(currents, "photocurrents")
    volts = _finite_array(volts, "open-circuit voltages")
    if len(currents) != len(volts):
        raise FitError("photocurrents and voltages differ in length")
    if len(np.unique(currents)) < 4:
        raise FitError("the diode fit needs at least four different photocurrents")
    if np.any(currents <= 0):
        raise FitError("photocurrents must be positive")
    if np.any(volts <= 0) or np.any(np.diff(volts[np.argsort(currents)]) <= 0):
        raise FitError("open-circuit voltages must be positive and rise with photocurrent")

    # start from the straight line through the upper half, where leakage is negligible
    order = np.argsort(currents)
    upper = order[len(order) // 2:]
    slope, intercept = np.polyfit(np.log(currents[upper]), volts[upper], 1)
    if slope <= 0:
        raise FitError("open-circuit voltage does not rise with the log of photocurrent")
    smallest = float(currents.min())

    # fit IS on a log scale and leakage in units of the smallest current
    def residual(x):
        n_vt, is_a, leak_a = x[0], math.exp(x[1]), x[2] * smallest
        return open_circuit_v(currents, n_vt, is_a, leak_a) - volts

    start = [slope, -intercept / slope, 0.0]
    result = least_squares(residual, start, bounds=([0.2 * slope, -80.0, -0.9], [5.0 * slope, 0.0, 0.9]),
                           x_scale=[slope, 1.0, 0.01], xtol=1e-14, ftol=1e-14, gtol=1e-14)
    if not result.success:
        raise FitError(f"the diode fit did not converge: {result.message}")
    n_vt, is_a, leak_a = float(result.x[0]), math.exp(result.x[1]), float(result.x[2] * smallest)
    error = residual(result.x)
    return {"N_VT": n_vt, "IS_A": is_a, "LEAK_A": leak_a, "max_error_v": float(np.max(np.abs(error)))}


def node_capacitance(time, volts, iph, diode, low, high):
    """Capacitance of a node charged by iph through the window low to high: the charge over the swing.

    diode holds N_VT, IS_A and LEAK_A, whose current is taken off the photocurrent.
    """
    time = _finite_array(time, "times")
    volts = _finite_array(volts, "node voltages")
    if len(time) != len(volts) or len(time) < 3:
        raise FitError("the charge waveform needs matching times and voltages")
    if not low < high:
        raise FitError("the capacitance window must run upwards")
    if volts.max() < high or volts.min() > low:
        raise FitError(f"the node did not pass through {low:.4f} to {high:.4f} V")

    # take the last rise through the window, which must be monotonic
    first = np.nonzero(volts <= low)[0]
    begin = first[-1] if len(first) else 0
    after = np.nonzero((volts >= high) & (np.arange(len(volts)) > begin))[0]
    if not len(after):
        raise FitError("the node did not rise through the window after it left the lower edge")
    end = after[0]
    segment_t = time[begin:end + 1]
    segment_v = volts[begin:end + 1]
    if np.any(np.diff(segment_v) < 0):
        raise FitError("the node fell inside the capacitance window")
    t_low = np.interp(low, segment_v, segment_t)
    t_high = np.interp(high, segment_v, segment_t)
    inside = (segment_t > t_low) & (segment_t < t_high)
    grid_t = np.concatenate([[t_low], segment_t[inside], [t_high]])
    grid_v = np.concatenate([[low], segment_v[inside], [high]])
    current = iph - diode_current(grid_v, diode["N_VT"], diode["IS_A"], diode["LEAK_A"])
    charge = float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(grid_t)))
    if charge <= 0:
        raise FitError("no net charge entered the node in the window")
    return charge / (high - low)


def relax(v_start, elapsed, iph, params):
    """Node voltage after elapsed seconds, by the exact solution that the model's node uses."""
    n_vt, is_a, leak_a, cap_f = params["N_VT"], params["IS_A"], params["LEAK_A"], params["CAP_F"]
    inet = max(iph - leak_a + is_a, is_a * 1.0e-6)
    u_final = is_a / inet
    u = u_final + (math.exp(-v_start / n_vt) - u_final) * np.exp(-inet * np.asarray(elapsed, dtype=float)
                                                                  / (cap_f * n_vt))
    return -n_vt * np.log(u)


def fit_kick(time, volts, t_enable, iph, params, window):
    """Step at the enable edge that, relaxed as in the model, fits the node through the window.

    window is (first, last) in seconds after the enable edge; the node just ahead of the edge
    is the level that the step starts from.
    """
    time = _finite_array(time, "times")
    volts = _finite_array(volts, "node voltages")
    first, last = window
    if len(time) != len(volts) or time[0] > t_enable - 50e-9 or time[-1] < t_enable + last:
        raise FitError("the kick waveform does not cover the enable edge and the fit window")
    before = float(np.interp(t_enable - 20e-9, time, volts))
    inside = (time >= t_enable + first) & (time <= t_enable + last)
    if np.count_nonzero(inside) < 5:
        raise FitError("too few points of the node in the kick window")
    elapsed = time[inside] - t_enable
    measured = volts[inside]

    def residual(x):
        return relax(before + x[0], elapsed, iph, params) - measured

    guess = float(measured[0] - before)
    result = least_squares(residual, [guess], x_scale=[1e-3], xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise FitError(f"the kick fit did not converge: {result.message}")
    return float(result.x[0]), float(np.max(np.abs(residual(result.x)))), before


def code_errors(model_codes, transistor_codes):
    """Distance in codes of the model from the transistors, for each pixel that both read."""
    if not model_codes or set(model_codes) != set(transistor_codes):
        raise FitError("the model and the transistors read different pixels")
    return {pixel: abs(int(model_codes[pixel]) - int(transistor_codes[pixel])) for pixel in model_codes}


def max_error(frames):
    """Largest code error over every frame, each a pair of model and transistor codes."""
    if not frames:
        raise FitError("no frame to compare")
    return max(max(code_errors(model, transistor).values()) for model, transistor in frames)
