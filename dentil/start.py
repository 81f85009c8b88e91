# ----------------------------------------------------------------------------
# start.py   Whole-loop start from its oscillator and detector halves
# ----------------------------------------------------------------------------

"""The whole loop is never solved in DC. Its top level is cut into an oscillator half and a detector half,
each half is solved on its own, and the loop starts with `uic` from the union of the two.

With vctrl held by its preset the cut carries no DC current. The oscillator half takes nothing from the
detector half, and the detector half takes the tank side's outputs (vs_p, vs_n and the divider taps) from
sources at the values that the oscillator half found. The loop filter sits in both halves, so that vctrl
carries the same ripple in the oscillator half as in the loop, and belongs to the oscillator half.
"""

import numpy as np

from dentil import spice

OSCILLATOR = ("XVCO", "XISO", "XDIV", "XOUT", "XBIAS", "XLF")
DETECTOR = ("XREF", "XPULSE", "XSMP", "XPFD", "XCP", "XLF", "XBIAS")

# Nets driven from the oscillator half, inside the top level and outside it
TANK_NETS = ("osc_p", "osc_n", "vs_p", "vs_n", "div_e", "div_c", "div_l", "ibias_iso", "ibias_cml",
             "ibias_amp")
TANK_PORTS = ("vctrl", "preset_r", "out_p", "out_n", "amp_hi")
CUT = ("vs_p", "vs_n", "div_e", "div_c", "div_l")


class StartError(spice.SimulationError):
    """The halves gave no state that the loop can start from."""


# ----------------------------------------------------------------------------
# Halves
# ----------------------------------------------------------------------------

