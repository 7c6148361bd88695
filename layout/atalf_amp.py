# =============================================================================
# atalf_amp.py : layout of the switched op-amp with its CMFB
# =============================================================================

import os
import sys

TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
sys.path.insert(0, os.path.join(TECH, "python"))
sys.path.insert(0, os.path.join(TECH, "python/pycell4klayout-api/source/python"))

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build/layout/atalf_amp.gds")
PNG = os.path.join(ROOT, "doc/plots/layout.png")

PORTS = ["inp", "inn", "outp", "outn", "on", "onb", "vbp", "vbn", "vbc", "vdd", "vss"]

# -----------------------------------------------------------------------------
# Op-amp devices (commit e900c41)
# -----------------------------------------------------------------------------
# name:        kind  w per unit  l  units  drain      gate       source
OPAMP = {
    "XMI1":        ("p",  2.0,   0.13,  1, "onlate",  "delay",   "vdd"),
    "XMI2":        ("n",  1.0,   0.13,  1, "onlate",  "delay",   "vss"),
    "XMI3":        ("p",  8.0,   0.13,  1, "onblate", "onlate",  "vdd"),
    "XMI4":        ("n",  4.0,   0.13,  1, "onblate", "onlate",  "vss"),
    "XMI5":        ("p",  8.0,   0.13,  1, "onlate2", "onblate", "vdd"),
    "XMI6":        ("n",  4.0,   0.13,  1, "onlate2", "onblate", "vss"),
    "XMI7":        ("p",  2.0,   0.13,  1, "onearly", "onb",     "vdd"),
    "XMI8":        ("n",  1.0,   0.13,  1, "onearly", "onb",     "vss"),
    "XMI9":        ("p",  4.0,   0.13,  1, "onbearly", "onearly", "vdd"),
    "XMI10":       ("n",  2.0,   0.13,  1, "onbearly", "onearly", "vss"),
    "XMI11":       ("p",  4.0,   0.13,  1, "sinkkick", "onblate", "vdd"),
    "XMI12":       ("n",  2.0,   0.13,  1, "sinkkick", "onblate", "vss"),
    "XMTAILSW":    ("p",  8.0,   0.13,  2, "tailsw",  "onblate", "vdd"),
    "XMTAILSWEARLY": ("p", 8.0,  0.13,  1, "tailsw",  "onbearly", "vdd"),
    "XMTAIL":      ("p",  4.0,   2.0,  15, "tail",    "vbp",     "tailsw"),
    "XMTAILGND":   ("n",  2.0,   0.13,  1, "tail",    "onblate", "tailground"),
    "XMTAILGNDEARLY": ("n", 2.0, 0.13,  1, "tailground", "onbearly", "vss"),
    "XMINP":       ("p",  8.0,   0.5,   8, "foldp",   "inp",     "tail"),
    "XMINN":       ("p",  8.0,   0.5,   8, "foldn",   "inn",     "tail"),
    "XMSINKSRC":   ("p",  4.0,   2.0,   2, "vbnloc",  "vbp",     "vdd"),
    "XMSINKTOP":   ("n",  9.0,   0.5,   3, "vbnloc",  "casc",    "sinkrefd"),
    "XMSINKREF":   ("n",  4.6,   1.4,   2, "sinkrefd", "vbnloc", "sinkref"),
    "XMSINKREFSW": ("n",  4.0,   0.13,  1, "sinkref", "vdd",     "vss"),
    "XMSINKP":     ("n",  4.6,   1.4,   8, "foldp",   "vbnloc",  "sinkp"),
    "XMSINKN":     ("n",  4.6,   1.4,   8, "foldn",   "vbnloc",  "sinkn"),
    "XMSINKSWP":   ("n",  7.0,   0.13,  2, "sinkp",   "onlate2", "vss"),
    "XMSINKSWN":   ("n",  7.0,   0.13,  2, "sinkn",   "onlate2", "vss"),
    "XMCASP":      ("n",  7.5,   0.5,   4, "firstp",  "casc",    "foldp"),
    "XMCASN":      ("n",  7.5,   0.5,   4, "firstn",  "casc",    "foldn"),
    "XMREPSRC":    ("p",  1.0,   1.0,   1, "casc",    "vbp",     "vdd"),
    "XMREPCAS":    ("n",  0.5,   0.5,   1, "casc",    "casc",    "repfold"),
    "XMREPSNK":    ("n",  6.4,   1.4,   1, "repfold", "vbnloc",  "repsink"),
    "XMREPSW":     ("n",  1.0,   0.13,  1, "repsink", "vdd",     "vss"),
    "XMLOADP":     ("p",  2.0,   2.0,   1, "firstp",  "vbp",     "loadp"),
    "XMLOADN":     ("p",  2.0,   2.0,   1, "firstn",  "vbp",     "loadn"),
    "XMCTRLP":     ("p",  8.0,   2.0,   2, "firstp",  "cmc",     "loadp"),
    "XMCTRLN":     ("p",  8.0,   2.0,   2, "firstn",  "cmc",     "loadn"),
    "XMLOADSWP":   ("p",  8.0,   0.13,  1, "loadp",   "onblate", "vdd"),
    "XMLOADSWN":   ("p",  8.0,   0.13,  1, "loadn",   "onblate", "vdd"),
    "XMDRVP":      ("n",  2.5,   0.13,  2, "outp",    "firstp",  "drivep"),
    "XMDRVN":      ("n",  2.5,   0.13,  2, "outn",    "firstn",  "driven"),
    "XMDRVSWP":    ("n",  6.0,   0.13,  4, "drivep",  "onlate2", "vss"),
    "XMDRVSWN":    ("n",  6.0,   0.13,  4, "driven",  "onlate2", "vss"),
    "XMSRCP":      ("p",  9.5,   1.0,   4, "outp",    "vbp",     "srcp"),
    "XMSRCN":      ("p",  9.5,   1.0,   4, "outn",    "vbp",     "srcn"),
    "XMSRCSWP":    ("p",  5.0,   0.13,  4, "srcp",    "onblate", "vdd"),
    "XMSRCSWN":    ("p",  5.0,   0.13,  4, "srcn",    "onblate", "vdd"),
    "XMPULLP":     ("p",  8.0,   0.13,  4, "outp",    "pullup",  "vdd"),
    "XMPULLN":     ("p",  8.0,   0.13,  4, "outn",    "pullup",  "vdd"),
    "XMPULLI1":    ("p",  1.0,   0.13,  1, "pullup",  "onblate", "vdd"),
    "XMPULLI2":    ("n",  0.3,   1.0,   1, "pullup",  "onblate", "vss"),
}

