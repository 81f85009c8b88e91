# ----------------------------------------------------------------------------
# pulse_gen.py   Drawn pulse generator
# ----------------------------------------------------------------------------

import gdstk

from layout import devices as dv

NAME = "pulse_gen"

# ----------------------------------------------------------------------------
# Columns, left to right
# ----------------------------------------------------------------------------

# Each column is one gate net over an NMOS and a PMOS:
# (gate, (nmos w, l, drain, source), (pmos w, l, drain, source))
COLUMNS = [
    ("ref_ck", (0.42, 0.15, "na",    "vss"), (1.05, 0.15, "na",    "vdd")),
    ("na",     (1.0,  0.15, "a",     "vss"), (2.5,  0.15, "a",     "vdd")),
    ("a",      (1.5,  0.15, "x1",    "vss"), (3.75, 0.15, "x1",    "vdd")),
    ("y1",     (1.0,  0.15, "b",     "vss"), (2.5,  0.15, "b",     "vdd")),
    ("b",      (1.5,  0.15, "x2",    "vss"), (3.75, 0.15, "x2",    "vdd")),
    ("y2",     (1.0,  0.15, "c",     "vss"), (2.5,  0.15, "c",     "vdd")),
    ("c",      (0.42, 0.15, "nc",    "vss"), (1.05, 0.15, "nc",    "vdd")),
    ("na",     (0.84, 0.15, "o",     "mid"), (1.05, 0.15, "o",     "vdd")),
    ("nc",     (0.84, 0.15, "mid",   "vss"), (1.05, 0.15, "o",     "vdd")),
    ("o",      (1.0,  0.15, "gm_en", "vss"), (2.5,  0.15, "gm_en", "vdd")),
    ("b",      (0.6,  0.15, "nb",    "vss"), (1.5,  0.15, "nb",    "vdd")),
    ("nb",     (2.0,  0.15, "trk",   "vss"), (5.0,  0.15, "trk",   "vdd")),
]

# Guard delays: (resistor w, l, from, to) and MIM (w, l, top plate)
RESISTORS = [(0.35, 4.0, "x1", "y1"), (0.35, 2.0, "x2", "y2")]
CAPACITORS = [(3.0, 3.0, "y1"), (3.0, 3.0, "y2")]

PORTS = ("ref_ck", "trk", "gm_en", "vdd", "vss")

# ----------------------------------------------------------------------------
# Floor plan (um)
# ----------------------------------------------------------------------------

RAIL_TO_NMOS   = 0.9      # vss rail centre to NMOS diffusion
COLUMN_SPACE   = 1.1      # diffusion to diffusion between columns
RISER_OFFSET   = 0.5      # drain riser right of the gate connector
TRACK_PITCH    = 0.8
PASSIVE_SPACE  = 2.5
CAP_PITCH      = 5.0      # keeps the bottom plates 1.2 um apart (capm.2b)


def assign_tracks(spans, gap=1.0):
    """Interval packing of net spans onto horizontal tracks, longest first."""
    rows = []
    placement = {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1][0] - item[1][1]):
        for index, row in enumerate(rows):
            if all(high + gap < other[0] or low - gap > other[1] for other in row):
                row.append((low, high))
                placement[net] = index
                break
        else:
            rows.append([(low, high)])
            placement[net] = len(rows) - 1
    return placement, len(rows)


