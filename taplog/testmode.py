# Test-mode code error against the mismatch-free circuit
import argparse
import os
import pathlib
import re
import subprocess
import sys

from taplog.codes import WaveformError, codes_by_pixel, extract_reads, load_waveforms
from taplog.corners import PDK_ROOT, ngspice_env

PIXELS = [(0, 0), (1, 0), (0, 1), (1, 1)]
LEVEL_V = 0.40
LEVEL_VARIABLE = "TAPLOG_TEST_LEVEL"
STEP_VARIABLE = "TAPLOG_TEST_MAX_STEP_NS"
# A 1 us cap let a step of about 50 ns carry a pixel's whole snap, fire latch and request in one
# Newton solve, which ran off to NaN in 2 of 4 samples (doc/notes/testmode-stops.rst), and it moves
# the decision time of a pixel near its threshold by 30 to 50%. 20 ns is the delay bench's cap.
MAX_STEP_NS = 20
RAMP_BOTTOM_V = 0.05
LSB_V = 0.55 / 127
# Mismatch-free crossings at slow, 1.08 V on the current comparator, by level and temperature.
# The mismatch-free frame starts one code below its crossing, because every code below it costs
# two cycles of the whole circuit. A frame that fires at its start code is run again from lower
# codes, so a stale entry costs time and can't hide a crossing at or below the start code.
CROSSINGS = {
    ("slow", 0.20, 0.0): 36, ("slow", 0.20, 70.0): 36,
    ("slow", 0.40, 0.0): 82, ("slow", 0.40, 70.0): 79,
    ("slow", 0.55, 0.0): 105, ("slow", 0.55, 70.0): 88,
}
FIRST_MARGIN = 4
# The measured frame starts four codes below the lowest mismatch-free code, and one that fires
# at its start code fails, so a margin too small shows as a failed run, never as a pass.
MARGIN = 4
SPAN = 6
# Near the top of the ramp the dark diodes draw microamperes forward through the test switches,
# so the node sits well under the bus (0.55 V holds it near 0.50 V at 0 C and 0.43 V at 70 C).
# Where no crossing is listed, the mismatch-free frame therefore steps down further on each try.
RESTARTS = (4, 16, 32)
# The read port puts out the last burst at most two cycles after the last lock.
READ_OUT_US = 2.5
STDCELLS = f"{PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class ForcedFrameError(RuntimeError):
    """A test frame that can't give a code error."""


def nominal_header(text):
    """The same corner with the mismatch sections swapped for the plain ones."""
    return re.sub(r"^(\.lib\s+\S+\s+\S+?)_mismatch\s*$", r"\1", text, flags=re.M)


def level_code(level):
    """Ideal ramp code of a forced level, failing outside the ramp."""
    code = round((level - RAMP_BOTTOM_V) / LSB_V)
    if not 0 <= code <= 127:
        raise ForcedFrameError(f"a level of {level} V lies outside the ramp's 0.05 to 0.60 V")
    return code


def nominal_start(level, corner=None, temp=None):
    """Start code of the mismatch-free frame, one code below its listed crossing."""
    crossing = CROSSINGS.get((corner, round(level, 2), temp))
    if crossing is None:
        return max(level_code(level) - FIRST_MARGIN, 0)
    return max(crossing - 1, 0)


def parse_level(text):
    """Forced level in volts from the command line or the environment, failing on garbage."""
    try:
        level = float(text)
    except (TypeError, ValueError):
        raise ForcedFrameError(f"the forced level {text!r} is not a number of volts") from None
    level_code(level)
    return level


def parse_step(text):
    """Maximum time step in ns, 20 ns unless a smaller cap is asked for a reference run."""
    if text is None or not text.strip():
        return MAX_STEP_NS
    try:
        step = float(text)
    except ValueError:
        raise ForcedFrameError(f"the maximum step {text!r} is not a number of nanoseconds") from None
    if not 0 < step <= MAX_STEP_NS:
        raise ForcedFrameError(f"a maximum step of {text} ns lies outside 0 to {MAX_STEP_NS} ns")
    return step


