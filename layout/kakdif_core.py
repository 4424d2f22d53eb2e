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
# A None entry leaves a track empty, which keeps the pA nodes apart from
# their neighbours.

class Channel:
    def __init__(self, nets, bottom):
        self.track = {net: bottom + 0.5 + index * COLUMN_PITCH for index, net in enumerate(nets) if net}
        self.bottom = bottom
        self.top = bottom + 1.0 + (len(nets) - 1) * COLUMN_PITCH
        self.reach = {net: [] for net in nets if net}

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


class LocalTracks(Channel):
    """Metal3 tracks at given heights, for nets that never enter the channel."""

    def __init__(self, levels):
        self.track = dict(levels)
        self.reach = {net: [] for net in levels}


class Routes:
    """Sends each net to the local tracks that hold it, else to the channel."""

    def __init__(self, channel, local):
        self.channel = channel
        self.local = local
        self.track = {**channel.track, **local.track}

    def drop(self, net, x, y):
        (self.local if net in self.local.track else self.channel).drop(net, x, y)


# ---------------------------------------------------------------------------
# Device units
# ---------------------------------------------------------------------------
# The kit's PCell widens the contact ends of a device narrower than 0.3 um
# and moves its gate out by 30 nm.

def unit_shape(width, length):
    """Gate offset, chain pitch and drain contact x of one PCell unit."""
    if width < 0.3:
        return 0.37, length + 0.44, length + 0.59
    return 0.34, length + 0.38, length + 0.53


# ---------------------------------------------------------------------------
# Series arrays
# ---------------------------------------------------------------------------
# Series units of one gate net are chained along a stripe with their source
# and drain regions shared. Stripes sit at STRIPE_PITCH with the gate poly
# bridged between them, and one contact row in the middle carries the gate.
# A flipped array starts every stack on the right.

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


def stripe_plan(stacks, units_per_stripe, flip=False):
    """Stripe count of each stack, its terminals and its jumpers with their sides."""
    folds, terminals, jumpers = [], [], []
    for stack, (name, first, last, units) in enumerate(stacks):
        if units % units_per_stripe:
            fail(f"{name} has {units} units, not a multiple of {units_per_stripe}")
        fold = units // units_per_stripe
        folds.append(fold)
        for stripe in range(fold):
            start = "left" if (stripe % 2 == 0) != flip else "right"
            end = "right" if start == "left" else "left"
            if stripe == 0:
                terminals.append((first, start, stack, stripe))
            if stripe == fold - 1:
                terminals.append((last, end, stack, stripe))
            else:
                jumpers.append((f"{name}_{stripe}", end, stack, stripe))
    return folds, terminals, jumpers


def margin_count(stacks, units_per_stripe, flip, vss_side, spread=0):
    _, terminals, jumpers = stripe_plan(stacks, units_per_stripe, flip)
    count = {"left": 0, "right": 0}
    for _, side, _, _ in jumpers:
        count[side] += 1
    for net, side, _, _ in terminals:
        if not (net == "VSS" and side == vss_side):
            count[side] += 1 + spread
    return count


def array_height(stripes, width):
    """Height of an array without dummies, as series_array draws it."""
    drawn = max(width, 0.3)
    middle = stripes // 2
    y = 0.2
    heights = []
    for index in range(stripes):
        if index == middle and middle > 0:
            y += drawn + GATE_GAP - STRIPE_PITCH
        heights.append(y)
        y += STRIPE_PITCH
    gate_y = heights[max(middle - 1, 0)] + drawn + GATE_GAP / 2
    return max(heights[-1] + drawn, gate_y + 0.2)


def series_array(device, x0, y0, stacks, units_per_stripe, gate_net, length=10.0, width=0.3,
                 dummies=False, common_centroid=False, flip=False):
    """Stacks of series units that share one gate net.

    stacks holds (name, first_net, last_net, units) for each stack.
    """
    unit = pcell(device, w=um(width), l=um(length), ng="1")
    gate_left, unit_pitch, _ = unit_shape(width, length)
    drawn = max(width, 0.3)
    stripe_length = units_per_stripe * unit_pitch + 0.30
    folds, terminals, jumpers = stripe_plan(stacks, units_per_stripe, flip)

    # stripe order, bottom to top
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
            y += drawn + GATE_GAP - STRIPE_PITCH
        heights.append(y)
        y += STRIPE_PITCH
    if middle > 0:
        gate_y = heights[middle - 1] + drawn + GATE_GAP / 2
    else:
        gate_y = heights[0] + drawn + GATE_GAP / 2
    active_top = max(heights[-1] + drawn, gate_y + 0.2)
    dummy_rows = [(heights[0] - STRIPE_PITCH, -1), (heights[-1] + STRIPE_PITCH, 1)] if dummies else []
    top_y = (dummy_rows[-1][0] + drawn + 0.7) if dummies else active_top

    for ys in heights + [row for row, _ in dummy_rows]:
        for index in range(units_per_stripe):
            place(unit, x0 + index * unit_pitch, ys)

    # shared regions inside a stripe carry no wire, so their Metal1 is
    # widened to the minimum area
    for ys in heights:
        for index in range(1, units_per_stripe):
            centre = x0 + index * unit_pitch + 0.15
            rise = max(0.03, (0.36 - drawn) / 2)
            rect("Metal1", centre - 0.13, ys - rise, centre + 0.13, ys + drawn + rise)

    # gate poly and contact row
    for index in range(units_per_stripe):
        left = x0 + index * unit_pitch + gate_left
        rect("GatPoly", left, heights[0] - 0.18, left + length, max(heights[-1] + drawn, gate_y + 0.15) + 0.18)
        for offset in gate_contacts(length):
            poly_contact(left + offset, gate_y)
    rect("Metal1", x0 + gate_left, gate_y - 0.13, x0 + (units_per_stripe - 1) * unit_pitch + gate_left + length,
         gate_y + 0.13)

    # dummies, every terminal on one Metal1 plate
    plates = []
    for ys, outward in dummy_rows:
        inner, outer = (ys, ys + drawn + 0.7) if outward > 0 else (ys + drawn, ys - 0.7)
        contact_y = outer - outward * 0.2
        for index in range(units_per_stripe):
            left = x0 + index * unit_pitch + gate_left
            rect("GatPoly", left, inner, left + length, outer)
            for offset in gate_contacts(length):
                square("Cont", left + offset, contact_y, CONT)
        plate = (x0, min(ys, outer), x0 + stripe_length, max(ys + drawn, outer))
        rect("Metal1", *plate)
        plates.append(plate)

    stripe_y = {key: ys + drawn / 2 for key, ys in zip(order, heights)}
    ends = {"left": x0 + 0.15, "right": x0 + stripe_length - 0.15}
    return {"outline": (x0, y0, x0 + stripe_length, top_y),
            "terminals": [(net, side, stripe_y[(stack, stripe)]) for net, side, stack, stripe in terminals],
            "jumpers": [(name, side, stripe_y[(stack, stripe)], stripe_y[(stack, stripe + 1)])
                        for name, side, stack, stripe in jumpers],
            "ends": ends, "gate": (gate_net, gate_y), "dummies": plates}


