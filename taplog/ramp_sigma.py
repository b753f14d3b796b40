# Ramp sigma at code 81 over bias and DAC mismatch
import argparse
import concurrent.futures
import math
import pathlib
import re
import subprocess
import sys

from taplog.corners import corner, model_lines, ngspice_env, write_spiceinit

CODE = 81
BUDGET_MV = 4.0
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SampleError(RuntimeError):
    """A run that gives no ramp level."""


def corner_header(name, seed=None):
    """Model lines for one corner, with the mismatch sections when a seed is given."""
    entry = corner(name)
    lines = model_lines(entry)
    if seed is not None:
        lines = [f"{line}_mismatch" for line in lines]
        lines.append(f".option seed={seed}")
    lines.append(f".temp {entry['temp']}")
    lines.append(f".param vdd={entry['vdd']} vddpix={entry['vdd']}")
    return "\n".join(lines)


def deck_text(header, root, code=CODE):
    """The bias block feeding the ramp DAC, held at one code after a supply ramp."""
    bits = "\n".join(f"vc{b} c{b}s 0 {{{(code >> b) & 1}*vdd}}\nrc{b} c{b}s c{b} 3k" for b in range(7))
    return f"""* ramp at code {code} from the bias reference
{header}
.option method=gear reltol=1e-4
.include {root}/cells/bias.sp
.include {root}/cells/ramp_dac.sp

* supply ramp in 1 us
vdd vdds 0 pwl(0 0 1u {{vdd}})
rdd vdds vdd 10

* code bits through a standard-cell output resistance
{bits}

* bias block into the DAC, IREF sensed on its way
xbias iref_bias ibpix vdd 0 bias
viref iref_dac iref_bias 0
xdac iref_dac c0 c1 c2 c3 c4 c5 c6 ramp vlift vdd 0 ramp_dac
xpix ibpix ibpix vdd vdd sg13_lv_pmos w=2u l=4u

* ramp net, the wire of 128 drawn pixels in two sections, as in the dac bench
rwire1 ramp rmid 1.25k
cwire1 rmid 0 0.755p
rwire2 rmid rfar 1.25k
cwire2 rfar 0 0.755p

.control
set num_threads=1
save v(rfar) i(viref)
tran 100n 40u 0 200n
let ramp_level = -1
let iref_level = 0
meas tran ramp_level avg v(rfar) from=35u to=40u
meas tran iref_level avg i(viref) from=35u to=40u
if ramp_level > 0
  echo "ramp_v = $&ramp_level"
  let iref_ua = iref_level*1e6
  echo "iref_ua = $&iref_ua"
end
.endc
.end
"""


def parse_figures(text):
    """Every 'name = number' line of a log, by name."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def sample_level(text):
    """Ramp level and reference current of one run, failing where either is missing or unphysical."""
    figures = parse_figures(text)
    if "ramp_v" not in figures or "iref_ua" not in figures:
        raise SampleError("the run printed no ramp level")
    ramp = figures["ramp_v"][-1]
    iref = figures["iref_ua"][-1]
    if not 0.0 < ramp < 1.0 or not 0.5 < iref < 5.0:
        raise SampleError(f"ramp {ramp} V with IREF {iref} uA, so the reference did not start")
    return ramp, iref


def spread(levels, nominal):
    """Sigma and worst sample of the ramp in mV, worst taken from the mismatch-free level."""
    if len(levels) < 2:
        raise SampleError("fewer than two samples gave a level")
    values = list(levels.values())
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    worst = max(levels, key=lambda seed: abs(levels[seed] - nominal))
    return {
        "sigma_mv": sigma * 1e3,
        "mean_shift_mv": (mean - nominal) * 1e3,
        "worst_seed": worst,
        "worst_mv": (levels[worst] - nominal) * 1e3,
    }


def run_one(folder, name, header, root):
    """Simulate one deck and return its ramp level and reference current."""
    run = pathlib.Path(folder) / name
    run.mkdir(parents=True, exist_ok=True)
    write_spiceinit(run)
    deck = run / "ramp.sp"
    deck.write_text(deck_text(header, root))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=run, capture_output=True, text=True,
                            env=ngspice_env())
    log = result.stdout + result.stderr
    (run / "ramp.log").write_text(log)
    if result.returncode != 0 or "simulation(s) aborted" in log:
        raise SampleError(f"ngspice failed, see {run / 'ramp.log'}")
    return sample_level(log)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Ramp sigma at code 81 over bias and DAC mismatch.")
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/ramp_sigma")
    args = parser.parse_args(argv)

    root = pathlib.Path.cwd().resolve()
    folder = pathlib.Path(args.out).resolve() / args.corner

    # run the mismatch-free circuit first
    print(f"ramp-sigma: mismatch-free run at {args.corner}", flush=True)
    try:
        nominal, nominal_iref = run_one(folder, "nominal", corner_header(args.corner), root)
    except SampleError as failure:
        print(f"ramp-sigma: mismatch-free run: {failure}", file=sys.stderr)
        return 1
    print(f"ramp-sigma: mismatch-free ramp {nominal * 1e3:.2f} mV, IREF {nominal_iref:.4f} uA", flush=True)

    # run the samples with fixed seeds
    levels = {}
    currents = {}
    failures = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = {pool.submit(run_one, folder, f"seed{seed}", corner_header(args.corner, seed), root): seed
                for seed in range(1, args.samples + 1)}
        for job in concurrent.futures.as_completed(jobs):
            seed = jobs[job]
            try:
                levels[seed], currents[seed] = job.result()
            except SampleError as failure:
                failures[seed] = str(failure)
                print(f"ramp-sigma: seed {seed} failed: {failure}", flush=True)
                continue
            print(f"ramp-sigma: seed {seed}: ramp {levels[seed] * 1e3:.2f} mV, IREF {currents[seed]:.4f} uA",
                  flush=True)

    # report the spread against the budget
    try:
        result = spread(levels, nominal)
    except SampleError as failure:
        print(f"ramp-sigma: {failure}", file=sys.stderr)
        return 1
    iref_mean = sum(currents.values()) / len(currents)
    iref_sigma = math.sqrt(sum((value - iref_mean) ** 2 for value in currents.values()) / (len(currents) - 1))
    verdict = "within" if result["sigma_mv"] <= BUDGET_MV and not failures else "over"
    print(f"ramp-sigma: {len(levels)} of {args.samples} samples ran at {args.corner} (schematic)")
    print(f"ramp-sigma: IREF sigma {iref_sigma / iref_mean * 100:.3f} %")
    print(f"ramp-sigma: mean shift {result['mean_shift_mv']:.3f} mV from the mismatch-free ramp")
    print(f"ramp-sigma: worst sample seed {result['worst_seed']}, {result['worst_mv']:+.3f} mV")
    print(f"ramp-sigma: sigma at code {CODE} {result['sigma_mv']:.3f} mV, budget {BUDGET_MV:g} mV, {verdict}")
    if failures:
        print(f"ramp-sigma: seeds {sorted(failures)} gave no level", file=sys.stderr)
        return 1
    return 0 if verdict == "within" else 1


if __name__ == "__main__":
    sys.exit(main())
