# ----------------------------------------------------------------------------
# vctrl_load.py   Capacitance that the other blocks put on vctrl
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from dentil import design, spice
from dentil.decks import transistor_cells

ROOT = Path(__file__).resolve().parent.parent
VOLTS = (0.3, 0.9, 1.5)
FREQUENCY = 1e6               # Hz, inside the loop band and far below the tank
BIAS = 20e-6                  # A into each block's ibias pin, as the bias block gives
CORNERS = {
    "tt":      dict(process="tt", vdd=1.8, temp=27.0),
    "ss_hot":  dict(process="ss", vdd=1.71, temp=125.0, res="high", cap="high"),
    "ff_cold": dict(process="ff", vdd=1.89, temp=-40.0, res="low", cap="low"),
}


class LoadError(ValueError):
    """The AC run of vctrl gave no usable capacitance."""


def deck(corner, volts, frequency=FREQUENCY, band=design.PRESET["band"], amp=design.PRESET["amp"],
         cp_trim=design.PRESET["cp_trim"], gm_trim=design.PRESET["gm_trim"]):
    """vctrl held by an AC source at each voltage, with the oscillator, isolation buffer, sampler and pump on
    it at their operating point (sampler holding, pump idle and enabled)."""
    codes = [(f"band{bit}", (band >> bit) & 1) for bit in range(3)]
    codes += [(f"amp{bit}", (amp >> bit) & 1) for bit in range(4)]
    codes += [(f"cp_trim{bit}", (cp_trim >> bit) & 1) for bit in range(5)]
    codes += [(f"gm_trim{bit}", (gm_trim >> bit) & 1) for bit in range(5)]
    sources = "\n".join(f"V{name.upper():<9} {name} 0 {{{level}*vdd}}" for name, level in codes)
    steps = []
    for index, level in enumerate(volts):
        steps += [f"alter VCTRL dc = {level:g}",
                  f"ac lin 1 {frequency:g} {frequency:g}",
                  f"wrdata load{index}.txt i(VCTRL)",
                  "destroy all"]
    return f"""Capacitance on vctrl from the oscillator, sampler and pump
{spice.header(corner)}
{chr(10).join(transistor_cells())}

* The first Newton pass can overflow a cosh in the varactor model, so the operating point goes
* straight to gmin stepping.
.options noopiter

* Supplies, bias currents and codes
VDD        vdd     0  {{vdd}}
VDDOSC     vdd_osc 0  {{vdd}}
IISO       vdd  ibias_iso  {BIAS:g}
ISMP       vdd  ibias_smp  {BIAS:g}
ICP        vdd  ibias_cp   {BIAS:g}
{sources}
VPUMPEN    pump_en 0  {{vdd}}
VUP        up      0  0
VDN        dn      0  0
VTRK       trk     0  0
VGMEN      gm_en   0  0

* vctrl
VCTRL      vctrl   0  dc {volts[0]:g} ac 1

* Blocks on vctrl
XVCO   osc_p osc_n vctrl band0 band1 band2 amp0 amp1 amp2 amp3 amp_hi vdd_osc 0  vco
XISO   osc_p osc_n vs_p vs_n ibias_iso vdd 0  iso_buffer
XSMP   vs_p vs_n trk gm_en gm_trim0 gm_trim1 gm_trim2 gm_trim3 gm_trim4 ibias_smp vctrl vdd 0  sampler
XCP    up dn pump_en cp_trim0 cp_trim1 cp_trim2 cp_trim3 cp_trim4 ibias_cp vctrl vdd 0  charge_pump
CAMP   amp_hi 0 5f

.control
set num_threads=1
{chr(10).join(steps)}
.endc
.end
"""


def capacitance(path, frequency=FREQUENCY):
    """Shunt capacitance (F) from a wrdata file of the source current at one AC frequency. The source
    current of a grounded capacitor C driven by 1 V is -j 2 pi f C."""
    try:
        data = np.atleast_2d(np.loadtxt(path))
    except (OSError, ValueError) as error:
        raise LoadError(f"no AC current in {path}: {error}") from None
    if data.shape[0] != 1 or data.shape[1] < 3 or not np.all(np.isfinite(data[0, :3])):
        raise LoadError(f"{path} does not hold one AC point of a complex current")
    if not math.isclose(data[0, 0], frequency, rel_tol=1e-6):
        raise LoadError(f"{path} is at {data[0, 0]:g} Hz, not {frequency:g} Hz")
    value = -data[0, 2] / (2 * math.pi * frequency)
    if value <= 0:
        raise LoadError(f"{path} gives a capacitance of {value:g} F, which is not a capacitor")
    return value


def measure(corner, folder, volts=VOLTS, frequency=FREQUENCY):
    """{vctrl (V): capacitance (F)} of the blocks on vctrl at one corner."""
    folder = Path(folder)
    spice.run(deck(corner, volts, frequency), folder, "vctrl_load")
    return {level: capacitance(folder / f"load{index}.txt", frequency) for index, level in enumerate(volts)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dentil.vctrl_load",
                                     description="Capacitance of the oscillator, sampler and pump on vctrl")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--folder", default=str(ROOT / "build" / "vctrl_load"))
    args = parser.parse_args(argv)
    corner = spice.Corner(args.corner, **CORNERS[args.corner])
    loads = measure(corner, Path(args.folder) / args.corner)
    for level, value in loads.items():
        print(f"vctrl_load_{round(level * 10):02d}_pf = {value * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