# -----------------------------------------------------------------------------
# CMFB devices
# -----------------------------------------------------------------------------
CMFB = {
    "XMRP":  ("n",  0.3,  0.13, 1, "platep",  "onb",     "vss"),
    "XMRM":  ("n",  0.3,  0.13, 1, "platem",  "onb",     "vss"),
    "XMRC":  ("n",  0.3,  0.13, 1, "platecm", "onb",     "vss"),
    "XMJP":  ("n",  0.3,  0.13, 1, "platep",  "on",      "sum"),
    "XMJM":  ("n",  0.3,  0.13, 1, "platem",  "on",      "sum"),
    "XMJC":  ("n",  0.3,  0.13, 1, "platecm", "on",      "sum"),
    "XMLP":  ("p",  1.0,  0.13, 1, "cmplate", "cmdelay", "vdd"),
    "XMLN":  ("n",  1.0,  0.13, 1, "cmplate", "cmdelay", "vss"),
    "XMA0":  ("p",  2.0,  1.0,  2, "cmtail",  "vbp",     "vdd"),
    "XMA1":  ("p", 16.0,  0.5,  4, "diodea",  "sum",     "cmtail"),
    "XMA2":  ("p", 16.0,  0.5,  4, "diodeb",  "vss",     "cmtail"),
    "XMA3":  ("n",  2.0,  1.0,  2, "diodea",  "diodea",  "vss"),
    "XMA4":  ("n",  2.0,  1.0,  2, "diodeb",  "diodeb",  "vss"),
    "XMA5":  ("n",  2.0,  1.0,  4, "cmc",     "diodeb",  "vss"),
    "XMA6":  ("n",  2.0,  1.0,  4, "mirror",  "diodea",  "vss"),
    "XMA7":  ("p",  2.0,  1.0,  4, "mirror",  "mirror",  "vdd"),
    "XMA8":  ("p",  2.0,  1.0,  4, "cmc",     "mirror",  "vdd"),
}

