import os
import sys

import pya

# DEVICE SIZES, matched to build/netlist/tia_core.spice (W and L in um, ng fingers)
UNIT = {"nmos": (10, 0.13, 4), "pmos": (20, 0.13, 8)}  # one main unit and the replica, drawn as two halves
MAIN_UNITS = 7
SWITCHES = {
    "MDP": ("pmos", 140, 0.13, 56),
    "MDHN": ("nmos", 20, 0.13, 8),
    "MDHP": ("pmos", 14, 0.13, 6),
    "MIP": ("pmos", 4, 0.13, 2),
    "MIN": ("nmos", 2, 0.13, 1),
    "MTGN": ("nmos", 45, 0.13, 18),
    "MTGP": ("pmos", 80, 0.13, 32),
}
RESISTORS = {"RDL": (4, 0.5), "RDH": (1, 0.5), "RFL": (2, 2.4), "RFH": (2, 6.8), "RR": (1, 7)}  # rppd w, l

# CONNECTIONS
# switches: even diffusion columns, odd columns, gate
SWITCH_NETS = {
    "MDP": ("nd", "in", "hi"),
    "MDHN": ("nd2", "in", "vdd"),
    "MDHP": ("nd2", "in", "vss"),
    "MIP": ("vdd", "hib", "hi"),
    "MIN": ("vss", "hib", "hi"),
    "MTGN": ("nl", "fb", "hib"),
    "MTGP": ("nl", "fb", "hi"),
}
RESISTOR_NETS = {"RDL": ("nd", "g"), "RDH": ("nd2", "g"), "RFL": ("nl", "in"), "RFH": ("fb", "in")}
WELL_TIES = {"MDP": "nd", "MDHP": "nd2", "MIP": "vdd", "MTGP": "nl"}  # an ntap under each, fed by its even columns
SHARED_WELL = {}
CAPACITORS = {"CFL": (10, 10, "in", "nl")}  # cmim w, l, top plate, bottom plate

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build/layout/tia_core.gds")
PNG = os.path.join(ROOT, "doc/img/tia_core_layout.png")

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("tia_core")

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "pSD": (14, 0),
          "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0), "M4": (50, 0),
          "V4": (66, 0), "M5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0)}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
METALS = ["M1", "M2", "M3", "M4"]
VIAS = ["V1", "V2", "V3"]


