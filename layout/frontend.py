# lr_frontend layout

import math
import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python/pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev PCells)

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/lr_frontend.gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "MIM": (36, 0), "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("lr_frontend")


def layer(name, purpose=None):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype if purpose is None else purpose)


def um(value):
    return int(round(value * 1000))


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def centred(cell, name, x, y, width, height):
    box(cell, name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


# draw vias
def stack(cell, x, y, low, high):
    """Single vias from metal low to metal high, with square landing pads."""
    for index in range(METALS.index(low), METALS.index(high)):
        via = VIAS[index]
        if via == "TopVia1":
            centred(cell, "TopVia1", x, y, 0.42, 0.42)
            centred(cell, "Metal5", x, y, 0.8, 0.8)
            centred(cell, "TopMetal1", x, y, 1.7, 1.7)
        else:
            centred(cell, via, x, y, 0.19, 0.19)
            for metal in METALS[index:index + 2]:
                if metal != "TopMetal1":
                    centred(cell, metal, x, y, 0.4, 0.4)


def via_row(cell, name, x1, x2, y, pitch=0.5, size=0.19):
    count = max(1, int((x2 - x1 - size) / pitch) + 1)
    start = (x1 + x2) / 2 - (count - 1) * pitch / 2
    for index in range(count):
        centred(cell, name, start + index * pitch, y, size, size)


def label(name, net, x, y, width=0.4, height=0.4):
    number, _ = LAYERS[name]
    pin = layout.layer(number, 2)
    top.shapes(pin).insert(db.Box(um(x - width / 2), um(y - height / 2), um(x + width / 2), um(y + height / 2)))
    top.shapes(pin).insert(db.Text(net, db.Trans(um(x), um(y))))


def pcell(name, **parameters):
    cell = layout.create_cell(name, "SG13_dev", parameters)
    if cell is None:
        raise SystemExit(f"frontend.py: the kit has no PCell {name}")
    return cell


LIFT = 1.0

# draw transistors
# Every device sits with its active area's lower left corner at the origin. Its gate is reached on Metal1 at
# its upper left, its source on Metal1 at its lower right and its drain on a Metal2 bar across its middle.
class Device:
    def __init__(self, name, kind, drain, gate, source, w, l, ng=1):
        self.name, self.kind = name, kind
        self.nets = {"d": drain, "g": gate, "s": source}
        self.w, self.l, self.ng = w, l, ng

    def draw(self):
        model = {"n": "nmos", "p": "pmos", "hv": "nmosHV"}[self.kind]
        device = pcell(model, w=f"{self.w:.4g}u", l=f"{self.l:.4g}u", ng=self.ng)
        cell = layout.create_cell(self.name)
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
        finger = self.w / self.ng
        strips = sorted(db.Region(device.begin_shapes_rec(layer("Metal1"))).merged().each(), key=lambda p: p.bbox().left)
        gates = sorted(db.Region(device.begin_shapes_rec(layer("GatPoly"))).merged().each(), key=lambda p: p.bbox().left)
        strips = [(p.bbox().left / 1000, p.bbox().right / 1000) for p in strips]
        gates = [(p.bbox().left / 1000, p.bbox().right / 1000) for p in gates]
        active = db.Region(device.begin_shapes_rec(layer("Activ"))).bbox()
        width = active.right / 1000
        self.width = width
        # A finger narrower than a contact is drawn as a dogbone, whose ends are taller than the finger and whose
        # gate ends lower above them, so the gate bar is placed on the drawn gate's end.
        finger = max(finger, active.top / 1000)
        bar = db.Region(device.begin_shapes_rec(layer("GatPoly"))).bbox().top / 1000 - 0.18
        # A clock on a switch of a stored gate is contacted further up, away from the stored strips.
        lift = LIFT if set(self.nets.values()) & set(STORED) and self.nets["g"] not in STORED else 0.0

        # gate bar and contacts
        left = min(gates[0][0], (gates[0][0] + gates[0][1]) / 2 - 0.15)
        right = max(gates[-1][1], (gates[-1][0] + gates[-1][1]) / 2 + 0.15)
        box(cell, "GatPoly", left, bar + 0.18, right, bar + 0.48 + lift)
        bar += lift
        contacts = []
        for start, end in gates:
            count = max(1, int((end - start - 0.14 - 0.16) / 0.4) + 1)
            middle = (start + end) / 2
            contacts += [middle + (index - (count - 1) / 2) * 0.4 for index in range(count)]
        for x in contacts:
            centred(cell, "Cont", x, bar + 0.33, 0.16, 0.16)
        self.gate = (-0.6, bar + 0.33)
        box(cell, "Metal1", self.gate[0] - 0.2, bar + 0.2, max(contacts) + 0.13, bar + 0.46)
        stack(cell, *self.gate, "Metal1", "Metal3")

        # sources on even strips, joined below the device
        # A single source on a stored gate is taken straight down from its strip, so that no strap of it runs
        # under a drain that is not.
        sources = strips[0::2]
        for start, end in sources:
            box(cell, "Metal1", start, -0.5, end, 0.1)
        if len(sources) == 1 and self.nets["s"] in STORED and self.nets["d"] not in STORED:
            self.source = ((sources[0][0] + sources[0][1]) / 2, -0.56)
            box(cell, "Metal1", sources[0][0], -0.72, sources[0][1], -0.4)
        else:
            self.source = (width + 0.6, -0.56)
            box(cell, "Metal1", sources[0][0], -0.72, self.source[0] + 0.2, -0.4)
        stack(cell, *self.source, "Metal1", "Metal3")

        # drains on odd strips, joined by Metal2
        drains = strips[1::2]
        for start, end in drains:
            middle = (start + end) / 2
            centred(cell, "Metal1", middle, finger / 2, 0.32, 0.3)
            centred(cell, "Via1", middle, finger / 2, 0.19, 0.19)
        first, last = (drains[0][0] + drains[0][1]) / 2, (drains[-1][0] + drains[-1][1]) / 2
        box(cell, "Metal2", first - 0.2, finger / 2 - 0.2, last + 0.2, finger / 2 + 0.2)
        self.drain = (drains[len(drains) // 2][0] + 0.08, finger / 2)
        stack(cell, *self.drain, "Metal2", "Metal3")

        if self.kind == "hv":
            box(cell, "ThickGateOx", -0.27, -0.52, width + 0.27, finger + 0.6)
        self.height = finger + 0.6
        self.cell = cell
        return cell


def tgate(name, a, b, enable, enable_bar, mult=1, fingers=1):
    return (Device(f"{name}_n", "n", a, enable, b, 0.5 * mult, 0.13, fingers),
            Device(f"{name}_p", "p", a, enable_bar, b, 1.0 * mult, 0.13, fingers))


# list the devices
INPUT_SWITCHES = [
    Device("XSP", "hv", "cs1_bot", "sel_p", "sense_p", 4, 0.45),
    Device("XSN", "hv", "cs1_bot", "sel_n", "sense_n", 4, 0.45),
]

REFERENCE_SWITCHES = [
    *tgate("XTda", "cs2_bot", "diode_a", "sel_da", "sel_dab", 4),
    *tgate("XTdb", "cs2_bot", "diode_b", "sel_db", "sel_dbb", 4),
    *tgate("XTea", "cs3_bot", "diode_a", "sel_ea", "sel_eab"),
    *tgate("XTeb", "cs3_bot", "diode_b", "sel_eb", "sel_ebb"),
    Device("XSgnd", "n", "cs3_bot", "sel_gnd", "vss", 0.5, 0.13),
]

# list lr_amp at nb = 8, with each device of m = 8 drawn as eight fingers
AMPLIFIER = [
    Device("XMN", "n", "nsource", "ngate", "vss", 32, 1, 8),
    Device("XMNC", "n", "out", "ncasc", "nsource", 96, 3, 8),
    Device("XMPB", "p", "nref", "vbp", "vdd", 2.5, 4),
    Device("XMP", "p", "psource", "pgate", "vdd", 64, 1, 8),
    Device("XMPC", "p", "out", "pcasc", "psource", 32, 1, 8),
    Device("XMNB", "n", "nref", "nref", "vss", 4, 1),
    *tgate("XSIN", "sum", "out", "hold", "holdb", 12, 2),
    *tgate("XSB", "shift", "out", "holdb", "hold", 4),
    # fingers of the replica's own width, because a wider one carries more current at the same W/L
    Device("XMPS", "p", "shift", "vbp", "vdd", 16, 16, 8),
    Device("XSNG", "n", "ngate", "hold", "nref", 0.3, 0.13),
    Device("XDN", "n", "ngate", "holdb", "ngate", 0.15, 0.13),
    *tgate("XSPG", "shift", "pgate", "hold", "holdb", 2),
    *tgate("XDP", "pgate", "pgate", "holdb", "hold"),
    # bias devices after the stored-gate switches, to keep them apart from the integrator's output switch
    Device("XMPBN", "p", "ncasc", "vbp", "vdd", 1, 4),
    Device("XMNBC", "n", "ncasc", "ncasc", "vss", 1, 6),
    Device("XMNBP", "n", "pcasc", "vbn", "vss", 0.5, 8),
    Device("XMPBC", "p", "pcasc", "pcasc", "vdd", 1, 6),
]

# list lr_amp's level-shift resistor: name, first and second terminal, w, l per segment and bends in um
RESISTORS = [
    ("XRS", "shift", "out", 0.5, (1890 / 8 - 5.09) / 8, 7),
]

# list lr_integrator's switches around it
INTEGRATOR = [
    *tgate("XSOUT", "plate", "out", "closed", "open", 8, 2),
    *tgate("XSHOLD", "plate", "reset", "hold", "holdb", 4, 2),
    *tgate("XSRESET", "reset", "sum", "rst", "rstb", 4, 2),
]

# list the amplifier's capacitors: name, top plate, bottom plate, side in um
AMPLIFIER_CAPACITORS = [
    ("XCINT", "sum", "plate", math.sqrt(6e-12 / 1.5e-15)),
    ("XCP", "pgate", "sum", math.sqrt(8 * 250)),
    ("XCN", "ngate", "sum", math.sqrt(8 * 100)),
]

PORTS = ["vdd", "vss", "vbp", "vbn", "vsum", "vmid", "sense_p", "sense_n", "diode_a", "diode_b",
         "sel_p", "sel_n", "sel_da", "sel_dab", "sel_db", "sel_dbb", "sel_ea", "sel_eab", "sel_eb", "sel_ebb",
         "sel_gnd", "hold", "holdb", "closed", "open", "rst", "rstb", "out"]
INNER = ["cs1_bot", "cs2_bot", "cs3_bot", "sum", "plate", "reset", "shift",
         "nsource", "ngate", "psource", "pgate", "ncasc", "pcasc", "nref"]

# assign a Metal4 track above the device row to each net
# Switching lines run at the bottom, each chop-steered line beside its mirror. The summing node runs on top with
# vss below it, because a track picks up charge from its neighbours over its whole length.
CHANNEL_ORDER = [
    "sel_p", "sel_n", "sel_da", "sel_db", "sel_dab", "sel_dbb", "sel_ea", "sel_eb", "sel_eab", "sel_ebb", "sel_gnd",
    "hold", "holdb", "closed", "open", "rst", "rstb",
    "sense_p", "sense_n", "diode_a", "diode_b", "cs1_bot", "cs2_bot", "cs3_bot",
    "vmid", "reset", "plate", "out", "shift", "vsum", "vbp", "vbn", "ncasc", "pcasc", "nsource", "psource",
    "vdd", "vss", "sum",
]
TRACK_PITCH = 0.8
CHANNEL_BOTTOM = 15.0
TRACKS = {net: CHANNEL_BOTTOM + 0.6 + index * TRACK_PITCH for index, net in enumerate(CHANNEL_ORDER)}
CHANNEL_TOP = max(TRACKS.values()) + 0.8

# assign the stored gates to a quiet channel below the device row
# Their terminals drop down, away from every clock and int1's output, which rise to the channel above, and each
# of their tracks runs between vss shields.
STORED = ["pgate", "ngate", "nref"]
QUIET_PITCH = 1.4
QUIET_TOP = -4.2
QUIET_ORDER = ["vss", "pgate", "vss", "ngate", "vss", "nref", "vss"]
QUIET_SHIELDS = [QUIET_TOP - index * QUIET_PITCH for index, net in enumerate(QUIET_ORDER) if net == "vss"]
TRACKS |= {net: QUIET_TOP - QUIET_ORDER.index(net) * QUIET_PITCH for net in STORED}
assert sorted(TRACKS) == sorted(PORTS + INNER)
reach = {net: [] for net in TRACKS}


def to_track(net, x, y, layer_name="Metal3"):
    """A vertical drop from (x, y) to the net's track: Metal3 from below, Metal5 or TopMetal1 from above."""
    track = TRACKS[net]
    if layer_name == "Metal3":
        box(top, "Metal3", x - 0.14, y, x + 0.14, track)
        stack(top, x, track, "Metal3", "Metal4")
    elif layer_name == "Metal5":
        box(top, "Metal5", x - 0.5, track, x + 0.5, y)
        stack(top, x, track, "Metal4", "Metal5")
    else:
        box(top, "TopMetal1", x - 0.85, track, x + 0.85, y)
        stack(top, x, track, "Metal4", "TopMetal1")
    reach[net].append(x)


# place the device row
def tap_strip(x1, x2, y, kind):
    box(top, "Activ", x1, y - 2.6, x2, y - 1.8)
    if kind == "p":
        box(top, "pSD", x1 - 0.1, y - 2.7, x2 + 0.1, y - 1.7)
    box(top, "Metal1", x1, y - 2.6, x2, y - 1.8)
    via_row(top, "Cont", x1 + 0.1, x2 - 0.1, y - 2.2, 0.4, 0.16)


def place_group(devices, x, kind, y=0.0):
    start = x
    x += 2.4
    for device in devices:
        cell = device.draw()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))
        for terminal, (dx, dy) in (("g", device.gate), ("s", device.source), ("d", device.drain)):
            to_track(device.nets[terminal], x + dx, y + dy)
        x += device.width + 2.0
    end = x - 0.8

    # tie the well at the group's left end
    tap_strip(start + 0.4, end, y, "n" if kind == "p" else "p")
    box(top, "Metal1", start + 0.4, y - 2.6, start + 1.2, y - 1.8)
    stack(top, start + 0.8, y - 2.2, "Metal1", "Metal3")
    to_track("vdd" if kind == "p" else "vss", start + 0.8, y - 2.2)
    if kind == "p":
        tallest = max(device.height for device in devices)
        box(top, "NWell", start, y - 3.1, end + 0.4, y + tallest + 0.3)
    return end + 3.0


NMOS = [d for d in REFERENCE_SWITCHES + AMPLIFIER + INTEGRATOR if d.kind == "n"]
PMOS = [d for d in REFERENCE_SWITCHES + AMPLIFIER + INTEGRATOR if d.kind == "p"]

# The input switches sit above the channel beside the array's lower left corner, next to C_S1's collector,
# so the row below starts right of them to keep their Metal3 drops apart from the row's.
place_group(INPUT_SWITCHES, 0.0, "hv", CHANNEL_TOP + 3.6)
NMOS_X = 9.0
row_x = place_group(NMOS, NMOS_X, "n")
row_x = place_group(PMOS, row_x, "p")


# place the resistors right of the row, turned so that their segments lie along it
# The PCell draws both contacts at the lower end of its first and last segment. Turned, they sit one above the
# other at the right end, so the lower one is taken right before it rises.
def place_resistor(name, first, second, w, l, bends, x, y=0.5):
    device = pcell("rppd", w=f"{w}u", l=f"{l:.4f}u", b=bends)
    pins = sorted(db.Region(device.begin_shapes_rec(layer("Metal1"))).merged().each(), key=lambda p: p.bbox().left)
    body = device.dbbox()
    cell = layout.create_cell(name)
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    transform = db.DCplxTrans(1, 90, False, x + body.top, y - body.left)
    top.insert(db.DCellInstArray(cell.cell_index(), transform))
    (lower, upper) = sorted((transform * db.DPoint(p.bbox().center().x / 1000, p.bbox().center().y / 1000)
                             for p in pins), key=lambda point: point.y)
    stack(top, upper.x, upper.y, "Metal1", "Metal3")
    to_track(second, upper.x, upper.y)
    box(top, "Metal1", lower.x - 0.2, lower.y - 0.15, lower.x + 1.6, lower.y + 0.15)
    stack(top, lower.x + 1.4, lower.y, "Metal1", "Metal3")
    to_track(first, lower.x + 1.4, lower.y)
    return x + body.height() + 4.0


row_x += 1.0
for resistor in RESISTORS:
    row_x = place_resistor(*resistor, row_x)
print(f"frontend.py: placed {len(INPUT_SWITCHES) + len(NMOS) + len(PMOS)} transistors and {len(RESISTORS)} resistors")


# assign the capacitor array
# Of the 9 x 9 places inside the ring of dummies, the fourteen at the corners and at the middle of the left and
# right columns are dummies too, which leaves 67 units. C_S3 sits at the centre and C_S2 around it.
PITCH = 19.0
UNIT = 14.14
SIDE = 11
ARRAY_X = 12.0
ARRAY_Y = CHANNEL_TOP + 6.0


def unit_role(row, column):
    inner_row, inner_column = row - 1, column - 1
    if not (0 <= inner_row < 9 and 0 <= inner_column < 9):
        return "dummy"
    corner = min(inner_row, 8 - inner_row) + min(inner_column, 8 - inner_column)
    if corner <= 1 or (inner_row == 4 and inner_column in (0, 8)):
        return "dummy"
    distance = (abs(inner_row - 4), abs(inner_column - 4))
    if distance == (0, 0):
        return "cs3_bot"
    if max(distance) <= 1 or distance == (2, 0):
        return "cs2_bot"
    return "cs1_bot"


ROLES = {(row, column): unit_role(row, column) for row in range(SIDE) for column in range(SIDE)}
counts = {role: list(ROLES.values()).count(role) for role in ("cs1_bot", "cs2_bot", "cs3_bot")}
assert counts == {"cs1_bot": 56, "cs2_bot": 10, "cs3_bot": 1}, counts

unit_cell = pcell("cmim", w=f"{UNIT}u", l=f"{UNIT}u")


def corner(row, column):
    return ARRAY_X + column * PITCH, ARRAY_Y + row * PITCH


# join bottom plates by Metal4 tracks under each row
# They stay clear of the band under the horizontal top plate joins, which would load C_S2 from the summing node.
ROW_TRACK = {"cs1_bot": 3.0, "cs2_bot": 4.6, "cs3_bot": 11.1}
LEFT_COLLECTOR = {"cs1_bot": ARRAY_X - 3.0}
RIGHT_EDGE = ARRAY_X + (SIDE - 1) * PITCH + UNIT
RIGHT_COLLECTOR = {"cs2_bot": RIGHT_EDGE + 2.5, "cs3_bot": RIGHT_EDGE + 4.5}
COLLECTORS = LEFT_COLLECTOR | RIGHT_COLLECTOR

for (row, column), role in ROLES.items():
    x, y = corner(row, column)
    top.insert(db.CellInstArray(unit_cell.cell_index(), db.Trans(um(x), um(y))))
    if role != "dummy":
        via_row(top, "Via4", x + 0.5, x + UNIT - 0.5, y + ROW_TRACK[role])

for row in range(1, SIDE - 1):
    for role in ("cs1_bot", "cs2_bot", "cs3_bot"):
        columns = [column for column in range(SIDE) if ROLES[row, column] == role]
        if not columns:
            continue
        y = corner(row, 0)[1] + ROW_TRACK[role]
        x1 = min(COLLECTORS[role], corner(row, min(columns))[0])
        x2 = max(COLLECTORS[role], corner(row, max(columns))[0] + UNIT)
        box(top, "Metal4", x1 - 0.5, y - 0.5, x2 + 0.5, y + 0.5)
        via_row(top, "Via4", COLLECTORS[role] - 0.25, COLLECTORS[role] + 0.25, y)

for role, x in COLLECTORS.items():
    rows = [row for row in range(SIDE) if role in [ROLES[row, column] for column in range(SIDE)]]
    y_top = corner(max(rows), 0)[1] + ROW_TRACK[role] + 0.5
    box(top, "Metal5", x - 0.5, TRACKS[role], x + 0.5, y_top)
    stack(top, x, TRACKS[role], "Metal4", "Metal5")
    reach[role].append(x)


# join top plates into the summing node, and the dummies' plates to each other
def bridge(name, first, second, width):
    (x1, y1), (x2, y2) = corner(*first), corner(*second)
    middle = UNIT / 2
    if y1 == y2:
        box(top, name, x1 + middle, y1 + middle - width / 2, x2 + middle, y1 + middle + width / 2)
    else:
        box(top, name, x1 + middle - width / 2, y1 + middle, x1 + middle + width / 2, y2 + middle)


ESCAPE_COLUMN = 5
for (row, column), role in ROLES.items():
    for other in ((row, column + 1), (row + 1, column)):
        if other not in ROLES:
            continue
        same = (ROLES[other] == "dummy") == (role == "dummy")
        if not same:
            continue
        if role == "dummy":
            bridge("Metal5", (row, column), other, 2.0)
            if {(row, column), other} != {(0, ESCAPE_COLUMN), (0, ESCAPE_COLUMN + 1)}:
                bridge("TopMetal1", (row, column), other, 2.0)
        else:
            bridge("TopMetal1", (row, column), other, 2.0)

# A unit beside a dummy gets a short stub instead of a join on that side, so that every unit sees its summing
# node cross its own bottom plate's rim on all four sides, as the inner units do.
for (row, column), role in ROLES.items():
    if role == "dummy":
        continue
    x, y = corner(row, column)
    middle, reach_out = UNIT / 2, UNIT + 1.1
    for d_row, d_column in ((0, 1), (0, -1), (1, 0), (-1, 0)):
        if ROLES[row + d_row, column + d_column] != "dummy":
            continue
        if d_row == 0:
            x1, x2 = (x + middle, x + reach_out) if d_column > 0 else (x - 1.1, x + middle)
            box(top, "TopMetal1", x1, y + middle - 1.0, x2, y + middle + 1.0)
        else:
            y1, y2 = (y + middle, y + reach_out) if d_row > 0 else (y - 1.1, y + middle)
            box(top, "TopMetal1", x + middle - 1.0, y1, x + middle + 1.0, y2)

# take the summing node out between the two bottom dummies under the middle
escape_x = corner(0, ESCAPE_COLUMN)[0] + UNIT + (PITCH - UNIT) / 2
escape_top = corner(1, 0)[1] + UNIT / 2 + 1.0
box(top, "TopMetal1", escape_x - 0.85, TRACKS["sum"], escape_x + 0.85, escape_top)
stack(top, escape_x, TRACKS["sum"], "Metal4", "TopMetal1")
reach["sum"].append(escape_x)

# tie the dummies' top plates to their bottom plates and to vss
tie_x = corner(0, 0)[0] + UNIT / 2
box(top, "TopMetal1", tie_x - 1.0, ARRAY_Y - 3.2, tie_x + 1.0, ARRAY_Y + 1.0)
box(top, "Metal5", tie_x - 1.5, TRACKS["vss"], tie_x + 1.5, ARRAY_Y)
centred(top, "TopVia1", tie_x, ARRAY_Y - 2.5, 0.42, 0.42)
stack(top, tie_x, TRACKS["vss"], "Metal4", "Metal5")
reach["vss"].append(tie_x)


# place int1's capacitors right of the array
# They stand beyond the end of the device row too, so that XCP's and XCN's drops into the quiet channel cross
# no track of the row's nets.
cap_x = max(RIGHT_EDGE + 9.0, row_x + 2.0)
for name, top_net, bottom_net, side in AMPLIFIER_CAPACITORS:
    side = round(side, 2)
    cell = pcell("cmim", w=f"{side}u", l=f"{side}u")
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(cap_x), um(ARRAY_Y))))
    box(top, "Metal5", cap_x + 1.0, TRACKS[bottom_net], cap_x + 2.0, ARRAY_Y)
    stack(top, cap_x + 1.5, TRACKS[bottom_net], "Metal4", "Metal5")
    reach[bottom_net].append(cap_x + 1.5)
    top_x = cap_x + side - 2.0
    box(top, "TopMetal1", top_x - 0.85, TRACKS[top_net], top_x + 0.85, ARRAY_Y + 1.0)
    stack(top, top_x, TRACKS[top_net], "Metal4", "TopMetal1")
    reach[top_net].append(top_x)
    cap_x += side + 6.0
