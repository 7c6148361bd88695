# =============================================================================
# plot_response.py : sampled response of a run against the network
# =============================================================================
"""Writes response.png from the wave.dat of one response run.

Usage: python3 doc/plots/plot_response.py RUN_FOLDER [OUTPUT.png]
"""

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from measure import transfer
from measure.noise_ktc import network_capacitors
from measure.response import COLUMNS, frequency_response, impulse_from_step, sampled_step
from measure.wave import read_wrdata

RATE = 8e6


def main():
    folder = sys.argv[1]
    output = sys.argv[2] if len(sys.argv) > 2 else os.path.join(os.path.dirname(__file__), "response.png")
    columns = read_wrdata(os.path.join(folder, "wave.dat"), COLUMNS)
    _, rate, inputs, outputs = sampled_step(columns)
    impulse = impulse_from_step(inputs, outputs)

    netlist = os.path.join(os.path.dirname(__file__), "..", "..", "circuits", "atalf_scnet.spice")
    with open(netlist) as handle:
        caps = network_capacitors(handle.read(), "typ")

    frequency = np.logspace(4, np.log10(RATE / 2), 400)
    measured = 20 * np.log10(np.abs(frequency_response(impulse, frequency, rate)))
    network = 20 * np.log10(np.abs(transfer.from_input(caps, frequency, RATE)))

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.semilogx(frequency / 1e3, network, color="0.6", linewidth=3, label="capacitor network, ideal op-amps")
    axis.semilogx(frequency / 1e3, measured, color="C0", linewidth=1.2, label="transistors, tt")
    axis.axhline(-3, color="0.8", linewidth=0.8)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("gain (dB)")
    axis.set_ylim(-40, 3)
    axis.grid(True, which="both", color="0.92")
    axis.legend(loc="lower left", frameon=False)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
