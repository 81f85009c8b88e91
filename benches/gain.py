#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gain.py   Loop gain after calibration from the block measurements
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

from dentil import fit, loop, measure, model_bench, search, spice, vctrl_load

ROOT = Path(__file__).resolve().parent.parent


def run(corner, folder, header, netlist, record_path=None, searched=False):
    """Bandwidth and phase margin after bank search and trim at one corner, printed as name = number. With
    searched, also at N = 24 and 25 with the amplitude that the search reaches on transistors."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Blocks that set the loop gain
    if record_path:
        record = fit.load(record_path, fit.LOOP_GAIN)
    else:
        record = fit.measure(corner, folder, header, netlist, blocks=fit.LOOP_GAIN)
    fit.write(record, folder / "gain_fit.json", fit.LOOP_GAIN)

    # Loop gain of every kept band, locked mode
    cases, worst = loop.evaluate(record, ("locked",))
    model_bench.write_cases(folder / "cases.csv", cases)
    print(f"trim codes from {loop.TRIM_SOURCE}")
    print(f"bands: {record['bands_method']}")
    print(f"calibration_cases = {len(cases['locked'])}")
    model_bench.print_figures(model_bench.figures(record, worst, cases))

    # The same loop gain at N = 24 and 25 with the amplitude that the search reaches on transistors
    if searched:
        model_bench.print_figures(search.searched_figures(record, corner, folder / "search", record_path))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop gain bench: bandwidth and phase margin after calibration")
    parser.add_argument("--record", help="evaluate this fit record instead of measuring")
    parser.add_argument("--searched", action="store_true",
                        help="also run the amplitude search on transistors at N = 24 and 25")
    parser.add_argument("--folder", default=None)
    args = parser.parse_args(argv)
    corner = spice.Corner.from_environment()
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build/gain" / corner.name)
    return run(corner, folder, os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"), args.record,
               args.searched)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError, fit.FitError, loop.LoopError,
            vctrl_load.LoadError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
