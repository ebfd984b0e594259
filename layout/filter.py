#!/usr/bin/env python3
# ============================================================================
# filter.py     Draws the two-stage resistor-loaded low-pass filter
# ============================================================================

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from kit import rect  # noqa: E402


# ============================================================================
# Floor plan
# ============================================================================
# Transistor rows from the top: bias, tail units, the first stage's input
# array, the second stage with the common-mode loop, and the NMOS. The
# resistor bank and the pole capacitors lie below them. Each row has a gate
# channel above it and a source and drain channel below it. Every net leaves
# its channels on a met3 riser in a field at the left edge, so met1 runs only
# up and down, met2 only across and met3 only up and down.
TRACK_PITCH    = 0.7
STUB_CLEARANCE = 0.9       # pad edge to the nearest track
TAP_DROP       = 0.4       # strip edge to the tap along the row
CHANNEL_DROP   = 1.5       # strip edge to the first track below
ROW_GAP        = 1.0       # last track of one row to the first of the next
STRIP_GAP      = 1.0       # diffusion to diffusion between strips of one well
WELL_GAP       = 3.0       # tap to tap between wells of different nets
TAP_WIDTH      = 0.6
RISER_PITCH    = 1.5
RISER_START    = -2.5      # first riser, left of every device
RESISTOR_PITCH = 1.2
PIECE_LENGTH   = 96.0      # longest straight piece of a folded resistor
MIM_GAP        = 4.0

# Input array: four strips of 30 two-finger units, each unit a drain between
# two gates. The rows run A B A B, B A B A, B A B A, A B A B, so both devices
# share one centroid in x and in y.
INPUT_UNITS = 30
INPUT_ORDER = [0, 1, 1, 0]
SIDE = {0: ("det_p", "mid_n"), 1: ("det_n", "mid_p")}

# Tail units, one strip a row. A drain column inside a strip serves two
# gates and one at its end serves one, which gives xmt1 24 units, xmt2 six
# and the mirror diode and both common-mode tails one each.
TAIL_STRIPS = [
    ["ctail3", "vdd", "tail1", "vdd", "tail1", "vdd", "tail1", "vdd", "tail2"],
    ["tail2", "vdd", "tail1", "vdd", "tail1", "vdd", "tail1", "vdd", "pgate"],
    ["tail2", "vdd", "tail1", "vdd", "tail1", "vdd", "tail1", "vdd", "tail2"],
    ["ctail4", "vdd", "tail1", "vdd", "tail1", "vdd", "tail1", "vdd", "tail2", "vdd"],
]

# Resistor bank from the left, mirrored about the pair xrd2a and xrd2b
BANK = [None, "xrw", None, "xrl2a", "xrl1a", "xrd2a", "xrd2b", "xrl1b", "xrl2b", None]
ENDS = {
    "xrw":   ("wsource", "vdd"),
    "xrl1a": ("mid_p", "vss"),
    "xrl1b": ("mid_n", "vss"),
    "xrl2a": ("out_p", "common2"),
    "xrl2b": ("out_n", "common2"),
    "xrd2a": ("tail2", "source2p"),
    "xrd2b": ("tail2", "source2n"),
}

# Quiet nets stand between the signal risers, which run the block's height
RISER_ORDER = ["vss", "det_p", "vdd", "det_n", "tail1", "mid_p", "ibias", "mid_n", "tail2",
               "out_p", "vcm", "out_n", "common2"]

PORTS = ["det_p", "det_n", "out_p", "out_n", "vcm", "ibias", "vdd", "vss"]


def centre(box):
    return (box[0] + box[2]) / 2


# ============================================================================
# Strips and rows
# ============================================================================
class Strip:
    """One shared diffusion strip: its contact column nets and gate nets."""

    def __init__(self, kind, w, l, columns, gates, lvt=False):
        if len(gates) != len(columns) - 1:
            raise ValueError("a strip has one gate fewer than contact columns")
        self.kind, self.w, self.l = kind, w, l
        self.columns, self.gates, self.lvt = columns, gates, lvt

    def length(self):
        return len(self.gates) * kit.snap(self.l + 2 * kit.CONTACT_OFFSET)


def dummy(kind, w, l, count, net, lvt=False):
    return Strip(kind, w, l, [net] * (count + 1), [net] * count, lvt)


def alternate(first, second, count):
    # count gates between columns that alternate first, second, first ...
    return [first if j % 2 == 0 else second for j in range(count + 1)]


