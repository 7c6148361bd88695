# =============================================================================
# plot_linearity.py : model THD, SFDR and spectra against the transistors
# =============================================================================
"""Writes linearity.png and spectrum.png from the folder of make linearity.

The folder is made by `make linearity` (build/long): the model's records at
the three corners with parameters from the model_corner runs, and the tone
bench's runs `signoff sim signoff/atalf.toml tone --corner C --samples 0 -j 1
--out build/long/tone.C`.

Usage: python3 doc/plots/plot_linearity.py build/long [OUTPUT_FOLDER]
"""

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.lines import Line2D
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from measure import long_record, tone
from measure.wave import MeasureError, main_guard

COLOURS = {"tt": "C0", "slow_cold": "C1", "fast_hot": "C3"}


def read_rows(path):
    rows = long_record.read_csv(path)
    for corner in corners_of(rows):
        for noise in ("on", "off"):
            if not any(row["corner"] == corner and row["noise"] == noise for row in rows):
                raise MeasureError(f"{path}: no {corner} rows with noise {noise}")
    return rows


def corners_of(rows):
    return [corner for corner in long_record.CORNERS if any(row["corner"] == corner for row in rows)]


def read_record(path):
    if not os.path.isfile(path):
        raise MeasureError(f"no record {path}")
    record = np.loadtxt(path)
    if record.ndim != 1 or record.size != long_record.RECORD:
        raise MeasureError(f"{path}: {record.size} samples, {long_record.RECORD} needed")
    return record


def dbc(record, cycles):
    spectrum = long_record.amplitudes(record)
    return 20 * np.log10(np.maximum(spectrum, 1e-30) / spectrum[cycles])


# -----------------------------------------------------------------------------
# THD and SFDR against amplitude
# -----------------------------------------------------------------------------
def linearity_plot(folder, rows, output):
    figure, (left, right) = plt.subplots(1, 2, figsize=(7, 3.2), dpi=100)
    netlists, tolerances = set(), []
    for corner in corners_of(rows):
        colour = COLOURS[corner]
        for noise, style in (("off", "-"), ("on", "--")):
            chosen = [row for row in rows if row["corner"] == corner and row["noise"] == noise]
            amplitude = [float(row["vout_pp_v"]) for row in chosen]
            left.plot(amplitude, [float(row["thd_db"]) for row in chosen], style, color=colour, linewidth=1)
            right.plot(amplitude, [float(row["sfdr_db"]) for row in chosen], style, color=colour, linewidth=1)
        tone_folder = os.path.join(folder, f"tone.{corner}", "spec", "tone", corner)
        figures = long_record.read_figures(os.path.join(tone_folder, "post.log"), long_record.TONE_FIGURES)
        left.plot(figures["vout_pp_v"], figures["thd_db"], "s", color=colour, markersize=5,
                  markerfacecolor="none")
        netlists.add(long_record.netlist_of(tone_folder))
        tolerance = long_record.tolerance_text(long_record.run_reltol(tone_folder))
        if tolerance not in tolerances:
            tolerances.append(tolerance)

    # legend
    handles = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in corners_of(rows)]
    handles += [Line2D([], [], color="0.3", linestyle="-", label="model, noise off"),
                Line2D([], [], color="0.3", linestyle="--", label="model, noise on"),
                Line2D([], [], color="0.3", marker="s", linestyle="none", markerfacecolor="none",
                       label=f"transistors, 80 samples, reltol {', '.join(tolerances)}")]
    figure.legend(handles=handles, loc="lower center", ncol=6, fontsize=6.5, frameon=False)

    left.set_title("THD, harmonics 2 to 5", fontsize=8)
    right.set_title("SFDR", fontsize=8)
    for axis in (left, right):
        axis.set_xlabel("output (Vpp differential)", fontsize=8)
        axis.set_ylabel("dB", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, color="0.92")
    origin = long_record.parameter_origin(folder, {row["corner"]: row["parameters"] for row in rows})
    figure.suptitle(f"Model: 4096-sample records at 99.6 kHz, {origin}. Transistors: tone runs "
                    f"({', '.join(sorted(netlists))})", fontsize=7)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(output, pil_kwargs={"optimize": True})
    plt.close(figure)


# -----------------------------------------------------------------------------
# Spectra at 0.5 Vpp, tt
# -----------------------------------------------------------------------------
def spectrum_plot(folder, rows, output):
    noisy = read_record(os.path.join(folder, "records", f"tt_{long_record.PLOTTED:.2f}_on.txt"))
    quiet = read_record(os.path.join(folder, "records", f"tt_{long_record.PLOTTED:.2f}_off.txt"))
    tone_folder = os.path.join(folder, "tone.tt", "spec", "tone", "tt")
    samples, figures = long_record.transistor_tone(tone_folder)
    netlist = long_record.netlist_of(tone_folder)
    reltol = long_record.tolerance_text(long_record.run_reltol(tone_folder))

    rate = long_record.RATE
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.5, 3.0), dpi=100, sharey=True)
    frequency = np.arange(long_record.RECORD // 2 + 1) * rate / long_record.RECORD / 1e3
    left.plot(frequency, dbc(quiet, long_record.CYCLES), color="0.7", linewidth=0.6, label="noise off")
    left.plot(frequency, dbc(noisy, long_record.CYCLES), color="C0", linewidth=0.6, label="noise on")
    origin = long_record.parameter_origin(folder, {row["corner"]: row["parameters"] for row in rows})
    left.set_title(f"model, tt, 4096 samples, {2 * long_record.tone_bins(noisy, long_record.CYCLES)[0]:.2f} Vpp",
                   fontsize=8)
    figure.suptitle(f"Model: {origin}. Transistors: tone run at tt, reltol {reltol}", fontsize=7)
    left.legend(fontsize=7, frameon=False, loc="upper right")

    frequency = np.arange(tone.SAMPLES // 2 + 1) * rate / tone.SAMPLES / 1e3
    right.stem(frequency, dbc(samples, tone.CYCLES), linefmt="C3-", markerfmt="C3o", basefmt=" ",
               bottom=-200)
    right.set_title(f"transistors ({netlist}), tt, 80 samples, {figures['vout_pp_v']:.2f} Vpp",
                    fontsize=8)
    for axis in (left, right):
        axis.set_xlabel("frequency (kHz)")
        axis.set_xlim(0, rate / 2 / 1e3)
        axis.set_ylim(-180, 5)
        axis.grid(True, color="0.92")
    left.set_ylabel("dBc")
    figure.tight_layout(rect=(0, 0, 1, 0.95))
    figure.savefig(output, pil_kwargs={"optimize": True})
    plt.close(figure)


def main():
    if len(sys.argv) not in (2, 3):
        raise MeasureError("usage: plot_linearity.py LONG_FOLDER [OUTPUT_FOLDER]")
    folder = sys.argv[1]
    target = sys.argv[2] if len(sys.argv) == 3 else os.path.dirname(os.path.abspath(__file__))
    rows = read_rows(os.path.join(folder, "linearity.csv"))
    linearity_plot(folder, rows, os.path.join(target, "linearity.png"))
    spectrum_plot(folder, rows, os.path.join(target, "spectrum.png"))


if __name__ == "__main__":
    main_guard(main)
