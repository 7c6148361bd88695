# =============================================================================
# model.py : filter model parameters from block simulations, two benches
# =============================================================================

import math
import os
import re
import sys

import numpy as np

from measure import model_run, response, transfer
from measure.noise import command_bench, feedback_factors, loop_lines, opamp_noise, run_deck
from measure.noise_ktc import charge_variance, network_capacitors
from measure.wave import MeasureError, crossings, main_guard, read_table, read_wrdata, report, sample

RATE        = 8e6
SWING       = 0.8      # V, differential output range of the gain fit
SWEEP_END   = 0.85     # V, offset range of the DC sweep
SWEEP_STEP  = 0.01     # V
SEED        = 1
CYCLES      = 18       # ordinary cycles before the stretched phases, as in settle
STRETCH     = 100e-9   # s, high time of each stretched phase
CM_LIMIT    = 0.05     # V, output CM error allowed before the stretched phases
SETTLE_STEP = 0.2      # V, input step of the settling run (about 90 mV on each output)
RECORD      = 32       # output samples of the transistor step response
LEAD        = 1e-9     # s, sampling instant before the falling edge

SETTLE_COLUMNS = ["time", "v(vdd)", "v(phi1)", "v(phi2)",
                  "v(xdut.o1p)", "v(xdut.o1n)", "v(xdut.o2p)", "v(xdut.o2n)"]

FILTER  = "circuits/atalf_filter.spice"
FIXTURE = "benches/filter_fixture.inc"
DECK    = "benches/response.sp"


# -----------------------------------------------------------------------------
# Capacitors
# -----------------------------------------------------------------------------
def capacitors(text, corner_cap):
    caps = network_capacitors(text, corner_cap)
    values = {name: caps[name] for name in ("c_in", "c_fb", "c_12", "c_d", "c_f1", "c_f2")}
    values["c_x1"], values["c_x2"] = transfer.x_side(caps)
    return caps, values