class Row:
    """Strips, taps and gaps placed left to right about one centre line."""

    def __init__(self, cell, top, items, gate_nets, channel_nets):
        self.cell = cell
        self.gate = kit.Channel(cell, gate_nets, top, TRACK_PITCH, direction=-1)
        widest = max(item.w for item in items if isinstance(item, Strip))
        pad = 0.155 + 0.33
        self.y = kit.snap(min(self.gate.y.values()) - STUB_CLEARANCE - pad - widest / 2)
        self.half = widest / 2
        self.channel = kit.Channel(cell, channel_nets, self.y - widest / 2 - CHANNEL_DROP,
                                   TRACK_PITCH, direction=-1)
        self.items = items
        self.boxes = []

    def bottom(self):
        return min(self.channel.y.values()) - ROW_GAP

    def draw(self, x):
        for item in self.items:
            if isinstance(item, (int, float)):
                x += item
            elif isinstance(item, Strip):
                x = self.strip(item, x) + STRIP_GAP
            else:
                x = self.tap(item, x) + STRIP_GAP

    def strip(self, strip, x):
        x0 = x + kit.CONTACT_OFFSET
        columns, pads = kit.finger_strip(self.cell, strip.kind, x0, self.y, strip.w, strip.l,
                                         len(strip.gates), strip.lvt)
        for net, box in zip(strip.columns, columns):
            self.channel.drop(net, centre(box), box[1] + 0.2)
        for net, box in zip(strip.gates, pads):
            self.gate.drop(net, centre(box), box[3] - 0.2)
        right = x0 + strip.length() + kit.CONTACT_OFFSET
        self.boxes.append((x, self.y - strip.w / 2, right, self.y + strip.w / 2))
        return right

    def tap(self, net, x):
        # An n tap carries its well's net and a p tap vss. The tap reaches
        # down to the tap along the row, so that their implants merge.
        box = (x, self.y - self.half - TAP_DROP - 0.5, x + TAP_WIDTH, self.y + self.half)
        if net == "vss":
            metal = kit.substrate_tap(self.cell, box)
        else:
            metal = kit.well_tap(self.cell, box)
        self.channel.drop(net, centre(metal), metal[1] + 0.2)
        self.boxes.append(box)
        return box[2]

    def span(self, first, last):
        boxes = self.boxes[first:last + 1]
        return (min(b[0] for b in boxes), self.y - self.half,
                max(b[2] for b in boxes), max(b[3] for b in boxes))

    def tap_strip(self, span, kind):
        # A tap along the row's lower edge keeps every diffusion within the
        # latch-up distance. It stops at li, so the stubs cross it, and it
        # joins its net through the well or substrate.
        box = (span[0] + TAP_WIDTH, span[1] - TAP_DROP - 0.5, span[2] - TAP_WIDTH, span[1] - TAP_DROP)
        if kind == "nfet":
            kit.substrate_tap(self.cell, box, metal=False)
        else:
            kit.well_tap(self.cell, box, metal=False)
        return box

    def substrate(self, first, last):
        self.tap_strip(self.span(first, last), "nfet")

    def well(self, first, last, lvt=False):
        # one nwell, and the lvt marker, over the boxes first to last
        boxes = self.boxes[first:last + 1]
        span = self.span(first, last)
        strip = self.tap_strip(span, "pfet")
        rect(self.cell, "nwell", *kit.grow((span[0], strip[1], span[2], span[3]), 0.4))
        if lvt:
            inner = boxes[1:-1]
            if inner:
                lvt_span = (min(b[0] for b in inner), min(b[1] for b in inner),
                            max(b[2] for b in inner), max(b[3] for b in inner))
                rect(self.cell, "lvtn", *kit.grow(lvt_span, 0.3))


# ============================================================================
# Transistor rows
# ============================================================================
def bias_row(cell, devices, top):
    size = devices["xmw"][2]
    w, l = size["w"] / size["nf"], size["l"]
    half = int(size["nf"]) // 2
    diode = devices["xmpb"][2]
    count = int(diode["nf"])
    wide = Strip("pfet", w, l, alternate("wsource", "wide", half), ["ibias"] * half, lvt=True)
    reference = Strip("pfet", diode["w"] / count, diode["l"],
                      alternate("vdd", "ibias", count), ["ibias"] * count, lvt=True)
    items = ["wsource", wide, "wsource", WELL_GAP, "vdd", reference, "vdd", WELL_GAP,
             "wsource", wide, "wsource"]
    row = Row(cell, top, items, ["ibias"], ["wsource", "wide", "vdd", "ibias"])
    row.draw(0.0)
    for first in (0, 3, 6):
        row.well(first, first + 2, lvt=True)
    return row


def tail_rows(cell, devices, top):
    size = devices["xmt1"][2]
    w, l = size["w"] / size["nf"], size["l"]
    rows = []
    for columns in TAIL_STRIPS:
        strip = Strip("pfet", w, l, columns, ["pgate"] * (len(columns) - 1))
        spare = dummy("pfet", w, l, 1, "vdd")
        nets = ["vdd"] + sorted({net for net in columns if net != "vdd"})
        row = Row(cell, top, ["vdd", spare, strip, spare, "vdd"], ["pgate", "vdd"], nets)
        row.draw(0.0)
        row.well(0, 4)
        rows.append(row)
        top = row.bottom()
    return rows


