# ----------------------------------------------------------------------------
# devices.py   SKY130 device and wiring primitives for gdstk
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

import gdstk

GRID = 0.005

# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ----------------------------------------------------------------------------

LAYER = {
    "nwell":  (64, 20),
    "diff":   (65, 20),
    "tap":    (65, 44),
    "poly":   (66, 20),
    "licon":  (66, 44),
    "polyres": (66, 13),
    "li1":    (67, 20),
    "mcon":   (67, 44),
    "met1":   (68, 20),
    "via":    (68, 44),
    "met2":   (69, 20),
    "via2":   (69, 44),
    "met3":   (70, 20),
    "via3":   (70, 44),
    "met4":   (71, 20),
    "capm":   (89, 44),
    "nsdm":   (93, 44),
    "psdm":   (94, 20),
    "npc":    (95, 20),
    "lvtn":   (125, 44),
    "rpm":    (86, 20),
    "subcut": (81, 53),
}

LABEL_LAYER = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71}

METALS = ["li1", "met1", "met2", "met3", "met4"]

# Default routing width of each metal
ROUTE = {"li1": 0.17, "met1": 0.23, "met2": 0.23, "met3": 0.30, "met4": 0.30}

# ----------------------------------------------------------------------------
# Rules used below
# ----------------------------------------------------------------------------

CONTACT = 0.17          # licon and mcon
LICON_SPACE = 0.17
MCON_PITCH = 0.36
SD_LENGTH = 0.29        # diffusion beyond a gate holding one licon column
ENDCAP = 0.13
GATE_LICON_TO_DIFF = 0.235
NPC_ENCLOSURE = 0.10
IMPLANT_ENCLOSURE = 0.125
NWELL_ENCLOSURE = 0.18
LVTN_ENCLOSURE = 0.18
TAP_WIDTH = 0.29
TAP_LICON_END = 0.12


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def snap_down(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 3)


def snap_up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 3)


# ----------------------------------------------------------------------------
# Terminals
# ----------------------------------------------------------------------------

@dataclass
class Pin:
    """A terminal as a rectangle on one layer."""

    layer: str
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def x(self):
        return snap((self.x0 + self.x1) / 2)

    @property
    def y(self):
        return snap((self.y0 + self.y1) / 2)

    @property
    def center(self):
        return (self.x, self.y)

    @property
    def width(self):
        return round(self.x1 - self.x0, 3)

    @property
    def height(self):
        return round(self.y1 - self.y0, 3)


@dataclass
class Device:
    """Terminals by name and the outline of everything drawn."""

    pins: dict
    bbox: tuple

    def __getitem__(self, name):
        return self.pins[name]


def bounds(*items):
    """Outline of devices, pins or (x0, y0, x1, y1) boxes."""
    boxes = []
    for item in items:
        if isinstance(item, Device):
            boxes.append(item.bbox)
        elif isinstance(item, Pin):
            boxes.append((item.x0, item.y0, item.x1, item.y1))
        else:
            boxes.append(tuple(item))
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


# ----------------------------------------------------------------------------
# Drawing with a local frame
# ----------------------------------------------------------------------------

class Frame:
    """Draws rectangles given in local coordinates, mirrored in y (flip) or x (mirror) if asked."""

    def __init__(self, cell, x, y, flip=False, mirror=False):
        self.cell = cell
        self.x = x
        self.y = y
        self.flip = flip
        self.mirror = mirror
        self.boxes = []

    def box(self, x0, y0, x1, y1):
        if self.flip:
            y0, y1 = -y1, -y0
        if self.mirror:
            x0, x1 = -x1, -x0
        return (snap(self.x + x0), snap(self.y + y0), snap(self.x + x1), snap(self.y + y1))

    def rect(self, layer, x0, y0, x1, y1):
        bx = self.box(x0, y0, x1, y1)
        layer_number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle(bx[:2], bx[2:], layer=layer_number, datatype=datatype))
        self.boxes.append(bx)
        return bx

    def pin(self, layer, x0, y0, x1, y1):
        return Pin(layer, *self.box(x0, y0, x1, y1))

    def outline(self):
        return bounds(*self.boxes)