# name:   w     l     top end  bottom end
RESISTORS = {
    "XRD":   (0.5, 12.7, "onb",   "delay"),
    "XRDCM": (0.5, 38.0, "onb",   "cmdelay"),
    "XRZP":  (1.0, 12.6, "millerp", "firstp"),
    "XRZN":  (1.0, 12.6, "millern", "firstn"),
}

# name:   side  top plate  bottom plate
CAPACITORS = {
    "XCCP":  (28.3, "millerp", "outp"),
    "XCCN":  (28.3, "millern", "outn"),
    "XCCASC": (18.3, "casc",   "vss"),
    "XCD":   (5.8,  "delay",   "vss"),
    "XCSINKKICK": (5.8, "vbnloc", "sinkkick"),
    "XCDCM": (5.8,  "cmdelay", "vss"),
    "XCFP":  (3.65, "sum",     "outp"),
    "XCFN":  (3.65, "sum",     "outn"),
    "XCP":   (10.0, "platep",  "outp"),
    "XCM":   (10.0, "platem",  "outn"),
    "XCCM":  (10.0, "platecm", "cmplate"),
    "XCI1":  (10.0, "sum",     "cmc"),
    "XCI2":  (10.0, "sum",     "cmc"),
    "XCI3":  (10.0, "sum",     "cmc"),
    "XCI4":  (10.0, "sum",     "cmc"),
}

# -----------------------------------------------------------------------------
# Input pair quad and its cross-overs
# -----------------------------------------------------------------------------
# Each unit names the side its drain is wired to. The second row crosses over,
# so both sides have their centroid at the middle of the quad.
PAIR_QUAD = [
    [("XMINP", "foldp"), ("XMINP", "foldp"), ("XMINN", "foldn"), ("XMINN", "foldn"),
     ("XMINN", "foldn"), ("XMINN", "foldn"), ("XMINP", "foldp"), ("XMINP", "foldp")],
    [("XMINN", "foldn"), ("XMINN", "foldn"), ("XMINP", "foldp"), ("XMINP", "foldp"),
     ("XMINP", "foldp"), ("XMINP", "foldp"), ("XMINN", "foldn"), ("XMINN", "foldn")],
]

