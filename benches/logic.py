#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py   Self-checking logic bench around the loop model
# ----------------------------------------------------------------------------

import argparse
import os
import resource
import sys
from pathlib import Path

from dentil import icarus, logic_bench, model, spice

ROOT = Path(__file__).resolve().parent.parent
FIT = ROOT / "benches/logic_fit_tt.json"
RESET_BENCH = ROOT / "benches/logic_reset/reset_tb.sv"


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def report(result):
    verdict = "pass" if result.passed else "FAIL"
    print(f"case {result.name:<20} {verdict}  {result.cpu_s:5.1f} s  {result.detail}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Logic cases in d_cosim around the loop model, and the reset test")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--fit", default=str(FIT))
    parser.add_argument("--slips", action="store_true",
                        help="only the two slips and the lock they start from, without the reset test")
    args = parser.parse_args(argv)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic")
    folder.mkdir(parents=True, exist_ok=True)
    fit = model.load_fit(args.fit)
    unjudged = 0
    only = logic_bench.SLIPS if args.slips else None

    # Reset test in Icarus, left out with --slips
    unknown = None
    if not args.slips:
        try:
            found = icarus.figures(icarus.run(RESET_BENCH, folder / "reset"), ["unknown_outputs", "sampled_cycles"])
            unknown = found["unknown_outputs"]
            print(f"reset test: {found['sampled_cycles']} cycles sampled")
        except icarus.IcarusError as error:
            print(f"reset test did not run: {error}")
            unknown, unjudged = -1, 1

    # Logic build and cases
    try:
        library = model.build_logic(folder / "build")
    except spice.SimulationError as error:
        print(f"the logic did not build: {error}")
        print(f"failures = {len(only) if only else len(logic_bench.cases(fit)) + 2}")
        if unknown is not None:
            print(f"unknown_outputs = {unknown}")
        return 1
    results = logic_bench.run_all(fit, folder / "cases", library, report, only)
    failures = sum(not result.passed for result in results)
    unjudged += sum(not result.judged for result in results)

    lock_time = results[0].times.get("lock_time_us")
    if lock_time is not None:
        print(f"lock_time_n25_us = {lock_time:.4g}")
    print(f"cases = {len(results)}")
    print(f"failures = {failures}")
    if unknown is not None:
        print(f"unknown_outputs = {unknown}")
    print(f"cpu_minutes = {cpu_seconds() / 60:.3g}")
    if unjudged:
        print(f"{unjudged} check(s) could not be run or judged", file=sys.stderr)
    return 1 if unjudged else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except model.FitError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
