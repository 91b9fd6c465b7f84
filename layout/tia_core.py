import os
import re
import sys

import pya

# DEVICE SIZES, matched to build/netlist/tia_core.spice (W and L in um, ng fingers)
UNIT = {"nmos": (10, 0.13, 4), "pmos": (20, 0.13, 8)}  # one main unit and the replica, drawn as two halves
MAIN_UNITS = 7
SWITCHES = {
    "MDP": ("pmos", 140, 0.13, 56),
    "MDHN": ("nmos", 20, 0.13, 8),
    "MDHP": ("pmos", 14, 0.13, 6),
    "MTGN": ("nmos", 45, 0.13, 18),
    "MTGP": ("pmos", 80, 0.13, 32),
    "MIP": ("pmos", 4, 0.13, 2),
    "MIN": ("nmos", 2, 0.13, 1),
    "MILP": ("pmos", 8, 0.13, 4),
    "MILN": ("nmos", 4, 0.13, 2),
}
RESISTORS = {"RDL": (4, 0.5), "RDH": (1, 0.5), "RFL": (2, 2.25), "RFH": (2, 6.4), "RR": (1, 7),
             "RHI": (0.5, 19.5)}  # rppd w, l
CAPACITORS = {"CFL": (10, 10, "in", "nl"), "CHI": (8, 8, "hif", "vss")}  # cmim w, l, top plate, bottom plate
MOS_CAPACITORS = {  # kind, W, L, ng, gate; drain, source and bulk on the supply of their kind
    "MCLN": ("nmos", 10, 5, 2, "hil"),
    "MCLP": ("pmos", 10, 5, 2, "hil"),
    "MCBN": ("nmos", 10, 5, 2, "hib"),
    "MCBP": ("pmos", 10, 5, 2, "hib"),
}

# CONNECTIONS
INVERTERS = {"main": ("tia_o", "gi"), "replica": ("rep_o", "rep_g")}  # drains, gates
SOURCES = {"nmos": "vss", "pmos": "vtia"}
CAP_SUPPLIES = {"nmos": "vss", "pmos": "vdd"}
# switches: even diffusion columns, odd columns, gate
SWITCH_NETS = {
    "MDP": ("nd", "in", "hil"),
    "MDHN": ("nd2", "in", "vdd"),
    "MDHP": ("nd2", "in", "vss"),
    "MTGN": ("nl", "tia_o", "hib"),
    "MTGP": ("nl", "tia_o", "hil"),
    "MIP": ("vdd", "hib", "hif"),
    "MIN": ("vss", "hib", "hif"),
    "MILP": ("vdd", "hil", "hib"),
    "MILN": ("vss", "hil", "hib"),
}
RESISTOR_NETS = {"RDL": ("nd", "g"), "RDH": ("nd2", "g"), "RFL": ("in", "nl"), "RFH": ("in", "tia_o"),
                 "RR": ("rep_o", "rep_fb"), "RHI": ("hi", "hif")}
WELL_TIES = {"MDP": "nd", "MDHP": "nd2", "MTGP": "nl", "MIP": "vdd", "MILP": "vdd"}  # bulk of each PMOS switch

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "build/netlist/tia_core.spice")
GDS = os.path.join(ROOT, "build/layout/tia_core.gds")
PNG = os.path.join(ROOT, "doc/img/tia_core_layout.png")


# NETLIST CHECK
# The dicts above are drawn as they stand, so a size or a net changed in the schematic alone would
# only show later as an LVS mismatch. Compare them with xschem's netlist before drawing.
def microns(value):
    match = re.fullmatch(r"([0-9.eE+-]+)([unm]?)", value)
    return float(match.group(1)) * {"": 1e6, "u": 1.0, "n": 1e-3, "m": 1e3}[match.group(2)]


def read_netlist(path):
    lines, devices = [], {}
    for raw in open(path):
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        devices[words[0][1:]] = (nodes[-1], nodes[:-1], params)
    return devices


def check_netlist(path):
    if not os.path.exists(path):
        return [f"{path} is missing: run make netlist first"]
    problems = []

    def sizes(name, params, wanted, keys):
        found = [microns(params.get(key, "0")) if key in ("w", "l") else float(params.get(key, "1"))
                 for key in keys]
        if any(abs(a - b) > 1e-6 for a, b in zip(found, wanted)):
            problems.append(f"{name}: {keys} = {found} in the netlist, {list(wanted)} in the script")

    units = {(kind, role): 0 for kind in UNIT for role in INVERTERS}
    drawn = set(SWITCHES) | set(RESISTORS) | set(CAPACITORS) | set(MOS_CAPACITORS)
    for name, (model, nodes, params) in read_netlist(path).items():
        drawn.discard(name)
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            kind = model[-4:]
            drain, gate, source, bulk = nodes
            if name in SWITCHES:
                even, odd, control = SWITCH_NETS[name]
                body = WELL_TIES.get(name, "vss") if kind == "pmos" else "vss"
                if SWITCHES[name][0] != kind or {drain, source} != {even, odd} or (gate, bulk) != (control, body):
                    problems.append(f"{name}: {model} {nodes} in the netlist, {SWITCHES[name][0]} "
                                    f"{even}/{odd} gate {control} bulk {body} in the script")
                sizes(name, params, SWITCHES[name][1:] + (1,), ("w", "l", "ng", "m"))
                continue
            if name in MOS_CAPACITORS:
                wanted, w, l, ng, control = MOS_CAPACITORS[name]
                supply = CAP_SUPPLIES[wanted]
                if wanted != kind or (drain, gate, source, bulk) != (supply, control, supply, supply):
                    problems.append(f"{name}: {model} {nodes} in the netlist, {wanted} gate {control} "
                                    f"on {supply} in the script")
                sizes(name, params, (w, l, ng, 1), ("w", "l", "ng", "m"))
                continue
            role = next((r for r, nets in INVERTERS.items() if nets == (drain, gate)), None)
            if role is None or source != SOURCES[kind] or bulk != SOURCES[kind]:
                problems.append(f"{name}: {model} {nodes} is neither a switch nor an inverter unit of the script")
                continue
            units[(kind, role)] += 1
            sizes(name, params, UNIT[kind] + (1,), ("w", "l", "ng", "m"))
        elif model == "rppd" and name in RESISTORS:
            if set(nodes[:2]) != set(RESISTOR_NETS[name]) or nodes[2] != "vss":
                problems.append(f"{name}: {nodes} in the netlist, {RESISTOR_NETS[name]} in the script")
            sizes(name, params, RESISTORS[name] + (0, 1), ("w", "l", "b", "m"))
        elif model == "cap_cmim" and name in CAPACITORS:
            if tuple(nodes) != CAPACITORS[name][2:]:
                problems.append(f"{name}: plates {nodes} in the netlist, {CAPACITORS[name][2:]} in the script")
            sizes(name, params, CAPACITORS[name][:2] + (1,), ("w", "l", "m"))
        else:
            problems.append(f"{name}: {model} {nodes} is not drawn by the script")
    problems += [f"{name}: drawn by the script, not in the netlist" for name in sorted(drawn)]
    for (kind, role), count in units.items():
        wanted = MAIN_UNITS if role == "main" else 1
        if count != wanted:
            problems.append(f"{count} {role} {kind} units in the netlist, {wanted} in the script")
    return problems


