# =============================================================================
# long_record.py : model linearity and noise spectra from long records
# =============================================================================

import argparse
import csv
import glob
import math
import os
import re

import numpy as np

from measure import model_run, tone
from measure.noise import extracted_amp
from measure.wave import (MeasureError, differential, main_guard, phase_ends, read_wrdata,
                          sample)

CORNERS       = ("tt", "slow_cold", "fast_hot")
RATE          = 8e6

# tone records
RECORD        = 4096
CYCLES        = 51
STARTUP       = 512
ORDERS        = (2, 3, 4, 5)
NEIGHBOURS    = 16
AMPLITUDES    = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8)
PLOTTED       = 0.5
PROBE         = 1e-3
TONE_SEED     = 1

# noise records
NOISE_RECORDS = 16
NOISE_LENGTH  = 16384
SEGMENT       = 4096
BAND          = (1e3, 500e3)
TOP           = 4e6

NOISE_FIGURES = ("out_uvrms", "ktc_uvrms", "opamp_uvrms", "opamp_flicker_uvrms")
TONE_FIGURES  = ("thd_db", "gain_db", "vout_pp_v")
NOISE_NAMES   = ("noise_q1", "noise_q2", "noise_v1", "noise_v2")


# -----------------------------------------------------------------------------
# Input files
# -----------------------------------------------------------------------------
def read_parameters(path):
    """A model parameter set, one name and value a line, # starts a comment."""
    if not os.path.isfile(path):
        raise MeasureError(f"no parameter file {path}")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split("#", 1)[0].split()
            if not fields:
                continue
            if len(fields) != 2:
                raise MeasureError(f"{path}:{number}: expected a name and a number")
            name, text = fields
            if name not in model_run.NAMES + model_run.OPTIONAL:
                raise MeasureError(f"{path}:{number}: unknown parameter {name}")
            if name in values:
                raise MeasureError(f"{path}:{number}: {name} is given twice")
            try:
                value = float(text)
            except ValueError:
                raise MeasureError(f"{path}:{number}: {text!r} is not a number")
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {name} is not finite")
            values[name] = value
    missing = [name for name in model_run.NAMES if name not in values]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return values


def read_figures(path, names):
    """The last value of each "name = value" line that a bench printed."""
    if not os.path.isfile(path):
        raise MeasureError(f"no bench output {path}")
    with open(path) as handle:
        text = handle.read()
    figures = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not found:
            raise MeasureError(f"{path}: no {name}")
        try:
            figures[name] = float(found[-1])
        except ValueError:
            raise MeasureError(f"{path}: {name} = {found[-1]!r} is not a number")
        if not math.isfinite(figures[name]):
            raise MeasureError(f"{path}: {name} is not finite")
    return figures


def netlist_of(run_folder):
    """Which op-amp a signoff run simulated, from the cells.spice of its folder.

    The values.csv of a run says "schematic" whenever any block is drawn from
    its schematic, so the op-amp's own netlist is read instead.
    """
    path = os.path.join(run_folder, "cells.spice")
    if not os.path.isfile(path):
        raise MeasureError(f"no cells.spice in {run_folder}")
    with open(path) as handle:
        text = handle.read()
    try:
        extracted_amp(text)
        return "extracted op-amp"
    except MeasureError:
        pass
    if re.search(r"^\.subckt\s+atalf_opamp\s", text, re.MULTILINE | re.IGNORECASE):
        return "schematic"
    raise MeasureError(f"{path} holds neither the extracted atalf_amp nor atalf_opamp")


