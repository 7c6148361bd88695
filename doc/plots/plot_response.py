# =============================================================================
# plot_response.py : sampled response of a run against the network
# =============================================================================
"""Writes response.png from the wave.dat of one response run, or
response_corners.png from several, each labelled by its folder's corner.

A corner's run folder is made by `signoff sim signoff/atalf.toml response
--corner C --samples 0 -j 1 --out build/long/response.C` (folder
build/long/response.C/spec/response/C), and signoff run leaves all three in
build/signoff/atalf/spec/response.

Usage: python3 doc/plots/plot_response.py RUN_FOLDER... [OUTPUT.png]
"""

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from measure import transfer
from measure.long_record import netlist_of
from measure.noise_ktc import network_capacitors
from measure.response import COLUMNS, frequency_response, impulse_from_step, sampled_step
from measure.wave import MeasureError, main_guard, read_wrdata

RATE = 8e6
COLOURS = {"tt": "C0", "slow_cold": "C1", "fast_hot": "C3"}


def measured(folder, frequency):
    columns = read_wrdata(os.path.join(folder, "wave.dat"), COLUMNS)
    _, rate, inputs, outputs = sampled_step(columns)
    impulse = impulse_from_step(inputs, outputs)
    return 20 * np.log10(np.abs(frequency_response(impulse, frequency, rate)))


def main():
    folders = [argument for argument in sys.argv[1:] if not argument.endswith(".png")]
    outputs = [argument for argument in sys.argv[1:] if argument.endswith(".png")]
    if not folders or len(outputs) > 1:
        raise MeasureError("usage: plot_response.py RUN_FOLDER... [OUTPUT.png]")
    name = "response.png" if len(folders) == 1 else "response_corners.png"
    output = outputs[0] if outputs else os.path.join(os.path.dirname(os.path.abspath(__file__)), name)

    netlist = os.path.join(os.path.dirname(__file__), "..", "..", "circuits", "atalf_scnet.spice")
    with open(netlist) as handle:
        caps = network_capacitors(handle.read(), "typ")

    frequency = np.logspace(4, np.log10(RATE / 2), 400)
    network = 20 * np.log10(np.abs(transfer.from_input(caps, frequency, RATE)))

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.semilogx(frequency / 1e3, network, color="0.6", linewidth=3, label="capacitor network, ideal op-amps")
    for folder in folders:
        corner = os.path.basename(os.path.normpath(folder))
        axis.semilogx(frequency / 1e3, measured(folder, frequency), color=COLOURS.get(corner, "C2"),
                      linewidth=1.2, label=f"transistors ({netlist_of(folder)}), {corner}")
    axis.axhline(-3, color="0.8", linewidth=0.8)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("gain (dB)")
    axis.set_ylim(-40, 3)
    axis.grid(True, which="both", color="0.92")
    axis.legend(loc="lower left", frameon=False)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main_guard(main)
