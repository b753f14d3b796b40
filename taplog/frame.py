# Frame figures from the readout waveforms
import argparse
import os
import pathlib
import re
import subprocess
import sys

from taplog.codes import WaveformError, codes_by_pixel, extract_reads, load_waveforms, tally
from taplog.corners import ngspice_env
from taplog.testmode import STDCELLS
from taplog.slope import line_distance, log_slope, min_code_step, parse_current

INCLUDE = re.compile(r"^\.include\s+\"?([^\"\s]+)\"?\s*$", re.I)


def parse_pixels(items):
    """Pixel currents written as COLUMN,ROW=CURRENT."""
    pixels = {}
    for item in items:
        try:
            place, current = item.split("=")
            column, row = (int(x) for x in place.split(","))
            pixels[(column, row)] = parse_current(current)
        except ValueError as error:
            raise ValueError(f"can't read pixel {item!r}: expected COLUMN,ROW=CURRENT") from error
    return pixels


def frame_figures(reads, pixels):
    """Wrong reads, code order and log slope of one frame."""
    counts, strays = tally(reads, pixels)
    figures = {"wrong_reads": sum(1 for n in counts.values() if n != 1) + strays}
    codes = codes_by_pixel(reads)
    read_once = [p for p in pixels if counts[p] == 1]
    currents = [pixels[p] for p in pixels]
    if len(read_once) == len(pixels) and len(set(currents)) > 1:
        values = [codes[p] for p in pixels]
        figures["min_code_step"] = min_code_step(currents, values)
        figures["slope_lsb_per_decade"] = log_slope(currents, values)
    elif len(read_once) == len(pixels):
        values = [codes[p] for p in pixels]
        figures["code_spread"] = max(values) - min(values)
    return figures, counts, codes


def between_figures(reads, pixels, between_reads, between_pixels):
    """Wrong reads of a second frame and its distance from the line through the first frame's codes."""
    counts, strays = tally(between_reads, between_pixels)
    values = {"between_wrong_reads": sum(1 for n in counts.values() if n != 1) + strays}
    codes = codes_by_pixel(between_reads)
    first_counts, first_strays = tally(reads, pixels)
    first_codes = codes_by_pixel(reads)
    if all(n == 1 for n in counts.values()) and all(n == 1 for n in first_counts.values()) and not first_strays:
        values["between_line_distance_lsb"] = line_distance(
            [pixels[p] for p in pixels], [first_codes[p] for p in pixels],
            [between_pixels[p] for p in between_pixels], [codes[p] for p in between_pixels])
    return between_reads, counts, codes, values


def parse_window(text):
    """A time window written as START,END in seconds."""
    try:
        start, end = (float(x) for x in text.split(","))
    except ValueError as error:
        raise argparse.ArgumentTypeError(f"can't read window {text!r}: expected START,END") from error
    if end <= start:
        raise argparse.ArgumentTypeError(f"window {text!r} ends before it starts")
    return start, end


def within(reads, window):
    """The reads strobed inside a time window, or all of them."""
    if window is None:
        return reads
    start, end = window
    return [read for read in reads if start <= read.time < end]


def expand(path, root):
    """Lines of a deck with its project includes read in place and ROOT pointing at ./root."""
    lines = []
    for line in pathlib.Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match.group(1)):
            lines += expand(root / match.group(1), root)
        else:
            lines.append(line.replace("$ROOT", "./root"))
    return lines


def compose_deck(deck, root, header, netlist, title):
    """A bench deck with the corner's models, the sign-off netlist and the kit's cells."""
    body = expand(deck, root)[1:]
    return "\n".join([f"* {title}", f".include {header}", f".include {netlist}", f".include {STDCELLS}"] + body) + "\n"


