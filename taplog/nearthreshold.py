# Comparator decisions near threshold
import argparse
import dataclasses
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from taplog.codes import WaveformError, falling_edges, load_waveforms, rising_edges, sample
from taplog.corners import ngspice_env

PIXELS = [(0, 0), (1, 0), (0, 1), (1, 1)]
LEVEL_V = 0.40
OVERDRIVES_MV = [round(0.1 * step, 1) for step in range(11)] + [4.0]
# Halve the gap between the highest resting level and the lowest firing one this many times,
# because the band in which the second stage rests highest is only a few tens of microvolts wide.
BISECTIONS = 5
PERIOD = 13e-6
RESET_END = 0.5e-6
ENABLE = 1.0e-6
STEP = 3.0e-6
WINDOW_END = 12.98e-6
FIND_PERIODS = 1
PARK_MV = 50.0
BELOW_MV = 0.3
MAX_STEP = 20e-9
STEP_VARIABLE = "TAPLOG_NEAR_MAX_STEP"
# The node found with the ramp parked low must hold, or the overdrives are not the grid's.
NODE_TOLERANCE_V = 20e-6
LOW, HIGH = 0.2, 0.8


class NearThresholdError(RuntimeError):
    """A sweep that can't give the near-threshold figures."""


@dataclasses.dataclass(frozen=True)
class Decision:
    nominal_mv: float
    overdrive_mv: float
    pixel: tuple
    request_us: float
    rest_v: float
    switch_v: float
    dwell_ns: float


def probes(netlist_text):
    """Each pixel's second-stage node, output inverter and request, as the netlist names them."""
    flat = re.search(r"\bxp00_xcmp_o2\b", netlist_text, flags=re.I) is not None
    names = {}
    for column, row in PIXELS:
        pixel = f"xcl.xp{column}{row}"
        if flat:
            names[(column, row)] = {"o2": f"{pixel}_xcmp_o2", "outb": f"{pixel}_xcmp_outb", "req": f"{pixel}_req"}
        else:
            names[(column, row)] = {"o2": f"{pixel}.xcmp.o2", "outb": f"{pixel}.xcmp.outb", "req": f"{pixel}.req"}
    return names


def column_name(pixel, signal):
    """Name of a saved vector in the sweep's data file."""
    column, row = pixel
    return f"{signal}_{column}_{row}"


def ramp_points(node_v, overdrives_mv):
    """Ramp source points: parked low through the reset, just under the node, then each overdrive."""
    points = []
    for index, overdrive in enumerate(overdrives_mv):
        start = index * PERIOD
        park = node_v - PARK_MV * 1e-3
        below = node_v - BELOW_MV * 1e-3
        above = node_v + overdrive * 1e-3
        points += [(start, park), (start + RESET_END, park), (start + RESET_END + 1e-9, below),
                   (start + STEP, below), (start + STEP + 1e-9, above),
                   (start + PERIOD - 5e-9, above), (start + PERIOD - 4e-9, park)]
    return points


def control_points(stop):
    """PXRST and CMPEN of every period as explicit points, so that ngspice keeps a breakpoint at each edge."""
    pxrst, cmpen = [], []
    for index in range(max(round(stop / PERIOD), 1)):
        start = index * PERIOD
        pxrst += [(start, "vddpix"), (start + RESET_END - 10e-9, "vddpix"), (start + RESET_END, 0),
                  (start + PERIOD - 10e-9, 0)]
        cmpen += [(start, 0), (start + ENABLE, 0), (start + ENABLE + 10e-9, "vddpix"),
                  (start + PERIOD - 20e-9, "vddpix"), (start + PERIOD - 10e-9, 0)]
    return {"pxrst": pxrst, "cmpen": cmpen}


