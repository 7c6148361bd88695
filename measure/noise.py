# =============================================================================
# noise.py : output noise estimate, kT/C plus op-amp .noise
# =============================================================================

import math
import os
import re
import subprocess

import numpy as np

from measure import transfer
from measure.netlist import PINS, subcircuit
from measure.noise_ktc import charge_variance, network_capacitors
from measure.wave import MeasureError, main_guard, report

RATE = 8e6
BAND = (1e3, 500e3)
NEXT_STAGE = 1.0e-12
WIRE = 40e-15
CMIM_AREA = 1.5e-3   # F/m2 at typical
SUM_TOLERANCE = 0.02

# The extracted atalf_amp renumbers its devices, so the roles are read from the
# schematic op-amp deck alone and given as shares of that deck's noise.
GROUPS = {
    "pair": ("xminp", "xminn"),
    "sinks": ("xmsinkp", "xmsinkn", "xmsinkswp", "xmsinkswn", "xmsinkref", "xmsinkrefsw", "xmsinksrc"),
    "cascodes": ("xmcasp", "xmcasn", "xmrepsrc", "xmrepcas", "xmrepsnk", "xmrepsw"),
    "loads": ("xmloadp", "xmloadn", "xmctrlp", "xmctrln", "xmloadswp", "xmloadswn"),
}
FLICKER = re.compile(r"(_flicker|_1overf| 1/f noise)$")

# op-amp under test and the node its cmc servo drives
AMPLIFIERS = {
    "extracted": (("Xamp xp xn outp outn vdd 0 vbp vbn vbc vdd 0 atalf_amp",), "xamp.cmc"),
    "schematic": (("Xop xp xn outp outn cmc vdd 0 vbp vbn vbc vdd 0 atalf_opamp",
                   "Xcm outp outn cmc vdd 0 vbp vdd 0 atalf_cmfb"), "cmc"),
}
AMP_PORTS = ["inp", "inn", "outp", "outn", "on", "onb", "vbp", "vbn", "vbc", "vdd", "vss"]


# -----------------------------------------------------------------------------
# Op-amp in its on-state loop
# -----------------------------------------------------------------------------
def cmim(name, plus, minus, farad):
    side = math.sqrt(farad / CMIM_AREA) * 1e6
    return f"X{name} {plus} {minus} cap_cmim w={side:.4g}u l={side:.4g}u"


def position_caps(caps, position):
    """Feedback, x-side and load capacitance per side in the op-amp's on phase."""
    if position == "a1":
        feedback = caps["c_f1"] + caps["c_d"]
        inputs = caps["c_in"] + caps["c_fb"] + caps["c_dc_x1"]
        load = caps["c_12"] + WIRE
    elif position == "a2":
        feedback = caps["c_f2"]
        inputs = caps["c_12"] + caps["c_dc_x2"]
        load = caps["c_fb"] + NEXT_STAGE + WIRE
    else:
        raise MeasureError(f"unknown op-amp position {position!r}")
    return feedback, inputs, load


def extracted_amp(text):
    """Fail unless the netlist holds atalf_amp flat, as extracted, with its cmc net."""
    ports, body = subcircuit(text, "atalf_amp")
    if ports != AMP_PORTS:
        raise MeasureError(f"atalf_amp has the ports {' '.join(ports)}")
    cells = sorted({model for _, _, model, _ in body if model not in PINS})
    if cells:
        raise MeasureError(f"atalf_amp is not the extracted netlist: it instantiates {', '.join(cells)}")
    if not any("cmc" in nodes for _, nodes, _, _ in body):
        raise MeasureError("the extracted atalf_amp has no net cmc")


