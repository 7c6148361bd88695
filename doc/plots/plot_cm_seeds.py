# =============================================================================
# plot_cm_seeds.py : output CM error of the mismatch seeds
# =============================================================================
"""Writes cm_seeds.png from the cm runs with 10 mismatch seeds at the corners given.

Each folder is a cm bench folder holding CORNER_sample_N run folders, made by
`signoff sim signoff/atalf.toml cm --corner C --samples 10 -j 1 --out
build/long/cm.C` (folder build/long/cm.C/spec/cm, one a corner), or signoff
run's build/signoff/atalf/spec/cm, which holds all three corners.

Usage: python3 doc/plots/plot_cm_seeds.py CM_FOLDER... [OUTPUT.png]
"""

import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from measure.long_record import CORNERS, netlist_of, read_figures
from measure.wave import MeasureError, main_guard

SEEDS = 10
LIMIT = 50
FIGURES = ("err_signed_a1_mv", "err_signed_a2_mv")
SAMPLE = re.compile(r"^(" + "|".join(CORNERS) + r")_sample_([0-9]+)$")


def seed_errors(folders):
    """Signed A1 and A2 errors of every seed, by corner, and the netlist of the runs.

    A corner that the folders hold must have every seed, since a run that
    failed leaves no post.log.
    """
    errors = {corner: {} for corner in CORNERS}
    netlists = set()
    for folder in folders:
        if not os.path.isdir(folder):
            raise MeasureError(f"no cm folder {folder}")
        for name in sorted(os.listdir(folder)):
            match = SAMPLE.match(name)
            if not match:
                continue
            corner, seed = match.group(1), int(match.group(2))
            if seed in errors[corner]:
                raise MeasureError(f"{corner} seed {seed} appears in two folders")
            run = os.path.join(folder, name)
            figures = read_figures(os.path.join(run, "post.log"), FIGURES)
            errors[corner][seed] = (figures["err_signed_a1_mv"], figures["err_signed_a2_mv"])
            netlists.add(netlist_of(run))
    errors = {corner: seeds for corner, seeds in errors.items() if seeds}
    if not errors:
        raise MeasureError(f"no CORNER_sample_N run folders in {', '.join(folders)}")
    for corner, seeds in errors.items():
        if sorted(seeds) != list(range(1, SEEDS + 1)):
            raise MeasureError(f"{corner}: seeds {sorted(seeds)} found, 1 to {SEEDS} needed")
    if len(netlists) != 1:
        raise MeasureError(f"the runs simulated different netlists: {sorted(netlists)}")
    return errors, netlists.pop()


def main():
    folders = [argument for argument in sys.argv[1:] if not argument.endswith(".png")]
    outputs = [argument for argument in sys.argv[1:] if argument.endswith(".png")]
    if not folders or len(outputs) > 1:
        raise MeasureError("usage: plot_cm_seeds.py CM_FOLDER... [OUTPUT.png]")
    output = outputs[0] if outputs else os.path.join(os.path.dirname(os.path.abspath(__file__)), "cm_seeds.png")
    errors, netlist = seed_errors(folders)

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    spread = np.linspace(-0.12, 0.12, SEEDS)
    for position, (amp, colour, offset) in enumerate((("A1", "C0", -0.17), ("A2", "C3", 0.17))):
        for place, corner in enumerate(errors):
            values = [errors[corner][seed][position] for seed in range(1, SEEDS + 1)]
            axis.plot(place + offset + spread / 2, values, "o", color=colour, markersize=4,
                      label=amp if place == 0 else None)
    for limit in (-LIMIT, LIMIT):
        axis.axhline(limit, color="0.5", linewidth=0.8, linestyle="--")
    axis.axhline(0, color="0.8", linewidth=0.8)
    axis.set_xticks(range(len(errors)), list(errors))
    axis.set_xlim(-0.6, len(errors) - 0.4)
    axis.set_ylabel("output CM - VDD/2 (mV)")
    axis.grid(True, axis="y", color="0.92")
    axis.legend(fontsize=7, frameon=False, loc="lower right")
    axis.set_ylim(-1.2 * LIMIT, 1.2 * LIMIT)
    axis.set_title(f"Output CM error, {SEEDS} mismatch seeds a corner, cm runs ({netlist})", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, pil_kwargs={"optimize": True})
    plt.close(figure)


if __name__ == "__main__":
    main_guard(main)
