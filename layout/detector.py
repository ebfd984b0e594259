#!/usr/bin/env python3
# ============================================================================
# detector.py     Draws the cross-coupled envelope detector
# ============================================================================

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from kit import rect, stack  # noqa: E402


# ============================================================================
# Floor plan
# ============================================================================
# Rows from the top: PMOS loads, upper channel, NMOS row, lower channel,
# resistor bank, bottom channel, vss rail, coupling capacitors with the tie
# between them. Every net crosses between channels on a met3 riser at the
# sides, so met1 runs only up and down and met2 only across.
PITCH          = 2.6       # NMOS units and resistor slots
TRACK_PITCH    = 0.7
RESISTOR_SHIFT = 0.98      # resistor slots off the NMOS pitch, clear of the source stubs
LOAD_PITCH     = 1.5       # PMOS units stacked along y
LOAD_GAP       = 1.5       # extra gap between the reference units for the gate contact
LOAD_CLEARANCE = 2.5       # top track of the upper channel to the first PMOS unit
TIE_PITCH      = 1.2
MIM_GAP        = 15.0      # axis to the inner capm edge
EDGE           = 49.0

# The signal pair (xm1, xm2) and the replica pair (xm3, xm4) sit in one row
# as A B B A, so the two sides of the output share a centroid, with dummies
# outside. The bias and reference diodes take matching places beyond the
# dummies.
ROW = ["xmbias", None, "xm1", "xm3", "xm4", "xm2", None, "xmref", "xmcm"]
CENTRE = 3.5

# Resistor slots, mirrored pairs about the centre. xrret is two halves in
# series joined through the bottom channel.
BANK = [
    (None,     "vss",   "vss"),
    ("xrret",  "ibias", "mid"),
    ("xrbias", "sbias", "vss"),
    ("xrs3",   "s3",    "vss"),
    ("xrs1",   "s1",    "vss"),
    ("xrlp",   "det_p", "common"),
    ("xrln",   "det_n", "common"),
    ("xrs2",   "s2",    "vss"),
    ("xrs4",   "s4",    "vss"),
    ("xrref",  "sref",  "vss"),
    ("xrret",  "ret",   "mid"),
    (None,     "vss",   "vss"),
]

UPPER  = ["ret", "rf_p", "rf_n", "ibias", "common", "pref", "det_n", "det_p"]
LOWER  = ["vss", "sbias", "s3", "s1", "s2", "s4", "sref", "det_p", "det_n", "ibias", "ret"]
BOTTOM = ["mid", "common", "vss"]

# met3 risers between channels, and the PMOS drains' risers
RISERS = {
    "ibias": -19.0, "ret": -20.0, "vss": -21.0, "rf_n": -22.0,
    "det_p": 19.0, "det_n": 20.0, "common": 21.0, "rf_p": 22.0,
}
LOAD_RISERS = {"det_n": 12.0, "det_p": 13.0, "pref": 14.0}
LEFT_TAP    = (-11.8, -11.3)
RIGHT_TAP   = (11.1, 11.55)
S_RISER     = 16.5      # source nets onto the coupling capacitors' top plates, met4


def unit_x(k):
    return (k - CENTRE) * PITCH


def slot_x(j):
    return (j - (len(BANK) - 1) / 2) * PITCH + RESISTOR_SHIFT


def riser(cell, x, y0, y1):
    rect(cell, "met3", x - 0.25, y0, x + 0.25, y1)


def widen(cell, end):
    # A one-column contact strip leaves met1 only 0.03 past its mcons
    # across the strip, so it is widened to 0.06 on both sides.
    x = (end[0] + end[2]) / 2
    rect(cell, "met1", x - 0.145, end[1], x + 0.145, end[3])


# ============================================================================
# NMOS row
# ============================================================================
def nmos_row(cell, devices, upper, lower, strip):
    for k, name in enumerate(ROW):
        x = unit_x(k)
        if name is None:
            dummy(cell, devices, x, lower, strip)
            continue
        nodes, model, size = devices[name]
        drain, gate, source = nodes[:3]
        source_end, drain_end, pad = kit.mosfet(cell, "nfet", x, 0.0, size["w"], size["l"], gate="high")
        upper.drop(gate, x, pad[3])
        upper.drop(drain, (drain_end[0] + drain_end[2]) / 2, drain_end[3])
        lower.drop(source, (source_end[0] + source_end[2]) / 2, source_end[1])
        if source == "vss":
            tap_contact(cell, (source_end[0] + source_end[2]) / 2, strip)