problems = check_netlist(NETLIST)
if problems:
    for problem in problems:
        print(f"tia_core.py: {problem}", file=sys.stderr)
    print("tia_core.py: the device dicts do not match the schematic", file=sys.stderr)
    sys.exit(1)

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("tia_core")

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "pSD": (14, 0),
          "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0), "M4": (50, 0),
          "V4": (66, 0), "M5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0)}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
METALS = ["M1", "M2", "M3", "M4", "M5"]
VIAS = ["V1", "V2", "V3", "V4"]


# DRAWING HELPERS
def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(name, x1, y1, x2, y2, width=0.4):
    half = width / 2
    rect(top, name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def stack(cell, x, y, low, high, cuts=1, across=False, base=True):
    """Vias from metal `low` up to metal `high` (1..5), `cuts` of them a level, in a column (or a row
    with across set), with a pad on every metal of the stack (on `low` too unless base is cleared)."""
    offsets = [(k - (cuts - 1) / 2) * 0.41 for k in range(cuts)]
    along = max(offsets) + 0.15 if cuts > 1 else 0.195
    half_x, half_y = (along, 0.195) if across else (0.195, along)
    for level in range(low if base else low + 1, high + 1):
        rect(cell, METALS[level - 1], x - half_x, y - half_y, x + half_x, y + half_y)
    for level in range(low, high):
        for offset in offsets:
            cx, cy = (x + offset, y) if across else (x, y + offset)
            rect(cell, VIAS[level - 1], cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)


def label(name, metal, x, y):
    number = LAYERS[metal][0]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(name, x, y))
    top.shapes(layout.layer(number, 2)).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))


def shapes_of(cell, name):
    boxes = set()
    iterator = cell.begin_shapes_rec(layer[name])
    while not iterator.at_end():
        box = iterator.shape().dbbox().transformed(iterator.dtrans())
        boxes.add((round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)))
        iterator.next()
    return sorted(boxes)


def cut_contacts(cell, columns, stubs):
    """Replace the flattened PCell's full-height column contacts by the stubs given per column,
    each (contact centres, Metal1 bottom, Metal1 top)."""
    for index in (layer["Cont"], layer["M1"], layout.layer(8, 2)):
        cell.shapes(index).clear()
    for x, (ys, low, high) in zip(columns, stubs):
        for y in ys:
            rect(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        rect(cell, "M1", x - 0.08, low, x + 0.08, high)


def pcell_device(name, kind, w, l, ng):
    """The kit's PCell in a cell of its own; returns the cell, its active, finger width, columns and gates."""
    cell = layout.create_cell(name)
    pcell = layout.create_cell(kind, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng})
    active = max(shapes_of(pcell, "Activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    wf = active[3] - active[1]  # the PCell's finger width, on its grid
    columns = sorted({(b[0] + b[2]) / 2 for b in shapes_of(pcell, "M1") if b[3] - b[1] > 0.9 * wf})
    gates = [b for b in shapes_of(pcell, "GatPoly") if abs(b[2] - b[0] - l) < 1e-3]
    assert len(columns) == ng + 1 and len(gates) == ng, name
    cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(0, 0)))
    return cell, active, wf, columns, gates


