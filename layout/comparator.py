#!/usr/bin/env python3
# ============================================================================
# comparator.py     Draws the two-pair clocked comparator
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
# Rows from the top: tails, input pairs, sinks, latch, logic, and the
# resistor bank across the bottom. Every transistor is turned, so its gate
# runs along x, its drain and source ends face the channels above and
# below, and its gate contact sits beside it. Everything from the input
# pairs to the latch, and the bank, is a mirror image about x = 0, with
# each signal net on one side and its partner on the other, so mirror nets
# share one track. Nets that meet in more than one channel cross on met3
# risers, mirror nets at mirror places.
TRACK_PITCH = 0.7
LATCH_PITCH = 1.4        # wider tracks between the latch rows, for less coupling
GATE_REACH  = 1.0        # device centre to its gate contact, at least
GATE_CLEAR  = 0.6        # diffusion edge to the gate contact's centre
RISER_PITCH = 0.8
RISER_WIDTH = 0.5
ROW_GAP     = 1.0        # device end to the first track of its channel

# Tails, left to right. Five units of each tail stand on either side of
# the reference in the middle, at places whose positions sum to zero for
# both tails, so both share the reference's centroid.
TAILS = [None, "xtail_out1", "xtail_ref1", "xtail_ref2", "xtail_out2", "xtail_ref3", "xreference",
         "xtail_out3", "xtail_out4", "xtail_ref4", "xtail_out5", "xtail_ref5", None]
TAIL_PITCH = 4.0

# Input pairs and sinks, left to right. The filter pair takes the outer
# places and the threshold pair the inner ones, so both pairs share a
# centroid. Each input device drives the sum node of its own half, which
# keeps sum_n on the left and sum_p on the right. Each input device sits in
# a well of its own, tied to its pair's tail beside its source stub.
INPUTS      = [None, "xin_out_p", "xin_ref_n", "xin_ref_p", "xin_out_n", None]
SINKS       = [None, "xsink_n", "xsink_p", None]
INPUT_PITCH = 12.0
SINK_PITCH  = 5.0
WELL_TIE    = 0.6        # device edge to the well tie's stub

# Latch, mirrored: (name, x, gate side), the right half only. The cross
# pair's gate contacts face each other and reach the opposite drains by
# short jumpers, so each latch node keeps to its own half of one track.
# One low-threshold implant covers both cross devices. The neutralising
# devices stand innermost in the NMOS row, their channels on their own
# half's latch node and their gate contacts facing each other, and reach
# the other half's sum node by jumpers under the latch channel.
LATCH_PMOS  = [("xcross_p", 1.6, -1), ("xprecharge_p", 4.3, -1), ("xset_p", 7.6, 1)]
LATCH_NMOS  = [("xneutral_n", 2.5, -1), ("xcopy_p", 4.5, 1), ("xset_n", 7.6, 1)]
NEUTRAL_TAP = 0.6           # a jumper's stub from the centre line, on the other half
LATCH_GAP   = 1.8           # latch PMOS drain ends to the first track, room for the jumpers
JUMPER_DROP = (0.75, 1.45)  # jumper heights under the PMOS centre line, met2 and met3
TRIM_STUB   = 2.55          # dangling met1 on the met2 jumper's net, for equal latch nodes
MIRROR = {
    "xcross_p": "xcross_n", "xprecharge_p": "xprecharge_n", "xset_p": "xclear_p",
    "xcopy_p": "xcopy_n", "xset_n": "xclear_n", "xneutral_n": "xneutral_p",
    "xsense_p": "xsense_n", "xdeg_ref_p": "xdeg_ref_n", "xdeg_out_n": "xdeg_out_p",
    "xsource_p": "xsource_n", "xcopy_source_p": "xcopy_source_n",
}

# Logic, one column each, PMOS above NMOS
COLUMNS = [
    ("xhold_p1",       "xhold_n1"),
    ("xhold_p2",       "xhold_n2"),
    ("xhold_b_p1",     "xhold_b_n1"),
    ("xhold_b_p2",     "xhold_b_n2"),
    ("xclock_b_p",     "xclock_b_n"),
    ("xclock_p",       "xclock_n"),
    ("xmaster_gate_p", "xmaster_gate_n"),
    ("xmaster_inv_p",  "xmaster_inv_n"),
    ("xmaster_fb_p",   "xmaster_fb_n"),
    ("xmaster_keep_p", "xmaster_keep_n"),
    ("xslave_gate_p",  "xslave_gate_n"),
    ("xslave_inv_p",   "xslave_inv_n"),
    ("xslave_fb_p",    "xslave_fb_n"),
    ("xslave_keep_p",  "xslave_keep_n"),
]
COLUMN_PITCH = 2.2
NMOS_SHIFT   = 0.5       # keeps the NMOS stubs between the PMOS ones in the shared channel