def dummy(cell, devices, x, lower, strip):
    size = devices["xm1"][2]
    source, drain, pad = kit.mosfet(cell, "nfet", x, 0.0, size["w"], size["l"], gate="low")
    rect(cell, "met1", source[0], pad[1], source[2], source[3])
    rect(cell, "met1", drain[0], pad[1], drain[2], drain[3])
    rect(cell, "met1", source[0], pad[1], drain[2], pad[3])
    lower.drop("vss", x, pad[1])
    tap_contact(cell, x, strip)


def tap_strip(devices):
    # substrate tap under the row, li only so that the source stubs cross it
    half = devices["xm1"][2]["w"] / 2
    return (-half - 1.11, -half - 0.7)


def tap_contact(cell, x, strip):
    kit.cut_array(cell, "mcon", (x - 0.15, strip[0], x + 0.15, strip[1]), 0.17, 0.19, 0.06)


# ============================================================================
# Resistor bank
# ============================================================================
def bank(cell, devices, head_top, lower, bottom):
    length = {name: devices[name][2]["l"] for name, top, low in BANK if name}
    length["xrret"] = devices["xrret"][2]["l"] / 2
    longest = max(length.values())
    w = devices["xrs1"][2]["w"]
    body_top = head_top - kit.HEAD_LENGTH + 0.03
    polys = []
    lowest = body_top
    for j, (name, top_net, bottom_net) in enumerate(BANK):
        x = slot_x(j)
        l = length[name] if name else longest
        low, high = kit.high_po(cell, x - w / 2, body_top - l, w, l, implants=False)
        polys.append((x - w / 2, body_top - l - kit.HEAD_LENGTH, x + w / 2, body_top + kit.HEAD_LENGTH))
        lower.drop(top_net, x, high[3])
        bottom.drop(bottom_net, x, low[1])
        lowest = min(lowest, low[1])
    kit.resistor_implants(cell, (min(p[0] for p in polys), min(p[1] for p in polys),
                                 max(p[2] for p in polys), max(p[3] for p in polys)))
    return lowest


# ============================================================================
# PMOS loads
# ============================================================================
def load_order():
    # det_p and det_n units alternate out from the two reference units
    side = ["det_p" if k % 2 == 0 else "det_n" for k in range(10)]
    return side + ["pref", "pref"] + side[::-1]


def loads(cell, devices, upper):
    size = devices["xmpp1"][2]
    w, l = size["w"], size["l"]
    order = [None] + load_order() + [None]
    centre = len(order) // 2
    base = max(upper.y.values()) + LOAD_CLEARANCE
    ys = [base + i * LOAD_PITCH + (LOAD_GAP if i >= centre else 0.0) for i in range(len(order))]
    source_x = -l / 2 - kit.CONTACT_OFFSET

    # units, shared gate sheet over the active ones
    bars = []
    for i, net in enumerate(order):
        y = ys[i]
        if net is None:
            side = "low" if i == 0 else "high"
            source, drain, pad = kit.mosfet(cell, "pfet", 0.0, y, w, l, gate=side)
            bar = (LEFT_TAP[0], pad[1], RIGHT_TAP[1], pad[3])
            rect(cell, "met1", *bar)
            rect(cell, "met1", drain[0], min(pad[1], drain[1]), drain[2], max(pad[3], drain[3]))
            bars.append(bar)
        else:
            source, drain, poly = kit.mosfet(cell, "pfet", 0.0, y, w, l)
            x = LOAD_RISERS[net]
            rect(cell, "met1", drain[0], y - 0.15, x + 0.25, y + 0.15)
            stack(cell, (x - 0.25, y - 0.25, x + 0.25, y + 0.25), "met1", "met3")
        for end in (source, drain):
            widen(cell, end)
    rect(cell, "poly", -l / 2, ys[1] - w / 2 - 0.13, l / 2, ys[-2] + w / 2 + 0.13)
    rect(cell, "psdm", -l / 2 - 0.415, ys[0] - w / 2 - 0.125, l / 2 + 0.415, ys[-1] + w / 2 + 0.125)

    # gate contact between the reference units
    y_gap = (ys[centre - 1] + ys[centre]) / 2
    contact_x = l / 2 - 2.0
    kit.poly_contact(cell, contact_x, y_gap)
    x = LOAD_RISERS["pref"]
    rect(cell, "met1", contact_x, y_gap - 0.15, x + 0.25, y_gap + 0.15)
    stack(cell, (x - 0.25, y_gap - 0.25, x + 0.25, y_gap + 0.25), "met1", "met3")

    # Well taps down both sides keep every unit within the latch-up
    # distance. The right one stops at li under the drain wires and meets
    # vdd through the dummies' bars.
    top = bars[1][3] + 2.0
    rect(cell, "met1", source_x - 0.115, bars[0][1], source_x + 0.115, top)
    low, high = bars[0][3] + 0.5, bars[1][1] - 0.5
    kit.well_tap(cell, (LEFT_TAP[0], low, LEFT_TAP[1], high))
    rect(cell, "met1", LEFT_TAP[0], bars[0][1], LEFT_TAP[1], bars[1][3])
    kit.well_tap(cell, (RIGHT_TAP[0], bars[0][1], RIGHT_TAP[1], bars[1][3]), metal=False)
    for bar in bars:
        kit.cut_array(cell, "mcon", (RIGHT_TAP[0], bar[1], RIGHT_TAP[1], bar[3]), 0.17, 0.19, 0.06)
    rect(cell, "nwell", LEFT_TAP[0] - 0.3, bars[0][1] - 0.4, RIGHT_TAP[1] + 0.3, bars[1][3] + 0.4)
    kit.port(cell, "met1", (source_x - 0.115, top - 1.0, source_x + 0.115, top), "vdd")

    # drains down to the upper channel
    for net, x in LOAD_RISERS.items():
        track = upper.riser(net, x)
        riser(cell, x, track - 0.25, ys[-2] + 0.25)
    return top


