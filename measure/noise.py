# =============================================================================
# noise.py : output noise estimate, kT/C plus op-amp .noise
# =============================================================================

import math
import os
import re
import subprocess
import sys

import numpy as np

from measure import transfer
from measure.noise_ktc import charge_variance, network_capacitors
from measure.wave import MeasureError, main_guard, report

RATE = 8e6
BAND = (1e3, 500e3)
NEXT_STAGE = 1.0e-12
WIRE = 40e-15
CMIM_AREA = 1.5e-3   # F/m2 at typical; the corner scales every cap_cmim itself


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
    else:
        feedback = caps["c_f2"]
        inputs = caps["c_12"] + caps["c_dc_x2"]
        load = caps["c_fb"] + NEXT_STAGE + WIRE
    return feedback, inputs, load


def noise_deck(header, netlist, caps, position):
    feedback, inputs, load = position_caps(caps, position)
    lines = [
        f"ATALF noise: {position} op-amp in its on-state loop",
        f".include {header}",
        f".include {netlist}",
        "Vdd vdd 0 {vdd}",
        "Xbias vdd vbp vbn vbc vdd 0 atalf_bias",
        "Xop xp xn outp outn cmc vdd 0 vbp vbn vbc vdd 0 atalf_opamp",
        "Xcm outp outn cmc vdd 0 vbp vdd 0 atalf_cmfb",
        cmim("cfp", "xn", "outp", feedback),
        cmim("cfn", "xp", "outn", feedback),
        cmim("cip", "xn", "src", inputs),
        cmim("cin", "xp", "0", inputs),
        cmim("clp", "outp", "0", load),
        cmim("cln", "outn", "0", load),
        "Vsrc src 0 dc 0 ac 1",
        # The x nodes and the CMFB integrator have no DC path in the on phase.
        # Ideal sources behind 1 GH inductors set the operating point (x at
        # the output less VDD/2, output CM at VDD/2) and are open circuits
        # above 1 kHz, where the noise is read.
        "Bshp shp 0 V = v(outp) - {vdd} / 2",
        "Bshn shn 0 V = v(outn) - {vdd} / 2",
        "Lshp shp xn 1e9",
        "Lshn shn xp 1e9",
        "Bcmc cmcd 0 V = {vdd} / 2 * (1 - tanh(50 * ((v(outp) + v(outn)) / 2 - {vdd} / 2)))",
        "Lcmc cmcd cmc 1e9",
        # the operating point has no start-up kick, so start the bias conducting
        ".nodeset v(vbp)={vdd - 0.5} v(vbn)=0.45",
        ".control",
        "op",
        "print v(outp) v(outn) v(xp) v(xn) v(cmc) v(vbp) v(vbn) v(vbc)",
        "noise v(outp,outn) Vsrc dec 20 1k 1g",
        "setplot noise2",
        "print onoise_total",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse_value(log, name):
    match = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if not match:
        raise MeasureError(f"ngspice printed no {name}")
    return float(match[-1])


def opamp_noise(header, netlist, caps, position, folder):
    deck = os.path.join(folder, f"noise_{position}.sp")
    with open(deck, "w") as handle:
        handle.write(noise_deck(header, netlist, caps, position))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit())
    result = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"noise_{position}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE):
        raise MeasureError(f"ngspice failed on {deck}")
    outputs = [parse_value(log, f"v({node})") for node in ("outp", "outn")]
    supply = float(os.environ["SIGNOFF_VDD"])
    if any(abs(value - supply / 2) > 0.05 for value in outputs):
        raise MeasureError(f"{position}: operating point off, outputs at {outputs}")
    return parse_value(log, "onoise_total") ** 2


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


def output_noise(caps, kelvin, opamp_variance, rate=RATE, band=BAND):
    """Differential output noise in V^2 over the band, by source.

    A sampled white noise of variance s^2 has the density s^2 / (rate / 2).
    The kT/C charges of the two sides are independent, so the differential
    output gets twice one side's power. The op-amp figures are differential
    output variances of the closed loop, referred to the op-amp input through
    its feedback factor.
    """
    responses = transfer.impulse_responses(caps)
    beta1, beta2 = feedback_factors(caps)
    variance = {
        "q1": 2 * charge_variance(caps["switched_x1"], kelvin),
        "q2": 2 * charge_variance(caps["switched_x2"], kelvin),
        "v1": opamp_variance["a1"] * beta1 ** 2,
        "v2": opamp_variance["a2"] * beta2 ** 2,
    }
    frequency = np.linspace(band[0], band[1], 2001)
    power = {}
    for source, value in variance.items():
        weight = np.abs(transfer.gain(responses[source], frequency, rate)) ** 2
        power[source] = value / (rate / 2) * np.trapezoid(weight, frequency)
    return {"ktc": power["q1"] + power["q2"], "opamp": power["v1"] + power["v2"]}


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------
def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP",
                 "SIGNOFF_CAP", "SIGNOFF_VDD", "PDK_ROOT"):
        if not os.environ.get(name):
            raise MeasureError(f"{name} is not set")
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        caps = network_capacitors(handle.read(), os.environ["SIGNOFF_CAP"])
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    variance = {position: opamp_noise(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                      caps, position, folder) for position in ("a1", "a2")}
    parts = output_noise(caps, kelvin, variance)
    total = parts["ktc"] + parts["opamp"]
    report([
        ("out_uvrms", math.sqrt(total) * 1e6),
        ("ktc_uvrms", math.sqrt(parts["ktc"]) * 1e6),
        ("opamp_uvrms", math.sqrt(parts["opamp"]) * 1e6),
        ("opamp_a1_sampled_uvrms", math.sqrt(variance["a1"]) * 1e6),
        ("opamp_a2_sampled_uvrms", math.sqrt(variance["a2"]) * 1e6),
    ])


if __name__ == "__main__":
    main_guard(main)
