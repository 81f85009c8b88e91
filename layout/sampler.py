# ----------------------------------------------------------------------------
# sampler.py   Drawn sub-sampling sampler cell
# ----------------------------------------------------------------------------

import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "circuits", "sampler.spice")
DEFAULT_PATH = os.path.join(ROOT, "build", "gds", "sampler.gds")

# ----------------------------------------------------------------------------
# Pitches and margins (um)
# ----------------------------------------------------------------------------

RISER_PITCH = 0.6
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.3
CHANNEL_MARGIN = 1.0
MIM_MARGIN = 2.5
GROUP_GAP = 3.0
TAP_OFFSET = 1.2
VERTICAL_PITCH = 0.9
PAD = 0.5
SPACE_MET3 = 0.3
AXIS = 100.0

# Net classes for the router
CLOCKS = ("trk", "trk_inv", "gm_en", "gm_en_mid", "gm_en_late", "gm_on", "gm_en_inv", "samp_en")
QUIET = ("vh_p", "vh_n", "vctrl", "dump", "push", "pull", "mirror", "top_p", "top_n", "gate_p", "gate_n",
         "bottom_p", "bottom_n", "drain_p", "drain_n", "source_p", "source_n", "vs_p", "vs_n")
SHIELDED = ("vctrl", "dump")

# Nets of the two sides, routed as mirror images
NET_PARTNER = {"vh_p": "vh_n", "top_p": "top_n", "gate_p": "gate_n", "bottom_p": "bottom_n",
               "control_p": "control_n", "enable_p": "enable_n", "cascode_p": "cascode_n",
               "source_p": "source_n", "drain_p": "drain_n", "fine_p0": "fine_n0", "fine_p1": "fine_n1",
               "vs_p": "vs_n", "push": "pull"}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Rows from the bottom up. Each row lists the p side from the axis outwards, which the n side
# mirrors device for device, and a centre group drawn once on the axis. Each side and the
# centre get their own tap, and for PMOS their own well.
ROWS = [
    ("mim", ["XC1", "XCB1"], []),
    ("nmos", ["XMW1", "XMW3", "XMK1", "XMK3", "XMK17", "XMK9", "XMK13", "XMK15"],
     ["XMI1", "XMI5", "XMI11", "XMI13", "XMI3", "XMI7", "XMI9"]),
    ("pmos", ["XMK11", "XMK7", "XMK5"], ["XMI2", "XMI6", "XMI12", "XMI14", "XMI4", "XMI8", "XMI10"]),
    ("nmos", ["XMG1", "XMT1"], ["XMD3", "XMD1", "XMO3A", "XMO4A", "XMO4B", "XMO3B", "XMD5", "XMD7"]),
    ("pmos", ["XML1", "XMF1", "XMF2", "XMS1", "XMS2"],
     ["XMD4", "XMD2", "XMO1A", "XMO2A", "XMO2B", "XMO1B", "XMD6", "XMD8"]),
    ("nmos", [], ["XMT3", "XMA1", "XMA2", "XMT4", "XMA7", "XMA8"]),
    ("pmos", [], ["XMA3", "XMA4", "XMT5", "XMT6", "XMA5", "XMA6"]),
    ("res", ["XRB1"], ["XR0", "XR1", "XR2", "XR3", "XR4", "XR5", "XR6"]),
    ("nmos", [], ["XMC0", "XMC1", "XMC2", "XMC3", "XMC4", "XMC5", "XMC6", "XMB1"]),
    ("nmos", [], ["XMU4", "XMU5", "XMU6", "XMU8", "XMU11", "XMU12", "XMU14", "XMU18", "XMU19", "XMU20", "XMU22",
                  "XMU26", "XMU27", "XMU28", "XMU30", "XMU33", "XMU34", "XMU36", "XMU40", "XMU41", "XMU42", "XMU44"]),
    ("pmos", [], ["XMU1", "XMU2", "XMU3", "XMU7", "XMU9", "XMU10", "XMU13", "XMU15", "XMU16", "XMU17", "XMU21",
                  "XMU23", "XMU24", "XMU25", "XMU29", "XMU31", "XMU32", "XMU35", "XMU37", "XMU38", "XMU39", "XMU43"]),
]