# Resistor bank, the right half from the centre line outwards, with a
# dummy at the end. The left half is its mirror image. Every resistor is
# cut into an even number of equal straight pieces, so both of its ends
# land on the channel above the bank. The first node named is the inner end.
BANK = [("xsense_p", "centre"), ("xdeg_ref_p", "tail_ref"), ("xdeg_out_n", "tail_out"),
        ("xsource_p", "vss"), ("xcopy_source_p", "vss")]
PIECE_LENGTH   = 96.0
RESISTOR_PITCH = 0.9

# Mirror nets rise at mirror places, left net first
MIRROR_NETS  = [("sum_n", "sum_p"), ("clear", "set"), ("src_out_p", "src_out_n"), ("src_ref_n", "src_ref_p"),
                ("sink_n", "sink_p"), ("copy_n", "copy_p")]
# The mirror nets that reach the bank rise outside the logic rows, and
# dout beside the clock, where it crosses none of their tracks in the
# bank's channel.
PAIR_RISERS  = {"sum_p": 20.0, "copy_p": 21.6, "sink_p": 23.2}
DOUT_RISER   = 0.8
OUTER_RISER  = 40.0      # the tails' and the centre's risers
STUB_CLEARANCE = 0.9     # last track to the bank's upper heads

# mirror pairs of ports leave at the top, the clock and output at the bottom
TOP_PAIRS    = [("out_p", "out_n"), ("ref_n", "ref_p")]
TOP_PORTS    = ["ibias", "vdd"]
BOTTOM_PORTS = ["clk", "dout", "vss"]


def side_of(x):
    return 0 if abs(x) < 1e-9 else (1 if x > 0 else -1)


# ============================================================================
# Devices
# ============================================================================
def widen(cell, end):
    # One row of contacts leaves met1 only 0.03 past its mcons across the
    # row, and none along it for some widths.
    if end[2] - end[0] > end[3] - end[1]:
        y = (end[1] + end[3]) / 2
        rect(cell, "met1", end[0] - 0.05, y - 0.145, end[2] + 0.05, y + 0.145)
    else:
        x = (end[0] + end[2]) / 2
        rect(cell, "met1", x - 0.145, end[1] - 0.05, x + 0.145, end[3] + 0.05)


def reach(w):
    return max(GATE_REACH, w / 2 + GATE_CLEAR)


def fet(cell, kind, x, y, w, l, drain_up, side):
    """Draws a turned MOSFET with its gate contact beside it.

    side is +1 for a contact on the right, -1 on the left and 0 for one on
    each side. Returns the drain and source met1 and the contacts' met1.
    """
    low, high, poly = kit.mosfet(cell, kind, x, y, w, l, turned=True)
    for end in (low, high):
        widen(cell, end)
    height = min(l, 0.33)
    pads = []
    for direction in ((1, -1) if side == 0 else (side,)):
        pad_x = x + direction * reach(w)
        edge = poly[2] - 0.1 if direction > 0 else poly[0] + 0.1
        rect(cell, "poly", min(edge, pad_x), y - height / 2, max(edge, pad_x), y + height / 2)
        pads.append(kit.poly_contact(cell, pad_x, y))
    return (high, low, pads) if drain_up else (low, high, pads)


