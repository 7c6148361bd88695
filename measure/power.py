# =============================================================================
# power.py : supply power by branch while filtering the tone
# =============================================================================

import os
import re

import numpy as np

from measure import tone
from measure.model import filter_text, fixture_text, substitute
from measure.netlist import instance_words, logical_lines, subcircuit
from measure.noise import run_deck
from measure.wave import MeasureError, main_guard, phase_ends, read_wrdata, report

DECK = "benches/tone.sp"
DATA = "power.dat"
BLOCKS = {"atalf_amp": "amp", "atalf_scnet": "network", "atalf_bias": "bias",
          "atalf_vcm": "divider", "atalf_clk": "clock"}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUM_TOLERANCE = 1e-3   # relative, branches against the whole supply
SCHEMATIC = ("circuits/atalf_amp.spice", "circuits/atalf_opamp.spice", "circuits/atalf_cmfb.spice")

# Each channel that ends on vdd is sorted by the net at its other end.
BRANCHES = {
    "atalf_opamp": {
        "first": ("tailsw", "loadp", "loadn", "vbnloc", "casc"),
        "second": ("srcp", "srcn"),
        "pullup": ("outp", "outn"),
        "drive": ("onlate", "onblate", "onlate2", "pullup", "onearly", "onbearly", "sinkkick"),
    },
    "atalf_cmfb": {
        "cmfb": ("tail", "mirror", "cmc"),
        "drive": ("cmplate",),
    },
}

# datasheet rows: figure, block and branch (None for the whole block)
ROWS = [
    ("first_stage_mw",  "amp",     "first"),
    ("second_stage_mw", "amp",     "second"),
    ("cmfb_mw",         "amp",     "cmfb"),
    ("bias_mw",         "bias",    None),
    ("divider_mw",      "divider", None),
    ("clock_mw",        "clock",   None),
    ("pullup_mw",       "amp",     "pullup"),
    ("amp_drive_mw",    "amp",     "drive"),
    ("network_mw",      "network", None),
]


# -----------------------------------------------------------------------------
# Netlist rewriting
# -----------------------------------------------------------------------------
def subcircuit_spans(lines, cell):
    """First and last line of every definition of cell."""
    spans = []
    start = None
    for index, line in enumerate(lines):
        if start is None and re.match(rf"\s*\.subckt\s+{cell}\s", line, re.I):
            start = index
        elif start is not None and re.match(r"\s*\.ends\b", line, re.I):
            spans.append((start, index))
            start = None
    if not spans:
        raise MeasureError(f"no subcircuit {cell} in the netlist")
    return spans


def subcircuit_span(lines, cell):
    spans = subcircuit_spans(lines, cell)
    if len(spans) != 1:
        raise MeasureError(f"{len(spans)} definitions of {cell}")
    return spans[0]


def split_supply(text, cell, branches):
    """cell with the vdd end of every channel moved to a sensed supply of its branch.

    Each branch gets a zero-volt source Vsense_BRANCH from vdd. Gates, wells and
    capacitors stay on vdd, so their currents are the cell's remainder. A cell
    that the netlist defines more than once is rewritten in every copy.
    """
    lookup = {net: branch for branch, nets in branches.items() for net in nets}
    lines = text.splitlines()
    used = []
    for start, end in reversed(subcircuit_spans(lines, cell)):
        body = logical_lines("\n".join(lines[start:end + 1]))
        rewritten = [body[0]]
        sensed = []
        for line in body[1:-1]:
            name, nodes, model, params = instance_words(line)
            # a dummy with both ends on vdd carries no channel current
            if name[0].lower() == "x" and model in MOS and [nodes[0], nodes[2]].count("vdd") == 1:
                end_index = 0 if nodes[0] == "vdd" else 2
                other = nodes[2 - end_index]
                if other not in lookup:
                    raise MeasureError(f"{cell}.{name}: no branch for the channel from vdd to {other}")
                branch = lookup[other]
                nodes[end_index] = f"vdd_{branch}"
                if branch not in sensed:
                    sensed.append(branch)
                line = " ".join([name, *nodes, model, *params])
            rewritten.append(line)
        if not sensed:
            raise MeasureError(f"{cell}: no channel ends on vdd")
        if used and sorted(sensed) != sorted(used):
            raise MeasureError(f"the definitions of {cell} differ")
        used = sensed
        rewritten += [f"Vsense_{branch} vdd vdd_{branch} 0" for branch in sensed]
        rewritten.append(body[-1])
        lines = lines[:start] + rewritten + lines[end + 1:]
    return "\n".join(lines), used


