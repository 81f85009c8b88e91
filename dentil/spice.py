# ----------------------------------------------------------------------------
# spice.py   ngspice runs and their printed figures
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
FATAL = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open input file|^Too (few|many) parameters for subcircuit|"
                   r"could not find a valid modelname|Undefined parameter", re.M)
# Squarer outputs held just either side of their trip point through the operating point. With the
# low-threshold gain stages the earlier 1.0 and 0.8 V left ss_hot without a converging start.
SQUARER_HOLD = {"sa": 0.9, "sb": 0.85}
GMIN = 1e-10
NO_OPERATING_POINT = re.compile(r"^Error: (Transient op failed|The operating point could not be simulated)", re.M)

COSH = re.compile(r"^Error: [-+0-9.e, ]+ out of range for (cosh|\*)\n(\s+in line \S+\n)?", re.M)
RECOVERED = re.compile(r"^Note: (Transient op finished successfully|Dynamic gmin stepping completed|"
                       r"True gmin stepping completed|Source stepping completed)", re.M)
TRANSIENT_OP = re.compile(r"^Note: Transient op started", re.M)

# Last resort of a deck that judges its own start: a 5 ns transient operating point, gmin stepping first
FALLBACK = "optran 1 1 1 100p 5n 0"

INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


class SimulationError(RuntimeError):
    """ngspice failed, or printed something that makes its results worthless."""


class OperatingPointError(SimulationError):
    """No method found an operating point that keeps the deck's .ic."""


class Corner:
    """Process, supply and temperature, from signoff's variables or given."""

    def __init__(self, name="tt", process="tt", vdd=1.8, temp=27.0, res="typ", cap="typ"):
        self.name, self.process, self.vdd, self.temp, self.res, self.cap = name, process, float(vdd), float(temp), res, cap

    @classmethod
    def from_environment(cls):
        env = os.environ
        if "SIGNOFF_CORNER" not in env:
            return cls()
        return cls(env["SIGNOFF_CORNER"], env["SIGNOFF_PROCESS"], env["SIGNOFF_VDD"], env["SIGNOFF_TEMP"],
                   env.get("SIGNOFF_RES", "typ"), env.get("SIGNOFF_CAP", "typ"))

    def __str__(self):
        return f"{self.name} ({self.process}, {self.vdd:g} V, {self.temp:g} C)"


def header(corner):
    """Model and corner lines: signoff's header where it gives one, else the kit's combined library."""
    if os.environ.get("SIGNOFF_HEADER"):
        return f'.include "{os.environ["SIGNOFF_HEADER"]}"\n'
    library = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    if not library.is_file():
        raise SimulationError(f"no SKY130 model library at {library}")
    return f".lib {library} {corner.process}\n.temp {corner.temp}\n.param vdd={corner.vdd}\n"


def environment(folder):
    """signoff's start-up folder where it set one, else our own with the same settings."""
    env = dict(os.environ)
    if not env.get("SPICE_USERINIT_DIR"):
        Path(folder, ".spiceinit").write_text("\n".join(INIT) + "\n")
        env["SPICE_USERINIT_DIR"] = str(folder)
    env["OMP_NUM_THREADS"] = "1"
    return env


def pwl(values, starts, ramp):
    """PWL text of a level that steps to each value at its start time over ramp, written only where it
    changes. A value given as text (a parameter expression) is written as it is."""
    def level(value):
        return value if isinstance(value, str) else f"{value:.6g}"

    points = [f"0 {level(values[0])}"]
    for before, after, start in zip(values[:-1], values[1:], starts[1:]):
        if after != before:
            points += [f"{start:.6e} {level(before)}", f"{start + ramp:.6e} {level(after)}"]
    return f"PWL({' '.join(points)})"


def squarer_hold(instance):
    """Lines that give a deck with the prescaler instance its operating point at every corner.

    At ff_cold the squarer's self-biased inverter and the DC-coupled stages behind it have a gain of
    thousands, so no method converges from the trip point. With its two outputs held by .ic the clocks sit
    at the rails, which leaves the divider's dynamic nodes with nothing but junction leakage, so gmin is
    raised from 1 pS to define them. A shunt resistor on every node would do the same for the divider but
    flattens the varactor's tuning. The .ic holds only through the operating point and releases the nodes
    at t = 0.
    """
    nodes = " ".join(f"v({instance}.{node})={volts:g}" for node, volts in SQUARER_HOLD.items())
    return f".ic {nodes}\n.options gmin={GMIN:g}"


def held_start_lost(deck, log):
    """True when a deck with .ic took its operating point from ngspice's transient operating point, which
    starts from zero and never applies the .ic. A deck that sets its own fallback judges its start itself."""
    if FALLBACK in deck:
        return False
    return bool(re.search(r"^\.ic\s", deck, re.M | re.I)) and bool(TRANSIENT_OP.search(log))


def settled(log):
    """The log less the overflows of operating-point attempts that ngspice abandoned.

    The varactor model overflows a cosh, or a product, when gmin or source stepping strays far from the
    solution. Those
    attempts are thrown away, so their messages count only where no later method reached an operating point.
    """
    if not RECOVERED.search(log):
        return log
    return COSH.sub("", log)


def run(deck, folder, name):
    """Run one deck in batch mode and return its log. Any ngspice error raises SimulationError.

    No time limit is set here: a run is bounded by its own stop time, and signoff's minutes bound a bench.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.rstrip().endswith(".end") else deck + "\n.end\n")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment(folder), capture_output=True,
                              text=True)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    check_log(deck, log, path, done.returncode)
    return log


def check_log(deck, log, path, returncode=0):
    """SimulationError for a failed run, OperatingPointError where only the operating point failed."""
    where = path.with_suffix(".log")
    if NO_OPERATING_POINT.search(log):
        raise OperatingPointError(f"{path}: no operating point; see {where}")
    if returncode != 0 or (found := FATAL.search(settled(log))):
        reason = found[0].strip() if returncode == 0 else f"exit code {returncode}"
        raise SimulationError(f"{path}: {reason}; see {where}")
    if held_start_lost(deck, log):
        raise OperatingPointError(f"{path}: the operating point came from ngspice's transient operating point, "
                                  f"which ignores .ic; see {where}")


def figures(log, wanted=()):
    """{name: value} of the lines 'name = number'. A wanted name that is absent or not a number raises."""
    found = {}
    for line in log.split("\n"):
        if match := FIGURE.match(line):
            found[match[1].lower()] = float(match[2])
    missing = [name for name in wanted if name.lower() not in found]
    if missing:
        raise SimulationError(f"ngspice printed no value for {', '.join(missing)}")
    return found


def waveforms(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as {name: array}, time first."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no waveform file {path}")
    lines = path.read_text().split("\n")
    columns = lines[0].split()
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable waveform data ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != len(columns):
        raise SimulationError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns under {len(columns)} names")
    table = {column.lower(): data[:, index] for index, column in enumerate(columns)}
    missing = [name for name in names if name.lower() not in table]
    if missing:
        raise SimulationError(f"{path} lacks {', '.join(missing)} (has {', '.join(columns)})")
    return {name: table[name.lower()] for name in names}


def columns(path, count):
    """The columns of a wrdata file written with wr_singlescale and wr_vecnames, by position."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no waveform file {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) != count:
        raise SimulationError(f"{path}: {len(names)} columns named, {count} expected")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable waveform data ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != count:
        raise SimulationError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, {count} expected")
    return [data[:, index] for index in range(count)]