class Row:
    """One row of turned devices between a drain-side and a source-side channel."""

    def __init__(self, cell, devices, kind, y, drain_up, drain_side, source_side, supply):
        self.cell = cell
        self.devices = devices
        self.kind = kind
        self.y = y
        self.drain_up = drain_up
        self.drain_side = drain_side
        self.source_side = source_side
        self.supply = supply
        self.sources = []
        self.extent = [y, y]
        self.right = -1e9

    def place(self, name, x, side, dummy_size=None, gate_stub=True, strap=False):
        if name is None:
            w, l = dummy_size
            drain, source, pads = fet(self.cell, self.kind, x, self.y, w, l, self.drain_up, side)
            self.tie_dummy(drain, source, pads[0], x, w, side)
            nets = (None, None, self.supply)
        else:
            nodes, model, size = self.devices[name]
            w, l = size["w"], size["l"]
            drain, source, pads = fet(self.cell, self.kind, x, self.y, w, l, self.drain_up, side)
            nets = (nodes[0], nodes[1], nodes[2])
        drain_net, gate_net, source_net = nets
        toward_drain = 3 if self.drain_up else 1
        toward_source = 1 if self.drain_up else 3
        if drain_net:
            self.drain_side.drop(drain_net, x, drain[toward_drain])
            for pad in pads if gate_stub else ():
                self.drain_side.drop(gate_net, (pad[0] + pad[2]) / 2, pad[toward_drain])
        if strap:
            # the source joins the drain round the far side, a MOS capacitor
            self.strap(drain, source, x, size["w"], side)
        else:
            self.source_side.drop(source_net, x, source[toward_source])
        self.sources.append((source_net, x))
        self.last = (drain, source)
        self.extent = [min(self.extent[0], drain[1], source[1]), max(self.extent[1], drain[3], source[3])]
        self.right = max(self.right, abs(x) + reach(w) + 0.5)
        return pads

    def strap(self, drain, source, x, w, side):
        # drain and source joined by met1 round the side away from the gate contact
        far = x - (1 if side >= 0 else -1) * (w / 2 + 0.45)
        rect(self.cell, "met1", far - 0.15, min(drain[1], source[1]), far + 0.15, max(drain[3], source[3]))
        for end in (drain, source):
            rect(self.cell, "met1", min(far - 0.15, end[0]), end[1], max(far + 0.15, end[2]), end[3])

    def tie_dummy(self, drain, source, pad, x, w, side):
        # drain round the far side and gate round the near side to the source
        self.strap(drain, source, x, w, side)
        rect(self.cell, "met1", pad[0], min(pad[1], source[1]), pad[2], max(pad[3], source[3]))
        rect(self.cell, "met1", min(source[0], pad[0]), source[1], max(source[2], pad[2]), source[3])


def row_implant(cell, kind, x0, x1, y0, y1):
    rect(cell, "nsdm" if kind == "nfet" else "psdm", x0, y0, x1, y1)


def tap_strip(cell, kind, x0, x1, y, sources, supply):
    """Tap strip along a row at y, li only, contacted under the supply's stubs."""
    box = (x0, y - 0.25, x1, y + 0.25)
    if kind == "nfet":
        kit.substrate_tap(cell, box, metal=False)
    else:
        kit.well_tap(cell, box, metal=False)
    for net, x in sources:
        if net == supply:
            kit.cut_array(cell, "mcon", (x - 0.15, box[1], x + 0.15, box[3]), 0.17, 0.19, 0.06)
    return box


def own_well(cell, channel, source, x, w, side, net):
    """Well of one input device with its tap beyond the source end.

    The tap stays on li under the source stub and reaches the body's track
    by a stub of its own on the centre line's side. Returns the well's top.
    """
    y = source[3] + 0.55
    box = (x - w / 2, y - 0.25, x + w / 2, y + 0.25)
    kit.well_tap(cell, box, metal=False)
    tie = x - side * (w / 2 - WELL_TIE)
    kit.cut_array(cell, "mcon", (tie - 0.15, box[1], tie + 0.15, box[3]), 0.17, 0.19, 0.06)
    channel.drop(net, tie, box[1])
    return box[3] + 0.4