def draw(library):
    cell = library.new_cell(NAME)

    # ------------------------------------------------------------------------
    # Passives on the left
    # ------------------------------------------------------------------------
    x_cap = 1.2
    y_low = 1.5
    capacitors = []
    for index, (w, l, net) in enumerate(CAPACITORS):
        capacitors.append((dv.mim(cell, w, l, x=x_cap, y=y_low + (len(CAPACITORS) - 1 - index) * CAP_PITCH), net))
    x_res = max(cap.bbox[2] for cap, _ in capacitors) + PASSIVE_SPACE
    resistors = []
    for w, l, net_a, net_b in RESISTORS:
        resistor = dv.resistor(cell, w, l, x=x_res, y=y_low)
        resistors.append((resistor, net_a, net_b))
        x_res = resistor.bbox[2] + PASSIVE_SPACE

    # ------------------------------------------------------------------------
    # Transistor columns
    # ------------------------------------------------------------------------
    widest_n = max(nmos[0] for _, nmos, _ in COLUMNS)
    widest_p = max(pmos[0] for _, _, pmos in COLUMNS)
    y_nmos = RAIL_TO_NMOS
    channel_low = y_nmos + widest_n + 0.78 + 0.3

    # Track count is known only after the spans, so place columns in x first
    x = x_res + 1.0
    placed = []
    for gate, nmos, pmos in COLUMNS:
        length = max(nmos[1], pmos[1]) + 2 * dv.SD_LENGTH
        placed.append((x, gate, nmos, pmos))
        x += length + RISER_OFFSET + COLUMN_SPACE
    x_end = x - COLUMN_SPACE

    def gate_x(x0, l):
        return dv.snap(x0 + dv.SD_LENGTH + l / 2)

    # Net spans for the tracks
    points = {}
    for x0, gate, nmos, pmos in placed:
        xg = gate_x(x0, nmos[1])
        if gate not in PORTS:
            points.setdefault(gate, []).append(xg)
        for device in (nmos, pmos):
            if device[2] not in PORTS and device[2] != "mid":
                points.setdefault(device[2], []).append(xg + RISER_OFFSET)
    for resistor, net_a, net_b in resistors:
        points.setdefault(net_a, []).append(resistor["a"].x - 0.6)
        points.setdefault(net_b, []).append(resistor["b"].x + 0.6)
    for index, (capacitor, net) in enumerate(capacitors):
        points.setdefault(net, []).append(capacitor["top"].x + index * 0.8)
    spans = {net: (min(xs), max(xs)) for net, xs in points.items()}
    rows, count = assign_tracks(spans)
    track_y = {net: dv.snap(channel_low + 0.4 + row * TRACK_PITCH) for net, row in rows.items()}
    channel_high = channel_low + count * TRACK_PITCH + 0.3
    y_pmos = dv.snap(channel_high + widest_p + 0.78)

    # ------------------------------------------------------------------------
    # Rails
    # ------------------------------------------------------------------------
    x_left = min(cap.bbox[0] for cap, _ in capacitors) - 0.3
    vss_rail = dv.tap(cell, "p", x_left, x_end, 0.0)["rail"]
    vdd_tap = dv.tap(cell, "n", placed[0][0] - 0.5, x_end, y_pmos + 0.9)
    vdd_rail = vdd_tap["rail"]

    # ------------------------------------------------------------------------
    # Devices and their local wiring
    # ------------------------------------------------------------------------
    pmos_devices = []
    inputs = {}
    outputs = {}
    mid_pins = []
    for x0, gate, nmos, pmos in placed:
        n = dv.mos(cell, "nfet_01v8", nmos[0], nmos[1], x=x0, y=y_nmos)
        p = dv.mos(cell, "pfet_01v8", pmos[0], pmos[1], x=x0, y=y_pmos, flip=True)
        pmos_devices.append(p)
        xg = gate_x(x0, nmos[1])
        xr = dv.snap(xg + RISER_OFFSET)

        # Gate connector
        dv.wire(cell, "met1", [(n["g"].x, n["g"].y), (n["g"].x, p["g"].y)])
        if gate == "ref_ck":
            dv.label(cell, "ref_ck", "met1", xg, dv.snap((n["g"].y + p["g"].y) / 2))
        else:
            inputs.setdefault(gate, []).append(("met1", xg))

        # Sources to the rails
        if nmos[3] == "vss":
            dv.wire(cell, "met1", [(n["s"].x, n["s"].y), (n["s"].x, vss_rail.y)])
        else:
            mid_pins.append(("s", n))
        dv.wire(cell, "met1", [(p["s"].x, p["s"].y), (p["s"].x, vdd_rail.y)])

        # Drains out to the riser
        for device in (n, p):
            bar = device["d"]
            dv.wire(cell, "met1", [(bar.x, bar.y), (xr, bar.y)])
            dv.via(cell, xr, bar.y, "met1", "met2")
        if nmos[2] == "mid":
            mid_pins.append(("d", n, xr))
        if nmos[2] == pmos[2]:
            net = nmos[2]
            dv.wire(cell, "met2", [(xr, n["d"].y), (xr, p["d"].y)])
            if net in PORTS:
                dv.label(cell, net, "met2", xr, dv.snap((n["d"].y + p["d"].y) / 2))
            else:
                outputs.setdefault(net, []).append(xr)
        else:
            dv.wire(cell, "met2", [(xr, p["d"].y), (xr, track_y[pmos[2]])])
            outputs.setdefault(pmos[2], []).append(xr)

    # Series node of the NAND, under its two NMOS
    source = next(pin for pin in mid_pins if pin[0] == "s")[1]["s"]
    drain_device, xr_mid = next((pin[1], pin[2]) for pin in mid_pins if pin[0] == "d")
    dv.via(cell, source.x, source.y, "met1", "met2")
    dv.wire(cell, "met2", [(source.x, source.y), (xr_mid, source.y), (xr_mid, drain_device["d"].y)])

    dv.well(cell, *pmos_devices, vdd_tap)

    # ------------------------------------------------------------------------
    # Tracks
    # ------------------------------------------------------------------------
    for net, y in track_y.items():
        xs = []
        for _, xg in inputs.get(net, []):
            dv.via(cell, xg, y, "met1", "met3")
            xs.append(xg)
        for xr in outputs.get(net, []):
            dv.via(cell, xr, y, "met2", "met3")
            xs.append(xr)
        for resistor, net_a, net_b in resistors:
            for end, name, offset in (("a", net_a, -0.6), ("b", net_b, 0.6)):
                if name != net:
                    continue
                head = resistor[end]
                xh = dv.snap(head.x + offset)
                dv.via(cell, head.x, head.y, "met1", "met2")
                dv.wire(cell, "met2", [(head.x, head.y), (xh, head.y), (xh, y)])
                dv.via(cell, xh, y, "met2", "met3")
                xs.append(xh)
        # The capacitor risers are staggered so that they never overlap
        for index, (capacitor, name) in enumerate(capacitors):
            if name != net:
                continue
            top = capacitor["top"]
            xt = dv.snap(top.x + index * 0.8)
            dv.wire(cell, "met2", [(top.x, top.y), (xt, top.y), (xt, y)])
            dv.via(cell, xt, y, "met2", "met3")
            xs.append(xt)
        dv.wire(cell, "met3", [(min(xs), y), (max(xs), y)])

    # Capacitor bottom plates to vss
    for capacitor, _ in capacitors:
        bottom = capacitor["bottom"]
        dv.wire(cell, "met2", [(bottom.x, bottom.y), (bottom.x, vss_rail.y)])
    dv.via(cell, capacitors[0][0]["bottom"].x, vss_rail.y, "met1", "met2")

    # ------------------------------------------------------------------------
    # Supply labels
    # ------------------------------------------------------------------------
    dv.label(cell, "vss", "met1", vss_rail.x, vss_rail.y)
    dv.label(cell, "vdd", "met1", vdd_rail.x, vdd_rail.y)
    return cell