def rect(cell, layer, x0, y0, x1, y1):
    """One rectangle in cell coordinates, snapped to the grid."""
    layer_number, datatype = LAYER[layer]
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))
    return Pin(layer, x0, y0, x1, y1)


def spread(size, space, low, high, margin):
    """Start, count and length of contacts centred in low..high less margin."""
    span = high - low - 2 * margin
    count = max(1, int((span - size) / (size + space) + 1e-6) + 1)
    used = count * size + (count - 1) * space
    return snap_down(low + (high - low - used) / 2), count, used


def contact_row(frame, layer, size, space, x0, x1, yc, margin=0.0):
    """Contacts of one size centred on yc, spread over x0..x1 less margin."""
    start, count, used = spread(size, space, x0, x1, margin)
    for index in range(count):
        left = start + index * (size + space)
        frame.rect(layer, left, yc - size / 2, left + size, yc + size / 2)
    return start, start + used


def contact_column(frame, layer, size, space, y0, y1, xc, margin=0.0):
    """Contacts of one size centred on xc, spread over y0..y1 less margin."""
    start, count, used = spread(size, space, y0, y1, margin)
    for index in range(count):
        bottom = start + index * (size + space)
        frame.rect(layer, xc - size / 2, bottom, xc + size / 2, bottom + size)
    return start, start + used


# ----------------------------------------------------------------------------
# MOS transistors
# ----------------------------------------------------------------------------

MOS_TYPES = {
    "nfet_01v8":     ("n", False),
    "pfet_01v8":     ("p", False),
    "nfet_01v8_lvt": ("n", True),
    "pfet_01v8_lvt": ("p", True),
}