# -----------------------------------------------------------------------------
# Gain against output level
# -----------------------------------------------------------------------------
def gain_deck(header, netlist, typical_caps, position):
    # The sweeps start from the operating point at zero offset, where it converges.
    lines = [
        f"ATALF model: {position} op-amp gain against output level",
        *loop_lines(header, netlist, typical_caps, position, offset=True),
        ".control",
        "option vntol=1e-10",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"dc Voffset 0 {SWEEP_END} {SWEEP_STEP}",
        f"wrdata gain_{position}_up.dat v(outp) v(outn) v(xp) v(xn)",
        f"dc Voffset 0 {-SWEEP_END} {-SWEEP_STEP}",
        f"wrdata gain_{position}_down.dat v(outp) v(outn) v(xp) v(xn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_sweep(path):
    """Differential output and input of one DC sweep file."""
    header, rows = read_table(path, "sweep")
    if header[1:] != ["v(outp)", "v(outn)", "v(xp)", "v(xn)"]:
        raise MeasureError(f"{path}: columns {' '.join(header)}")
    data = np.array(rows)
    if data.shape[0] < 5 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: fewer than five points or a value that is not finite")
    return data[:, 1] - data[:, 2], data[:, 3] - data[:, 4]


def inverse_gain(output, x):
    """1/A = dVx/dVout at each point of a sweep ordered by output level."""
    order = np.argsort(output)
    output, x = output[order], x[order]
    if np.any(np.diff(output) <= 0):
        raise MeasureError("the output level repeats in the sweep")
    inverse = np.gradient(x, output)
    if np.any(inverse <= 0):
        raise MeasureError("the op-amp's gain changes sign in the sweep")
    return output, inverse


def fit_inverse_gain(level, inverse, swing=SWING):
    """d0, d2, d4 of 1/A(V) = d0 + d2 V^2 + d4 V^4 over |V| <= swing."""
    inside = np.abs(level) <= swing
    if np.count_nonzero(level[inside] > 0.9 * swing) == 0 or np.count_nonzero(level[inside] < -0.9 * swing) == 0:
        raise MeasureError(f"the sweep does not reach +-{swing} V")
    basis = np.vstack([np.ones(inside.sum()), level[inside] ** 2, level[inside] ** 4]).T
    coefficients, *_ = np.linalg.lstsq(basis, inverse[inside], rcond=None)
    return coefficients


def large_signal(coefficients):
    """The model takes A(V) as V over its input, so the incremental fit is integrated."""
    d0, d2, d4 = coefficients
    return d0, d2 / 3, d4 / 5


def opamp_gain(header, netlist, typical_caps, position, folder):
    for direction in ("up", "down"):
        stale = os.path.join(folder, f"gain_{position}_{direction}.dat")
        if os.path.exists(stale):
            os.remove(stale)
    run_deck(folder, f"gain_{position}", gain_deck(header, netlist, typical_caps, position))
    up = read_sweep(os.path.join(folder, f"gain_{position}_up.dat"))
    down = read_sweep(os.path.join(folder, f"gain_{position}_down.dat"))
    output = np.concatenate((down[0][1:], up[0]))
    x = np.concatenate((down[1][1:], up[1]))
    level, inverse = inverse_gain(output, x)
    incremental = fit_inverse_gain(level, inverse)
    centre = float(np.interp(0.0, level, inverse))
    return large_signal(incremental), centre


# -----------------------------------------------------------------------------
# Decks of the filter top
# -----------------------------------------------------------------------------
def filter_text(path=FILTER):
    with open(path) as handle:
        return filter_body(handle.read(), path)


def filter_body(text, name=FILTER):
    """atalf_filter without its include of the schematic op-amp.

    The netlist that signoff writes holds the extracted atalf_amp, which must
    be the only one in the deck.
    """
    lines = text.splitlines()
    kept = [line for line in lines if not re.match(r"\s*\.include\s+atalf_amp\.spice\s*$", line, re.I)]
    if len(lines) - len(kept) != 1:
        raise MeasureError(f"{name}: expected one include of atalf_amp.spice")
    if any(re.match(r"\s*\.(include|lib)\b", line, re.I) for line in kept):
        raise MeasureError(f"{name}: includes another file")
    if not any(re.match(r"\s*\.subckt\s+atalf_filter\b", line, re.I) for line in kept):
        raise MeasureError(f"{name}: no subcircuit atalf_filter")
    return "\n".join(kept)


def substitute(text, pattern, replacement, what):
    result, count = re.subn(pattern, lambda match: replacement, text, flags=re.MULTILINE)
    if count != 1:
        raise MeasureError(f"{what}: {count} matches of {pattern!r}")
    return result


def fixture_text(filter_body, path=FIXTURE):
    with open(path) as handle:
        text = handle.read()
    return substitute(text, r"^\.include\s+circuits/atalf_filter\.spice\s*$", filter_body, path)


def check_deck(text, header, netlist):
    """Fail unless the deck reads the header and netlist alone and defines no cell of its own."""
    includes = re.findall(r"^\s*\.(?:include|lib)\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if includes != [header, netlist]:
        raise MeasureError(f"the deck includes {', '.join(includes)}")
    cells = re.findall(r"^\s*\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if cells != ["atalf_filter"]:
        raise MeasureError(f"the deck defines {', '.join(cells)}")


# -----------------------------------------------------------------------------
# Settling share
# -----------------------------------------------------------------------------
def settle_deck(header, netlist, filter_body, cycles=CYCLES, stretch=STRETCH, step=SETTLE_STEP):
    """Ordinary cycles, then phase 1 and phase 2 held high for stretch each.

    The input steps three samples before the stretched phases, so both
    op-amps carry a settled signal into them.
    """
    text = fixture_text(filter_body)
    long1 = cycles * 125e-9 + 1e-9
    long2 = long1 + stretch + 5e-9
    end = long2 + stretch + 4e-9
    clocks = {
        "Vck1": (f"Vck1   ck1o  0     PULSE(0 1 1n 1n 1n 57.5n {{period}} {cycles})\n"
                 f"Vck1l  ck1   ck1o  PULSE(0 1 {long1:.6g} 1n 1n {stretch:.6g} 10u 1)"),
        "Vck2": (f"Vck2   ck2o  0     PULSE(0 1 63.5n 1n 1n 57.5n {{period}} {cycles})\n"
                 f"Vck2l  ck2   ck2o  PULSE(0 1 {long2:.6g} 1n 1n {stretch:.6g} 10u 1)"),
        "Vrtz":  (f"Vrtz   rtzo  0     PULSE(0 1 65.5n 2n 2n 57.5n {{period}} {cycles})\n"
                  f"Vrtzl  rtz   rtzo  PULSE(0 1 {long2 + 2e-9:.6g} 2n 2n {stretch:.6g} 10u 1)"),
    }
    for name, lines in clocks.items():
        text = substitute(text, rf"^{name}\s.*$", lines, FIXTURE)
    lines = [
        "ATALF model: settling share of A1 and A2 at the sampling instant",
        f".include {header}",
        f".include {netlist}",
        text,
        f"Bsignal signal 0 V = {step} * u(time - {(cycles - 3) * 125e-9 + 30e-9:.6g})",
        ".save v(vdd) v(phi1) v(phi2) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "option reltol=1e-3",
        f"tran 50p {end:.6g} 0 1n",
        f"wrdata settle.dat {' '.join(SETTLE_COLUMNS[1:])}",
        ".endc",
        ".end",
    ]
    deck = "\n".join(lines) + "\n"
    check_deck(deck, header, netlist)
    return deck


def settle_share(time, clock, plus, minus, supply, lead=LEAD, cm_limit=CM_LIMIT):
    """Share of the output step left at the ordinary sampling instant of the stretched phase.

    The ordinary phase before it gives the time from the rising edge to the
    sampling instant, and the end of the stretched phase the settled level.
    The output CM must have settled by the two ordinary phases before it,
    because it changes the op-amp's settling. It settles last at slow_cold.
    """
    level = 0.5 * np.max(clock)
    rises = crossings(time, clock, level, falling=False)
    falls = crossings(time, clock, level, falling=True)
    phases = [(rise, falls[falls > rise][0]) for rise in rises if np.any(falls > rise)]
    if len(phases) < 3:
        raise MeasureError("fewer than three whole phases")
    widths = np.array([fall - rise for rise, fall in phases])
    longest = int(np.argmax(widths))
    if longest < 2 or widths[longest] < 1.5 * widths[longest - 1]:
        raise MeasureError("no stretched phase after two ordinary ones")

    ordinary = [fall - lead for _, fall in phases[longest - 2:longest]]
    common = 0.5 * (sample(time, plus, ordinary) + sample(time, minus, ordinary))
    error = np.max(np.abs(common - 0.5 * sample(time, supply, ordinary)))
    if error > cm_limit:
        raise MeasureError(f"output CM {error * 1e3:.1f} mV from VDD/2 before the stretched phase")

    ordinary_rise, ordinary_fall = phases[longest - 1]
    rise, fall = phases[longest]
    instant = rise + (ordinary_fall - lead - ordinary_rise)
    difference = plus - minus
    before, sampled, settled = sample(time, difference, [rise, instant, fall - lead])
    if abs(settled - before) < 1e-3:
        raise MeasureError("the stretched phase carries no step")
    return (settled - sampled) / (settled - before)


def settle_shares(columns):
    time, supply = columns["time"], columns["v(vdd)"]
    return {
        "a1": settle_share(time, columns["v(phi1)"], columns["v(xdut.o1p)"], columns["v(xdut.o1n)"], supply),
        "a2": settle_share(time, columns["v(phi2)"], columns["v(xdut.o2p)"], columns["v(xdut.o2n)"], supply),
    }


def settling(header, netlist, folder):
    data = os.path.join(folder, "settle.dat")
    if os.path.exists(data):
        os.remove(data)
    run_deck(folder, "settle", settle_deck(header, netlist, filter_text()))
    return settle_shares(read_wrdata(data, SETTLE_COLUMNS))


# -----------------------------------------------------------------------------
# Noise
# -----------------------------------------------------------------------------
def noise_parameters(caps, kelvin, white):
    """rms differential kT/C charge per cycle and op-amp input noise of each integrator.

    The two sides' charges are independent, so the differential charge has
    twice one side's variance. white holds each op-amp's sampled output
    variance in its on-state loop, referred to its input through beta.
    """
    beta1, beta2 = feedback_factors(caps)
    return {
        "noise_q1": math.sqrt(2 * charge_variance(caps["switched_x1"], kelvin)),
        "noise_q2": math.sqrt(2 * charge_variance(caps["switched_x2"], kelvin)),
        "noise_v1": math.sqrt(white["a1"]) * beta1,
        "noise_v2": math.sqrt(white["a2"]) * beta2,
    }


# -----------------------------------------------------------------------------
# Reference of the model's small-signal response
# -----------------------------------------------------------------------------
def reference_impulse(params, count=512):
    """Output samples V2(n) for a unit input at n = 0, noise off, gain at its small-signal value."""
    a = params["c_f1"] + params["c_d"]
    b = params["c_f1"]
    f2 = params["c_f2"]
    c_x1, c_x2 = params["c_x1"], params["c_x2"]
    v1 = v2 = x1 = x2 = 0.0
    out = np.zeros(count)
    for n in range(count):
        s2 = f2 * v2 - f2 * x2 + params["c_12"] * v1
        v2 = (1 - params["settle_a2"]) * s2 / (f2 + (f2 + c_x2) * params["inv_gain_a2_0"])
        x2 = (f2 * v2 - s2) / (f2 + c_x2)
        s1 = b * v1 - b * x1 + params["c_in"] * (1.0 if n == 0 else 0.0) - params["c_fb"] * v2
        v1 = (1 - params["settle_a1"]) * s1 / (a + (a + c_x1) * params["inv_gain_a1_0"])
        x1 = (a * v1 - s1) / (a + c_x1)
        out[n] = v2
    return out


# -----------------------------------------------------------------------------
# Transistor response
# -----------------------------------------------------------------------------
def response_deck(header, netlist, filter_body, record=RECORD):
    """The response deck, cut to the record, with the extracted op-amp of the netlist."""
    with open(DECK) as handle:
        text = handle.read()
    title, body = text.split("\n", 1)
    body = substitute(body, r"^\.include\s+benches/filter_fixture\.inc\s*$", fixture_text(filter_body), DECK)
    # The first sample after the step is taken at the end of phase 2 of cycle
    # 10. The deck's own step control stops on a too small timestep at 2.38 us
    # at fast_hot, which a 1 ns maximum step avoids, as it did for cm (design
    # note 28).
    end = 10 * 125e-9 + 122e-9 + record * 125e-9
    body = substitute(body, r"^tran\s.*$", f"tran 2n {end:.6g} 0 1n", DECK)
    deck = "\n".join([title, f".include {header}", f".include {netlist}", body])
    check_deck(deck, header, netlist)
    return deck


def transistor_response(header, netlist, folder, record=RECORD):
    data = os.path.join(folder, "wave.dat")
    if os.path.exists(data):
        os.remove(data)
    run_deck(folder, "response", response_deck(header, netlist, filter_text(), record), timeout=3600)
    columns = read_wrdata(data, response.COLUMNS)
    _, rate, inputs, outputs = response.sampled_step(columns)
    impulse = response.impulse_from_step(inputs, outputs, count=record)
    return response.corner_frequency(impulse, rate) / 1e3


# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------
def block_parameters(folder, header, netlist, text):
    caps, params = capacitors(text, os.environ["SIGNOFF_CAP"])
    typical_caps = network_capacitors(text, "typ")
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    params["rate"] = RATE
    centre = {}
    for position in ("a1", "a2"):
        coefficients, centre[position] = opamp_gain(header, netlist, typical_caps, position, folder)
        for order, value in zip((0, 2, 4), coefficients):
            params[f"inv_gain_{position}_{order}"] = value
    shares = settling(header, netlist, folder)
    params["settle_a1"], params["settle_a2"] = shares["a1"], shares["a2"]
    white = {position: opamp_noise(header, netlist, typical_caps, position, folder)["white"]
             for position in ("a1", "a2")}
    params.update(noise_parameters(caps, kelvin, white))
    params["seed"] = SEED
    return params, centre


def parameter_figures(params, centre):
    figures = [(f"{name}_ff", params[name] * 1e15)
               for name in ("c_in", "c_fb", "c_12", "c_d", "c_f1", "c_f2", "c_x1", "c_x2")]
    for position in ("a1", "a2"):
        figures += [(f"inv_gain_{position}_{order}", params[f"inv_gain_{position}_{order}"])
                    for order in (0, 2, 4)]
        figures.append((f"gain_{position}_db", -20 * math.log10(centre[position])))
    figures += [
        ("settle_a1",      params["settle_a1"]),
        ("settle_a2",      params["settle_a2"]),
        ("noise_q1_fc",    params["noise_q1"] * 1e15),
        ("noise_q2_fc",    params["noise_q2"] * 1e15),
        ("noise_v1_uv",    params["noise_v1"] * 1e6),
        ("noise_v2_uv",    params["noise_v2"] * 1e6),
    ]
    return figures


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "model_corner"):
        raise MeasureError("usage: python3 -m measure.model model|model_corner")
    bench = sys.argv[1]
    folder, header, netlist, text = command_bench()

    params, centre = block_parameters(folder, header, netlist, text)
    reference = response.corner_frequency(reference_impulse(params), RATE) / 1e3
    params["expected_f3db_khz"] = reference
    params = {name: params[name] for name in model_run.NAMES + model_run.OPTIONAL}
    model_run.write_parameters(os.path.join(folder, "params.txt"), params)
    report(parameter_figures(params, centre))

    # each run folder gets its own testbench, since corners run side by side
    testbench = model_run.compile_testbench(os.path.join(folder, "atalf_filter_tb.vvp"))
    model = model_run.impulse(params, folder, testbench)
    figures = [("reference_f3db_khz", reference)]
    if bench == "model_corner":
        figures += [("f3db_khz", model["f3db_khz"]), ("gain_50k_db", model["gain_50k_db"])]
    else:
        transistors = transistor_response(header, netlist, folder)
        figures += [
            ("f3db_err_pct",        abs(model["f3db_khz"] - transistors) / transistors * 100),
            ("model_f3db_khz",      model["f3db_khz"]),
            ("transistor_f3db_khz", transistors),
        ]
    report(figures)


if __name__ == "__main__":
    main_guard(main)
