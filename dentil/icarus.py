# ----------------------------------------------------------------------------
# icarus.py   Icarus Verilog runs of the logic's testbenches
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(-?\d+)\s*$", re.M)


class IcarusError(RuntimeError):
    """Icarus is missing, did not compile the sources or did not finish the run."""


def sources():
    """Every synthesisable module of the logic."""
    found = sorted(RTL.glob("*.sv"))
    if not any(path.name == "dentil_logic.sv" for path in found):
        raise IcarusError(f"no dentil_logic.sv in {RTL}")
    return found


def run(testbench, folder, extra=()):
    """Compile the testbench with the logic and run it; returns what it printed."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise IcarusError(f"{tool} is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / (Path(testbench).stem + ".vvp")
    command = ["iverilog", "-g2012", "-s", Path(testbench).stem, "-o", str(image), str(testbench), *map(str, extra),
               *map(str, sources())]
    built = subprocess.run(command, capture_output=True, text=True)
    if built.returncode != 0:
        raise IcarusError(f"iverilog failed:\n{built.stdout}{built.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    if ran.returncode != 0 or "$finish called" not in ran.stdout + ran.stderr:
        raise IcarusError(f"vvp did not finish:\n{ran.stdout}{ran.stderr}")
    return ran.stdout


def figures(text, names):
    """Integer figures printed as name = value; a missing one raises."""
    found = {name: int(value) for name, value in FIGURE.findall(text)}
    missing = [name for name in names if name not in found]
    if missing:
        raise IcarusError(f"the run printed no {', '.join(missing)}")
    return found