# DRAWING HELPERS
def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(name, x1, y1, x2, y2, width=0.4):
    half = width / 2
    rect(top, name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def stack(cell, x, y, low, high):
    # vias from metal `low` up to metal `high` (1..4), with a 0.39 um pad on each metal above `low`
    for level in range(low, high):
        rect(cell, VIAS[level - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        rect(cell, METALS[level], x - 0.195, y - 0.195, x + 0.195, y + 0.195)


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
# The range TG sits across RF_H: with the TG off, every femtofarad from fb to nl is feedback
# capacitance. Full-height Metal1 columns of alternate nets couple about 0.1 fF per um of width, so
# the PCell's contacts are cut back: even columns (nl) keep one contact at the bottom and leave on a
# Metal1 strap below the active, odd columns (fb) keep one at the top and leave on a Metal1 strap
# above it. The gates run down past the nl strap to a poly bar, so that fb crosses no gate.
def split_cell(name, kind, w, l, ng):
    cell, active, wf, columns, gates = pcell_device(name, kind, w, l, ng)
    cell.flatten(True)

    # contacts and straps
    bands = {"even": (-0.55, -0.25), "odd": (wf + 0.45, wf + 0.75), "gate": (-1.15, -0.85)}
    bottom = ((0.15,), bands["even"][0], 0.30)
    upper = ((wf - 0.15,), wf - 0.30, bands["odd"][1])
    cut_contacts(cell, columns, [bottom if index % 2 == 0 else upper for index in range(len(columns))])
    for low, high in (bands["even"], bands["odd"]):
        rect(cell, "M1", active[0], low, active[2], high)

    # gates on to the poly bar
    centres = [(g[0] + g[2]) / 2 for g in gates]
    for x in centres:
        rect(cell, "GatPoly", x - l / 2, bands["gate"][0], x + l / 2, 0)
    low, high = bands["gate"]
    # The gate is static, so the poly bar alone carries it and one contact at its left end meets the
    # Metal2 jog. A Metal2 strap along the bar put about 1.5 fF more on nl.
    rect(cell, "GatPoly", centres[0] - 0.15, low, centres[-1] + 0.15, high)
    rect(cell, "M2", active[0], low, centres[0] + 0.2, high)
    for x in centres[:1]:
        rect(cell, "Cont", x - 0.08, low + 0.07, x + 0.08, high - 0.07)
        rect(cell, "M1", x - 0.18, low + 0.02, x + 0.18, high - 0.02)
        rect(cell, "V1", x - 0.095, low + 0.055, x + 0.095, high - 0.055)

    return {"cell": cell, "wf": wf, "columns": columns, "active": active,
            "width": active[2] - active[0], "bands": bands}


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
        self.centre = ((self.left + self.right) / 2, y + wf / 2)

    def band(self, which):
        wf = self.device["wf"]
        low, high = self.device["bands"][which]
        if self.flip:
            low, high = wf - high, wf - low
        return self.y + low, self.y + high

    def column_x(self, index):
        return self.x + self.device["columns"][index]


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
rect(top, "NWell", row_left - 0.31, PMOS_Y - 0.31, row_right + 0.31, PMOS_Y + WF + 0.6 + 1.0 + 0.24)
NTAP_TOP = PMOS_Y + WF + 1.6
PTAP_MID = NMOS_Y - 0.6 - 0.35


def span(row, roles, which):
    chosen = [placed for role, placed in rows[row] if role in roles]
    low, high = chosen[0].band(which)
    return min(p.left for p in chosen) - 0.1, low, max(p.right for p in chosen) + 0.1, high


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

# g: the gate straps joined on Metal2 along each row, Metal3 only where it must cross the replica and
# join the rows. A Metal3 sheet over both rows put about 35 fF on g, the L_G tank node.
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
g_left = -1.5
wire("M3", g_left, RG_Y, joiner_x, RG_Y, 0.3)
label("g", "M2", n_main[1].centre[0], g_lines["nmos"])

# rg: the replica's gate straps, one Metal2 rung between the rows, a Metal3 track out to RR
for run in (replica_n, replica_p):
    join(run, "gate")
rect(top, "M2", centroid_x - 0.2, g_lines["nmos"], centroid_x + 0.2, g_lines["pmos"])
rr_x = row_right + 2.5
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

# rep_o: the replica's drains joined on Metal4 at the centroid
for run, y in ((replica_n, n_drain), (replica_p, p_drain)):
    join(run, "odd")
    stack(top, centroid_x, y, 2, 4)
wire("M4", centroid_x, n_drain, centroid_x, p_drain)
label("rep_o", "M4", centroid_x, (n_drain + p_drain) / 2)

label("vss", "M2", 10.0, sum(rows["nmos"][0][1].band("even")) / 2)
label("vtia", "M2", 10.0, sum(rows["pmos"][0][1].band("even")) / 2)

# replica feedback resistor, beside the rows
rr_w, rr_l = RESISTORS["RR"]
rr = layout.create_cell("rppd", "SG13_dev", {"w": f"{rr_w:g}u", "l": f"{rr_l:g}u", "b": "0"})
rr_y = RG_Y + 0.28
top.insert(pya.DCellInstArray(rr.cell_index(), pya.DTrans(rr_x, rr_y)))
wire("M3", centroid_x, RG_Y, rr_x + rr_w / 2, RG_Y, 0.3)
for x in (rr_x + rr_w / 2,):
    stack(top, x, RG_Y, 1, 3)
    stack(top, x, rr_y + rr_l + 0.28, 1, 2)
rect(top, "M2", rr_x, rr_y + rr_l + 0.08, rr_x + rr_w, rr_y + rr_l + 0.48)
label("rep_fb", "M2", rr_x + rr_w / 2, rr_y + rr_l + 0.28)


# SWITCH ROW
# Below the inverters, gates up. Metal3 tracks above it carry the gate nets, Metal3 tracks below it the
# diffusion and resistor nets; Metal2 jogs and Metal4 drops reach them.
SWITCH_Y = -7.0
SWITCH_TOP = SWITCH_Y + 2.5
GATE_TRACKS = {"vss": PTAP_MID, "vdd": -1.8, "hi": -2.6, "hib": -3.4}
LOW_TRACKS = {"in": -12.5, "nl": -13.3, "nd": -14.1, "nd2": -14.9, "g": -15.7}
RESISTOR_TOP = -16.7
ORDER = ["MDP", "MDHN", "MDHP", "MIP", "MIN", "MTGN", "MTGP"]
SPLIT = ("MTGN", "MTGP")  # the range TG, drawn with fb and nl on opposite sides

drops = []  # Metal4 drops: (x, net)
track_points = []  # where each track is met: (x, net)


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


switches = {}
x = 0.0
for index, name in enumerate(ORDER):
    kind, w, l, ng = SWITCHES[name]
    if name in SPLIT:
        # Two halves, the upper one mirrored, so that both share one fb strap between them.
        device = split_cell(name.lower(), kind, w / 2, l, ng // 2)
        upper_y = SWITCH_TOP - device["wf"]
        lower_y = upper_y - 1.2 - device["wf"]
        switches[name + "_upper"] = Placed(device, x - device["active"][0], upper_y, flip=True)
        placed = Placed(device, x - device["active"][0], lower_y)
    else:
        device = mos_cell(name.lower(), kind, w, l, ng)
        placed = Placed(device, x - device["active"][0], SWITCH_Y)
    switches[name] = placed
    if index + 1 < len(ORDER):
        after = SWITCHES[ORDER[index + 1]][0]
        together = SHARED_WELL.get(name) == ORDER[index + 1] or (kind == after == "nmos")
        apart = kind == after == "pmos"  # two n-wells on different nets
        x = placed.right + (1.0 if together else 4.0 if apart else 1.5)

# straps shared between neighbours
for first, second in zip(ORDER, ORDER[1:]):
    a, b = switches[first], switches[second]
    if first in SPLIT or second in SPLIT:
        continue
    for which, position in (("even", 0), ("odd", 1), ("gate", 2)):
        if SWITCH_NETS[first][position] == SWITCH_NETS[second][position]:
            low = min(a.band(which)[0], b.band(which)[0])
            high = max(a.band(which)[1], b.band(which)[1])
            rect(top, "M2", a.right - 0.2, low, b.left + 0.2, high)

# wells and their taps
# A tap spans its whole well: a shorter one leaves a sliver where its buried layer meets the one
# that the deck generates under a wide well (NBL.a).
for name, net in WELL_TIES.items():
    placed = switches[name]
    tap_y, margin = SWITCH_Y - 1.6, 0.1
    if name in SPLIT:
        # The tap sits below the poly bar and meets the nl strap at both ends of the device.
        tap_y, margin = placed.y - 2.6, 0.5
        low, high = placed.band("even")
        for x in (placed.left - 0.35, placed.right + 0.35):
            rect(top, "M1", x - 0.15, tap_y + 0.5, x + 0.15, high)
        rect(top, "M1", placed.left - 0.5, low, placed.right + 0.5, high)
    else:
        for index in range(0, len(placed.device["columns"]), 2):
            column = placed.column_x(index)
            rect(top, "M1", column - 0.08, SWITCH_Y, column + 0.08, SWITCH_Y - 0.75)
    sharing = [switches[k] for k, v in SHARED_WELL.items() if v == name]
    first = sharing[0] if sharing else placed
    tap = layout.create_cell("ntap1", "SG13_dev", {"w": f"{placed.right - first.left + 2 * margin:.2f}u", "l": "1u"})
    top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(first.left - margin, tap_y)))
    edge = max(0.31, margin + 0.24)
    well_top = switches.get(name + "_upper", placed).y + placed.device["wf"] + 0.31
    rect(top, "NWell", first.left - edge, tap_y - 0.24, placed.right + edge, well_top)
tap = layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "0.7u"})
min_placed = switches["MIN"]
top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(min_placed.left - 0.1, SWITCH_Y - 1.3)))
rect(top, "M1", min_placed.column_x(0) - 0.08, SWITCH_Y, min_placed.column_x(0) + 0.08, SWITCH_Y - 0.75)

