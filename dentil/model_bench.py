# ----------------------------------------------------------------------------
# model_bench.py   Model bench: block fit, loop gain, model runs, noise
# ----------------------------------------------------------------------------

from pathlib import Path

from dentil import design, fit, loop, model, noise, search, vctrl_load

SUFFIX = {"locked": "", "combined": "_combined", "pfd": "_pfd", "locked_any": "_any_band"}


def fit_figures(record):
    """Block figures of a fit record, for the blocks that it holds."""
    found = {}
    if "cpu_s" in record:
        found["measure_cpu_min"] = sum(record["cpu_s"].values()) / 60
        found |= {f"measure_{name}_s": seconds for name, seconds in record["cpu_s"].items()}
    found |= {"fit_held_ratio": record["held_ratio"], "fit_iso_gain": record["iso_gain"], "fit_duty": record["duty"],
              "fit_amp_hi_trip_v": record["amp_hi_trip_v"], "fit_pushing_mhz_v": record["pushing_hz_per_v"] / 1e6,
              "fit_gm_code14_ua_v": record["gm_a_per_v"][14] * 1e6,
              "fit_sampler_offset_ps": record["sampler_offset_s"] * 1e12}
    if "iso_gain_search" in record:
        found |= {"fit_amp_hi_trip_vs_v": record["amp_hi_trip_vs_v"], "fit_iso_gain_search": record["iso_gain_search"]}
    if "icp_a" in record:
        found["fit_icp_code16_ua"] = record["icp_a"][16] * 1e6
    if "pump_charge_c" in record:
        charges = record["pump_charge_c"]
        found |= {"fit_q_up_fc": charges["up"] * 1e15, "fit_q_dn_fc": charges["dn"] * 1e15,
                  "fit_q_both_fc": charges["both"] * 1e15}
    if "dead_zone_s" in record:
        found |= {"fit_dz_early_ps": record["dead_zone_s"]["early"] * 1e12,
                  "fit_dz_late_ps": record["dead_zone_s"]["late"] * 1e12,
                  "fit_dz_offset_ps": record["dz_offset_s"] * 1e12, "fit_near_ps": record["near_s"] * 1e12}
    if "pfd_hold_s" in record:
        found |= {"fit_pfd_hold_ps": record["pfd_hold_s"] * 1e12,
                  "fit_pfd_lock_offset_ps": model.lock_offset(record) * 1e12}
    found |= {"fit_r_kohm": record["filter"]["r_ohm"] / 1e3, "fit_c1_pf": record["filter"]["c1_f"] * 1e12,
              "fit_c2_pf": record["filter"]["c2_f"] * 1e12}
    if "c2_at_vctrl" in record:
        found |= {f"fit_c2_at_{round(volts * 10):02d}_pf": vctrl_load.c2_at(record, volts) * 1e12
                  for volts in (0.3, 0.9, 1.5)}
    if "cal_path" in record:
        path = record["cal_path"]
        found |= {"fit_cal_tau_ns": path["tau_s"] * 1e9, "fit_cal_slew_v_us": path["slew_v_per_s"] / 1e6,
                  "fit_cal_settle_ns": path["settle_s"] * 1e9,
                  "fit_cal_error_max_mv": max(abs(value) for value in path["error_v"]) * 1e3}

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
    for band, curve in loop.curves(record).items():
        found[f"fit_b{band}_f09_ghz"] = float(curve(0.9)) / 1e9
    return found


def gain_figures(worst, cases):
    """Bandwidth and phase margin of the kept bands, worst case of each mode with its band, N and lock voltage."""
    kept = [case for case in cases["locked"] if case.get("chosen")]
    low, high = min(kept, key=lambda case: case["bw_hz"]), max(kept, key=lambda case: case["bw_hz"])
    found = {"bw_min_mhz": low["bw_hz"] / 1e6, "bw_min_band": low["band"], "bw_min_vctrl_v": low["lock_v"],
             "bw_max_mhz": high["bw_hz"] / 1e6, "bw_max_band": high["band"], "bw_max_vctrl_v": high["lock_v"]}
    span = min(kept, key=lambda case: case["pm_span_deg"])
    found |= {"pm_span_deg": span["pm_span_deg"], "pm_span_band": span["band"], "pm_span_n": span["ratio"]}
    for mode, suffix in SUFFIX.items():
        if mode not in worst:
            continue
        low, margin = worst[mode]["bw"], worst[mode]["pm"]
        found |= {f"bw{suffix}_mhz": low["bw_hz"] / 1e6, f"pm{suffix}_deg": margin["pm_deg"],
                  f"bw{suffix}_worst_band": low["band"], f"bw{suffix}_worst_n": low["ratio"],
                  f"bw{suffix}_worst_vctrl_v": low["lock_v"], f"pm{suffix}_worst_band": margin["band"],
                  f"pm{suffix}_worst_n": margin["ratio"], f"pm{suffix}_worst_vctrl_v": margin["lock_v"]}
    return found


