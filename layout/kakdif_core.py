# ---------------------------------------------------------------------------
# kakdif_core.py   Layout of the kakdif core from SG13_dev PCells
# ---------------------------------------------------------------------------

import os
import sys

import pya

OUTPUT = os.environ.get("KAKDIF_GDS", "build/layout/kakdif_core.gds")
TOP = "kakdif_core"

# ---------------------------------------------------------------------------
# Layers and rule values (um)
# ---------------------------------------------------------------------------

LAYERS = {
    "Activ":     (1, 0),    "GatPoly":   (5, 0),    "Cont":      (6, 0),
    "pSD":       (14, 0),   "NWell":     (31, 0),   "Metal1":    (8, 0),
    "Via1":      (19, 0),   "Metal2":    (10, 0),   "Via2":      (29, 0),
    "Metal3":    (30, 0),   "Via3":      (49, 0),   "Metal4":    (50, 0),
    "Via4":      (66, 0),   "Metal5":    (67, 0),   "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),  "TopVia2":   (133, 0),  "TopMetal2": (134, 0),
    "nBuLay":    (32, 0),   "TopMetal2.slit": (134, 24),
}
PIN_LAYERS = {"Metal3": ((30, 2), (30, 25))}

CUT          = 0.19     # Via1 to Via4
CUT_PAD      = 0.29     # metal pad round a cut
CONT         = 0.16
CONT_PAD     = 0.26     # Metal1 round a contact
POLY_PAD     = 0.30     # GatPoly round a contact
WIRE         = 0.22     # Metal2 and Metal3 wires
COLUMN_PITCH = 0.50     # Metal2 columns and Metal3 tracks
STRIPE_PITCH = 0.90     # long-device stripes, gate poly bridged between them
GATE_GAP     = 0.80     # active gap that holds a gate contact row
WELL_SPACE   = 1.80     # NWell to NWell of another net (NW.b1)

# ---------------------------------------------------------------------------
# Layout, PCells and shapes
# ---------------------------------------------------------------------------

def fail(message):
    # klayout -zz turns SystemExit into a quiet exit with status 0
    print(f"kakdif_core.py: {message}", file=sys.stderr, flush=True)
    os._exit(1)


layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell(TOP)
layer_index = {name: layout.layer(*number) for name, number in LAYERS.items()}

pcell_cache = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcell_cache:
        cell = layout.create_cell(name, "SG13_dev", {k: v for k, v in params.items()})
        if cell is None:
            fail(f"PCell {name} not found in SG13_dev")
        pcell_cache[key] = cell
    return pcell_cache[key]


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))