def resistor(name, turn, left, centre_y):
    """The rppd of `name` with its box's left edge at `left` and its body centred on `centre_y`,
    turned by `turn` (R0 or R90); returns its two Metal1 heads, ordered left to right or bottom to top."""
    w, l = RESISTORS[name]
    cell = layout.create_cell("rppd", "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "b": "0"})
    rotation = pya.DTrans(turn, pya.DVector(0, 0))
    box = cell.dbbox().transformed(rotation)
    body = pya.DBox(0, 0, w, l).transformed(rotation)
    trans = pya.DTrans(turn, pya.DVector(left - box.left, centre_y - body.center().y))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    heads = [pya.DBox(*end).transformed(trans) for end in shapes_of(cell, "M1")]
    return sorted(heads, key=lambda b: (b.left, b.bottom)), box.moved(trans.disp)


# MOS CELL
# A device cell holds the kit's PCell with its wiring in local coordinates: active from y = 0 to the
# finger width wf, the gates joined by a poly bar above it, straps on Metal2 over the active and over
# the poly bar. Even columns are strapped next to the gate, odd ones on the far side: in the inverters
# the source strap then lies between g and tia_o.
# With half set, even columns keep their contacts in the half next to the gate and odd ones in the far
# half. Full-height Metal1 columns of alternate nets couple about 0.1 fF per um of width, which put
# 16 to 21 fF from tia_o on each supply.
def mos_cell(name, kind, w, l, ng, dummy=False, half=False):
    cell, active, wf, columns, gates = pcell_device(name, kind, w, l, ng)
    bottom = active[1]
    bands = {"even": (wf - 0.75, wf - 0.45), "odd": (0.25, 0.55), "gate": (wf + 0.18, wf + 0.48)}
    if half:
        cell.flatten(True)
        pitch = 0.475
        count = int(((active[3] - bottom) / 2 - 0.07) // pitch) + 1  # contacts that fit in half the finger
        near = ([wf - 0.15 - pitch * k for k in range(count)], min(wf - 0.30 - pitch * (count - 1), bands["even"][0]),
                wf)
        # The drains keep one contact only, because their resistance does not degenerate the stage
        # and 42 drain columns share the output current.
        far = ([bottom + 0.15], min(bottom, bands["odd"][0]), bottom + 0.30)
        cut_contacts(cell, columns, [near if index % 2 == 0 else far for index in range(len(columns))])

    # poly bar and gate strap
    centres = [(g[0] + g[2]) / 2 for g in gates]
    # The poly bar joins the fingers; Metal1 only where it meets the strap, to keep g small.
    rect(cell, "GatPoly", centres[0] - 0.15, wf + 0.18, centres[-1] + 0.15, wf + 0.48)
    left, right = active[0], active[2]
    rect(cell, "M2", left, wf + 0.18, right, wf + 0.48)
    for x in centres[::4]:
        rect(cell, "Cont", x - 0.08, wf + 0.25, x + 0.08, wf + 0.41)
        rect(cell, "M1", x - 0.18, wf + 0.20, x + 0.18, wf + 0.46)
        rect(cell, "V1", x - 0.095, wf + 0.235, x + 0.095, wf + 0.425)

    # diffusion straps
    # The source strap keeps 1.2 um from the drain strap and 0.6 um from the gate strap, because a
    # femtofarad on tia_o costs several times more bandwidth than one on g.
    near, far = sum(bands["even"]) / 2, sum(bands["odd"]) / 2
    for index, x in enumerate(columns):
        y = near if (dummy or index % 2 == 0) else far
        rect(cell, "M1", x - 0.11, y - 0.15, x + 0.11, y + 0.15)
        rect(cell, "V1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, "M2", columns[0] - 0.15, bands["even"][0], columns[-1] + 0.15, bands["even"][1])
    if dummy:
        middle = (active[0] + active[2]) / 2
        rect(cell, "M2", middle - 0.2, bands["even"][0], middle + 0.2, bands["gate"][1])
    else:
        rect(cell, "M2", columns[0] - 0.15, bands["odd"][0], columns[-1] + 0.15, bands["odd"][1])

    return {"cell": cell, "wf": wf, "columns": columns, "active": active,
            "width": active[2] - active[0], "bands": bands}


# SPLIT SWITCH CELL
# A switch across R_F or across L_G: every femtofarad between its two sides bypasses the element it
# switches. Full-height Metal1 columns of alternate nets couple about 0.1 fF per um of width, so the
# PCell's contacts are cut back: even columns keep theirs at the bottom and leave on a Metal1 strap
# below the active, odd columns keep theirs at the top and leave on a Metal1 strap above it. The
# gates run down past the even strap to a poly bar, so that the odd side crosses no gate.
MIDDLE_GAP = 0.8  # between the halves of a pair, which share the odd strap in it


def split_cell(name, kind, w, l, ng, cuts=1):
    cell, active, wf, columns, gates = pcell_device(name, kind, w, l, ng)
    cell.flatten(True)

    # contacts and straps
    middle = wf + MIDDLE_GAP / 2
    bands = {"even": (-0.55, -0.25), "odd": (middle - 0.15, middle + 0.15), "gate": (-1.15, -0.85)}
    low_cuts = [0.15 + 0.37 * k for k in range(cuts)]
    high_cuts = [wf - 0.15 - 0.37 * k for k in range(cuts)]
    bottom = (low_cuts, bands["even"][0], low_cuts[-1] + 0.15)
    upper = (high_cuts, high_cuts[-1] - 0.15, bands["odd"][1])
    cut_contacts(cell, columns, [bottom if index % 2 == 0 else upper for index in range(len(columns))])
    for low, high in (bands["even"], bands["odd"]):
        rect(cell, "M1", active[0], low, active[2], high)

    # gates on to the poly bar
    centres = [(g[0] + g[2]) / 2 for g in gates]
    for x in centres:
        rect(cell, "GatPoly", x - l / 2, bands["gate"][0], x + l / 2, 0)
    low, high = bands["gate"]
    # The gate is static, so the poly bar alone carries it and one contact at its left end meets the
    # Metal2 jog. A Metal2 strap along the bar put about 1.5 fF more on the range TG's far side.
    rect(cell, "GatPoly", centres[0] - 0.15, low, centres[-1] + 0.15, high)
    rect(cell, "M2", active[0], low, centres[0] + 0.2, high)
    for x in centres[:1]:
        rect(cell, "Cont", x - 0.08, low + 0.07, x + 0.08, high - 0.07)
        rect(cell, "M1", x - 0.18, low + 0.02, x + 0.18, high - 0.02)
        rect(cell, "V1", x - 0.095, low + 0.055, x + 0.095, high - 0.055)

    return {"cell": cell, "wf": wf, "columns": columns, "active": active,
            "width": active[2] - active[0], "bands": bands}


# MOS CAPACITOR CELL
# The PCell keeps its full-height diffusion columns, since every one of them is on the supply. They
# run down to a Metal1 strap below the active; the gates are joined by a poly bar above it, contacted
# along its whole length, with a Metal2 strap over it.
def mos_capacitor(name):
    kind, w, l, ng, _ = MOS_CAPACITORS[name]
    cell, active, wf, columns, gates = pcell_device(name.lower(), kind, w, l, ng)
    bands = {"gate": (wf + 0.18, wf + 0.52), "supply": (-0.85, -0.45), "active": (active[1], active[3])}
    low, high = bands["gate"]
    left, right = gates[0][0], gates[-1][2]
    rect(cell, "GatPoly", left, low, right, high)
    rect(cell, "M1", left, low + 0.04, right, high - 0.04)
    rect(cell, "M2", active[0], low, active[2], high)
    count = int((right - left - 0.3) // 0.5) + 1
    for k in range(count):
        x = left + 0.15 + 0.08 + k * 0.5
        rect(cell, "Cont", x - 0.08, low + 0.09, x + 0.08, high - 0.09)
        if k % 2 == 0:
            rect(cell, "V1", x - 0.095, low + 0.075, x + 0.095, high - 0.075)
    low, high = bands["supply"]
    for x in columns:
        rect(cell, "M1", x - 0.08, low, x + 0.08, active[1] + 0.1)
    rect(cell, "M1", active[0], low, active[2], high)
    return {"cell": cell, "wf": wf, "active": active, "bands": bands}


def place_turned(device, rotation, local, target):
    """Insert the device cell turned by `rotation`, its local point `local` at `target`; returns the
    transformation."""
    turned = pya.DTrans(rotation, pya.DVector(0, 0)) * pya.DPoint(*local)
    trans = pya.DTrans(rotation, pya.DVector(target[0] - turned.x, target[1] - turned.y))
    top.insert(pya.DCellInstArray(device["cell"].cell_index(), trans))
    return trans


class Placed:
    """A device cell placed at (x, y), mirrored about its active's mid-line when flip is set."""

    def __init__(self, device, x, y, flip=False):
        self.device, self.x, self.y, self.flip = device, x, y, flip
        wf = device["wf"]
        trans = pya.DTrans(pya.DTrans.M0, pya.DVector(x, y + wf)) if flip else pya.DTrans(x, y)
        top.insert(pya.DCellInstArray(device["cell"].cell_index(), trans))
        self.trans = trans
        active = device["active"]
        self.left, self.right = x + active[0], x + active[2]
        self.top = y + wf
        self.centre = ((self.left + self.right) / 2, y + wf / 2)

    def band(self, which):
        wf = self.device["wf"]
        low, high = self.device["bands"][which]
        if self.flip:
            low, high = wf - high, wf - low
        return self.y + low, self.y + high

    def column_x(self, index):
        return self.x + self.device["columns"][index]


wells = {}  # drawn n-wells by net


def well(net, x1, y1, x2, y2):
    rect(top, "NWell", x1, y1, x2, y2)
    wells.setdefault(net, []).append(pya.DBox(x1, y1, x2, y2))


# INVERTER ROWS
# Each polarity is one row: a dummy, seven main halves, the replica's two halves, seven main halves,
# a dummy. The replica sits in the middle, so both inverters share one centroid.
PITCH = 2.7
NMOS_Y, PMOS_Y = 0.0, 4.6
halves = {}
for kind in ("nmos", "pmos"):
    w, l, ng = UNIT[kind]
    assert ng % 2 == 0, "a unit splits into two halves of equal fingers"
    halves[kind] = mos_cell(f"{kind}_half", kind, w / 2, l, ng // 2, half=True)
    halves[kind + "_dummy"] = mos_cell(f"{kind}_dummy", kind, w / 2, l, ng // 2, dummy=True)
# both rows are drawn on one grid of straps, which needs one finger width
assert abs(halves["nmos"]["wf"] - halves["pmos"]["wf"]) < 1e-6, "the two rows' fingers differ in width"

SLOTS = ["dummy"] + ["main"] * MAIN_UNITS + ["replica"] * 2 + ["main"] * MAIN_UNITS + ["dummy"]
rows = {"nmos": [], "pmos": []}
for kind, y, flip in (("nmos", NMOS_Y, False), ("pmos", PMOS_Y, True)):
    for slot, role in enumerate(SLOTS):
        device = halves[kind + "_dummy"] if role == "dummy" else halves[kind]
        x = PITCH * slot + PITCH / 2 - device["width"] / 2 - device["active"][0]
        rows[kind].append((role, Placed(device, x, y, flip)))

row_left = rows["pmos"][0][1].left
row_right = rows["pmos"][-1][1].right
row_length = round(row_right - row_left + 0.6, 2)
WF = halves["nmos"]["wf"]

# sources and taps
for kind, placed_row in rows.items():
    low, high = placed_row[0][1].band("even")
    rect(top, "M2", row_left - 0.3, low, row_right + 0.3, high)
    outward = -1 if kind == "nmos" else 1
    edge = NMOS_Y if kind == "nmos" else PMOS_Y + WF
    tap_height = 0.7 if kind == "nmos" else 1.0
    tap_near = edge + outward * 0.6
    tap_far = tap_near + outward * tap_height
    tap = layout.create_cell("ptap1" if kind == "nmos" else "ntap1", "SG13_dev",
                             {"w": f"{row_length:g}u", "l": f"{tap_height:g}u"})
    top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(row_left - 0.3, min(tap_near, tap_far))))
    # The tap meets the sources only at the dummies, because a source column run out to it would
    # pass the drains again.
    for role, placed in placed_row:
        if role == "dummy":
            for x in placed.device["columns"]:
                rect(top, "M1", placed.x + x - 0.08, edge, placed.x + x + 0.08, tap_near + outward * 0.15)
rect(top, "pSD", row_left - 0.18, PMOS_Y - 0.3, row_right + 0.18, PMOS_Y + WF + 0.3)
well("vtia", row_left - 0.31, PMOS_Y - 0.31, row_right + 0.31, PMOS_Y + WF + 0.6 + 1.0 + 0.24)
NTAP_TOP = PMOS_Y + WF + 1.6
PTAP_MID = NMOS_Y - 0.6 - 0.35


def segments(kind, role="main"):
    """The halves of one role in a row, as runs of neighbours (the replica splits the main halves)."""
    runs, run = [], []
    for slot_role, placed in rows[kind]:
        if slot_role == role:
            run.append(placed)
        elif run:
            runs.append(run)
            run = []
    return runs + ([run] if run else [])


def join(run, which):
    low, high = run[0].band(which)
    rect(top, "M2", run[0].left, low, run[-1].right, high)
    return low, high


n_main = [p for role, p in rows["nmos"] if role == "main"]
p_main = [p for role, p in rows["pmos"] if role == "main"]
replica_n = [p for role, p in rows["nmos"] if role == "replica"]
replica_p = [p for role, p in rows["pmos"] if role == "replica"]
centroid_x = (replica_n[0].centre[0] + replica_n[1].centre[0]) / 2

# gi: the gate straps joined on Metal2 along each row, Metal3 only where it must cross the replica and
# join the rows. A Metal3 sheet over both rows put about 35 fF on the gates, the L_G tank node.
g_lines = {}
for kind in ("nmos", "pmos"):
    runs = segments(kind)
    low, high = join(runs[0], "gate")
    join(runs[1], "gate")
    y = g_lines[kind] = (low + high) / 2
    ends = (runs[0][-1].right - 0.3, runs[1][0].left + 0.3)
    for x in ends:
        stack(top, x, y, 2, 3)
    wire("M3", ends[0], y, ends[1], y, 0.3)
joiner_x = n_main[0].centre[0]
for kind in ("nmos", "pmos"):
    stack(top, joiner_x, g_lines[kind], 2, 3)
wire("M3", joiner_x, g_lines["nmos"], joiner_x, g_lines["pmos"], 0.3)
RG_Y = (g_lines["nmos"] + g_lines["pmos"]) / 2
label("gi", "M3", joiner_x, RG_Y)

# rep_g: the replica's gate straps, one Metal2 rung between the rows, a Metal3 track out to the right
for run in (replica_n, replica_p):
    join(run, "gate")
rect(top, "M2", centroid_x - 0.2, g_lines["nmos"], centroid_x + 0.2, g_lines["pmos"])
stack(top, centroid_x, RG_Y, 2, 3)

# tia_o: the drain straps joined on Metal2 along each row, the four runs tied by two Metal4 rungs
# and one Metal5 line over the PMOS drain straps, clear of the taps.
rungs = []
for index in range(2):
    n_run, p_run = segments("nmos")[index], segments("pmos")[index]
    n_low, n_high = join(n_run, "odd")
    p_low, p_high = join(p_run, "odd")
    x = n_run[len(n_run) // 2].centre[0]
    stack(top, x, (n_low + n_high) / 2, 2, 4)
    stack(top, x, (p_low + p_high) / 2, 2, 4)
    wire("M4", x, (n_low + n_high) / 2, x, (p_low + p_high) / 2)
    rungs.append(x)
n_drain = sum(rows["nmos"][1][1].band("odd")) / 2
p_drain = sum(rows["pmos"][1][1].band("odd")) / 2
for x in rungs:
    rect(top, "V4", x - 0.095, p_drain - 0.095, x + 0.095, p_drain + 0.095)
wire("M5", rungs[0], p_drain, rungs[1], p_drain)
label("tia_o", "M4", rungs[0], (n_drain + p_drain) / 2)

# rep_o: the replica's drains joined on Metal4 beside the centroid, which stays free for the supplies
rep_x = centroid_x + 1.0
for run, y in ((replica_n, n_drain), (replica_p, p_drain)):
    join(run, "odd")
    stack(top, rep_x, y, 2, 4)
wire("M4", rep_x, n_drain, rep_x, p_drain)
label("rep_o", "M4", rep_x, (n_drain + p_drain) / 2)

# supplies: each source strap fed at the centroid, so that the main halves on either side of the
# replica see the same drop. A Metal3 strap over the source straps put about 2 fF more on g.
for kind, net in SOURCES.items():
    y = sum(rows[kind][0][1].band("even")) / 2
    stack(top, centroid_x, y, 2, 3, cuts=2, across=True)
    label(net, "M3", centroid_x, y)


# REPLICA FEEDBACK
# RR stands right of the rows, its rep_o end level with the replica's gate track. rep_o reaches it
# on Metal5 over the rows. Its far end is the pin rep_fb, and rep_g leaves beside it: the two pins
# are joined outside.
rr_left = row_right + 2.0
rr_heads, rr_box = resistor("RR", pya.DTrans.R0, rr_left, RG_Y + 0.28 + RESISTORS["RR"][1] / 2)
rr_x = rr_heads[0].center().x
rep_fb_y = rr_heads[1].center().y
stack(top, rep_x, RG_Y, 4, 5)
wire("M5", rep_x, RG_Y, rr_x, RG_Y)
stack(top, rr_x, rr_heads[0].center().y, 1, 5, cuts=2, across=True)
wire("M5", rr_x, RG_Y, rr_x, rr_heads[0].center().y)
stack(top, rr_x, rep_fb_y, 1, 3, cuts=2, across=True)
label("rep_fb", "M3", rr_x, rep_fb_y)
rep_g_x = rr_box.left - 1.0
wire("M3", centroid_x, RG_Y, rep_g_x, RG_Y, 0.3)
wire("M3", rep_g_x, RG_Y, rep_g_x, rep_fb_y, 0.3)
label("rep_g", "M3", rep_g_x, rep_fb_y)


# SWITCH LINE
# Below the inverters one middle strap carries in from the damping switches to R_F and tia_o from
# R_F on through the range TG. Each switch is a split cell with its odd columns (in, tia_o) on the
# middle strap and its even columns on an outer strap; the large ones are two mirrored halves about
# the strap. R_FH lies along the strap between the two nets, so the in pin sits on its end and tia_o
# comes down onto its other end. Metal3 tracks above the line carry the gate nets.
GATE_TRACKS = {"vss": PTAP_MID, "vdd": -1.8, "hif": -2.6, "hib": -3.4, "hil": -4.2}
LINE = ["MDP", "MDHN", "MDHP", "RFH", "MTGP", "MTGN"]
DRIVERS = ["MIN", "MIP", "MILP", "MILN"]
ELSEWHERE = ["RR", "RFL", "RDL", "RDH", "CFL", "RHI", "CHI"] + list(MOS_CAPACITORS)
drawn = set(SWITCHES) | set(RESISTORS) | set(CAPACITORS) | set(MOS_CAPACITORS)
unplaced = sorted(drawn - set(LINE + DRIVERS + ELSEWHERE))
if unplaced:
    print(f"tia_core.py: no place in the drawing for {', '.join(unplaced)}", file=sys.stderr)
    sys.exit(1)
PAIRS = ("MDP", "MTGP", "MTGN")  # two mirrored halves; the others are single, below the strap
GAPS = {"RFH": 2.0}  # before and after R_FH, 1.8 um elsewhere
TAP_SIDE = {"MDP": "left", "MDHP": "left", "MTGP": "right"}  # the well tap of each self-bulk switch
TAP_REACH = 1.3  # a tap and its gap to the active
PAIR_FINGER = max(SWITCHES[name][1] / SWITCHES[name][3] for name in PAIRS)
MID_Y = GATE_TRACKS["hil"] - 1.0 - MIDDLE_GAP / 2 - PAIR_FINGER - 1.15

track_points = []  # where each track is met: (x, net)
drops = []  # Metal4 drops: (x, net)


def free_x(low, high):
    x = low
    while x <= high:
        if all(abs(x - used) >= 0.8 for used, _ in drops):
            return x
        x += 0.1
    print(f"no free Metal4 column in {low:.2f} .. {high:.2f}", file=sys.stderr)
    sys.exit(1)


def drop(net, x, y_from, metal_from, y_to, metal_to):
    stack(top, x, y_from, metal_from, 4)
    stack(top, x, y_to, metal_to, 4)
    wire("M4", x, y_from, x, y_to)
    drops.append((x, net))
    track_points.append((x, net))


def line_width(name):
    if name in RESISTORS:
        return RESISTORS[name][1] + 1.22
    kind, w, l, ng = SWITCHES[name]
    count = ng // 2 if name in PAIRS else ng
    return pcell_device(f"probe_{name.lower()}", kind, w * count / ng, l, count)[1][2]


def reach(name, side):
    return TAP_REACH if TAP_SIDE.get(name) == side else 0.0


def gap_after(index):
    name = LINE[index]
    following = LINE[index + 1] if index + 1 < len(LINE) else None
    base = GAPS.get(name, GAPS.get(following, 1.8))
    return base + reach(name, "right") + reach(following, "left")


# The line is placed so that R_FH's tia_o end lies under the second output rung.
widths = {name: line_width(name) for name in LINE}
for cell in list(layout.each_cell()):
    if cell.name.startswith("probe_"):
        layout.delete_cell(cell.cell_index())
rfh_index = LINE.index("RFH")
offset = sum(widths[name] + gap_after(index) for index, name in enumerate(LINE[:rfh_index])) + widths["RFH"]
line_left = rungs[1] + 0.33 - offset
devices = {}  # name: (lower half or single, upper half or None)
x = line_left
for index, name in enumerate(LINE):
    if name == "RFH":
        rfh_heads, rfh_box = resistor("RFH", pya.DTrans.R90, x, MID_Y)
        x = rfh_box.right + gap_after(index)
        continue
    kind, w, l, ng = SWITCHES[name]
    cuts = 1 if name.startswith("MTG") else 2
    if name in PAIRS:
        assert ng % 2 == 0, f"{name} splits into two halves of equal fingers"
        device = split_cell(name.lower(), kind, w / 2, l, ng // 2, cuts)
    else:
        device = split_cell(name.lower(), kind, w, l, ng, cuts)
    wf = device["wf"]
    lower = Placed(device, x - device["active"][0], MID_Y - MIDDLE_GAP / 2 - wf)
    upper = Placed(device, x - device["active"][0], MID_Y + MIDDLE_GAP / 2, flip=True) if name in PAIRS else None
    devices[name] = (lower, upper)
    if upper and kind == "pmos":
        rect(top, "pSD", lower.left - 0.18, lower.top, lower.right + 0.18, upper.y)  # one implant over the pair
    x = lower.right + gap_after(index)
line_right = x
x_in = rfh_heads[0].center().x
x_out = rfh_heads[1].center().x

# middle strap: in from the damping switches to R_FH, tia_o from R_FH through the range TG. Where
# it passes the well tap of a pair, it crosses on Metal3.
for first, second in zip(LINE, LINE[1:]):
    left = rfh_heads[1].right if first == "RFH" else devices[first][0].right - 0.2
    right = rfh_heads[0].left if second == "RFH" else devices[second][0].left + 0.2
    tapped = [name for name, side in ((first, "right"), (second, "left")) if reach(name, side) and name in PAIRS]
    if tapped:
        for x in (left - 0.25, right + 0.25):
            stack(top, x, MID_Y, 1, 3, cuts=2, across=True, base=False)
        rect(top, "M3", left - 0.25, MID_Y - 0.2, right + 0.25, MID_Y + 0.2)
    else:
        rect(top, "M1", left, MID_Y - 0.15, right, MID_Y + 0.15)

# jogs: each switch's poly bars joined beside it and taken up to its gate track
jogs = {}
for name, (lower, upper) in devices.items():
    net = SWITCH_NETS[name][2]
    jog = jogs[name] = lower.left - 0.6 - reach(name, "left")
    bars = [half.band("gate") for half in (lower, upper) if half]
    for low, high in bars:
        rect(top, "M2", jog - 0.2, low, lower.left + 0.2, high)
    rect(top, "M2", jog - 0.2, min(low for low, _ in bars), jog + 0.2, GATE_TRACKS[net] + 0.2)
    stack(top, jog, GATE_TRACKS[net], 2, 3)
    track_points.append((jog, net))

# outer straps: neighbours on one net joined
for first, second in zip(LINE, LINE[1:]):
    if "RFH" in (first, second) or SWITCH_NETS[first][0] != SWITCH_NETS[second][0]:
        continue
    for a, b in zip(devices[first], devices[second]):
        if a and b:
            bands = (a.band("even"), b.band("even"))
            rect(top, "M1", a.right - 0.2, min(low for low, _ in bands), b.left, max(high for _, high in bands))
# wells: each self-bulk PMOS with a tap at one end, as high as its well, which joins the even
# straps of both halves. The well then ends 0.31 um beyond the actives on the other three sides.
taps = {}
for name, (lower, upper) in devices.items():
    if name not in WELL_TIES:
        continue
    bottom, ceiling = lower.y - 0.31, (upper or lower).top + 0.31
    tap_left = lower.left - TAP_REACH if TAP_SIDE[name] == "left" else lower.right + TAP_REACH - 1.0
    tap = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": f"{ceiling - bottom - 0.48:.2f}u"})
    top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(tap_left, bottom + 0.24)))
    taps[name] = tap_left + 0.5
    for half in (lower, upper):
        if half:
            low, high = half.band("even")
            rect(top, "M1", min(tap_left + 0.5, half.left), low, max(tap_left + 0.5, half.right), high)
            rect(top, "M1", tap_left + 0.35, min(low, bottom + 0.5), tap_left + 0.65, max(high, ceiling - 0.5))
    well(WELL_TIES[name], min(tap_left - 0.24, lower.left - 0.31), bottom,
         max(tap_left + 1.24, lower.right + 0.31), ceiling)

# in: the pin on R_FH's end, four cuts a level from there down to R_FH and up to the island under
# CFL's tab; a Metal3 strap over the middle strap to the damping switches
stack(top, x_in, MID_Y, 1, 5, cuts=4)
label("in", "M3", x_in, MID_Y)
in_left = devices["MDP"][0].column_x(1)
x = x_in - 0.8
while x > in_left:
    if all(abs(x - point) > 0.9 for point, _ in track_points):
        stack(top, x, MID_Y, 1, 3, cuts=2, across=True, base=False)
    x -= 1.6
rect(top, "M3", in_left - 0.2, MID_Y - 0.2, x_in, MID_Y + 0.2)

# tia_o: the second rung carried straight down onto R_FH's other end, doubled cuts
stack(top, x_out, MID_Y, 1, 4, cuts=2)
wire("M4", rungs[1], n_drain, x_out, MID_Y, 0.3)
if abs(rungs[1] - x_out) > 1e-6:
    wire("M4", rungs[1], MID_Y, x_out, MID_Y, 0.3)

# R_FL below R_FH, its in end on R_FH's in end, its nl end on the range TG's lower nl strap
tg_lower = devices["MTGP"][0]
nl_low, nl_high = tg_lower.band("even")
rfl_heads, rfl_box = resistor("RFL", pya.DTrans.R90, rfh_box.left, MID_Y - 1.2 - 0.6 - 1.2)
rect(top, "M1", x_in - 0.15, rfl_heads[0].top - 0.1, x_in + 0.15, rfh_heads[0].bottom + 0.1)
rect(top, "M1", rfl_heads[1].left, nl_low, tg_lower.left + 0.2, nl_high)
x_nl = rfl_heads[1].center().x

# R_DL and R_DH below the damping switches, their g ends on one Metal3 track up to the rows. It ends
# 0.3 um short of the gates' joiner, so that the g and gi pins sit side by side where the level above
# joins them (and the stability bench opens the loop).
line_bottom = min(lower.band("gate")[0] for lower, _ in devices.values())
resistor_top = line_bottom - 0.6
g_heads = []
mdp = devices["MDP"][0]
mdhn = devices["MDHN"][0]
for name, tie_x in (("RDL", taps["MDP"]), ("RDH", mdhn.left - 0.35)):
    w, l = RESISTORS[name]
    heads, box = resistor(name, pya.DTrans.R0, tie_x - 0.5, resistor_top - 0.61 - l / 2)
    owner = mdp if name == "RDL" else mdhn
    low, high = owner.band("even")
    rect(top, "M1", tie_x - 0.15, heads[1].bottom, tie_x + 0.15, high)
    rect(top, "M1", tie_x - 0.15, low, owner.left + 0.2, high)
    g_heads.append(heads[0])
g_y = min(head.center().y for head in g_heads)
g_left = min(row_left - 2.2, line_left - TAP_REACH - 1.0)  # clear of the rows and of the line
g_end = joiner_x - 0.6
wire("M3", g_left, RG_Y, g_end, RG_Y, 0.3)
label("g", "M3", g_end, RG_Y)
for head in g_heads:
    stack(top, head.center().x, head.center().y, 1, 3, cuts=2, across=True)
    wire("M3", head.center().x, head.center().y, head.center().x, g_y, 0.3)
wire("M3", g_left, g_y, max(head.center().x for head in g_heads), g_y, 0.3)
stack(top, g_left, RG_Y, 3, 4, cuts=2)
stack(top, g_left, g_y, 3, 4, cuts=2)
wire("M4", g_left, RG_Y, g_left, g_y)

# CFL below R_FH. Its top plate (in) reaches the island over R_FH's in end through a TopMetal1 tab
# with two TopVia1 cuts; its bottom plate (Metal5) reaches R_FL's nl end through its margin.
w, l = CAPACITORS["CFL"][:2]
cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u"})
plate = cell.dbbox()
plate_top = pya.DBox(*shapes_of(cell, "TopMetal1")[0])  # the top plate, inset from the MIM on some sizes
origin = pya.DVector(x_in - 1.02 - plate_top.left, min(line_bottom, rfl_box.bottom) - 0.8 - plate.top)
top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(origin)))
cfl_plate = plate = plate.moved(origin)
for offset in (-0.42, 0.42):
    rect(top, "TopVia1", x_in - 0.21, MID_Y + offset - 0.21, x_in + 0.21, MID_Y + offset + 0.21)
rect(top, "M5", x_in - 0.4, MID_Y - 0.83, x_in + 0.4, MID_Y + 0.83)
rect(top, "TopMetal1", x_in - 0.82, plate_top.moved(origin).top - 1.0, x_in + 0.82, MID_Y + 1.05)
margin_y = plate.top - 0.3
stack(top, x_nl, rfl_heads[1].center().y, 1, 4, cuts=2)
stack(top, x_nl, margin_y, 4, 5, cuts=2, across=True)
wire("M4", x_nl, rfl_heads[1].center().y, x_nl, margin_y)


# RANGE DRIVERS
# hi -> hib (MIP, MIN) -> hil (MILP, MILN), right of the range TG. Neighbours share their gate and
# output straps; MIP and MILP share one well on vdd.
drivers = {}
x = line_right + 0.7
for index, name in enumerate(DRIVERS):
    kind, w, l, ng = SWITCHES[name]
    device = mos_cell(name.lower(), kind, w, l, ng)
    placed = Placed(device, x - device["active"][0], MID_Y + 0.6)
    drivers[name] = placed
    if index + 1 < len(DRIVERS):
        after = SWITCHES[DRIVERS[index + 1]][0]
        x = placed.right + (1.0 if kind == after == "pmos" else 1.5)
for first, second in zip(DRIVERS, DRIVERS[1:]):
    a, b = drivers[first], drivers[second]
    for which, position in (("even", 0), ("odd", 1), ("gate", 2)):
        if SWITCH_NETS[first][position] == SWITCH_NETS[second][position]:
            low, high = a.band(which)
            rect(top, "M2", a.right - 0.2, low, b.left + 0.2, high)

# one drop or jog for each run of neighbours that share a strap, from its widest device
runs = []
for which, position in (("odd", 1), ("even", 0), ("gate", 2)):
    for name in DRIVERS:
        net = SWITCH_NETS[name][position]
        if runs and runs[-1][:2] == (which, net) and DRIVERS.index(runs[-1][2][-1]) == DRIVERS.index(name) - 1:
            runs[-1][2].append(name)
        else:
            runs.append((which, net, [name]))
for which, net, names in runs:
    placed = max((drivers[name] for name in names), key=lambda p: p.right - p.left)
    low, high = placed.band(which)
    if which == "gate":
        jog = placed.left + 0.6
        rect(top, "M2", jog - 0.2, low, jog + 0.2, GATE_TRACKS[net] + 0.2)
        stack(top, jog, GATE_TRACKS[net], 2, 3)
        track_points.append((jog, net))
    else:
        drop(net, free_x(placed.left + 0.3, placed.right - 0.2), (low + high) / 2, 2, GATE_TRACKS[net], 3)
pmos_drivers = [drivers[name] for name in DRIVERS if name in WELL_TIES]
tap_y = MID_Y + 0.6 - 1.6
tap_left, tap_right = pmos_drivers[0].left - 0.1, pmos_drivers[-1].right + 0.1
tap = layout.create_cell("ntap1", "SG13_dev", {"w": f"{tap_right - tap_left:.2f}u", "l": "1u"})
top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(tap_left, tap_y)))
for placed in pmos_drivers:
    for index in range(0, len(placed.device["columns"]), 2):
        column = placed.column_x(index)
        rect(top, "M1", column - 0.08, placed.y, column + 0.08, placed.y - 0.75)