def run_reltol(run_folder):
    """The reltol of a run's transient: the last one that its deck sets before tran.

    The signoff header sets the configuration's reltol, and a bench's control
    section may set its own after it.
    """
    path = os.path.join(run_folder, "run.sp")
    if not os.path.isfile(path):
        raise MeasureError(f"no run.sp in {run_folder}")
    with open(path) as handle:
        text = handle.read()
    transient = re.search(r"^\s*\.?tran\s", text, re.MULTILINE | re.IGNORECASE)
    if not transient:
        raise MeasureError(f"{path} runs no transient")
    found = re.findall(r"\breltol\s*=\s*([0-9.eE+-]+)", text[:transient.start()], re.IGNORECASE)
    if not found:
        raise MeasureError(f"{path} sets no reltol")
    try:
        return float(found[-1])
    except ValueError:
        raise MeasureError(f"{path}: reltol {found[-1]!r} is not a number")


def tolerance_text(value):
    """A tolerance as ngspice decks write it (1e-3)."""
    exponent = math.floor(math.log10(value))
    return f"{value / 10 ** exponent:.3g}e{exponent}"


def run_temperature(run_folder):
    """The .temp line of the header that signoff wrote for a command bench's run."""
    path = os.path.join(run_folder, "header.spice")
    if not os.path.isfile(path):
        raise MeasureError(f"no header.spice in {run_folder}")
    with open(path) as handle:
        found = re.findall(r"^\.temp\s+(\S+)\s*$", handle.read(), re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise MeasureError(f"{path} holds {len(found)} .temp lines")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"{path}: .temp {found[0]!r} is not a number")


def one_folder(pattern):
    found = sorted(path for path in glob.glob(pattern) if os.path.isdir(path))
    if len(found) != 1:
        raise MeasureError(f"{len(found)} run folders match {pattern}")
    return found[0]


def transistor_tone(run_folder):
    """The tone bench's 80 output samples and its printed figures."""
    columns = read_wrdata(os.path.join(run_folder, "wave.dat"), tone.COLUMNS)
    instants = phase_ends(columns, "v(phi2)")
    if instants.size < tone.SETTLING + tone.SAMPLES:
        raise MeasureError(f"{run_folder}: {instants.size} phase-2 ends, "
                           f"{tone.SETTLING + tone.SAMPLES} needed")
    instants = instants[tone.SETTLING:tone.SETTLING + tone.SAMPLES]
    outputs = sample(columns["time"], differential(columns, "v(voutp)", "v(voutn)"), instants)
    return outputs, read_figures(os.path.join(run_folder, "post.log"), TONE_FIGURES)


