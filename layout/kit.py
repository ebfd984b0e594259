# ============================================================================
# kit.py     SKY130 layers, rules and drawn devices for gdstk
# ============================================================================

import math
import re
import sys
from pathlib import Path

import gdstk

# ============================================================================
# Layers
# ============================================================================
LAYER = {
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "licon":   (66, 44),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via1":    (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "via3":    (70, 44),
    "met4":    (71, 20),
    "capm":    (89, 44),
    "rpm":     (86, 20),
    "npc":     (95, 20),
    "psdm":    (94, 20),
    "nsdm":    (93, 44),
    "lvtn":    (125, 44),
}

# Port text and pin shapes go on the pin purpose, which Magic reads as ports
PIN_PURPOSE = 16

METALS = ["li", "met1", "met2", "met3", "met4"]

# ============================================================================
# Rules
# ============================================================================
GRID = 0.005

# cut between each metal and the next: cut, size, space, lower and upper enclosure
CUTS = {
    "li":   ("mcon", 0.17, 0.19, 0.00, 0.06),
    "met1": ("via1", 0.15, 0.17, 0.085, 0.085),
    "met2": ("via2", 0.20, 0.20, 0.085, 0.085),
    "met3": ("via3", 0.20, 0.20, 0.09, 0.09),
}

# MIM capacitor
CAPM_BOTTOM_ENCLOSURE = 0.2      # met3 around capm, capm.3 asks 0.14
CAPM_CUT_ENCLOSURE    = 0.2      # capm around via3, capm.4 asks 0.14
CAPM_TOP_INSET        = 0.1      # met4 inside the capm edge

# high_po resistor, as the kit's own generator draws it
HEAD_LENGTH      = 2.08          # poly beyond the resistor body at each end
HEAD_CONTACT     = (0.19, 2.0)   # every head contact is exactly this size
HEAD_PITCH       = 0.71
RPM_ENCLOSURE    = 0.2
PSDM_ENCLOSURE   = 0.11
NPC_ENCLOSURE    = 0.095
RESISTOR_SPACING = 0.5           # poly to poly inside one rpm region
NARROW_RESISTOR  = 1.0           # below this width a head has one contact

# substrate tap
TAP_CONTACT_ENCLOSURE = 0.12
TAP_PSDM_ENCLOSURE    = 0.125

# MOSFET, from gate edge to the centre of its diffusion contact
CONTACT_OFFSET = 0.145
DIFFUSION_END  = 0.29


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# ============================================================================
# Shapes
# ============================================================================
def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    layer_number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))
    return (x0, y0, x1, y1)


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)


def wire(cell, layer, start, end, width):
    # straight horizontal or vertical run, squared off half a width past each end
    (x0, y0), (x1, y1) = start, end
    if x0 != x1 and y0 != y1:
        raise ValueError(f"wire on {layer} from {start} to {end} is not straight")
    half = width / 2
    return rect(cell, layer, min(x0, x1) - half, min(y0, y1) - half,
                max(x0, x1) + half, max(y0, y1) + half)


def cut_array(cell, layer, box, size, space, enclosure):
    x0, y0, x1, y1 = box
    pitch = size + space
    columns = math.floor((x1 - x0 - 2 * enclosure + space) / pitch + 1e-6)
    rows = math.floor((y1 - y0 - 2 * enclosure + space) / pitch + 1e-6)
    if columns < 1 or rows < 1:
        raise ValueError(f"{layer} does not fit in {box}")
    left = snap(x0 + (x1 - x0 - columns * pitch + space) / 2 - GRID / 2)
    bottom = snap(y0 + (y1 - y0 - rows * pitch + space) / 2 - GRID / 2)
    left = max(left, snap(x0 + enclosure))
    bottom = max(bottom, snap(y0 + enclosure))
    for i in range(columns):
        for j in range(rows):
            x = left + i * pitch
            y = bottom + j * pitch
            rect(cell, layer, x, y, x + size, y + size)
    return columns * rows


