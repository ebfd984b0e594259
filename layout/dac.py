#!/usr/bin/env python3
# ============================================================================
# dac.py     Draws the folded resistor-string DAC
# ============================================================================

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from kit import rect, stack, via1  # noqa: E402


ROWS    = 16
COLUMNS = 16
SPLIT   = 8             # row whose first unit is two half units

# ============================================================================
# Floor plan
# ============================================================================
# Sizes come from the schematic. Units lie along x, sixteen to a row with a
# dummy at each end. Even rows run left to right and odd rows right to
# left, so each row joins the next by a strap at one end. Tap j of an even
# row is the junction at j unit pitches, and its switch gate reaches right
# to column select j half a pitch on. Odd rows mirror this, so one set of
# column selects serves both. Each row's switches drain onto its met3 line,
# which ends in the row's select switch at the right edge. The column
# selects come in under row 0, then the foot resistors and the reservoir.
# The reference side sits left of the vss rail. Heights inside a row are
# from the row's own base.
ROW_PITCH     = 5.4
TAP_STRIP     = (0.0, 0.41)      # substrate tap along the bottom of a row
SELECT_LINE   = (0.97, 1.30)     # gate pads and their met1 to the column selects
SWITCH_Y      = 1.71             # switch diffusion centre
RESISTOR_Y    = 3.0              # unit body bottom edge
SOURCE_OFFSET = 0.4              # switch source contact from its junction
STRAP_REACH   = (0.02, 0.33)     # strap from the junction, clear of the first gate pad
COLUMN_WIDTH  = 0.32
COLUMN_BAND   = 4.0              # column select feeds under row 0
SELECT_GATE   = 2.0              # row select gate, past the right dummy
REF_P_LINE    = 3.2              # ref_p met2, past the right dummy
RAIL          = (-19.0, -18.0)   # vss, met1
LEFT_EDGE     = -40.0
FOOT_PIECES   = 4                # straight pieces of each foot resistor
EDGE          = 2.0

# Reference side: gate x and gate line of each switch, left to right
REFERENCE = [
    ("xnhalf1", -32.0, "vdd"),
    ("xnhalf2", -30.0, "trim"),
    ("xnmid2",  -28.0, "trim_n"),
    ("xnmid1",  -26.0, "vdd"),
]
GATE_LINES = {"vdd": -1.6, "trim": -2.4, "trim_n": -3.2}   # below the switches
INVERTER   = {"xinvp": -33.0, "xinvn": -29.0}              # gate x, 5 um lower
WELL_TAP_X = -36.3
VDD_DROP_X = -34.6
TRIM_N_X   = -31.0


def size(devices, name):
    nodes, model, parameters = devices[name]
    return parameters


def direction(row):
    # even rows run left to right
    return 1 if row % 2 == 0 else -1


class Plan:
    def __init__(self, devices):
        unit = size(devices, "xr1")
        switch = size(devices, "xs1")
        self.unit_w, self.unit_l = unit["w"], unit["l"]
        self.half_l = size(devices, "xr0a")["l"]
        self.switch_w, self.switch_l = switch["w"], switch["l"]
        self.pitch = kit.snap(self.unit_l + 2 * kit.HEAD_LENGTH + kit.RESISTOR_SPACING)
        self.edge = (COLUMNS + 1) * self.pitch
        self.right = self.edge + REF_P_LINE + 1.0

    def column_x(self, column):
        return column * self.pitch + self.pitch / 2

    def junction_x(self, row, tap):
        # tap 0 is the bottom of the row and tap 16 its top
        return tap * self.pitch if row % 2 == 0 else (COLUMNS - tap) * self.pitch

    def source_x(self, row, tap):
        return self.junction_x(row, tap) + direction(row) * SOURCE_OFFSET


# ============================================================================
# String rows
# ============================================================================
def resistor(cell, plan, y, x_start, length):
    """One unit-wide resistor whose poly starts at x_start. Returns its heads."""
    return kit.high_po(cell, x_start + kit.HEAD_LENGTH, y, plan.unit_w, length,
                       implants=False, turned=True)


def tie_dummy(cell, heads, base):
    # both heads straight down to the row's tap strip
    left, right = heads
    for x0 in (left[0] + 0.5, right[2] - 1.5):
        rect(cell, "met1", x0, base + TAP_STRIP[0], x0 + 1.0, left[3])
        kit.cut_array(cell, "mcon", (x0, base + TAP_STRIP[0], x0 + 1.0, base + TAP_STRIP[1]),
                      0.17, 0.19, 0.12)