def cross_jumpers(cell, pad_left, pad_right, drain_x, centre_y):
    """Joins each cross device's gate to the other's drain stub.

    The left gate's net crosses on met2 and the right gate's on met3 under
    it, the only place where the two latch nodes differ. Both gate stubs
    run down to the lower jumper, so their lengths match.
    """
    upper = centre_y - JUMPER_DROP[0]
    lower = centre_y - JUMPER_DROP[1]
    for pad in (pad_left, pad_right):
        x = (pad[0] + pad[2]) / 2
        rect(cell, "met1", x - 0.15, lower - 0.25, x + 0.15, pad[3])
    left_x = (pad_left[0] + pad_left[2]) / 2
    right_x = (pad_right[0] + pad_right[2]) / 2

    # Both jumpers land on pads of one size, because a pad's fringe
    # capacitance is a large part of a latch node's difference.
    for x, y, top in ((left_x, upper, "met2"), (drain_x, upper, "met2"),
                      (right_x, lower, "met3"), (-drain_x, lower, "met3")):
        kit.stack(cell, (x - 0.25, y - 0.25, x + 0.25, y + 0.25), "met1", top)
    rect(cell, "met2", left_x - 0.25, upper - 0.16, drain_x + 0.25, upper + 0.16)
    rect(cell, "met3", -drain_x - 0.25, lower - 0.25, right_x + 0.25, lower + 0.25)

    # drain stubs widened up to the drain ends, so no notch is left
    for x, y in ((drain_x, upper), (-drain_x, lower)):
        rect(cell, "met1", x - 0.25, y, x + 0.25, centre_y - 0.4)

    # The met3 jumper and its stacks carry more capacitance than the met2
    # one, so the left gate's stub runs on below it by TRIM_STUB to match.
    rect(cell, "met1", left_x - 0.15, lower - 0.25 - TRIM_STUB, left_x + 0.15, lower - 0.25)


def neutral_jumpers(cell, channel, devices, pad_left, pad_right, centre_y):
    """Joins each neutralising device's gate to the other half's sum node.

    The right device's gate crosses on met2 at its contact's height and the
    left device's on met2 below it, under the clock's met3 riser, and each
    lands on a stub up to the latch channel's sum track on the far side of
    the centre line.
    """
    for pad, y, x_to in ((pad_right, centre_y, -NEUTRAL_TAP), (pad_left, centre_y - 0.8, NEUTRAL_TAP)):
        x = (pad[0] + pad[2]) / 2
        name = "xneutral_n" if x > 0 else "xneutral_p"
        net = devices[name][0][1]
        if (net == "sum_n") != (x > 0):
            raise ValueError(f"{name} no longer takes the other half's sum node")
        rect(cell, "met1", x - 0.15, min(y, centre_y) - 0.25, x + 0.15, centre_y + 0.115)
        for at in (x, x_to):
            kit.stack(cell, (at - 0.25, y - 0.25, at + 0.25, y + 0.25), "met1", "met2")
        rect(cell, "met2", min(x, x_to) - 0.25, y - 0.16, max(x, x_to) + 0.25, y + 0.16)
        channel.drop(net, x_to, y)