def stack(cell, box, bottom, top):
    # metal on every level from bottom to top over one box, with cut arrays
    # sized so that both enclosures hold on every side
    lower = METALS.index(bottom)
    upper = METALS.index(top)
    for level in range(lower, upper + 1):
        rect(cell, METALS[level], *box)
    for level in range(lower, upper):
        cut, size, space, below, above = CUTS[METALS[level]]
        cut_array(cell, cut, box, size, space, max(below, above))
    return box


def port(cell, layer, box, name):
    layer_number = LAYER[layer][0]
    rect(cell, layer, *box)
    cell.add(gdstk.rectangle(box[:2], box[2:], layer=layer_number, datatype=PIN_PURPOSE))
    centre = ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    cell.add(gdstk.Label(name, centre, layer=layer_number, texttype=PIN_PURPOSE))


# ============================================================================
# Devices
# ============================================================================
def mim(cell, x0, y0, w, l):
    """Draws a cap_mim_m3_1 with its lower left capm corner at (x0, y0).

    Returns the capm box, the met3 bottom plate box and the met4 top plate
    box. Width w runs along x.
    """
    capm = rect(cell, "capm", x0, y0, x0 + w, y0 + l)
    bottom = rect(cell, "met3", *grow(capm, CAPM_BOTTOM_ENCLOSURE))
    top = rect(cell, "met4", *grow(capm, -CAPM_TOP_INSET))
    cut_array(cell, "via3", grow(capm, -CAPM_CUT_ENCLOSURE), 0.2, 0.2, 0.0)
    return capm, bottom, top


class Frame:
    """Maps drawing coordinates (u across, v along) onto x and y.

    Along y when upright, along x when turned.
    """

    def __init__(self, cell, turned=False):
        self.cell = cell
        self.turned = turned

    def rect(self, layer, u0, v0, u1, v1):
        if self.turned:
            return rect(self.cell, layer, v0, u0, v1, u1)
        return rect(self.cell, layer, u0, v0, u1, v1)

    def cuts(self, layer, u0, v0, u1, v1, size, space, enclosure):
        box = (v0, u0, v1, u1) if self.turned else (u0, v0, u1, v1)
        return cut_array(self.cell, layer, box, size, space, enclosure)


def high_po(cell, x0, y0, w, l, implants=True, turned=False):
    """Draws a res_high_po body of w by l, body starting at (x0, y0).

    The body runs along y, or along x when turned. The poly resistor marker
    covers exactly the body, which Magic extracts as length l. Returns the
    two met1 heads, the one at the body start first.
    """
    frame = Frame(cell, turned)
    u0, v0 = (y0, x0) if turned else (x0, y0)
    poly = frame.rect("poly", u0, v0 - HEAD_LENGTH, u0 + w, v0 + l + HEAD_LENGTH)
    frame.rect("polyres", u0, v0, u0 + w, v0 + l)
    if implants:
        resistor_implants(cell, poly)

    contact_width, contact_length = HEAD_CONTACT
    pairs = math.floor((w / 2 - 0.25 - contact_width / 2) / HEAD_PITCH + 0.5 + 1e-6)
    centre = u0 + w / 2
    if w < NARROW_RESISTOR:
        positions = [centre]
    else:
        offsets = [(k + 0.5) * HEAD_PITCH for k in range(max(pairs, 1))]
        positions = [centre + side * offset for offset in offsets for side in (-1, 1)]
    mcon_enclosure = min(0.1, snap((w - 0.17) / 2 - GRID))
    heads = []
    for start, direction in ((v0, -1), (v0 + l, 1)):
        near = start
        far = start + direction * contact_length
        for u in positions:
            frame.rect("licon", u - contact_width / 2, near, u + contact_width / 2, far)
        inner = start - direction * 0.08
        outer = start + direction * HEAD_LENGTH
        frame.rect("li", u0, inner, u0 + w, outer)
        frame.cuts("mcon", u0, min(near, far), u0 + w, max(near, far), 0.17, 0.19, mcon_enclosure)
        head = frame.rect("met1", u0 + 0.02, min(inner, outer) + 0.03, u0 + w - 0.02, max(inner, outer) - 0.03)
        heads.append(head)
    return heads


