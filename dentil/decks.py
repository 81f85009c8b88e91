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


def top_instance(samp_en="vdd", pump_en="vdd"):
    """The top level's instance on the register nets of its deck, with samp_en and pump_en on the given nets,
    and its output line."""
    return f"""XTOP ref_in out_p out_n vctrl en dz_en cal_en {samp_en} {pump_en} band0 band1 band2 amp0 amp1 amp2 amp3
+ gm_trim0 gm_trim1 gm_trim2 gm_trim3 gm_trim4 cp_trim0 cp_trim1 cp_trim2 cp_trim3 cp_trim4
+ p0 p1 p2 p3 vcal0 vcal1 vcal2 amp_hi pump_act near vdd vdd_osc 0 dentil

* Output load
RLOAD  out_p out_n 100
CLP    out_p 0 200f
CLN    out_n 0 200f"""
