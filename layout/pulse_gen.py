# ----------------------------------------------------------------------------
# pulse_gen.py   Drawn pulse generator
# ----------------------------------------------------------------------------

import gdstk

from layout import devices as dv

NAME = "pulse_gen"

# ----------------------------------------------------------------------------
# Devices, left to right
# ----------------------------------------------------------------------------

N, P, NLVT = "nfet_01v8", "pfet_01v8", "nfet_01v8_lvt"

# Each column holds an NMOS, a PMOS or an inverter pair sharing gate and drain.
# A device is (model, w, l, gate, drain, source).
COLUMNS = [
    # Ramp switches, comparator pair and the clears of p1
    [(P, 1.5, 0.15, "nar", "s1", "vdd")],
    [(N, 1.0, 0.15, "ar", "p2d", "vss"), (P, 1.5, 0.15, "ar", "p2d", "vdd")],
    [(NLVT, 1.5, 0.15, "p1", "da", "tail")],
    [(NLVT, 1.5, 0.15, "p2", "db", "tail")],
    [(N, 0.42, 0.15, "gm_en", "p1", "vss")],
    [(N, 1.0, 0.15, "ar", "p1", "rs")],
    [(N, 1.0, 0.15, "nbr", "rs", "vss")],

    # Comparator loads, mirrors and enable
    [(P, 3.0, 0.15, "da", "da", "vdd")],
    [(P, 3.0, 0.15, "db", "db", "vdd")],
    [(P, 3.0, 0.15, "da", "x", "vdd")],
    [(P, 3.0, 0.15, "db", "cmp", "vdd")],
    [(N, 1.5, 0.15, "x", "x", "vss")],
    [(N, 1.5, 0.15, "x", "cmp", "vss")],
    [(N, 1.0, 0.35, "nar", "tail", "arm")],
    [(N, 1.0, 0.35, "o", "arm", "vss")],
    [(N, 0.42, 0.15, "ar", "cmp", "vss")],
    [(P, 0.42, 0.15, "o", "cmp", "vdd")],

    # Window gate
    [(N, 1.68, 0.15, "cmp", "o", "mid")],
    [(N, 1.68, 0.15, "p2d", "mid", "vss")],
    [(P, 1.05, 0.15, "p2d", "o", "vdd")],
    [(P, 1.05, 0.15, "cmp", "o", "vdd")],
    [(N, 1.0, 0.15, "o", "gm_en", "vss"), (P, 2.5, 0.15, "o", "gm_en", "vdd")],

    # Ramp driver, then the input buffer and track path at the far end from the ramps
    [(N, 0.6, 0.15, "nar", "ar", "vss"), (P, 1.5, 0.15, "nar", "ar", "vdd")],
    [(N, 0.42, 0.15, "ref_ck", "nar", "vss"), (P, 1.05, 0.15, "ref_ck", "nar", "vdd")],
    [(N, 0.42, 0.15, "ref_ck", "na", "vss"), (P, 1.05, 0.15, "ref_ck", "na", "vdd")],
    [(N, 1.0, 0.15, "na", "a", "vss"), (P, 2.5, 0.15, "na", "a", "vdd")],
    [(N, 1.0, 0.15, "a", "x1", "vss"), (P, 2.5, 0.15, "a", "x1", "vdd")],
    [(N, 1.0, 0.15, "y1", "b", "vss"), (P, 2.5, 0.15, "y1", "b", "vdd")],
    [(N, 0.42, 0.15, "b", "nbr", "vss"), (P, 1.05, 0.15, "b", "nbr", "vdd")],
    [(N, 0.6, 0.15, "b", "nb", "vss"), (P, 1.5, 0.15, "b", "nb", "vdd")],
    [(N, 2.0, 0.15, "nb", "trk", "vss"), (P, 5.0, 0.15, "nb", "trk", "vdd")],
]


# Resistors (w, l, lower head, upper head) and MIM capacitors (w, l, top plate), bottom plates on vss
RESISTORS = [(0.35, 11.0, "p1", "s1"), (0.35, 11.0, "p2", "p2d")]
CAPACITORS = [(2.2, 2.2, "p2"), (11.0, 11.0, "p1")]

# The ramps take the lowest tracks, next to their capacitors and resistor heads
LOW_TRACKS = ("p2", "p1")

# The track delay sits at the right end, beside the columns that it drives
TRACK_RESISTOR = (0.35, 11.0, "x1", "y1")
TRACK_CAPACITOR = (4.3, 4.3, "y1")

LABELS = ("ref_ck", "trk", "gm_en")
RAILS = ("vdd", "vss")

# ----------------------------------------------------------------------------
# Floor plan (um)
# ----------------------------------------------------------------------------