def parse_temp(text):
    """Temperature of the run from the environment, or None where it is not a number."""
    try:
        return float(text)
    except (TypeError, ValueError):
        return None


def start_code(nominal_codes, margin=MARGIN):
    """Start the measured frame this many codes below the lowest mismatch-free crossing."""
    if not nominal_codes:
        raise ForcedFrameError("no mismatch-free code to start from")
    return max(min(nominal_codes.values()) - margin, 0)


def frame_codes(reads, start):
    """Code of each pixel, failing on a missing pixel or one that fired at the start code."""
    codes = codes_by_pixel(reads)
    missing = [p for p in PIXELS if p not in codes]
    if missing:
        raise ForcedFrameError(f"pixels {missing} were not read")
    early = [p for p in PIXELS if codes[p] <= start]
    if early:
        raise ForcedFrameError(f"pixels {early} fired at the start code {start}, so their crossing is unknown")
    return {p: codes[p] for p in PIXELS}


def code_error(codes, nominal_codes):
    """Worst distance of any pixel from its mismatch-free code."""
    if set(codes) != set(nominal_codes):
        raise ForcedFrameError("the two frames read different pixels")
    return max(abs(codes[p] - nominal_codes[p]) for p in codes)


def frame_cycles(start, top):
    """Cycles to simulate: two a code up to a few codes past the top, and the reads."""
    return 2 * (top + SPAN - start) + 24


def lock_nodes(netlist_text):
    """Each pixel's lock node, as the schematic or the flat extracted cluster names it."""
    flat = re.search(r"\bxp00_lq\b", netlist_text, flags=re.I) is not None
    separator = "_" if flat else "."
    return [f"v(xtop.xcl.xp{column}{row}{separator}lq)" for column, row in PIXELS]


def deck_text(header, netlist, root, start, cycles, locks, level=LEVEL_V, step_ns=MAX_STEP_NS):
    """A test frame on the whole circuit with every pixel forced through the tester bus."""
    bits = "\n".join(f"VSC{b} sc{b}s 0 {{{(start >> b) & 1}*vdd}}\nRSC{b} sc{b}s sc{b} 1k" for b in range(7))
    stop_us = cycles + 1
    return f"""* test frame at a forced level
.include {header}
.include {netlist}
* No reltol of its own: at 1e-3 a pixel whose output crawls through mid-supply at its crossing
* took a nanosecond step across its fire latch's flip, Newton ran off to NaN and the frame stopped
* (doc/notes/testmode-stops.rst). The frame runs at the header's 1e-4, as every other bench.
.include {STDCELLS}
.include {root}/cells/taplog.sp
.include {root}/cells/readout_ctrl.sp
.include {root}/tb/photodiode.sp
.include {root}/tb/array_load.sp
.model readout_ctrl_logic d_cosim (simulation="ivlng" sim_args=["./controller.vvp"] delay=200p)

* supplies
VDD vdds 0 {{vdd}}
RDD vdds vdd 1
VPIX vddpixs 0 {{vddpix}}
RPIX vddpixs vddpix 1
VLOAD vddload 0 {{vddpix}}

* clock, reset and test-frame controls
VCLK clk 0 pulse(0 {{vdd}} 0.45u 100n 100n 0.4u 1u)
VRST rst 0 pwl(0 0 0.2u 0 0.202u {{vdd}})
RRST rst rst_n 1k
VTF tfs 0 {{vdd}}
RTF tfs test_frame 1k
VTE tes 0 {{vdd}}
RTE tes test_enable 1k
{bits}

* tester bus at {level:g} V through the tester's source impedance
VTB tbs 0 {level:g}
RTB tbs tbus 100

* dark photodiodes
XD00 pd_0_0 0 photodiode iph=100p
XD10 pd_1_0 0 photodiode iph=100p
XD01 pd_0_1 0 photodiode iph=100p
XD11 pd_1_1 0 photodiode iph=100p

XTOP pd_0_0 pd_1_0 pd_0_1 pd_1_1 tbus ramp clk rst_n test_frame test_enable sc0 sc1 sc2 sc3 sc4 sc5 sc6
+ rr0 rr1 rc0 rc1 cmpen lstb lrow lcol lc0 lc1 lc2 lc3 lc4 lc5 lc6 vdd vddpix 0 taplog
XLOAD ramp cmpen rr0 rr1 rc0 rc1 vddload 0 array_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(lstb) v(lrow) v(lcol) v(lc0) v(lc1) v(lc2) v(lc3) v(lc4) v(lc5) v(lc6) v(tbus) {" ".join(locks)}
* stop once all four pixels have locked after the frame reset
stop when time > 3u {" ".join(f"when {node} > 0.5" for node in locks)}
tran 100n {stop_us}u 0 {step_ns:g}n

* run on until the read port has put out the last burst
delete all
let run_until = time[length(time) - 1] + {READ_OUT_US}e-6
stop when time > $&run_until
resume
rusage time accept rejected traniter
wrdata frame.dat v(lstb) v(lrow) v(lcol) v(lc0) v(lc1) v(lc2) v(lc3) v(lc4) v(lc5) v(lc6) v(tbus)
.endc
.end
"""


