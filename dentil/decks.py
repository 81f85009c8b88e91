# ----------------------------------------------------------------------------
# decks.py   Netlist lines and oscillator measurement decks
# ----------------------------------------------------------------------------

import os
from pathlib import Path

from dentil import design, oscillator

ROOT = Path(__file__).resolve().parent.parent
TOP_WIRES = ["CWOP   osc_p 0 30f", "CWON   osc_n 0 30f"]


def transistor_cells():
    """Include lines for the transistor blocks: signoff's netlist, or the project's files."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return [f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    cells = Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    return [f'.include "{cells}"'] + [f'.include "{ROOT / "circuits" / cell}.spice"' for cell in design.CELLS]


def measurement_deck(corner, runs, **window):
    """The oscillator bench's deck with the top level's wire loads on the tank and the taps saved."""
    text = oscillator.deck(corner, runs, **window)
    wires = "* Top-level wire loads on the tank\n" + "\n".join(TOP_WIRES) + "\n\n.control"
    text = text.replace("\n.control", "\n" + wires, 1)
    return text.replace("v(vs_p) v(vs_n)\n", "v(vs_p) v(vs_n) v(div_e) v(div_c) v(div_l) v(vctrl)\n")