RAIL_TO_NMOS   = 0.9      # vss rail centre to NMOS diffusion
COLUMN_SPACE   = 0.5      # riser pad to the next diffusion
RISER_OFFSET   = 0.5      # drain riser right of the gate
SOURCE_OFFSET  = 0.35     # source riser left of the diffusion
PAD_REACH      = 0.8      # gate pad top beyond the diffusion
TRACK_PITCH    = 0.8
PASSIVE_SPACE  = 2.5
CAP_SPACE      = 2.0      # keeps the bottom plates 1.2 um apart (capm.2b)
HEAD_OFFSET    = 0.6      # resistor head risers beside the poly


def assign_tracks(spans, first=(), gap=1.0):
    """Interval packing of net spans onto horizontal tracks, the nets in first, then longest first."""
    rows = []
    placement = {}
    order = [net for net in first if net in spans]
    order += sorted((net for net in spans if net not in order), key=lambda net: spans[net][0] - spans[net][1])
    for net in order:
        low, high = spans[net]
        for index, row in enumerate(rows):
            if all(high + gap < other[0] or low - gap > other[1] for other in row):
                row.append((low, high))
                placement[net] = index
                break
        else:
            rows.append([(low, high)])
            placement[net] = len(rows) - 1
    return placement, len(rows)


def gate_x(x0, l):
    return dv.snap(x0 + dv.SD_LENGTH + l / 2)


