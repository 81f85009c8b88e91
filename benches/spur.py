#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# spur.py   Reference spur bench at the highest lock voltage
# ----------------------------------------------------------------------------

import argparse
import json
import os
import sys
import time
from pathlib import Path

from dentil import design, loop, measure, spice, spur

ROOT = Path(__file__).resolve().parent.parent


def stage(name, detail):
    print(f"stage {name:<20} {detail:<44} cpu {spur.cpu() / 60:6.2f} min", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Reference spur of the closed loop at one corner and sample")
    parser.add_argument("--settle-cycles", type=int, default=spur.SETTLE_CYCLES)
    parser.add_argument("--read-cycles", type=int, default=spur.READ_CYCLES)
    parser.add_argument("--folder", default=None)
    args = parser.parse_args(argv)
    corner = spice.Corner.from_environment()
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build/spur" / corner.name)
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()

    # Oscillator at this corner
    stage("start", str(corner))
    found = spur.measure_oscillator(folder, corner)
    shape, codes = found["shape"], found["codes"]
    stage("oscillator", f"band {found['band']}, lock {shape['lock']:.3f} V, {shape['slope'] / 1e6:.1f} MHz/V")
    measured = spur.cpu()

    # Loop settled at its own lock point
    waves, first, start = spur.settle(folder, corner, found, args.settle_cycles, args.read_cycles)
    stage("loop", f"{args.settle_cycles + args.read_cycles} cycles from {first * 1e9:.2f} ns")
    # The spur is an estimate from one transient with noiseless devices and an ideal oscillator stand-in
    inductance = spur.coil_inductance(spur.netlist_text())
    figures = spur.spur_figures(waves, first, corner.vdd, shape["slope"], inductance, design.N * design.F_REF,
                                args.read_cycles)
    figures |= start
    figures |= {"band_code": found["band"], "gm_trim_code": codes["gm_trim"], "cp_trim_code": codes["cp_trim"],
                "lock_index": found["index"], "kvco_step": found["walk"]["step"],
                "fit_lock_vctrl_v": shape["lock"], "kvco_lock_mhz_v": shape["slope"] / 1e6,
                "fit_amplitude_v": found["amplitude"],
                "oscillator_fallback_runs": found["fallbacks"],
                "measure_cpu_min": measured / 60, "bench_cpu_min": spur.cpu() / 60, "bench_s": time.time() - started}
    (folder / "spur.json").write_text(json.dumps({"fits": found["fits"], "codes": codes, "shape": shape,
                                                  "figures": figures}, indent=2))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if abs(figures["phase_drift_ps"]) > spur.SETTLED_DRIFT * 1e12:
        print(f"error: the sampled phase moved {figures['phase_drift_ps']:.2f} ps over the read window, more than "
              f"{spur.SETTLED_DRIFT * 1e12:g} ps, so the loop had not settled", file=sys.stderr)
        return 1
    if figures["pump_pulses"]:
        print(f"error: the pump fired {figures['pump_pulses']} times after the release, so the loop left locked "
              "mode", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError, loop.LoopError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
