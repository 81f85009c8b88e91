# ----------------------------------------------------------------------------
# iso_buffer.py   Drawn tank to sampler isolation buffer
# ----------------------------------------------------------------------------

import math
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from layout import devices as dv  # noqa: E402

NAME = "iso_buffer"

# ----------------------------------------------------------------------------
# Devices (um), as in circuits/iso_buffer.spice
# ----------------------------------------------------------------------------

TAIL     = ("nfet_01v8",     128.0, 0.25, 16)
FOLLOWER = ("nfet_01v8_lvt",  44.0, 0.15, 10)
MIRROR   = ("nfet_01v8",       2.0, 0.25, 1)
COUPLING = (13.0, 13.0)
GATE_RES = (0.35, 12.0)

# ----------------------------------------------------------------------------
# Floor plan of the left half (um), mirrored in x for the right
# ----------------------------------------------------------------------------

CENTRE_GAP   = 2.0       # axis to the tail's diffusion
RAIL_TO_NMOS = 0.9
CHANNEL      = 1.25      # tail gate strap to follower gate strap
VDD_ABOVE    = 0.55      # follower source bar to vdd rail centre
TAP_GAP      = 0.4       # follower diffusion to its tap strip
ISLAND_X     = -10.6     # coupling capacitor's top plate exit
RES_X        = -27.5
RES_Y        = 1.2
VS_RISERS    = (-7.6, -6.4, -5.2)
RISER_WIDTH  = 0.5


def tap_strip(cell, x0, y0, y1):
    """Vertical substrate tap from y0 to y1 with its met1 strip; returns the strip."""
    frame = dv.Frame(cell, 0, 0)
    x1 = x0 + dv.TAP_WIDTH
    centre = (x0 + x1) / 2
    frame.rect("tap", x0, y0, x1, y1)
    frame.rect("psdm", x0 - dv.IMPLANT_ENCLOSURE, y0 - dv.IMPLANT_ENCLOSURE, x1 + dv.IMPLANT_ENCLOSURE,
               y1 + dv.IMPLANT_ENCLOSURE)
    low, high = dv.contact_column(frame, "licon", dv.CONTACT, dv.LICON_SPACE, y0, y1, centre,
                                  margin=dv.TAP_LICON_END)
    frame.rect("li1", centre - 0.085, low - 0.08, centre + 0.085, high + 0.08)
    m_low, m_high = dv.contact_column(frame, "mcon", dv.CONTACT, dv.MCON_PITCH - dv.CONTACT, low - 0.08,
                                      high + 0.08, centre)
    return dv.rect(cell, "met1", centre - 0.115, m_low - 0.06, centre + 0.115, m_high + 0.06)


