#!/usr/bin/env python3
# =============================================================================
# design_params.py : self-check of the model against the design script
# =============================================================================

import importlib.util
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import model_run, transfer          # noqa: E402
from measure.wave import MeasureError            # noqa: E402

spec = importlib.util.spec_from_file_location(
    "atalf_scnet_design", os.path.join(ROOT, "circuits", "atalf_scnet_design.py"))
design = importlib.util.module_from_spec(spec)
spec.loader.exec_module(design)

FINITE_GAIN = 1 / 100
FINITE_SETTLE = 2e-3


# -----------------------------------------------------------------------------
# Parameter sets
# -----------------------------------------------------------------------------
def network():
    """The exact capacitors that the design script solved its corner for."""
    unit = design.cmim(design.UNIT_SIDE, design.UNIT_SIDE)
    exact = design.ideal_caps(design.solve(unit), unit)
    caps = {"c_in": exact["in"], "c_fb": exact["fb"], "c_12": exact["c12"],
            "c_d": exact["d"], "c_f1": exact["f1"], "c_f2": exact["f2"]}

    # every branch's C_DC is half of it
    caps["c_dc_x1"] = (caps["c_in"] + caps["c_fb"] + caps["c_d"]) / 2
    caps["c_dc_x2"] = caps["c_12"] / 2
    return caps, exact


def parameters(caps, inverse_gain, settle):
    c_x1, c_x2 = transfer.x_side(caps)
    values = {"rate": design.RATE, "c_x1": c_x1, "c_x2": c_x2}
    values.update({name: caps[name] for name in ("c_in", "c_fb", "c_12", "c_d", "c_f1", "c_f2")})
    for amp in ("a1", "a2"):
        values[f"inv_gain_{amp}_0"] = inverse_gain
        values[f"inv_gain_{amp}_2"] = 0.0
        values[f"inv_gain_{amp}_4"] = 0.0
        values[f"settle_{amp}"] = settle
    for name in ("noise_q1", "noise_q2", "noise_v1", "noise_v2"):
        values[name] = 0.0
    values["seed"] = 1
    return values


# -----------------------------------------------------------------------------
# Corner of the charge equations
# -----------------------------------------------------------------------------
def response(values, frequency):
    """V2/Vin of the settled charge equations with a linear gain and settling error.

    Each phase gives V = S / F, and the charge it leaves on the integrating
    capacitor for the next cycle is G V.
    """
    z1 = np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) / values["rate"])
    a = values["c_f1"] + values["c_d"]
    terms = []
    for feedback, carried, c_x, amp in ((a, values["c_f1"], values["c_x1"], "a1"),
                                        (values["c_f2"], values["c_f2"], values["c_x2"], "a2")):
        inverse = values[f"inv_gain_{amp}_0"]
        whole = (feedback + (feedback + c_x) * inverse) / (1 - values[f"settle_{amp}"])
        terms.append((whole, carried * (c_x + whole) / (feedback + c_x)))
    (f1, g1), (f2, g2) = terms
    denominator = (f1 - g1 * z1) * (f2 - g2 * z1) + values["c_fb"] * values["c_12"] * z1
    return values["c_in"] * values["c_12"] * z1 / denominator


def corner_khz(values):
    dc = abs(response(values, [0.0])[0])
    grid = np.linspace(1e3, values["rate"] / 2, 8000)
    below = np.nonzero(np.abs(response(values, grid)) < dc / np.sqrt(2))[0]
    if not len(below) or below[0] == 0:
        raise MeasureError("no -3 dB crossing on the grid")
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if abs(response(values, [middle])[0]) < dc / np.sqrt(2):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high) / 1e3


def checks():
    caps, exact = network()
    ideal = parameters(caps, 0.0, 0.0)
    ideal["expected_f3db_khz"] = design.corner_of(exact) / 1e3
    finite = parameters(caps, FINITE_GAIN, FINITE_SETTLE)
    finite["expected_f3db_khz"] = corner_khz(finite)
    return {"ideal": ideal, "finite_gain": finite}


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def run_checks(testbench, folder):
    """Each check's figures; the testbench fails a corner more than 0.1% off."""
    results = {}
    for name, values in checks().items():
        run_folder = os.path.join(folder, name)
        os.makedirs(run_folder, exist_ok=True)
        results[name] = model_run.impulse(values, run_folder, testbench)
        results[name]["expected_f3db_khz"] = values["expected_f3db_khz"]
    return results


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: design_params.py TESTBENCH.vvp FOLDER")
    try:
        results = run_checks(sys.argv[1], sys.argv[2])
    except MeasureError as error:
        sys.exit(f"model check failed: {error}")
    for name, figures in results.items():
        print(f"{name:<12s} f3db {figures['f3db_khz']:.4f} kHz, expected "
              f"{figures['expected_f3db_khz']:.4f}, gain at 50 kHz "
              f"{figures['gain_50k_db']:.4f} dB, DC {figures['dc_gain_db']:.4f} dB")


if __name__ == "__main__":
    main()
