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
# Rows from the top: tails, input pairs, preamplifier loads, latch, logic.
# The degeneration resistors stand in two halves beside the input rows.
# Every transistor is turned, so its gate runs along x, its drain and
# source ends face the channels above and below, and its gate contact sits
# beside it. Everything from the tails to the latch is a mirror image about
# x = 0, with each signal net on one side and its partner on the other,
# so mirror nets share one track. Nets that meet in more than one channel
# cross on met3 risers, mirror nets at mirror places.
TRACK_PITCH = 0.7
LATCH_PITCH = 1.4        # wider tracks between the latch rows, for less coupling
GATE_REACH  = 1.0        # device centre to its gate contact, at least
GATE_CLEAR  = 0.6        # diffusion edge to the gate contact's centre
RISER_PITCH = 0.8
RISER_WIDTH = 0.5
ROW_GAP     = 1.0        # device end to the first track of its channel

# Tails and input pairs, left to right. The filter side's devices are the
# outer pair of each row and the threshold side's the inner pair, so both
# pairs share a centroid. Each input device drives the sum node of its own
# half, which keeps sum_n on the left and sum_p on the right.
TAILS  = [None, "xtail_out_p", "xtail_ref_n", "xreference", "xtail_ref_p", "xtail_out_n", None]
INPUTS = [None, "xin_out_p", "xin_ref_n", "xin_ref_p", "xin_out_n", None]
LOADS  = [None, "xload_n", "xload_p", None]
TAIL_PITCH  = 6.5
INPUT_PITCH = 3.0
LOAD_PITCH  = 3.0

