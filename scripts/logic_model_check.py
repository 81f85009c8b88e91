#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic_model_check.py   Clocks the d_cosim build of the logic once
# ----------------------------------------------------------------------------

import argparse
import subprocess
import sys
from pathlib import Path

from dentil import model, spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "model/logic_cosim_check.sp"

# Reset, then start at 110 ns: en and cal_en rise, address 0 reads auto-relock (0x02), address 1 reads
# N = 25, the amplitude search with amp_hi low ends at code 15, and the divider sits at N = 16.
EXPECTED = {"en_before": 0, "en_after": 1, "cal_en_after": 1, "control_read": 2, "ratio_read": 25,
            "amp_code": 15, "p_code": 0}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build the logic for d_cosim and run its check deck")
    parser.add_argument("--folder", default=str(ROOT / "build/logic_model"))
    args = parser.parse_args(argv)
    folder = model.build_logic(Path(args.folder).resolve()).parent
    ran = subprocess.run(["ngspice", "-b", str(DECK)], capture_output=True, text=True, cwd=folder)
    (folder / "check.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise spice.SimulationError(f"ngspice failed on {DECK.name}, see {folder / 'check.log'}")
    found = spice.figures(ran.stdout, list(EXPECTED))
    wrong = {name: value for name, value in found.items() if name in EXPECTED and value != EXPECTED[name]}
    for name in EXPECTED:
        print(f"{name} = {found[name]:g}")
    if wrong:
        raise spice.SimulationError(f"d_cosim run differs from the expected values: {wrong}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
