# Real-number model against the transistors
import argparse
import json
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from taplog import model_benches as benches
from taplog import rnm
from taplog.codes import WaveformError, codes_by_pixel, extract_reads, load_waveforms, tally
from taplog.corners import ngspice_env
from taplog.model_fit import FitError, code_errors, fit_diode, fit_kick, node_capacitance, open_circuit_v
from taplog.testmode import STDCELLS, frame_cycles, lock_nodes

PIXELS = benches.PIXELS
FRAMES = {
    "a": {(0, 0): 100e-12, (1, 0): 1e-9, (0, 1): 10e-9, (1, 1): 1e-6},
    "b": {pixel: 10e-6 for pixel in PIXELS},
}
# The first two runs hold the short frames' own pixels, so each frame charges a node to the level
# that its pixel measured; the third fills in the half decades.
VOC_RUNS = {
    "voc_a": FRAMES["a"],
    "voc_b": FRAMES["b"],
    "voc_c": {(0, 0): 316e-12, (1, 0): 3.16e-9, (0, 1): 100e-9, (1, 1): 3.16e-6},
}
CAP_IPH = 20e-9
CAP_HALF_WINDOW = 15e-3
KICK_IPH = 100e-12
KICK_WINDOW = (1e-6, 12e-6)
MARGIN = 4
START_TRIES = 3
JOBS = 2
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)


class BenchError(RuntimeError):
    """A simulation or measure of the model bench that failed."""


def label(current):
    for scale, unit in ((1e-6, "uA"), (1e-9, "nA"), (1e-12, "pA")):
        if current >= scale * 0.999:
            return f"{current / scale:.3g} {unit}"
    return f"{current:.3g} A"


