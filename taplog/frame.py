# Frame figures from the readout waveforms
import argparse
import os
import sys

from taplog.codes import WaveformError, codes_by_pixel, extract_reads, load_waveforms, tally
from taplog.slope import line_distance, log_slope, min_code_step, parse_current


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


def frame_line(path, pixels, vdd, window=None):
    """Currents and codes of a frame whose every pixel was read once, to fit a line through."""
    reads = within(extract_reads(load_waveforms(path), vdd), window)
    counts, strays = tally(reads, pixels)
    unread = [p for p, n in counts.items() if n != 1]
    if unread or strays:
        raise ValueError(f"the line's frame read pixels {unread} other than once, with {strays} stray reads")
    codes = codes_by_pixel(reads)
    for pixel, current in sorted(pixels.items(), key=lambda item: item[1]):
        print(f"frame: line frame pixel {pixel} at {current:.3g} A, code {codes[pixel]}")
    return [pixels[p] for p in pixels], [codes[p] for p in pixels]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of one frame from its waveform file.")
    parser.add_argument("--data", default="frame.dat")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.2")))
    parser.add_argument("--window", type=parse_window, help="START,END in seconds: only reads strobed then")
    parser.add_argument("--line-data", help="waveforms of the frame whose codes set the line")
    parser.add_argument("--line-window", type=parse_window, help="START,END of the line's frame")
    parser.add_argument("--line", nargs="+", default=[], help="COLUMN,ROW=CURRENT of that frame")
    parser.add_argument("pixels", nargs="+", help="COLUMN,ROW=CURRENT")
    args = parser.parse_args(argv)
    if bool(args.line_data) != bool(args.line):
        parser.error("--line-data and --line go together")

    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = args.data if os.path.isabs(args.data) else os.path.join(folder, args.data)
    try:
        pixels = parse_pixels(args.pixels)
        reads = within(extract_reads(load_waveforms(path), args.vdd), args.window)
        line = None
        if args.line_data:
            line_path = args.line_data if os.path.isabs(args.line_data) else os.path.join(folder, args.line_data)
            line = frame_line(line_path, parse_pixels(args.line), args.vdd, args.line_window)
    except (WaveformError, ValueError) as error:
        print(f"frame: {error}", file=sys.stderr)
        return 1

    figures, counts, codes = frame_figures(reads, pixels)
    if line is not None and "min_code_step" in figures:
        line_currents, line_codes = line
        figures["line_distance_lsb"] = line_distance(line_currents, line_codes,
                                                     [pixels[p] for p in pixels], [codes[p] for p in pixels])
    for read in reads:
        print(f"frame: read pixel ({read.column},{read.row}) code {read.code} at {read.time * 1e6:.2f} us")
    for pixel, current in sorted(pixels.items(), key=lambda item: item[1]):
        code = codes.get(pixel, "none")
        print(f"frame: pixel {pixel} at {current:.3g} A read {counts[pixel]} times, code {code}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if "min_code_step" not in figures:
        print("frame: a pixel was not read exactly once, so code order and slope are not measured")
    return 0


if __name__ == "__main__":
    sys.exit(main())
