# Log-slope fit
import math

import numpy as np


def parse_current(text):
    """A current written as in SPICE (100p, 10n, 1u, 1e-5)."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.strip().lower().rstrip("a")
    if text and text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def log_slope(currents, codes):
    """Least-squares slope of code against log10 of current, in LSB a decade."""
    if len(currents) != len(codes):
        raise ValueError("currents and codes differ in length")
    if len(currents) < 2:
        raise ValueError("a slope needs at least two points")
    if any(current <= 0 for current in currents):
        raise ValueError("currents must be positive")
    decades = np.log10(np.asarray(currents, dtype=float))
    if np.ptp(decades) == 0:
        raise ValueError("all currents are equal")
    slope, _ = np.polyfit(decades, np.asarray(codes, dtype=float), 1)
    return float(slope)


def min_code_step(currents, codes):
    """Smallest code step from one current to the next larger one."""
    if len(currents) != len(codes) or len(currents) < 2:
        raise ValueError("need at least two current and code pairs")
    order = sorted(range(len(currents)), key=lambda i: currents[i])
    steps = [codes[order[i + 1]] - codes[order[i]] for i in range(len(order) - 1)]
    return min(steps)


def diode_slope_lsb(temp_c, lsb_v=0.55 / 127, ideality=1.0):
    """Open-circuit log slope n k T ln(10) / q, in LSB a decade."""
    thermal = 1.380649e-23 * (temp_c + 273.15) / 1.602176634e-19
    return ideality * thermal * math.log(10) / lsb_v


def line_distance(line_currents, line_codes, currents, codes):
    """Largest distance in LSB of codes from the log line fitted through other codes."""
    if len(currents) != len(codes) or not currents:
        raise ValueError("need at least one current and code pair to compare")
    if any(current <= 0 for current in currents):
        raise ValueError("currents must be positive")
    slope = log_slope(line_currents, line_codes)
    decades = np.log10(np.asarray(line_currents, dtype=float))
    offset = float(np.mean(np.asarray(line_codes, dtype=float)) - slope * np.mean(decades))
    fitted = offset + slope * np.log10(np.asarray(currents, dtype=float))
    return float(np.max(np.abs(np.asarray(codes, dtype=float) - fitted)))