def loop_lines(header, netlist, typical_caps, position, view="extracted", offset=False):
    """Supply, bias, op-amp and capacitors of the on-state loop, with its DC servos.

    The capacitors are drawn at their typical size, since the kit's cap corner
    scales them. With offset, the x servo subtracts v(offset), which a DC sweep
    of Voffset uses to move the differential output.
    """
    if view not in AMPLIFIERS:
        raise MeasureError(f"unknown op-amp view {view!r}")
    amplifier, cmc = AMPLIFIERS[view]
    feedback, inputs, load = position_caps(typical_caps, position)
    shift = (" - v(offset)", " + v(offset)") if offset else ("", "")
    lines = [
        f".include {header}",
        f".include {netlist}",
        "Vdd vdd 0 {vdd}",
        "Xbias vdd vbp vbn vbc vdd 0 atalf_bias",
        *amplifier,
        cmim("cfp", "xn", "outp", feedback),
        cmim("cfn", "xp", "outn", feedback),
        cmim("cip", "xn", "src", inputs),
        cmim("cin", "xp", "0", inputs),
        cmim("clp", "outp", "0", load),
        cmim("cln", "outn", "0", load),
        "Vsrc src 0 dc 0 ac 1",
    ]
    if offset:
        lines.append("Voffset offset 0 dc 0")
    lines += [
        # The x nodes and the CMFB integrator have no DC path in the on phase.
        # Ideal sources behind 1 GH inductors set the operating point (x at
        # ground in common mode, output CM at VDD/2) and are open circuits
        # above 1 kHz, where the noise is read. The x servo takes the
        # differential output only: a common-mode path there latches.
        f"Bshp shp 0 V = (v(outp) - v(outn){shift[0]}) / 2",
        f"Bshn shn 0 V = (v(outn) - v(outp){shift[1]}) / 2",
        "Lshp shp xn 1e9",
        "Lshn shn xp 1e9",
        "Bcmc cmcd 0 V = {vdd} / 2 * (1 - tanh(50 * ((v(outp) + v(outn)) / 2 - {vdd} / 2)))",
        f"Lcmc cmcd {cmc} 1e9",
        # rshunt lets the operating point converge at slow_cold
        ".option rshunt=1e12",
        ".nodeset v(vbp)={vdd - 0.5} v(vbn)=0.45 v(outp)={vdd / 2} v(outn)={vdd / 2}",
    ]
    return lines