def mos(cell, model, w, l, nf=1, x=0.0, y=0.0, flip=False):
    """Draw a MOS device with its lower left diffusion corner at (x, y).

    w is the total width, split over nf fingers that share diffusion. Gates run in y and
    are joined by a poly strap above the diffusion (below it with flip). Sources are the
    even diffusion stripes, joined on met1 below the device; drains are the odd stripes,
    joined on met1 between the diffusion and the gate strap. Returns pins d, g, s (met1)
    and the diffusion box as pin "diff". The body is left to a tap and, for PMOS, a well.
    """
    if model not in MOS_TYPES:
        raise ValueError(f"unknown MOS model {model}")
    polarity, low_vt = MOS_TYPES[model]
    finger = snap(w / nf)
    if abs(finger * nf - w) > 1e-6:
        raise ValueError(f"w = {w} does not split into {nf} fingers on the grid")
    frame = Frame(cell, x, y, flip)

    pitch = l + SD_LENGTH
    length = nf * pitch + SD_LENGTH
    frame.rect("diff", 0, 0, length, finger)
    implant = "nsdm" if polarity == "n" else "psdm"
    frame.rect(implant, -IMPLANT_ENCLOSURE, -IMPLANT_ENCLOSURE,
               length + IMPLANT_ENCLOSURE, finger + IMPLANT_ENCLOSURE)
    if low_vt:
        frame.rect("lvtn", -LVTN_ENCLOSURE, -LVTN_ENCLOSURE, length + LVTN_ENCLOSURE, finger + LVTN_ENCLOSURE)

    # Strap heights above the diffusion
    drain_bar = (finger + 0.17, finger + 0.40)
    strap = (finger + 0.52, finger + 0.85)
    gate_licon_y = (strap[0] + strap[1]) / 2
    if gate_licon_y - CONTACT / 2 < finger + GATE_LICON_TO_DIFF:
        raise AssertionError("gate contact too close to the diffusion")
    source_bar = (-0.40, -0.17)

    # Gates and their strap
    gate_left = SD_LENGTH
    gate_right = SD_LENGTH + (nf - 1) * pitch + l
    for index in range(nf):
        left = SD_LENGTH + index * pitch
        frame.rect("poly", left, -ENDCAP, left + l, strap[0])
    strap_middle = (gate_left + gate_right) / 2
    strap_left = min(gate_left, snap_down(strap_middle - 0.165))
    strap_right = max(gate_right, snap_up(strap_middle + 0.165))
    frame.rect("poly", strap_left, strap[0], strap_right, strap[1])
    first, last = contact_row(frame, "licon", CONTACT, LICON_SPACE, strap_left, strap_right,
                              gate_licon_y, margin=0.05)
    frame.rect("npc", first - NPC_ENCLOSURE, gate_licon_y - CONTACT / 2 - NPC_ENCLOSURE,
               last + NPC_ENCLOSURE, gate_licon_y + CONTACT / 2 + NPC_ENCLOSURE)
    li_left, li_right = first - 0.08, last + 0.08
    frame.rect("li1", li_left, gate_licon_y - 0.095, li_right, gate_licon_y + 0.095)
    m_first, m_last = contact_row(frame, "mcon", CONTACT, MCON_PITCH - CONTACT, li_left, li_right,
                                  gate_licon_y)
    pad_left = min(m_first - 0.06, snap_down((m_first + m_last) / 2 - 0.185))
    pad_right = max(m_last + 0.06, snap_up((m_first + m_last) / 2 + 0.185))
    gate_pad = frame.rect("met1", pad_left, gate_licon_y - 0.115, pad_right, gate_licon_y + 0.115)

    # Source and drain stripes
    sources, drains = [], []
    for index in range(nf + 1):
        centre = index * pitch + SD_LENGTH / 2
        low, high = contact_column(frame, "licon", CONTACT, LICON_SPACE, 0, finger, centre, margin=0.06)
        li_low, li_high = low - 0.08, high + 0.08
        if li_high - li_low < 0.33:
            middle = (li_low + li_high) / 2
            li_low, li_high = snap_down(middle - 0.165), snap_up(middle + 0.165)
        frame.rect("li1", centre - 0.085, li_low, centre + 0.085, li_high)
        m_low, m_high = contact_column(frame, "mcon", CONTACT, MCON_PITCH - CONTACT, low, high, centre)
        if index % 2 == 0:
            frame.rect("met1", centre - 0.115, source_bar[0], centre + 0.115, m_high + 0.06)
            sources.append(centre)
        else:
            frame.rect("met1", centre - 0.115, m_low - 0.06, centre + 0.115, drain_bar[1])
            drains.append(centre)
        if index % 2 == 0 and m_high + 0.06 > drain_bar[0] - 0.14:
            raise AssertionError("source stripe runs into the drain bar")

    source = frame.rect("met1", sources[0] - 0.115, source_bar[0], sources[-1] + 0.115, source_bar[1])
    drain = frame.rect("met1", drains[0] - 0.115, drain_bar[0], drains[-1] + 0.115, drain_bar[1])
    diffusion = frame.box(0, 0, length, finger)

    pins = {
        "d": Pin("met1", *drain),
        "g": Pin("met1", *gate_pad),
        "s": Pin("met1", *source),
        "diff": Pin("diff", *diffusion),
    }
    return Device(pins, frame.outline())


# ----------------------------------------------------------------------------
# Taps and wells
# ----------------------------------------------------------------------------

