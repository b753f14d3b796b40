# Analysis time of every simulation in a sign-off run
import argparse
import collections
import pathlib
import re
import sys

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)


def bench_times(spec):
    """Analysis seconds of each run, by bench, from the ngspice logs under a spec folder."""
    times = collections.defaultdict(list)
    for log in sorted(spec.rglob("*.log")):
        seconds = [float(value) for value in ANALYSIS.findall(log.read_text(errors="replace"))]
        if not seconds:
            continue
        bench = log.relative_to(spec).parts[0]
        times[bench].append(sum(seconds))
    return times


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the analysis time of each bench of a sign-off run.")
    parser.add_argument("runs", nargs="+", help="signoff output folders, such as build/signoff/taplog")
    args = parser.parse_args(argv)

    status = 0
    for run in map(pathlib.Path, args.runs):
        spec = run / "spec"
        if not spec.is_dir():
            print(f"cputime: {spec} is missing", file=sys.stderr)
            status = 1
            continue
        times = bench_times(spec)
        if not times:
            print(f"cputime: no analysis time in the logs under {spec}", file=sys.stderr)
            status = 1
        print(f"cputime: {run.name}: bench, simulations, total s, longest s")
        for bench, seconds in sorted(times.items(), key=lambda item: -sum(item[1])):
            print(f"cputime: {bench:16s} {len(seconds):4d} {sum(seconds):9.0f} {max(seconds):8.0f}")
        print(f"cputime: {run.name} total {sum(sum(s) for s in times.values()):.0f} s")
    return status


if __name__ == "__main__":
    sys.exit(main())
