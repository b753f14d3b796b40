#!/usr/bin/env python3
"""Readout controller logic testbench around the real-number model."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCES = [
    "model/taplog_pd.sv",
    "model/taplog_ramp.sv",
    "model/taplog_comparator.sv",
    "model/taplog_pixel.sv",
    "model/taplog_request.sv",
    "rtl/readout_ctrl.sv",
    "tb/logic/model_array.sv",
    "tb/logic/readout_ctrl_tb.sv",
]

# Timing sets of the model pixels: comparator decision, line fall, line rise
# and lock in ns, how much later than ACK_ROW's edges the pixels see ACK_COL
# fall in ns, and the comparator offset in V. The limit set takes the
# specification's 500 ns decision delay.
PARAMETERS = ("DECISION_NS", "LINE_FALL_NS", "LINE_RISE_NS", "LOCK_NS", "ACK_COL_FALL_NS",
              "OFFSET_V")
TIMINGS = {
    "nominal": (300, 100, 300, 20, 0, 0.002),
    "fast": (20, 10, 40, 5, 0, -0.002),
    "slow": (450, 100, 300, 50, 0, 0.004),
    "limit": (500, 100, 300, 50, 0, 0.005),
    "skew": (300, 100, 300, 0.1, 1, 0.0),
}

# Case groups, each built with its own late pixel: (1,1) deciding in 1.6 us,
# and (1,0) deciding in 495 ns with its row line falling in 2 ns and its
# column line in 7 ns
GROUPS = {
    "main": {},
    "late_decision": {"LATE_PIXEL": 3, "LATE_DECISION_NS": 1600},
    "late_fire": {"LATE_PIXEL": 1, "LATE_DECISION_NS": 495, "LATE_ROW_FALL_NS": 2,
                  "LATE_COLUMN_FALL_NS": 7},
}

# Every group prints the first three figures, the main group all of them.
# Failures, unknown outputs and reads at the row's code add up over the
# groups of a set. Over the sets the first two add up and the others keep
# their worst, which is the lowest for those listed as such.
GROUP_FIGURES = ("failures", "unknown_outputs", "row_code_reads")
ORDER = GROUP_FIGURES + ("equal_119_lost", "equal_lost", "equal_unserved", "equal_top_code",
                         "cycles_per_read", "cycles_row_change", "read_latency")
SUMMED = ("failures", "unknown_outputs")
LOWEST = ("equal_top_code",)


def build(name, group, timing, out):
    image = out / f"readout_ctrl_tb_{name}_{group}.vvp"
    settings = dict(zip(PARAMETERS, timing))
    settings.update(GROUPS[group])
    command = ["iverilog", "-g2012", "-Wall", "-s", "readout_ctrl_tb", "-o", str(image)]
    command += [f"-Preadout_ctrl_tb.{key}={value}" for key, value in settings.items()]
    command += [str(ROOT / source) for source in SOURCES]
    if image.exists():
        image.unlink()
    result = subprocess.run(command, capture_output=True, text=True)
    sys.stdout.write(result.stdout + result.stderr)
    if result.returncode != 0 or not image.exists():
        raise RuntimeError(f"build of timing set {name}, cases {group} failed")
    return image


def run(name, group, image, out):
    figures = {}
    complete = False
    log = out / f"readout_ctrl_tb_{name}_{group}.log"
    with open(log, "w") as handle:
        process = subprocess.Popen(["vvp", "-n", str(image), f"+cases={group}"], cwd=out,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            handle.write(line)
            text = line.rstrip("\n")
            if text.startswith("figure "):
                key, _, value = text[len("figure "):].partition(" = ")
                figures[key.strip()] = int(value)
            elif text == "bench complete":
                complete = True
            else:
                print(f"[{name}] {text}", flush=True)
        code = process.wait()
    wanted = set(ORDER) if group == "main" else set(GROUP_FIGURES)
    if code != 0 or not complete or set(figures) != wanted:
        raise RuntimeError(f"timing set {name}, cases {group} did not finish (exit {code}), "
                           f"see {log}")
    return figures


def run_set(name, timing, out):
    figures = {}
    for group in GROUPS:
        print(f"building timing set {name}, cases {group}", flush=True)
        image = build(name, group, timing, out)
        for key, value in run(name, group, image, out).items():
            figures[key] = figures.get(key, 0) + value if key in GROUP_FIGURES else value
    return figures


def main():
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    out.mkdir(parents=True, exist_ok=True)
    totals = {}
    try:
        for name, timing in TIMINGS.items():
            figures = run_set(name, timing, out)
            summary = ", ".join(f"{key} {figures[key]}" for key in ORDER)
            print(f"timing set {name}: {summary}", flush=True)
            for key, value in figures.items():
                if key in SUMMED:
                    totals[key] = totals.get(key, 0) + value
                elif key in LOWEST:
                    totals[key] = min(totals.get(key, value), value)
                else:
                    totals[key] = max(totals.get(key, value), value)
    except (RuntimeError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for key in ORDER:
        print(f"{key} = {totals[key]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
