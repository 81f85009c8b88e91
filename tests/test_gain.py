# ----------------------------------------------------------------------------
# test_gain.py   Gain bench on a fit record
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from benches import gain
from dentil import fit, loop, model_bench, search, spice

RECORD = Path(__file__).parent / "cases/fit_measured_tt.json"


def printed(capsys):
    found = {}
    for line in capsys.readouterr().out.split("\n"):
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def gain_record(tmp_path, change=None):
    record = json.loads(RECORD.read_text())
    for key in fit.BLOCK_KEYS["dead_zone"]:
        del record[key]
    if change:
        change(record)
    path = tmp_path / "gain_fit.json"
    path.write_text(json.dumps(record))
    return path


def test_gain_bench_prints_the_model_benchs_margins(tmp_path, capsys):
    assert gain.run(spice.Corner(), tmp_path / "run", None, None, gain_record(tmp_path)) == 0
    found = printed(capsys)
    cases, worst = loop.evaluate(fit.load(RECORD))
    expected = model_bench.gain_figures(worst, cases)
    assert found["pm_deg"] == pytest.approx(expected["pm_deg"], rel=1e-5)
    assert found["bw_mhz"] == pytest.approx(expected["bw_mhz"], rel=1e-5)
    assert (found["pm_worst_band"], found["pm_worst_n"]) == (expected["pm_worst_band"], expected["pm_worst_n"])
    # Locked mode alone: no pump measurement, no combined or PFD-only figures
    assert "pm_pfd_deg" not in found and "pm_combined_deg" not in found
    assert "fit_dz_early_ps" not in found
    assert (tmp_path / "run/cases.csv").is_file()


def test_half_resistor_lowers_the_margin(tmp_path, capsys):
    gain.run(spice.Corner(), tmp_path / "full", None, None, gain_record(tmp_path))
    full = printed(capsys)["pm_deg"]
    half = gain_record(tmp_path, lambda record: record["filter"].__setitem__("r_ohm", record["filter"]["r_ohm"] / 2))
    gain.run(spice.Corner(), tmp_path / "half", None, None, half)
    assert printed(capsys)["pm_deg"] < full - 5


def test_worst_margin_in_both_orders():
    cases = {mode: [dict(band=band, ratio=25, lock_v=0.9, bw_hz=bw, pm_deg=pm, pm_span_deg=pm - 1, chosen=True)
                    for band, bw, pm in ((3, 2.0e6, 61.0), (5, 2.4e6, 52.0))] for mode in loop.MODES}
    for order in (1, -1):
        ordered = {mode: found[::order] for mode, found in cases.items()}
        worst = {mode: {"bw": loop.worst_bandwidth(found), "pm": loop.lowest_margin(found)}
                 for mode, found in ordered.items()}
        worst["locked_any"] = worst["locked"]
        found = model_bench.gain_figures(worst, ordered)
        assert (found["pm_deg"], found["pm_worst_band"]) == (52.0, 5)
        assert (found["bw_min_mhz"], found["bw_max_band"]) == (2.0, 5)
        assert (found["pm_span_deg"], found["pm_span_band"]) == (51.0, 5)


def test_gain_bench_refuses_a_missing_or_garbled_record(tmp_path):
    with pytest.raises(fit.FitError):
        gain.run(spice.Corner(), tmp_path / "run", None, None, tmp_path / "none.json")
    broken = gain_record(tmp_path, lambda record: record.pop("gm_a_per_v"))
    with pytest.raises(fit.FitError, match="gm_a_per_v"):
        gain.run(spice.Corner(), tmp_path / "run", None, None, broken)
    garbled = tmp_path / "garbled.json"
    garbled.write_text(RECORD.read_text()[:-60])
    with pytest.raises(fit.FitError):
        gain.run(spice.Corner(), tmp_path / "run", None, None, garbled)


def test_c2_on_vctrl_lowers_the_margin(tmp_path, capsys):
    # The wells' share of C2 at the lock voltage moves the pole down and takes margin (H2)
    gain.run(spice.Corner(), tmp_path / "measured", None, None, gain_record(tmp_path))
    measured = printed(capsys)["pm_deg"]

    def bare(record):
        record["c2_at_vctrl"] = {"vctrl_v": [0.3, 1.5], "c_f": [record["filter"]["c2_f"]] * 2}

    gain.run(spice.Corner(), tmp_path / "bare", None, None, gain_record(tmp_path, bare))
    assert printed(capsys)["pm_deg"] > measured + 1


def test_gain_bench_refuses_a_record_without_c2_on_vctrl(tmp_path):
    with pytest.raises(fit.FitError, match="c2_at_vctrl"):
        gain.run(spice.Corner(), tmp_path / "run", None, None, gain_record(tmp_path, lambda record: record.pop("c2_at_vctrl")))


def test_searched_cases_need_the_circuits(tmp_path, capsys):
    with pytest.raises(search.SearchError, match="circuits"):
        gain.run(spice.Corner(), tmp_path / "run", None, None, gain_record(tmp_path), searched=True)
    gain.run(spice.Corner(), tmp_path / "plain", None, None, gain_record(tmp_path))
    assert not any(name.startswith("searched") for name in printed(capsys))
