# =============================================================================
# model_run.py : runs the real-number model's testbench
# =============================================================================

import math
import os
import re
import subprocess

import numpy as np

from measure.wave import MeasureError

ROOT      = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES   = (os.path.join(ROOT, "model", "atalf_filter.sv"),
             os.path.join(ROOT, "model", "atalf_filter_tb.sv"))
TESTBENCH = os.path.join(ROOT, "build", "model", "atalf_filter_tb.vvp")

NAMES = ("rate", "c_in", "c_fb", "c_12", "c_d", "c_f1", "c_f2", "c_x1", "c_x2",
         "inv_gain_a1_0", "inv_gain_a1_2", "inv_gain_a1_4",
         "inv_gain_a2_0", "inv_gain_a2_2", "inv_gain_a2_4",
         "settle_a1", "settle_a2", "noise_q1", "noise_q2", "noise_v1", "noise_v2", "seed")
OPTIONAL = ("expected_f3db_khz",)
FIGURES  = ("f3db_khz", "gain_50k_db", "dc_gain_db")


# -----------------------------------------------------------------------------
# Parameter file and build
# -----------------------------------------------------------------------------
def write_parameters(path, parameters):
    missing = [name for name in NAMES if name not in parameters]
    unknown = [name for name in parameters if name not in NAMES + OPTIONAL]
    if missing or unknown:
        raise MeasureError(f"model parameters: missing {missing}, unknown {unknown}")
    lines = []
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise MeasureError(f"model parameter {name} is not finite")
        if name == "seed":
            if value != int(value):
                raise MeasureError("model parameter seed is not an integer")
            lines.append(f"{name:<18s}{int(value)}")
        else:
            lines.append(f"{name:<18s}{value:.17g}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def compile_testbench(target=TESTBENCH, sources=SOURCES):
    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    run(["iverilog", "-g2012", "-Wall", "-o", target, *sources])
    return target


def run(command):
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise MeasureError(f"{command[0]}: {error}")
    if result.returncode != 0:
        raise MeasureError(f"{' '.join(command)} exited with {result.returncode}:\n"
                           f"{result.stdout}{result.stderr}")
    return result.stdout


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def parse_figures(text):
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (.*)$", text, re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"model output holds {len(found)} lines of {name}")
        try:
            value = float(found[0])
        except ValueError:
            raise MeasureError(f"model output: {name} = {found[0]!r} is not a number")
        if not math.isfinite(value):
            raise MeasureError(f"model output: {name} is not finite")
        figures[name] = value
    return figures


def impulse(parameters, folder, testbench=TESTBENCH):
    """f3db_khz, gain_50k_db and dc_gain_db of the noiseless impulse response."""
    path = os.path.join(folder, "impulse.params")
    write_parameters(path, parameters)
    return parse_figures(run(["vvp", "-n", testbench, f"+params={path}", "+impulse"]))


def read_samples(path, count):
    if not os.path.isfile(path):
        raise MeasureError(f"no model output file {path}")
    with open(path) as handle:
        lines = handle.read().split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    if len(lines) != count:
        raise MeasureError(f"{path}: {len(lines)} samples for {count} inputs")
    try:
        samples = np.array([float(line) for line in lines])
    except ValueError:
        raise MeasureError(f"{path}: a sample is not a number")
    if not np.all(np.isfinite(samples)):
        raise MeasureError(f"{path}: a sample is not finite")
    return samples


def samples(parameters, levels, folder, testbench=TESTBENCH):
    """Output V2 of each clock period for the given differential input levels, noise on."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or not len(levels) or not np.all(np.isfinite(levels)):
        raise MeasureError("model input: need finite levels, one per clock period")
    params = os.path.join(folder, "samples.params")
    source = os.path.join(folder, "samples.in")
    target = os.path.join(folder, "samples.out")
    write_parameters(params, parameters)
    np.savetxt(source, levels, fmt="%.15e")
    if os.path.exists(target):
        os.remove(target)
    run(["vvp", "-n", testbench, f"+params={params}", f"+input={source}", f"+output={target}"])
    return read_samples(target, len(levels))
