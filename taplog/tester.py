# Tester windows from test-mode runs
import argparse
import dataclasses
import pathlib
import re
import sys

PIXELS = [(0, 0), (1, 0), (0, 1), (1, 1)]
HEADLINE = re.compile(r"^testmode: (\S+) at ([-0-9.]+) C, seed (\d+), TBUS forced to ([0-9.]+) V$")
READ = re.compile(r"^testmode: pixel \((\d),(\d)\) code (\d+), mismatch-free (\d+|none), TBUS ([-0-9.na]+) mV$")
FOLDER = re.compile(r"_temp_([-0-9.]+)_sample_(\d+)$")
NOMINAL = re.compile(r"^testmode: mismatch-free codes (.*)$")
PROGRESS = re.compile(r"( frame at \S+ V from code \d+|fired at its start code \d+| s of analysis)$"
                      r"|mismatch-free codes |maximum time step ")
ERROR = re.compile(r"^code_error_lsb = (\d+)$")
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)


class RunFolderError(ValueError):
    """A run folder that can't be read as test-mode samples."""


@dataclasses.dataclass
class Sample:
    level: float
    temp: float
    seed: int
    reads: list
    nominal: dict
    failure: str = ""
    error: int = -1
    seconds: float = 0.0
    nominal_seconds: float = 0.0


def failure_reason(text):
    """Short reason of a failed run from the bench's own message."""
    if "mismatch-free frame" in text and "fired at its start code" in text:
        return "mismatch-free frame read at its start code"
    if "mismatch-free frame" in text:
        return "mismatch-free frame failed"
    if "ngspice failed" in text:
        return "stopped in ngspice"
    if "were not read" in text:
        return "pixel not read"
    if "fired at the start code" in text:
        return "pixel read at the start code"
    return "no code"


def parse_sample(folder):
    """One sample's level, temperature, seed, reads and outcome from its command log."""
    folder = pathlib.Path(folder)
    log = folder / "command.log"
    named = FOLDER.search(folder.name)
    if not log.exists():
        if not named:
            raise RunFolderError(f"{folder} has no command log and no temperature or sample in its name")
        return Sample(level=float("nan"), temp=float(named.group(1)), seed=int(named.group(2)), reads=[],
                      nominal={}, failure="no log")
    lines = log.read_text().splitlines()
    heads = [HEADLINE.match(line) for line in lines if line.startswith("testmode: ") and " seed " in line]
    heads = [head for head in heads if head]
    if not heads:
        raise RunFolderError(f"{log} does not name its temperature, seed and level")
    head = heads[0]
    sample = Sample(level=float(head.group(4)), temp=float(head.group(2)), seed=int(head.group(3)), reads=[],
                    nominal={})

    # collect the reads and the mismatch-free code of each pixel
    for line in lines:
        quoted = NOMINAL.match(line)
        if quoted:
            for column, row, code in re.findall(r"\((\d),(\d)\) (\d+)", quoted.group(1)):
                sample.nominal[(int(column), int(row))] = int(code)
        match = READ.match(line)
        if match:
            pixel = (int(match.group(1)), int(match.group(2)))
            sample.reads.append((pixel, int(match.group(3))))
            if match.group(4) != "none":
                sample.nominal[pixel] = int(match.group(4))

    # judge the run as a tester would
    errors = [int(match.group(1)) for match in map(ERROR.match, lines) if match]
    messages = [line for line in lines if line.startswith("testmode: ") and not READ.match(line)
                and not HEADLINE.match(line) and not PROGRESS.search(line)]
    counts = {pixel: sum(read[0] == pixel for read in sample.reads) for pixel in PIXELS}
    if not errors:
        sample.failure = failure_reason(messages[-1] if messages else "")
    elif any(count > 1 for count in counts.values()):
        sample.failure = "pixel read twice"
    else:
        sample.error = errors[-1]

    # add up the analysis time of the frames that this sample simulated
    for frame_log in sorted(folder.glob("*/frame.log")):
        seconds = sum(float(value) for value in ANALYSIS.findall(frame_log.read_text(errors="replace")))
        if frame_log.parent.name == "sample":
            sample.seconds += seconds
        else:
            sample.nominal_seconds += seconds
    return sample


def read_run(folder):
    """Every sample of one signoff sim run of the test-mode bench."""
    folder = pathlib.Path(folder)
    samples = [parse_sample(path) for path in sorted(folder.glob("spec/testmode/*")) if path.is_dir()]
    if not samples:
        raise RunFolderError(f"{folder} holds no test-mode samples")
    levels = {sample.level for sample in samples if sample.level == sample.level}
    if len(levels) != 1:
        raise RunFolderError(f"{folder} mixes levels {sorted(levels)}, or names none")
    level = levels.pop()
    for sample in samples:
        sample.level = level
    return samples