def tap(cell, kind, x0, x1, y, rail=0.48):
    """Draw a horizontal substrate ("p") or well ("n") tap from x0 to x1, centred on y.

    The tap carries a met1 rail of the given height, returned as pin "rail". An n-tap gets
    its own n-well; a PMOS beside it shares that well through well() below.
    """
    frame = Frame(cell, 0, 0)
    y0, y1 = y - TAP_WIDTH / 2, y + TAP_WIDTH / 2
    frame.rect("tap", x0, y0, x1, y1)
    implant = "psdm" if kind == "p" else "nsdm"
    frame.rect(implant, x0 - IMPLANT_ENCLOSURE, y0 - IMPLANT_ENCLOSURE, x1 + IMPLANT_ENCLOSURE,
               y1 + IMPLANT_ENCLOSURE)
    if kind == "n":
        frame.rect("nwell", x0 - NWELL_ENCLOSURE, y0 - NWELL_ENCLOSURE, x1 + NWELL_ENCLOSURE,
                   y1 + NWELL_ENCLOSURE)
    first, last = contact_row(frame, "licon", CONTACT, LICON_SPACE, x0, x1, y, margin=TAP_LICON_END)
    frame.rect("li1", first - 0.08, y - 0.085, last + 0.08, y + 0.085)
    m_first, m_last = contact_row(frame, "mcon", CONTACT, MCON_PITCH - CONTACT, first - 0.08, last + 0.08, y)
    rail_box = frame.rect("met1", min(x0, m_first - 0.06), y - rail / 2, max(x1, m_last + 0.06), y + rail / 2)
    return Device({"rail": Pin("met1", *rail_box), "tap": Pin("tap", x0, y0, x1, y1)}, frame.outline())


def well(cell, *items, margin=NWELL_ENCLOSURE):
    """Draw one n-well around the diffusion of PMOS devices and n-taps, margin beyond each."""
    boxes = []
    for item in items:
        if isinstance(item, Device):
            key = "diff" if "diff" in item.pins else "tap"
            item = item.pins[key]
        boxes.append(bounds(item))
    x0, y0, x1, y1 = bounds(*boxes)
    return rect(cell, "nwell", x0 - margin, y0 - margin, x1 + margin, y1 + margin)


# ----------------------------------------------------------------------------
# Vias and wires
# ----------------------------------------------------------------------------

# Cut size, spacing, lower and upper enclosure (x, y) of each cut layer
CUT = {
    "mcon": ("li1", "met1", 0.17, 0.19, (0.0, 0.08), (0.06, 0.03)),
    "via":  ("met1", "met2", 0.15, 0.17, (0.085, 0.055), (0.085, 0.055)),
    "via2": ("met2", "met3", 0.20, 0.20, (0.085, 0.04), (0.065, 0.065)),
    "via3": ("met3", "met4", 0.20, 0.20, (0.06, 0.09), (0.065, 0.065)),
}

# Minimum pad size of each metal, from its minimum area
MIN_PAD = {"li1": (0.33, 0.17), "met1": (0.37, 0.23), "met2": (0.32, 0.26), "met3": (0.50, 0.50),
           "met4": (0.50, 0.50)}

CUT_BETWEEN = {("li1", "met1"): "mcon", ("met1", "met2"): "via", ("met2", "met3"): "via2",
               ("met3", "met4"): "via3"}