def figures(record, worst, cases):
    return fit_figures(record) | gain_figures(worst, cases)


def write_cases(path, cases):
    with open(path, "w") as stream:
        stream.write("mode,band,n,kept,lock_v,kvco_mhz_v,gm_code,cp_code,k_ss_ua_rad,bw_mhz,pm_deg\n")
        for mode, found in cases.items():
            for case in found:
                stream.write(f"{mode},{case['band']},{case['ratio']},{int(bool(case.get('chosen')))},"
                             f"{case['lock_v']:.4f},{case['kvco'] / 1e6:.2f},{case['gm_code']},{case['cp_code']},"
                             f"{case['k_ss'] * 1e6:.4f},{case['bw_hz'] / 1e6:.4f},{case['pm_deg']:.2f}\n")


def print_figures(found):
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def noise_loop(record, cold, cases):
    """Loop parameters of the N = 25 lock that the model's cold start calibrated."""
    kept = next((case for case in cases["locked"] if case.get("chosen") and case["ratio"] == 25), None)
    if kept is None:
        raise loop.LoopError("no band is kept for N = 25, so the noise budget has no lock point")
    gm_code, cp_code = cold.get("gm_trim", kept["gm_code"]), cold.get("cp_trim", kept["cp_code"])
    band = cold.get("band", kept["band"])
    curve = loop.curves(record)[band]
    lock = cold.get("lock_voltage", kept["lock_v"])
    amp_code = cold.get("amp", loop.searched_swing(record, band)[0])
    amplitude = loop.band_peaks(record, band)[amp_code]
    k_ss = amplitude * record["iso_gain"] * record["held_ratio"] * record["gm_a_per_v"][gm_code] * record["duty"]
    return {"k_ss": k_ss, "kvco": curve.slope(lock), "r": record["filter"]["r_ohm"], "c1": record["filter"]["c1_f"],
            "c2": loop.with_c2(record, lock)["c2_f"], "icp": record["icp_a"][cp_code], "n": 25, "mode": "locked",
            "f_osc": 25 * design.F_REF, "amplitude": amplitude, "duty": record["duty"], "iso_gain": record["iso_gain"],
            "held_ratio": record["held_ratio"], "band": band, "vctrl": lock, "gm_code": gm_code, "cp_code": cp_code}


def run(corner, folder, header, netlist, record_path=None, full_bands=False, searched=False):
    """Every figure of the model bench at one corner, printed as name = number. With searched, also the
    loop gain at N = 24 and 25 with the amplitude that the search reaches on transistors (dentil.search)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Blocks at this corner
    if record_path:
        record = fit.load(record_path)
    else:
        record = fit.measure(corner, folder, header, netlist, full_bands=full_bands)
    fit.write(record, folder / "fit.json")

    # Loop gain after calibration
    cases, worst = loop.evaluate(record)
    write_cases(folder / "cases.csv", cases)
    print(f"trim codes from {loop.TRIM_SOURCE}")
    print(f"bands: {record['bands_method']}")
    print(f"calibration_cases = {len(cases['locked'])}")
    print_figures(figures(record, worst, cases))

    # Loop model: cold starts, ripple, slips, range error
    model_cpu, cold = model.all_runs(model.load_fit(folder / "fit.json"), folder / "model")

    # Noise budget at the N = 25 lock, an estimate
    print("The noise figures below are estimates.")
    estimate = noise.budget(corner, folder / "noise", header, netlist, noise_loop(record, cold.get(25, {}), cases))
    noise.write_csv(folder / "noise" / f"phase_noise_{corner.name}.csv", estimate)
    for name, value in estimate["figures"].items():
        print(f"{name if name == 'jitter_ps' else 'noise_' + name} = {value:.6g}")
    print(f"model_runs_cpu_min = {model_cpu / 60:.4g}")

    # Loop gain with the amplitude that the search reaches on transistors
    if searched:
        print_figures(search.searched_figures(record, corner, folder / "search", record_path))
    return 0
