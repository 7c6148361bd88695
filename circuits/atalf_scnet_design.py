#!/usr/bin/env python3
# =============================================================================
# atalf_scnet_design.py : capacitor sizes of the ATALF network
# =============================================================================

import os
import sys

import numpy as np

# -----------------------------------------------------------------------------
# Targets and kit
# -----------------------------------------------------------------------------
RATE        = 8e6        # Hz
CORNER      = 500e3      # Hz, -3 dB of the sampled response
AREA_CAP    = 1.5e-15    # F/um2, cmim_core CJ
EDGE_CAP    = 40e-18     # F/um, cmim_core CJSW, not scaled by the cap corner
GRID        = 0.005      # um

# The unit is 0.25 pF, so the smallest switched capacitor (a 0.5 pF C_DC) is
# two units and its kT/C stays within the noise budget. Area mismatch of one
# unit is 1 %um / 12.9 um = 0.08 %, far below what moves the corner.
UNIT_SIDE   = 12.9       # um
SIGNAL      = 4          # units in C_IN, C_FB and C_12
DAMPING     = 6          # units in C_d, even because its C_DC is half of it

NETLIST = os.path.join(os.path.dirname(os.path.abspath(__file__)), "atalf_scnet.spice")
BEGIN   = "* ---- capacitors: typed by atalf_scnet_design.py from here ----"
END     = "* ---- capacitors: typed by atalf_scnet_design.py up to here ----"


def cmim(width, length, area_cap=AREA_CAP):
    return area_cap * width * length + 2 * EDGE_CAP * (width + length)


def square_side(value):
    a, b = AREA_CAP, 4 * EDGE_CAP
    side = (-b + np.sqrt(b * b + 4 * a * value)) / (2 * a)
    return round(side / GRID) * GRID


# -----------------------------------------------------------------------------
# Transfer function
# -----------------------------------------------------------------------------
def response(caps, frequency):
    """V2/Vin and V1/Vin at the given frequencies, sampled at RATE."""
    a = caps["f1"] + caps["d"]
    b = caps["f1"]
    z1 = np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) / RATE)
    denominator = (a - b * z1) * caps["f2"] * (1 - z1) + caps["fb"] * caps["c12"] * z1
    v2 = caps["in"] * caps["c12"] * z1 / denominator
    v1 = v2 * (1 - z1) * caps["f2"] / caps["c12"]
    return v2, v1


def corner_of(caps):
    dc = abs(response(caps, [0.0])[0][0])
    grid = np.linspace(1e3, RATE / 2, 8000)
    gain = np.abs(response(caps, grid)[0]) / dc
    first = np.nonzero(gain < 1 / np.sqrt(2))[0][0]
    low, high = grid[first - 1], grid[first]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if abs(response(caps, [middle])[0][0]) / dc < 1 / np.sqrt(2):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def figures(caps):
    grid = np.linspace(1e3, RATE / 2, 8000)
    v2, v1 = response(caps, grid)
    at = np.abs(response(caps, [50e3, 2e6])[0])
    return {
        "f3db_khz":      corner_of(caps) / 1e3,
        "gain_50k_db":   20 * np.log10(at[0]),
        "atten_2m_db":   20 * np.log10(at[0] / at[1]),
        "peak_db":       20 * np.log10(np.max(np.abs(v2))),
        "peak_o1":       np.max(np.abs(v1)),
    }


# -----------------------------------------------------------------------------
# Pole placement
# -----------------------------------------------------------------------------
def ideal_caps(analog_corner, unit):
    """Matched-z Butterworth poles at analog_corner, C_F1 and C_F2 exact."""
    half_angle = 2 * np.pi * analog_corner / RATE / np.sqrt(2)
    r = np.exp(-half_angle)
    r2, two_r_cos = r * r, 2 * r * np.cos(half_angle)
    signal = SIGNAL * unit
    damping = DAMPING * unit
    f1 = r2 * damping / (1 - r2)
    g = 1 + r2 - two_r_cos
    f2 = signal * signal / ((f1 + damping) * g)
    return {"in": signal, "fb": signal, "c12": signal, "d": damping, "f1": f1, "f2": f2}


def solve(unit):
    """Analog corner whose matched-z poles put the sampled -3 dB at CORNER."""
    low, high = 0.8 * CORNER, 1.2 * CORNER
    for _ in range(60):
        middle = 0.5 * (low + high)
        if corner_of(ideal_caps(middle, unit)) < CORNER:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def split(value, unit):
    """Whole units plus one square trim, or None for the trim."""
    count = int(np.floor(value / unit))
    rest = value - count * unit
    if rest < cmim(1.14, 1.14):
        return count, None
    return count, square_side(rest)


