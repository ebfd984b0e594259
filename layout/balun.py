#!/usr/bin/env python3
# ============================================================================
# balun.py     Draws the balun's capacitors and resistors
# ============================================================================

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from kit import rect, stack, wire  # noqa: E402


# ============================================================================
# Floor plan
# ============================================================================
# Every size comes from the schematic, so a refit of the network needs no
# edit here. The plan fixes only the order of the devices and these gaps.
# Rows from the bottom: return bypass, terminations, output network,
# primary capacitors, primary shunts. The output network and the
# terminations are mirror images about x = 0.
BYPASS_GAP      = 2.0      # between bypass plates on one met3 sheet
PRIMARY_GAP     = 4.0      # between primary plates on one met3 sheet
CENTRE_HALF_GAP = 3.0      # xccp to x = 0
CHANNEL         = 6.0      # xccp to xcsp, holds the rf_p landing
ROW_GAP         = 6.0      # plate to plate between the network rows
RAIL_WIDTH      = 1.0
STRAP_WIDTH     = 2.0      # vss met3 straps up both sides
EDGE            = 1.5      # port stubs run this far out of the core
LANDING         = 1.2      # via landing square
LANDING_SPACE   = 2.4      # landing to an unrelated capm, Magic asks 1.34
RETURN_INSET    = 3.0      # ret landing from the outer edge of xcs?
WIRE            = 2.0      # RF wires on met3 and met4
CAPM_INSET      = kit.CAPM_TOP_INSET


def size(devices, name):
    nodes, model, parameters = devices[name]
    return parameters["w"], parameters["l"]


def span(side, inner, outer):
    # x interval from inner to outer distance off the axis, on one side
    return tuple(sorted((side * inner, side * outer)))


# ============================================================================
# Output network, one side
# ============================================================================
def output_side(cell, devices, side, y_network, y_resistor, y_bypass_top, edge):
    """Draws xcc?, xcs? and xrt? on one side, side -1 for rf_p and +1 for rf_n."""
    suffix = "p" if side < 0 else "n"
    w_cc, l_cc = size(devices, f"xcc{suffix}")
    w_cs, l_cs = size(devices, f"xcs{suffix}")
    w_rt, l_rt = size(devices, f"xrt{suffix}")

    # coupling capacitor next to the axis, line-end capacitor outside it
    x0, x1 = span(side, CENTRE_HALF_GAP, CENTRE_HALF_GAP + w_cc)
    capm, coupling_bottom, coupling_top = kit.mim(cell, x0, y_network, w_cc, l_cc)
    outer = CENTRE_HALF_GAP + w_cc + CHANNEL
    x0, x1 = span(side, outer, outer + w_cs)
    capm, line_end_bottom, line_end_top = kit.mim(cell, x0, y_network, w_cs, l_cs)

    # rf_p: coupling bottom plate to the line-end top plate across the channel
    near = CENTRE_HALF_GAP + w_cc
    landing_inner = near + CHANNEL - LANDING_SPACE - LANDING
    x0, x1 = span(side, near, landing_inner + LANDING)
    y0 = y_network + 0.5 * min(l_cc, l_cs) - LANDING / 2
    rect(cell, "met3", x0, y0, x1, y0 + LANDING)
    x0, x1 = span(side, landing_inner, landing_inner + LANDING)
    stack(cell, (x0, y0, x1, y0 + LANDING), "met3", "met4")
    x0, x1 = span(side, outer + CAPM_INSET, landing_inner + LANDING)
    rect(cell, "met4", x0, y0, x1, y0 + LANDING)

    # output port at the block edge, level with the landing
    x0, x1 = span(side, outer + w_cs - CAPM_INSET, edge)
    kit.port(cell, "met4", (x0, y0, x1, y0 + LANDING), f"rf_{suffix}")

    # termination under the coupling capacitor, body along y
    inner = 0.25
    x0, x1 = span(side, inner, inner + w_rt)
    lower, upper = kit.high_po(cell, x0, y_resistor, w_rt, l_rt, implants=False)
    stack(cell, upper, "met1", "met3")
    rect(cell, "met3", upper[0], upper[1], upper[2], coupling_bottom[1])
    stack(cell, lower, "met1", "met4")
    rect(cell, "met4", lower[0], y_bypass_top, lower[2], lower[3])

    # ret: line-end bottom plate down to the bypass top plates
    x0, x1 = span(side, outer + w_cs - RETURN_INSET, outer + w_cs - RETURN_INSET + LANDING)
    landing = (x0, y_resistor, x1, y_resistor + LANDING)
    rect(cell, "met3", x0, landing[1], x1, line_end_bottom[1])
    stack(cell, landing, "met3", "met4")
    rect(cell, "met4", x0, y_bypass_top, x1, landing[3])

    return coupling_top