# ============================================================================
# Coupling capacitors and tie
# ============================================================================
def capacitors(cell, devices, top):
    plates = {}
    for name, side in (("xc1", -1), ("xc2", 1)):
        nodes, model, size = devices[name]
        w, l = size["w"], size["l"]
        x0 = -MIM_GAP - w if side < 0 else MIM_GAP
        capm, bottom, top_plate = kit.mim(cell, x0, top - l, w, l)
        plates[name] = (nodes, bottom, top_plate)
    return plates


def tie(cell, devices, centre_y, plates):
    nodes, model, size = devices["xmtie"]
    fingers = int(size["nf"])
    w = size["w"] / fingers
    l = size["l"]
    upper = kit.Channel(cell, ["rf_p"], centre_y + w / 2 + 0.8, TRACK_PITCH)
    lower = kit.Channel(cell, ["rf_n"], centre_y - w / 2 - 0.8, TRACK_PITCH)
    bar_y = centre_y - w / 2 - 1.6
    xs = [(t - (fingers - 1) / 2) * TIE_PITCH for t in range(fingers)]
    for x in xs:
        low, high, poly = kit.mosfet(cell, "nfet", x, centre_y, w, l)
        rect(cell, "poly", poly[0], bar_y, poly[2], poly[1])
        lower.drop("rf_n", (low[0] + low[2]) / 2, low[1])
        upper.drop("rf_p", (high[0] + high[2]) / 2, high[3])
    rect(cell, "poly", xs[0] - l / 2, bar_y - 0.3, xs[-1] + l / 2, bar_y)
    rect(cell, "nsdm", xs[0] - l / 2 - 0.415, centre_y - w / 2 - 0.125, xs[-1] + l / 2 + 0.415, centre_y + w / 2 + 0.125)
    rect(cell, "lvtn", xs[0] - l / 2 - 0.5, centre_y - w / 2 - 0.4, xs[-1] + l / 2 + 0.5, centre_y + w / 2 + 0.4)
    contact = kit.poly_contact(cell, 0.0, bar_y - 0.45)

    # each track into its capacitor's bottom plate through a met3 tab
    for channel, net, plate_name in ((upper, "rf_p", "xc2"), (lower, "rf_n", "xc1")):
        bottom = plates[plate_name][1]
        side = 1 if bottom[0] > 0 else -1
        edge = bottom[0] if side > 0 else bottom[2]
        x = edge - side * 1.5
        y = channel.riser(net, x)
        a, b = sorted((x - side * 0.25, edge + side * 0.5))
        rect(cell, "met3", a, y - 0.25, b, y + 0.25)
        channel.draw()

    # substrate taps beside the tie, up to the rail
    span = xs[-1] + 1.8
    taps = []
    for side in (-1, 1):
        x0, x1 = sorted((side * span, side * (span + 0.6)))
        taps.append(kit.substrate_tap(cell, (x0, centre_y - w / 2, x1, centre_y + w / 2)))
    return contact, taps