print(f"frontend.py: placed {len(ROLES)} array units and {len(AMPLIFIER_CAPACITORS)} amplifier capacitors")


# draw the quiet channel's vss shields, tied to the NMOS row's tap at the left and joined again at the right
shield_left = NMOS_X + 0.8
shield_right = max(x for net in STORED for x in reach[net]) + 2.0
assert shield_left < min(x for net in STORED for x in reach[net]) - 1.0
for y in QUIET_SHIELDS:
    box(top, "Metal4", shield_left - 0.2, y - 0.19, shield_right + 0.2, y + 0.19)
    for x in (shield_left, shield_right):
        stack(top, x, y, "Metal3", "Metal4")
box(top, "Metal3", shield_left - 0.14, min(QUIET_SHIELDS), shield_left + 0.14, -2.2)
box(top, "Metal3", shield_right - 0.14, min(QUIET_SHIELDS), shield_right + 0.14, max(QUIET_SHIELDS))

# draw the tracks and label the ports
WEST = -4.0
for net, y in TRACKS.items():
    xs = reach[net] + ([WEST, WEST + 1.0] if net in PORTS else [])
    if len(xs) < 2 and net not in PORTS:
        raise SystemExit(f"frontend.py: net {net} reaches only one pin")
    box(top, "Metal4", min(xs) - 0.2, y - 0.19, max(xs) + 0.2, y + 0.19)
    if net in PORTS:
        label("Metal4", net, WEST + 0.2, y, 0.4, 0.38)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
bounds = top.dbbox()
print(f"frontend.py: wrote {OUTPUT}, {bounds.width():.1f} x {bounds.height():.1f} um")