well("vdd", tap_left - 0.24, tap_y - 0.24, tap_right + 0.24, pmos_drivers[0].top + 0.31)


# MOS CAPACITORS
# MCLN and MCBN stand below the range TG, turned so that they share one vss strap between them and
# each has its gate strap on the outside, under its own switch's jog. MCLP and MCBP stand below the
# drivers, mirrored so that their supply straps face up, in a vdd well of their own with its own tap,
# which a Metal1 bridge joins to the drivers' tap. The deck derives nBuLay from the wells and keeps two
# of one net 1.5 um apart (NBL.b); joined to the drivers' well, this one left a notch there.
caps = {name: mos_capacitor(name) for name in MOS_CAPACITORS}
CAP_ACTIVE = caps["MCLN"]["active"]
CAP_BANDS = caps["MCLN"]["bands"]


def cap_band(trans, which):
    low, high = CAP_BANDS[which]
    return pya.DBox(CAP_ACTIVE[0], low, CAP_ACTIVE[2], high).transformed(trans)


cap_top = line_bottom - 0.9
gate_straps = {}
left, right = CAP_ACTIVE[0], CAP_ACTIVE[2]
trans = place_turned(caps["MCLN"], pya.DTrans.R90, (right, CAP_BANDS["gate"][1]), (cfl_plate.right + 0.6, cap_top))
gate_straps["MCLN"] = cap_band(trans, "gate")
vss_strap = cap_band(trans, "supply")
trans = place_turned(caps["MCBN"], pya.DTrans.R270, (left, CAP_BANDS["supply"][0]), (vss_strap.left, cap_top))
gate_straps["MCBN"] = cap_band(trans, "gate")