def string_row(cell, plan, row):
    base = row * ROW_PITCH
    y = base + RESISTOR_Y
    pitch = plan.pitch
    gap = kit.RESISTOR_SPACING / 2
    full = plan.unit_l + 2 * kit.HEAD_LENGTH
    half = plan.half_l + 2 * kit.HEAD_LENGTH
    result = {}

    # units, each in its slot
    heads = {}
    for slot in range(COLUMNS):
        if row == SPLIT and slot == 0:
            continue
        heads[slot] = resistor(cell, plan, y, slot * pitch + gap, plan.unit_l)

    # The split row's half units take slot 0 and spill left, so its left
    # dummy moves out past them.
    left_start = -pitch + gap
    if row == SPLIT:
        second = pitch - gap - half
        first = second - kit.RESISTOR_SPACING - half
        result["half_a"] = resistor(cell, plan, y, first, plan.half_l)
        result["half_b"] = resistor(cell, plan, y, second, plan.half_l)
        left_start = first - kit.RESISTOR_SPACING - full
        if left_start - kit.RPM_ENCLOSURE < RAIL[1] + 2.0:
            raise ValueError("the split row's half units reach the vss rail; move RAIL left")
    tie_dummy(cell, resistor(cell, plan, y, left_start, plan.unit_l), base)
    tie_dummy(cell, resistor(cell, plan, y, COLUMNS * pitch + gap, plan.unit_l), base)
    kit.resistor_implants(cell, (left_start, y, (COLUMNS + 1) * pitch - gap, y + plan.unit_w))

    # junction bridges
    head_low, head_high = y + 0.02, y + plan.unit_w - 0.02
    for junction in range(1, COLUMNS):
        x = junction * pitch
        rect(cell, "met1", x - 1.0, head_low, x + 1.0, head_high)
    if row == SPLIT:
        x = (result["half_a"][1][2] + result["half_b"][0][0]) / 2
        result["half_bridge"] = rect(cell, "met1", x - 0.85, head_low, x + 0.85, head_high)

    # switches, source on the junction, gate to its column select and
    # drain up to the row line
    sense = direction(row)
    line_start = plan.edge
    for tap in range(COLUMNS):
        column = tap if row % 2 == 0 else COLUMNS - 1 - tap
        source_x = plan.source_x(row, tap)
        gate_x = source_x + sense * (kit.CONTACT_OFFSET + plan.switch_l / 2)
        low, high, poly = kit.mosfet(cell, "nfet", gate_x, base + SWITCH_Y,
                                     plan.switch_w, plan.switch_l)
        source, drain = (low, high) if sense > 0 else (high, low)
        gate_pad(cell, gate_x, base)
        rect(cell, "poly", poly[0], base + SELECT_LINE[0], poly[2], poly[1])

        # the split row's tap 0 lies left of its switch and is joined later
        top = drain[3] if (row == SPLIT and tap == 0) else head_high
        rect(cell, "met1", source_x - 0.145, source[1], source_x + 0.145, top)

        column_x = plan.column_x(column)
        a, b = sorted((gate_x, column_x))
        rect(cell, "met1", a - 0.145, base + SELECT_LINE[0] + 0.02, b + 0.145, base + SELECT_LINE[1] - 0.02)
        via1(cell, column_x, base + (SELECT_LINE[0] + SELECT_LINE[1]) / 2)

        drain_x = (drain[0] + drain[2]) / 2
        a, b = sorted((drain_x, drain_x + sense * 0.56))
        stack(cell, (a, base + SWITCH_Y - 0.25, b, base + SWITCH_Y + 0.25), "met1", "met3")
        line_start = min(line_start, a)

    # row line out to the row's select switch
    select_x = plan.edge + SELECT_GATE
    low, high, pad = kit.mosfet(cell, "nfet", select_x, base + SWITCH_Y,
                                plan.switch_w, plan.switch_l, gate="low")
    line_end = low[0] - 0.3
    stack(cell, (line_end - 0.5, base + SWITCH_Y - 0.25, line_end, base + SWITCH_Y + 0.25), "met1", "met3")
    rect(cell, "met1", line_end - 0.5, low[1], low[2], low[3])
    rect(cell, "met3", line_start, base + SWITCH_Y - 0.15, line_end, base + SWITCH_Y + 0.15)

    # select drain to ref_p, gate to the row port
    ref_p_x = plan.edge + REF_P_LINE
    rect(cell, "met1", high[0], high[1], ref_p_x, high[3])
    via1(cell, ref_p_x, base + SWITCH_Y)
    kit.port(cell, "met1", (pad[0], base + SELECT_LINE[0] + 0.02, plan.right, base + SELECT_LINE[1] - 0.02),
             f"row{row}")

    # tap strip out to the rail
    kit.substrate_tap(cell, (RAIL[0], base + TAP_STRIP[0], RAIL[1], base + TAP_STRIP[1]))
    kit.substrate_tap(cell, (RAIL[1], base + TAP_STRIP[0], (COLUMNS + 1) * pitch - 0.5,
                             base + TAP_STRIP[1]), metal=False)

    result["top_head"] = heads[COLUMNS - 1][1] if row % 2 == 0 else heads[0][0]
    return result


