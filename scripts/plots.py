#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py   Tuning curves and lock transient from the bench runs
# ----------------------------------------------------------------------------

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from dentil import noise  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def rows(path):
    if not path.is_file():
        raise SystemExit(f"no run output at {path}: run `make osc` and `make lock` first")
    with open(path, newline="") as stream:
        found = list(csv.DictReader(stream))
    if not found:
        raise SystemExit(f"{path} holds no rows")
    return found


def tuning(folder, corner, out):
    table = rows(folder / "bands.csv")
    figure, (curves, slopes) = plt.subplots(2, 1, figsize=(5.2, 6.0), dpi=110, sharex=True)
    for band in sorted({int(row["band"]) for row in table}):
        points = sorted((float(row["vctrl_v"]), float(row["f_ghz"])) for row in table if int(row["band"]) == band)
        line, = curves.plot(*zip(*points), marker="o", markersize=3, label=f"band {band}")

        # Local slope of each step between measured points
        middles = [(low[0] + high[0]) / 2 for low, high in zip(points, points[1:])]
        local = [(high[1] - low[1]) / (high[0] - low[0]) * 1e3 for low, high in zip(points, points[1:])]
        slopes.plot(middles, local, marker="o", markersize=3, color=line.get_color())
    curves.axhspan(2.39, 2.51, color="0.9", zorder=0)
    curves.set_ylabel("frequency (GHz)")
    curves.set_title(f"Oscillator bands, osc bench, {corner}, schematic", fontsize=9)
    curves.legend(fontsize=6, ncol=2)
    curves.grid(alpha=0.3)
    slopes.axvspan(0.4, 1.4, color="0.93", zorder=0)
    slopes.axhspan(60, 150, color="0.85", zorder=0, alpha=0.4)
    slopes.set_xlabel("vctrl (V)")
    slopes.set_ylabel("local slope (MHz/V)")
    slopes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / f"tuning_{corner}.png")


def transient(folder, corner, out):
    runs = [("settling run, fitted oscillator and prescaler", rows(folder / "cycles_settle.csv")),
            ("run on transistors alone", rows(folder / "cycles_transistor.csv"))]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5.2, 4.2), dpi=110)
    # The settling run's phase is read from the trk fall; its final value is the sampler's lock point, from
    # which the run on transistors alone reads its own phase.
    for (label, table), lock in zip(runs, (float(runs[0][1][-1]["offset_ps"]), 0.0)):
        cycles = [int(row["cycle"]) for row in table]
        start = float(table[0]["vctrl_v"])
        top.plot(cycles, [(float(row["vctrl_v"]) - start) * 1e3 for row in table], marker=".", markersize=3,
                 label=label)
        bottom.plot(cycles, [float(row["offset_ps"]) - lock for row in table], marker=".", markersize=3,
                    label=label)
    top.set_ylabel("vctrl from preset (mV)")
    bottom.set_ylabel("phase from lock point (ps)")
    bottom.set_xlabel("reference cycle")
    top.set_title(f"Lock transient, N = 25, lock bench, {corner}, schematic", fontsize=9)
    top.legend(fontsize=6)
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / f"lock_transient_{corner}.png")


def phase_noise(folder, corner, out):
    table = folder / f"phase_noise_{corner}.csv"
    if not table.is_file():
        raise SystemExit(f"no phase noise table at {table}: run `make noise` first")
    noise.plot(table, out / f"phase_noise_{corner}.png", corner)


def main():
    parser = argparse.ArgumentParser(description="Plots from the osc, lock and noise runs")
    parser.add_argument("--osc", default="build/signoff/dentil.sim.osc/spec/osc/tt", help="run folder of the osc bench")
    parser.add_argument("--lock", default="build/signoff/dentil.sim.lock/spec/lock/tt", help="run folder of the lock bench")
    parser.add_argument("--noise", default="build/signoff/dentil.sim.model/spec/model/tt/noise",
                        help="run folder of the noise budget (the model bench runs it)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--only", choices=["tuning", "lock", "noise"], help="make one plot")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args()
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    if args.only in (None, "tuning"):
        tuning(ROOT / args.osc, args.corner, out)
    if args.only in (None, "lock"):
        transient(ROOT / args.lock, args.corner, out)
    if args.only in (None, "noise"):
        phase_noise(ROOT / args.noise, args.corner, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