# ============================================================================
# Risers
# ============================================================================
class Risers:
    """Places met3 risers near their nets' stubs and clear of each other."""

    def __init__(self, cell, channels):
        self.cell = cell
        self.channels = channels
        self.placed = []

    def free(self, x, low, high):
        for x2, low2, high2 in self.placed:
            if abs(x - x2) < RISER_PITCH and low < high2 + 0.5 and low2 < high + 0.5:
                return False
        return True

    def span(self, net, top, bottom):
        channels = [c for c in self.channels if c.reach.get(net)]
        if not channels:
            raise ValueError(f"net {net} has no stub in any channel")
        ys = [c.y[net] for c in channels]
        low = (bottom if bottom is not None else min(ys)) - RISER_WIDTH / 2
        high = (top if top is not None else max(ys)) + RISER_WIDTH / 2
        xs = sorted(x for c in channels for x in c.reach[net])
        return channels, low, high, xs

    def draw(self, net, x, channels, low, high):
        self.placed.append((x, low, high))
        for channel in channels:
            channel.riser(net, x)
        rect(self.cell, "met3", x - RISER_WIDTH / 2, low, x + RISER_WIDTH / 2, high)

    def route(self, net, top=None, bottom=None, near=None):
        channels, low, high, xs = self.span(net, top, bottom)
        if len(channels) < 2 and top is None and bottom is None:
            return None
        start = xs[len(xs) // 2] + 0.4 if near is None else near
        for k in range(400):
            x = kit.snap(start + (k + 1) // 2 * RISER_PITCH * (1 if k % 2 else -1))
            if self.free(x, low, high):
                self.draw(net, x, channels, low, high)
                return x
        raise ValueError(f"no free riser place for {net}")

    def route_pair(self, left, right, top=None, bottom=None, near=None):
        """Risers of two mirror nets at mirror places, left net at x < 0."""
        left_channels, low, high, left_xs = self.span(left, top, bottom)
        right_channels, low2, high2, xs = self.span(right, top, bottom)
        if len(right_channels) < 2 and top is None and bottom is None:
            return None
        start = max(xs[len(xs) // 2], RISER_PITCH) if near is None else near
        for k in range(400):
            x = kit.snap(start + (k + 1) // 2 * RISER_PITCH * (1 if k % 2 else -1))
            if x >= RISER_PITCH / 2 and self.free(x, low2, high2) and self.free(-x, low, high):
                self.draw(right, x, right_channels, low2, high2)
                self.draw(left, -x, left_channels, low, high)
                return x
        raise ValueError(f"no free riser places for {left} and {right}")


# ============================================================================
# Resistor bank
# ============================================================================
def piece_count(l):
    # the fewest even number of pieces of at most PIECE_LENGTH on the grid
    count = max(2, 2 * -int(-l // (2 * PIECE_LENGTH)))
    while abs(kit.snap(l / count) * count - l) > 1e-6:
        count += 2
    return count


def bank(cell, devices, body_top, channel, floor_gap):
    """Draws both halves of the bank from the centre line outwards.

    Returns the bank's outer edge and the bottom of its substrate tap.
    """
    polys = []
    lowest = body_top
    edge = 0.0
    straps = []
    length = 0.0
    for side in (1, -1):
        slot = 0
        for name, inner_net in BANK:
            if side < 0:
                name = MIRROR[name]
            nodes, model, size = devices[name]
            ends = nodes[:2]
            if inner_net not in ends:
                raise ValueError(f"{name} no longer ends on {inner_net}")
            outer_net = ends[1] if ends[0] == inner_net else ends[0]
            count = piece_count(size["l"])
            length = kit.snap(size["l"] / count)
            heads = []
            for k in range(count):
                x = side * (RESISTOR_PITCH / 2 + slot * RESISTOR_PITCH)
                heads.append((x, kit.high_po(cell, x - size["w"] / 2, body_top - length, size["w"], length,
                                             implants=False)))
                polys.append((x, body_top - length - kit.HEAD_LENGTH))
                slot += 1
            lowest = min(lowest, body_top - length)

            # serpentine, joined at the bottom after even pieces and at the top after odd ones
            for k in range(count - 1):
                end = 0 if k % 2 == 0 else 1
                a, b = heads[k][1][end], heads[k + 1][1][end]
                rect(cell, "met1", min(a[0], b[0]), a[1], max(a[2], b[2]), a[3])
            for (x, pair), net in ((heads[0], inner_net), (heads[-1], outer_net)):
                channel.drop(net, x, pair[1][3])

        # dummy as long as its neighbour, upper head strapped down the outside to the lower one
        x = side * (RESISTOR_PITCH / 2 + slot * RESISTOR_PITCH)
        low, high = kit.high_po(cell, x - size["w"] / 2, body_top - length, size["w"], length, implants=False)
        polys.append((x, body_top - length - kit.HEAD_LENGTH))
        strap = x + side * 0.6
        straps.append((strap, high[3]))
        for head in (low, high):
            a, b = sorted((strap, x))
            rect(cell, "met1", a - 0.15, head[1], b + 0.15, head[3])
        channel.drop("vss", x, high[3])
        edge = abs(x) + 0.6
    xs = [x for x, y in polys]
    kit.resistor_implants(cell, (min(xs) - 0.175, min(y for x, y in polys),
                                 max(xs) + 0.175, body_top + kit.HEAD_LENGTH))

    # substrate tap under the bank, reached by the dummies' straps
    tap_top = min(y for x, y in polys) - floor_gap
    box = (-edge - 0.5, tap_top - 0.5, edge + 0.5, tap_top)
    kit.substrate_tap(cell, box, metal=False)
    for strap, top in straps:
        kit.cut_array(cell, "mcon", (strap - 0.15, box[1], strap + 0.15, box[3]), 0.17, 0.19, 0.06)
        rect(cell, "met1", strap - 0.15, box[1], strap + 0.15, top)
    return edge + 1.0, box[1]


def name_net(cell, channel, net):
    # a plain label on the net's track, so the extraction keeps its name
    x = channel.reach[net][0]
    cell.add(gdstk.Label(net, (x, channel.y[net]), layer=kit.LAYER["met2"][0], texttype=5))


# ============================================================================
# Block
# ============================================================================
def draw(schematic):
    devices = kit.read_sizes(schematic)
    for name in ("xin_out_p", "xin_ref_n", "xin_ref_p", "xin_out_n"):
        if devices[name][0][0] != ("sum_n" if name in ("xin_out_p", "xin_ref_n") else "sum_p"):
            raise ValueError(f"{name} no longer drives the sum node of its half")
    library = gdstk.Library("lufbal", unit=1e-6, precision=1e-9)
    cell = library.new_cell("comparator")
    channels = []

    def channel(nets, y, pitch=TRACK_PITCH):
        c = kit.Channel(cell, nets, y, pitch, -1)
        channels.append(c)
        return c

    def lowest(c):
        return min(c.y.values())

    # ---- tails: sources up to vdd, drains and gates down ----
    tail = devices["xreference"][2]
    tail_top = channel(["vdd"], 0.0)
    tail_y = -1.6 - tail["l"] / 2 - 0.3
    tail_ab = channel(["tail_out", "tail_ref", "ibias", "vdd", ("src_out_p", "src_out_n"),
                       ("src_ref_n", "src_ref_p")],
                      tail_y - tail["l"] / 2 - 0.5 - ROW_GAP)
    tails = Row(cell, devices, "pfet", tail_y, False, tail_ab, tail_top, "vdd")
    for k, name in enumerate(TAILS):
        x = (k - (len(TAILS) - 1) / 2) * TAIL_PITCH
        tails.place(name, x, side_of(x), dummy_size=(tail["w"], tail["l"]))
    span = tails.right
    row_implant(cell, "pfet", -span, span, tails.extent[0] - 0.2, tails.extent[1] + 0.2)
    strip = tap_strip(cell, "pfet", -span, span, tails.extent[1] + 0.7, tails.sources, "vdd")
    rect(cell, "nwell", -span - 0.6, tails.extent[0] - 0.6, span + 0.6, strip[3] + 0.4)

    # ---- input pairs: sources and well ties up to the tails, drains and gates down ----
    pair = devices["xin_out_p"][2]
    input_y = lowest(tail_ab) - ROW_GAP - 1.6 - pair["l"] / 2 - 0.3
    input_bc = channel([("ref_n", "ref_p"), ("out_p", "out_n"), ("sum_n", "sum_p"), "centre"],
                       input_y - pair["l"] / 2 - 0.3 - ROW_GAP)
    inputs = Row(cell, devices, "pfet", input_y, False, input_bc, tail_ab, "vdd")
    for k, name in enumerate(INPUTS):
        x = (k - (len(INPUTS) - 1) / 2) * INPUT_PITCH
        side = side_of(x)
        inputs.place(name, x, side, dummy_size=(pair["w"], pair["l"]))
        body = "vdd" if name is None else devices[name][0][3]
        top = own_well(cell, tail_ab, inputs.last[1], x, pair["w"], side, body)
        near = x - side * (pair["w"] / 2 + 0.4)
        far = x + side * (reach(pair["w"]) + 0.5)
        rect(cell, "nwell", min(near, far), input_y - pair["l"] / 2 - 0.29 - 0.3, max(near, far), top)

    # ---- sinks: drains and gates up, sources down ----
    sink = devices["xsink_p"][2]
    sink_y = lowest(input_bc) - ROW_GAP - sink["l"] / 2 - 0.3
    sink_bottom = channel(["vss", ("sink_n", "sink_p")], sink_y - sink["l"] / 2 - 0.3 - 1.4)
    sinks = Row(cell, devices, "nfet", sink_y, True, input_bc, sink_bottom, "vss")
    for k, name in enumerate(SINKS):
        x = (k - (len(SINKS) - 1) / 2) * SINK_PITCH
        sinks.place(name, x, side_of(x), dummy_size=(sink["w"], sink["l"]))
    span = sinks.right
    row_implant(cell, "nfet", -span, span, sinks.extent[0] - 0.2, sinks.extent[1] + 0.2)
    tap_strip(cell, "nfet", -span, span, sinks.extent[0] - 0.6, sinks.sources, "vss")

    # ---- latch: precharge and cross pair above, copies below ----
    cross = devices["xcross_p"][2]
    copy = devices["xcopy_p"][2]
    latch_top = channel(["vdd"], lowest(sink_bottom) - 2.0)
    p_y = lowest(latch_top) - 1.6 - cross["l"] / 2 - 0.3
    # The clock's track is the lowest, so its riser leaves on the axis
    # below every latch track and away from the jumpers.
    latch = channel([("clear", "set"), ("latch_n", "latch_p"), ("sum_n", "sum_p"), "clk"],
                    p_y - cross["l"] / 2 - 0.3 - LATCH_GAP, LATCH_PITCH)
    n_y = lowest(latch) - ROW_GAP - copy["l"] / 2 - 0.3
    latch_bottom = channel(["vss", ("copy_n", "copy_p")], n_y - copy["l"] / 2 - 0.3 - 1.4)
    latch_p = Row(cell, devices, "pfet", p_y, False, latch, latch_top, "vdd")
    latch_n = Row(cell, devices, "nfet", n_y, True, latch, latch_bottom, "vss")
    cross_pads = {}
    for row, plan in ((latch_p, LATCH_PMOS), (latch_n, LATCH_NMOS)):
        for name, x, side in plan:
            crossed = name in ("xcross_p", "xneutral_n")
            strap = name == "xneutral_n"
            cross_pads[MIRROR[name]] = row.place(MIRROR[name], -x, -side, gate_stub=not crossed, strap=strap)[0]
            cross_pads[name] = row.place(name, x, side, gate_stub=not crossed, strap=strap)[0]
    cross_jumpers(cell, cross_pads["xcross_n"], cross_pads["xcross_p"], LATCH_PMOS[0][1], p_y)
    neutral_jumpers(cell, latch, devices, cross_pads["xneutral_p"], cross_pads["xneutral_n"], n_y)
    reach_x = LATCH_PMOS[0][1] + cross["w"] / 2 + 0.4
    rect(cell, "lvtn", -reach_x, p_y - cross["l"] / 2 - 0.4, reach_x, p_y + cross["l"] / 2 + 0.4)
    span = max(latch_p.right, latch_n.right)
    row_implant(cell, "pfet", -span, span, latch_p.extent[0] - 0.2, latch_p.extent[1] + 0.2)
    strip = tap_strip(cell, "pfet", -span, span, latch_p.extent[1] + 0.6, latch_p.sources, "vdd")
    rect(cell, "nwell", -span - 0.4, latch_p.extent[0] - 0.5, span + 0.4, strip[3] + 0.4)
    row_implant(cell, "nfet", -span, span, latch_n.extent[0] - 0.2, latch_n.extent[1] + 0.2)
    tap_strip(cell, "nfet", -span, span, latch_n.extent[0] - 0.6, latch_n.sources, "vss")

    # ---- logic: hold latch and output register ----
    pmos = [p for p, n in COLUMNS]
    nmos = [n for p, n in COLUMNS]

    def nets_of(names, terminals):
        found = []
        for name in names:
            for k in terminals:
                net = devices[name][0][k]
                if net not in found:
                    found.append(net)
        return found

    logic_top = channel(nets_of(pmos, (2,)), lowest(latch_bottom) - 2.0)
    q_y = lowest(logic_top) - 1.6 - 0.6
    logic = channel(nets_of(pmos + nmos, (0, 1)), q_y - 0.6 - ROW_GAP)
    m_y = lowest(logic) - ROW_GAP - 0.6
    logic_bottom = channel(nets_of(nmos, (2,)), m_y - 0.6 - 1.4)
    logic_p = Row(cell, devices, "pfet", q_y, False, logic, logic_top, "vdd")
    logic_n = Row(cell, devices, "nfet", m_y, True, logic, logic_bottom, "vss")
    for c, (p, n) in enumerate(COLUMNS):
        x = (c - (len(COLUMNS) - 1) / 2) * COLUMN_PITCH
        logic_p.place(p, x, 1)
        logic_n.place(n, x + NMOS_SHIFT, 1)
    x0 = -(len(COLUMNS) - 1) / 2 * COLUMN_PITCH - 0.8
    x1 = (len(COLUMNS) - 1) / 2 * COLUMN_PITCH + NMOS_SHIFT + GATE_REACH + 0.6
    row_implant(cell, "pfet", x0, x1, logic_p.extent[0] - 0.2, logic_p.extent[1] + 0.2)
    strip = tap_strip(cell, "pfet", x0, x1, logic_p.extent[1] + 0.6, logic_p.sources, "vdd")
    rect(cell, "nwell", x0 - 0.4, logic_p.extent[0] - 0.5, x1 + 0.4, strip[3] + 0.4)
    row_implant(cell, "nfet", x0, x1, logic_n.extent[0] - 0.2, logic_n.extent[1] + 0.2)
    tap_strip(cell, "nfet", x0, x1, logic_n.extent[0] - 0.6, logic_n.sources, "vss")

    # ---- resistor bank under the logic ----
    # The nets of one node stand farthest from the heads, so their risers
    # and tracks cross no track of a mirror net inside the channel.
    bank_channel = channel(["vss", "tail_out", "tail_ref", "centre", ("src_out_p", "src_out_n"),
                            ("src_ref_n", "src_ref_p"), ("copy_n", "copy_p"), ("sink_n", "sink_p"),
                            ("sum_n", "sum_p")], lowest(logic_bottom) - 2.0)
    body_top = lowest(bank_channel) - STUB_CLEARANCE - kit.HEAD_LENGTH
    edge, bank_floor = bank(cell, devices, body_top, bank_channel, 1.0)

    # ---- risers and ports ----
    top_edge = max(tail_top.y.values()) + 2.0
    bottom_edge = bank_floor - 2.0
    risers = Risers(cell, channels)
    for left, right in TOP_PAIRS:
        x = risers.route_pair(left, right, top=top_edge)
        for net, at in ((left, -x), (right, x)):
            kit.port(cell, "met3", (at - RISER_WIDTH / 2, top_edge - 1.0, at + RISER_WIDTH / 2,
                                    top_edge + RISER_WIDTH / 2), net)
    # The clock rises on the axis, and every other net of one node either
    # rises at both mirror places or crosses no mirror net's track, so
    # each mirror net sees the same crossings as its partner.
    for net, at, top, bottom in (("vdd", edge + 1.0, top_edge, None), ("vss", edge + 2.0, None, bottom_edge)):
        for x in (-at, at):
            x = risers.route(net, top=top, bottom=bottom, near=x)
        low, high = (top_edge - 1.0, top_edge + RISER_WIDTH / 2) if top else (bottom_edge - RISER_WIDTH / 2, bottom_edge + 1.0)
        kit.port(cell, "met3", (x - RISER_WIDTH / 2, low, x + RISER_WIDTH / 2, high), net)
    x = risers.route("ibias", top=top_edge, near=0.0)
    kit.port(cell, "met3", (x - RISER_WIDTH / 2, top_edge - 1.0, x + RISER_WIDTH / 2, top_edge + RISER_WIDTH / 2), "ibias")
    for net, at in (("clk", 0.0), ("dout", DOUT_RISER)):
        x = risers.route(net, bottom=bottom_edge, near=at)
        kit.port(cell, "met3", (x - RISER_WIDTH / 2, bottom_edge - RISER_WIDTH / 2, x + RISER_WIDTH / 2,
                                bottom_edge + 1.0), net)
    for left, right in MIRROR_NETS:
        risers.route_pair(left, right, near=PAIR_RISERS.get(right))
    for net, at in (("tail_out", -OUTER_RISER), ("tail_ref", OUTER_RISER),
                    ("centre", -OUTER_RISER - 2.0), ("centre", OUTER_RISER + 2.0)):
        risers.route(net, near=at)
    ports = [n for pair in TOP_PAIRS + MIRROR_NETS for n in pair] + TOP_PORTS + BOTTOM_PORTS
    ports += ["tail_out", "tail_ref", "centre"]
    every = []
    for c in channels:
        for net, xs in c.reach.items():
            if xs and net not in every and net not in ports:
                every.append(net)
    for net in every:
        risers.route(net)
    for c in channels:
        c.draw()

    # ---- names of the probed nets ----
    for net in ("sum_p", "sum_n", "centre", "copy_p", "copy_n"):
        name_net(cell, bank_channel, net)
    for net in ("latch_p", "latch_n"):
        name_net(cell, latch, net)
    return library


if __name__ == "__main__":
    kit.main(draw, "comparator")