# Latch, mirrored: (name, x, gate side), the right half only. The cross
# pair's gate contacts face each other and reach the opposite drains by
# short jumpers, so each latch node keeps to its own half of one track.
# One low-threshold implant covers both cross devices.
LATCH_PMOS  = [("xcross_p", 1.6, -1), ("xprecharge_p", 4.3, 1), ("xset_p", 7.6, 1)]
LATCH_NMOS  = [("xcopy_p", 2.5, 1), ("xset_n", 6.0, 1)]
LATCH_GAP   = 1.8           # latch PMOS drain ends to the first track, room for the jumpers
JUMPER_DROP = (0.75, 1.45)  # jumper heights under the PMOS centre line, met2 and met3
TRIM_STUB   = 2.55          # dangling met1 on the met2 jumper's net, for equal latch nodes
MIRROR = {
    "xcross_p": "xcross_n", "xprecharge_p": "xprecharge_n", "xset_p": "xclear_p",
    "xcopy_p": "xcopy_n", "xset_n": "xclear_n",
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

# Degeneration resistors in pieces, each resistor in two mirrored halves
PIECES         = 10
RESISTOR_PITCH = 1.2
BANK_MARGIN    = 2.5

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
    # one row of contacts leaves met1 only 0.03 past its mcons across the row
    if end[2] - end[0] > end[3] - end[1]:
        y = (end[1] + end[3]) / 2
        rect(cell, "met1", end[0], y - 0.145, end[2], y + 0.145)
    else:
        x = (end[0] + end[2]) / 2
        rect(cell, "met1", x - 0.145, end[1], x + 0.145, end[3])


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

    def place(self, name, x, side, dummy_size=None, tap=None, gate_stub=True):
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
        if tap is not None:
            source = tap(self.cell, source, x)
        toward_drain = 3 if self.drain_up else 1
        toward_source = 1 if self.drain_up else 3
        if drain_net:
            self.drain_side.drop(drain_net, x, drain[toward_drain])
            for pad in pads if gate_stub else ():
                self.drain_side.drop(gate_net, (pad[0] + pad[2]) / 2, pad[toward_drain])
        self.source_side.drop(source_net, x, source[toward_source])
        self.sources.append((source_net, x))
        self.extent = [min(self.extent[0], drain[1], source[1]), max(self.extent[1], drain[3], source[3])]
        self.right = max(self.right, abs(x) + reach(w) + 0.5)
        return pads

    def tie_dummy(self, drain, source, pad, x, w, side):
        # drain round the far side and gate round the near side to the source
        far = x - (1 if side >= 0 else -1) * (w / 2 + 0.45)
        rect(self.cell, "met1", far - 0.15, min(drain[1], source[1]), far + 0.15, max(drain[3], source[3]))
        for end in (drain, source):
            rect(self.cell, "met1", min(far - 0.15, end[0]), end[1], max(far + 0.15, end[2]), end[3])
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


def own_well(cell, source, x):
    """Well tap beyond the source end, tied to it. Returns the tap's met1."""
    y = source[3] + 0.55
    tap = kit.well_tap(cell, (x - 0.3, y - 0.25, x + 0.3, y + 0.25))
    rect(cell, "met1", x - 0.15, source[1], x + 0.15, tap[1] + 0.1)
    return tap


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

    def route_pair(self, left, right, top=None, bottom=None):
        """Risers of two mirror nets at mirror places, left net at x < 0."""
        left_channels, low, high, left_xs = self.span(left, top, bottom)
        right_channels, low2, high2, xs = self.span(right, top, bottom)
        if len(right_channels) < 2 and top is None and bottom is None:
            return None
        start = max(xs[len(xs) // 2], RISER_PITCH)
        for k in range(400):
            x = kit.snap(start + (k + 1) // 2 * RISER_PITCH * (1 if k % 2 else -1))
            if x >= RISER_PITCH / 2 and self.free(x, low2, high2) and self.free(-x, low, high):
                self.draw(right, x, right_channels, low2, high2)
                self.draw(left, -x, left_channels, low, high)
                return x
        raise ValueError(f"no free riser places for {left} and {right}")


# ============================================================================
# Degeneration resistors
# ============================================================================
def resistor_half(cell, devices, head_top, inner, side, top, bottom):
    """One half of the bank, from inner outwards on one side.

    Slots from the inner edge: the threshold side's pieces, the filter
    side's pieces and a dummy. Returns the outer edge of the half.
    """
    size = devices["xdegenerate_out"][2]
    w = size["w"]
    length = kit.snap(size["l"] / PIECES)
    if abs(length * PIECES - size["l"]) > 1e-6:
        raise ValueError("a degeneration resistor does not split into equal pieces")
    half = PIECES // 2
    body_top = head_top - kit.HEAD_LENGTH + 0.03
    heads = []
    for j in range(2 * half + 1):
        x = side * (inner + j * RESISTOR_PITCH)
        heads.append((x, kit.high_po(cell, x - w / 2, body_top - length, w, length, implants=False)))
    xs = [x for x, pair in heads]
    kit.resistor_implants(cell, (min(xs) - w / 2, body_top - length - kit.HEAD_LENGTH,
                                 max(xs) + w / 2, body_top + kit.HEAD_LENGTH))

    def join(a, b, end):
        first, second = heads[a][1][end], heads[b][1][end]
        rect(cell, "met1", min(first[0], second[0]), first[1], max(first[2], second[2]), first[3])

    def chain(slots, top_net, bottom_net):
        # starts at the upper head of the outermost piece and snakes inwards
        x, pair = heads[slots[-1]]
        top.drop(top_net, x, pair[1][3])
        end = 1
        for a, b in zip(slots[::-1], slots[::-1][1:]):
            end = 1 - end
            join(a, b, end)
        x, pair = heads[slots[0]]
        if end != 1:
            raise ValueError("a half chain must hold an odd number of pieces")
        bottom.drop(bottom_net, x, pair[0][1])

    p_side = side < 0
    out_nodes = devices["xdegenerate_out"][0]
    ref_nodes = devices["xdegenerate_ref"][0]
    out_net = out_nodes[0] if p_side else out_nodes[1]
    ref_net = ref_nodes[1] if p_side else ref_nodes[0]
    chain(list(range(half)), ref_net, "mid_ref")
    chain(list(range(half, 2 * half)), out_net, "mid_out")

    # dummy, upper head strapped down the outside to the lower one
    x, (low, high) = heads[-1]
    strap = x + side * 0.6
    rect(cell, "met1", strap - 0.15, low[1], strap + 0.15, high[3])
    for head in (low, high):
        a, b = sorted((strap, x))
        rect(cell, "met1", a - 0.15, head[1], b + 0.15, head[3])
    bottom.drop("vss", x, low[1])
    return abs(x) + 1.0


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
    tail = devices["xtail_out_p"][2]
    tail_top = channel(["vdd"], 0.0)
    tail_y = -1.6 - tail["l"] / 2 - 0.3
    tail_ab = channel([("tail_out_p", "tail_out_n"), ("tail_ref_n", "tail_ref_p"), "ibias", "vdd"],
                      tail_y - tail["l"] / 2 - 0.5 - ROW_GAP)
    tails = Row(cell, devices, "pfet", tail_y, False, tail_ab, tail_top, "vdd")
    for k, name in enumerate(TAILS):
        x = (k - (len(TAILS) - 1) / 2) * TAIL_PITCH
        tails.place(name, x, side_of(x), dummy_size=(tail["w"], tail["l"]))
    span = tails.right
    row_implant(cell, "pfet", -span, span, tails.extent[0] - 0.2, tails.extent[1] + 0.2)
    strip = tap_strip(cell, "pfet", -span, span, tails.extent[1] + 0.7, tails.sources, "vdd")
    rect(cell, "nwell", -span - 0.6, tails.extent[0] - 0.6, span + 0.6, strip[3] + 0.4)

    # ---- input pairs: sources up to the tails, drains and gates down ----
    pair = devices["xin_out_p"][2]
    input_y = lowest(tail_ab) - ROW_GAP - 1.2 - pair["l"] / 2 - 0.3
    input_bc = channel([("ref_n", "ref_p"), ("out_p", "out_n"), ("sum_n", "sum_p")],
                       input_y - pair["l"] / 2 - 0.3 - ROW_GAP)
    inputs = Row(cell, devices, "pfet", input_y, False, input_bc, tail_ab, "vdd")
    for k, name in enumerate(INPUTS):
        x = (k - (len(INPUTS) - 1) / 2) * INPUT_PITCH
        inputs.place(name, x, side_of(x), dummy_size=(pair["w"], pair["l"]), tap=own_well)
        rect(cell, "nwell", x - 0.5, input_y - pair["l"] / 2 - 0.29 - 0.2, x + 0.5, input_y + pair["l"] / 2 + 1.4)
    span = inputs.right
    rect(cell, "lvtn", -span, input_y - pair["l"] / 2 - 0.6, span, input_y + pair["l"] / 2 + 0.6)

    # ---- preamplifier loads: drains and gates up, sources down ----
    load = devices["xload_p"][2]
    load_y = lowest(input_bc) - ROW_GAP - load["l"] / 2 - 0.3
    load_bottom = channel(["vss"], load_y - load["l"] / 2 - 0.3 - 1.4)
    loads = Row(cell, devices, "nfet", load_y, True, input_bc, load_bottom, "vss")
    for k, name in enumerate(LOADS):
        x = (k - (len(LOADS) - 1) / 2) * LOAD_PITCH
        loads.place(name, x, side_of(x), dummy_size=(load["w"], load["l"]))
    span = loads.right
    row_implant(cell, "nfet", -span, span, loads.extent[0] - 0.2, loads.extent[1] + 0.2)
    tap_strip(cell, "nfet", -span, span, loads.extent[0] - 0.6, loads.sources, "vss")

    # ---- degeneration resistors beside the input rows ----
    # The bank's upper heads reach the tails' own tracks, so the tail nets
    # need no riser, and the halves meet through the channel under them.
    inner = max(tails.right, inputs.right, loads.right) + BANK_MARGIN
    head_top = lowest(tail_ab) - 1.0
    bank_floor = head_top - 2 * kit.HEAD_LENGTH - devices["xdegenerate_out"][2]["l"] / PIECES - 1.0
    bank_bottom = channel(["mid_out", "mid_ref", "vss"], bank_floor)
    for side in (-1, 1):
        edge = resistor_half(cell, devices, head_top, inner, side, tail_ab, bank_bottom)

    # ---- latch: precharge and cross pair above, copies below ----
    cross = devices["xcross_p"][2]
    copy = devices["xcopy_p"][2]
    latch_top = channel(["vdd"], min(lowest(load_bottom), lowest(bank_bottom)) - 2.0)
    p_y = lowest(latch_top) - 1.6 - cross["l"] / 2 - 0.3
    # The clock's track is the lowest, so its riser leaves on the axis
    # below every latch track and away from the jumpers.
    latch = channel([("clear", "set"), ("latch_n", "latch_p"), ("sum_n", "sum_p"), "clk"],
                    p_y - cross["l"] / 2 - 0.3 - LATCH_GAP, LATCH_PITCH)
    n_y = lowest(latch) - ROW_GAP - copy["l"] / 2 - 0.3
    latch_bottom = channel(["vss"], n_y - copy["l"] / 2 - 0.3 - 1.4)
    latch_p = Row(cell, devices, "pfet", p_y, False, latch, latch_top, "vdd")
    latch_n = Row(cell, devices, "nfet", n_y, True, latch, latch_bottom, "vss")
    cross_pads = {}
    for row, plan in ((latch_p, LATCH_PMOS), (latch_n, LATCH_NMOS)):
        for name, x, side in plan:
            crossed = name == "xcross_p"
            cross_pads[MIRROR[name]] = row.place(MIRROR[name], -x, -side, gate_stub=not crossed)[0]
            cross_pads[name] = row.place(name, x, side, gate_stub=not crossed)[0]
    cross_jumpers(cell, cross_pads["xcross_n"], cross_pads["xcross_p"], LATCH_PMOS[0][1], p_y)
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

    # ---- risers and ports ----
    top_edge = max(tail_top.y.values()) + 2.0
    bottom_edge = lowest(logic_bottom) - 2.0
    risers = Risers(cell, channels)
    for left, right in TOP_PAIRS:
        x = risers.route_pair(left, right, top=top_edge)
        for net, at in ((left, -x), (right, x)):
            kit.port(cell, "met3", (at - RISER_WIDTH / 2, top_edge - 1.0, at + RISER_WIDTH / 2,
                                    top_edge + RISER_WIDTH / 2), net)
    # The supplies rise outside the bank and the clock on the axis, where
    # each crosses the mirror nets' tracks alike or not at all.
    near = {"vdd": -(edge + 1.0), "vss": edge + 1.0, "clk": 0.0, "ibias": 0.0}
    for net in TOP_PORTS:
        x = risers.route(net, top=top_edge, near=near.get(net))
        kit.port(cell, "met3", (x - RISER_WIDTH / 2, top_edge - 1.0, x + RISER_WIDTH / 2, top_edge + RISER_WIDTH / 2), net)
    for net in BOTTOM_PORTS:
        x = risers.route(net, bottom=bottom_edge, near=near.get(net))
        kit.port(cell, "met3", (x - RISER_WIDTH / 2, bottom_edge - RISER_WIDTH / 2, x + RISER_WIDTH / 2,
                                bottom_edge + 1.0), net)
    for left, right in (("sum_n", "sum_p"), ("clear", "set")):
        risers.route_pair(left, right)
    ports = [n for pair in TOP_PAIRS for n in pair] + TOP_PORTS + BOTTOM_PORTS + ["sum_n", "sum_p", "clear", "set"]
    every = []
    for c in channels:
        for net, xs in c.reach.items():
            if xs and net not in every and net not in ports:
                every.append(net)
    for net in every:
        risers.route(net)
    for c in channels:
        c.draw()
    return library


if __name__ == "__main__":
    kit.main(draw, "comparator")
