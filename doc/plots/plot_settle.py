# =============================================================================
# plot_settle.py : settling of A1 and A2 in their stretched phases
# =============================================================================
"""Writes settle.png from the settle.dat of one settle run.

The run folder is made by `signoff sim signoff/atalf.toml settle --corner tt
--samples 0 -j 1 --out build/long/settle.tt` (folder
build/long/settle.tt/spec/settle/tt), and signoff run leaves one a corner in
build/signoff/atalf/spec/settle.

Usage: python3 doc/plots/plot_settle.py RUN_FOLDER [OUTPUT.png]
"""

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from measure.long_record import netlist_of
from measure.wave import MeasureError, crossings, main_guard

# wrdata of the deck without wr_singlescale: a time column before every vector
VECTORS = ("v(phi1)", "v(phi2)", "v(xdut.o1p)", "v(xdut.o1n)", "v(xdut.o2p)", "v(xdut.o2n)")
STRETCHED = 200e-9
WINDOW = 247e-9
ACCURACY = 1e-3


def read_settle(path):
    if not os.path.isfile(path):
        raise MeasureError(f"no settling waveform {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}")
    if data.shape[1] != 2 * len(VECTORS) or data.shape[0] < 100:
        raise MeasureError(f"{path}: {data.shape[1]} columns and {data.shape[0]} rows, "
                           f"{2 * len(VECTORS)} columns needed")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    time = data[:, 0]
    if np.any(data[:, 0::2] != time[:, None]) or np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: the time columns disagree or run backwards")
    keep = np.concatenate((np.diff(time) > 0, [True]))
    return {"time": time[keep], **{name: data[keep, 2 * index + 1] for index, name in enumerate(VECTORS)}}


def stretched_edge(time, clock):
    """Rising edge of the one phase held high for more than 200 ns."""
    level = 0.5 * np.max(clock)
    rising = crossings(time, clock, level, falling=False)
    falling = crossings(time, clock, level, falling=True)
    long_phases = [edge for edge in rising
                   if not np.any((falling > edge) & (falling < edge + STRETCHED))]
    if len(long_phases) != 1:
        raise MeasureError(f"{len(long_phases)} stretched phases in the waveform")
    return long_phases[0]


def main():
    arguments = sys.argv[1:]
    if len(arguments) not in (1, 2):
        raise MeasureError("usage: plot_settle.py RUN_FOLDER [OUTPUT.png]")
    folder = arguments[0]
    output = arguments[1] if len(arguments) == 2 else os.path.join(
        os.path.dirname(os.path.abspath(__file__)), "settle.png")
    columns = read_settle(os.path.join(folder, "settle.dat"))
    netlist = netlist_of(folder)
    corner = os.path.basename(os.path.normpath(folder))
    time = columns["time"]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.4), dpi=100, sharex=True)
    for amp, clock, colour in (("1", "v(phi1)", "C0"), ("2", "v(phi2)", "C3")):
        edge = stretched_edge(time, columns[clock])
        if edge + WINDOW > time[-1]:
            raise MeasureError(f"the waveform ends inside A{amp}'s stretched phase")
        window = (time >= edge) & (time <= edge + WINDOW)
        output_diff = columns[f"v(xdut.o{amp}p)"] - columns[f"v(xdut.o{amp}n)"]
        final = np.interp(edge + WINDOW, time, output_diff)
        error = np.abs(output_diff[window] - final) / abs(final)
        elapsed = (time[window] - edge) * 1e9
        upper.plot(elapsed, output_diff[window], color=colour, label=f"A{amp}")
        lower.semilogy(elapsed, np.maximum(error, 1e-6), color=colour, linewidth=0.9, label=f"A{amp}")
    lower.axhline(ACCURACY, color="0.4", linewidth=0.8, linestyle="--")
    lower.text(WINDOW * 1e9, ACCURACY * 1.3, "0.1%", fontsize=7, ha="right")
    upper.set_ylabel("differential output (V)")
    lower.set_ylabel("error / final value")
    lower.set_ylim(1e-5, 2)
    lower.set_xlabel("time after phi crosses VDD/2 (ns)")
    for axis in (upper, lower):
        axis.grid(True, which="both", color="0.92")
        axis.legend(fontsize=7, frameon=False, loc="upper right")
    upper.set_title(f"Op-amps turned on into a step, settle run at {corner} ({netlist})", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, pil_kwargs={"optimize": True})
    plt.close(figure)


if __name__ == "__main__":
    main_guard(main)
