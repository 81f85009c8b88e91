#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# swaps.py   Loop reruns as blocks move from stand-ins to transistors
# ----------------------------------------------------------------------------

import argparse
import csv
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from dentil import spice

ROOT = Path(__file__).resolve().parent.parent

# Swap order: passive and bias blocks first. The oscillator and prescaler stay fitted stand-ins here,
# as in the lock bench's settling run, and come in with its run on transistors.
ORDER = [
    ("loop_filter",),
    ("bias",),
    ("ref_buffer",),
    ("pulse_gen",),
    ("cml_buffer",),
    ("charge_pump",),
    ("pfd_dz",),
    ("iso_buffer",),
    ("sampler",),
]
FITTED = {"vco", "prescaler"}
FIGURES = ["held_cycles", "settle_final_vctrl_v", "settle_final_phase_ps", "settle_pump_pulses", "band_code",
           "settle_run_s"]


def stages():
    """(label, behavioural blocks) from all stand-ins to all transistors, one swap a step."""
    remaining = {cell for group in ORDER for cell in group} | FITTED
    found = [("none swapped", sorted(remaining))]
    for group in ORDER:
        remaining -= set(group)
        found.append(("+ " + group[0], sorted(remaining)))
    return found


def run(index, label, behavioural, out, cycles):
    folder = out / f"{index:02d}_{label.replace('+ ', '').replace(' ', '_')}"
    command = [sys.executable, str(ROOT / "benches/lock.py"), "--folder", str(folder), "--settle-cycles", str(cycles),
               "--fitted", ",".join(behavioural), "--skip-transistor"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                          env={**spice.environment(ROOT / "build"), "PYTHONPATH": str(ROOT)})
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        return label, {"error": (done.stderr.strip().split("\n") or ["exit code"])[-1]}
    return label, spice.figures(done.stdout)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/swaps")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--cycles", type=int, default=100)
    parser.add_argument("--only", type=int, nargs="*", help="stage numbers to run")
    args = parser.parse_args()
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    chosen = [(index, *stage) for index, stage in enumerate(stages()) if args.only is None or index in args.only]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda item: (item[0], *run(*item, out, args.cycles)), chosen))
    summary = out / "summary.csv"
    rows = {}
    if summary.is_file():
        with open(summary, newline="") as stream:
            rows = {int(row["stage"]): row for row in csv.DictReader(stream)}
    for index, label, values in results:
        rows[index] = {"stage": index, "swap": label, **{name: values.get(name, "") for name in FIGURES},
                       "error": values.get("error", "")}
    with open(summary, "w", newline="") as stream:
        table = csv.DictWriter(stream, ["stage", "swap", *FIGURES, "error"])
        table.writeheader()
        table.writerows(rows[index] for index in sorted(rows))
    for index, label, values in results:
        print(f"{index:2d} {label:<16} " + (values.get("error") or "  ".join(f"{name}={values.get(name, float('nan')):.4g}" for name in FIGURES)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
