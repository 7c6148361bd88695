# =============================================================================
# netlist.py : subcircuit reader for capacitor and switch tracing
# =============================================================================

import re

from measure.wave import MeasureError

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
PINS = {"cap_cmim": 2, "cparasitic": 2, "sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 3}
CAP_AREA = {"typ": 1.5e-3, "wcs": 1.1 * 1.5e-3, "bcs": 0.9 * 1.5e-3}   # F/m2


def number(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise MeasureError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    return value * SUFFIXES.get(match.group(2) or "", 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def instance_words(line):
    """An instance line as written name, lower-case nodes and model, and its key=value words."""
    words = line.split()
    plain = [word.lower() for word in words[1:] if "=" not in word]
    params = [word for word in words[1:] if "=" in word]
    return words[0], plain[:-1], plain[-1], params


def subcircuit(text, name):
    """Instances of one subcircuit: (instance, nodes, model, parameters)."""
    body = None
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            body = []
            ports = [word.lower() for word in words[2:] if "=" not in word]
            continue
        if body is not None and words[0].lower().startswith(".ends"):
            return ports, body
        if body is not None and words[0][0].lower() == "x":
            instance, nodes, model, assignments = instance_words(line)
            params = {key.lower(): value for key, value in (word.split("=", 1) for word in assignments)}
            if model in PINS and len(nodes) != PINS[model]:
                raise MeasureError(f"{instance}: {len(nodes)} pins on {model}")
            body.append((instance.lower(), nodes, model, params))
    raise MeasureError(f"no subcircuit {name} in the netlist")


def cmim_farad(params, corner_cap):
    if corner_cap not in CAP_AREA:
        raise MeasureError(f"unknown capacitor corner {corner_cap!r}")
    return CAP_AREA[corner_cap] * number(params["w"]) * number(params["l"])
