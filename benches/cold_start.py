#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cold_start.py   The logic's first amplitude search and bank count on transistors from en low
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

from dentil import cold_start, measure, model, spice

ROOT = Path(__file__).resolve().parent.parent


def main(argv=None):
    parser = argparse.ArgumentParser(description="Cold start of the logic on the transistor top level: the first "
                                                 "amplitude search and the first bank count")
    parser.add_argument("--folder", default=None)
    args = parser.parse_args(argv)
    corner = spice.Corner.from_environment()
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build/cold_start" / corner.name)
    folder.mkdir(parents=True, exist_ok=True)
    library = model.build_logic(folder / "logic")
    found = cold_start.run(folder / "run", corner, library)
    for index, trial in enumerate(found["trials"]):
        verdict = "valid" if trial["valid"] else "WRONG"
        print(f"trial {index}: code {trial['code']:2d} at {trial['time_ns']:.0f} ns, {trial['swing_v']:.3f} V at vs, "
              f"amp_hi {trial['amp_hi']}, {verdict}")
    for name, value in cold_start.figures(found).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
