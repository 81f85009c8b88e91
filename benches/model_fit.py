#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_fit.py   Block fit and loop gain figures at one corner
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

from dentil import fit, loop, measure, spice

ROOT = Path(__file__).resolve().parent.parent
SUFFIX = {"locked": "", "combined": "_combined", "pfd": "_pfd", "chosen": "_chosen"}


def figures(record, worst, cases):
    found = {}
    if "cpu_s" in record:
        found["measure_cpu_min"] = sum(record["cpu_s"].values()) / 60
        found |= {f"measure_{name}_s": seconds for name, seconds in record["cpu_s"].items()}
    found |= {"fit_held_ratio": record["held_ratio"], "fit_iso_gain": record["iso_gain"], "fit_duty": record["duty"],
              "fit_amp_hi_trip_v": record["amp_hi_trip_v"], "fit_pushing_mhz_v": record["pushing_hz_per_v"] / 1e6,
              "fit_gm_code14_ua_v": record["gm_a_per_v"][14] * 1e6,
              "fit_icp_code16_ua": record["icp_a"][16] * 1e6,
              "fit_sampler_offset_ps": record["sampler_offset_s"] * 1e12,
              "fit_dz_early_ps": record["dead_zone_s"]["early"] * 1e12,
              "fit_dz_late_ps": record["dead_zone_s"]["late"] * 1e12,
              "fit_dz_offset_ps": record["dz_offset_s"] * 1e12, "fit_near_ps": record["near_s"] * 1e12,
              "fit_r_kohm": record["filter"]["r_ohm"] / 1e3, "fit_c1_pf": record["filter"]["c1_f"] * 1e12,
              "fit_c2_pf": record["filter"]["c2_f"] * 1e12}

    # Quality of the fit, where the record holds it
    if "repeat_error_hz" in record:
        found["fit_repeat_error_mhz"] = record["repeat_error_hz"] / 1e6
    if "drift_hz_per_s" in record:
        found["fit_drift_mhz_us"] = record["drift_hz_per_s"] / 1e12
    if "gm_measured" in record:
        found["fit_gm_fit_error_pct"] = record["gm_measured"]["fit_error_pct"]
    if "scaling_error" in record:
        found["scale_error_max_mhz"] = record["scaling_error"]["max_error_hz"] / 1e6
        found["scale_slope_error_max_pct"] = record["scaling_error"]["max_slope_error_pct"]
    for band in record["bands"]:
        found[f"fit_b{band['band']}_f09_ghz"] = float(loop.curves(record)[band["band"]](0.9)) / 1e9
    locked = cases["locked"]
    low, high = min(locked, key=lambda case: case["bw_hz"]), max(locked, key=lambda case: case["bw_hz"])
    found |= {"bw_min_mhz": low["bw_hz"] / 1e6, "bw_min_band": low["band"], "bw_min_vctrl_v": low["lock_v"],
              "bw_max_mhz": high["bw_hz"] / 1e6, "bw_max_band": high["band"], "bw_max_vctrl_v": high["lock_v"]}
    for mode, suffix in SUFFIX.items():
        low, margin = worst[mode]["bw"], worst[mode]["pm"]
        found |= {f"bw{suffix}_mhz": low["bw_hz"] / 1e6, f"pm{suffix}_deg": margin["pm_deg"],
                  f"bw{suffix}_worst_band": low["band"], f"bw{suffix}_worst_n": low["ratio"],
                  f"bw{suffix}_worst_vctrl_v": low["lock_v"], f"pm{suffix}_worst_band": margin["band"],
                  f"pm{suffix}_worst_n": margin["ratio"], f"pm{suffix}_worst_vctrl_v": margin["lock_v"]}
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block fit and loop gain figures at one corner")
    parser.add_argument("--full-bands", action="store_true", help="measure every band at 0.3, 0.9 and 1.5 V")
    parser.add_argument("--record", help="evaluate this fit record instead of measuring")
    parser.add_argument("--folder", default=None)
    args = parser.parse_args(argv)
    corner = spice.Corner.from_environment()
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build/model" / corner.name)
    folder.mkdir(parents=True, exist_ok=True)

    if args.record:
        record = fit.load(args.record)
    else:
        record = fit.measure(corner, folder, os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"),
                             full_bands=args.full_bands)
        fit.write(record, folder / "fit.json")
    cases, worst = loop.evaluate(record)
    with open(folder / "cases.csv", "w") as stream:
        stream.write("mode,band,n,chosen,lock_v,kvco_mhz_v,gm_code,cp_code,k_ss_ua_rad,bw_mhz,pm_deg\n")
        for mode, found in cases.items():
            for case in found:
                stream.write(f"{mode},{case['band']},{case['ratio']},{int(case.get('chosen', False))},"
                             f"{case['lock_v']:.4f},{case['kvco'] / 1e6:.2f},"
                             f"{case['gm_code']},{case['cp_code']},{case['k_ss'] * 1e6:.4f},"
                             f"{case['bw_hz'] / 1e6:.4f},{case['pm_deg']:.2f}\n")
    print(f"trim codes from {loop.TRIM_SOURCE}")
    print(f"bands: {record.get('bands_method', 'as the record gives them')}")
    print(f"calibration_cases = {len(cases['locked'])}")
    for name, value in figures(record, worst, cases).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError, fit.FitError, loop.LoopError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