# ============================================================================
# Block
# ============================================================================
def draw(schematic):
    devices = kit.read_sizes(schematic)
    library = gdstk.Library("lufbal", unit=1e-6, precision=1e-9)
    cell = library.new_cell("detector")

    # ---- NMOS row and its channels ----
    strip = tap_strip(devices)
    half = devices["xm1"][2]["w"] / 2
    upper = kit.Channel(cell, UPPER, half + 1.1, TRACK_PITCH)
    lower = kit.Channel(cell, LOWER, strip[0] - 0.7, TRACK_PITCH, direction=-1)
    nmos_row(cell, devices, upper, lower, strip)
    kit.substrate_tap(cell, (unit_x(0) - 1.5, strip[0], unit_x(len(ROW) - 1) + 1.5, strip[1]), metal=False)

    # ---- resistor bank and bottom channel ----
    head_top = lower.y[LOWER[-1]] - 1.0
    bottom = kit.Channel(cell, BOTTOM, bank_bottom(devices, head_top) - 1.0, TRACK_PITCH, direction=-1)
    bank(cell, devices, head_top, lower, bottom)

    # ---- vss rail ----
    rail_top = bottom.y[BOTTOM[-1]] - 0.7
    rail = kit.substrate_tap(cell, (-EDGE, rail_top - 0.5, EDGE, rail_top))
    for x in (-24.0, 24.0):
        bottom.drop("vss", x, rail_top)
    kit.port(cell, "met1", (-EDGE, rail[1], -EDGE + 1.0, rail[3]), "vss")

    # ---- PMOS loads ----
    top = loads(cell, devices, upper)

    # ---- risers between channels ----
    # ret, ibias and det_p leave from the upper channel and det_n from the
    # lower one, so their met4 port lines stay apart
    for net in ("ibias", "ret", "det_p", "det_n"):
        x = RISERS[net]
        low = lower.riser(net, x, top="met4" if net == "det_n" else "met3")
        high = upper.riser(net, x, top="met3" if net == "det_n" else "met4")
        riser(cell, x, low - 0.25, high + 0.25)
    x = RISERS["common"]
    riser(cell, x, bottom.riser("common", x) - 0.25, upper.riser("common", x) + 0.25)
    x = RISERS["vss"]
    riser(cell, x, rail[1], lower.riser("vss", x) + 0.25)
    bottom.riser("vss", x)
    stack(cell, (x - 0.25, rail[1], x + 0.25, rail[3]), "met1", "met3")

    # ---- coupling capacitors and tie ----
    mim_top = rail[1] - 3.0
    plates = capacitors(cell, devices, mim_top)
    for net, name in (("rf_n", "xc1"), ("rf_p", "xc2")):
        x = RISERS[net]
        riser(cell, x, plates[name][1][3] - 0.5, upper.riser(net, x) + 0.25)
    for net, name, side in (("s1", "xc1", -1), ("s2", "xc2", 1)):
        top_plate = plates[name][2]
        x = side * S_RISER
        y = lower.riser(net, x, top="met4")
        rect(cell, "met4", x - 0.5, top_plate[3] - 1.0, x + 0.5, y + 0.25)
    tie_y = mim_top - devices["xc1"][2]["l"] / 2
    contact, taps = tie(cell, devices, tie_y, plates)
    for tap in taps:
        rect(cell, "met1", tap[0], tap[1], tap[2], rail[3])
    block_bottom = mim_top - devices["xc1"][2]["l"] - 2.0
    rect(cell, "met1", contact[0], block_bottom, contact[2], contact[3])
    kit.port(cell, "met1", (contact[0], block_bottom, contact[2], block_bottom + 1.0), "tie")

    # ---- ports ----
    for net, name, side in (("rf_n", "xc1", -1), ("rf_p", "xc2", 1)):
        plate = plates[name][1]
        y = (plate[1] + plate[3]) / 2
        edge = plate[2] if side > 0 else plate[0]
        x0, x1 = sorted((edge - side * 1.0, side * EDGE))
        kit.port(cell, "met3", (x0, y - 0.5, x1, y + 0.5), net)
    for net, channel in (("ret", upper), ("ibias", upper), ("det_p", upper), ("det_n", lower)):
        x = RISERS[net]
        y = channel.y[net]
        side = 1 if x > 0 else -1
        x0, x1 = sorted((x, side * EDGE))
        rect(cell, "met4", x0, y - 0.2, x1, y + 0.2)
        x0, x1 = sorted((side * (EDGE - 1.0), side * EDGE))
        kit.port(cell, "met4", (x0, y - 0.2, x1, y + 0.2), net)

    upper.draw()
    lower.draw()
    bottom.draw()
    return library


def bank_bottom(devices, head_top):
    # lowest head edge of the bank, for the bottom channel
    lengths = [devices[name][2]["l"] for name, top, low in BANK if name and name != "xrret"]
    lengths.append(devices["xrret"][2]["l"] / 2)
    return head_top - 2 * kit.HEAD_LENGTH - max(lengths) - 0.1


if __name__ == "__main__":
    kit.main(draw, "detector")