class Simulation:
    """One ngspice deck in a folder of its own."""

    def __init__(self, folder, name, deck, controller=None):
        self.folder = pathlib.Path(folder) / name
        self.name = name
        self.deck = deck
        self.controller = controller
        self.process = None
        self.log = ""

    def start(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        if self.controller is not None:
            # ngspice lowercases sim_args, so the compiled controller is linked under a lowercase name
            link = self.folder / "controller.vvp"
            if link.is_symlink() or link.exists():
                link.unlink()
            link.symlink_to(self.controller)
        (self.folder / f"{self.name}.sp").write_text(self.deck)
        print(f"model: {self.name} started", flush=True)
        self.handle = open(self.folder / f"{self.name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-b", f"{self.name}.sp"], cwd=self.folder, stdout=self.handle,
                                        stderr=subprocess.STDOUT, env=ngspice_env())

    def finish(self):
        """The log of a finished run, or the reason it failed."""
        code = self.process.wait()
        self.handle.close()
        self.log = (self.folder / f"{self.name}.log").read_text(errors="replace")
        seconds = sum(float(value) for value in ANALYSIS.findall(self.log))
        print(f"model: {self.name} finished, analysis time {seconds:.1f} s", flush=True)
        # ngspice reports an aborted transient on stderr and still runs the rest of the control block
        if code != 0 or "simulation(s) aborted" in self.log or re.search(r"^Error", self.log, flags=re.M):
            return f"ngspice failed on {self.name}, see {self.folder / (self.name + '.log')}"
        return None

    def printed(self, name, count=1):
        """Values that the deck printed as NAME = NUMBER, exactly count of them."""
        found = [float(value) for value in re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", self.log, flags=re.M)]
        if len(found) != count:
            raise BenchError(f"{self.name} printed {len(found)} values of {name}, not {count}")
        return found if count > 1 else found[0]


def run_all(simulations, jobs=JOBS):
    """Run the decks, at most jobs at a time, and fail if any failed."""
    waiting = list(simulations)
    running = []
    failures = []
    while waiting or running:
        while waiting and len(running) < jobs:
            simulation = waiting.pop(0)
            simulation.start()
            running.append(simulation)
        finished = next((s for s in running if s.process.poll() is not None), None)
        if finished is None:
            try:
                running[0].process.wait(timeout=2)
            except subprocess.TimeoutExpired:
                pass
            continue
        running.remove(finished)
        failure = finished.finish()
        if failure:
            failures.append(failure)
    if failures:
        raise BenchError("; ".join(failures))
    return {simulation.name: simulation for simulation in simulations}


def crossing_code(level, params):
    """First code whose ramp exceeds the node by the comparator's offset."""
    return math.floor((level + params["OFFSET_V"] - params["BOTTOM_V"]) / params["STEP_V"]) + 1


def measure_parameters(folder, header, netlist, root, flat):
    """Block runs at this corner and the model parameters taken from them."""
    tb = root / "tb"

    # run the open-circuit, ramp, comparator, request and lock benches
    first = [Simulation(folder, name, benches.voc_deck(header, netlist, root, currents))
             for name, currents in VOC_RUNS.items()]
    first += [Simulation(folder, name, benches.compose(tb / f"{name}.sp", root, header, netlist, flat))
              for name in ("offset", "delay")]
    first += [Simulation(folder, "ramp", benches.ramp_deck(header, netlist, root)),
              Simulation(folder, "lock", benches.lock_deck(header, netlist, root, flat)),
              Simulation(folder, "aer", benches.compose(tb / "aer.sp", root, header, netlist, flat))]
    runs = run_all(first)

    # fit the diode node to the open-circuit voltages, one point a photocurrent
    voc = []
    for name, currents in VOC_RUNS.items():
        for column, row in PIXELS:
            voc.append({"column": column, "row": row, "current": currents[(column, row)],
                        "volts": runs[name].printed(f"voc_{column}{row}"),
                        "ideal_volts": runs[name].printed(f"ideal_{column}{row}")})
    currents = sorted({point["current"] for point in voc})
    means = [float(np.mean([p["volts"] for p in voc if p["current"] == current])) for current in currents]
    diode = fit_diode(currents, means)
    print(f"model: diode fit N_VT {diode['N_VT'] * 1e3:.3f} mV, IS_A {diode['IS_A']:.4g} A, "
          f"LEAK_A {diode['LEAK_A'] * 1e12:.3f} pA, worst residual {diode['max_error_v'] * 1e3:.3f} mV")
    for current, volts in zip(currents, means):
        fitted = float(open_circuit_v(current, diode["N_VT"], diode["IS_A"], diode["LEAK_A"]))
        print(f"model: open circuit at {label(current)}: {volts * 1e3:.2f} mV, fit {fitted * 1e3:.2f} mV")

    # take the ramp, comparator, request and lock figures
    params = dict(diode)
    del params["max_error_v"]
    bottom = runs["ramp"].printed("bottom_v")
    top = runs["ramp"].printed("top_v")
    params["BOTTOM_V"] = bottom
    params["STEP_V"] = (top - bottom) / 127
    params["OFFSET_V"] = runs["offset"].printed("offset_mv") * 1e-3
    params["DELAY_NS"] = runs["delay"].printed("decision_ns")
    params["FALL_NS"] = max(runs["aer"].printed("request_fall_ns", 2))
    params["RISE_NS"] = max(runs["aer"].printed("request_rise_ns", 2))
    params["LOCK_NS"] = runs["lock"].printed("lock_ns")

    # charge the nodes at a constant current and kick them with CMPEN at 100 pA
    dim = next(p["volts"] for p in voc if p["current"] == KICK_IPH and (p["column"], p["row"]) == (0, 0))
    low, high = dim - CAP_HALF_WINDOW, dim + CAP_HALF_WINDOW
    kick_code = max(crossing_code(dim, params) - MARGIN, 0)
    kick_end = benches.ENABLE + KICK_WINDOW[1] + 0.5e-6
    second = [Simulation(folder, "kick", benches.kick_deck(header, netlist, root, {p: dim for p in PIXELS},
                                                           kick_code, kick_end)),
              Simulation(folder, "cap", benches.cap_deck(header, netlist, root, CAP_IPH, high + 5e-3))]
    runs = run_all(second)

    waves = load_waveforms(runs["cap"].folder / "cap.dat")
    caps = [node_capacitance(waves["time"], waves[f"pd_{c}_{r}"], CAP_IPH, diode, low, high) for c, r in PIXELS]
    params["CAP_F"] = float(np.mean(caps))
    print(f"model: node capacitance {', '.join(f'{c * 1e15:.2f}' for c in caps)} fF "
          f"from {low * 1e3:.1f} to {high * 1e3:.1f} mV")

    waves = load_waveforms(runs["kick"].folder / "kick.dat")
    kicks = [fit_kick(waves["time"], waves[f"pd_{c}_{r}"], benches.ENABLE, KICK_IPH, params, KICK_WINDOW)
             for c, r in PIXELS]
    params["KICK_V"] = float(np.mean([kick for kick, _, _ in kicks]))
    print(f"model: CMPEN kick at code {kick_code}, "
          + ", ".join(f"{kick * 1e3:.2f} mV (residual {residual * 1e3:.2f} mV)" for kick, residual, _ in kicks))

    rnm.check_parameters(params)
    return params, voc, diode["max_error_v"]


def charge_levels(voc, frame):
    """Each pixel's measured open-circuit voltage at its photocurrent in the frame."""
    levels = {}
    for pixel, current in frame.items():
        found = [p["volts"] for p in voc if p["current"] == current and (p["column"], p["row"]) == pixel]
        if len(found) != 1:
            raise BenchError(f"no single open-circuit voltage for pixel {pixel} at {label(current)}")
        levels[pixel] = found[0]
    return levels


def model_codes(image, frame, levels, start):
    """Codes of one short frame of the model, each pixel read once."""
    currents = [frame[pixel] for pixel in PIXELS]
    charge = [levels[pixel] for pixel in PIXELS]
    reads = rnm.run_frame(image, currents, start=start, charge=charge, cycles=frame_cycles(start, 127))
    codes = rnm.codes_by_pixel(reads)
    missing = [pixel for pixel in PIXELS if pixel not in codes]
    if missing:
        raise BenchError(f"the model did not read pixels {missing} in a frame from code {start}")
    return codes


def model_frames(image, voc):
    """Start code and model codes of each short frame, the start a few codes below the lowest."""
    frames = {}
    for name, frame in FRAMES.items():
        levels = charge_levels(voc, frame)
        first = model_codes(image, frame, levels, 0)
        start = max(min(first.values()) - MARGIN, 0)
        for _ in range(START_TRIES):
            codes = model_codes(image, frame, levels, start)
            if min(codes.values()) > start or start == 0:
                break
            start = max(start - MARGIN, 0)
        if min(codes.values()) <= start:
            raise BenchError(f"frame {name} of the model fires at its start code {start}")
        frames[name] = {"start": start, "levels": levels, "codes": codes}
        print(f"model: frame {name} from code {start}, model codes "
              + ", ".join(f"({c},{r}) {codes[(c, r)]}" for c, r in PIXELS), flush=True)
    return frames


def transistor_frames(folder, header, netlist, root, frames, vdd):
    """The same short frames on the whole circuit, side by side."""
    compiled = root / "build" / "rtl" / "readout_ctrl.vvp"
    if not compiled.exists():
        raise BenchError(f"{compiled} is missing; build it with make rtl")
    locks = lock_nodes(pathlib.Path(netlist).read_text())
    simulations = []
    for name, frame in frames.items():
        cycles = frame_cycles(frame["start"], max(frame["codes"].values()))
        deck = benches.frame_deck(header, netlist, root, STDCELLS, FRAMES[name], frame["levels"], frame["start"],
                                  cycles, locks)
        simulations.append(Simulation(folder, f"frame_{name}", deck, controller=compiled))
    runs = run_all(simulations)

    codes = {}
    for name, frame in frames.items():
        reads = extract_reads(load_waveforms(runs[f"frame_{name}"].folder / "frame.dat"), vdd)
        counts, strays = tally(reads, PIXELS)
        wrong = [pixel for pixel, count in counts.items() if count != 1]
        if wrong or strays:
            raise BenchError(f"frame {name}: pixels {wrong} not read exactly once, {strays} stray reads")
        found = codes_by_pixel(reads)
        early = [pixel for pixel in PIXELS if found[pixel] <= frame["start"]]
        if early:
            raise BenchError(f"frame {name}: pixels {early} fired at the start code {frame['start']}, "
                             "so their crossing is unknown")
        codes[name] = found
    return codes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Real-number model codes against the transistors.")
    parser.parse_args(argv)

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not header or not netlist or not corner:
        print("model: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_CORNER must be set", file=sys.stderr)
        return 2
    root = pathlib.Path.cwd().resolve()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    flat = benches.is_flat(pathlib.Path(netlist).read_text())
    print(f"model: corner {corner}, {'extracted' if flat else 'schematic'} cluster", flush=True)

    try:
        # measure the parameters and leave them for the datasheet's model runs
        params, voc, fit_error = measure_parameters(folder, header, netlist, root, flat)
        for name in rnm.PARAMETERS:
            print(f"model: {name} {params[name]:.6g}")
        record = {"corner": corner, "vdd": vdd, "temp": float(os.environ.get("SIGNOFF_TEMP", "nan")),
                  **{name: params[name] for name in rnm.PARAMETERS},
                  "open_circuit_v": voc, "diode_fit_max_error_v": fit_error}
        (folder / "model_params.json").write_text(json.dumps(record, indent=1) + "\n")

        # run the model, then the transistors from the same start codes
        image = rnm.compile_model(params, folder / "model")
        frames = model_frames(image, voc)
        measured = transistor_frames(folder, header, netlist, root, frames, vdd)

        # compare every pixel of both frames
        worst = 0
        for name, frame in frames.items():
            errors = code_errors(frame["codes"], measured[name])
            for pixel in PIXELS:
                print(f"model: frame {name} pixel ({pixel[0]},{pixel[1]}) at {label(FRAMES[name][pixel])}: "
                      f"model {frame['codes'][pixel]}, transistors {measured[name][pixel]}, "
                      f"error {errors[pixel]}")
            worst = max(worst, max(errors.values()))
    except (BenchError, FitError, rnm.ModelError, WaveformError, OSError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1

    print(f"max_error_lsb = {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