# gate nets: Metal2 jogs up to their tracks
for name in ORDER:
    placed = switches[name]
    net = SWITCH_NETS[name][2]
    if name == "MIN":
        continue  # shares the strap of MIP
    low, high = placed.band("gate")
    jog = placed.left - 0.5 if name in SPLIT else placed.left + 0.6  # beside the range TG, clear of fb
    if name in SPLIT:
        for half in (placed, switches[name + "_upper"]):
            rect(top, "M2", jog - 0.2, half.band("gate")[0], half.left + 0.2, half.band("gate")[1])
    rect(top, "M2", jog - 0.2, low, jog + 0.2, GATE_TRACKS[net] + 0.2)
    stack(top, jog, GATE_TRACKS[net], 2, 3)
    track_points.append((jog, net))
for x in [row_left + PITCH * k for k in range(1, 17, 3)]:
    stack(top, x, PTAP_MID, 1, 3)
    track_points.append((x, "vss"))

# diffusion nets that meet the gate tracks
for name, position, net in (("MIP", 0, "vdd"), ("MIN", 0, "vss"), ("MIP", 1, "hib")):
    placed = switches[name]
    low, high = placed.band("even" if position == 0 else "odd")
    x = free_x(placed.left + 0.3, placed.right - 0.2)
    drop(net, x, (low + high) / 2, 2, GATE_TRACKS[net], 3)