# -----------------------------------------------------------------------------
# Netlist section
# -----------------------------------------------------------------------------
BRANCHES = [
    ("CIN",   "in"),
    ("CDCIN", "dcin"),
    ("CFB",   "fb"),
    ("CDCFB", "dcfb"),
    ("CD",    "d"),
    ("CDCD",  "dcd"),
    ("CF1",   "f1"),
    ("C12",   "c12"),
    ("CDC12", "dc12"),
    ("CF2",   "f2"),
]

PLATES = {
    # top plate (PLUS) and bottom plate (MINUS) of the p side
    "in":   ("rin_p",  "vinp"),
    "dcin": ("rin_p",  "dcin_p"),
    "fb":   ("rfb_p",  "o2p"),
    "dcfb": ("rfb_p",  "dcfb_p"),
    "d":    ("rd_p",   "o1p"),
    "dcd":  ("rd_p",   "dcd_p"),
    "f1":   ("x1n",    "o1p"),
    "c12":  ("r12_p",  "o1p"),
    "dc12": ("r12_p",  "dc12_p"),
    "f2":   ("x2n",    "o2p"),
}


def other_side(net):
    if net.endswith("_p"):
        return net[:-2] + "_n"
    if net.endswith("_n"):
        return net[:-2] + "_p"
    return net[:-1] + {"p": "n", "n": "p"}[net[-1]]


def section(counts, trims):
    side = f"w={UNIT_SIDE:g}u l={UNIT_SIDE:g}u"
    lines = [BEGIN]
    for name, key in BRANCHES:
        for letter in "PN":
            top, bottom = PLATES[key]
            if letter == "N":
                top, bottom = other_side(top), other_side(bottom)
            for index in range(1, counts[key] + 1):
                lines.append(f"{f'X{name}{letter}{index}':<11s}{top:<8s}{bottom:<8s}cap_cmim {side}")
            if trims.get(key) is not None:
                trim = f"w={trims[key]:g}u l={trims[key]:g}u"
                lines.append(f"{f'X{name}{letter}T':<11s}{top:<8s}{bottom:<8s}cap_cmim {trim}")
    lines.append(END)
    return lines


def replaced(lines):
    with open(NETLIST) as handle:
        text = handle.read().splitlines()
    if BEGIN not in text or END not in text:
        sys.exit(f"{NETLIST}: marker lines not found")
    first, last = text.index(BEGIN), text.index(END)
    return text[:first] + lines + text[last + 1:], text


def write(lines):
    text, _ = replaced(lines)
    with open(NETLIST, "w") as handle:
        handle.write("\n".join(text) + "\n")


def check(lines):
    text, committed = replaced(lines)
    if text != committed:
        sys.exit(f"{NETLIST}: the capacitor section differs from what this script types")


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def realized(counts, trims, area_cap=AREA_CAP):
    unit = cmim(UNIT_SIDE, UNIT_SIDE, area_cap)
    caps = {}
    for key in ("in", "fb", "c12", "d", "f1", "f2"):
        value = counts[key] * unit
        if trims.get(key) is not None:
            value += cmim(trims[key], trims[key], area_cap)
        caps[key] = value
    return caps


def design():
    unit = cmim(UNIT_SIDE, UNIT_SIDE)
    analog = solve(unit)
    exact = ideal_caps(analog, unit)
    counts = {"in": SIGNAL, "fb": SIGNAL, "c12": SIGNAL, "d": DAMPING,
              "dcin": SIGNAL // 2, "dcfb": SIGNAL // 2, "dc12": SIGNAL // 2,
              "dcd": DAMPING // 2}
    trims = {}
    for key in ("f1", "f2"):
        counts[key], trims[key] = split(exact[key], unit)
    return analog, exact, counts, trims


def main():
    analog, exact, counts, trims = design()
    unit = cmim(UNIT_SIDE, UNIT_SIDE)
    caps = realized(counts, trims)

    print(f"{'unit_ff':<18s}= {unit * 1e15:.3f}")
    print(f"{'analog_corner_khz':<18s}= {analog / 1e3:.3f}")
    for key in ("in", "fb", "c12", "d", "f1", "f2"):
        trim = "" if trims.get(key) is None else f" + {trims[key]:g} um square"
        print(f"c_{key:<4s} exact {exact[key] * 1e12:.4f} pF, "
              f"built {caps[key] * 1e12:.4f} pF ({counts[key]} units{trim})")

    for label, scale in (("typ", 1.0), ("wcs", 1.1), ("bcs", 0.9)):
        result = figures(realized(counts, trims, scale * AREA_CAP))
        print(f"* cap_{label}")
        for name, value in result.items():
            print(f"{name:<18s}= {value:.4f}")

    if "--write" in sys.argv[1:]:
        write(section(counts, trims))
        print(f"wrote {NETLIST}")
    if "--check" in sys.argv[1:]:
        check(section(counts, trims))
        print(f"{NETLIST} holds the typed capacitor section")


if __name__ == "__main__":
    main()