# -----------------------------------------------------------------------------
# Floor plan, bottom to top
# -----------------------------------------------------------------------------
# A row is a well (the net of its NWell, or None for the substrate) and its
# units in order. "tap" is a substrate or well tie, "dummy" a pair-sized unit
# tied to the well.
ROWS = [
    ("caps",  ["cc_array", "XRZP", "XRZN", "XRD", "XRDCM"]),
    ("caps",  ["XCCASC", "XCD", "XCDCM", "XCFP", "XCFN"]),
    (None,    ["tap", "XMDRVSWP", "XMDRVSWP", "XMDRVSWP", "XMDRVSWP", "tap",
               "XMDRVSWN", "XMDRVSWN", "XMDRVSWN", "XMDRVSWN", "tap",
               "XMDRVP", "XMDRVN", "XMDRVN", "XMDRVP", "tap",
               "XMSINKSWP", "XMSINKSWN", "XMSINKSWN", "XMSINKSWP", "XMREPSW", "XMSINKREFSW",
               "XMTAILGND", "XMTAILGNDEARLY", "tap", "XMCASP", "XMCASN", "XMCASN", "XMCASP", "XMREPCAS",
               "XMCASP", "XMCASN", "XMCASN", "XMCASP", "tap", "XMSINKTOP", "XMSINKTOP", "XMSINKTOP", "tap",
               "XMI2", "XMI4", "XMI6", "XMI8", "XMI10", "XMI12", "XMPULLI2", "tap"]),
    (None,    ["tap", "XMSINKP", "XMSINKN", "XMSINKN", "XMSINKP", "XMSINKP", "XMSINKN", "XMSINKN",
               "XMSINKP", "tap", "XMSINKREF", "XMREPSNK", "XMSINKREF", "tap", "XCSINKKICK", "tap",
               "XMSINKP", "XMSINKN", "XMSINKN", "XMSINKP", "XMSINKP", "XMSINKN", "XMSINKN", "XMSINKP", "tap"]),
    (None,    ["tap", "XMRP", "XMRM", "XMRC", "XMJP", "XMJM", "XMJC", "XMLN", "tap",
               "XMA6", "XMA5", "XMA6", "XMA5", "XMA3", "XMA4", "XMA4", "XMA3", "XMA5", "XMA6", "XMA5", "XMA6",
               "tap"]),
    ("vdd",   ["tap", "dummy", "quad0", "dummy", "tap"]),
    ("vdd",   ["tap", "dummy", "quad1", "dummy", "tap"]),
    ("vdd",   ["tap", "XMA0", "XMA1", "XMA2", "XMA2", "XMA1", "XMA1", "XMA2", "XMA2", "XMA1", "XMA0", "XMLP", "tap",
               "XMA7", "XMA8", "XMA7", "XMA8", "XMA8", "XMA7", "XMA8", "XMA7", "tap",
               "XMLOADSWP", "XMLOADP", "XMCTRLP", "XMCTRLN", "XMCTRLN", "XMCTRLP", "XMLOADN",
               "XMLOADSWN", "tap", "XMPULLI1", "XMI1", "XMI3", "XMI5", "XMI7", "XMI9", "XMI11", "tap"]),
    ("vdd",   ["tap"] + ["XMTAIL"] * 8 + ["tap"] + ["XMTAIL"] * 7 + ["tap", "XMTAILSW", "XMTAILSW",
               "XMTAILSWEARLY", "XMSINKSRC", "XMREPSRC", "XMSINKSRC", "tap", "XMSRCP", "XMSRCN", "XMSRCN",
               "XMSRCP", "XMSRCP", "XMSRCN", "XMSRCN", "XMSRCP", "tap"]),
    ("vdd",   ["tap", "XMSRCSWP", "XMSRCSWN", "XMSRCSWN", "XMSRCSWP", "XMSRCSWP", "XMSRCSWN",
               "XMSRCSWN", "XMSRCSWP", "tap", "XMPULLP", "XMPULLN", "XMPULLN", "XMPULLP", "XMPULLP",
               "XMPULLN", "XMPULLN", "XMPULLP", "tap"]),
    ("caps",  ["cmfb_array"]),
]

# Capacitor arrays: active units in the middle row, dummies all around.
CC_ARRAY = ["XCCP", "XCCN"]
CMFB_ARRAY = ["XCI1", "XCP", "XCI2", "XCCM", "XCI3", "XCM", "XCI4"]

# -----------------------------------------------------------------------------
# Rules and pitches (um)
# -----------------------------------------------------------------------------
GAP = 0.8          # Activ to Activ between units of a row
TRACK_PITCH = 0.7  # Metal3 tracks in a channel
TRUNK_PITCH = 0.7  # Metal4 trunks left of the rows
WIRE = 0.2         # signal tracks, trunks and straps
RAIL = 0.38        # vdd and vss tracks and trunks, under the wide-metal rule
CAP_GAP_X = 2.5    # MIM to MIM across a row of units
CAP_GAP_Y = 5.2    # MIM to MIM along a column, room for the plate tabs
TAB = 2.6          # plate tabs below each unit

L = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "metal2": (10, 0), "metal2_text": (10, 25), "metal3": (30, 0),
    "metal4": (50, 0), "metal5": (67, 0), "topmetal1": (126, 0),
}