# g from the sheet down to its low track
drop("g", g_left, RG_Y, 3, LOW_TRACKS["g"], 3)

# resistors in a row below the low tracks, turned so that both ends face up
x = 0.0
resistor_pins = []
for name, (nets) in RESISTOR_NETS.items():
    w, l = RESISTORS[name]
    if name == "RFH":
        continue  # stands beside the range TG
    if name == "RFL":
        x = max(x, switches["MTGN"].left)  # the feedback branch under the range TG, so fb stays short
    cell = layout.create_cell("rppd", "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "b": "0"})
    rotated = pya.DTrans(pya.DTrans.R90, pya.DVector(0, 0))
    box = cell.dbbox().transformed(rotated)
    shift = pya.DVector(x - box.left, RESISTOR_TOP - box.top)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.R90, shift)))
    ends = sorted(shapes_of(cell, "M1"), key=lambda b: b[1])
    for net, end in zip(nets, ends):
        pad = pya.DBox(*end).transformed(pya.DTrans(pya.DTrans.R90, shift))
        resistor_pins.append((net, pad.center().x, pad.center().y))
    x = box.width() + x + 2.0
for net, px, py in resistor_pins:
    drop(net, px, py, 1, LOW_TRACKS[net], 3)

# feedback capacitor beside the resistors. Its bottom plate (Metal5) reaches Metal4 through its
# margin, its top plate through a TopMetal1 tab onto a Metal5 island beside it.
for name, (w, l, top_net, bottom_net) in CAPACITORS.items():
    cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u"})
    plate = cell.dbbox()
    origin = pya.DVector(x + 0.5 - plate.left, RESISTOR_TOP - plate.top)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(origin)))
    plate = plate.moved(origin)
    bottom_x, bottom_y = plate.left + 1.0, plate.top - 0.3
    rect(top, "V4", bottom_x - 0.095, bottom_y - 0.095, bottom_x + 0.095, bottom_y + 0.095)
    rect(top, "M4", bottom_x - 0.2, bottom_y - 0.2, bottom_x + 0.2, bottom_y + 0.2)
    drop(bottom_net, bottom_x, bottom_y, 4, LOW_TRACKS[bottom_net], 3)
    island_x, island_y = plate.right + 0.7, plate.top - 1.6
    rect(top, "M5", island_x - 0.4, island_y - 0.4, island_x + 0.4, island_y + 0.4)
    rect(top, "TopVia1", island_x - 0.21, island_y - 0.21, island_x + 0.21, island_y + 0.21)
    rect(top, "TopMetal1", plate.right - 2.0, island_y - 0.82, island_x + 0.82, island_y + 0.82)
    rect(top, "V4", island_x - 0.095, island_y - 0.095, island_x + 0.095, island_y + 0.095)
    rect(top, "M4", island_x - 0.2, island_y - 0.2, island_x + 0.2, island_y + 0.2)
    drop(top_net, island_x, island_y, 4, LOW_TRACKS[top_net], 3)
    x = plate.right + 3.0