def frame_usage(log):
    """Accepted and rejected time points and analysis seconds of a frame, None where ngspice gave none."""
    found = []
    for pattern in (r"^Accepted timepoints = (\d+)", r"^Rejected timepoints = (\d+)",
                    r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)"):
        values = re.findall(pattern, log, flags=re.M)
        found.append(float(values[-1]) if values else None)
    accepted, rejected, seconds = found
    return (None if accepted is None else int(accepted)), (None if rejected is None else int(rejected)), seconds


def failure_lines(log, count=6):
    """The last lines of an ngspice log that say why a run stopped."""
    lines = [line.strip() for line in log.splitlines()
             if re.search(r"error|too small|aborted|trouble|singular", line, flags=re.I)]
    return lines[-count:]


def run_frame(folder, name, header, netlist, root, start, top, level=LEVEL_V, step_ns=MAX_STEP_NS):
    """Simulate one test frame in its own folder and return its reads and waveforms."""
    run = pathlib.Path(folder) / name
    run.mkdir(parents=True, exist_ok=True)
    (run / "header.spice").write_text(header)
    compiled = root / "build" / "rtl" / "readout_ctrl.vvp"
    if not compiled.exists():
        raise ForcedFrameError(f"{compiled} is missing; build it with make rtl")
    link = run / "controller.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    # ngspice lowercases sim_args, so the compiled controller is linked under a lowercase name
    link.symlink_to(compiled)

    # write and run the deck
    deck = run / "frame.sp"
    locks = lock_nodes(pathlib.Path(netlist).read_text())
    deck.write_text(deck_text(run / "header.spice", netlist, root, start, frame_cycles(start, top), locks,
                              level, step_ns))
    print(f"testmode: {name} frame at {level:g} V from code {start}", flush=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=run, capture_output=True, text=True,
                            env=ngspice_env())
    log = result.stdout + result.stderr
    (run / "frame.log").write_text(log)

    # ngspice reports an aborted transient on stderr and still runs the rest of the control block
    if result.returncode != 0 or "simulation(s) aborted" in log or re.search(r"^Error", log, flags=re.M):
        for line in failure_lines(log):
            print(f"testmode: {name} frame: {line}", file=sys.stderr)
        raise ForcedFrameError(f"ngspice failed on the {name} frame, see {run / 'frame.log'}")
    accepted, rejected, seconds = frame_usage(log)
    print(f"testmode: {name} frame took {accepted} time points, {rejected} rejected, and {seconds} s of analysis",
          flush=True)

    # read the frame's reads
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    waves = load_waveforms(run / "frame.dat")
    reads = extract_reads(waves, vdd)
    return reads, waves