def split_filter(body):
    """atalf_filter with each block on its own sensed supply Vsupply_INSTANCE."""
    lines = body.splitlines()
    start, end = subcircuit_span(lines, "atalf_filter")
    logical = logical_lines("\n".join(lines[start:end + 1]))
    blocks = {}
    rewritten = [logical[0]]
    for line in logical[1:-1]:
        name, nodes, model, params = instance_words(line)
        if name[0].lower() == "x" and model in BLOCKS:
            if nodes.count("vdd") != 1:
                raise MeasureError(f"atalf_filter.{name}: {nodes.count('vdd')} vdd pins")
            instance = name.lower()
            nodes = [f"vdd_{instance}" if node == "vdd" else node for node in nodes]
            blocks[instance] = BLOCKS[model]
            line = " ".join([name, *nodes, model, *params])
        rewritten.append(line)
    missing = sorted(set(BLOCKS.values()) - set(blocks.values()))
    if missing:
        raise MeasureError(f"atalf_filter has no {', '.join(missing)}")
    rewritten += [f"Vsupply_{instance} vdd vdd_{instance} 0" for instance in blocks]
    rewritten.append(logical[-1])
    return "\n".join(lines[:start] + rewritten + lines[end + 1:]), blocks


def amp_parts(text):
    """Instances of the schematic op-amp and CMFB inside atalf_amp."""
    _, body = subcircuit(text, "atalf_amp")
    return {model: (name, nodes) for name, nodes, model, _ in body if model in BRANCHES}


def is_schematic(text):
    return sorted(amp_parts(text)) == sorted(BRANCHES)


def flat_branches(schematic):
    """BRANCHES by the net names of the extracted, flat atalf_amp.

    A port of a part takes the name of the net that the part's instance puts on
    it, and an inner net N of instance X is named X_N.
    """
    parts = amp_parts(schematic)
    if sorted(parts) != sorted(BRANCHES):
        raise MeasureError("the schematic atalf_amp does not hold the op-amp and the CMFB")
    flat = {}
    for model, (instance, nodes) in parts.items():
        ports, _ = subcircuit(schematic, model)
        if len(ports) != len(nodes):
            raise MeasureError(f"atalf_amp.{instance}: {len(nodes)} nodes on {len(ports)} ports of {model}")
        outer = dict(zip(ports, nodes))
        for branch, nets in BRANCHES[model].items():
            names = [outer.get(net, f"{instance}_{net}") for net in nets]
            flat[branch] = flat.get(branch, ()) + tuple(names)
    return flat


def split_amp(text, schematic):
    """The netlist with the op-amp's channels on sensed supplies, and {part path: branches}.

    The schematic view splits atalf_opamp and atalf_cmfb under their instances
    in atalf_amp. The extracted atalf_amp is one flat cell, split by its nets.
    """
    if is_schematic(text):
        used = {}
        for model, (instance, _) in amp_parts(text).items():
            text, used[instance] = split_supply(text, model, BRANCHES[model])
        return text, used
    text, used = split_supply(text, "atalf_amp", flat_branches(schematic))
    return text, {"": used}


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
def sense_vectors(blocks, used):
    """Supply current vectors: {(instance, part or None, branch or None): name}."""
    vectors = {}
    for instance, block in blocks.items():
        vectors[(instance, None, None)] = f"i(v.xdut.vsupply_{instance})"
        if block == "amp":
            for part, branches in used.items():
                path = ".".join(word for word in ("xdut", instance, part) if word)
                for branch in branches:
                    vectors[(instance, part, branch)] = f"i(v.{path}.vsense_{branch})"
    return vectors


