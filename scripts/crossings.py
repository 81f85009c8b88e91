#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py   Block benches at the corner crossings
# ----------------------------------------------------------------------------

import argparse
import csv
import json
import math
import os
import subprocess
import sys
import threading
import tomllib
from pathlib import Path

from dentil.crossings import BUDGETS, CROSSINGS, BenchError, figures

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/dentil.toml"
LIMITS = ROOT / "signoff/dentil.limits.toml"
SIGNOFF_CORNERS = ["tt", "ss_hot", "ff_cold"]
RUN_FIELDS = ["bench", "corner", "exit_code", "cpu_s", "error"]
FIGURE_FIELDS = ["bench", "corner", "figure", "low", "high", "budget", "status"]


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def value(item):
    if isinstance(item, str):
        return json.dumps(item)
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, (int, float)):
        return repr(item)
    if isinstance(item, list):
        return "[" + ", ".join(value(entry) for entry in item) + "]"
    raise TypeError(f"no TOML form for {item!r}")


def table(header, entries):
    width = max(len(key) for key in entries)
    return [header, *(f"{key:<{width}} = {value(entry)}" for key, entry in entries.items()), ""]


def configuration():
    """The sign-off configuration's blocks and benches with the sign-off corners and the crossings.

    The locked limits are left out, because only the printed figures are wanted here.
    """
    design = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads(LIMITS.read_text())
    benches = [bench for bench in design["bench"] if bench["name"] in BUDGETS]
    lines = ["# " + "-" * 76, "# crossings.toml   Crossing corners, written by scripts/crossings.py",
             "# " + "-" * 76, ""]
    lines += [f"kind = {value(limits['kind'])}", f"kit  = {value(limits['kit'])}", ""]

    # The sign-off configuration's patience, or signoff cuts the osc bench at its bare minutes
    if "patience" in design:
        lines += [f"patience = {value(design['patience'])}", ""]
    lines += table("[models]", {"no_liberty": "figures of block benches at corner crossings, judged by no row"})
    lines += table("[library]", design["library"])
    lines += table("[spice]", design["spice"])
    for corner in limits["corner"] + CROSSINGS:
        lines += table("[[corner]]", corner)
    for bench in benches:
        lines += table("[[bench]]", bench)
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def complaint(output, bench, corner, code):
    """signoff's own line about a failed run, else its last line."""
    lines = [line.strip() for line in output.split("\n") if line.strip()] or ["no output"]
    said = next((line for line in lines if line.startswith(f"{bench} {corner}:")), lines[-1])
    return f"exit code {code}: {said[:240]}"


