#!/usr/bin/env python3
"""Readout controller logic testbench."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCES = [
    "rtl/readout_ctrl.sv",
    "tb/logic/pixel_array.sv",
    "tb/logic/readout_ctrl_tb.sv",
]

# Pixel timing sets in ns: comparator decision, line fall, line rise, lock,
# and how much later than ACK_ROW's edges the pixels see ACK_COL fall. The
# limit set takes the specification's 500 ns decision delay.
TIMINGS = {
    "nominal": (300, 100, 300, 20, 0),
    "fast": (20, 10, 40, 5, 0),
    "slow": (450, 100, 300, 50, 0),
    "limit": (500, 100, 300, 50, 0),
    "skew": (300, 100, 300, 0.1, 1),
}

# Figures that add up over the timing sets; the others keep their worst,
# which is the lowest for those listed as such
SUMMED = ("failures", "unknown_outputs")
LOWEST = ("equal_top_code",)
ORDER = ("failures", "unknown_outputs", "equal_119_lost", "equal_lost", "equal_unserved",
         "equal_top_code", "cycles_per_read", "cycles_row_change", "read_latency")


def build(name, timing, out):
    image = out / f"readout_ctrl_tb_{name}.vvp"
    names = ("DECISION_NS", "LINE_FALL_NS", "LINE_RISE_NS", "LOCK_NS", "ACK_COL_FALL_NS")
    command = ["iverilog", "-g2012", "-Wall", "-s", "readout_ctrl_tb", "-o", str(image)]
    command += [f"-Preadout_ctrl_tb.{key}={value}" for key, value in zip(names, timing)]
    command += [str(ROOT / source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    sys.stdout.write(result.stdout + result.stderr)
    if result.returncode != 0 or not image.exists():
        raise RuntimeError(f"build of timing set {name} failed")
    return image


def run(name, image, out):
    figures = {}
    complete = False
    log = out / f"readout_ctrl_tb_{name}.log"
    with open(log, "w") as handle:
        process = subprocess.Popen(["vvp", "-n", str(image)], cwd=out, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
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
    if code != 0 or not complete or set(figures) != set(ORDER):
        raise RuntimeError(f"timing set {name} did not finish (exit {code}), see {log}")
    return figures


def main():
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    out.mkdir(parents=True, exist_ok=True)
    totals = {}
    try:
        for name, timing in TIMINGS.items():
            print(f"building timing set {name}", flush=True)
            image = build(name, timing, out)
            figures = run(name, image, out)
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