def wire_array(array, margins, channel, vss_x, vss_side, gate_x, spread=0):
    """Wires an array to its margins and the channel, returning its terminal columns.

    A gate_x of None leaves the gate to the caller.
    """
    ends = array["ends"]
    columns = []
    for name, side, y_low, y_high in array["jumpers"]:
        x = margins[side].next()
        for y in (y_low, y_high):
            rect("Metal1", ends[side], y - 0.13, x, y + 0.13)
            via1(x, y, name)
        column(name, x, min(y_low, y_high), max(y_low, y_high))
    for net, side, y in array["terminals"]:
        if net == "VSS" and side == vss_side:
            rect("Metal1", vss_x, y - 0.13, ends[side], y + 0.13)
            continue
        for _ in range(spread):
            margins[side].next()
        x = margins[side].next()
        rect("Metal1", ends[side], y - 0.13, x, y + 0.13)
        via1(x, y, net)
        channel.drop(net, x, y)
        columns.append((net, x, y))
    for x0, y0, x1, y1 in array["dummies"]:
        centre = (y0 + y1) / 2
        rect("Metal1", vss_x, centre - 0.13, x0 if vss_side == "left" else x1, centre + 0.13)
    if gate_x is not None:
        net, y = array["gate"]
        via1(gate_x, y, net)
        channel.drop(net, gate_x, y)
    return columns


# ---------------------------------------------------------------------------
# Short devices
# ---------------------------------------------------------------------------
# Each device drops its drain, gate and source on Metal2 columns to the
# channel below, except a terminal on its group's tie net, which goes up to
# the tie on Metal1. A gate under 0.3 um long is led out sideways on poly,
# because its contact would sit too close to the drain and source columns.

def short_extent(width, length):
    left = -0.45 if length < 0.3 else 0.15
    return left, unit_shape(width, length)[2]


def short_gate(width, length, x, y):
    """Draws the gate contact of a device at (x, y) and returns its place."""
    gate_left = x + unit_shape(width, length)[0]
    gate_y = y - 0.5
    if length < 0.3:
        gate_x = x - 0.45
        rect("GatPoly", gate_left, gate_y - 0.15, gate_left + length, y)
        rect("GatPoly", gate_x - 0.15, gate_y - 0.15, gate_left + length, gate_y + 0.15)
    else:
        gate_x = gate_left + length / 2
        rect("GatPoly", gate_left, gate_y - 0.15, gate_left + length, y)
    poly_contact(gate_x, gate_y)
    return gate_x, gate_y


def short_device(kind, width, length, x, y, drain, gate, source, channel, tie_net, tie_y):
    place(pcell(kind, w=um(width), l=um(length), ng="1"), x, y)
    gate_x, gate_y = short_gate(width, length, x, y)
    rect("Metal1", gate_x - 0.145, gate_y - 0.4, gate_x + 0.145, gate_y + 0.145)
    via1(gate_x, gate_y, gate)
    channel.drop(gate, gate_x, gate_y)

    pad_y = y + max(width, 0.3) / 2
    for net, pad_x in ((source, x + 0.15), (drain, x + unit_shape(width, length)[2])):
        rect("Metal1", pad_x - 0.145, pad_y - 0.25, pad_x + 0.145, pad_y + 0.145)
        if net == tie_net:
            rect("Metal1", pad_x - 0.08, pad_y, pad_x + 0.08, tie_y + 0.5)
            continue
        via1(pad_x, pad_y, net)
        channel.drop(net, pad_x, pad_y)


def device_columns(width, length, drain, gate, source, tie_net):
    """x offsets of a device's columns and their nets."""
    left, right = short_extent(width, length)
    columns = [(left if length < 0.3 else unit_shape(width, length)[0] + length / 2, gate)]
    columns += [(offset, net) for offset, net in ((0.15, source), (right, drain)) if net != tie_net]
    return columns


def clear_of(blocked, columns, channel, margin=0.55):
    """Whether columns at absolute x reach their tracks clear of the band's columns."""
    for x, net in columns:
        track = channel.track[net]
        for low, high, top_y in blocked:
            if top_y > track - 0.5 and x - margin < high and x + margin > low:
                return False
    return True


def short_row(devices, x, y, channel, tie_kind, tie_net, tie_y, blocked):
    """Places a tie drop and then devices left to right, clear of the band's columns.

    Returns the left end of the group's tie strip and the last column's x.
    """
    while not clear_of(blocked, [(x, tie_net)], channel):
        x += 0.1
    tie_x = x
    x += 0.7
    last = x
    for kind, width, length, drain, gate, source in devices:
        left, right = short_extent(width, length)
        x -= left
        while not clear_of(blocked, [(x + offset, net) for offset, net in
                                     device_columns(width, length, drain, gate, source, tie_net)], channel):
            x += 0.1
        short_device(kind, width, length, x, y, drain, gate, source, channel, tie_net, tie_y)
        last = x + right
        x = last + COLUMN_PITCH + 0.1
    centre = tie_strip(tie_kind, tie_x - 0.4, last + 0.6, tie_y)
    via1(tie_x, centre, tie_net)
    channel.drop(tie_net, tie_x, centre)
    return tie_x - 0.4, last


def tie_strip(kind, x0, x1, y):
    """A substrate or well tie strip of the kit from x0 to x1, returning its centre line."""
    if kind == "ptap1":
        place(pcell("ptap1", w=um(round(x1 - x0, 3)), l="0.78u"), x0, y)
        return y + 0.39
    place(pcell("ntap1", w=um(round(x1 - x0, 3)), l="1u"), x0, y)
    return y + 0.5


# ---------------------------------------------------------------------------
# Detector blocks
# ---------------------------------------------------------------------------
# A detector is drawn as columns of stripes, one device to a stripe, all
# with the source on the left. From the left: the reference and read nMOS,
# the pr bar, the loads in a well on VDD, their switches, the det bar, the
# output inverter and, for the positive detector, the EVP inverter. pr stays
# left of the loads' gates and det right of their drains, so the two meet
# only across the load devices. det leaves the read device over the loads'
# top dummy, above the pr bar. The MIM on PR lies over the block, with its
# top plate tab and island right over the pr bar.

BREAK_PITCH = 1.1                 # stripes with gate poly of two nets


def stripe_device(kind, width, length, x, y):
    place(pcell(kind, w=um(width), l=um(length), ng="1"), x, y)


def bridge(x, length, width, y_low, y_high):
    """Gate poly between stripes at y_low and y_high, as the PCell draws it."""
    gate_left = unit_shape(width, length)[0]
    extension = 0.18 if width >= 0.3 else 0.105
    rect("GatPoly", x + gate_left, y_low - extension, x + gate_left + length, y_high + max(width, 0.3) + extension)