def resistor_implants(cell, poly_box):
    rect(cell, "rpm", *grow(poly_box, RPM_ENCLOSURE))
    rect(cell, "psdm", *grow(poly_box, PSDM_ENCLOSURE))
    rect(cell, "npc", *grow(poly_box, NPC_ENCLOSURE))


def mosfet(cell, kind, x, y, w, l, gate=None, turned=False):
    """Draws an nfet_01v8 or pfet_01v8 with its gate centred on (x, y).

    The gate runs along y, or along x when turned, and each diffusion end
    carries one column of contacts. gate = "low" or "high" adds a contacted
    poly pad past that end of the gate. With None the poly stops 0.13 past
    the diffusion for the caller to extend. Returns the met1 of the low and
    high diffusion ends and the met1 of the pad, or the gate poly.
    """
    frame = Frame(cell, turned)
    u, v = (y, x) if turned else (x, y)
    end = DIFFUSION_END
    frame.rect("diff", u - l / 2 - end, v - w / 2, u + l / 2 + end, v + w / 2)
    implant = "nsdm" if kind == "nfet" else "psdm"
    frame.rect(implant, u - l / 2 - end - 0.125, v - w / 2 - 0.125, u + l / 2 + end + 0.125, v + w / 2 + 0.125)
    if kind == "pfet":
        frame.rect("nwell", u - l / 2 - end - 0.2, v - w / 2 - 0.2, u + l / 2 + end + 0.2, v + w / 2 + 0.2)

    contacts = max(1, math.floor((w - 0.08 + 0.17) / 0.34 + 1e-6))
    span = contacts * 0.34 - 0.17
    first = v - span / 2
    ends = []
    for side in (-1, 1):
        centre = u + side * (l / 2 + CONTACT_OFFSET)
        for k in range(contacts):
            c = first + k * 0.34
            frame.rect("licon", centre - 0.085, c, centre + 0.085, c + 0.17)
        frame.rect("li", centre - 0.085, first - 0.08, centre + 0.085, first + span + 0.08)
        frame.cuts("mcon", centre - 0.085, first - 0.08, centre + 0.085, first + span + 0.08, 0.17, 0.19, 0.0)
        ends.append(frame.rect("met1", centre - 0.115, first - 0.08, centre + 0.115, first + span + 0.08))

    # poly contacts keep 0.19 from n+ diffusion and 0.235 from p+
    clearance = 0.11 if kind == "nfet" else 0.155
    low = v - w / 2 - 0.13
    high = v + w / 2 + 0.13
    if gate == "low":
        pad = (v - w / 2 - clearance - 0.33, v - w / 2 - clearance)
        low = pad[0]
    elif gate == "high":
        pad = (v + w / 2 + clearance, v + w / 2 + clearance + 0.33)
        high = pad[1]
    poly = frame.rect("poly", u - l / 2, low, u + l / 2, high)
    if gate is None:
        return ends[0], ends[1], poly
    frame.rect("poly", u - 0.165, pad[0], u + 0.165, pad[1])
    frame.rect("npc", u - 0.185, pad[0] - 0.02, u + 0.185, pad[1] + 0.02)
    frame.rect("licon", u - 0.085, pad[0] + 0.08, u + 0.085, pad[1] - 0.08)
    frame.rect("li", u - 0.165, pad[0] + 0.08, u + 0.165, pad[1] - 0.08)
    frame.rect("mcon", u - 0.085, pad[0] + 0.08, u + 0.085, pad[1] - 0.08)
    pad_metal = frame.rect("met1", u - 0.145, pad[0] + 0.02, u + 0.145, pad[1] - 0.02)
    return ends[0], ends[1], pad_metal


