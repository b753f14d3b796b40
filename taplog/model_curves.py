# Model sweeps too long for the transistors
import argparse
import csv
import json
import math
import pathlib
import sys

import numpy as np

from taplog import rnm
from taplog.slope import log_slope

CORNERS = ("tt", "slow", "fast")
CLOCK_PS = 1_000_000
FIRST_EDGE_PS = 500_000
RAMP_CYCLE = 384
# the frame bench's photocurrents, pixel (0,0), (1,0), (0,1), (1,1)
FRAME_CURRENTS = (100e-12, 10e-9, 1e-6, 10e-6)


def load_params(path):
    """A corner's model parameters as the model bench wrote them."""
    path = pathlib.Path(path)
    if not path.exists():
        raise rnm.ModelError(f"{path} is missing; run the model bench at that corner first")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise rnm.ModelError(f"{path} is not JSON: {error}") from error
    params = {name: data.get(name) for name in rnm.PARAMETERS}
    missing = [name for name, value in params.items() if value is None]
    if missing:
        raise rnm.ModelError(f"{path} lacks {missing}")
    rnm.check_parameters(params)
    return params


def crossing_current(params, code):
    """Photocurrent whose settled node lies half a step below the ramp at this code, less the offset."""
    level = params["BOTTOM_V"] + (code - 0.5) * params["STEP_V"] - params["OFFSET_V"]
    return params["IS_A"] * math.expm1(level / params["N_VT"]) + params["LEAK_A"]


def transfer(image, currents):
    """Code of each photocurrent, four pixels a frame, from shorted diodes."""
    # Spread each frame's four points a quarter of the sweep apart, because a
    # pixel that crosses a code after its row-mate is read at the row's code.
    codes = {}
    frames = math.ceil(len(currents) / 4)
    for first in range(frames):
        picked = list(currents[first::frames])
        group = picked + [picked[-1]] * (4 - len(picked))
        reads = rnm.codes_by_pixel(rnm.run_frame(image, group))
        for index, current in enumerate(picked):
            codes[current] = reads.get(rnm.PIXELS[index])
        print(f"model: transfer frame {first + 1} of {frames}", flush=True)
    return codes


def scene(image, params):
    """A uniform scene at each code: reads, and each read's cycle after the crossing cycle."""
    rows = []
    for code in range(128):
        current = crossing_current(params, code)
        reads = rnm.run_frame(image, [current] * 4)
        cross_ps = FIRST_EDGE_PS + (RAMP_CYCLE + code) * CLOCK_PS
        waits = sorted(round((time_ps - cross_ps) / CLOCK_PS) for _, _, _, time_ps in reads)
        codes = sorted(read_code for _, _, read_code, _ in reads)
        rows.append({"code": code, "current_a": current, "reads": len(reads),
                     "codes": " ".join(str(value) for value in codes),
                     "cycles": " ".join(str(value) for value in waits)})
    print("model: uniform scene at 128 codes", flush=True)
    return rows


def summary(codes, scene_rows):
    """Slope, smallest step and the uniform scene's highest fully read code."""
    points = [(current, code) for current, code in sorted(codes.items()) if code is not None]
    unread = len(codes) - len(points)
    slope = log_slope([current for current, _ in points], [code for _, code in points])
    steps = [later - earlier for (_, earlier), (_, later) in zip(points, points[1:])]
    full = [row["code"] for row in scene_rows if row["reads"] == 4]
    exact = [row["code"] for row in scene_rows
             if row["reads"] == 4 and set(row["codes"].split()) == {str(row["code"])}]
    return {"slope_lsb_per_decade": slope, "min_step": min(steps), "unread": unread,
            "code_100p": points[0][1], "code_10u": points[-1][1],
            "scene_all_read_up_to": max(full) if full else -1,
            "scene_codes_exact": len(exact)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="transfer curve and uniform scene of the model")
    parser.add_argument("--params", required=True,
                        help="folder with CORNER/model_params.json from the model bench")
    parser.add_argument("--out", default="build/model")
    parser.add_argument("--points", type=int, default=100)
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    currents = list(np.logspace(-10, -5, args.points))
    results = {}
    for corner in CORNERS:
        params = load_params(pathlib.Path(args.params) / corner / "model_params.json")
        image = rnm.compile_model(params, out / corner)
        print(f"model: {corner}", flush=True)
        codes = transfer(image, currents)
        with open(out / f"transfer_{corner}.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["current_a", "code"])
            for current in currents:
                writer.writerow([f"{current:.6e}", "" if codes[current] is None else codes[current]])
        rows = scene(image, params)
        with open(out / f"scene_{corner}.csv", "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
            writer.writeheader()
            writer.writerows(rows)
        results[corner] = summary(codes, rows)
        frame = rnm.codes_by_pixel(rnm.run_frame(image, list(FRAME_CURRENTS)))
        results[corner]["frame_codes"] = [frame.get(pixel) for pixel in rnm.PIXELS]
        print(f"model: {corner} {results[corner]}", flush=True)
    (out / "summary.json").write_text(json.dumps(results, indent=1))
    unread = {corner: result["unread"] for corner, result in results.items() if result["unread"]}
    if unread:
        print(f"model: photocurrents not read {unread}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