# n-side partner of every p-side device
PARTNER = {
    "XC1": "XC2", "XCB1": "XCB2", "XMW1": "XMW2", "XMW3": "XMW4", "XMK1": "XMK2", "XMK3": "XMK4",
    "XMK5": "XMK6", "XMK7": "XMK8", "XMK9": "XMK10", "XMK11": "XMK12", "XMK13": "XMK14",
    "XMK15": "XMK16", "XMK17": "XMK18", "XMG1": "XMG2", "XMT1": "XMT2", "XML1": "XML2", "XMF1": "XMF3",
    "XMF2": "XMF4", "XMS1": "XMS3", "XMS2": "XMS4", "XRB1": "XRB2",
}


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

def read_schematic(path=SCHEMATIC):
    """Devices of the sampler subcircuit by name, with nets, model and sizes."""
    parts = {}
    ports = []
    inside = False
    for line in open(path):
        line = line.split("$")[0].strip()
        if line.startswith(".subckt sampler"):
            ports = line.split()[2:]
            inside = True
            continue
        if line.startswith(".ends"):
            break
        if not inside or not line.startswith("X"):
            continue
        words = line.split()
        model_index = next(i for i, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
        sizes = {}
        for word in words[model_index + 1:]:
            key, value = word.split("=")
            sizes[key] = float(value)
        parts[words[0]] = {
            "nets": words[1:model_index],
            "model": words[model_index].replace("sky130_fd_pr__", ""),
            **sizes,
        }
    return ports, parts


# ----------------------------------------------------------------------------
# Terminals and risers
# ----------------------------------------------------------------------------

class Terminal:
    def __init__(self, net, x, y, layer, side):
        self.net = net
        self.x = x
        self.y = y
        self.layer = layer
        self.side = side


def mos_slot(cell, part, cursor, base):
    """One transistor with its gate and source brought left and its drain right.

    PMOS are drawn upside down, so that their gates and drains face the NMOS row below.
    """
    drain, gate, source, _ = part["nets"]
    nf = int(part.get("nf", 1))
    flip = part["model"].startswith("pfet")
    x_gate = cursor + 0.3
    x_source = x_gate + RISER_PITCH
    origin = x_source + RISER_PITCH
    device = devices.mos(cell, part["model"], part["w"], part["l"], nf=nf, x=origin, y=base, flip=flip)
    x_drain = devices.snap(device["diff"].x1 + RISER_PITCH)

    pad = device["g"]
    devices.rect(cell, "met1", x_gate - 0.185, pad.y0, pad.x1, pad.y1)
    bar = device["s"]
    devices.rect(cell, "met1", x_source - 0.185, bar.y0, bar.x1, bar.y1)
    bar = device["d"]
    devices.rect(cell, "met1", bar.x0, bar.y0, x_drain + 0.185, bar.y1)

    up, down = ("below", "above") if flip else ("above", "below")
    terminals = [
        Terminal(gate, x_gate, device["g"].y, "met1", up),
        Terminal(source, x_source, device["s"].y, "met1", down),
        Terminal(drain, x_drain, device["d"].y, "met1", up),
    ]
    return terminals, device, x_drain + RISER_PITCH


def mim_slot(cell, part, cursor, base):
    top, bottom = part["nets"]
    tab = 1.0
    x = cursor + 0.2 + tab + 0.5
    device = devices.mim(cell, part["w"], part["l"], x=x, y=base, tab=tab)
    terminals = [
        Terminal(bottom, device["bottom"].x, device["bottom"].y, "met2", "above"),
        Terminal(top, device["top"].x, device["top"].y, "met2", "above"),
    ]
    return terminals, device, device.bbox[2] + 1.5


def res_slot(cell, part, cursor, base):
    end_a, end_b, _ = part["nets"]
    x = cursor + 0.8
    device = devices.resistor(cell, part["w"], part["l"], x=x, y=base)
    terminals = [
        Terminal(end_a, device["a"].x, device["a"].y, "met1", "below"),
        Terminal(end_b, device["b"].x, device["b"].y, "met1", "above"),
    ]
    return terminals, device, x + part["w"] + 1.4


def slot_width(slot, part, base):
    """Width of a slot, from a trial drawing in a scratch cell."""
    _, _, cursor = slot(gdstk.Cell("trial"), part, 0.0, base)
    return cursor


def group_tap(cell, kind, parts, names, x0, x1, base, drawn):
    """Tap under a group, with a well for PMOS, and the riser to its body net."""
    body = {parts[name]["nets"][3] for name in names}
    if len(body) != 1:
        raise ValueError(f"group {names} mixes bodies {body}")
    if kind == "pmos":
        y_tap = base + TAP_OFFSET
        tap = devices.tap(cell, "n", x0 + 0.3, x1 - 0.3, y_tap)
        devices.well(cell, tap, *drawn)
        return [Terminal(body.pop(), devices.snap(x0 + 0.4), y_tap, "met1", "above")], tap
    y_tap = base - TAP_OFFSET
    tap = devices.tap(cell, "p", x0 + 0.3, x1 - 0.3, y_tap)
    return [Terminal(body.pop(), devices.snap(x0 + 0.4), y_tap, "met1", "below")], tap


# ----------------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------------

def order_tracks(nets):
    """Track order for a channel, with grounded tracks beside every clock and between quiet nets."""
    plain = [net for net in nets if net not in CLOCKS and net != "vss"]
    partners = {**NET_PARTNER, **{n: p for p, n in NET_PARTNER.items()}}
    paired = []
    for net in plain:
        if net in paired:
            continue
        paired.append(net)
        if partners.get(net) in plain:
            paired.append(partners[net])
    plain = paired
    clocks = [net for net in nets if net in CLOCKS]
    order = []
    for net in plain:
        if order and {net, order[-1]} & set(SHIELDED) and net in QUIET and order[-1] in QUIET:
            order.append("vss")
        order.append(net)
    for net in clocks:
        order += ["vss", net]
    if clocks or "vss" in nets or (order and order[-1] in SHIELDED):
        order.append("vss")
    return order


def plan_channel(y_start, terminals):
    """Track heights above y_start, and the nets that each grounded track shields."""
    nets = list(dict.fromkeys(terminal.net for terminal in terminals))
    order = order_tracks(nets)
    tracks = []
    for index, net in enumerate(order):
        y = devices.snap(y_start + TRACK_PITCH / 2 + index * TRACK_PITCH)
        tracks.append({"net": net, "y": y, "xs": []})
    for position, track in enumerate(tracks):
        if track["net"] == "vss":
            neighbours = tracks[max(position - 1, 0):position] + tracks[position + 1:position + 2]
            track["shield"] = [other for other in neighbours if other["net"] in CLOCKS + SHIELDED]
    for terminal in terminals:
        own = [track for track in tracks if track["net"] == terminal.net]
        track = min(own, key=lambda item: abs(item["y"] - terminal.y))
        track["xs"].append(terminal.x)
        terminal.track = track
    return tracks, y_start + len(order) * TRACK_PITCH


def draw_risers(cell, terminals):
    for terminal in terminals:
        y = terminal.track["y"]
        if terminal.layer != "met2":
            devices.via(cell, terminal.x, terminal.y, terminal.layer, "met2")
        devices.wire(cell, "met2", [(terminal.x, terminal.y), (terminal.x, y)])
        devices.via(cell, terminal.x, y, "met2", "met3")


def column_space(net, other, overlap):
    """Spacing of two columns that run side by side for overlap um.

    Long parallel runs keep the clocks and the quiet nets well apart; short ones pack.
    """
    pair = {net, other}
    if pair & set(CLOCKS) and pair & set(QUIET):
        return (8 if overlap > 10 else 3) * VERTICAL_PITCH
    if len(pair & set(QUIET)) == 2:
        return (8 if overlap > 20 else 2) * VERTICAL_PITCH
    return (4 if overlap > 20 else 1) * VERTICAL_PITCH


def place_verticals(tracks, x_left, x_right):
    """One met4 column for each net whose tracks lie in more than one channel."""
    by_net = {}
    for track in tracks:
        if track["xs"] or track["net"] == "vss":
            by_net.setdefault(track["net"], []).append(track)
    taken = []
    columns = {}
    slots = [devices.snap(x_left + index * VERTICAL_PITCH)
             for index in range(int((x_right - x_left) / VERTICAL_PITCH) + 1)]
    mirrored = {n: p for p, n in NET_PARTNER.items()}
    for net in sorted(by_net, key=lambda name: -len(by_net[name])):
        items = by_net[net]
        if len(items) < 2 or net in mirrored:
            continue
        xs = sorted(x for item in items for x in item["xs"])
        wanted = xs[len(xs) // 2] if xs else x_left
        partner = NET_PARTNER.get(net)
        group = items + (by_net.get(partner, []) if partner else [])
        low = min(item["y"] for item in group)
        high = max(item["y"] for item in group)
        for x in sorted(slots, key=lambda slot: abs(slot - wanted)):
            wanted_columns = [(net, x)] + ([(partner, devices.snap(2 * AXIS - x))] if partner else [])
            if partner and abs(x - AXIS) < column_space(net, partner, high - low) / 2:
                continue
            clash = any(abs(x_try - other_x) < column_space(name, other, min(high, other_high) - max(low, other_low))
                        - 1e-6 and low <= other_high + 1 and high >= other_low - 1
                        for name, x_try in wanted_columns
                        for other, other_x, other_low, other_high in taken)
            if not clash:
                break
        else:
            raise RuntimeError(f"no column left for {net}")
        for name, x_found in wanted_columns:
            name_low = min(item["y"] for item in by_net[name])
            name_high = max(item["y"] for item in by_net[name])
            taken.append((name, x_found, name_low, name_high))
            columns[name] = (x_found, name_low, name_high)
    return columns


def draw_tracks(cell, tracks, columns):
    for track in tracks:
        xs = list(track["xs"])
        net = track["net"]
        if net in columns:
            xs.append(columns[net][0])
        for other in track.get("shield", []):
            if other["xs"]:
                xs += [min(other["xs"]) - 0.5, max(other["xs"]) + 0.5]
        if not xs:
            continue
        track["span"] = (min(xs), max(xs))
        devices.wire(cell, "met3", [(min(xs), track["y"]), (max(xs), track["y"])], TRACK_WIDTH)

        # Via pads closer than a spacing would leave notches in the track, so join them
        pads = sorted(set(track["xs"] + ([columns[net][0]] if net in columns else [])))
        for left, right in zip(pads, pads[1:]):
            if right - left < PAD + SPACE_MET3:
                devices.rect(cell, "met3", left, track["y"] - PAD / 2, right, track["y"] + PAD / 2)
        if net in columns:
            devices.via(cell, columns[net][0], track["y"], "met3", "met4")
    for net, (x, low, high) in columns.items():
        devices.wire(cell, "met4", [(x, low), (x, high)], TRACK_WIDTH)


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def draw(library, schematic=SCHEMATIC):
    ports, parts = read_schematic(schematic)
    cell = library.new_cell("sampler")

    tracks = []
    terminals_all = []
    x_low, x_high = AXIS, AXIS
    y = 0.0
    for row, (kind, side, centre) in enumerate(ROWS):
        names = side + [PARTNER[name] for name in side] + centre
        below_nets = []
        for name in names:
            nets = parts[name]["nets"]
            if kind == "nmos":
                below_nets += [nets[2], nets[3]]
            elif kind == "pmos":
                below_nets += [nets[1], nets[0]]
            elif kind == "res":
                below_nets.append(nets[0])
        below_nets = list(dict.fromkeys(below_nets))
        gap = MIM_MARGIN if kind == "mim" else CHANNEL_MARGIN
        channel_top = y + len(order_tracks(below_nets)) * TRACK_PITCH
        if kind == "pmos":
            reach = max(parts[name]["w"] / parts[name].get("nf", 1) for name in names) + 1.0
        else:
            reach = {"mim": 0.5, "res": 0.3}.get(kind, TAP_OFFSET + 0.5)
        base = devices.snap(channel_top + gap + reach)
        slot = {"mim": mim_slot, "res": res_slot}.get(kind, mos_slot)
        row_terminals = []
        boxes = []

        # Centre group on the axis
        centre_width = sum(slot_width(slot, parts[name], base) for name in centre)
        pad = RISER_PITCH if kind in ("nmos", "pmos") else 0.0
        cursor = devices.snap(AXIS - centre_width / 2)
        centre_start = cursor
        drawn = []
        for name in centre:
            terminals, device, cursor = slot(cell, parts[name], cursor, base)
            row_terminals += terminals
            drawn.append(device)
            boxes.append(device.bbox)
        if centre and kind in ("nmos", "pmos"):
            terminals, tap = group_tap(cell, kind, parts, centre, centre_start - pad, cursor, base, drawn)
            row_terminals += terminals
            boxes.append(tap.bbox)

        # p side outwards from the axis, n side mirrored
        edge = (centre_start - pad - GROUP_GAP) if centre else AXIS - GROUP_GAP / 2
        side_cell = library.new_cell(f"sampler_row{row}_n") if side else None
        cursor = edge
        drawn = []
        for name in side:
            width = slot_width(slot, parts[name], base)
            start = devices.snap(cursor - width)
            terminals, device, _ = slot(cell, parts[name], start, base)
            row_terminals += terminals
            drawn.append(device)
            boxes.append(device.bbox)
            mirrored, _, _ = slot(side_cell, parts[PARTNER[name]], start, base)
            for terminal in mirrored:
                terminal.x = devices.snap(2 * AXIS - terminal.x)
            row_terminals += mirrored
            cursor = start
        if side:
            outer = cursor - (pad if kind in ("nmos", "pmos") else 0.0)
            if kind in ("nmos", "pmos"):
                terminals, tap = group_tap(cell, kind, parts, side, outer, edge, base, drawn)
                row_terminals += terminals
                boxes.append(tap.bbox)
                partners = [PARTNER[name] for name in side]
                tap_terminals, _ = group_tap(side_cell, kind, parts, partners, outer, edge, base, drawn)
                for terminal in tap_terminals:
                    terminal.x = devices.snap(2 * AXIS - terminal.x)
                row_terminals += tap_terminals
            cell.add(gdstk.Reference(side_cell, (2 * AXIS, 0), rotation=math.pi, x_reflection=True))
            x_low = min(x_low, outer - 1.0)
            x_high = max(x_high, 2 * AXIS - outer + 1.0)
        x_low = min(x_low, centre_start - 2.0)
        x_high = max(x_high, 2 * AXIS - centre_start + 2.0)

        below = [terminal for terminal in row_terminals if terminal.side == "below"]
        above = [terminal for terminal in row_terminals if terminal.side == "above"]
        planned, _ = plan_channel(y, below)
        tracks += planned
        highest = max(box[3] for box in boxes)
        planned, top_above = plan_channel(devices.snap(highest + gap), above)
        tracks += planned
        terminals_all += row_terminals
        for name in names:
            parts.pop(name)
        y = devices.snap(top_above)
    if parts:
        raise ValueError(f"devices left out of the floorplan: {sorted(parts)}")

    # Risers, tracks and columns
    draw_risers(cell, terminals_all)
    columns = place_verticals(tracks, x_low, x_high)
    draw_tracks(cell, tracks, columns)

    # Port labels
    for net in ports:
        own = [track for track in tracks if track["net"] == net and "span" in track]
        if not own:
            raise ValueError(f"port {net} is not drawn")
        devices.label(cell, net, "met3", own[0]["span"][0], own[0]["y"])
    return cell


if __name__ == "__main__":
    path = sys.argv[1] if len(sys.argv) > 1 else DEFAULT_PATH
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    draw(library)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    library.write_gds(path)