def nominal_frames(folder, nominal_text, netlist, root, start, top, level, step_ns=MAX_STEP_NS,
                   restarts=RESTARTS):
    """Codes of the mismatch-free frame, started lower while any pixel fires at its start code."""
    starts = [start] + [max(start - step, 0) for step in restarts]
    for attempt, start in enumerate(starts):
        name = "nominal" if attempt == 0 else f"nominal-from-{start}"
        reads, _ = run_frame(folder, name, nominal_text, netlist, root, start, top, level, step_ns)
        codes = codes_by_pixel(reads)
        if start == 0 or not any(codes.get(pixel, start + 1) <= start for pixel in PIXELS):
            return frame_codes(reads, start)
        print(f"testmode: the mismatch-free frame fired at its start code {start}", flush=True)
    raise ForcedFrameError(f"the mismatch-free frame fired at its start code from each of {starts}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Test-frame code error against the mismatch-free circuit.")
    parser.add_argument("--level", default=os.environ.get(LEVEL_VARIABLE, str(LEVEL_V)),
                        help=f"forced level on TBUS in volts (default ${LEVEL_VARIABLE}, else {LEVEL_V})")
    parser.add_argument("--first-start", type=int, help="start code of the mismatch-free frame")
    args = parser.parse_args(argv)

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    header_path = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header_path or not netlist:
        print("testmode: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    root = pathlib.Path.cwd().resolve()
    header = pathlib.Path(header_path).read_text()
    if "_mismatch" not in header:
        print("testmode: the header carries no mismatch sections, so this is no sample", file=sys.stderr)
        return 2

    # name the run first, so that a failed one can be told apart
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    temp = os.environ.get("SIGNOFF_TEMP", "unknown")
    print(f"testmode: {corner} at {temp} C, seed {os.environ.get('SIGNOFF_SEED', 'unknown')}, "
          f"TBUS forced to {args.level} V", flush=True)

    try:
        level = parse_level(args.level)
        step_ns = parse_step(os.environ.get(STEP_VARIABLE))
        if step_ns < MAX_STEP_NS:
            print(f"testmode: maximum time step {step_ns:g} ns, a reference run", flush=True)

        # simulate this sample's own mismatch-free frame
        first = nominal_start(level, corner, parse_temp(temp)) if args.first_start is None else args.first_start
        top = max(level_code(level), first)
        try:
            nominal = nominal_frames(folder, nominal_header(header), netlist, root, first, top, level, step_ns)
        except (ForcedFrameError, WaveformError) as failure:
            raise ForcedFrameError(f"mismatch-free frame failed: {failure}") from None
        print("testmode: mismatch-free codes " + ", ".join(f"({c},{r}) {nominal[(c, r)]}" for c, r in PIXELS),
              flush=True)

        # simulate the sample's measured frame
        start = start_code(nominal)
        reads, waves = run_frame(folder, "sample", header, netlist, root, start, max(nominal.values()), level,
                                 step_ns)

        # print every read before judging them, so that a failed frame still shows them
        for read in reads:
            tbus = float(waves["tbus"][abs(waves["time"] - read.time).argmin()]) if "tbus" in waves else float("nan")
            print(f"testmode: pixel ({read.column},{read.row}) code {read.code}, "
                  f"mismatch-free {nominal.get((read.column, read.row), 'none')}, TBUS {tbus * 1000:.1f} mV")

        codes = frame_codes(reads, start)
        error = code_error(codes, nominal)
    except (ForcedFrameError, WaveformError) as failure:
        print(f"testmode: {failure}", file=sys.stderr)
        return 1

    print(f"start_code = {start}")
    print(f"code_error_lsb = {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