def deck_text(header, netlist, root, points, stop, max_step, names, level=LEVEL_V):
    """Repeated short test frames on the cluster, one ramp level each, bias from the bias block."""
    pwl = "\n".join(f"+ {time:.10g} {value:.9f}" for time, value in points)
    controls = {name: "\n".join(f"+ {time:.10g} {{{level}}}" for time, level in edges)
                for name, edges in control_points(stop).items()}
    saves = [f"v({names[p][s]})" for p in PIXELS for s in ("o2", "outb", "req")]
    aliases = "\n".join(f"let {column_name(p, s)} = v({names[p][s]})" for p in PIXELS for s in ("o2", "outb", "req"))
    written = " ".join(["ramp", "vddpix"] + [f"pd_{c}_{r}" for c, r in PIXELS]
                       + [column_name(p, s) for p in PIXELS for s in ("o2", "outb", "req")])
    return f"""* comparator near threshold
.include {header}
.include {netlist}
.include {root}/tb/photodiode.sp
.include {root}/tb/array_load.sp

* supplies and bias
VDD vdd 0 {{vdd}}
VPIX vddpix 0 {{vddpix}}
VLOAD vddload 0 {{vddpix}}
XBIAS iref ibpix vdd 0 bias
XREF iref pgate vdd 0 ramp_reference
VLF vlift 0 0.1

* tester bus through the tester's source impedance
VTB tbs 0 {level:g}
RTB tbs tbus 1k

* one short frame a period: reset, enable, a step to the period's level
VPX pxrst 0 pwl(
{controls["pxrst"]}
+ )
VTE testen 0 pwl(0 0 0.25u 0 0.26u {{vddpix}})
VCE cmpen 0 pwl(
{controls["cmpen"]}
+ )
RA0 ackr0 0 1k
RA1 ackr1 0 1k
RA2 ackc0 0 1k
RA3 ackc1 0 1k

* ramp through the buffer's output impedance
VRMP rmps 0 pwl(
{pwl}
+ )
RRMP rmps ramp 2k

* dark photodiodes
XD00 pd_0_0 0 photodiode iph=100p
XD10 pd_1_0 0 photodiode iph=100p
XD01 pd_0_1 0 photodiode iph=100p
XD11 pd_1_1 0 photodiode iph=100p

XCL pd_0_0 pd_1_0 pd_0_1 pd_1_1 ramp ibpix tbus vlift testen pxrst cmpen
+ rr0 rr1 rc0 rc1 ackr0 ackr1 ackc0 ackc1 vddpix 0 cluster
XPU rr0 rr1 rc0 rc1 q0 q1 q2 q3 vdd 0 aer_pullup
* The rest of the array stays enabled, because its tails settle for tens of microseconds after
* each enable and their pull through the pair's gates walks the ramp 0.3 mV in one 10 us window.
VLE loaden 0 {{vddpix}}
XLOAD ramp loaden rr0 rr1 rc0 rc1 vddload 0 array_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ramp) v(vddpix) v(pd_0_0) v(pd_1_0) v(pd_0_1) v(pd_1_1) {" ".join(saves)}
tran 5n {stop:.6g} 0 {max_step:.6g}
rusage time
{aliases}
wrdata sweep.dat {written}
.endc
.end
"""