def via(cell, x, y, bottom, top, columns=1, rows=1):
    """Stack of cuts from one metal to another, centred on (x, y).

    Every metal in between gets a pad that meets its enclosure and minimum area. Returns
    the pads by layer name. "poly" as bottom adds a licon and npc under li1.
    """
    pads = {}
    layers = METALS[METALS.index(bottom if bottom != "poly" else "li1"):METALS.index(top) + 1]
    frame = Frame(cell, 0, 0)
    extent = {}

    if bottom == "poly":
        frame.rect("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        frame.rect("poly", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
        frame.rect("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        extent["li1"] = [(0.33, 0.17)]
        pads["poly"] = Pin("poly", snap(x - 0.165), snap(y - 0.165), snap(x + 0.165), snap(y + 0.165))

    for lower, upper in zip(layers, layers[1:]):
        name = CUT_BETWEEN[(lower, upper)]
        _, _, size, space, enclose_low, enclose_high = CUT[name]
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        left, bottom_edge = snap_down(x - width / 2), snap_down(y - height / 2)
        for column in range(columns):
            for row in range(rows):
                cx = left + column * (size + space)
                cy = bottom_edge + row * (size + space)
                frame.rect(name, cx, cy, cx + size, cy + size)
        extent.setdefault(lower, []).append((width + 2 * enclose_low[0], height + 2 * enclose_low[1]))
        extent.setdefault(upper, []).append((width + 2 * enclose_high[0], height + 2 * enclose_high[1]))

    for layer in layers:
        sizes = extent.get(layer, [])
        width = max([size[0] for size in sizes] + [MIN_PAD[layer][0]])
        height = max([size[1] for size in sizes] + [MIN_PAD[layer][1]])
        box = frame.rect(layer, snap_down(x - width / 2), snap_down(y - height / 2), snap_up(x + width / 2),
                         snap_up(y + height / 2))
        pads[layer] = Pin(layer, *box)
    return pads


def wire(cell, layer, points, width=None):
    """Manhattan wire through the points, drawn as rectangles with square ends half a width out."""
    width = width or ROUTE[layer]
    half = width / 2
    pieces = []
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if abs(xa - xb) > 1e-9 and abs(ya - yb) > 1e-9:
            raise ValueError(f"wire segment ({xa}, {ya}) to ({xb}, {yb}) is not straight")
        x0, x1 = sorted((xa, xb))
        y0, y1 = sorted((ya, yb))
        pieces.append(rect(cell, layer, snap_down(x0 - half), snap_down(y0 - half), snap_up(x1 + half),
                           snap_up(y1 + half)))
    return pieces


def label(cell, text, layer, x, y):
    """Port label on a metal, which must lie under (x, y)."""
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL_LAYER[layer], texttype=5))


# ----------------------------------------------------------------------------
# Straight routing on tracks
# ----------------------------------------------------------------------------

def track(cell, y, pins, layer="met3", riser="met2", width=None):
    """Join pins through one horizontal track at height y.

    Each pin gets a via stack at its centre up to the riser metal, a vertical riser to the
    track and a via up to the track metal. A pin already on the riser layer rises from its
    centre. Returns the track rectangle.
    """
    xs = []
    for pin in pins:
        x, y_pin = pin.x, pin.y
        if pin.layer != riser:
            via(cell, x, y_pin, pin.layer, riser)
        if abs(y_pin - y) > 1e-9:
            wire(cell, riser, [(x, y_pin), (x, y)])
        via(cell, x, y, riser, layer)
        xs.append(x)
    return wire(cell, layer, [(min(xs), y), (max(xs), y)], width)[0]


def column(cell, x, pins, layer="met2", width=None):
    """Join pins through one vertical wire at x, each pin reached by a via at (x, pin.y).

    The pins must reach x on their own layer (for example a met1 bar that spans x).
    """
    ys = []
    for pin in pins:
        if pin.layer != layer:
            via(cell, x, pin.y, pin.layer, layer)
        ys.append(pin.y)
    return wire(cell, layer, [(x, min(ys)), (x, max(ys))], width)[0]


# ----------------------------------------------------------------------------
# Passive devices
# ----------------------------------------------------------------------------