def start_frame(folder, deck, root, header, netlist):
    """Write one frame's deck into its own folder and start ngspice on it."""
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "root"
    if link.is_symlink() or link.exists():
        link.unlink()
    # ngspice lowercases the controller's path, so the root is reached through a lowercase link
    link.symlink_to(root)
    (folder / "frame.sp").write_text(compose_deck(deck, root, header, netlist, f"{folder.name} frame"))
    print(f"frame: {folder.name} frame from {deck}", flush=True)
    log = open(folder / "frame.log", "w")
    return subprocess.Popen(["ngspice", "-b", "frame.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                            env=ngspice_env())


def finish_frame(folder, process):
    """Wait for a frame's run and return its log, failing on any ngspice error."""
    code = process.wait()
    text = (folder / "frame.log").read_text(errors="replace")
    if code != 0 or "simulation(s) aborted" in text or re.search(r"^Error", text, re.M) or not (folder / "frame.dat").exists():
        raise WaveformError(f"ngspice failed on the {folder.name} frame, see {folder / 'frame.log'}")
    return text


def echoed(text, names):
    """Figures that a deck printed as NAME = NUMBER."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", text, flags=re.M)
        if len(found) != 1:
            raise WaveformError(f"the frame's log holds {len(found)} values of {name}, not one")
        values[name] = float(found[0])
    return values


def run_frames(args, vdd):
    """Simulate the main frame and, at the named corners, the second frame beside it."""
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise WaveformError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    root = pathlib.Path.cwd().resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    runs = {"main": args.run}
    if args.between_run and corner in args.between_corners.split(","):
        runs["between"] = args.between_run

    # The two frames are independent runs from shorted diodes, so they run side by side.
    processes = {name: start_frame(folder / name, deck, root, header, netlist) for name, deck in runs.items()}
    logs = {name: finish_frame(folder / name, process) for name, process in processes.items()}
    reads = {name: extract_reads(load_waveforms(folder / name / "frame.dat"), vdd) for name in runs}
    return reads, echoed(logs["main"], args.echo)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of one frame from its waveform file.")
    parser.add_argument("--data", default="frame.dat")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.2")))
    parser.add_argument("--window", type=parse_window, help="START,END in seconds: only reads strobed then")
    parser.add_argument("--between-window", type=parse_window,
                        help="START,END of a second frame, judged against the line of the first")
    parser.add_argument("--between", nargs="+", default=[], help="COLUMN,ROW=CURRENT of the second frame")
    parser.add_argument("--run", help="simulate this frame deck as a command bench instead of reading --data")
    parser.add_argument("--between-run", help="deck of the second frame, run beside the main one")
    parser.add_argument("--between-corners", default="tt", help="corners, with commas, that run the second frame")
    parser.add_argument("--echo", action="append", default=[], help="a figure that the main deck prints, printed again")
    parser.add_argument("pixels", nargs="+", help="COLUMN,ROW=CURRENT")
    args = parser.parse_args(argv)
    if args.run is None and bool(args.between_window) != bool(args.between):
        parser.error("--between-window and --between go together")
    if args.between_run and not args.between:
        parser.error("--between-run needs --between")

    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = args.data if os.path.isabs(args.data) else os.path.join(folder, args.data)
    echoes = {}
    try:
        pixels = parse_pixels(args.pixels)
        between_pixels = parse_pixels(args.between)
        if args.run:
            runs, echoes = run_frames(args, args.vdd)
            all_reads = runs["main"]
            between_found = runs.get("between")
        else:
            all_reads = extract_reads(load_waveforms(path), args.vdd)
            between_found = within(all_reads, args.between_window) if args.between else None
    except (WaveformError, ValueError) as error:
        print(f"frame: {error}", file=sys.stderr)
        return 1
    reads = within(all_reads, args.window)
    between = None
    if between_found is not None:
        between = between_figures(reads, pixels, between_found, between_pixels)

    figures, counts, codes = frame_figures(reads, pixels)
    for read in reads:
        print(f"frame: read pixel ({read.column},{read.row}) code {read.code} at {read.time * 1e6:.2f} us")
    for pixel, current in sorted(pixels.items(), key=lambda item: item[1]):
        code = codes.get(pixel, "none")
        print(f"frame: pixel {pixel} at {current:.3g} A read {counts[pixel]} times, code {code}")
    for name, value in list(echoes.items()) + list(figures.items()):
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if "min_code_step" not in figures:
        print("frame: a pixel was not read exactly once, so code order and slope are not measured")
    if between is not None:
        between_reads_found, between_counts, between_codes, between_values = between
        for read in between_reads_found:
            print(f"frame: second frame read pixel ({read.column},{read.row}) code {read.code} "
                  f"at {read.time * 1e6:.2f} us")
        for name, value in between_values.items():
            print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