class Drawing:
    """Layout, top cell and the pins collected while placing."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("atalf_amp")
        self.layers = {name: self.layout.layer(*ld) for name, ld in L.items()}
        self.pcells = {}
        self.pins = []  # (x, y, direction, net, row)

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layers[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def pcell(self, name, params, x, y):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        cell = self.pcells[key]
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
        return cell

    def via(self, bottom, top, x, y, cuts=1):
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": cuts, "vn_rows": cuts}
        self.pcell("via_stack", params, x, y)


def um(value):
    return f"{value:.3f}u".replace(".000u", "u")


# -----------------------------------------------------------------------------
# Units
# -----------------------------------------------------------------------------
def draw_mos(drawing, row, x, kind, w, l, drain, gate, source):
    """One-finger transistor: drains and sources go up, the gate goes down."""
    model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    drawing.pcell("nmos" if kind == "n" else "pmos", {"model": model, "w": um(w), "l": um(l), "ng": 1}, x, 0)

    # gate contact below the channel
    gate_x = x + 0.34 + l / 2
    half = max(l, 0.3) / 2
    drawing.box("gatpoly", x + 0.34, -0.35, x + 0.34 + l, -0.18)
    drawing.box("gatpoly", gate_x - half, -0.65, gate_x + half, -0.35)
    drawing.box("cont", gate_x - 0.08, -0.58, gate_x + 0.08, -0.42)
    drawing.box("metal1", gate_x - 0.18, -0.65, gate_x + 0.18, -0.35)
    drawing.via("Metal1", "Metal2", gate_x, -0.5)
    drawing.pins.append((gate_x, -0.5, "down", gate, row))

    # source and drain strips, via at the top end
    for strip_x, net in ((x + 0.15, source), (x + l + 0.53, drain)):
        drawing.box("metal1", strip_x - 0.145, w - 0.36, strip_x + 0.145, w)
        drawing.via("Metal1", "Metal2", strip_x, w - 0.105)
        drawing.pins.append((strip_x, w - 0.105, "up", net, row))
    return l + 0.68, w


def draw_tap(drawing, row, x, well):
    """Well or substrate tie, 1 um wide, strapped up to its rail."""
    net = "vss" if well is None else well
    drawing.pcell("ptap1" if well is None else "ntap1", {"w": "1u", "l": "2u"}, x, 0)
    drawing.via("Metal1", "Metal2", x + 0.5, 1.7)
    drawing.pins.append((x + 0.5, 1.7, "up", net, row))
    return 1.0, 2.0


def draw_resistor(drawing, row, x, w, l, top, bottom):
    drawing.pcell("rppd", {"model": "res_rppd", "w": um(w), "l": um(l), "b": "0"}, x, 0)
    drawing.via("Metal1", "Metal2", x + w / 2, l + 0.28)
    drawing.via("Metal1", "Metal2", x + w / 2, -0.28)
    drawing.pins.append((x + w / 2, l + 0.28, "up", top, row))
    drawing.pins.append((x + w / 2, -0.28, "down", bottom, row))
    return w + 0.4, l + 0.43  # salicide block spacing


def draw_capacitor(drawing, row, x, y, side, top, bottom, active=True):
    """MIM unit with its plate tabs below; a dummy has its plates shorted to vss."""
    cell = drawing.pcell("cmim", {"model": "cap_cmim", "w": um(side), "l": um(side)}, x, y)

    # The top plate's strap runs down from inside the PCell's own TopMetal1 at
    # its full width, which leaves no notch near the MIM.
    plate = cell.dbbox_per_layer(drawing.layers["topmetal1"])
    top_x = x + plate.center().x
    via_y = y - 0.6 - TAB + 0.9
    drawing.box("topmetal1", x + plate.left, y + plate.bottom + 1.0, x + plate.right, y - 0.6 - TAB)
    if not active:
        # A floating dummy leaves a node with no DC path in the extracted
        # netlist, so its shorted plates are tied to vss. The strap runs down
        # at the unit's right edge, clear of the active units' straps.
        tie_x = x + side - 0.6
        drawing.box("metal5", top_x - 0.8, y - 0.6, tie_x + 0.6, y - 0.6 - TAB)
        drawing.via("Metal5", "TopMetal1", top_x, via_y)
        drawing.via("Metal2", "Metal5", tie_x, via_y + 1.0, cuts=2)
        drawing.pins.append((tie_x, via_y + 1.0, "down", "vss", row))
        return
    drawing.box("metal5", x - 0.6, y - 0.6, x + 0.4, y - 0.6 - TAB)
    drawing.via("Metal2", "Metal5", x - 0.1, via_y, cuts=2)
    drawing.via("Metal2", "TopMetal1", top_x, via_y, cuts=2)
    drawing.pins.append((x - 0.1, via_y, "down", bottom, row))
    drawing.pins.append((top_x, via_y, "down", top, row))


def draw_array(drawing, row, x, names):
    """Active units in the middle row, one ring of dummy units around them."""
    side = CAPACITORS[names[0]][0]
    assert all(CAPACITORS[name][0] == side for name in names), names
    pitch_x, pitch_y = side + CAP_GAP_X, side + CAP_GAP_Y
    columns = len(names) + 2
    base = TAB + 0.6
    for column in range(columns):
        for level in range(3):
            cx, cy = x + 0.6 + column * pitch_x, base + level * pitch_y
            name = names[column - 1] if level == 1 and 0 < column < columns - 1 else None
            if name is None:
                draw_capacitor(drawing, row, cx, cy, side, None, None, active=False)
            else:
                _, top, bottom = CAPACITORS[name]
                draw_capacitor(drawing, row, cx, cy, side, top, bottom)
    return columns * pitch_x - CAP_GAP_X + 1.2, base + 2 * pitch_y + side


def draw_single_capacitor(drawing, row, x, name):
    side, top, bottom = CAPACITORS[name]
    draw_capacitor(drawing, row, x + 0.6, TAB + 0.6, side, top, bottom)
    return side + CAP_GAP_X - GAP + 0.6, TAB + 0.6 + side


# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------
def unit_queue():
    """Units of every transistor still to be placed, by device name."""
    queue = {}
    for table in (OPAMP, CMFB):
        for name, (kind, w, l, units, drain, gate, source) in table.items():
            queue[name] = [(kind, w, l, drain, gate, source)] * units
    return queue


def draw_row(drawing, row, well, entries, queue):
    """Place one row at y = 0 of its own frame; returns its width and height."""
    x, height = 0.0, 0.0
    for entry in entries:
        if entry == "tap":
            width, top = draw_tap(drawing, row, x, well)
        elif entry == "dummy":
            kind, w, l = OPAMP["XMINP"][:3]
            width, top = draw_mos(drawing, row, x, kind, w, l, well, well, well)
        elif entry.startswith("quad"):
            width, top = 0.0, 0.0
            for device, drain in PAIR_QUAD[int(entry[4:])]:
                kind, w, l, _, gate, source = queue[device].pop()
                step, top = draw_mos(drawing, row, x + width, kind, w, l, drain, gate, source)
                width += step + GAP
            width -= GAP
        elif entry == "cc_array":
            width, top = draw_array(drawing, row, x, CC_ARRAY)
        elif entry == "cmfb_array":
            width, top = draw_array(drawing, row, x, CMFB_ARRAY)
        elif entry in RESISTORS:
            width, top = draw_resistor(drawing, row, x, *RESISTORS[entry])
        elif entry in CAPACITORS:
            width, top = draw_single_capacitor(drawing, row, x, entry)
        else:
            width, top = draw_mos(drawing, row, x, *queue[entry].pop())
        x += width + GAP
        height = max(height, top)
    width = x - GAP
    if well is not None:
        drawing.box("nwell", -0.8, -1.0, width + 0.8, height + 0.5)
    return width, height


# -----------------------------------------------------------------------------
# Channels, tracks and trunks
# -----------------------------------------------------------------------------
def track_width(net):
    return RAIL if net in ("vdd", "vss") else WIRE


def route(drawing, rows, trunk_nets):
    """Straps on Metal2 from every pin to its net's track on Metal3 in the
    channel beside the row, tracks to the net's trunk on Metal4 on the left."""
    trunk_x = {net: -2.0 - TRUNK_PITCH * index for index, net in enumerate(trunk_nets)}
    trunk_span = {}
    labelled = set()
    for channel in rows:
        for net, y in channel["tracks"].items():
            pins = [pin for pin in channel["pins"] if pin[3] == net]
            xs = [pin[0] for pin in pins]
            if net in trunk_x:
                xs.append(trunk_x[net])
                low, high = trunk_span.get(net, (y, y))
                trunk_span[net] = (min(low, y), max(high, y))
                drawing.via("Metal3", "Metal4", trunk_x[net], y)
            half = track_width(net) / 2
            drawing.box("metal3", min(xs) - 0.15, y - half, max(xs) + 0.15, y + half)
            for x, pin_y, _, _ in pins:
                drawing.box("metal2", x - WIRE / 2, pin_y, x + WIRE / 2, y)
                drawing.via("Metal2", "Metal3", x, y)
                if net in PORTS and net not in labelled:
                    text = db.DText(net, db.DTrans(db.DVector(x, (pin_y + y) / 2)))
                    drawing.top.shapes(drawing.layers["metal2_text"]).insert(text)
                    labelled.add(net)
    for net, (low, high) in trunk_span.items():
        half = track_width(net) / 2
        drawing.box("metal4", trunk_x[net] - half, low - 0.15, trunk_x[net] + half, high + 0.15)
    # Ports that no device uses still get a labelled pad.
    spare_x = min(trunk_x.values(), default=0.0) - 2.0
    for index, net in enumerate(net for net in PORTS if net not in labelled):
        y = 1.0 + 2.0 * index
        drawing.box("metal2", spare_x - 0.3, y - 0.3, spare_x + 0.3, y + 0.3)
        text = db.DText(net, db.DTrans(db.DVector(spare_x, y)))
        drawing.top.shapes(drawing.layers["metal2_text"]).insert(text)