def draw_half(cell):
    """Left half: tail, follower, coupling MIM and gate resistor of one side."""
    pins = {}

    # ------------------------------------------------------------------------
    # Tail current source
    # ------------------------------------------------------------------------
    model, w, l, nf = TAIL
    length = nf * (l + dv.SD_LENGTH) + dv.SD_LENGTH
    x_tail = dv.snap(-CENTRE_GAP - length)
    tail = dv.mos(cell, model, w, l, nf=nf, x=x_tail, y=RAIL_TO_NMOS)
    source = tail["s"]
    dv.rect(cell, "met1", source.x0, 0.0, source.x1, source.y1)

    # Gate row to the mirror on the axis
    gate = tail["g"]
    dv.rect(cell, "met1", gate.x1 - 0.1, gate.y0, 0.0, gate.y1)
    pins["ibias"] = gate

    # ------------------------------------------------------------------------
    # Follower, flipped so that its gate and vs bar face the tail
    # ------------------------------------------------------------------------
    model, w, l, nf = FOLLOWER
    finger = w / nf
    length = nf * (l + dv.SD_LENGTH) + dv.SD_LENGTH
    x_follower = dv.snap(tail["diff"].x - length / 2)
    strap_top = tail["diff"].y1 + 0.85
    y_follower = dv.snap(strap_top + CHANNEL + finger + 0.85)
    follower = dv.mos(cell, model, w, l, nf=nf, x=x_follower, y=y_follower, flip=True)

    # Even stripes carry vdd and odd stripes vs, so vs has the smaller diffusion
    drain = follower["s"]
    y_vdd = dv.snap(drain.y1 + VDD_ABOVE)
    dv.rect(cell, "met1", drain.x0, drain.y0, drain.x1, y_vdd)

    # vs risers, tail drain bar to follower source bar
    tail_bar = tail["d"]
    follower_bar = follower["d"]
    for x in VS_RISERS:
        dv.via(cell, x, tail_bar.y, "met1", "met2", columns=2)
        dv.via(cell, x, follower_bar.y, "met1", "met2", columns=2)
        dv.wire(cell, "met2", [(x, tail_bar.y), (x, follower_bar.y)], width=RISER_WIDTH)

    # Each bar is widened to its 0.26 um via pads, which would otherwise leave met1 notches
    for bar in (tail_bar, follower_bar):
        dv.rect(cell, "met1", bar.x0, dv.snap(bar.y - 0.13), bar.x1, dv.snap(bar.y + 0.13))
    pins["vs"] = dv.Pin("met2", VS_RISERS[1] - RISER_WIDTH / 2, tail_bar.y, VS_RISERS[1] + RISER_WIDTH / 2,
                        follower_bar.y)

    # Substrate tap beside the follower, tied to the vss rail on met2
    body = follower["diff"]
    strip = tap_strip(cell, dv.snap(body.x0 - TAP_GAP - dv.TAP_WIDTH), body.y0, body.y1)
    dv.via(cell, strip.x, dv.snap(strip.y0 + 0.3), "met1", "met2")
    dv.wire(cell, "met2", [(strip.x, dv.snap(strip.y0 + 0.3)), (strip.x, 0.0)])
    dv.via(cell, strip.x, 0.0, "met1", "met2")

    # ------------------------------------------------------------------------
    # Coupling capacitor, its top plate on the gate
    # ------------------------------------------------------------------------
    gate = follower["g"]
    w, l = COUPLING
    x_mim = dv.snap(ISLAND_X - w - 1.34 - 0.25 - 0.06)
    y_mim = dv.snap(gate.y - l / 2)
    mim = dv.mim(cell, w, l, x=x_mim, y=y_mim)
    x_gate = dv.snap(gate.x0 + 0.2)
    dv.via(cell, x_gate, gate.y, "met1", "met3")
    dv.wire(cell, "met3", [(mim["top"].x, gate.y), (x_gate, gate.y)], width=0.5)
    pins["osc"] = mim["bottom"]

    # ------------------------------------------------------------------------
    # Gate resistor, vdd above and the gate below
    # ------------------------------------------------------------------------
    w, l = GATE_RES
    resistor = dv.resistor(cell, w, l, x=RES_X, y=RES_Y)
    head = resistor["a"]
    dv.via(cell, head.x, head.y, "met1", "met2")
    dv.wire(cell, "met2", [(head.x, head.y), (mim["top"].x, head.y), (mim["top"].x, mim["top"].y)])
    top = resistor["b"]
    dv.rect(cell, "met1", top.x0, top.y0, top.x1, y_vdd)

    # ------------------------------------------------------------------------
    # Rails
    # ------------------------------------------------------------------------
    x_left = dv.snap(RES_X - 0.8)
    pins["edge"] = x_left
    pins["vdd"] = dv.rect(cell, "met1", x_left, y_vdd - 0.24, 0.0, y_vdd + 0.24)
    return pins


def mirrored(pin):
    return dv.Pin(pin.layer, -pin.x1, pin.y0, -pin.x0, pin.y1)


def draw(library):
    cell = library.new_cell(NAME)
    half = library.new_cell(NAME + "_half")
    pins = draw_half(half)

    # Both halves from one drawing, so the two sides match exactly
    cell.add(gdstk.Reference(half))
    cell.add(gdstk.Reference(half, rotation=math.pi, x_reflection=True))
    cell.flatten()
    library.remove(half)

    # One substrate tap across both halves, so its contacts stay on one pitch
    vss = dv.tap(cell, "p", pins["edge"], -pins["edge"], 0.0)["rail"]

    # ------------------------------------------------------------------------
    # Bias mirror on the axis
    # ------------------------------------------------------------------------
    model, w, l, nf = MIRROR
    length = nf * (l + dv.SD_LENGTH) + dv.SD_LENGTH
    row = pins["ibias"]
    y_mirror = dv.snap(row.y - w - 0.685)
    mirror = dv.mos(cell, model, w, l, nf=nf, x=dv.snap(-length / 2), y=y_mirror)
    drain = mirror["d"]
    dv.rect(cell, "met1", drain.x0, drain.y0, drain.x1, row.y1)
    source = mirror["s"]
    dv.rect(cell, "met1", source.x0, 0.0, dv.snap(source.x0 + 0.23), source.y1)

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------
    dv.label(cell, "ibias", "met1", 0.0, row.y)
    dv.label(cell, "vss", "met1", vss.x, vss.y)
    dv.label(cell, "vdd", "met1", pins["vdd"].x, pins["vdd"].y)
    for side, transform in (("p", lambda pin: pin), ("n", mirrored)):
        for net in ("osc", "vs"):
            pin = transform(pins[net])
            dv.label(cell, f"{net}_{side}", pin.layer, pin.x, pin.y)
    return cell


def main():
    out = pathlib.Path("build/gds")
    out.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = draw(library)
    library.write_gds(str(out / f"{NAME}.gds"))
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{NAME}: {x1 - x0:.2f} x {y1 - y0:.2f} um -> {out / (NAME + '.gds')}")


if __name__ == "__main__":
    main()