def spread(samples):
    """Mismatch-free code and lowest and highest code of each pixel, with the failed runs."""
    nominal = {}
    for sample in samples:
        for pixel, code in sample.nominal.items():
            if nominal.setdefault(pixel, code) != code:
                raise RunFolderError(f"two mismatch-free codes for pixel {pixel}: {nominal[pixel]} and {code}")
    ran = [sample for sample in samples if not sample.failure]
    lowest, highest = {}, {}
    for sample in ran:
        for pixel, code in sample.reads:
            lowest[pixel] = min(lowest.get(pixel, code), code)
            highest[pixel] = max(highest.get(pixel, code), code)
    failed = sorted((sample.seed, sample.failure) for sample in samples if sample.failure)
    worst = max((sample.error for sample in ran), default=None)
    return {"nominal": nominal, "lowest": lowest, "highest": highest, "worst": worst, "ran": len(ran),
            "runs": len(samples), "failed": failed}


def pixel_cell(result, pixel):
    nominal = result["nominal"].get(pixel)
    text = "none" if nominal is None else str(nominal)
    if pixel in result["lowest"]:
        text += f" ({result['lowest'][pixel]} to {result['highest'][pixel]})"
    return text


def table_text(groups, sources):
    """An rst list-table of the windows, one row a level and temperature."""
    counts = sorted({result["runs"] for result in groups.values()})
    lines = [f".. Generated by python3 -m taplog.tester (make tester) from {', '.join(sources)}.",
             "   Do not edit it by hand.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - TBUS (V)", "     - Temperature (C)"]
    lines += [f"     - Pixel ({column},{row})" for column, row in PIXELS]
    lines += ["     - Worst distance (LSB)", "     - Runs with a code", "     - Failed runs"]
    for (level, temp), result in sorted(groups.items()):
        lines += [f"   * - {level:.2f}", f"     - {temp:g}"]
        lines += [f"     - {pixel_cell(result, pixel)}" for pixel in PIXELS]
        failed = ", ".join(f"seed {seed} ({reason})" for seed, reason in result["failed"]) or "none"
        worst = "none" if result["worst"] is None else str(result["worst"])
        lines += [f"     - {worst}", f"     - {result['ran']} of {result['runs']}", f"     - {failed}"]
    lines += ["", f"Each pixel's cell gives its mismatch-free code and, in parentheses, the lowest and highest "
                  f"code over the runs with a code ({' or '.join(str(count) for count in counts)} samples at slow, "
                  f"1.08 V, extracted cluster). The worst distance is the largest difference of any pixel's code "
                  f"from its mismatch-free code in those runs."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tester windows from runs of the test-mode bench.")
    parser.add_argument("--doc", default="doc/tester-table.rst")
    parser.add_argument("runs", nargs="+", help="output folders of signoff sim ... testmode, one a level")
    args = parser.parse_args(argv)

    # read each level's run
    groups = {}
    cpu = []
    nominal_cpu = []
    status = 0
    for run in args.runs:
        try:
            samples = read_run(run)
        except RunFolderError as failure:
            print(f"tester: {failure}", file=sys.stderr)
            status = 1
            continue
        print(f"tester: {run}: {len(samples)} samples at {samples[0].level:.2f} V", flush=True)
        for temp in sorted({sample.temp for sample in samples}):
            group = [sample for sample in samples if sample.temp == temp]
            try:
                result = spread(group)
            except RunFolderError as failure:
                print(f"tester: {run} at {temp:g} C: {failure}", file=sys.stderr)
                status = 1
                continue
            groups[(samples[0].level, temp)] = result
            print(f"tester: {samples[0].level:.2f} V, {temp:g} C: {result['ran']} of {result['runs']} ran, "
                  f"failed {result['failed'] or 'none'}", flush=True)
            if result["failed"]:
                status = 1
        cpu += [sample.seconds for sample in samples if sample.seconds > 0]
        nominal_cpu += [sample.nominal_seconds for sample in samples if sample.nominal_seconds > 0]

    # write the table
    if not groups:
        print("tester: no run could be read, so no table was written", file=sys.stderr)
        return 1
    sources = [f"``{pathlib.Path(run).name}``" for run in args.runs]
    pathlib.Path(args.doc).write_text(table_text(groups, sources))
    print(f"tester: table written to {args.doc}")
    if cpu:
        print(f"tester: analysis time of a sample's own frame {min(cpu) / 60:.1f} to {max(cpu) / 60:.1f} min "
              f"over {len(cpu)} samples")
    if nominal_cpu:
        print(f"tester: analysis time of a mismatch-free frame {min(nominal_cpu) / 60:.1f} to "
              f"{max(nominal_cpu) / 60:.1f} min over {len(nominal_cpu)} samples")
    return status


if __name__ == "__main__":
    sys.exit(main())