def power_deck(header, netlist, filter_body, vectors):
    with open(DECK) as handle:
        text = handle.read()
    title, body = text.split("\n", 1)
    body = substitute(body, r"^\.include\s+benches/filter_fixture\.inc\s*$", fixture_text(filter_body), DECK)
    names = ["v(phi2)", "v(vdd)", "i(vdd)", *vectors.values()]
    body = substitute(body, r"^\.save\s.*$", ".save " + " ".join(names), DECK)
    body = substitute(body, r"^wrdata\s.*$", f"wrdata {DATA} " + " ".join(names), DECK)
    return "\n".join([title.replace("ATALF tone:", "ATALF power:"), f".include {header}",
                      f".include {netlist}", body])


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def window(columns):
    """The tone bench's power window: the 80 periods that end at the last sample."""
    instants = phase_ends(columns, "v(phi2)")
    count = tone.SETTLING + tone.SAMPLES
    if instants.size < count:
        raise MeasureError(f"{instants.size} phase-2 ends, {count} needed")
    instants = instants[tone.SETTLING:count]
    period = np.median(np.diff(instants))
    return instants[-1] - tone.SAMPLES * period, instants[-1]


def branch_powers(columns, vectors, blocks):
    """Figures in mW: datasheet rows, the op-amps' remainder, their sum and the whole supply."""
    start, stop = window(columns)
    time, supply = columns["time"], columns["v(vdd)"]

    # a sense source carries the current that its block draws
    power = {key: tone.average_power(time, supply, -columns[name], start, stop) * 1e3
             for key, name in vectors.items()}
    whole = {instance: value for (instance, part, _), value in power.items() if part is None}
    branch = {}
    for (instance, part, name), value in power.items():
        if part is not None:
            branch[(instance, name)] = branch.get((instance, name), 0.0) + value

    figures = []
    for figure, block, name in ROWS:
        members = [instance for instance, kind in blocks.items() if kind == block]
        value = sum(whole[instance] if name is None else branch.get((instance, name), 0.0)
                    for instance in members)
        figures.append((figure, value))

    # wells, gates and capacitors on the op-amps' own vdd
    remainder = sum(whole[instance] - sum(value for (owner, _), value in branch.items() if owner == instance)
                    for instance, kind in blocks.items() if kind == "amp")
    figures.append(("amp_remainder_mw", remainder))
    total = sum(value for _, value in figures)
    supplied = tone.average_power(time, supply, columns["i(vdd)"], start, stop) * 1e3
    if abs(total - supplied) > SUM_TOLERANCE * abs(supplied):
        raise MeasureError(f"the branches give {total:.6g} mW of the {supplied:.6g} mW supplied")
    figures.append(("sum_mw", total))
    figures.append(("total_mw", supplied))
    return figures


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "PDK_ROOT"):
        if not os.environ.get(name):
            raise MeasureError(f"{name} is not set")
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        text = handle.read()
    schematic = ""
    for path in SCHEMATIC:
        with open(path) as handle:
            schematic += handle.read() + "\n"
    text, used = split_amp(text, schematic)
    netlist = os.path.join(folder, "split.spice")
    with open(netlist, "w") as handle:
        handle.write(text + "\n")

    body, blocks = split_filter(filter_text())
    vectors = sense_vectors(blocks, used)
    data = os.path.join(folder, DATA)
    if os.path.exists(data):
        os.remove(data)
    # signoff's own run limit applies
    run_deck(folder, "power", power_deck(os.environ["SIGNOFF_HEADER"], netlist, body, vectors), timeout=None)
    columns = read_wrdata(data, ["time", "v(phi2)", "v(vdd)", "i(vdd)", *vectors.values()])
    report(branch_powers(columns, vectors, blocks))


if __name__ == "__main__":
    main_guard(main)