def finger_strip(cell, kind, x0, y, w, l, count, lvt=False):
    """Draws count gates across one shared diffusion strip along x.

    The first contact column is centred on (x0, y), and every gate gets a
    contacted poly pad above the strip. No well is drawn, so that the caller
    can draw one well around a whole row. Returns the met1 of the count + 1
    contact columns and of the count gate pads.
    """
    pitch = snap(l + 2 * CONTACT_OFFSET)
    last = x0 + count * pitch
    diff = rect(cell, "diff", x0 - CONTACT_OFFSET, y - w / 2, last + CONTACT_OFFSET, y + w / 2)
    rect(cell, "nsdm" if kind == "nfet" else "psdm", *grow(diff, 0.125))
    if lvt:
        rect(cell, "lvtn", *grow(diff, 0.3))

    contacts = max(1, math.floor((w - 0.08 + 0.17) / 0.34 + 1e-6))
    span = contacts * 0.34 - 0.17
    first = y - span / 2
    columns = []
    for j in range(count + 1):
        x = x0 + j * pitch
        for k in range(contacts):
            c = first + k * 0.34
            rect(cell, "licon", x - 0.085, c, x + 0.085, c + 0.17)
        rect(cell, "li", x - 0.085, first - 0.08, x + 0.085, first + span + 0.08)
        cut_array(cell, "mcon", (x - 0.085, first - 0.08, x + 0.085, first + span + 0.08), 0.17, 0.19, 0.0)
        columns.append(rect(cell, "met1", x - 0.145, first - 0.08, x + 0.145, first + span + 0.08))

    # poly contacts keep 0.19 from n+ diffusion and 0.235 from p+
    clearance = 0.11 if kind == "nfet" else 0.155
    pad = (y + w / 2 + clearance, y + w / 2 + clearance + 0.33)
    pads = []
    for k in range(count):
        u = x0 + CONTACT_OFFSET + l / 2 + k * pitch
        rect(cell, "poly", u - l / 2, y - w / 2 - 0.13, u + l / 2, pad[1])
        rect(cell, "poly", u - 0.165, pad[0], u + 0.165, pad[1])
        rect(cell, "npc", u - 0.185, pad[0] - 0.02, u + 0.185, pad[1] + 0.02)
        rect(cell, "licon", u - 0.085, pad[0] + 0.08, u + 0.085, pad[1] - 0.08)
        rect(cell, "li", u - 0.165, pad[0] + 0.08, u + 0.165, pad[1] - 0.08)
        rect(cell, "mcon", u - 0.085, pad[0] + 0.08, u + 0.085, pad[1] - 0.08)
        pads.append(rect(cell, "met1", u - 0.145, pad[0] + 0.02, u + 0.145, pad[1] - 0.02))
    return columns, pads