def gate_tab(x, length, width, y, contact_y):
    """Gate poly from a stripe at y up or down to a contact at contact_y."""
    gate_left = unit_shape(width, length)[0]
    low, high = sorted((contact_y, y + max(width, 0.3) / 2))
    rect("GatPoly", x + gate_left, low, x + gate_left + length, high)
    poly_contact(x + gate_left + length / 2, contact_y)
    return x + gate_left + length / 2


STACK_PAD = 0.39                  # Metal2 to Metal4 pad of a lone via, for the minimum area


def claim_pad(layer, net, x, y, size=CUT_PAD):
    claim(layer, net, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def wire(layer, net, x0, y0, x1, y1):
    """A straight wire between two via centres, ends squared beyond them."""
    half = WIRE / 2
    claim(layer, net, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def pad_via1(x, y, net):
    """A Via1 on a device pad, its Metal1 stretched to the minimum area."""
    rect("Metal1", x - CUT_PAD / 2, y - 0.18, x + CUT_PAD / 2, y + 0.18)
    via1(x, y, net)


def via_stack(x, y, net, top):
    """Vias from Metal1 up to Metal<top> at one place, with their pads."""
    rect("Metal1", x - CUT_PAD / 2, y - 0.18, x + CUT_PAD / 2, y + 0.18)
    for level in range(1, top):
        square(f"Via{level}", x, y, CUT)
        claim_pad(f"Metal{level + 1}", net, x, y, STACK_PAD)


def detector_rows(y_pr, count):
    """Stripe and wiring heights of a detector with its pr contact row at y_pr."""
    rows = {"xpr": y_pr - 0.9, "loads": [y_pr + 0.4 + index * STRIPE_PITCH for index in range(count)]}
    rows["low"] = rows["xpr"] - BREAK_PITCH
    rows["high"] = rows["loads"][-1] + BREAK_PITCH
    rows["out"] = rows["loads"][-1] + 0.1 + 0.3 + 0.45       # switch gate contacts
    rows["det"] = rows["loads"][-1] + 1.4                    # read device centre
    rows["tie"] = max(rows["high"] + 1.6, rows["det"] + 1.5)
    rows["well"] = rows["low"] - 1.0
    rows["in"] = rows["well"] - 1.0                          # inverter nMOS
    rows["bottom"] = rows["in"] - 1.05 - RING
    rows["top"] = rows["tie"] + 1.24
    return rows


def detector(spec, x_n, y_pr, ring_x):
    """Draws one detector with its pr contact row at y_pr and returns its places."""
    sense, out, loads = spec["sense"], spec["out"], spec["loads"]
    x_p = x_n + 2.7
    x_s = x_p + 3.18
    x_det = x_s + 1.5
    x_i = x_det + 0.7
    x_out = x_i + 1.53
    x_b = x_out + 0.9
    right = (x_b + 1.68 if "buffer" in spec else x_out + 0.15) + 0.6

    rows = detector_rows(y_pr, len(loads))
    ys_xpr, ys_load, ys_low, ys_high = rows["xpr"], rows["loads"], rows["low"], rows["high"]
    y_out, y_det, y_tie, well_bottom, y_in, y_bottom = (rows[key] for key in
                                                          ("out", "det", "tie", "well", "in", "bottom"))

    # load column, from the bottom: dummy, xpr, pr contact row, loads, dummy
    for y in [ys_low, ys_xpr] + ys_load + [ys_high]:
        stripe_device("pmos", 0.5, 2.0, x_p, y)
    bridge(x_p, 2.0, 0.5, ys_xpr, ys_load[-1])
    gate_x = x_p + 0.34 + 1.0
    poly_contact(gate_x, y_pr)
    rect("Metal1", gate_x - 0.13, y_pr - 0.13, x_p + 2.61, y_pr + 0.13)
    rect("Metal1", x_p + 2.45, ys_xpr, x_p + 2.61, y_pr + 0.13)
    via1(gate_x, y_pr, "pr")
    for y, contact_y in ((ys_low, ys_low - 0.45), (ys_high, ys_high + 0.95)):
        gate_tab(x_p, 2.0, 0.5, y, contact_y)
        low, high = sorted((y + 0.25, contact_y))
        rect("Metal1", x_p + 0.07, contact_y - 0.13, x_p + 2.61, contact_y + 0.13)
        rect("Metal1", x_p + 2.45, low, x_p + 2.61, high)
    rect("Metal1", x_p + 0.07, ys_low - 0.58, x_p + 0.23, y_tie + 0.5)
    tie_centre = tie_strip("ntap1", x_p - 0.4, right - 0.2, y_tie)
    rect("NWell", x_n + 2.1, well_bottom, right, y_tie + 1.24)
    rect("pSD", x_p - 0.18, ys_low - 0.3, x_s + 0.99, ys_high + 0.8)

    # switches beside their loads, gate on the output
    switched = [y for y, kind in zip(ys_load, loads) if kind == "switched"]
    for y in switched:
        stripe_device("pmos", 0.3, 0.13, x_s, y + 0.1)
        rect("Metal1", x_p + 2.45, y + 0.12, x_s + 0.23, y + 0.38)
        rect("Metal1", x_s + 0.58, y + 0.12, x_det, y + 0.38)
        via1(x_det, y + 0.25, "det")
    bridge(x_s, 0.13, 0.3, switched[0] + 0.1, switched[-1] + 0.1)
    gate_tab(x_s, 0.13, 0.3, switched[-1] + 0.1, y_out)
    rect("Metal1", x_s + 0.275, y_out - 0.13, x_out, y_out + 0.13)
    via1(x_out, y_out, out)
    for y, kind in zip(ys_load, loads):
        if kind == "fixed":
            rect("Metal1", x_p + 2.45, y + 0.12, x_det, y + 0.38)
            via1(x_det, y + 0.25, "det")

    # reference and read nMOS, one dummy at each end
    ys_ref = [y_pr + 0.25 - 0.15 + index * STRIPE_PITCH for index in range(8)]
    ys_dummy = ys_ref[0] - STRIPE_PITCH
    ys_read = y_det - 0.15
    ys_top = ys_read + 1.6
    for y in [ys_dummy] + ys_ref + [ys_read, ys_top]:
        stripe_device("nmos", 0.15, 0.5, x_n, y)
    bridge(x_n, 0.5, 0.15, ys_dummy, ys_ref[-1])
    rect("Metal1", x_n + 1.01, ys_ref[0], x_n + 1.17, ys_ref[-1] + 0.3)
    rect("Metal1", x_n + 1.01, y_pr - 0.145, x_n + 1.17, ys_ref[0] + 0.3)
    for y, contact_y in ((ys_dummy, ys_dummy - 0.45), (ys_top, ys_top + 0.75)):
        gate_tab(x_n, 0.5, 0.15, y, contact_y)
        low, high = sorted((y + 0.15, contact_y))
        rect("Metal1", x_n + 0.07, contact_y - 0.13, x_n + 1.17, contact_y + 0.13)
        rect("Metal1", x_n + 1.01, low, x_n + 1.17, high)
    rect("Metal1", x_n + 0.07, y_bottom + 0.5, x_n + 0.23, ys_top + 0.88)
    read_gate = gate_tab(x_n, 0.5, 0.15, ys_read, ys_read + 0.75)
    pad_via1(read_gate, ys_read + 0.75, sense)
    pad_via1(x_n + 1.09, y_det, "det")

    # pr from the loads' gate row to the bar, and up to the MIM's island
    wire("Metal2", "pr", x_n + 1.09, y_pr, gate_x, y_pr)
    via_stack(x_n + 1.09, y_pr, "pr", 4)
    square("Via4", x_n + 1.09, y_pr, CUT)

    # MIM on PR over the block, its top plate tab over the pr bar
    mim_x, mim_y = x_n + 1.09 + 3.5, y_pr - 1.0
    place(pcell("cmim", w=um(CPR), l=um(CPR)), mim_x, mim_y)
    rect("Metal5", x_n - 0.21, y_pr - 0.7, x_n + 3.19, y_pr + 4.1)
    rect("TopMetal1", x_n - 0.01, y_pr + 0.7, mim_x + 1.0, y_pr + 3.7)
    for y in (y_pr + 1.6, y_pr + 2.8):
        square("TopVia1", x_n + 1.29, y, 0.42)

    # output inverter, pMOS under the tie and nMOS under the well
    stripe_device("pmos", 0.3, 1.0, x_i, y_det + 0.5)
    stripe_device("nmos", 0.15, 0.13, x_out - 0.72, y_in)
    ip_gate = gate_tab(x_i, 1.0, 0.3, y_det + 0.5, y_det)
    pad_via1(ip_gate, y_det, "det")
    rect("Metal1", x_i + 0.07, y_det + 0.5, x_i + 0.23, y_tie + 0.5)
    pad_via1(x_out, y_det + 0.65, out)
    in_x = x_out - 0.72
    rect("GatPoly", in_x - 0.6, y_in - 0.65, in_x + 0.5, y_in - 0.35)
    rect("GatPoly", in_x + 0.37, y_in - 0.65, in_x + 0.5, y_in)
    poly_contact(in_x - 0.45, y_in - 0.5)
    pad_via1(in_x - 0.45, y_in - 0.5, "det")
    rect("Metal1", in_x + 0.07, y_bottom + 0.5, in_x + 0.23, y_in + 0.3)
    pad_via1(x_out, y_in + 0.15, out)
    wire("Metal2", "det", x_n + 1.09, y_det, ip_gate, y_det)
    wire("Metal2", "det", in_x - 0.45, y_in - 0.5, x_det, y_in - 0.5)
    wire("Metal2", "det", x_det, y_in - 0.5, x_det, y_det)
    wire("Metal2", out, x_out, y_in + 0.15, x_out, y_det + 0.65)

    # EVP inverter of the positive detector
    if "buffer" in spec:
        buffer = spec["buffer"]
        x_evp = x_b + 1.53
        for kind, y, contact_y in (("pmos", y_det + 0.5, y_det), ("nmos", y_in, y_in + 0.75)):
            stripe_device(kind, 0.3, 1.0, x_b, y)
            gate = gate_tab(x_b, 1.0, 0.3, y, contact_y)
            rect("Metal1", x_out, contact_y - 0.13, gate + 0.13, contact_y + 0.13)
            via1(x_out, contact_y, out)
            pad_via1(x_evp, y + 0.15, buffer)
        rect("Metal1", x_b + 0.07, y_det + 0.5, x_b + 0.23, y_tie + 0.5)
        rect("Metal1", x_b + 0.07, y_bottom + 0.5, x_b + 0.23, y_in + 0.3)
        wire("Metal2", buffer, x_evp, y_in + 0.15, x_evp, y_det + 0.65)
        port = (x_evp, (y_in + y_det) / 2)
    else:
        port = (x_out, (y_in + y_det) / 2)
    via2(*port, spec.get("buffer", out))
    claim("Metal3", spec.get("buffer", out), port[0] - CUT_PAD / 2, port[1] - 0.3, port[0] + CUT_PAD / 2,
          port[1] + 0.3)

    # substrate tie under the block, joined to the ring
    tie_strip("ptap1", x_n - 0.3, ring_x - 0.3, y_bottom)
    rect("Metal1", ring_x - 1.0, y_bottom + 0.09, ring_x + RING - 0.14, y_bottom + 0.69)
    rect("pSD", ring_x - 0.5, y_bottom - 0.03, ring_x + RING, y_bottom + RING + 0.03)

    return {"tie": tie_centre, "sense": (read_gate, ys_read + 0.75), "port": port, "plate": (mim_x, mim_y),
            "spine": x_s + 0.9}


# ---------------------------------------------------------------------------
# Netlist, group by group
# ---------------------------------------------------------------------------

LONG_PER_STRIPE  = 4              # W 0.3 um, L 10 um units
SHORT_PER_STRIPE = 16             # W 0.15 um, L 0.13 um units
SINK_PER_STRIPE  = 16             # threshold sink units

MIRROR   = [                      # n2, n3 and COPY, gate X
    ("n2",   "A",    "VSS", 16),
    ("n3",   "X",    "VSS", 16),
    ("copy", "COPY", "VSS", 16),
]
FOLLOWER = [("n1",  "X",  "VDD", 8)]                # gate GN, short units
IBIAS    = [("iba", "G",  "VDD", 4),
            ("ibb", "G",  "VDD", 8)]                # gate VBP_IB, pMOS, ibb holds xib.xb and xib.xc
FLOOR    = [("fla", "A",  "VDD", 4),
            ("flb", "A",  "VDD", 4)]                # gate VBP_FL, pMOS
LIMIT    = [("lim", "D1", "VSS", 32)]               # gate VBN_LIM, short units
SINK_N   = [("thn", "SN", "VSS", 128)]              # gate VBN_THN, W 0.6 um, L 0.13 um
SINK_P   = [("thp", "SP", "VSS", 128)]              # gate VBN_THP, W 0.45 um, L 0.13 um

# kind, W, L, drain, gate, source
BUFFER = [("pmos", 0.5, 1.0, "VSS", "A", "A_BUF")]  # xpf, well A_BUF
SWITCHES = [                                        # well VDD, beside p1
    ("pmos", 0.5, 0.13, "VDD",    "TEB",     "bs"),      # xps
    ("pmos", 0.5, 2.0,  "bs",     "VBP_BUF", "A_BUF"),   # xpb
    ("pmos", 0.5, 0.13, "A",      "TEB",     "INJ_BG"),  # xsbg
    ("pmos", 0.5, 0.13, "VSS",    "TE",      "INJ_BG"),  # xsdb
    ("pmos", 0.5, 0.13, "A",      "STB",     "INJ_ST"),  # xsst
    ("pmos", 0.5, 0.13, "VSS",    "ST",      "INJ_ST"),  # xsdp
]

# p1 drains from left to right, W 1.5 um, L 3 um, well G, one dummy at
# each end
TRANSCONDUCTOR = ["D1", "SP", "SN", "SP", "D1"]
P1_W, P1_L = 1.5, 3.0

# Detectors. Every load is one reference current, and a switched load has
# its switch gate on the detector's output.
DETECT_N = {"name": "detn", "sense": "SN", "out": "EVN", "loads": ["fixed"] * 6 + ["switched"] * 4}
DETECT_P = {"name": "detp", "sense": "SP", "out": "spo", "loads": ["fixed"] * 6 + ["switched"] * 2,
            "buffer": "EVP"}
CPR = 10.0                        # cap_cmim side, PR to VDD

# column right of Cloop, from the top: kind, stacks or detector, gate, W
COLUMN = [
    ("sink", SINK_P, "VBN_THP", 0.45),
    ("detector", DETECT_P),
    ("sink", SINK_N, "VBN_THN", 0.6),
    ("detector", DETECT_N),
]

# Local tracks under the row, in um from it. The sense nodes carry pA and
# never enter the channel, and A and D1 gather here so that each drops to
# the channel once, away from the switches' test nets.
LOCAL = {"A": -1.2, "SP": -1.2, "D1": -2.2, "SN": -3.2}

CLOOP = 57.7                      # cap_cmim side, G to VSS
CFF   = 25.8                      # cap_cmim side, A to G

PORTS = ["VDD", "VSS", "A", "A_BUF", "COPY", "VBP_IB", "VBP_FL", "VBN_LIM", "VBP_BUF", "INJ_BG", "INJ_ST", "TE",
         "TEB", "ST", "STB"]
EDGE_PORTS = ["G", "GN"]          # on the lower edge, side by side, strapped outside the core
COLUMN_PORTS = ["VBN_THP", "EVP", "VBN_THN", "EVN"]    # at their sinks and detectors

# Tracks from the bottom. The loop nodes take the top tracks, each with an
# empty track beside it, so that the short devices reach them on short
# columns. SN, SP and the detector nodes never enter the channel.
TRACKS = ["VBN_LIM", "VBP_IB", "VBP_FL", "VDD", "COPY", None, "X", None,
          "A_BUF", "INJ_ST", "INJ_BG", "ST", "TE", "STB", "TEB", "bs", "VBP_BUF", None,
          "G", None, "D1", None, "VSS", None, "A"]

# ---------------------------------------------------------------------------
# Long-device band
# ---------------------------------------------------------------------------
# The limit stands on the left with its terminals on the right, and the
# mirror column stands on the right with its terminals on the left, so that
# every loop node leaves the band beside the middle tie column.

RING = 0.78
SPREAD = 2                         # empty margin columns before each terminal column
SENSE_SPREAD = 4                   # the same beside D1
GATE_PITCH = 1.5                   # gate columns rising over the arrays above
LONG_STRIPE = LONG_PER_STRIPE * unit_shape(0.3, 10.0)[1] + 0.30

SENSE = [                          # device, stacks, per stripe, gate, L, W
    ("nmos", LIMIT,  SHORT_PER_STRIPE, "VBN_LIM", 0.13, 0.15),
]


def stripe_width(per_stripe, length, width):
    return per_stripe * unit_shape(width, length)[1] + 0.30


def band_ties(x0, x1, y, x_tie, side):
    """A substrate tie strip between two array rows, joined to the tie column."""
    if side == "right":
        tie_strip("ptap1", x0, x_tie - 0.3, y)
        rect("Metal1", x_tie - 1.0, y + 0.09, x_tie + RING - 0.14, y + 0.69)
        rect("pSD", x_tie - 0.5, y - 0.03, x_tie + RING, y + RING + 0.03)
    else:
        tie_strip("ptap1", x_tie + RING + 0.3, x1, y)
        rect("Metal1", x_tie + 0.14, y + 0.09, x_tie + RING + 1.0, y + 0.69)
        rect("pSD", x_tie, y - 0.03, x_tie + RING + 0.5, y + RING + 0.03)


# sense column, flipped
left_jumpers = max(margin_count(stacks, per, True, "right")["left"] for _, stacks, per, _, _, _ in SENSE)
right_sense = sum(margin_count(stacks, per, True, "right", SENSE_SPREAD)["right"] for _, stacks, per, _, _, _ in SENSE)
sense_right = RING + 0.5 + 1.0 + left_jumpers * COLUMN_PITCH + max(
    stripe_width(per, length, width) for _, _, per, _, length, width in SENSE)
x_tie = sense_right + 1.0 + right_sense * COLUMN_PITCH + 0.6

# mirror column
mirror_groups = [(MIRROR, LONG_PER_STRIPE), (FOLLOWER, 8), (IBIAS, LONG_PER_STRIPE), (FLOOR, LONG_PER_STRIPE)]
left_mirror = sum(margin_count(stacks, per, False, "left", SPREAD)["left"] for stacks, per in mirror_groups)
x_mirror = x_tie + RING + 0.5 + 1.0 + left_mirror * COLUMN_PITCH
mirror_end = x_mirror + LONG_STRIPE

mirror_arrays = []
y = RING + 0.6
mirror_arrays.append(series_array("nmos", x_mirror, y, MIRROR, LONG_PER_STRIPE, "X", dummies=True,
                                  common_centroid=True))
y = mirror_arrays[-1]["outline"][3] + 0.5
band_ties(None, mirror_end + 0.5, y, x_tie, "left")
y += RING + 0.5
mirror_arrays.append(series_array("nmos", x_mirror, y, FOLLOWER, 8, "GN", length=0.13, width=0.15))
y = mirror_arrays[-1]["outline"][3] + 0.5
band_ties(None, mirror_end + 0.5, y, x_tie, "left")
well_bottom = y + RING + 0.7
y = well_bottom + 0.9
mirror_arrays.append(series_array("pmos", x_mirror, y, IBIAS, LONG_PER_STRIPE, "VBP_IB"))
y = mirror_arrays[-1]["outline"][3] + 0.7
well_tie_y = y
y += 1.0 + 0.7
mirror_arrays.append(series_array("pmos", x_mirror, y, FLOOR, LONG_PER_STRIPE, "VBP_FL"))
well_top = mirror_arrays[-1]["outline"][3] + 0.9
top_mirror = well_top

# limit, top-aligned with the mirror column so that D1 stays short
sense_height = sum(array_height(sum(units for *_, units in stacks) // per, width) + RING + 1.0
                   for _, stacks, per, _, _, width in SENSE)
sense_arrays = []
y = max(RING + 0.6, top_mirror - sense_height)
for device, stacks, per, gate, length, width in SENSE:
    x0 = sense_right - stripe_width(per, length, width)
    sense_arrays.append(series_array(device, x0, y, stacks, per, gate, length=length, width=width, flip=True))
    y = sense_arrays[-1]["outline"][3] + 0.5
    band_ties(RING + 1.0, None, y, x_tie, "right")
    y += RING + 0.5
top_sense = y

# middle tie column
place(pcell("ptap1", w=um(RING), l=um(round(max(top_sense, top_mirror) - RING - 0.9, 3))), x_tie, RING + 0.3)
rect("pSD", x_tie - 0.03, 0.5, x_tie + RING + 0.03, RING + 0.5)
rect("Metal1", x_tie + 0.14, 0.09, x_tie + RING - 0.14, RING + 1.0)

# pMOS well of the Ibias and floor sources
tie_strip("ntap1", x_mirror, mirror_end, well_tie_y)
rect("NWell", x_mirror - 0.6, well_bottom, mirror_end + 0.6, well_top)
rect("pSD", x_mirror - 0.2, well_bottom + 0.5, mirror_end + 0.2, well_tie_y - 0.5)
rect("pSD", x_mirror - 0.2, well_tie_y + 1.5, mirror_end + 0.2, well_top - 0.5)

# ---------------------------------------------------------------------------
# Channel
# ---------------------------------------------------------------------------

channel = Channel(TRACKS, max(top_sense, top_mirror) + 0.6)

terminal_margin = Margin(sense_right, 1)
for index, array in enumerate(sense_arrays):
    margins = {"left": Margin(array["outline"][0], -1), "right": terminal_margin}
    wire_array(array, margins, channel, x_tie + RING / 2, "right", array["outline"][0] + 2.0 + index * GATE_PITCH,
               SENSE_SPREAD)

# The sources in the well are wired first, so that the columns nearest the
# sense column carry X and COPY rather than A.
margins = {"left": Margin(x_mirror, -1), "right": Margin(mirror_end, 1)}
mirror_columns = {}
for index in (2, 3, 0, 1):
    array = mirror_arrays[index]
    gate_x = None if index == 1 else x_mirror + 2.0 + index * GATE_PITCH
    mirror_columns[index] = wire_array(array, margins, channel, x_tie + RING / 2, "left", gate_x, SPREAD)

# G and GN down to the lower edge
# n1's gate row runs left to the empty column beside the margin, and GN
# drops from there, so that GN never enters the channel. G follows on the
# Ibias drain column next to it.
edge_y = RING / 2
edge_ports = {}
_, gate_y = mirror_arrays[1]["gate"]
gn_x = x_mirror - 1.0
rect("Metal1", gn_x, gate_y - 0.13, x_mirror + unit_shape(0.15, 0.13)[0], gate_y + 0.13)
via1(gn_x, gate_y, "GN")
column("GN", gn_x, edge_y, gate_y)
g_x, g_y = next((x, y) for net, x, y in mirror_columns[2] if net == "G")
column("G", g_x, edge_y, g_y)
for net, x in (("GN", gn_x), ("G", g_x)):
    via2(x, edge_y, net)
    claim("Metal3", net, x - 0.2, edge_y - 0.2, x + 0.2, edge_y + 0.2)
    edge_ports[net] = (x, edge_y)
x = margins["right"].next()
rect("Metal1", mirror_end - 1.0, well_tie_y + 0.37, x, well_tie_y + 0.63)
via1(x, well_tie_y + 0.5, "VDD")
channel.drop("VDD", x, well_tie_y + 0.5)
band_right = x + 1.0

# ---------------------------------------------------------------------------
# Short-device row
# ---------------------------------------------------------------------------

# The row and its local tracks stand 1.5 um clear of Cloop's plates, which
# would add a fF or more to every pA node of the sense cluster.
cap_y = RING + 1.2
cap_top = cap_y + CFF
cff_x = RING + 3.0
cloop_x = cff_x + CFF + 2.7
row_y = max(channel.top + 4.6, cap_y + CLOOP + 0.6 + 6.0)
tie_y = row_y + 1.3
local = LocalTracks({net: row_y + level for net, level in LOCAL.items()})
routes = Routes(channel, local)

# band columns that rise into the channel, with their tops
blocked = [(box.left, box.right, box.top) for net, box in segments["Metal2"] if box.top >= channel.bottom]

# buffer follower in a well on A_BUF
first, last = short_row(BUFFER, RING + 2.0, row_y, routes, "ntap1", "A_BUF", tie_y, blocked)
rect("NWell", first - 0.4, row_y - 1.0, last + 1.0, tie_y + 1.24)

# buffer source and injector switches, well on VDD
first, last = short_row(SWITCHES, last + 1.0 + WELL_SPACE + 0.8, row_y, routes, "ntap1", "VDD", tie_y,
                        blocked)
vdd_well_left = first - 0.4
vdd_tie_right = last + 0.6

# p1 in its own well, ringed by a VDD well, at the right end of the row
# beside the sense column. Its gates are joined on poly and leave on one
# column beside the left dummy, as does its source, so that each sense
# drain drops alone and crosses no Metal1 of A. The dummies hold gate,
# source and drain on G through a contact above them.
p1_drain = unit_shape(P1_W, P1_L)[2]
p1_right = p1_drain + 0.15
P1_PITCH = p1_right + 0.77
p1_tie_y = row_y + P1_W + 1.0
ring_width = 2 * (1.24 + WELL_SPACE) + 2.6 + (len(TRANSCONDUCTOR) + 1) * P1_PITCH + p1_right + 1.0
ring_left = cloop_x + CLOOP + 0.6 - ring_width
while True:
    g_well_left = ring_left + 1.24 + WELL_SPACE
    dummy_left = g_well_left + 2.6
    units = [dummy_left + (index + 1) * P1_PITCH for index in range(len(TRANSCONDUCTOR))]
    dummy_right = units[-1] + P1_PITCH
    d1_x = [x + p1_drain for x, net in zip(units, TRANSCONDUCTOR) if net == "D1"]
    down = [(dummy_left - 1.7, "G"), (dummy_left - 1.0, "A"), (d1_x[0], "D1")]
    drains = [(x + p1_drain, net) for x, net in zip(units, TRANSCONDUCTOR)]
    if clear_of(blocked, down, channel) and clear_of(blocked, drains, routes):
        break
    ring_left -= 0.1

p1_unit = pcell("pmos", w=um(P1_W), l=um(P1_L), ng="1")
gate_left = unit_shape(P1_W, P1_L)[0]
gate_y = row_y - 0.6
pad_y = row_y + P1_W / 2
for x, drain in zip(units, TRANSCONDUCTOR):
    place(p1_unit, x, row_y)
    rect("GatPoly", x + gate_left, gate_y - 0.15, x + gate_left + P1_L, row_y)
    for pad_x in (x + 0.15, x + p1_drain):
        rect("Metal1", pad_x - 0.145, pad_y - 0.25, pad_x + 0.145, pad_y + 0.145)
    rect("Metal1", x + 0.07, pad_y, x + 0.23, p1_tie_y + 0.5)
    via1(x + p1_drain, pad_y, drain)
    routes.drop(drain, x + p1_drain, pad_y)
for x in (dummy_left, dummy_right):
    place(p1_unit, x, row_y)
    contact_x = x + gate_left + P1_L / 2
    contact_y = row_y + P1_W + 0.45
    rect("GatPoly", contact_x - 0.15, row_y + P1_W, contact_x + 0.15, contact_y)
    poly_contact(contact_x, contact_y)
    rect("Metal1", x + 0.07, row_y + P1_W - 0.2, x + p1_drain + 0.08, p1_tie_y + 0.5)
rect("GatPoly", dummy_left - 1.15, gate_y - 0.15, units[-1] + gate_left + P1_L, gate_y + 0.15)
poly_contact(dummy_left - 1.0, gate_y)
rect("Metal1", dummy_left - 1.145, gate_y - 0.4, dummy_left - 0.855, gate_y + 0.145)
channel.drop("D1", d1_x[0], local.track["D1"])
via1(dummy_left - 1.0, gate_y, "A")
channel.drop("A", dummy_left - 1.0, gate_y)
via2(dummy_left - 1.0, local.track["A"], "A")
local.reach["A"].append(dummy_left - 1.0)
centre = tie_strip("ntap1", dummy_left - 2.1, dummy_right + p1_right + 0.6, p1_tie_y)
via1(dummy_left - 1.7, centre, "G")
channel.drop("G", dummy_left - 1.7, centre)

g_well = (g_well_left, row_y - 1.0, dummy_right + p1_right + 1.0, p1_tie_y + 1.24)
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
rect("NWell", vdd_well_left, row_y - 1.0, vdd_tie_right + 0.4, tie_y + 1.24)
for x_side in (ring_outer[0], ring_outer[2] - 1.48):
    rect("nBuLay", x_side, ring_outer[1], x_side + 1.48, ring_outer[3])
via1(ring_outer[0] + 0.74, ring_bottom + 0.5, "VDD")
channel.drop("VDD", ring_outer[0] + 0.74, ring_bottom + 0.5)

row_top = ring_outer[3]
core_right = max(band_right, ring_outer[2]) + 0.6 + RING

# ---------------------------------------------------------------------------
# Sense column
# ---------------------------------------------------------------------------
# The threshold sinks and the detectors stand in the column right of Cloop,
# beside p1, each sink above its own detector and SP's pair on top, because
# the extracted SP of 8.7 fF with the sinks in the row lost the positive
# step at slow. Each sense node runs on a Metal3 lane of its own at the
# column's left edge, SN's outside SP's. SP leaves p1 on the upper local
# track and SN on the lower, so neither lane crosses the other's track.
# VDD reaches the detectors on a Metal4 spine from the channel's VDD track.


class Lanes:
    """Vertical Metal3 lanes, one for each sense node, reached on Metal2."""

    def __init__(self, lanes):
        self.x = dict(lanes)
        self.ys = {net: [] for net in lanes}

    def drop(self, net, x, y):
        wire("Metal2", net, x, y, self.x[net], y)
        via2(self.x[net], y, net)
        self.ys[net].append(y)

    def finish(self):
        for net, ys in self.ys.items():
            wire("Metal3", net, self.x[net], min(ys), self.x[net], max(ys))


class ColumnRoutes:
    """Sends sense nodes to their lanes and labels a bias gate where it is."""

    def __init__(self, lanes):
        self.lanes = lanes
        self.ports = {}

    def drop(self, net, x, y):
        if net in self.lanes.x:
            self.lanes.drop(net, x, y)
            return
        claim_pad("Metal2", net, x, y, STACK_PAD)
        via2(x, y, net)
        claim("Metal3", net, x - CUT_PAD / 2, y - 0.3, x + CUT_PAD / 2, y + 0.3)
        self.ports[net] = (x, y)


def cross_tie(x_left, x_right, y):
    """A substrate tie strip from the tie column at x_left to the ring at x_right."""
    tie_strip("ptap1", x_left + RING + 0.3, x_right - 0.3, y)
    for x in (x_left, x_right):
        rect("Metal1", x + 0.14, y + 0.09, x + RING - 0.14, y + 0.69)
    rect("Metal1", x_left + 0.14, y + 0.09, x_right + RING - 0.14, y + 0.69)
    rect("pSD", x_left, y - 0.03, x_right + RING, y + RING + 0.03)


lanes = Lanes({"SN": cloop_x + CLOOP + 1.2, "SP": cloop_x + CLOOP + 2.0})
column_routes = ColumnRoutes(lanes)
x_detector = lanes.x["SP"] + 1.2
x_column = lanes.x["SP"] + 1.0
sink_left = max(margin_count(stacks, SINK_PER_STRIPE, False, "left", 1)["left"]
                for kind, stacks, *_ in COLUMN if kind == "sink")
sink_right = max(margin_count(stacks, SINK_PER_STRIPE, False, "left", 1)["right"]
                 for kind, stacks, *_ in COLUMN if kind == "sink")
x_sink = x_column + RING + 0.5 + 1.0 + sink_left * COLUMN_PITCH
sink_width = stripe_width(SINK_PER_STRIPE, 0.13, 0.6)
core_right = max(core_right, x_detector + 1.09 + 3.5 + CPR + 0.6 + 0.6 + RING,
                 x_sink + sink_width + 1.0 + sink_right * COLUMN_PITCH + 0.5 + RING)
ring_x = core_right - RING

y_top = row_top + 0.5
detector_places = {}
for kind, *item in COLUMN:
    if kind == "sink":
        stacks, gate, width = item
        stripes = sum(units for *_, units in stacks) // SINK_PER_STRIPE
        y_bottom = y_top - array_height(stripes, width) - 0.3 - RING
        array = series_array("nmos", x_sink, y_bottom + RING + 0.3, stacks, SINK_PER_STRIPE, gate, length=0.13,
                             width=width)
        cross_tie(x_column, ring_x, y_bottom)
        place(pcell("ptap1", w=um(RING), l=um(round(y_top - y_bottom, 3))), x_column, y_bottom)
        margins = {"left": Margin(x_sink, -1), "right": Margin(x_sink + sink_width, 1)}
        wire_array(array, margins, column_routes, x_column + RING / 2, "left", x_sink + 2.0, 1)
        y_top = y_bottom - 1.0
        continue

    spec, = item
    rows = detector_rows(0.0, len(spec["loads"]))
    y_pr = y_top - rows["top"]
    detector_places[spec["name"]] = place_of = detector(spec, x_detector, y_pr, ring_x)
    lanes.drop(spec["sense"], *place_of["sense"])
    column_routes.ports[spec.get("buffer", spec["out"])] = place_of["port"]
    y_top = y_pr + rows["bottom"] - 1.0

for net in lanes.x:
    lanes.ys[net].append(local.track[net])
    local.reach[net].append(lanes.x[net])
lanes.finish()
local.finish()

# VDD spine, with the MIM plates and the well ties on it
spine_x = next(iter(detector_places.values()))["spine"]
vdd_y = channel.track["VDD"]
vdd_end = max(channel.reach["VDD"])
claim_pad("Metal3", "VDD", vdd_end, vdd_y)
square("Via3", vdd_end, vdd_y, CUT)
claim("Metal4", "VDD", vdd_end - CUT_PAD / 2, vdd_y - CUT_PAD / 2, spine_x + CUT_PAD / 2, vdd_y + CUT_PAD / 2)
spine = [vdd_y]
for place_of in detector_places.values():
    via_stack(spine_x, place_of["tie"], "VDD", 4)
    plate_x, plate_y = place_of["plate"]
    square("Via4", spine_x, plate_y + CPR / 2, CUT)
    claim_pad("Metal4", "VDD", spine_x, plate_y + CPR / 2, STACK_PAD)
    spine += [place_of["tie"], plate_y + CPR / 2]
wire("Metal4", "VDD", spine_x, min(spine), spine_x, max(spine))

# ---------------------------------------------------------------------------
# Loop and feedforward capacitors
# ---------------------------------------------------------------------------
# The capacitors lie over the band and the channel, which use no metal
# above Metal4. Cloop's bottom plate (VSS) then shields what lies under it,
# and Cff stands on the left over the limit. Tabs leave Cff at its upper
# edge and drop to the A and G tracks on Metal4, and Cloop's bottom plate
# reaches VSS through a Via4 under it.

place(pcell("cmim", w=um(CFF), l=um(CFF)), cff_x, cap_y)
place(pcell("cmim", w=um(CLOOP), l=um(CLOOP)), cloop_x, cap_y)
core_right = max(core_right, cloop_x + CLOOP + 0.6 + 1.0 + RING)


def top_via1(x, y):
    square("TopVia1", x, y, 0.42)


# A: Cff top plate up to an island
rect("TopMetal1", cff_x + 2.0, cap_top - 1.0, cff_x + 5.0, cap_top + 4.6)
rect("Metal5", cff_x + 1.8, cap_top + 1.4, cff_x + 7.0, cap_top + 4.8)
top_via1(cff_x + 2.9, cap_top + 3.5)
top_via1(cff_x + 4.1, cap_top + 3.5)
square("Via4", cff_x + 6.2, cap_top + 3.5, CUT)
channel.drop_top("A", cff_x + 6.2, cap_top + 3.5)

# G: Cloop top plate to the Cff bottom plate, then up
rect("Metal5", cff_x + CFF - 6.0, cap_top + 0.5, cff_x + CFF + 0.6, cap_top + 5.0)
rect("TopMetal1", cff_x + CFF - 3.0, cap_top + 1.7, cloop_x + 1.0, cap_top + 3.6)
top_via1(cff_x + CFF - 1.6, cap_top + 2.5)
top_via1(cff_x + CFF - 0.5, cap_top + 2.5)
square("Via4", cff_x + CFF - 4.5, cap_top + 3.5, CUT)
channel.drop_top("G", cff_x + CFF - 4.5, cap_top + 3.5)

# VSS: Cloop bottom plate down to the track, and out to both shield pieces
vss_y = channel.track["VSS"] + 2.0
square("Via4", cloop_x + CLOOP - 2.0, vss_y, CUT)
channel.drop_top("VSS", cloop_x + CLOOP - 2.0, vss_y)
rect("Metal5", cloop_x + CLOOP, cap_y + 8.0, cloop_x + CLOOP + 4.0, cap_y + 12.0)
rect("TopMetal1", cloop_x + CLOOP + 1.2, cap_y + 8.2, cloop_x + CLOOP + 3.8, cap_y + 11.8)
top_via1(cloop_x + CLOOP + 2.5, cap_y + 9.0)
square("TopVia2", cloop_x + CLOOP + 2.5, cap_y + 10.6, 0.9)
rect("Metal5", cloop_x - 4.0, cap_top + 10.0, cloop_x, cap_top + 14.0)
rect("TopMetal1", cloop_x - 3.8, cap_top + 10.2, cloop_x - 1.2, cap_top + 13.8)
top_via1(cloop_x - 2.5, cap_top + 11.0)
square("TopVia2", cloop_x - 2.5, cap_top + 12.6, 0.9)

# ---------------------------------------------------------------------------
# Substrate ring, shield and ports
# ---------------------------------------------------------------------------

core_top = max(cap_y + CLOOP + 0.6, row_top) + 1.0 + RING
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

# The shield is VSS on TopMetal2 over what the capacitor plates leave open,
# because p1's well junction collects light as a photodiode on G. It stays
# off Cloop, where the kit forbids the slits that TopMetal2 would need, and
# every piece is under 30 um wide so that it needs none. Under the gap
# between the capacitors and beside Cff lie only ties and Metal2. The piece
# over the sense column covers the PR capacitors too.
# Cff's side may change. The piece above Cff then reaches down over the
# limit once Cff no longer covers it, and is split beside the switches once
# it would be 30 um wide, where only the channel's metal lies under the gap.
limit_box = sense_arrays[0]["outline"]
left_bottom = cap_top + 1.0 if cap_top + 0.6 >= limit_box[3] else limit_box[1] - 1.0
shield = [(1.7, left_bottom, cloop_x - 0.6, core_top)]
if min(cloop_x - 2.3, core_top - left_bottom) >= 30.0:
    split = vdd_tie_right + 1.0
    shield = [(1.7, left_bottom, split, core_top), (split + 2.0, left_bottom, cloop_x - 0.6, core_top)]
shield += [
    (cloop_x - 0.6,             cap_y + CLOOP + 0.6,    cloop_x + CLOOP + 0.6,  core_top),
    (cloop_x + CLOOP + 0.6,     0.0,                    core_right,             core_top),
]
for box in shield:
    if min(box[2] - box[0], box[3] - box[1]) >= 30.0:
        fail(f"shield piece {box} is 30 um wide or more")
    rect("TopMetal2", *box)

port_places = {net: (min(channel.reach[net]), channel.track[net]) for net in PORTS}
port_places.update(edge_ports)
port_places.update(column_routes.ports)
for net in PORTS + EDGE_PORTS + COLUMN_PORTS:
    x, y = port_places[net]
    pin, text = PIN_LAYERS["Metal3"]
    top.shapes(layout.layer(*pin)).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(layout.layer(*text)).insert(pya.DText(net, pya.DTrans(pya.DVector(x, y))))
    top.shapes(layer_index["Metal3"]).insert(pya.DText(net, pya.DTrans(pya.DVector(x, y))))

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
print(f"kakdif_core.py: {OUTPUT}, {core_right:.2f} x {core_top:.2f} um, "
      f"{core_right * core_top * 1e-6:.4f} mm2")