# each gate strap up to its switch's jog, clear of CFL
for name, switch in (("MCLN", "MTGP"), ("MCBN", "MTGN")):
    strap = gate_straps[name]
    rect(top, "M2", min(jogs[switch] - 0.2, strap.left), line_bottom - 0.5, max(jogs[switch] + 0.2, strap.right),
         line_bottom)
    rect(top, "M2", strap.left, cap_top - 0.2, strap.right, line_bottom)

# MCLP right below its well's tap, its supply strap on the tap; MCBP below it, fed by a spine
pmos_left = devices[LINE[-1]][0].right + 0.7
pmos_right = pmos_left + CAP_ACTIVE[2] - CAP_ACTIVE[0]
cap_tap_y = tap_y - 0.24 - 1.5 - 0.24 - 1.0
cell = layout.create_cell("ntap1", "SG13_dev", {"w": f"{pmos_right - pmos_left:.2f}u", "l": "1u"})
top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pmos_left, cap_tap_y)))
trans = place_turned(caps["MCLP"], pya.DTrans.M0, (left, CAP_ACTIVE[1]), (pmos_left, cap_tap_y - 0.6))
gate_straps["MCLP"] = cap_band(trans, "gate")
supply_top = cap_band(trans, "supply")
trans = place_turned(caps["MCBP"], pya.DTrans.M0, (left, CAP_BANDS["supply"][0]),
                     (pmos_left, gate_straps["MCLP"].bottom - 0.4))