def simulate(config, bench, corner, logs):
    """One signoff sim run: (run row, {figure: (low, high)}) read from the bench's own log."""
    said = logs / f"{bench}.{corner}.signoff.log"
    with open(said, "w") as stream:
        process = subprocess.Popen(["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner],
                                   cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)

        # Reap the run here, so that its CPU time is its own while another run goes on beside it
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    output = said.read_text(errors="replace")
    row = {"bench": bench, "corner": corner, "exit_code": process.returncode, "cpu_s": f"{cpu:.1f}", "error": ""}
    found = {}

    # signoff shortens its summary line, so the figures come from the run's log (run.log of a deck,
    # command.log of a command bench), which the next run of the same bench would erase
    folder = ROOT / "build/signoff" / f"{config.stem}.sim.{bench}" / "spec" / bench / corner
    try:
        found_logs = [folder / name for name in ("run.log", "command.log") if (folder / name).is_file()]
        if len(found_logs) != 1:
            raise BenchError(f"{len(found_logs)} run logs for {bench} at {corner} in {folder.relative_to(ROOT)}")
        text = found_logs[0].read_text(errors="replace")
        (logs / f"{bench}.{corner}.run.log").write_text(text)
        found = figures(text)
    except BenchError as error:
        row["error"] = str(error)
    if process.returncode != 0:
        row["error"] = complaint(output, bench, corner, process.returncode)
    return row, found


def next_task(pending, running):
    """The first pending (bench, corner) whose bench is not running, because signoff sim empties a bench's
    folder at the start of every run of it."""
    busy = {bench for bench, _ in running}
    return next((task for task in pending if task[0] not in busy), None)


def run_all(config, tasks, logs, jobs):
    """Every (bench, corner) run, at most jobs at a time: {task: (run row, figures)}."""
    pending, running, results = list(tasks), set(), {}
    condition = threading.Condition()

    def worker():
        while True:
            with condition:
                task = next_task(pending, running)
                while task is None and pending:
                    condition.wait()
                    task = next_task(pending, running)
                if task is None:
                    return
                pending.remove(task)
                running.add(task)
            try:
                run, found = simulate(config, *task, logs)
            except (OSError, subprocess.SubprocessError) as error:
                run, found = {"bench": task[0], "corner": task[1], "exit_code": 1, "cpu_s": "", "error": str(error)}, {}
            with condition:
                running.discard(task)
                results[task] = (run, found)
                misses = [row["figure"] for row in judged(*task, found) if row["status"] == "miss"]
                print(f"{task[0]:<12} {task[1]:<11} {run['cpu_s']:>7} s  "
                      + (run["error"] or ("misses: " + ", ".join(misses) if misses else "no miss")), flush=True)
                condition.notify_all()

    workers = [threading.Thread(target=worker) for _ in range(max(1, jobs))]
    for thread in workers:
        thread.start()
    for thread in workers:
        thread.join()
    return results


def judged(bench, corner, found):
    rows = []
    for budget in BUDGETS[bench]:
        span = found.get(budget.figure)
        rows.append({"bench": bench, "corner": corner, "figure": budget.figure,
                     "low": "" if span is None else f"{span[0]:.6g}", "high": "" if span is None else f"{span[1]:.6g}",
                     "budget": budget.text, "status": budget.judge(span)})
    return rows


def rejudged(runs, rows):
    """Statuses again from the stored figures. Figures of a failed run are kept in the CSV but judged by no
    budget, because signoff voids a run with any ngspice error."""
    failed = {(run["bench"], run["corner"]) for run in runs if run["error"]}
    budgets = {(bench, budget.figure): budget for bench, entries in BUDGETS.items() for budget in entries}
    for row in rows:
        budget = budgets[(row["bench"], row["figure"])]
        span = None if row["low"] == "" else (float(row["low"]), float(row["high"]))
        row["budget"] = budget.text
        row["status"] = "run failed" if (row["bench"], row["corner"]) in failed else budget.judge(span)
    return rows


def reread(runs, logs):
    """Figure rows of every stored run, read again from the logs that the runs left."""
    rows = []
    for run in runs:
        said = logs / f"{run['bench']}.{run['corner']}.signoff.log"
        if int(run["exit_code"]) != 0 and said.is_file():
            run["error"] = complaint(said.read_text(), run["bench"], run["corner"], run["exit_code"])
        log = logs / f"{run['bench']}.{run['corner']}.run.log"
        found = {}
        try:
            if not log.is_file():
                raise BenchError(f"no stored log {log.relative_to(ROOT)}")
            found = figures(log.read_text(errors="replace"))
            if int(run["exit_code"]) == 0:
                run["error"] = ""
        except BenchError as error:
            if int(run["exit_code"]) == 0:
                run["error"] = str(error)
        rows += judged(run["bench"], run["corner"], found)
    return rows


def merge(path, rows, done):
    """Rows of an earlier CSV whose (bench, corner) was not rerun, then the new rows."""
    kept = []
    if path.is_file():
        with open(path, newline="") as stream:
            kept = [row for row in csv.DictReader(stream) if (row["bench"], row["corner"]) not in done]
    return kept + rows


def write(path, fields, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fields)
        writer.writeheader()
        writer.writerows(rows)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def number(figure):
    if figure == 0 or not math.isfinite(figure):
        return f"{figure:g}"
    if float(figure).is_integer() and abs(figure) < 1e4:
        return f"{int(figure)}"
    digits = max(0, 3 - math.floor(math.log10(abs(figure))))
    text = f"{figure:.{digits}f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


def cell(row, run):
    if run is None:
        return "not run"
    if run["error"]:
        return "failed"
    if row is None or row["status"] == "no figure":
        return "no figure"
    low, high = number(float(row["low"])), number(float(row["high"]))
    text = low if low == high else f"{low} to {high}"
    marks = {"miss": " (miss)", "above tt budget": " (over tt)"}
    return text + marks.get(row["status"], "")


def simple_table(rows):
    widths = [max(len(row[index]) for row in rows) for index in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(rows[0], widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return lines + [rule, ""]


def tables(runs, rows, corners, section=3):
    """One numbered table a bench, then the CPU time of every run, as reStructuredText."""
    run_of = {(run["bench"], run["corner"]): run for run in runs}
    row_of = {(row["bench"], row["corner"], row["figure"]): row for row in rows}
    lines = []
    number_in_section = 0
    for bench, budgets in BUDGETS.items():
        if not any((bench, corner) in run_of for corner in corners):
            continue
        number_in_section += 1
        grid = [["Figure", "Budget", *corners]]
        for budget in budgets:
            grid.append([budget.label, budget.text] +
                        [cell(row_of.get((bench, corner, budget.figure)), run_of.get((bench, corner)))
                         for corner in corners])
        title = f"{section}.{number_in_section} {bench} bench"
        lines += [title, "-" * len(title), "", f"The {bench} bench printed the figures below.", "",
                  *simple_table(grid)]

    grid = [["Bench", *corners]]
    for bench in BUDGETS:
        if any((bench, corner) in run_of for corner in corners):
            grid.append([bench] + [run_of[(bench, corner)]["cpu_s"] if (bench, corner) in run_of else "not run"
                                   for corner in corners])
    lines += ["CPU time of each run (s)", "-" * 24, "", *simple_table(grid)]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Block benches at the corner crossings, outside sign-off")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--benches", nargs="*", default=[name for name in BUDGETS if name != "osc"])
    parser.add_argument("--corners", nargs="*", default=[corner["name"] for corner in CROSSINGS])
    parser.add_argument("--jobs", type=int, default=1, help="signoff sim runs at a time, one ngspice run each")
    parser.add_argument("--tables-only", action="store_true", help="judge the stored logs again and rewrite the tables")
    args = parser.parse_args()

    out = ROOT / args.out
    logs = out / "logs"
    logs.mkdir(parents=True, exist_ok=True)
    config = out / "crossings.toml"
    config.write_text(configuration())
    checked = subprocess.run(["signoff", "validate", str(config.relative_to(ROOT))], cwd=ROOT, capture_output=True,
                             text=True)
    if checked.returncode != 0:
        print(checked.stdout + checked.stderr, file=sys.stderr)
        print(f"signoff refused {config}", file=sys.stderr)
        return 1

    unknown = [bench for bench in args.benches if bench not in BUDGETS]
    if unknown:
        print(f"no budgets for {', '.join(unknown)}", file=sys.stderr)
        return 1

    runs, rows, done = [], [], set()
    if not args.tables_only:
        tasks = [(bench, corner) for bench in args.benches for corner in args.corners]
        results = run_all(config, tasks, logs, args.jobs)
        for task in tasks:
            run, found = results[task]
            runs.append(run)
            rows += judged(*task, found)
            done.add(task)
    runs = merge(out / "runs.csv", runs, done)
    if args.tables_only:
        rows, done = reread(runs, logs), {(run["bench"], run["corner"]) for run in runs}
    rows = rejudged(runs, merge(out / "figures.csv", rows, done))
    write(out / "runs.csv", RUN_FIELDS, runs)
    write(out / "figures.csv", FIGURE_FIELDS, rows)

    order = SIGNOFF_CORNERS + [corner["name"] for corner in CROSSINGS]
    shown = [corner for corner in order if any(run["corner"] == corner for run in runs)]
    (out / "tables.rst").write_text(tables(runs, rows, shown))

    failed = [f"{run['bench']} at {run['corner']}: {run['error']}" for run in runs if run["error"]]
    missing = [f"{row['bench']}.{row['figure']} at {row['corner']}" for row in rows if row["status"] == "no figure"]
    for line in failed + [f"no figure: {item}" for item in missing]:
        print(line, file=sys.stderr)
    return 1 if failed or missing else 0


if __name__ == "__main__":
    sys.exit(main())