def rect(layer, x0, y0, x1, y1):
    top.shapes(layer_index[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def um(value):
    return f"{value:g}u"


# ---------------------------------------------------------------------------
# Wiring bookkeeping
# ---------------------------------------------------------------------------
# Every Metal2 column and Metal3 track is recorded with its net, and a
# crossing of two nets on one layer stops the script, because such a short
# passes DRC and is hard to find from an LVS report.

segments = {"Metal2": [], "Metal3": [], "Metal4": []}


def claim(layer, net, x0, y0, x1, y1):
    box = pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    grown = box.enlarged(pya.DVector(0.2, 0.2))
    for other_net, other in segments[layer]:
        if other_net != net and grown.overlaps(other):
            fail(f"{layer} short between {net} and {other_net} at {box}")
    segments[layer].append((net, box))
    rect(layer, box.left, box.bottom, box.right, box.top)


def via1(x, y, net):
    square("Metal1", x, y, CUT_PAD)
    square("Via1", x, y, CUT)
    claim("Metal2", net, x - CUT_PAD / 2, y - CUT_PAD / 2, x + CUT_PAD / 2, y + CUT_PAD / 2)


def via2(x, y, net):
    claim("Metal2", net, x - CUT_PAD / 2, y - CUT_PAD / 2, x + CUT_PAD / 2, y + CUT_PAD / 2)
    square("Via2", x, y, CUT)
    claim("Metal3", net, x - CUT_PAD / 2, y - CUT_PAD / 2, x + CUT_PAD / 2, y + CUT_PAD / 2)


def column(net, x, y0, y1):
    claim("Metal2", net, x - WIRE / 2, y0, x + WIRE / 2, y1)


def poly_contact(x, y):
    square("GatPoly", x, y, POLY_PAD)
    square("Cont", x, y, CONT)
    square("Metal1", x, y, CONT_PAD)


# ---------------------------------------------------------------------------
# Channel of Metal3 tracks
# ---------------------------------------------------------------------------

class Channel:
    def __init__(self, nets, bottom):
        self.track = {net: bottom + 0.5 + index * COLUMN_PITCH for index, net in enumerate(nets)}
        self.bottom = bottom
        self.top = bottom + 1.0 + (len(nets) - 1) * COLUMN_PITCH
        self.reach = {net: [] for net in nets}

    def drop(self, net, x, y):
        # Metal2 from a via1 at (x, y) to the net's track
        track = self.track[net]
        column(net, x, min(y, track), max(y, track))
        via2(x, track, net)
        self.reach[net].append(x)

    def drop_top(self, net, x, y):
        # Metal4 from a cap tab at (x, y) down to the net's track
        track = self.track[net]
        claim("Metal4", net, x - WIRE / 2, track, x + WIRE / 2, y)
        claim("Metal4", net, x - CUT_PAD / 2, y - CUT_PAD / 2, x + CUT_PAD / 2, y + CUT_PAD / 2)
        claim("Metal3", net, x - CUT_PAD / 2, track - CUT_PAD / 2, x + CUT_PAD / 2, track + CUT_PAD / 2)
        square("Via3", x, track, CUT)
        claim("Metal4", net, x - CUT_PAD / 2, track - CUT_PAD / 2, x + CUT_PAD / 2, track + CUT_PAD / 2)
        self.reach[net].append(x)

    def finish(self):
        for net, xs in self.reach.items():
            if not xs:
                fail(f"channel track {net} has no connection")
            y = self.track[net]
            claim("Metal3", net, min(xs) - CUT_PAD / 2, y - CUT_PAD / 2, max(max(xs), min(xs) + 1.0) + CUT_PAD / 2,
                  y + CUT_PAD / 2)


# ---------------------------------------------------------------------------
# Long-device arrays
# ---------------------------------------------------------------------------
# Series units of one gate net are chained along a stripe with their source
# and drain regions shared. Stripes sit at STRIPE_PITCH with the gate poly
# bridged between them, and one contact row in the middle carries the gate.

class Margin:
    """Metal2 columns beside an array group, handed out outward."""

    def __init__(self, edge, direction):
        self.edge = edge
        self.direction = direction
        self.count = 0

    def next(self):
        x = self.edge + self.direction * (1.0 + self.count * COLUMN_PITCH)
        self.count += 1
        return x


def gate_contacts(length):
    count = max(1, int(length // 2.0))
    return [length * (index + 0.5) / count for index in range(count)]


def long_array(device, x0, y0, stacks, units_per_stripe, gate_net, length=10.0, width=0.3,
               dummies=False, common_centroid=False):
    """Stacks of series units that share one gate net.

    stacks holds (name, first_net, last_net, units) for each stack.
    """
    unit = pcell(device, w=um(width), l=um(length), ng="1")
    unit_pitch = length + 0.38
    stripe_length = units_per_stripe * unit_pitch + 0.30

    # stripe order, bottom to top
    folds = []
    for name, first, last, units in stacks:
        if units % units_per_stripe:
            fail(f"{name} has {units} units, not a multiple of {units_per_stripe}")
        folds.append(units // units_per_stripe)
    if common_centroid:
        if len(set(folds)) != 1 or folds[0] % 2:
            fail("a common-centroid row needs an even, equal stripe count")
        forward = list(range(len(stacks)))
        counters = [0] * len(stacks)
        order = []
        for _ in range(folds[0] // 2):
            for stack in forward + forward[::-1]:
                order.append((stack, counters[stack]))
                counters[stack] += 1
    else:
        order = [(stack, stripe) for stack, fold in enumerate(folds) for stripe in range(fold)]

    # stripe heights, with the gate row in the middle gap
    middle = len(order) // 2
    y = y0 + (1.6 if dummies else 0.2)
    heights = []
    for index in range(len(order)):
        if index == middle and middle > 0:
            y += width + GATE_GAP - STRIPE_PITCH
        heights.append(y)
        y += STRIPE_PITCH
    if middle > 0:
        gate_y = heights[middle - 1] + width + GATE_GAP / 2
    else:
        gate_y = heights[0] + width + GATE_GAP / 2
    active_top = max(heights[-1] + width, gate_y + 0.2)
    dummy_rows = [(heights[0] - STRIPE_PITCH, -1), (heights[-1] + STRIPE_PITCH, 1)] if dummies else []
    top_y = (dummy_rows[-1][0] + width + 0.7) if dummies else active_top

    for ys in heights + [row for row, _ in dummy_rows]:
        for index in range(units_per_stripe):
            place(unit, x0 + index * unit_pitch, ys)

    # shared regions inside a stripe carry no wire, so their Metal1 is
    # widened to the minimum area
    for ys in heights:
        for index in range(1, units_per_stripe):
            middle = x0 + index * unit_pitch + 0.15
            rise = max(0.03, (0.36 - width) / 2)
            rect("Metal1", middle - 0.13, ys - rise, middle + 0.13, ys + width + rise)

    # gate poly and contact row
    for index in range(units_per_stripe):
        left = x0 + index * unit_pitch + 0.34
        rect("GatPoly", left, heights[0] - 0.18, left + length, max(heights[-1] + width, gate_y + 0.15) + 0.18)
        for offset in gate_contacts(length):
            poly_contact(left + offset, gate_y)
    rect("Metal1", x0 + 0.34, gate_y - 0.13, x0 + (units_per_stripe - 1) * unit_pitch + 0.34 + length,
         gate_y + 0.13)

    # dummies, every terminal on one Metal1 plate
    plates = []
    for ys, outward in dummy_rows:
        inner, outer = (ys, ys + width + 0.7) if outward > 0 else (ys + width, ys - 0.7)
        contact_y = outer - outward * 0.2
        for index in range(units_per_stripe):
            left = x0 + index * unit_pitch + 0.34
            rect("GatPoly", left, inner, left + length, outer)
            for offset in gate_contacts(length):
                square("Cont", left + offset, contact_y, CONT)
        plate = (x0, min(ys, outer), x0 + stripe_length, max(ys + width, outer))
        rect("Metal1", *plate)
        plates.append(plate)

    # terminals and jumpers
    stripe_y = {}
    for (stack, stripe), ys in zip(order, heights):
        stripe_y[(stack, stripe)] = ys + width / 2
    terminals = []
    jumpers = []
    for stack, (name, first, last, units) in enumerate(stacks):
        for stripe in range(folds[stack]):
            ys = stripe_y[(stack, stripe)]
            start = "left" if stripe % 2 == 0 else "right"
            end = "right" if start == "left" else "left"
            if stripe == 0:
                terminals.append((first, start, ys))
            if stripe == folds[stack] - 1:
                terminals.append((last, end, ys))
            else:
                jumpers.append((f"{name}_{stripe}", end, ys, stripe_y[(stack, stripe + 1)]))

    ends = {"left": x0 + 0.15, "right": x0 + stripe_length - 0.15}
    return {"outline": (x0, y0, x0 + stripe_length, top_y), "terminals": terminals, "jumpers": jumpers,
            "ends": ends, "gate": (gate_net, gate_y), "dummies": plates, "width": width}


def array_margins(stacks, units_per_stripe):
    left = right = 0
    for name, first, last, units in stacks:
        fold = units // units_per_stripe
        left += first != "VSS"
        if fold % 2:
            right += 1
        else:
            left += last != "VSS"
        right += fold // 2
        left += (fold - 1) // 2
    return left, right


def wire_array(array, margins, channel, vss_x, gate_x):
    ends = array["ends"]
    for name, side, y_low, y_high in array["jumpers"]:
        x = margins[side].next()
        for y in (y_low, y_high):
            rect("Metal1", ends[side], y - 0.13, x, y + 0.13)
            via1(x, y, name)
        column(name, x, min(y_low, y_high), max(y_low, y_high))
    for net, side, y in array["terminals"]:
        if net == "VSS" and side == "left":
            rect("Metal1", vss_x, y - 0.13, ends[side], y + 0.13)
            continue
        x = margins[side].next()
        rect("Metal1", ends[side], y - 0.13, x, y + 0.13)
        via1(x, y, net)
        channel.drop(net, x, y)
    for x0, y0, x1, y1 in array["dummies"]:
        middle = (y0 + y1) / 2
        rect("Metal1", vss_x, middle - 0.13, x0, middle + 0.13)
    net, y = array["gate"]
    via1(gate_x, y, net)
    channel.drop(net, gate_x, y)


# ---------------------------------------------------------------------------
# Short devices
# ---------------------------------------------------------------------------
# Each device drops its drain, gate and source on Metal2 columns to the
# channel below. A gate under 0.3 um long is led out sideways on poly,
# because its contact would sit too close to the drain and source columns.

def short_extent(length):
    left = -0.45 if length < 0.3 else 0.15
    return left, length + 0.53


def short_device(kind, width, length, x, y, drain, gate, source, channel, tie_net=None, tie_y=None):
    place(pcell(kind, w=um(width), l=um(length), ng="1"), x, y)
    gate_y = y - 0.5
    if length < 0.3:
        gate_x = x - 0.45
        rect("GatPoly", x + 0.34, gate_y - 0.15, x + 0.34 + length, y)
        rect("GatPoly", gate_x - 0.15, gate_y - 0.15, x + 0.34 + length, gate_y + 0.15)
    else:
        gate_x = x + 0.34 + length / 2
        rect("GatPoly", x + 0.34, gate_y - 0.15, x + 0.34 + length, y)
    poly_contact(gate_x, gate_y)
    rect("Metal1", gate_x - 0.145, gate_y - 0.4, gate_x + 0.145, gate_y + 0.145)
    via1(gate_x, gate_y, gate)
    channel.drop(gate, gate_x, gate_y)

    for net, pad_x in ((source, x + 0.15), (drain, x + length + 0.53)):
        rect("Metal1", pad_x - 0.145, y + width / 2 - 0.25, pad_x + 0.145, y + width / 2 + 0.145)
        via1(pad_x, y + width / 2, net)
        channel.drop(net, pad_x, y + width / 2)
        if net == tie_net:
            rect("Metal1", pad_x - 0.08, y + width / 2, pad_x + 0.08, tie_y + 0.5)


def short_row(devices, x, y, channel, tie_net, tie_y, blocked=()):
    """Places devices left to right, clear of the blocked x ranges.

    Returns the first device's x and the last column's x.
    """
    first = None
    for kind, width, length, drain, gate, source in devices:
        left, right = short_extent(length)
        x -= left
        while True:
            clash = [high for low, high in blocked if x + left - 0.5 < high and x + right + 0.5 > low]
            if not clash:
                break
            x = max(clash) + 0.5 - left
        first = x if first is None else first
        short_device(kind, width, length, x, y, drain, gate, source, channel, tie_net, tie_y)
        x += right + COLUMN_PITCH + 0.1
    return first, x - COLUMN_PITCH - 0.1


def tie_strip(kind, x0, x1, y):
    """A substrate or well tie strip of the kit, from x0 to x1."""
    if kind == "ptap1":
        place(pcell("ptap1", w=um(round(x1 - x0, 3)), l="0.78u"), x0, y)
        return y + 0.39
    place(pcell("ntap1", w=um(round(x1 - x0, 3)), l="1u"), x0, y)
    return y + 0.5


# ---------------------------------------------------------------------------
# Netlist of today, group by group
# ---------------------------------------------------------------------------

UNITS_PER_STRIPE = 4

MIRROR = [                        # n2, n3 and COPY, gate X
    ("n2",   "A",    "VSS", 8),
    ("n3",   "X",    "VSS", 8),
    ("copy", "COPY", "VSS", 8),
]
FOLLOWER = [("n1", "VDD", "X", 8)]            # gate G
LIMIT    = [("lim", "D1", "VSS", 8)]          # gate VBN_LIM
SINK_N   = [("thn", "SN", "VSS", 16)]         # gate VBN_THN
SINK_P   = [("thp", "SP", "VSS", 16)]         # gate VBN_THP
IBIAS    = [("ib", "VDD", "G", 4)]            # gate VBP_IB, pMOS
FLOOR    = [("fl", "VDD", "A", 4)]            # gate VBP_FL, pMOS

# kind, W, L, drain, gate, source
SHORT_N = [
    ("nmos", 0.5, 2.0,  "pr",   "VSS",  "VSS"),      # xmr
    ("nmos", 0.5, 2.0,  "op",   "SP",   "VSS"),      # xmdp
    ("nmos", 0.5, 2.0,  "on",   "SN",   "VSS"),      # xmdn
    ("nmos", 0.3, 1.0,  "opb",  "op",   "VSS"),      # xip1
    ("nmos", 0.3, 1.0,  "EVP",  "opb",  "VSS"),      # xip3
    ("nmos", 0.3, 1.0,  "EVN",  "on",   "VSS"),      # xin1
]
SHORT_P = [
    ("pmos", 0.5, 2.0,  "pr",   "pr",   "VDD"),      # xpr
    *[("pmos", 0.5, 2.0, "op", "pr", "VDD")] * 4,    # xlp1 to xlp4
    *[("pmos", 0.5, 2.0, "on", "pr", "VDD")] * 4,    # xln1 to xln4
    ("pmos", 0.3, 1.0,  "opb",  "op",   "VDD"),      # xip2
    ("pmos", 0.3, 1.0,  "EVP",  "opb",  "VDD"),      # xip4
    ("pmos", 0.3, 1.0,  "EVN",  "on",   "VDD"),      # xin2
    ("pmos", 0.5, 0.13, "A",    "TEB",  "INJ_BG"),   # xsbg
    ("pmos", 0.5, 0.13, "VSS",  "TE",   "INJ_BG"),   # xsdb
    ("pmos", 0.5, 0.13, "A",    "STB",  "INJ_ST"),   # xsst
    ("pmos", 0.5, 0.13, "VSS",  "ST",   "INJ_ST"),   # xsdp
    ("pmos", 0.5, 0.13, "VDD",  "TEB",  "bs"),       # xps
    ("pmos", 0.5, 2.0,  "bs",   "VBP_BUF", "A_BUF"), # xpb
]
TRANSCONDUCTOR = [                                 # p1, well G
    ("pmos", 0.5, 1.0,  "D1",   "A",    "G"),
    ("pmos", 0.5, 1.0,  "D1",   "A",    "G"),
    ("pmos", 0.5, 1.0,  "SP",   "A",    "G"),
    ("pmos", 0.5, 1.0,  "SN",   "A",    "G"),
]
FOLLOWER_BUF = [("pmos", 0.5, 1.0, "VSS", "A", "A_BUF")]   # xpf, well A_BUF

CLOOP = 57.7                      # cap_cmim side, G to VSS
CFF   = 20.0                      # cap_cmim side, A to G

PORTS = ["VDD", "VSS", "A", "A_BUF", "COPY", "EVP", "EVN", "VBP_IB", "VBP_FL", "VBN_LIM", "VBN_THN",
         "VBN_THP", "VBP_BUF", "INJ_BG", "INJ_ST", "TE", "TEB", "ST", "STB"]
INTERNAL = ["G", "X", "D1", "SP", "SN", "pr", "op", "on", "opb", "bs"]

# Nets of the short devices only take the upper tracks, so that columns
# from above and below seldom meet.
ROW_NETS = ["EVP", "EVN", "pr", "op", "on", "opb", "bs", "TE", "TEB", "ST", "STB", "INJ_BG", "INJ_ST",
            "VBP_BUF", "A_BUF"][::-1]
BAND_NETS = [net for net in PORTS + INTERNAL if net not in ROW_NETS]

# ---------------------------------------------------------------------------
# Long-device band
# ---------------------------------------------------------------------------

RING = 0.78
stripe_length = UNITS_PER_STRIPE * 10.38 + 0.30


def band_column(x_vss, groups):
    """x of a column of long arrays and of its right edge."""
    left = sum(array_margins(stacks, UNITS_PER_STRIPE)[0] for stacks in groups) + 1
    right = sum(array_margins(stacks, UNITS_PER_STRIPE)[1] for stacks in groups)
    x0 = x_vss + RING + 0.5 + 1.0 + left * COLUMN_PITCH
    return x0, x0 + stripe_length + 1.0 + right * COLUMN_PITCH


x_vss_a = 0.0
x_a, right_a = band_column(x_vss_a, [MIRROR, FOLLOWER, IBIAS, FLOOR])
x_vss_b = right_a + 0.6
x_b, right_b = band_column(x_vss_b, [LIMIT, SINK_N, SINK_P])
core_right = right_b + 0.6 + RING

# column A: mirror row, follower, then the pMOS sources in their well
arrays_a = []
y = RING + 0.6
arrays_a.append(long_array("nmos", x_a, y, MIRROR, UNITS_PER_STRIPE, "X", dummies=True,
                           common_centroid=True))
y = arrays_a[-1]["outline"][3] + 0.5
ties = [("ptap1", x_a - 0.5, x_a + stripe_length + 0.5, y)]
y += RING + 0.5
arrays_a.append(long_array("nmos", x_a, y, FOLLOWER, UNITS_PER_STRIPE, "G"))
y = arrays_a[-1]["outline"][3] + 0.5
ties.append(("ptap1", x_a - 0.5, x_a + stripe_length + 0.5, y))
well_bottom = y + RING + 0.7
y = well_bottom + 0.9
arrays_a.append(long_array("pmos", x_a, y, IBIAS, UNITS_PER_STRIPE, "VBP_IB"))
y = arrays_a[-1]["outline"][3] + 0.7
well_tie_y = y
y += 1.0 + 0.7
arrays_a.append(long_array("pmos", x_a, y, FLOOR, UNITS_PER_STRIPE, "VBP_FL"))
well_top = arrays_a[-1]["outline"][3] + 0.9
top_a = well_top

# column B: limit and the two threshold sinks
arrays_b = []
y = RING + 0.6
for stacks, gate in ((LIMIT, "VBN_LIM"), (SINK_N, "VBN_THN"), (SINK_P, "VBN_THP")):
    arrays_b.append(long_array("nmos", x_b, y, stacks, UNITS_PER_STRIPE, gate))
    y = arrays_b[-1]["outline"][3] + 0.5
    ties.append(("ptap1", x_b - 0.5, x_b + stripe_length + 0.5, y))
    y += RING + 0.5
top_b = y

# ---------------------------------------------------------------------------
# Channel
# ---------------------------------------------------------------------------

channel = Channel(BAND_NETS + ROW_NETS, max(top_a, top_b) + 0.6)

for arrays, x0, x_vss in ((arrays_a, x_a, x_vss_a), (arrays_b, x_b, x_vss_b)):
    margins = {"left": Margin(x0, -1), "right": Margin(x0 + stripe_length, 1)}
    for index, array in enumerate(arrays):
        wire_array(array, margins, channel, x_vss + RING / 2, x0 + 2.0 + index * COLUMN_PITCH)
    if arrays is arrays_a:
        # well tie of the pMOS sources
        x = margins["left"].next()
        rect("Metal1", x, well_tie_y + 0.37, x0 + 1.0, well_tie_y + 0.63)
        via1(x, well_tie_y + 0.5, "VDD")
        channel.drop("VDD", x, well_tie_y + 0.5)

for kind, x0, x1, y in ties:
    x_vss = x_vss_a if x0 < x_vss_b else x_vss_b
    tie_strip(kind, x_vss + RING + 0.3, x1, y)
    rect("Metal1", x_vss, y + 0.09, x_vss + RING + 1.0, y + 0.69)
    rect("pSD", x_vss, y - 0.03, x_vss + RING + 0.5, y + RING + 0.03)
place(pcell("ptap1", w=um(RING), l=um(round(max(top_a, top_b) - RING - 0.9, 3))), x_vss_b, RING + 0.3)
rect("pSD", x_vss_b - 0.03, 0.5, x_vss_b + RING + 0.03, RING + 0.5)
tie_strip("ntap1", x_a, x_a + stripe_length, well_tie_y)
rect("NWell", x_a - 0.6, well_bottom, x_a + stripe_length + 0.6, well_top)
rect("pSD", x_a - 0.2, well_bottom + 0.5, x_a + stripe_length + 0.2, well_tie_y - 0.5)
rect("pSD", x_a - 0.2, well_tie_y + 1.5, x_a + stripe_length + 0.2, well_top - 0.5)
rect("Metal1", x_vss_b + 0.14, 0.09, x_vss_b + RING - 0.14, RING + 1.0)

# ---------------------------------------------------------------------------
# Short-device row
# ---------------------------------------------------------------------------

row_y = channel.top + 4.6

# x ranges of the band's columns that reach the channel
blocked = [(box.left, box.right) for net, box in segments["Metal2"] if box.top >= channel.bottom]
tie_y = row_y + 1.3

# buffer follower in a well on A_BUF
first, last = short_row(FOLLOWER_BUF, RING + 4.0, row_y, channel, "A_BUF", tie_y, blocked)
tie_strip("ntap1", first - 0.6, last + 0.6, tie_y)
rect("NWell", first - 1.0, row_y - 1.0, last + 1.0, tie_y + 1.24)
x = last + 1.0 + 2.0

# detector and inverter nMOS under a substrate tie
first, last = short_row(SHORT_N, x, row_y, channel, "VSS", tie_y, blocked)
tie_strip("ptap1", first - 0.6, last + 0.6, tie_y)

# pMOS on VDD
x = last + 3.0
first, last = short_row(SHORT_P, x, row_y, channel, "VDD", tie_y, blocked)
vdd_well_left = first - 1.2
vdd_tie_right = last + 0.6
tie_strip("ntap1", first - 0.6, last + 0.6, tie_y)

# p1 in its own well, ringed by a VDD well
ring_left = last + 1.2
g_well_left = ring_left + 1.24 + WELL_SPACE
first, last = short_row(TRANSCONDUCTOR, g_well_left + 1.3, row_y, channel, "G", tie_y, blocked)
g_well = (g_well_left, row_y - 1.0, last + 1.0, tie_y + 1.24)
tie_strip("ntap1", first - 0.6, last + 0.6, tie_y)
rect("NWell", *g_well)
ring_outer = (g_well[0] - WELL_SPACE - 1.24, g_well[1] - WELL_SPACE - 1.24,
              g_well[2] + WELL_SPACE + 1.24, g_well[3] + WELL_SPACE + 1.24)
ring_bottom = ring_outer[1] + 0.24
ring_top = ring_outer[3] - 1.24
tie_strip("ntap1", ring_outer[0] + 0.24, ring_outer[2] - 0.24, ring_bottom)
tie_strip("ntap1", ring_outer[0] + 0.24, ring_outer[2] - 0.24, ring_top)
for x_side in (ring_outer[0] + 0.24, ring_outer[2] - 1.24):
    place(pcell("ntap1", w="1u", l=um(round(ring_top - ring_bottom - 1.6, 3))), x_side, ring_bottom + 1.3)
    rect("Metal1", x_side + 0.16, ring_bottom + 0.5, x_side + 0.84, ring_top + 0.5)
rect("NWell", vdd_well_left, row_y - 1.0, ring_outer[0] + 1.0, tie_y + 1.24)
for x_side in (ring_outer[0], ring_outer[2] - 1.48):
    rect("nBuLay", x_side, ring_outer[1], x_side + 1.48, ring_outer[3])
rect("nBuLay", vdd_tie_right, tie_y - 0.24, ring_outer[0] + 0.5, tie_y + 1.24)
via1(ring_outer[0] + 0.74, ring_bottom + 0.5, "VDD")
channel.drop("VDD", ring_outer[0] + 0.74, ring_bottom + 0.5)

row_top = ring_outer[3]
core_right = max(core_right, ring_outer[2] + 1.5 + RING)

# ---------------------------------------------------------------------------
# Loop and feedforward capacitors
# ---------------------------------------------------------------------------

cap_y = row_top + 1.5
cloop_x = RING + 5.0
cff_x = cloop_x + CLOOP + 2.7
place(pcell("cmim", w=um(CLOOP), l=um(CLOOP)), cloop_x, cap_y)
place(pcell("cmim", w=um(CFF), l=um(CFF)), cff_x, cap_y)


def top_via1(x, y):
    square("TopVia1", x, y, 0.42)


# G: Cloop top plate to the Cff bottom plate, then down
rect("Metal5", cff_x - 0.6, cap_y - 5.0, cff_x + 6.0, cap_y - 0.5)
rect("TopMetal1", cloop_x + CLOOP - 7.0, cap_y - 4.6, cloop_x + CLOOP - 0.55, cap_y + 1.5)
rect("TopMetal1", cloop_x + CLOOP - 7.0, cap_y - 4.6, cff_x + 3.0, cap_y - 2.4)
top_via1(cff_x + 0.5, cap_y - 3.5)
top_via1(cff_x + 1.6, cap_y - 3.5)
square("Via4", cff_x + 4.5, cap_y - 3.5, CUT)
channel.drop_top("G", cff_x + 4.5, cap_y - 3.5)

# A: Cff top plate to an island, then down
rect("TopMetal1", cff_x + CFF - 1.0, cap_y + 5.0, cff_x + CFF + 4.0, cap_y + 7.2)
rect("Metal5", cff_x + CFF + 2.5, cap_y + 4.8, cff_x + CFF + 5.5, cap_y + 7.4)
top_via1(cff_x + CFF + 3.2, cap_y + 6.1)
square("Via4", cff_x + CFF + 5.0, cap_y + 6.1, CUT)
channel.drop_top("A", cff_x + CFF + 5.0, cap_y + 6.1)

# VSS: Cloop bottom plate, shield tab and the track
rect("Metal5", cloop_x - 3.8, cap_y + 1.5, cloop_x - 0.5, cap_y + 8.5)
rect("TopMetal1", cloop_x - 3.6, cap_y + 2.0, cloop_x - 1.2, cap_y + 8.0)
top_via1(cloop_x - 2.4, cap_y + 3.0)
square("TopVia2", cloop_x - 2.4, cap_y + 6.5, 0.9)
square("Via4", cloop_x - 3.0, cap_y + 5.0, CUT)
channel.drop_top("VSS", cloop_x - 3.0, cap_y + 5.0)

# ---------------------------------------------------------------------------
# Substrate ring, shield and ports
# ---------------------------------------------------------------------------

core_top = cap_y + CLOOP + 0.6 + 1.0 + RING
tie_strip("ptap1", 0.0, core_right, 0.0)
tie_strip("ptap1", 0.0, core_right, core_top - RING)
for x_side in (0.0, core_right - RING):
    place(pcell("ptap1", w=um(RING), l=um(round(core_top - 2 * RING - 0.6, 3))), x_side, RING + 0.3)
    rect("Metal1", x_side + 0.14, 0.09, x_side + RING - 0.14, core_top - 0.09)
    rect("pSD", x_side - 0.03, 0.5, x_side + RING + 0.03, RING + 0.5)
    rect("pSD", x_side - 0.03, core_top - RING - 0.5, x_side + RING + 0.03, core_top - 0.5)

# VSS track to the ring
via1(RING / 2, channel.track["VSS"] - 0.6, "VSS")
channel.drop("VSS", RING / 2, channel.track["VSS"] - 0.6)

channel.finish()

# The shield is VSS on TopMetal2 over the devices, because p1's well junction
# collects light as a photodiode on G. The capacitors need none, as Cloop's
# bottom plate is VSS already, and TopMetal2 over a MIM would need slits that
# the kit forbids there.
shield_top = cap_y - 1.0
rect("TopMetal2", 0.0, 0.0, core_right, shield_top)
rect("TopMetal2", 0.0, 0.0, cloop_x - 1.0, cap_y + 9.0)

# Slits keep every part of the plate under 30 um wide. They stay off the
# ring round p1's well, the part that the shield is for.
keep_clear = pya.DBox(*ring_outer).enlarged(pya.DVector(3.0, 3.0))
slit_count = int(core_right // 28.0)
for index in range(1, slit_count + 1):
    x_slit = index * core_right / (slit_count + 1)
    y_slit = 1.5
    while y_slit + 4.0 < shield_top - 1.5:
        slit = pya.DBox(x_slit - 1.4, y_slit, x_slit + 1.4, min(y_slit + 16.0, shield_top - 1.5))
        if not slit.overlaps(keep_clear):
            rect("TopMetal2.slit", slit.left, slit.bottom, slit.right, slit.top)
        y_slit += 18.0

for net in PORTS:
    x = min(channel.reach[net])
    y = channel.track[net]
    pin, text = PIN_LAYERS["Metal3"]
    top.shapes(layout.layer(*pin)).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(layout.layer(*text)).insert(pya.DText(net, pya.DTrans(pya.DVector(x, y))))
    top.shapes(layer_index["Metal3"]).insert(pya.DText(net, pya.DTrans(pya.DVector(x, y))))

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
print(f"kakdif_core.py: {OUTPUT}, {core_right:.2f} x {core_top:.2f} um, "
      f"{core_right * core_top * 1e-6:.4f} mm2")