gate_straps["MCBP"] = cap_band(trans, "gate")
supply_bottom = cap_band(trans, "supply")
rect(top, "M1", supply_top.left, supply_top.bottom, supply_top.right, tap_y + 0.5)
spine = supply_top.right + 0.25
for strap in (supply_top, supply_bottom):
    rect(top, "M1", strap.right - 0.2, strap.bottom, spine + 0.4, strap.top)
rect(top, "M1", spine, supply_bottom.bottom, spine + 0.4, supply_top.top)
well("vdd", pmos_left - 0.31, cap_band(trans, "active").bottom - 0.31, pmos_right + 0.31, cap_tap_y + 1.24)

# each PMOS gate strap up to its own track on a Metal4 drop with doubled cuts; hib also across to
# MCBN's gate strap, so that the two hib capacitors are joined below the line as well
for name in ("MCLP", "MCBP"):
    strap, net = gate_straps[name], MOS_CAPACITORS[name][4]
    x = free_x(pmos_left + 0.3, pmos_left + 3.0)
    stack(top, x, strap.center().y, 2, 4, cuts=2)
    stack(top, x, GATE_TRACKS[net], 3, 4, cuts=2)
    wire("M4", x, strap.center().y, x, GATE_TRACKS[net], 0.5)
    drops.append((x, net))
    track_points.append((x, net))