def build():
    drawing = Drawing()
    queue = unit_queue()
    channels = []
    y = 0.0
    for index, (well, entries) in enumerate(ROWS):
        frame = Drawing()
        frame.pcells = drawing.pcells
        frame.layout = drawing.layout
        frame.top = drawing.layout.create_cell(f"row{index}")
        frame.layers = drawing.layers
        width, height = draw_row(frame, index, None if well == "caps" else well, entries, queue)

        below = sorted({pin[3] for pin in frame.pins if pin[2] == "down"})
        above = sorted({pin[3] for pin in frame.pins if pin[2] == "up"})
        lowest = min([pin[1] for pin in frame.pins if pin[2] == "down"] + [-1.0])
        base = y + TRACK_PITCH * len(below) + 1.0 - lowest + 0.6
        tracks_below = {net: y + 0.5 + TRACK_PITCH * i for i, net in enumerate(below)}
        top = base + height + 1.0
        tracks_above = {net: top + TRACK_PITCH * i for i, net in enumerate(above)}
        y = top + TRACK_PITCH * len(above) + 1.2

        drawing.top.insert(db.DCellInstArray(frame.top.cell_index(), db.DTrans(db.DVector(0, base))))
        shifted = [(x, pin_y + base, side, net) for x, pin_y, side, net, _ in frame.pins]
        channels.append({"tracks": tracks_below, "pins": [p for p in shifted if p[2] == "down"]})
        channels.append({"tracks": tracks_above, "pins": [p for p in shifted if p[2] == "up"]})

    left = {name: units for name, units in queue.items() if units}
    if left:
        raise SystemExit(f"units not placed: {left}")

    seen = {}
    for channel in channels:
        for net in channel["tracks"]:
            seen[net] = seen.get(net, 0) + 1
    trunk_nets = sorted(net for net, count in seen.items() if count > 1)
    route(drawing, channels, trunk_nets)
    drawing.top.flatten(True)
    return drawing


def write_png(layout, path):
    """Small picture of the drawn cell for the datasheet."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(layout, False)
    view.max_hier()
    view.add_missing_layers()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    view.save_image(path, int(800 * box.width() / box.height()) + 20, 820)


def main():
    drawing = build()
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    drawing.layout.write(GDS)
    box = drawing.top.dbbox()
    print(f"atalf_amp: {box.width():.1f} x {box.height():.1f} um, {GDS}")
    if "--png" in sys.argv:
        write_png(drawing.layout, PNG)


if __name__ == "__main__":
    main()