# -----------------------------------------------------------------------------
# Coherent spectrum
# -----------------------------------------------------------------------------
def amplitudes(record):
    """Peak amplitude of each bin from DC to half the rate."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size < 8 or not np.all(np.isfinite(record)):
        raise MeasureError("a record needs at least 8 finite samples")
    spectrum = 2 * np.abs(np.fft.rfft(record)) / record.size
    spectrum[0] /= 2
    if record.size % 2 == 0:
        spectrum[-1] /= 2
    return spectrum


def folded(order, cycles, count):
    bin_index = (order * cycles) % count
    return min(bin_index, count - bin_index)


def tone_bins(record, cycles, orders=ORDERS):
    """Fundamental, harmonics (aliased into the first Nyquist zone) and every bin."""
    spectrum = amplitudes(record)
    count = len(record)
    if cycles < 1 or 2 * cycles >= count:
        raise MeasureError(f"{cycles} periods do not fit a record of {count}")
    harmonic_bins = [folded(order, cycles, count) for order in orders]
    if any(index in (0, cycles) for index in harmonic_bins):
        raise MeasureError(f"a harmonic of {cycles} periods in {count} falls on DC or the tone")
    fundamental = spectrum[cycles]
    if fundamental == 0:
        raise MeasureError("no tone in the record")
    return fundamental, spectrum[harmonic_bins], spectrum


def thd_db(record, cycles, orders=ORDERS):
    fundamental, harmonics, _ = tone_bins(record, cycles, orders)
    distortion = math.sqrt(np.sum(harmonics ** 2))
    if distortion == 0:
        raise MeasureError("the harmonics are exactly zero")
    return 20 * math.log10(distortion / fundamental)


def sfdr_db(record, cycles):
    """Tone over the largest other bin, DC left out."""
    fundamental, _, spectrum = tone_bins(record, cycles, ())
    others = np.delete(spectrum, [0, cycles])
    if np.max(others) == 0:
        raise MeasureError("the record holds nothing but the tone")
    return 20 * math.log10(fundamental / np.max(others))


def floor_db(record, cycles, orders=ORDERS, span=NEIGHBOURS):
    """Noise power that the THD would read, relative to the tone.

    Each harmonic's share is the mean power of the bins within span of it,
    the tone, DC and the harmonics left out. The filter shapes the noise, so
    the floor is read beside each harmonic and not over the whole record.
    """
    fundamental, _, spectrum = tone_bins(record, cycles, orders)
    count = len(record)
    harmonic_bins = [folded(order, cycles, count) for order in orders]
    skipped = {0, cycles, *harmonic_bins}
    power = 0.0
    for centre in harmonic_bins:
        near = [index for index in range(centre - span, centre + span + 1)
                if 0 <= index < len(spectrum) and index not in skipped]
        power += np.mean(spectrum[near] ** 2)
    return 10 * math.log10(power / fundamental ** 2)


# -----------------------------------------------------------------------------
# Model runs
# -----------------------------------------------------------------------------
def noiseless(parameters):
    quiet = dict(parameters)
    quiet.update({name: 0.0 for name in NOISE_NAMES})
    return quiet


def tone_levels(peak, cycles=CYCLES, count=RECORD, startup=STARTUP):
    index = np.arange(startup + count)
    return peak * np.sin(2 * np.pi * cycles * index / count)


def kept(outputs, count, startup=STARTUP):
    """Output samples after the start-up, failing on a short run."""
    outputs = np.asarray(outputs, dtype=float)
    if outputs.size < startup + count:
        raise MeasureError(f"{outputs.size} output samples, {startup + count} needed")
    return outputs[startup:startup + count]


def model_gain(parameters, folder, cycles=CYCLES, count=RECORD):
    """Small-signal gain at the tone, noise off."""
    levels = tone_levels(PROBE, cycles, count)
    outputs = kept(model_run.samples(noiseless(parameters), levels, folder), count)
    return tone_bins(outputs, cycles, ())[0] / PROBE


def linearity_rows(corner, parameters, folder, amplitudes_vpp=AMPLITUDES):
    """THD, SFDR and floor of each output amplitude, noise on and off."""
    os.makedirs(folder, exist_ok=True)
    gain = model_gain(parameters, folder)
    noisy = dict(parameters, seed=TONE_SEED)
    rows, records = [], {}
    for amplitude in amplitudes_vpp:
        levels = tone_levels(amplitude / 2 / gain)
        for noise, values in (("on", noisy), ("off", noiseless(parameters))):
            outputs = kept(model_run.samples(values, levels, folder), RECORD)
            records[(amplitude, noise)] = outputs
            fundamental, harmonics, _ = tone_bins(outputs, CYCLES)
            rows.append({
                "corner": corner, "noise": noise, "target_vpp": amplitude,
                "vout_pp_v": 2 * fundamental, "thd_db": thd_db(outputs, CYCLES),
                "sfdr_db": sfdr_db(outputs, CYCLES), "floor_db": floor_db(outputs, CYCLES),
                **{f"h{order}_dbc": 20 * math.log10(max(level, 1e-300) / fundamental)
                   for order, level in zip(ORDERS, harmonics)},
            })
    return gain, rows, records


def noise_records(parameters, folder, count=NOISE_RECORDS, length=NOISE_LENGTH):
    """Zero-input records, one fixed seed each (1 to count)."""
    os.makedirs(folder, exist_ok=True)
    records = []
    for seed in range(1, count + 1):
        outputs = model_run.samples(dict(parameters, seed=seed), np.zeros(STARTUP + length), folder)
        records.append(kept(outputs, length))
    records = np.array(records)
    if np.any(np.all(records == 0, axis=1)):
        raise MeasureError("a zero-input record holds no noise: the parameter set has none")
    if len({record.tobytes() for record in records}) != count:
        raise MeasureError("two seeds gave the same record")
    return records


# -----------------------------------------------------------------------------
# Noise density
# -----------------------------------------------------------------------------
def density(records, rate=RATE, segment=SEGMENT):
    """Averaged Hann periodograms with half overlap, one-sided, V^2/Hz."""
    records = np.atleast_2d(np.asarray(records, dtype=float))
    if records.shape[1] < segment or segment < 16:
        raise MeasureError(f"records of {records.shape[1]} samples are shorter than one segment of {segment}")
    if not np.all(np.isfinite(records)):
        raise MeasureError("a noise record is not finite")
    window = np.hanning(segment + 1)[:segment]
    step = segment // 2
    starts = range(0, records.shape[1] - segment + 1, step)
    power = np.zeros(segment // 2 + 1)
    total = 0
    for record in records:
        for start in starts:
            power += np.abs(np.fft.rfft(record[start:start + segment] * window)) ** 2
            total += 1
    power /= total * rate * np.sum(window ** 2)
    power[1:-1] *= 2
    return np.fft.rfftfreq(segment, 1 / rate), power


def integrate(frequency, values, band=BAND):
    """Integral over the band, the ends interpolated."""
    low, high = band
    if low < frequency[0] or high > frequency[-1] or high <= low:
        raise MeasureError(f"the spectrum does not cover {low:g} to {high:g} Hz")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    return np.trapezoid(np.interp(grid, frequency, values), grid)


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------
def read_csv(path):
    """Rows of a table that write_csv wrote, as dictionaries."""
    if not os.path.isfile(path):
        raise MeasureError(f"no table {path}")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise MeasureError(f"{path} is empty")
    return rows


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({name: (f"{value:.6g}" if isinstance(value, float) else value)
                             for name, value in row.items()})


def level_text(dbc):
    return "< -200" if dbc < -200 else f"{dbc:.1f}"


def linearity_report(sources, gains, rows, transistors):
    lines = [
        "# ATALF model linearity, long coherent records",
        "",
        "## 1. Records",
        "",
        f"The real-number model is driven by a coherent tone of {CYCLES} periods in {RECORD} samples "
        f"({CYCLES / RECORD * RATE / 1e3:.2f} kHz at {RATE / 1e6:g} MHz). The first {STARTUP} output "
        f"samples are dropped and {RECORD} are kept. The input amplitude is the output target over "
        f"the model's own gain at the tone, read from a {PROBE * 1e3:g} mV tone with the noise off. "
        f"THD sums harmonics {ORDERS[0]} to {ORDERS[-1]}, and SFDR is the tone over the largest other "
        f"bin, DC left out. Noise on is the parameter set as given with seed {TONE_SEED}, noise off the "
        "same set with its four noise sources at zero. The floor is what the THD of the noise-on "
        f"record would read from noise alone: the mean power of the {NEIGHBOURS} bins on either side "
        "of each harmonic, summed over the harmonics and relative to the tone. Where the noise-on THD "
        "lies within a few dB of the floor, the harmonics are hidden and the noise-off THD is the "
        "model's distortion. Harmonic levels under -200 dBc are the numerical floor of the model.",
        "",
        "The parameter set and the transistor run of each corner are listed below.",
        "",
        "| corner | model parameters | model gain at the tone (dB) | transistor tone run | netlist "
        "| reltol |",
        "|---|---|---|---|---|---|",
    ]
    for corner in gains:
        lines.append(f"| {corner} | {sources[corner][0]} | {20 * math.log10(gains[corner]):.4f} | "
                     f"{sources[corner][1]} | {transistors[corner]['netlist']} | "
                     f"{tolerance_text(transistors[corner]['reltol'])} |")
    lines += ["", "## 2. THD and SFDR", ""]
    for number, corner in enumerate(gains, start=1):
        figures = transistors[corner]
        lines += [
            f"### 2.{number} {corner}",
            "",
            f"The table gives the model's records at {corner}. The transistors' tone bench gave "
            f"{figures['thd_db']:.1f} dB THD at {figures['vout_pp_v']:.3f} Vpp output from 80 coherent "
            f"samples (harmonics 2 to {tone.SAMPLES // 2 // tone.CYCLES}) at reltol "
            f"{tolerance_text(figures['reltol'])}.",
            "",
            "| output (Vpp) | THD, noise on (dB) | THD, noise off (dB) | floor, noise on (dB) "
            "| SFDR, noise on (dB) | SFDR, noise off (dB) | H2 / H3, noise off (dBc) |",
            "|---|---|---|---|---|---|---|",
        ]
        for on, off in zip(*(([row for row in rows if row["corner"] == corner and row["noise"] == noise])
                              for noise in ("on", "off"))):
            lines.append(f"| {off['vout_pp_v']:.3f} | {on['thd_db']:.1f} | {off['thd_db']:.1f} | "
                         f"{on['floor_db']:.1f} | {on['sfdr_db']:.1f} | {off['sfdr_db']:.1f} | "
                         f"{level_text(off['h2_dbc'])} / {level_text(off['h3_dbc'])} |")
        lines.append("")
    return "\n".join(lines)


def comparison_lines(results, key):
    lines = [
        "| corner | bench run | model | bench | bench without 1/f | model - bench "
        "| model - bench without 1/f | bench kT/C | bench op-amps | bench op-amp 1/f |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, result in results.items():
        bench = result.get(key)
        if bench is None:
            lines.append(f"| {corner} | not run, the parameters' temperature is not known | "
                         f"{result['model_uvrms']:.1f} | | | | | | | |")
            continue
        lines.append(
            f"| {corner} | {bench['folder']} | {result['model_uvrms']:.1f} | {bench['out_uvrms']:.1f} | "
            f"{bench['white_uvrms']:.1f} | {bench['difference_uvrms']:+.1f} ({bench['difference_pct']:+.1f}%) | "
            f"{bench['difference_white_uvrms']:+.1f} ({bench['difference_white_pct']:+.1f}%) | "
            f"{bench['ktc_uvrms']:.1f} | {bench['opamp_uvrms']:.1f} | {bench['opamp_flicker_uvrms']:.1f} |")
    return lines


def noise_report(results):
    first = next(iter(results.values()))
    lines = [
        "# ATALF model output noise, long zero-input records",
        "",
        "## 1. Records",
        "",
        f"Each corner's model runs {first['records']} zero-input records with the fixed seeds 1 to "
        f"{first['records']}, each of {NOISE_LENGTH} samples after {STARTUP} start-up samples. The "
        f"density is the average of Hann-windowed periodograms of {SEGMENT} samples with half overlap, "
        f"one-sided and differential, and it is integrated from {BAND[0] / 1e3:g} to "
        f"{BAND[1] / 1e3:g} kHz. The model holds white sources only, so it is compared with the noise "
        "bench's estimate both whole and without its op-amp 1/f part (the root of the difference of "
        "the squares).",
        "",
        "The parameter set of each corner is listed below.",
        "",
        "| corner | model parameters | temperature of the parameters (C) |",
        "|---|---|---|",
    ]
    for corner, result in results.items():
        lines.append(f"| {corner} | {result['parameters']} | {result['model_temp']} |")
    lines += [
        "",
        "## 2. Output noise against the noise row's bench, 85 C",
        "",
        "The noise row asks for 85 C at every corner, while the block simulations behind the "
        "parameters run at the corner's own temperature. The table gives the model beside the "
        "bench at 85 C, in uV rms, so it holds a temperature difference wherever the corner is not "
        "at 85 C.",
        "",
        *comparison_lines(results, "row"),
        "",
        "## 3. Output noise against the bench at the parameters' temperature",
        "",
        "The table gives the model beside the same bench run at the temperature of the parameters "
        "(signoff sim with --at temp), in uV rms.",
        "",
        *comparison_lines(results, "matched"),
        "",
    ]
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Commands
# -----------------------------------------------------------------------------
def parameter_path(folder, corner):
    return os.path.join(folder, f"model_corner.{corner}", "spec", "model_corner", corner, "params.txt")


def parameter_origin(folder, files):
    """Words for a plot: the model_corner runs, or the files given in their place."""
    if all(os.path.normpath(path) == os.path.normpath(parameter_path(folder, corner))
           for corner, path in files.items()):
        return "parameters from the model_corner runs"
    return "hand-made parameter files " + ", ".join(sorted({os.path.basename(path) for path in files.values()}))


def given_parameters(folder, pairs, corners=CORNERS):
    """Parameter file of each corner: the model_corner run's, or one named on the command line."""
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown or not corners:
        raise MeasureError(f"corners {list(corners)}: each must be one of {CORNERS}")
    paths = {corner: parameter_path(folder, corner) for corner in corners}
    for pair in pairs or ():
        corner, _, path = pair.partition("=")
        if corner not in paths or not path:
            raise MeasureError(f"--params {pair}: expected CORNER=FILE with a corner of {tuple(paths)}")
        paths[corner] = path
    return paths