def draw(library):
    cell = library.new_cell(NAME)

    # ------------------------------------------------------------------------
    # Passives on the left
    # ------------------------------------------------------------------------
    widest = max(w for w, _, _ in CAPACITORS)
    x_right = 1.5 + widest
    y = 1.5
    capacitors = []
    for index, (w, l, net) in enumerate(CAPACITORS):
        capacitor = dv.mim(cell, w, l, x=x_right - w, y=y, reach=index * TRACK_PITCH)
        capacitors.append((capacitor, net))
        y += l + CAP_SPACE
    x_res = max(capacitor.bbox[2] for capacitor, _ in capacitors) + PASSIVE_SPACE
    resistors = []
    for w, l, net_a, net_b in RESISTORS:
        resistor = dv.resistor(cell, w, l, x=x_res, y=1.5)
        resistors.append((resistor, net_a, net_b))
        x_res = resistor.bbox[2] + PASSIVE_SPACE

    # ------------------------------------------------------------------------
    # Column positions and net spans
    # ------------------------------------------------------------------------
    x = x_res + 1.0
    placed = []
    for column in COLUMNS:
        length = max(device[2] for device in column) + 2 * dv.SD_LENGTH
        placed.append((x, column))
        x += length + RISER_OFFSET + COLUMN_SPACE
    x_end = x - COLUMN_SPACE

    # Track delay passives
    w, l, net_a, net_b = TRACK_RESISTOR
    resistor = dv.resistor(cell, w, l, x=x_end + PASSIVE_SPACE, y=1.5)
    resistors.append((resistor, net_a, net_b))
    w, l, net = TRACK_CAPACITOR
    capacitor = dv.mim(cell, w, l, x=resistor.bbox[2] + PASSIVE_SPACE + 1.5, y=1.5, exit="left")
    capacitors.append((capacitor, net))

    points = {}
    for x0, column in placed:
        for model, w, l, gate, drain, source in column:
            xg = gate_x(x0, l)
            points.setdefault(gate, []).append(xg)
            points.setdefault(drain, []).append(xg + RISER_OFFSET)
            if source not in RAILS:
                points.setdefault(source, []).append(x0 - SOURCE_OFFSET)
    for resistor, net_a, net_b in resistors:
        points.setdefault(net_a, []).append(resistor["a"].x - HEAD_OFFSET)
        points.setdefault(net_b, []).append(resistor["b"].x + HEAD_OFFSET)
    for capacitor, net in capacitors:
        points.setdefault(net, []).append(capacitor["top"].x)
    spans = {net: (min(xs), max(xs)) for net, xs in points.items() if len(set(xs)) > 1}

    widest_n = max([device[1] for _, column in placed for device in column if device[0] != P])
    widest_p = max([device[1] for _, column in placed for device in column if device[0] == P])
    y_nmos = RAIL_TO_NMOS
    channel_low = y_nmos + widest_n + PAD_REACH + 0.3
    rows, count = assign_tracks(spans, first=LOW_TRACKS)
    track_y = {net: dv.snap(channel_low + 0.4 + row * TRACK_PITCH) for net, row in rows.items()}
    channel_high = channel_low + count * TRACK_PITCH
    y_pmos = dv.snap(channel_high + 0.3 + widest_p + PAD_REACH)

    # ------------------------------------------------------------------------
    # Rails
    # ------------------------------------------------------------------------
    x_left = min(capacitor.bbox[0] for capacitor, _ in capacitors) - 0.3
    x_right = max(capacitor.bbox[2] for capacitor, _ in capacitors) + 0.3
    vss_rail = dv.tap(cell, "p", x_left, x_right, 0.0)["rail"]
    vdd_tap = dv.tap(cell, "n", placed[0][0] - 0.5, x_end, y_pmos + 0.9)
    vdd_rail = vdd_tap["rail"]

    # ------------------------------------------------------------------------
    # Devices and their risers
    # ------------------------------------------------------------------------
    inputs = {}
    outputs = {}
    pmos_devices = []
    labelled = set()
    for x0, column in placed:
        drawn = []
        for model, w, l, gate, drain, source in column:
            if model == P:
                device = dv.mos(cell, model, w, l, x=x0, y=y_pmos, flip=True)
                pmos_devices.append(device)
            else:
                device = dv.mos(cell, model, w, l, x=x0, y=y_nmos)
            drawn.append((device, model == P, gate, drain, source))
        xg = gate_x(x0, column[0][2])
        xr = dv.snap(xg + RISER_OFFSET)
        xs = dv.snap(x0 - SOURCE_OFFSET)

        # Gates
        if len(drawn) == 2:
            n, p = drawn[0][0], drawn[1][0]
            dv.wire(cell, "met1", [(xg, n["g"].y), (xg, p["g"].y)])
            gate = drawn[0][2]
            if gate in LABELS and gate not in labelled:
                dv.label(cell, gate, "met1", xg, dv.snap((n["g"].y + p["g"].y) / 2))
                labelled.add(gate)
            if gate in track_y:
                inputs.setdefault(gate, []).append(("met1", xg))
        else:
            device, _, gate, _, _ = drawn[0]
            dv.wire(cell, "met1", [(xg, device["g"].y), (xg, track_y[gate])])
            inputs.setdefault(gate, []).append(("met1", xg))

        # Drains
        for device, _, _, _, _ in drawn:
            bar = device["d"]
            dv.wire(cell, "met1", [(bar.x, bar.y), (xr, bar.y)])
            dv.via(cell, xr, bar.y, "met1", "met2")
        drain = drawn[0][3]
        if len(drawn) == 2:
            n, p = drawn[0][0], drawn[1][0]
            dv.wire(cell, "met2", [(xr, n["d"].y), (xr, p["d"].y)])
            if drain in LABELS:
                dv.label(cell, drain, "met2", xr, dv.snap((n["d"].y + p["d"].y) / 2))
        else:
            dv.wire(cell, "met2", [(xr, drawn[0][0]["d"].y), (xr, track_y[drain])])
        if drain in track_y:
            outputs.setdefault(drain, []).append(xr)

        # Sources
        for device, is_p, _, _, source in drawn:
            bar = device["s"]
            if source in RAILS:
                rail = vdd_rail if source == "vdd" else vss_rail
                dv.wire(cell, "met1", [(bar.x, bar.y), (bar.x, rail.y)])
                continue
            dv.wire(cell, "met1", [(bar.x, bar.y), (xs, bar.y)])
            dv.via(cell, xs, bar.y, "met1", "met2")
            dv.wire(cell, "met2", [(xs, bar.y), (xs, track_y[source])])
            outputs.setdefault(source, []).append(xs)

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
            for end, name, offset in (("a", net_a, -HEAD_OFFSET), ("b", net_b, HEAD_OFFSET)):
                if name != net:
                    continue
                head = resistor[end]
                xh = dv.snap(head.x + offset)
                dv.via(cell, head.x, head.y, "met1", "met2")
                dv.wire(cell, "met2", [(head.x, head.y), (xh, head.y), (xh, y)], width=0.37)
                dv.via(cell, xh, y, "met2", "met3")
                xs.append(xh)
        for capacitor, name in capacitors:
            if name != net:
                continue
            top = capacitor["top"]
            if abs(top.y - y) < 0.6:
                # The island already carries met3, and a second via2 this close would merge with its own
                dv.wire(cell, "met3", [(top.x, top.y), (top.x, y)], width=0.5)
            else:
                dv.wire(cell, "met2", [(top.x, top.y), (top.x, y)], width=0.37)
                dv.via(cell, top.x, y, "met2", "met3")
            xs.append(top.x)
        dv.wire(cell, "met3", [(min(xs), y), (max(xs), y)])

        # Via pads closer than the met2 spacing allows are merged
        xs.sort()
        for left, right in zip(xs, xs[1:]):
            if right - left < 0.7:
                dv.wire(cell, "met2", [(left, y), (right, y)], width=0.28)

    # Capacitor bottom plates to vss
    for capacitor, _ in capacitors:
        bottom = capacitor["bottom"]
        dv.wire(cell, "met2", [(bottom.x, bottom.y), (bottom.x, vss_rail.y)])
        dv.via(cell, bottom.x, vss_rail.y, "met1", "met2")

    # ------------------------------------------------------------------------
    # Supply labels
    # ------------------------------------------------------------------------
    dv.label(cell, "vss", "met1", vss_rail.x, vss_rail.y)
    dv.label(cell, "vdd", "met1", vdd_rail.x, vdd_rail.y)
    return cell