def logical(text):
    """SPICE lines with their continuation lines joined."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def half(text, keep, cuts=None):
    """The top-level subcircuit with only the instances in keep and each net of cuts driven by a source,
    and the nets that no kept instance reaches. Those are tied to vss through 1 Gohm, so that the half has
    an operating point, and their voltages must come from the other half."""
    cuts = cuts or {}
    lines, found, reached, nets = [], set(), set(cuts) | {"vss"}, set()
    for line in logical(text):
        words = [word for word in line.split() if "=" not in word]
        if words and words[0].lower() == ".subckt":
            nets.update(words[2:])
        elif words and words[0].upper().startswith("X"):
            if words[0].upper() not in keep:
                continue
            found.add(words[0].upper())
            reached.update(words[1:-1])
        elif words and words[0].upper().startswith(("C", "R")):
            nets.update(words[1:3])
        if words and words[0].lower() == ".ends":
            if cuts:
                lines.append("* Tank side held at its operating point")
                lines += [f"VCUT{net.upper():<7} {net} vss {volts:.9g}" for net, volts in cuts.items()]
            lines.append("* Nets of the other half")
            lines += [f"RTIE{net.upper():<7} {net} vss 1g" for net in sorted(nets - reached)]
        lines.append(line)
    if set(keep) - found:
        raise StartError(f"the top level has no instance {', '.join(sorted(set(keep) - found))}")
    return "\n".join(lines), nets - reached


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------

class Raw:
    """Every vector of an ngspice raw file of one real analysis, ASCII or binary."""

    def __init__(self, path):
        try:
            content = open(path, "rb").read()
        except FileNotFoundError:
            raise StartError(f"no raw file {path}") from None
        binary = content.find(b"\nBinary:\n")
        ascii_values = content.find(b"\nValues:\n")
        cut = binary if binary >= 0 else ascii_values
        if cut < 0:
            raise StartError(f"{path} is not an ngspice raw file")
        lines = content[:cut].decode(errors="replace").split("\n")
        try:
            count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
            points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
            first = lines.index("Variables:")
            self.variables = [tuple(lines[first + 1 + index].split()[1:3]) for index in range(count)]
            if binary >= 0:
                body = content[binary + len(b"\nBinary:\n"):]
                if len(body) != points * count * 8:
                    raise ValueError
                data = np.frombuffer(body, dtype="<f8").reshape(points, count)
            else:
                words = content[ascii_values + len(b"\nValues:\n"):].split()
                if len(words) != points * (count + 1):
                    raise ValueError
                data = np.array(words, dtype=float).reshape(points, count + 1)[:, 1:]
        except (ValueError, IndexError, StopIteration):
            raise StartError(f"{path} is cut short or garbled") from None
        if not self.variables or self.variables[0][0] != "time" or points < 1:
            raise StartError(f"{path} holds no transient analysis")
        self.path, self.data = path, data
        self.time = data[:, 0]

    def vector(self, name):
        """The vector of one node voltage, by node name."""
        wanted = f"v({name.lower()})"
        for index, (label, _) in enumerate(self.variables):
            if label.lower() in (wanted, name.lower()):
                return self.data[:, index]
        raise StartError(f"{self.path} holds no vector {name}")

    def point(self, index, tied=()):
        """Node voltages and inductor currents (under i(NAME)) at one point. The devices' internal nodes,
        which `uic` derives from the nodes around them, and the nets that the half tied are left out."""
        nodes = {}
        for (name, kind), value in zip(self.variables, self.data[index]):
            name = name.lower()
            if kind == "current" and name.startswith("i(l"):
                nodes[name] = float(value)
                continue
            name = name.removeprefix("v(").removesuffix(")")
            if kind == "voltage" and "#" not in name and name not in tied and name.removeprefix("xtop.") not in tied:
                nodes[name] = float(value)
        if not nodes:
            raise StartError(f"{self.path} holds no node voltage")
        return nodes


def operating_point(path, tied=()):
    """The state at t = 0 of a raw file whose transient started from an operating point (Raw.point)."""
    raw = Raw(path)
    if raw.time[0] != 0:
        raise StartError(f"{path} starts at {raw.time[0]:.3g} s, so it holds no operating point")
    return raw.point(0, tied)


# ----------------------------------------------------------------------------
# Loop start
# ----------------------------------------------------------------------------

def owner(node):
    """'oscillator' or 'detector', the half whose state gives this node or inductor."""
    parts = node.removeprefix("i(").removesuffix(")").removeprefix("l.").split(".")
    if len(parts) > 2 and parts[0] == "xtop":
        return "oscillator" if parts[1].upper() in OSCILLATOR else "detector"
    if len(parts) == 2 and parts[0] == "xtop":
        return "oscillator" if parts[1] in TANK_NETS else "detector"
    return "oscillator" if node in TANK_PORTS else "detector"


def merge(oscillator, detector):
    """Every node of the loop from the half that owns it, or from the other half where its owner lacks it."""
    merged = {}
    for node in sorted(set(oscillator) | set(detector)):
        first, second = (oscillator, detector) if owner(node) == "oscillator" else (detector, oscillator)
        merged[node] = first[node] if node in first else second[node]
    return merged


def check_cut(oscillator, detector, tolerance=1e-3):
    """The cut nets must hold the same voltage in both halves' operating points."""
    for net in CUT:
        node = f"xtop.{net}"
        if node not in oscillator or node not in detector:
            raise StartError(f"the cut net {net} is missing from a half")
        if abs(oscillator[node] - detector[node]) > tolerance:
            raise StartError(f"the cut net {net} differs between the halves by "
                             f"{(oscillator[node] - detector[node]) * 1e3:.1f} mV")


def conditions(nodes, width=6):
    """.ic lines that set every node, a few to a line."""
    items = [f"v({node})={volts:.9g}" for node, volts in sorted(nodes.items()) if not node.startswith("i(")]
    return "\n".join(".ic " + " ".join(items[index:index + width]) for index in range(0, len(items), width))


def currents(nodes):
    """Control lines that give every inductor its current at the start.

    `uic` starts an inductor at zero current unless told otherwise. The kit's varactor keeps its charge
    as the current of a 1 H inductor, so at zero it would dump that charge into the well in the first
    step (0.6 V at the well node in the first femtoseconds).
    """
    return "\n".join(f"alter @{name[2:-1]}[ic]={amps:.9g}" for name, amps in sorted(nodes.items())
                     if name.startswith("i("))