def run_linearity(folder, parameter_files):
    sources, gains, rows, transistors = {}, {}, [], {}
    os.makedirs(os.path.join(folder, "records"), exist_ok=True)
    for corner in parameter_files:
        tone_folder = os.path.join(folder, f"tone.{corner}", "spec", "tone", corner)
        _, figures = transistor_tone(tone_folder)
        figures["netlist"] = netlist_of(tone_folder)
        figures["reltol"] = run_reltol(tone_folder)
        transistors[corner] = figures
        parameters = read_parameters(parameter_files[corner])
        sources[corner] = (parameter_files[corner], tone_folder)
        gains[corner], corner_rows, records = linearity_rows(
            corner, parameters, os.path.join(folder, "model", corner))
        rows += [dict(row, parameters=parameter_files[corner]) for row in corner_rows]
        for noise in ("on", "off"):
            np.savetxt(os.path.join(folder, "records", f"{corner}_{PLOTTED:.2f}_{noise}.txt"),
                       records[(PLOTTED, noise)], fmt="%.12e")
    write_csv(os.path.join(folder, "linearity.csv"), rows)
    with open(os.path.join(folder, "linearity.md"), "w") as handle:
        handle.write(linearity_report(sources, gains, rows, transistors))
    for corner in parameter_files:
        for row in rows:
            if row["corner"] == corner:
                print(f"{corner:<10s} {row['target_vpp']:.1f} Vpp noise {row['noise']:<3s} "
                      f"THD {row['thd_db']:7.1f} dB  SFDR {row['sfdr_db']:6.1f} dB")
        figures = transistors[corner]
        print(f"{corner:<10s} transistors THD {figures['thd_db']:.1f} dB at {figures['vout_pp_v']:.3f} Vpp, "
              f"reltol {tolerance_text(figures['reltol'])}")
    print(f"linearity: {os.path.join(folder, 'linearity.md')}")


