#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py   Model bench: block fit, loop gain, model runs, noise
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

from dentil import fit, loop, measure, model, model_bench, noise, spice, vctrl_load

ROOT = Path(__file__).resolve().parent.parent


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model bench: blocks, fit, loop gain, model runs and noise at one corner")
    parser.add_argument("--record", help="evaluate this fit record instead of measuring")
    parser.add_argument("--full-bands", action="store_true", help="measure every band at 0.3, 0.9 and 1.5 V")
    parser.add_argument("--searched-at", nargs="*", default=[], metavar="CORNER",
                        help="also run the amplitude search on transistors at N = 24 and 25 at these corners")
    parser.add_argument("--folder", default=None)
    args = parser.parse_args(argv)
    corner = spice.Corner.from_environment()
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build/model" / corner.name)
    return model_bench.run(corner, folder, os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"),
                           args.record, args.full_bands, corner.name in args.searched_at)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError, fit.FitError, loop.LoopError, model.FitError,
            noise.NoiseError, vctrl_load.LoadError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
