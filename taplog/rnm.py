# Real-number model runs
import json
import math
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = ["model/taplog_pd.sv", "model/taplog_ramp.sv", "model/taplog_comparator.sv",
           "model/taplog_pixel.sv", "model/taplog_request.sv", "model/taplog_model.sv",
           "model/taplog_model_tb.sv", "rtl/readout_ctrl.sv"]
PARAMETERS = ("N_VT", "IS_A", "LEAK_A", "CAP_F", "KICK_V", "OFFSET_V", "DELAY_NS", "LOCK_NS",
              "BOTTOM_V", "STEP_V", "FALL_NS", "RISE_NS")
PIXELS = [(0, 0), (1, 0), (0, 1), (1, 1)]
READ = re.compile(r"^read (\d) (\d) (\d+) at (\d+)$")


class ModelError(RuntimeError):
    """A model run that can't give codes."""


def check_parameters(params):
    """Every parameter present, finite, and no unknown one."""
    missing = [name for name in PARAMETERS if name not in params]
    unknown = [name for name in params if name not in PARAMETERS]
    if missing or unknown:
        raise ModelError(f"model parameters missing {missing}, unknown {unknown}")
    bad = []
    for name in PARAMETERS:
        try:
            if not math.isfinite(float(params[name])):
                bad.append(name)
        except (TypeError, ValueError):
            bad.append(name)
    if bad:
        raise ModelError(f"model parameters not finite: {bad}")
    for name in ("N_VT", "IS_A", "CAP_F", "STEP_V"):
        if float(params[name]) <= 0:
            raise ModelError(f"model parameter {name} = {params[name]} must be positive")


def read_parameters(path):
    """The model parameters from a parameter file that the model bench wrote."""
    try:
        record = json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ModelError(f"can't read model parameters from {path}: {error}") from error
    if not isinstance(record, dict):
        raise ModelError(f"{path} does not hold a parameter record")
    params = {name: record[name] for name in PARAMETERS if name in record}
    check_parameters(params)
    return params


def compile_model(params, out):
    """Compile the model bench with this corner's parameters."""
    check_parameters(params)
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    image = out / "taplog_model.vvp"
    command = ["iverilog", "-g2012", "-s", "taplog_model_tb", "-o", str(image)]
    command += [f"-Ptaplog_model_tb.{name}={float(params[name]):.9g}" for name in PARAMETERS]
    command += [str(ROOT / source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not image.exists():
        raise ModelError(f"model build failed:\n{result.stdout}{result.stderr}")
    return image


def parse_reads(text):
    """Reads printed by the model bench, failing on a run that did not finish."""
    reads = []
    done = False
    for line in text.splitlines():
        match = READ.match(line.strip())
        if match:
            column, row, code, time_ps = (int(group) for group in match.groups())
            reads.append((column, row, code, time_ps))
        elif line.startswith("done at "):
            done = True
    if not done:
        raise ModelError("the model run did not reach its end")
    return reads


def run_frame(image, currents, start=None, charge=None, tbus=None, cycles=520):
    """One frame of the model: the reads as (column, row, code, time in ps)."""
    if len(currents) != 4:
        raise ModelError("the model takes four photocurrents")
    command = ["vvp", "-n", str(image), "-none", f"+cycles={int(cycles)}"]
    command += [f"+iph{index}={float(current):.9g}" for index, current in enumerate(currents)]
    if start is not None:
        if charge is None or len(charge) != 4:
            raise ModelError("a short frame needs four charge levels")
        command.append(f"+start={int(start)}")
        command += [f"+charge{index}={float(level):.9g}" for index, level in enumerate(charge)]
    if tbus is not None:
        command.append(f"+tbus={float(tbus):.9g}")
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"model run failed:\n{result.stdout}{result.stderr}")
    return parse_reads(result.stdout)


def codes_by_pixel(reads):
    """Code of each pixel read exactly once; a pixel read twice fails."""
    codes = {}
    for column, row, code, _ in reads:
        if (column, row) in codes:
            raise ModelError(f"pixel {(column, row)} read twice")
        codes[(column, row)] = code
    return codes