strap, across = gate_straps["MCBP"], gate_straps["MCBN"]
rect(top, "M2", across.left, strap.bottom, strap.left + 0.2, strap.top)
rect(top, "M2", across.left, min(strap.bottom, across.bottom), across.right, max(strap.top, across.bottom))


# RANGE PIN FILTER
# RHI lies above the rows' tap, the hi pin on its left end. hif leaves its right end on Metal4 over
# RR, takes in CHI's top plate through a TopMetal1 tab and drops right of RR to the drivers' gates.
# CHI stands above the gate tracks, its bottom plate on the vss track.
hif_x = rr_box.right + 1.2
rhi_heads, _ = resistor("RHI", pya.DTrans.R90, rr_box.left - 3.0 - (RESISTORS["RHI"][1] + 1.22), NTAP_TOP + 1.7)
hi_pin, hif_end = (head.center() for head in rhi_heads)
stack(top, hi_pin.x, hi_pin.y, 1, 3)
label("hi", "M3", hi_pin.x, hi_pin.y)

w, l = CAPACITORS["CHI"][:2]
cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u"})
plate = cell.dbbox()
plate_top = pya.DBox(*shapes_of(cell, "TopMetal1")[0])
origin = pya.DVector(hif_x + 1.0 - plate.left, GATE_TRACKS["vss"] - 0.3 - plate.bottom)
top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(origin)))
plate, plate_top = plate.moved(origin), plate_top.moved(origin)
x = free_x(plate.left + 0.6, plate.right - 0.6)
stack(top, x, GATE_TRACKS["vss"], 3, 5, cuts=2, across=True)
track_points.append((x, "vss"))