def dummy_resistor(cell, x0, y0, w, l, rail_top, side):
    # both heads on vss through a strap down the outer edge
    lower, upper = kit.high_po(cell, x0, y0, w, l, implants=False)
    strap = (upper[0], rail_top, upper[0] + 0.5, upper[3]) if side < 0 else \
            (upper[2] - 0.5, rail_top, upper[2], upper[3])
    rect(cell, "met1", *strap)
    rect(cell, "met1", lower[0], rail_top - 0.1, lower[2], lower[3])


# ============================================================================
# Block
# ============================================================================
def draw(schematic):
    devices = kit.read_sizes(schematic)
    library = gdstk.Library("lufbal", unit=1e-6, precision=1e-9)
    cell = library.new_cell("balun")

    # ---- return bypass row ----
    bypass = [size(devices, f"xcb{k}") for k in range(1, 5)]
    row_width = sum(w for w, l in bypass) + BYPASS_GAP * (len(bypass) - 1)
    x = -row_width / 2
    bypass_tops = []
    for (w, l) in bypass:
        capm, bottom, top = kit.mim(cell, x, 0.0, w, l)
        bypass_tops.append(top)
        x += w + BYPASS_GAP
    bypass_height = max(l for w, l in bypass)
    sheet = rect(cell, "met3", -row_width / 2 - 0.2, -0.2, row_width / 2 + 0.2, bypass_height + 0.2)
    for left, right in zip(bypass_tops, bypass_tops[1:]):
        rect(cell, "met4", left[2], left[1], right[0], left[3])
    y_bypass_top = min(top[3] for top in bypass_tops)
    half_width = row_width / 2 + 0.2

    # ---- vss rail and substrate tap above the bypass ----
    rail_y = sheet[3] + 1.0
    rail = kit.substrate_tap(cell, (-half_width, rail_y, half_width, rail_y + RAIL_WIDTH))

    # ---- terminations and output network ----
    w_rt, l_rt = size(devices, "xrtp")
    y_resistor = rail[3] + 4.0
    network_height = max(size(devices, n)[1] for n in ("xccp", "xccn", "xcsp", "xcsn"))
    y_network = y_resistor + l_rt + kit.HEAD_LENGTH + 4.0
    edge = half_width + EDGE
    coupling_tops = {}
    for side in (-1, 1):
        coupling_tops[side] = output_side(cell, devices, side, y_network, y_resistor, y_bypass_top, edge)

    # dummies outside the two terminations, one implant region for all four
    dummy_inner = 0.25 + w_rt + kit.RESISTOR_SPACING
    for side in (-1, 1):
        x0, x1 = span(side, dummy_inner, dummy_inner + w_rt)
        dummy_resistor(cell, x0, y_resistor, w_rt, l_rt, rail[3], side)
    poly = (-(dummy_inner + w_rt), y_resistor - kit.HEAD_LENGTH,
            dummy_inner + w_rt, y_resistor + l_rt + kit.HEAD_LENGTH)
    kit.resistor_implants(cell, poly)

    # ---- primary capacitors ----
    w_mid, l_mid = size(devices, "xcmid")
    w_rf, l_rf = size(devices, "xcrf")
    w_open, l_open = size(devices, "xcopen")
    y_primary = y_network + network_height + ROW_GAP + 6.0
    x_mid = kit.snap(-w_mid / 2)
    mid_capm, mid_bottom, mid_top = kit.mim(cell, x_mid, y_primary, w_mid, l_mid)
    x_rf = x_mid - PRIMARY_GAP - w_rf
    rf_capm, rf_bottom, rf_top = kit.mim(cell, x_rf, y_primary, w_rf, l_rf)
    x_open = x_mid + w_mid + PRIMARY_GAP
    open_capm, open_bottom, open_top = kit.mim(cell, x_open, y_primary, w_open, l_open)
    primary_top = y_primary + max(l_mid, l_rf, l_open)
    rect(cell, "met3", rf_bottom[0], y_primary - 0.2, open_bottom[2], primary_top + 0.2)

    # mid down to both coupling capacitors
    bar_y = y_network + network_height + ROW_GAP / 2 + 1.5
    left_top = coupling_tops[-1]
    right_top = coupling_tops[1]
    left_x = (left_top[0] + left_top[2]) / 2
    right_x = (right_top[0] + right_top[2]) / 2
    wire(cell, "met4", (left_x, bar_y), (right_x, bar_y), WIRE)
    wire(cell, "met4", (left_x, left_top[3]), (left_x, bar_y), WIRE)
    wire(cell, "met4", (right_x, right_top[3]), (right_x, bar_y), WIRE)
    wire(cell, "met4", (0.0, bar_y), (0.0, mid_top[1]), WIRE)

    # ---- primary shunts above their capacitors ----
    y_shunt = primary_top + 0.2 + 3.0 + kit.HEAD_LENGTH
    shunts = []
    w_rrf, l_rrf = size(devices, "xrrf")
    w_m1, l_m1 = size(devices, "xrmid1")
    w_m2, l_m2 = size(devices, "xrmid2")
    w_ro, l_ro = size(devices, "xropen")
    centre_rf = (rf_capm[0] + rf_capm[2]) / 2
    centre_open = (open_capm[0] + open_capm[2]) / 2
    placements = [
        ("rf", kit.snap(centre_rf - w_rrf / 2), w_rrf, l_rrf),
        ("mid", kit.snap(-kit.RESISTOR_SPACING / 2 - w_m1), w_m1, l_m1),
        ("mid", kit.snap(kit.RESISTOR_SPACING / 2), w_m2, l_m2),
        ("open", kit.snap(centre_open - w_ro / 2), w_ro, l_ro),
    ]
    shunt_top = 0.0
    for net, x0, w, l in placements:
        lower, upper = kit.high_po(cell, x0, y_shunt, w, l, implants=False)
        poly = (x0, y_shunt - kit.HEAD_LENGTH, x0 + w, y_shunt + l + kit.HEAD_LENGTH)
        shunts.append((net, lower, upper, poly))
        shunt_top = max(shunt_top, upper[3])
    for net, lower, upper, poly in shunts:
        if net != "mid":
            kit.resistor_implants(cell, poly)
    mid_polys = [poly for net, lower, upper, poly in shunts if net == "mid"]
    kit.resistor_implants(cell, (mid_polys[0][0], min(p[1] for p in mid_polys),
                                 mid_polys[1][2], max(p[3] for p in mid_polys)))

    # top rail with its own tap; shunts hang between it and their plates
    top_rail_y = shunt_top + 3.0
    top_rail = kit.substrate_tap(cell, (-half_width, top_rail_y, half_width, top_rail_y + RAIL_WIDTH))
    top_edge = top_rail[3] + 3.0
    for net, lower, upper, poly in shunts:
        stack(cell, lower, "met1", "met4")
        rect(cell, "met1", upper[0], upper[1], upper[2], top_rail[1] + 0.1)
    for net, plate in (("rf", rf_top), ("open", open_top), ("mid", mid_top)):
        lowers = [lower for name, lower, upper, poly in shunts if name == net]
        x0 = min(b[0] for b in lowers)
        x1 = max(b[2] for b in lowers)
        rect(cell, "met4", x0, plate[3] - 1.0, x1, max(b[3] for b in lowers))

        # port stub past the top rail, beside its shunt or between the two at mid
        stub_x = -WIRE / 2 if net == "mid" else x1
        stub = (stub_x, plate[3] - 1.0, stub_x + WIRE, top_edge + EDGE)
        rect(cell, "met4", *stub)
        kit.port(cell, "met4", (stub[0], stub[3] - 1.0, stub[2], stub[3]), net)

    # ---- vss straps up both sides ----
    for side in (-1, 1):
        x0, x1 = span(side, half_width - STRAP_WIDTH, half_width)
        rect(cell, "met3", x0, sheet[1], x1, top_rail[3])
        for strip in (rail, top_rail):
            stack(cell, (x0, strip[1], x1, strip[3]), "met1", "met3")
        # primary sheet out to the strap
        x_in = rf_bottom[0] if side < 0 else open_bottom[2]
        a, b = sorted((x_in, side * (half_width - STRAP_WIDTH)))
        rect(cell, "met3", a, y_primary - 0.2, b, y_primary + 2.0)

    # ---- ret and vss ports under the bypass ----
    first = bypass_tops[0]
    kit.port(cell, "met4", (first[0] + 2.0, -EDGE, first[0] + 4.0, first[1] + 1.0), "ret")
    kit.port(cell, "met3", (-half_width, -EDGE - 0.2, -half_width + STRAP_WIDTH, 0.0), "vss")
    return library


if __name__ == "__main__":
    kit.main(draw, "balun")