def noise_deck(header, netlist, typical_caps, position, data, view="extracted"):
    loop = loop_lines(header, netlist, typical_caps, position, view)
    cmc = AMPLIFIERS[view][1]
    lines = [
        f"ATALF noise: {position} op-amp ({view}) in its on-state loop",
        *loop,
        ".control",
        "op",
        f"print v(outp) v(outn) v(xp) v(xn) v({cmc}) v(vbp) v(vbn)",
        "noise v(outp,outn) Vsrc dec 20 1k 1g 1",
        "setplot noise1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"wrdata {data} all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse_value(log, name):
    match = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if not match:
        raise MeasureError(f"ngspice printed no {name}")
    return float(match[-1])


def read_spectra(path):
    """Noise densities (V/rtHz) from wrdata: frequency, total and each component.

    Some component names hold spaces (rppd's "body 1/f noise"), so a header
    word that does not start a vector name belongs to the name before it.
    Components are keyed by column, since a few names repeat.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"no noise file {path}")
    with open(path) as handle:
        words = handle.readline().split()
        names = []
        for word in words:
            if word.startswith(("onoise_", "inoise_", "frequency")) or not names:
                names.append(word)
            else:
                names[-1] += " " + word
        try:
            data = np.array([[float(field) for field in line.split()] for line in handle if line.strip()])
        except ValueError:
            raise MeasureError(f"{path}: a value is not a number")
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: {data.shape} values for {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if names[0] != "frequency" or "onoise_spectrum" not in names:
        raise MeasureError(f"{path}: no frequency or onoise_spectrum column")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency does not rise")
    total = data[:, names.index("onoise_spectrum")]
    device = {name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"}
    totals = {name for name in device
              if any(other.startswith((name + "_", name + " ")) for other in device)}
    components = [(name, data[:, index]) for index, name in enumerate(names)
                  if name in device and name not in totals]
    return frequency, total, components


def split_spectra(frequency, total, components, tolerance=SUM_TOLERANCE, roles=GROUPS):
    """Output variance density (V^2/Hz): the white part, the 1/f part and each role's share."""
    squares = np.sum([value ** 2 for _, value in components], axis=0)
    if np.any(np.abs(squares / total ** 2 - 1) > tolerance):
        raise MeasureError("the noise components do not add up to the total")
    flicker = np.sum([value ** 2 for name, value in components if FLICKER.search(name)], axis=0)
    groups = {}
    for group, devices in roles.items():
        members = [value ** 2 for name, value in components
                   if re.search(r"\.xop\.(" + "|".join(devices) + r")\.", name)]
        if not members:
            raise MeasureError(f"no noise component of the op-amp's {group}")
        groups[group] = np.sum(members, axis=0)
    return total ** 2 - flicker, flicker, groups


def run_deck(folder, stem, text, timeout=900):
    """Run one deck by ngspice in folder and return its log; fail on any error."""
    deck = os.path.join(folder, f"{stem}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit())
    result = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=folder,
                            capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{stem}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE):
        raise MeasureError(f"ngspice failed on {deck}")
    return log


def opamp_noise(header, netlist, typical_caps, position, folder, view="extracted"):
    stem = f"noise_{position}_{view}"
    data = f"{stem}.dat"
    if os.path.exists(os.path.join(folder, data)):
        os.remove(os.path.join(folder, data))
    log = run_deck(folder, stem, noise_deck(header, netlist, typical_caps, position, data, view))
    outputs = [parse_value(log, f"v({node})") for node in ("outp", "outn")]
    supply = float(os.environ["SIGNOFF_VDD"])
    if any(abs(value - supply / 2) > 0.05 for value in outputs):
        raise MeasureError(f"{position} ({view}): operating point off, outputs at {outputs}")
    frequency, total, components = read_spectra(os.path.join(folder, data))
    roles = GROUPS if view == "schematic" else {}
    white, flicker, groups = split_spectra(frequency, total, components, roles=roles)
    return {
        "frequency": frequency,
        "white": np.trapezoid(white, frequency),
        "flicker": flicker,
        "total": np.trapezoid(total ** 2, frequency),
        "groups": {name: np.trapezoid(value, frequency) for name, value in groups.items()},
    }


def spiceinit():
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {os.path.join(kit, name)}" for name in
              ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Weighting by the filter response
# -----------------------------------------------------------------------------
def feedback_factors(caps):
    a = caps["c_f1"] + caps["c_d"]
    c_x1, c_x2 = transfer.x_side(caps)
    return a / (a + c_x1), caps["c_f2"] / (caps["c_f2"] + c_x2)


def in_band(frequency, density, band_frequency):
    """Interpolate a density onto the band, linear in log-log."""
    if band_frequency[0] < frequency[0] or band_frequency[-1] > frequency[-1]:
        raise MeasureError("the noise analysis does not cover the band")
    if np.any(density <= 0):
        raise MeasureError("a 1/f density is not positive")
    return np.exp(np.interp(np.log(band_frequency), np.log(frequency), np.log(density)))


def output_noise(caps, kelvin, opamp_white, opamp_flicker=None, rate=RATE, band=BAND):
    """Differential output noise in V^2 over the band, by source.

    A sampled white noise of variance s^2 has the density s^2 / (rate / 2).
    The kT/C charges of the two sides are independent, so the differential
    output gets twice one side's power. The op-amp's white figures are the
    differential output variances of its closed loop, and its 1/f parts are
    the output densities (frequency, V^2/Hz) of the same loop. The 1/f noise
    is not spread by the sampling, so it is weighted at its own frequency.
    Both are referred to the op-amp input through the feedback factor.
    """
    responses = transfer.impulse_responses(caps)
    beta = dict(zip(("a1", "a2"), feedback_factors(caps)))
    frequency = np.linspace(band[0], band[1], 2001)
    weight = {source: np.abs(transfer.gain(responses[source], frequency, rate)) ** 2
              for source in ("q1", "q2", "v1", "v2")}
    power = {
        "q1": 2 * charge_variance(caps["switched_x1"], kelvin) / (rate / 2) * np.trapezoid(weight["q1"], frequency),
        "q2": 2 * charge_variance(caps["switched_x2"], kelvin) / (rate / 2) * np.trapezoid(weight["q2"], frequency),
    }
    flicker = {"a1": 0.0, "a2": 0.0}
    for position, source in (("a1", "v1"), ("a2", "v2")):
        density = opamp_white[position] * beta[position] ** 2 / (rate / 2) * np.ones_like(frequency)
        power[source] = np.trapezoid(density * weight[source], frequency)
        if opamp_flicker is not None:
            flicker_frequency, flicker_density = opamp_flicker[position]
            density = in_band(flicker_frequency, flicker_density, frequency) * beta[position] ** 2
            flicker[position] = np.trapezoid(density * weight[source], frequency)
            power[source] += flicker[position]
    return {"ktc": power["q1"] + power["q2"], "opamp": power["v1"] + power["v2"],
            "a1": power["v1"], "a2": power["v2"], "flicker": flicker["a1"] + flicker["a2"],
            "a1_flicker": flicker["a1"], "a2_flicker": flicker["a2"]}


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------
def command_bench():
    """Run folder, header, netlist and netlist text of a command bench, its op-amp extracted."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP",
                 "SIGNOFF_CAP", "SIGNOFF_VDD", "PDK_ROOT"):
        if not os.environ.get(name):
            raise MeasureError(f"{name} is not set")
    netlist = os.environ["SIGNOFF_NETLIST"]
    with open(netlist) as handle:
        text = handle.read()
    extracted_amp(text)
    return os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], netlist, text


def main():
    folder, header, netlist, text = command_bench()
    caps = network_capacitors(text, os.environ["SIGNOFF_CAP"])
    typical_caps = network_capacitors(text, "typ")
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15

    # extracted op-amp for the figure, schematic for comparison and roles
    opamp = {}
    parts = {}
    for view in ("extracted", "schematic"):
        opamp[view] = {position: opamp_noise(header, netlist, typical_caps, position, folder, view)
                       for position in ("a1", "a2")}
        parts[view] = output_noise(
            caps, kelvin, {position: result["white"] for position, result in opamp[view].items()},
            {position: (result["frequency"], result["flicker"]) for position, result in opamp[view].items()})

    extracted, schematic = parts["extracted"], parts["schematic"]
    total = extracted["ktc"] + extracted["opamp"]
    figures = [
        ("out_uvrms",                     math.sqrt(total) * 1e6),
        ("out_schematic_uvrms",           math.sqrt(schematic["ktc"] + schematic["opamp"]) * 1e6),
        ("ktc_uvrms",                     math.sqrt(extracted["ktc"]) * 1e6),
        ("opamp_uvrms",                   math.sqrt(extracted["opamp"]) * 1e6),
        ("opamp_schematic_uvrms",         math.sqrt(schematic["opamp"]) * 1e6),
        ("opamp_flicker_uvrms",           math.sqrt(extracted["flicker"]) * 1e6),
        ("opamp_flicker_schematic_uvrms", math.sqrt(schematic["flicker"]) * 1e6),
    ]
    for position in ("a1", "a2"):
        figures += [
            (f"opamp_{position}_uvrms",                   math.sqrt(extracted[position]) * 1e6),
            (f"opamp_{position}_flicker_uvrms",           math.sqrt(extracted[f"{position}_flicker"]) * 1e6),
            (f"opamp_{position}_schematic_uvrms",         math.sqrt(schematic[position]) * 1e6),
            (f"opamp_{position}_sampled_uvrms",           math.sqrt(opamp["extracted"][position]["white"]) * 1e6),
            (f"opamp_{position}_sampled_schematic_uvrms", math.sqrt(opamp["schematic"][position]["white"]) * 1e6),
        ]
        result = opamp["schematic"][position]
        for group, variance in result["groups"].items():
            figures.append((f"{position}_schematic_{group}_share_pct", 100 * variance / result["total"]))
    report(figures)


if __name__ == "__main__":
    main_guard(main)