def bench_comparison(model_uvrms, bench_folder):
    bench = read_figures(os.path.join(bench_folder, "command.log"), NOISE_FIGURES)
    white = math.sqrt(bench["out_uvrms"] ** 2 - bench["opamp_flicker_uvrms"] ** 2)
    return {
        "folder": bench_folder, "temp": run_temperature(bench_folder), **bench, "white_uvrms": white,
        "difference_uvrms": model_uvrms - bench["out_uvrms"],
        "difference_pct": 100 * (model_uvrms / bench["out_uvrms"] - 1),
        "difference_white_uvrms": model_uvrms - white,
        "difference_white_pct": 100 * (model_uvrms / white - 1),
    }


def run_noise(folder, parameter_files):
    results, spectra = {}, {}
    for corner in parameter_files:
        parameters = read_parameters(parameter_files[corner])
        records = noise_records(parameters, os.path.join(folder, "model", corner))
        frequency, values = density(records)
        spectra[corner] = values
        model = math.sqrt(integrate(frequency, values)) * 1e6
        result = {"records": len(records), "model_uvrms": model, "parameters": parameter_files[corner],
                  "model_temp": "not known (hand-made set)"}
        result["row"] = bench_comparison(
            model, one_folder(os.path.join(folder, f"noise.{corner}", "spec", "noise", f"{corner}*")))

        # the bench at the parameters' temperature, known for a model_corner run
        if os.path.normpath(parameter_files[corner]) == os.path.normpath(parameter_path(folder, corner)):
            celsius = run_temperature(os.path.dirname(parameter_files[corner]))
            result["model_temp"] = f"{celsius:g}"
            matched = bench_comparison(
                model, one_folder(os.path.join(folder, f"noise_at.{corner}", "spec", "noise", f"{corner}*")))
            if matched["temp"] != celsius:
                raise MeasureError(f"{matched['folder']} ran at {matched['temp']:g} C, "
                                   f"the parameters at {celsius:g} C")
            result["matched"] = matched
        results[corner] = result

    shown = frequency <= TOP
    with open(os.path.join(folder, "noise_spectrum.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", *(f"{corner}_v2_per_hz" for corner in spectra)])
        for index in np.nonzero(shown)[0]:
            writer.writerow([f"{frequency[index]:.6g}", *(f"{spectra[corner][index]:.6e}" for corner in spectra)])

    rows = []
    for corner, result in results.items():
        row = {"corner": corner, "parameters": result["parameters"], "model_temp": result["model_temp"],
               "records": result["records"], "model_uvrms": result["model_uvrms"]}
        for key in ("row", "matched"):
            for name in ("temp", "out_uvrms", "white_uvrms", "difference_pct", "difference_white_pct",
                         "ktc_uvrms", "opamp_uvrms", "opamp_flicker_uvrms"):
                row[f"{key}_{name}"] = result[key][name] if key in result else ""
        rows.append(row)
    write_csv(os.path.join(folder, "noise.csv"), rows)
    with open(os.path.join(folder, "noise.md"), "w") as handle:
        handle.write(noise_report(results))

    for corner, result in results.items():
        for key in ("row", "matched"):
            if key in result:
                bench = result[key]
                print(f"{corner:<10s} model {result['model_uvrms']:.1f} uV rms; bench at {bench['temp']:g} C "
                      f"{bench['out_uvrms']:.1f} ({bench['difference_pct']:+.1f}%), without 1/f "
                      f"{bench['white_uvrms']:.1f} ({bench['difference_white_pct']:+.1f}%)")
    print(f"noise spectrum: {os.path.join(folder, 'noise.md')}")


def main():
    parser = argparse.ArgumentParser(prog="python3 -m measure.long_record")
    parser.add_argument("mode", choices=("linearity", "noise"))
    parser.add_argument("folder", help="folder of the corner runs, build/long")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), metavar="CORNER",
                        help="corners to run, all three unless given")
    parser.add_argument("--params", action="append", metavar="CORNER=FILE",
                        help="parameter file of a corner in place of its model_corner run")
    arguments = parser.parse_args()
    files = given_parameters(arguments.folder, arguments.params, arguments.corners)
    if arguments.mode == "linearity":
        run_linearity(arguments.folder, files)
    else:
        run_noise(arguments.folder, files)


if __name__ == "__main__":
    main_guard(main)
