# =============================================================================
# plot_noise_spectrum.py : model output noise density at three corners
# =============================================================================
"""Writes noise_spectrum.png from the folder of make noise-spectrum.

The folder is made by `make noise-spectrum` (build/long): 16 zero-input model
records a corner with parameters from the model_corner runs, and the noise
bench's runs `signoff sim signoff/atalf.toml noise --corner C --samples 0 -j 1
--out build/long/noise.C`, at 85 C, and with `--at temp=T` at the temperature
of the parameters (build/long/noise_at.C).

Usage: python3 doc/plots/plot_noise_spectrum.py build/long [OUTPUT.png]
"""

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from measure import long_record
from measure.wave import MeasureError, main_guard

COLOURS = {"tt": "C0", "slow_cold": "C1", "fast_hot": "C3"}


def label(corner, result):
    """Model figure and the bench's, at the parameters' temperature where it ran there."""
    key = "matched" if result["matched_out_uvrms"] else "row"
    return (f"{corner}: model {float(result['model_uvrms']):.0f} uV rms, bench at "
            f"{float(result[key + '_temp']):g} C {float(result[key + '_out_uvrms']):.0f} "
            f"({float(result[key + '_white_uvrms']):.0f} without 1/f)")


def main():
    if len(sys.argv) not in (2, 3):
        raise MeasureError("usage: plot_noise_spectrum.py LONG_FOLDER [OUTPUT.png]")
    folder = sys.argv[1]
    output = sys.argv[2] if len(sys.argv) == 3 else os.path.join(
        os.path.dirname(os.path.abspath(__file__)), "noise_spectrum.png")
    spectra = long_record.read_csv(os.path.join(folder, "noise_spectrum.csv"))
    figures = {row["corner"]: row for row in long_record.read_csv(os.path.join(folder, "noise.csv"))}

    frequency = np.array([float(row["frequency_hz"]) for row in spectra])
    figure, axis = plt.subplots(figsize=(5.6, 3.2), dpi=100)
    for corner in figures:
        column = f"{corner}_v2_per_hz"
        if column not in spectra[0]:
            raise MeasureError(f"no {corner} spectrum in {folder}")
        density = np.array([float(row[column]) for row in spectra])
        result = figures[corner]
        axis.loglog(frequency[1:-1] / 1e3, density[1:-1], color=COLOURS[corner], linewidth=0.6, antialiased=False,
                    label=label(corner, result))
    axis.axvspan(long_record.BAND[0] / 1e3, long_record.BAND[1] / 1e3, color="0.95", zorder=0)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("output noise (V$^2$/Hz, differential)")
    axis.set_xlim(frequency[1] / 1e3, long_record.TOP / 1e3)
    axis.grid(True, which="both", color="0.92")
    axis.legend(fontsize=6.5, frameon=False, loc="lower left")
    origin = long_record.parameter_origin(folder, {corner: row["parameters"] for corner, row in figures.items()})
    axis.set_title(f"Model, 16 seeds a corner, {origin}\nbench: noise estimate; 1 to 500 kHz shaded",
                   fontsize=7)
    figure.tight_layout()
    figure.savefig(output, pil_kwargs={"optimize": True})
    plt.close(figure)


if __name__ == "__main__":
    main_guard(main)
