# Code extraction from readout waveforms
import dataclasses

import numpy as np

CODE_BITS = 7
CYCLE = 1e-6
STROBE = "lstb"
ROW = "lrow"
COLUMN = "lcol"


class WaveformError(ValueError):
    """A waveform file that can't be read as the readout's."""


@dataclasses.dataclass(frozen=True)
class Read:
    time: float
    column: int
    row: int
    code: int


def load_waveforms(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            body = handle.read()
    except OSError as error:
        raise WaveformError(f"can't read {path}: {error}") from error
    if not header:
        raise WaveformError(f"{path} has no header line")
    try:
        data = np.array([[float(x) for x in line.split()] for line in body.splitlines() if line.strip()])
    except ValueError as error:
        raise WaveformError(f"{path} has a line that is not numbers: {error}") from error
    if data.ndim != 2 or data.shape[0] < 2:
        raise WaveformError(f"{path} holds fewer than two time points")
    if data.shape[1] != len(header):
        raise WaveformError(f"{path} has {data.shape[1]} columns under {len(header)} names")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path} has time running backwards")
    names = [name.lower() for name in header]
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in names]
    return {name: data[:, i] for i, name in enumerate(names)}


def rising_edges(time, signal, threshold):
    """Times at which a signal crosses the threshold upwards, interpolated."""
    above = signal > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def falling_edges(time, signal, threshold):
    """Times at which a signal crosses the threshold downwards."""
    return rising_edges(time, -signal, -threshold)


def sample(time, signal, at):
    """Signal values at the given times."""
    return np.interp(at, time, signal)


def extract_reads(waves, vdd, cycle=CYCLE):
    """Every clock cycle of latch strobe as a read, its address and code sampled mid-cycle.

    A burst puts its reads out on consecutive cycles, so one strobe pulse can carry several.
    """
    needed = [STROBE, ROW, COLUMN] + [f"lc{bit}" for bit in range(CODE_BITS)]
    missing = [name for name in needed if name not in waves]
    if "time" not in waves:
        missing.insert(0, "time")
    if missing:
        raise WaveformError(f"waveforms lack {', '.join(missing)}")
    time = waves["time"]
    threshold = vdd / 2
    rises = rising_edges(time, waves[STROBE], threshold)
    falls = falling_edges(time, waves[STROBE], threshold)
    reads = []
    for start in rises:
        later = falls[falls > start]
        end = later[0] if len(later) else time[-1]
        count = max(1, round((end - start) / cycle))
        for index in range(count):
            middle = start + (index + 0.5) * (end - start) / count
            bit = lambda name: int(sample(time, waves[name], middle) > threshold)
            code = sum(bit(f"lc{b}") << b for b in range(CODE_BITS))
            reads.append(Read(time=float(start + index * cycle), column=bit(COLUMN), row=bit(ROW), code=code))
    return reads


def tally(reads, pixels):
    """Reads per pixel, and reads of no listed pixel."""
    counts = {pixel: 0 for pixel in pixels}
    strays = 0
    for read in reads:
        key = (read.column, read.row)
        if key in counts:
            counts[key] += 1
        else:
            strays += 1
    return counts, strays


def codes_by_pixel(reads):
    """The first code read from each pixel."""
    codes = {}
    for read in reads:
        codes.setdefault((read.column, read.row), read.code)
    return codes