def gate_pad(cell, x, base):
    # Each gate has its own contact. One poly line along the row would carry
    # about 74 times its gates' area in sidewall, against the kit's antenna
    # limit of 50.
    low, high = base + SELECT_LINE[0], base + SELECT_LINE[1]
    rect(cell, "poly", x - 0.165, low, x + 0.165, high)
    rect(cell, "npc", x - 0.185, low - 0.02, x + 0.185, high + 0.02)
    rect(cell, "licon", x - 0.085, low + 0.08, x + 0.085, high - 0.08)
    rect(cell, "li", x - 0.165, low + 0.08, x + 0.165, high - 0.08)
    rect(cell, "mcon", x - 0.085, low + 0.08, x + 0.085, high - 0.08)


def strap_box(plan, row, y_from):
    # up the junction side of the row's first switch, clear of its gate pad
    junction = plan.junction_x(row, 0)
    a, b = sorted(junction + direction(row) * reach for reach in STRAP_REACH)
    return (a, y_from, b, row * ROW_PITCH + SWITCH_Y + 0.1)


def strap(cell, plan, lower, upper_row):
    # top end of one row up to the first switch source of the next
    rect(cell, "met1", *strap_box(plan, upper_row, lower["top_head"][1]))


# ============================================================================
# Column selects and ref_p
# ============================================================================
def column_band(cell, plan, base, column_top):
    feed_y = base + 2.6
    pads = []
    for column in range(COLUMNS):
        x = plan.column_x(column)
        pads.append(via1(cell, x, feed_y))
        rect(cell, "met2", x - COLUMN_WIDTH / 2, feed_y - 0.16, x + COLUMN_WIDTH / 2, column_top)

    ref_p_y = base + 1.16
    ref_p_x = plan.edge + REF_P_LINE
    rect(cell, "met2", ref_p_x - COLUMN_WIDTH / 2, ref_p_y - 0.16, ref_p_x + COLUMN_WIDTH / 2,
         (ROWS - 1) * ROW_PITCH + SWITCH_Y + 0.16)
    kit.port(cell, "met2", (ref_p_x - COLUMN_WIDTH / 2, ref_p_y - 0.16, plan.right, ref_p_y + 0.16), "ref_p")

    kit.substrate_tap(cell, (RAIL[0], base + TAP_STRIP[0], RAIL[1], base + TAP_STRIP[1]))
    kit.substrate_tap(cell, (RAIL[1], base + TAP_STRIP[0], COLUMNS * plan.pitch,
                             base + TAP_STRIP[1]), metal=False)
    return pads


# ============================================================================
# Foot and reservoir
# ============================================================================
def foot(cell, devices, top):
    """Three foot resistors in series, each in straight pieces.

    Returns the heads at tap 0 and at vss, and the bottom edge.
    """
    parameters = size(devices, "xrfoot1")
    w = parameters["w"]
    length = kit.snap(parameters["l"] / FOOT_PIECES)
    pieces = 3 * FOOT_PIECES
    x_start = -1.0
    heads = []
    for k in range(pieces):
        y = top - w - k * (w + kit.RESISTOR_SPACING)
        heads.append(kit.high_po(cell, x_start + kit.HEAD_LENGTH, y, w, length,
                                 implants=False, turned=True))
    bottom = heads[-1][0][1] - 0.02
    kit.resistor_implants(cell, (x_start, bottom, x_start + length + 2 * kit.HEAD_LENGTH, top))

    # serpentine, pieces joined at alternate ends
    for k in range(pieces - 1):
        end = 1 if k % 2 == 0 else 0
        upper, lower = heads[k][end], heads[k + 1][end]
        rect(cell, "met1", upper[0], lower[1], upper[2], upper[3])
    return heads[0][0], heads[-1][0], bottom