def poly_contact(cell, x, y):
    """Poly pad with a contact up to met1, centred on (x, y)."""
    rect(cell, "poly", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    rect(cell, "npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect(cell, "licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(cell, "li", x - 0.165, y - 0.085, x + 0.165, y + 0.085)
    rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    return rect(cell, "met1", x - 0.145, y - 0.115, x + 0.145, y + 0.115)


def well_tap(cell, box, metal=True):
    """Draws an n+ tap in its own nwell with contacts up to met1 over box.

    Without metal it stops at li, so met1 wires may cross it.
    """
    rect(cell, "nwell", *grow(box, 0.18))
    return tap_contacts(cell, box, "nsdm", metal)


def substrate_tap(cell, box, metal=True):
    """Draws a p+ substrate tap over box, with contacts up to met1.

    Without metal it stops at li, so met1 wires may cross it.
    """
    return tap_contacts(cell, box, "psdm", metal)


def tap_contacts(cell, box, implant, metal):
    """Tap diffusion over box with its implant, contacts up to li, and on to met1 with metal."""
    rect(cell, "tap", *box)
    rect(cell, implant, *grow(box, TAP_PSDM_ENCLOSURE))
    cut_array(cell, "licon", box, 0.17, 0.17, TAP_CONTACT_ENCLOSURE)
    li = rect(cell, "li", *box)
    if not metal:
        return li
    cut_array(cell, "mcon", box, 0.17, 0.19, TAP_CONTACT_ENCLOSURE)
    return rect(cell, "met1", *box)


def via1(cell, x, y):
    """One via1 with square met1 and met2 pads, centred on (x, y)."""
    box = (x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    rect(cell, "met1", *box)
    rect(cell, "met2", *box)
    cut_array(cell, "via1", box, 0.15, 0.17, 0.085)
    return box


# ============================================================================
# Routing channel
# ============================================================================
class Channel:
    """Horizontal met2 tracks fed by vertical met1 stubs.

    Each track runs only as far as its stubs and risers reach. A tuple in
    the net list puts its nets on one track, for mirror nets that keep to
    their own halves. Stubs or track pieces of different nets that would
    touch raise an error when the channel is drawn, so a change of pitch
    cannot short two nets silently.
    """

    TRACK_WIDTH = 0.32
    STUB_WIDTH  = 0.3
    CLEARANCE   = 0.46       # stub centre to another net's stub or via pad

    def __init__(self, cell, nets, first_y, pitch, direction=1):
        self.cell = cell
        self.y = {}
        for k, entry in enumerate(nets):
            for net in entry if isinstance(entry, tuple) else (entry,):
                self.y[net] = snap(first_y + direction * k * pitch)
        self.reach = {net: [] for net in self.y}
        self.vias = {net: [] for net in self.y}
        self.stubs = []

    def drop(self, net, x, y):
        """Stub on met1 from (x, y) to the net's track, with its via."""
        track = self.y[net]
        half = self.STUB_WIDTH / 2
        rect(self.cell, "met1", x - half, min(y, track), x + half, max(y, track))
        # Two stubs of one net that land on each other's via pad share the
        # via, because two vias that close would merge into one oblong cut.
        gaps = [abs(x - other) for other in self.vias[net]]
        if any(0.3 <= gap < 0.33 for gap in gaps):
            raise ValueError(f"stubs of {net} land {min(gaps):.2f} apart on their track")
        if not any(gap < 0.3 for gap in gaps):
            via1(self.cell, x, track)
            self.vias[net].append(x)
        self.reach[net].append(x)
        self.stubs.append((net, x, min(y, track) - 0.16, max(y, track) + 0.16))
        return track

    def riser(self, net, x, top="met3", width=0.5):
        """Via stack from the net's track up to top at x. Returns the track y."""
        track = self.y[net]
        half = width / 2
        stack(self.cell, (x - half, track - half, x + half, track + half), "met2", top)
        self.reach[net].append(x)
        return track

    def draw(self):
        for k, (net, x, low, high) in enumerate(self.stubs):
            for other, x2, low2, high2 in self.stubs[k + 1:]:
                if other != net and abs(x - x2) < self.CLEARANCE and low < high2 and low2 < high:
                    raise ValueError(f"stubs of {net} and {other} touch near x = {x:.2f}")
        half = self.TRACK_WIDTH / 2
        pieces = []
        for net, xs in self.reach.items():
            if xs:
                track = self.y[net]
                piece = (min(xs) - 0.25, max(xs) + 0.25)
                for other, y, (a, b) in pieces:
                    if y == track and a < piece[1] and piece[0] < b:
                        raise ValueError(f"{net} and {other} overlap on their shared track")
                pieces.append((net, track, piece))
                rect(self.cell, "met2", min(xs) - 0.16, track - half, max(xs) + 0.16, track + half)


# ============================================================================
# Schematic sizes
# ============================================================================
def read_sizes(path):
    """Reads every x instance of a SPICE subcircuit file.

    Returns {name: (nodes, model, {parameter: float})}. Continuation lines are
    joined and $ comments dropped.
    """
    text = Path(path).read_text()
    text = re.sub(r"\n\+", " ", text)
    devices = {}
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not line.lower().startswith("x"):
            continue
        words = line.split()
        parameters = {}
        while words and "=" in words[-1]:
            key, value = words.pop().split("=")
            parameters[key.lower()] = float(value)
        name, *nodes, model = words
        devices[name.lower()] = (nodes, model, parameters)
    if not devices:
        raise ValueError(f"no instances in {path}")
    return devices


def write(library, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)


def main(draw, cell):
    """Draws cell from its schematic into the GDS named on the command line, or build/gds/CELL.gds."""
    root = Path(__file__).resolve().parent.parent
    output = Path(sys.argv[1]) if len(sys.argv) > 1 else root / f"build/gds/{cell}.gds"
    write(draw(root / f"cells/{cell}.spice"), output)