def input_rows(cell, devices, top):
    size = devices["xmi1a"][2]
    w, l = size["w"] / size["nf"], size["l"]
    rows = []
    for flip in INPUT_ORDER:
        columns = ["tail1"]
        gates = []
        for unit in range(INPUT_UNITS):
            gate, drain = SIDE[(unit + flip) % 2]
            gates += [gate, gate]
            columns += [drain, "tail1"]
        strip = Strip("pfet", w, l, columns, gates, lvt=True)
        spare = dummy("pfet", w, l, 2, "vdd", lvt=True)
        # the mirror nets swap tracks with the units, so both sides see the same wiring
        first, second = (0, 1) if flip == 0 else (1, 0)
        row = Row(cell, top, ["vdd", spare, strip, spare, "vdd"],
                  [SIDE[first][0], "vdd", SIDE[second][0]],
                  [SIDE[second][1], "vdd", SIDE[first][1], "tail1"])
        row.draw(0.0)
        row.well(0, 4, lvt=True)
        rows.append(row)
        top = row.bottom()
    return rows


def second_row(cell, devices, top):
    size = devices["xmi2a"][2]
    w, l = size["w"] / size["nf"], size["l"]
    sense = devices["xmc2a"][2]

    # xmi2a and xmi2b as A B B A, two gates each
    pair_a = Strip("pfet", w, l, ["source2p", "out_n", "source2p"], ["mid_p", "mid_p"], lvt=True)
    pair_b = Strip("pfet", w, l, ["source2n", "out_p", "source2n"], ["mid_n", "mid_n"], lvt=True)
    sense_p = Strip("pfet", sense["w"], sense["l"], ["vss", "ctail3", "cmfb2"], ["out_p", "vcm"], lvt=True)
    sense_n = Strip("pfet", sense["w"], sense["l"], ["cmfb2", "ctail4", "vss"], ["vcm", "out_n"], lvt=True)
    spare = dummy("pfet", w, l, 1, "vdd", lvt=True)
    items = ["vdd", spare, pair_a, pair_b, pair_b, pair_a, sense_p, sense_n, spare, "vdd"]
    row = Row(cell, top, items, ["mid_p", "vdd", "mid_n", "vcm", "out_p", "out_n"],
              ["source2p", "source2n", "out_p", "out_n", "vss", "ctail3", "ctail4", "cmfb2", "vdd"])
    row.draw(0.0)
    row.well(0, len(items) - 1, lvt=True)
    return row


def nmos_row(cell, devices, top):
    copy = devices["xmwn"][2]
    sink = devices["xmn2"][2]
    mirror = Strip("nfet", copy["w"], copy["l"], ["wide", "vss", "pgate"], ["wide", "wide"])
    columns = alternate("vss", "common2", int(sink["nf"])) + ["cmfb2"]
    sinks = Strip("nfet", sink["w"] / sink["nf"], sink["l"], columns, ["cmfb2"] * (len(columns) - 1))
    items = ["vss", mirror, "vss", WELL_GAP, "vss", sinks, "vss"]
    row = Row(cell, top, items, ["wide", "cmfb2"], ["wide", "vss", "pgate", "common2", "cmfb2"])
    row.draw(0.0)
    row.substrate(0, 2)
    row.substrate(3, 5)
    return row