def run_deck(folder, name, text):
    """Simulate one deck in its own folder and return its waveforms."""
    run = pathlib.Path(folder) / name
    run.mkdir(parents=True, exist_ok=True)
    (run / "sweep.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=run, capture_output=True, text=True, env=ngspice_env())
    log = result.stdout + result.stderr
    (run / "sweep.log").write_text(log)
    if result.returncode != 0 or "simulation(s) aborted" in log or re.search(r"^Error", log, flags=re.M):
        raise NearThresholdError(f"ngspice failed on the {name} run, see {run / 'sweep.log'}")
    return load_waveforms(run / "sweep.dat")


def step_times(count):
    """Instant of each period's ramp step."""
    return np.array([index * PERIOD + STEP for index in range(count)])


def found_node(waves, count=FIND_PERIODS):
    """Forced node under each pixel just before each step, failing if it moves between periods."""
    before = step_times(count) - 10e-9
    nodes = {}
    for column, row in PIXELS:
        name = f"pd_{column}_{row}"
        if name not in waves:
            raise NearThresholdError(f"the node {name} was not saved")
        values = sample(waves["time"], waves[name], before)
        if np.ptp(values) > NODE_TOLERANCE_V:
            raise NearThresholdError(f"{name} moved {np.ptp(values) * 1e3:.3f} mV between periods with the ramp parked")
        nodes[(column, row)] = float(np.mean(values))
    return nodes


def longest_dwell(time, signal, low, high):
    """Longest stretch of time that a signal spends strictly between two levels, interpolated at the edges."""
    inside = (signal > low) & (signal < high)
    if not inside.any():
        return 0.0
    edges = np.diff(inside.astype(int))
    starts = list(np.nonzero(edges == 1)[0] + 1)
    ends = list(np.nonzero(edges == -1)[0] + 1)
    if inside[0]:
        starts.insert(0, 0)
    if inside[-1]:
        ends.append(len(signal) - 1)
    longest = 0.0
    for first, last in zip(starts, ends):
        # the stretch begins and ends where the signal crosses a level between two points
        begin = time[first] if first == 0 else _crossing(time, signal, first - 1, low, high)
        finish = time[last] if last == len(signal) - 1 and inside[-1] else _crossing(time, signal, last - 1, low, high)
        longest = max(longest, finish - begin)
    return longest


def _crossing(time, signal, index, low, high):
    """Instant between points index and index+1 at which the signal crosses whichever level lies between them."""
    v0, v1 = signal[index], signal[index + 1]
    for level in (low, high):
        if (v0 - level) * (v1 - level) <= 0 and v0 != v1:
            return time[index] + (level - v0) * (time[index + 1] - time[index]) / (v1 - v0)
    return time[index]


def decisions(waves, overdrives_mv, nodes):
    """What each pixel did at each ramp level: request time, resting level, switching level, dwell."""
    time = waves["time"]
    needed = ["ramp", "vddpix"] + [column_name(p, s) for p in PIXELS for s in ("o2", "outb", "req")]
    missing = [name for name in needed if name not in waves]
    if missing:
        raise NearThresholdError(f"the sweep lacks {', '.join(missing)}")
    results = []
    for index, nominal in enumerate(overdrives_mv):
        start = index * PERIOD
        step, end = start + STEP, start + WINDOW_END
        if time[-1] < end:
            raise NearThresholdError(f"the sweep ended at {time[-1] * 1e6:.2f} us, before the level {nominal} mV")
        vddpix = float(sample(time, waves["vddpix"], step))
        ramp = float(sample(time, waves["ramp"], step + 0.5e-6))
        for pixel in PIXELS:
            node = float(sample(time, waves[f"pd_{pixel[0]}_{pixel[1]}"], step - 10e-9))
            if abs(node - nodes[pixel]) > NODE_TOLERANCE_V:
                raise NearThresholdError(f"pixel {pixel} sat {(node - nodes[pixel]) * 1e3:.3f} mV off its found node "
                                         f"before the {nominal} mV step")
            window = (time >= start + ENABLE) & (time <= end)
            t, o2 = time[window], waves[column_name(pixel, "o2")][window]
            outb, req = waves[column_name(pixel, "outb")][window], waves[column_name(pixel, "req")][window]
            requests = rising_edges(t, req, vddpix / 2)
            if len(requests) and requests[0] < step:
                raise NearThresholdError(f"pixel {pixel} requested before the {nominal} mV step")
            falls = falling_edges(t, outb, HIGH * vddpix)
            fired = len(requests) > 0
            results.append(Decision(
                nominal_mv=nominal, overdrive_mv=(ramp - node) * 1e3, pixel=pixel,
                request_us=(requests[0] - step) * 1e6 if fired else float("nan"),
                rest_v=float("nan") if fired else float(o2[-1]),
                switch_v=float(sample(t, o2, falls[0])) if fired and len(falls) else float("nan"),
                dwell_ns=longest_dwell(t, outb, LOW * vddpix, HIGH * vddpix) * 1e9))
    return results


def figures(results):
    """Longest mid-supply dwell, and the margin from the highest resting level to the switching level."""
    fired = [r for r in results if not np.isnan(r.request_us)]
    resting = [r for r in results if np.isnan(r.request_us)]
    if not fired:
        raise NearThresholdError("no level fired a pixel, so the sweep does not reach the threshold")
    if not resting:
        raise NearThresholdError("every level fired every pixel, so the sweep does not start below the threshold")
    least = min(fired, key=lambda r: r.overdrive_mv)
    if np.isnan(least.switch_v):
        raise NearThresholdError(f"pixel {least.pixel} requested without its output inverter falling")
    highest = max(resting, key=lambda r: r.rest_v)
    return {
        "outb_dwell_ns": max(r.dwell_ns for r in results),
        "rest_v": highest.rest_v,
        "switch_v": least.switch_v,
        "rest_margin_mv": (least.switch_v - highest.rest_v) * 1e3,
        "threshold_mv": least.overdrive_mv,
        "slowest_request_us": max(r.request_us for r in fired),
    }


def bracket(results):
    """Highest level at which no pixel fired and lowest at which every pixel fired, as stepped."""
    levels = {}
    for r in results:
        levels.setdefault(r.nominal_mv, []).append(not np.isnan(r.request_us))
    resting = [level for level, fired in levels.items() if not any(fired)]
    firing = [level for level, fired in levels.items() if all(fired)]
    if not resting or not firing:
        raise NearThresholdError("the levels do not span the threshold")
    low, high = max(resting), min(firing)
    if low > high:
        raise NearThresholdError(f"a pixel rested at {low} mV above a level that fired every pixel, {high} mV")
    return low, high


def sweep(folder, name, levels, node, nodes, context):
    """Simulate one run of ramp levels and return what each pixel did at each."""
    header, netlist, root, max_step, names, level = context
    text = deck_text(header, netlist, root, ramp_points(node, levels), len(levels) * PERIOD, max_step, names, level)
    return decisions(run_deck(folder, name, text), levels, nodes)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Comparator decisions at ramp levels about its threshold.")
    parser.add_argument("--level", type=float, default=LEVEL_V, help="forced node on the tester bus, volts")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        print("nearthreshold: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    root = pathlib.Path.cwd().resolve()
    max_step = float(os.environ.get(STEP_VARIABLE, MAX_STEP))
    names = probes(pathlib.Path(netlist).read_text())
    context = (header, netlist, root, max_step, names, args.level)
    print(f"nearthreshold: {os.environ.get('SIGNOFF_CORNER', 'unknown')}, maximum step {max_step * 1e9:g} ns",
          flush=True)

    try:
        # find the forced node with the ramp parked low
        parked = [(0.0, args.level - PARK_MV * 1e-3), (FIND_PERIODS * PERIOD, args.level - PARK_MV * 1e-3)]
        print("nearthreshold: finding the forced node", flush=True)
        waves = run_deck(folder, "find", deck_text(header, netlist, root, parked, FIND_PERIODS * PERIOD,
                                                   max_step, names, args.level))
        nodes = found_node(waves)
        node = nodes[PIXELS[0]]
        print("nearthreshold: forced node " + ", ".join(f"{p} {v * 1e3:.4f} mV" for p, v in nodes.items()), flush=True)

        # step the ramp to each level of the grid
        print(f"nearthreshold: {len(OVERDRIVES_MV)} levels from {OVERDRIVES_MV[0]} to {OVERDRIVES_MV[-1]} mV",
              flush=True)
        results = sweep(folder, "sweep", OVERDRIVES_MV, node, nodes, context)

        # narrow the gap in which the threshold lies
        for index in range(BISECTIONS):
            low, high = bracket(results)
            middle = round((low + high) / 2, 6)
            print(f"nearthreshold: threshold between {low} and {high} mV, trying {middle} mV", flush=True)
            results += sweep(folder, f"bisection-{index + 1}", [middle], node, nodes, context)
        values = figures(results)
    except (NearThresholdError, WaveformError) as failure:
        print(f"nearthreshold: {failure}", file=sys.stderr)
        return 1

    for r in sorted(results, key=lambda r: (r.nominal_mv, r.pixel)):
        outcome = f"request after {r.request_us:.3f} us" if not np.isnan(r.request_us) else f"rests at {r.rest_v:.3f} V"
        print(f"nearthreshold: pixel {r.pixel} at {r.overdrive_mv:.4f} mV {outcome}, "
              f"outb {r.dwell_ns:.1f} ns in mid-supply")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