# ============================================================================
# Reference side
# ============================================================================
def reference_side(cell, devices, base, vcm_y, half_y, half_end):
    switch = size(devices, "xnmid1")
    chain_y = base + SWITCH_Y
    line_y = {net: chain_y + offset for net, offset in GATE_LINES.items()}

    # half | xnhalf1 | halfway | xnhalf2 | ref_n | xnmid2 | mid | xnmid1 | vcm
    ends = []
    for name, x, net in REFERENCE:
        low, high, pad = kit.mosfet(cell, "nfet", x, chain_y, switch["w"], switch["l"], gate="low")
        ends.append((low, high))
        rect(cell, "met1", pad[0], line_y[net], pad[2], pad[3])
        via1(cell, x, line_y[net])
    for (low, high), (next_low, next_high) in zip(ends, ends[1:]):
        rect(cell, "met1", high[0], high[1], next_low[2], high[3])

    # half and vcm up to their met3 lines from the array
    low = ends[0][0]
    x = low[0] - 0.4
    rect(cell, "met1", x, low[1], low[2], low[3])
    rect(cell, "met1", x, low[1], x + 0.6, half_y + 0.3)
    stack(cell, (x, half_y - 0.3, x + 0.6, half_y + 0.3), "met1", "met3")
    rect(cell, "met3", x, half_y - 0.3, half_end, half_y + 0.3)

    high = ends[-1][1]
    x = high[2] + 0.3
    rect(cell, "met1", high[0], high[1], x + 0.6, high[3])
    rect(cell, "met1", x, high[1], x + 0.6, vcm_y + 0.3)
    stack(cell, (x, vcm_y - 0.3, x + 0.6, vcm_y + 0.3), "met1", "met3")

    # ref_n out to the left edge
    ref_n_y = base + 5.1
    middle = (ends[1][1][2] + ends[2][0][0]) / 2
    rect(cell, "met1", middle - 0.3, chain_y - 0.145, middle + 0.3, ref_n_y + 0.3)
    stack(cell, (middle - 0.3, ref_n_y - 0.3, middle + 0.3, ref_n_y + 0.3), "met1", "met3")
    rect(cell, "met3", LEFT_EDGE, ref_n_y - 0.3, middle + 0.3, ref_n_y + 0.3)
    kit.port(cell, "met3", (LEFT_EDGE, ref_n_y - 0.3, LEFT_EDGE + 1.0, ref_n_y + 0.3), "ref_n")

    # trim inverter below the switches, gates on the trim line
    inverter_y = chain_y - 5.0
    p_low, p_high, p_pad = kit.mosfet(cell, "pfet", INVERTER["xinvp"], inverter_y,
                                      size(devices, "xinvp")["w"], size(devices, "xinvp")["l"], gate="high")
    n_low, n_high, n_pad = kit.mosfet(cell, "nfet", INVERTER["xinvn"], inverter_y,
                                      size(devices, "xinvn")["w"], size(devices, "xinvn")["l"], gate="high")
    for pad in (p_pad, n_pad):
        rect(cell, "met1", pad[0], pad[1], pad[2], line_y["trim"])
        via1(cell, (pad[0] + pad[2]) / 2, line_y["trim"])
    rect(cell, "met1", p_high[0], inverter_y - 0.145, n_low[2], inverter_y + 0.145)
    rect(cell, "met1", TRIM_N_X - 0.3, inverter_y - 0.145, TRIM_N_X + 0.3, line_y["trim_n"])
    via1(cell, TRIM_N_X, line_y["trim_n"])

    # vdd to the PMOS source and its well tap, vss to the rail
    rect(cell, "met1", VDD_DROP_X - 0.2, inverter_y - 0.145, p_low[2], inverter_y + 0.145)
    rect(cell, "met1", VDD_DROP_X - 0.2, inverter_y - 0.145, VDD_DROP_X + 0.2, line_y["vdd"])
    via1(cell, VDD_DROP_X, line_y["vdd"])
    tap = kit.well_tap(cell, (WELL_TAP_X - 0.3, inverter_y - 0.3, WELL_TAP_X + 0.3, inverter_y + 0.3))
    rect(cell, "met1", tap[0], inverter_y - 0.145, VDD_DROP_X, inverter_y + 0.145)
    rect(cell, "nwell", WELL_TAP_X - 0.7, inverter_y - 1.0, INVERTER["xinvp"] + 0.8, inverter_y + 1.0)
    rect(cell, "met1", n_high[0], inverter_y - 0.145, RAIL[1], inverter_y + 0.145)

    # gate lines, vdd and trim out to the left edge
    ends_x = {"vdd": REFERENCE[-1][1] + 0.2, "trim": INVERTER["xinvn"] + 0.3}
    for net in ("vdd", "trim"):
        y = line_y[net]
        rect(cell, "met2", LEFT_EDGE, y - 0.16, ends_x[net], y + 0.16)
        kit.port(cell, "met2", (LEFT_EDGE, y - 0.16, LEFT_EDGE + 1.0, y + 0.16), net)
    rect(cell, "met2", TRIM_N_X - 0.3, line_y["trim_n"] - 0.16, REFERENCE[2][1] + 0.2, line_y["trim_n"] + 0.16)