# diffusion nets down to the low tracks
for name, position in (("MDP", 0), ("MDP", 1), ("MDHN", 0)):
    placed = switches[name]
    net = SWITCH_NETS[name][position]
    low, high = placed.band("even" if position == 0 else "odd")
    x = free_x(placed.left + 0.5, placed.right - 0.5)
    drop(net, x, (low + high) / 2, 2, LOW_TRACKS[net], 3)

# RANGE TG
# fb runs on one Metal1 strap between the two rows of halves and straight on to RF_H, which lies
# beside the TG at the same height with its in end dropped to the in track. The nl straps lie at the
# outer edges of the rows and meet on one Metal4 drop to RF_L and CFL.
tg_n, tg_p = switches["MTGN"], switches["MTGP"]
fb_low, fb_high = tg_n.band("odd")
fb_mid = (fb_low + fb_high) / 2
rect(top, "M1", tg_n.right - 0.2, fb_low, tg_p.left + 0.2, fb_high)
nl_x = tg_p.right + 1.0
nl_ys = []
for lower in (tg_n, switches["MTGN_upper"]):
    upper_p = tg_p if lower is tg_n else switches["MTGP_upper"]
    low, high = lower.band("even")
    rect(top, "M1", lower.right - 0.2, low, nl_x + 0.2, high)
    nl_ys.append((low + high) / 2)
for y in nl_ys:
    stack(top, nl_x, y, 1, 4)
wire("M4", nl_x, max(nl_ys), nl_x, LOW_TRACKS["nl"])
stack(top, nl_x, LOW_TRACKS["nl"], 3, 4)
drops.append((nl_x, "nl"))
track_points.append((nl_x, "nl"))

rfh_w, rfh_l = RESISTORS["RFH"]
rfh = layout.create_cell("rppd", "SG13_dev", {"w": f"{rfh_w:g}u", "l": f"{rfh_l:g}u", "b": "0"})
turn = pya.DTrans(pya.DTrans.R90, pya.DVector(0, 0))
box = rfh.dbbox().transformed(turn)
shift = pya.DVector(tg_p.right + 2.0 - box.left, fb_mid - box.center().y)
top.insert(pya.DCellInstArray(rfh.cell_index(), pya.DTrans(pya.DTrans.R90, shift)))
heads = sorted((pya.DBox(*end).transformed(pya.DTrans(pya.DTrans.R90, shift)) for end in shapes_of(rfh, "M1")),
               key=lambda b: b.left)
rect(top, "M1", tg_p.right - 0.2, fb_low, heads[0].right, fb_high)
in_x = heads[1].center().x
stack(top, in_x, fb_mid, 1, 3)
wire("M3", in_x, fb_mid, in_x, LOW_TRACKS["in"])
track_points.append((in_x, "in"))
label("fb", "M1", tg_p.centre[0], fb_mid)

# tracks from their first drop to their last
for tracks in (GATE_TRACKS, LOW_TRACKS):
    for net, y in tracks.items():
        xs = [x for x, n in track_points if n == net]
        if net == "vss":
            xs += [row_left, row_right]
        rect(top, "M3", min(xs) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2)

label("in", "M3", min(x for x, n in track_points if n == "in") + 0.5, LOW_TRACKS["in"])
label("hi", "M3", min(x for x, n in track_points if n == "hi") + 0.5, GATE_TRACKS["hi"])
label("vdd", "M3", min(x for x, n in track_points if n == "vdd") + 0.5, GATE_TRACKS["vdd"])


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
view.save_image(PNG, 1000, 360)
print(f"wrote {PNG}")