tab_x = plate_top.center().x
stack(top, hif_end.x, hif_end.y, 1, 4)
wire("M4", hif_end.x, hif_end.y, tab_x, hif_end.y)
stack(top, tab_x, hif_end.y, 4, 5, cuts=2)
for offset in (-0.42, 0.42):
    rect(top, "TopVia1", tab_x - 0.21, hif_end.y + offset - 0.21, tab_x + 0.21, hif_end.y + offset + 0.21)
rect(top, "M5", tab_x - 0.4, hif_end.y - 0.83, tab_x + 0.4, hif_end.y + 0.83)
rect(top, "TopMetal1", tab_x - 0.82, plate_top.top - 1.0, tab_x + 0.82, hif_end.y + 1.05)
wire("M4", hif_x, hif_end.y, hif_x, GATE_TRACKS["hif"])
stack(top, hif_x, GATE_TRACKS["hif"], 3, 4)
drops.append((hif_x, "hif"))
track_points.append((hif_x, "hif"))


# gate tracks, from their first point to their last; the vss track runs over the rows' tap
for x in [row_left + PITCH * k for k in range(1, 17, 3)]:
    stack(top, x, PTAP_MID, 1, 3)
    track_points.append((x, "vss"))
track_points.append((centroid_x, "vdd"))
for net, y in GATE_TRACKS.items():
    xs = [x for x, n in track_points if n == net]
    if net == "vss":
        xs += [row_left, row_right]
    rect(top, "M3", min(xs) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2)
label("vdd", "M3", centroid_x, GATE_TRACKS["vdd"])


# SUBSTRATE RING
# A ptap ring around the core, on vss through the rows' tap.
core = top.dbbox()
ring = core.enlarged(1.0, 1.0)
ring_width = 0.7
strips = [(ring.left, ring.bottom - ring_width, ring.width(), ring_width),
          (ring.left, ring.top, ring.width(), ring_width),
          (ring.left - ring_width, ring.bottom - ring_width, ring_width, ring.height() + 2 * ring_width),
          (ring.right, ring.bottom - ring_width, ring_width, ring.height() + 2 * ring_width)]
for x, y, w, h in strips:
    strip = layout.create_cell("ptap1", "SG13_dev", {"w": f"{w:.2f}u", "l": f"{h:.2f}u"})
    top.insert(pya.DCellInstArray(strip.cell_index(), pya.DTrans(x, y)))
rect(top, "M1", ring.left - 0.35, PTAP_MID - 0.25, row_left, PTAP_MID + 0.25)
rect(top, "M1", row_right, PTAP_MID - 0.25, ring.right + 0.35, PTAP_MID + 0.25)
rect(top, "M1", vss_strap.left, ring.bottom - 0.35, vss_strap.right, vss_strap.bottom)


# CENTROIDS
# Both inverters must share one centroid in each row.
failed = False
for kind, placed_row in rows.items():
    found = {}
    for role in ("main", "replica"):
        centres = [p.centre for r, p in placed_row if r == role]
        found[role] = (sum(c[0] for c in centres) / len(centres), sum(c[1] for c in centres) / len(centres))
        print(f"centroid {kind} {role} ({len(centres)} halves): x = {found[role][0]:.3f} um, y = {found[role][1]:.3f} um")
    if any(abs(a - b) > 0.0005 for a, b in zip(found["main"], found["replica"])):
        print(f"centroid {kind}: main and replica differ")
        failed = True

# WELLS ON SIGNAL NODES
# Magic leaves the n-well junction out of the extraction, so its estimate starts from these.
for net, boxes in sorted(wells.items()):
    if net in ("vdd", "vtia"):
        continue
    region = pya.Region([box.to_itype(layout.dbu) for box in boxes])
    region.merge()
    print(f"well {net}: area = {region.area() * layout.dbu ** 2:.1f} um2, "
          f"perimeter = {region.perimeter() * layout.dbu:.1f} um")

box = top.dbbox()
print(f"tia_core: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
if failed:
    sys.exit(1)

# OUTPUT
os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
print(f"wrote {GDS}")

view = pya.LayoutView()
view.load_layout(GDS, "sg13g2")
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image(PNG, 800, round(800 * box.height() / box.width()))
print(f"wrote {PNG}")