# ============================================================================
# Block
# ============================================================================
def draw(schematic):
    devices = kit.read_sizes(schematic)
    plan = Plan(devices)
    library = gdstk.Library("lufbal", unit=1e-6, precision=1e-9)
    cell = library.new_cell("dac")

    rows = [string_row(cell, plan, row) for row in range(ROWS)]
    for row in range(ROWS - 1):
        strap(cell, plan, rows[row], row + 1)

    # ---- column selects, foot and reservoir ----
    band = -COLUMN_BAND
    column_top = (ROWS - 1) * ROW_PITCH + (SELECT_LINE[0] + SELECT_LINE[1]) / 2 + 0.16
    pads = column_band(cell, plan, band, column_top)
    tap0, foot_end, foot_bottom = foot(cell, devices, band - 1.0)
    rect(cell, "met1", *strap_box(plan, 0, tap0[1]))

    reservoir = size(devices, "xcfoot")
    capm, plate, top_plate = kit.mim(cell, 0.0, foot_bottom - 4.0 - reservoir["l"],
                                     reservoir["w"], reservoir["l"])
    stack(cell, tap0, "met1", "met4")
    rect(cell, "met4", tap0[0], top_plate[3] - 1.0, tap0[2], tap0[3])
    rect(cell, "met3", RAIL[0], plate[1], plate[0], plate[1] + 2.0)
    stack(cell, (RAIL[0], plate[1], RAIL[1], plate[1] + 2.0), "met1", "met3")

    # ---- vss rail and bottom edge ports ----
    bottom = plate[1] - EDGE
    rect(cell, "met1", RAIL[0], plate[1], RAIL[1], (ROWS - 1) * ROW_PITCH + TAP_STRIP[1])
    rect(cell, "met1", RAIL[0], foot_end[1], foot_end[2], foot_end[3])
    kit.port(cell, "met1", (RAIL[0], bottom, RAIL[1], plate[1]), "vss")
    for column, pad in enumerate(pads):
        rect(cell, "met1", pad[0], bottom, pad[2], pad[3])
        kit.port(cell, "met1", (pad[0], bottom, pad[2], bottom + 1.0), f"col{column}")

    # ---- istring into the top of row 15 ----
    head = rows[ROWS - 1]["top_head"]
    y = (ROWS - 1) * ROW_PITCH + 6.0
    rect(cell, "met1", head[0] + 0.3, head[1], head[0] + 1.1, y + 0.4)
    stack(cell, (head[0] + 0.3, y - 0.4, head[0] + 1.1, y + 0.4), "met1", "met3")
    rect(cell, "met3", LEFT_EDGE, y - 0.3, head[0] + 1.1, y + 0.3)
    kit.port(cell, "met3", (LEFT_EDGE, y - 0.3, LEFT_EDGE + 1.0, y + 0.3), "istring")

    # ---- vcm and the half tap out of the split row ----
    split = rows[SPLIT]
    base = SPLIT * ROW_PITCH
    vcm_head = split["half_a"][0]
    x = vcm_head[0] + 0.3
    rect(cell, "met1", x, base + SWITCH_Y - 0.145, SOURCE_OFFSET + 0.145, base + SWITCH_Y + 0.145)
    rect(cell, "met1", x, base + SWITCH_Y - 0.145, x + 0.6, vcm_head[3])
    vcm_y = base + 2.3
    stack(cell, (x, vcm_y - 0.3, x + 0.6, vcm_y + 0.3), "met1", "met3")
    rect(cell, "met3", LEFT_EDGE, vcm_y - 0.3, x + 0.6, vcm_y + 0.3)
    kit.port(cell, "met3", (LEFT_EDGE, vcm_y - 0.3, LEFT_EDGE + 1.0, vcm_y + 0.3), "vcm")

    bridge = split["half_bridge"]
    half_y = (bridge[1] + bridge[3]) / 2
    stack(cell, (bridge[0] + 0.25, half_y - 0.3, bridge[2] - 0.25, half_y + 0.3), "met1", "met3")
    reference_side(cell, devices, base, vcm_y, half_y, bridge[2] - 0.25)
    return library


if __name__ == "__main__":
    kit.main(draw, "dac")