def mim(cell, w, l, x=0.0, y=0.0, tab=1.0, reach=0.0, exit="right"):
    """cap_mim_m3_1 of w by l with its capm lower left at (x, y).

    The bottom plate (met3) reaches tab um further out on the side away from the exit,
    where its via2 array lands on a met2 pad. The top plate (met4) leaves on the exit
    side ("right" or "left") over a met3 island with via3 and via2 down to met2, reach um
    beyond the nearest legal place. Returns pins top and bottom on met2, and top4 and
    bottom3 on the plates themselves.
    """
    mirror = exit == "left"
    frame = Frame(cell, x + w if mirror else x, y, mirror=mirror)

    def place(local):
        return snap(x + w - local) if mirror else snap(x + local)

    frame.rect("capm", 0, 0, w, l)
    plate = frame.rect("met3", -0.2 - tab, -0.2, w + 0.2, l + 0.2)

    # Top plate contacts
    count_x = max(1, int((w - 0.8 - 0.2) / 0.4 + 1e-6) + 1)
    count_y = max(1, int((l - 0.8 - 0.2) / 0.4 + 1e-6) + 1)
    used_x = (count_x - 1) * 0.4 + 0.2
    used_y = (count_y - 1) * 0.4 + 0.2
    start_x = snap_down((w - used_x) / 2)
    start_y = snap_down((l - used_y) / 2)
    for column_index in range(count_x):
        for row in range(count_y):
            cx = start_x + column_index * 0.4
            cy = start_y + row * 0.4
            frame.rect("via3", cx, cy, cx + 0.2, cy + 0.2)
    frame.rect("met4", 0.2, 0.2, w - 0.2, l - 0.2)

    # Top plate exit to met2
    # The met3 island under the exit via must clear capm by 1.34 um (capm.11) and the plate by 1.2 um.
    middle = snap(l / 2)
    island_x = w + 1.34 + 0.25 + 0.06 + reach
    frame.rect("met4", w - 0.2, middle - 0.25, island_x + 0.25, middle + 0.25)
    top_pads = via(cell, place(island_x), snap(y + middle), "met2", "met4")

    # Bottom plate exit to met2
    bottom_x = place(-0.2 - tab / 2)
    rows = max(1, int((l - 0.2) / 0.4))
    bottom_pads = via(cell, bottom_x, snap(y + middle), "met2", "met3", rows=min(rows, 3))
    outline = bounds(frame.outline(), bounds(*top_pads.values()), bounds(*bottom_pads.values()))
    pins = {
        "top": top_pads["met2"],
        "bottom": bottom_pads["met2"],
        "top4": Pin("met4", *frame.box(0.2, 0.2, w - 0.2, l - 0.2)),
        "bottom3": Pin("met3", *plate),
    }
    return Device(pins, outline)


HEAD = 2.08
SLOT = (0.19, 2.0)


def resistor(cell, w, l, x=0.0, y=0.0):
    """res_high_po of width w and body length l, running in y from its lower head at (x, y).

    x is the left edge of the poly. Each head holds a licon slot, li1 and an mcon column
    up to a met1 pad. Returns pins a (lower head) and b (upper head) on met1.
    """
    frame = Frame(cell, x, y)
    total = HEAD + l + HEAD
    frame.rect("poly", 0, 0, w, total)
    frame.rect("polyres", 0, HEAD, w, HEAD + l)
    frame.rect("rpm", -0.46, -0.2, w + 0.46, total + 0.2)
    frame.rect("psdm", -0.46, -0.2, w + 0.46, total + 0.2)
    frame.rect("npc", -0.095, -0.095, w + 0.095, total + 0.095)

    pins = {}
    centre = w / 2
    for name, start in (("a", (HEAD - SLOT[1]) / 2), ("b", HEAD + l + (HEAD - SLOT[1]) / 2)):
        slot_low, slot_high = start, start + SLOT[1]
        frame.rect("licon", centre - SLOT[0] / 2, slot_low, centre + SLOT[0] / 2, slot_high)
        frame.rect("li1", centre - SLOT[0] / 2, slot_low - 0.08, centre + SLOT[0] / 2, slot_high + 0.08)
        m_low, m_high = contact_column(frame, "mcon", CONTACT, MCON_PITCH - CONTACT, slot_low - 0.08,
                                       slot_high + 0.08, centre)
        pad = frame.rect("met1", centre - 0.145, m_low - 0.06, centre + 0.145, m_high + 0.06)
        pins[name] = Pin("met1", *pad)
    return Device(pins, frame.outline())