# ============================================================================
# Resistor bank
# ============================================================================
def pieces(devices):
    # every resistor is cut into equal straight pieces of at most PIECE_LENGTH
    plan = []
    for name in BANK:
        if name is None:
            plan.append((None, 0.35, PIECE_LENGTH, 1))
            continue
        size = devices[name][2]
        count = max(1, int(-(-size["l"] // PIECE_LENGTH)))
        plan.append((name, size["w"], size["l"] / count, count))
    return plan


def bank(cell, devices, top):
    upper = kit.Channel(cell, ["mid_p", "vdd", "mid_n", "vss", "out_p", "tail2", "out_n", "wsource"],
                        top, TRACK_PITCH, direction=-1)
    body_top = min(upper.y.values()) - STUB_CLEARANCE - kit.HEAD_LENGTH
    plan = pieces(devices)
    lowest = min(body_top - l - kit.HEAD_LENGTH for name, w, l, count in plan)
    lower = kit.Channel(cell, ["vss", "common2", "source2p", "source2n"], lowest - STUB_CLEARANCE,
                        TRACK_PITCH, direction=-1)

    x = 0.0
    polys = []
    for name, w, l, count in plan:
        heads = []
        for k in range(count):
            low, high = kit.high_po(cell, x - w / 2, body_top - l, w, l, implants=False)
            polys.append((x - w / 2, body_top - l - kit.HEAD_LENGTH, x + w / 2, body_top + kit.HEAD_LENGTH))
            heads.append((low, high))
            x += RESISTOR_PITCH
        if name is None:
            upper.drop("vss", centre(heads[0][1]), heads[0][1][1] + 0.2)
            lower.drop("vss", centre(heads[0][0]), heads[0][0][3] - 0.2)
            continue

        # serpentine, joined at the bottom after even pieces and at the top after odd ones
        for k in range(count - 1):
            end = 0 if k % 2 == 0 else 1
            a, b = heads[k][end], heads[k + 1][end]
            rect(cell, "met1", a[0], a[1], b[2], a[3])
        first, last = ENDS[name]
        upper.drop(first, centre(heads[0][1]), heads[0][1][1] + 0.2)
        if count % 2 == 0:
            upper.drop(last, centre(heads[-1][1]), heads[-1][1][1] + 0.2)
        else:
            lower.drop(last, centre(heads[-1][0]), heads[-1][0][3] - 0.2)
    kit.resistor_implants(cell, (min(p[0] for p in polys), min(p[1] for p in polys),
                                 max(p[2] for p in polys), max(p[3] for p in polys)))

    # substrate tap under the bank
    tap_top = min(lower.y.values()) - 0.8
    tap = kit.substrate_tap(cell, (-1.0, tap_top - 0.6, x, tap_top))
    lower.drop("vss", x - 0.3, tap[3] - 0.2)
    return upper, lower, tap[1]


# ============================================================================
# Pole capacitors
# ============================================================================
def capacitors(cell, devices, top):
    # xcf2p and xcf2n outside, the crossed pair xcf1a and xcf1b between them
    channel = kit.Channel(cell, ["out_p", "mid_p", "vss", "mid_n", "out_n"], top, TRACK_PITCH,
                          direction=-1)
    capm_top = min(channel.y.values()) - 2.5
    x = 0.0
    for k, name in enumerate(("xcf2p", "xcf1a", "xcf1b", "xcf2n")):
        nodes, model, size = devices[name]
        side = 1 if k < 2 else -1
        w, l = size["w"], size["l"]
        capm, bottom, top_plate = kit.mim(cell, x, capm_top - l, w, l)
        upper_net, lower_net = nodes[:2]

        # top plate on met4, bottom plate on met3, each up to its own track
        tab = x + w / 2 - side * 2.0
        track = channel.riser(upper_net, tab, top="met4")
        rect(cell, "met4", tab - 0.5, top_plate[3] - 1.0, tab + 0.5, track + 0.25)
        tab = x + w / 2 + side * 2.0
        track = channel.riser(lower_net, tab)
        rect(cell, "met3", tab - 0.25, bottom[3] - 0.5, tab + 0.25, track + 0.25)
        x += w + MIM_GAP
    return channel


# ============================================================================
# Block
# ============================================================================
def draw(schematic):
    devices = kit.read_sizes(schematic)
    library = gdstk.Library("lufbal", unit=1e-6, precision=1e-9)
    cell = library.new_cell("filter")

    # ---- transistor rows ----
    channels = []
    bias = bias_row(cell, devices, 0.0)
    rows = [bias]
    rows += tail_rows(cell, devices, bias.bottom())
    rows += input_rows(cell, devices, rows[-1].bottom())
    rows.append(second_row(cell, devices, rows[-1].bottom()))
    rows.append(nmos_row(cell, devices, rows[-1].bottom()))
    for row in rows:
        channels += [row.gate, row.channel]

    # ---- resistor bank and capacitors ----
    upper, lower, bank_bottom = bank(cell, devices, rows[-1].bottom())
    mims = capacitors(cell, devices, bank_bottom - 2.0)
    channels += [upper, lower, mims]

    # ---- risers ----
    block_top = TRACK_PITCH * 2
    nets = list(RISER_ORDER)
    for channel in channels:
        for net in channel.y:
            if net not in nets:
                nets.append(net)
    for k, net in enumerate(nets):
        x = RISER_START - k * RISER_PITCH
        used = [channel for channel in channels if net in channel.y and channel.reach[net]]
        if not used:
            continue
        ys = [channel.riser(net, x) for channel in used]
        high = block_top if net in PORTS else max(ys) + 0.25
        rect(cell, "met3", x - 0.25, min(ys) - 0.25, x + 0.25, high)
        if net in PORTS:
            kit.port(cell, "met3", (x - 0.25, block_top - 1.0, x + 0.25, block_top), net)

    for channel in channels:
        channel.draw()
    return library


if __name__ == "__main__":
    kit.main(draw, "filter")
