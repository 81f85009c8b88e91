# ----------------------------------------------------------------------------
# test_crossings.py   Bench logs and block budgets at the crossings
# ----------------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest

from dentil.crossings import BUDGETS, CROSSINGS, BenchError, Budget, figures
from scripts.crossings import next_task

CASES = Path(__file__).parent / "cases"
LIMITS = Path(__file__).parent.parent / "signoff/dentil.limits.toml"


def test_log_figures_and_ranges():
    found = figures((CASES / "ngspice_crossing_run.log").read_text())
    assert found["duty_pct_04"] == (pytest.approx(49.528), pytest.approx(49.528))
    assert found["edge_rise_ps"] == (pytest.approx(44.166), pytest.approx(44.523))
    assert found["rise_s"] == (pytest.approx(4.4166e-11), pytest.approx(4.4523e-11))
    assert "edge_fall_ps" not in found


def test_log_without_figures_fails():
    with pytest.raises(BenchError):
        figures((CASES / "ngspice_no_figures.log").read_text())
    with pytest.raises(BenchError):
        figures("")


def test_lower_bound_takes_the_low_end():
    swing = Budget("swing_mvpp", "swing", low=400)
    assert swing.judge((399.0, 460.0)) == "miss"
    assert swing.judge((401.0, 460.0)) == "met"
    assert swing.excess((380.0, 460.0)) == pytest.approx(20.0)


def test_upper_bound_takes_the_high_end():
    edge = Budget("edge_ps", "edge", high=60)
    assert edge.judge((44.0, 61.0)) == "miss"
    assert edge.judge((44.0, 59.0)) == "met"
    assert edge.excess((44.0, 120.0)) == pytest.approx(60.0)


def test_window_takes_the_end_nearer_failing():
    duty = Budget("duty_gm_en", "duty", 0.418, 0.462)
    assert duty.worst((0.42, 0.46)) == pytest.approx(0.46)
    assert duty.worst((0.419, 0.44)) == pytest.approx(0.419)
    assert duty.judge((0.41, 0.44)) == "miss"
    assert duty.judge((0.44, 0.47)) == "miss"
    assert duty.judge((0.42, 0.46)) == "met"


def test_magnitude_bound_in_both_signs():
    offset = Budget("dz_centre_offset_ps", "offset", high=50, kind="magnitude")
    assert offset.judge((-60.0, 10.0)) == "miss"
    assert offset.judge((-10.0, 60.0)) == "miss"
    assert offset.judge((-40.0, 40.0)) == "met"
    assert offset.excess((-80.0, 10.0)) == pytest.approx(30.0)


def test_power_and_nominal_values_are_not_misses():
    power = Budget("power_mw", "power", high=1.0, kind="typical")
    assert power.judge((0.2, 1.2)) == "above tt budget"
    assert power.judge((0.2, 0.9)) == "within tt budget"
    assert Budget("r_kohm", "R", kind="listed", text="14 nominal").judge((16.1, 16.1)) == "listed"


def test_absent_or_nan_figure():
    edge = Budget("edge_ps", "edge", high=60)
    assert edge.judge(None) == "no figure"
    assert edge.judge((float("nan"), 44.0)) == "no figure"


def test_crossings_are_not_signoff_corners():
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    keys = ("process", "vdd", "temp", "res", "cap")
    signoff = {tuple(corner.get(key, "typ") for key in keys) for corner in corners}
    for crossing in CROSSINGS:
        assert crossing["res"] == crossing["cap"]
        assert tuple(crossing[key] for key in keys) not in signoff


def test_every_budget_names_a_distinct_figure():
    for bench, budgets in BUDGETS.items():
        names = [budget.figure for budget in budgets]
        assert len(names) == len(set(names)), bench


def test_no_bench_runs_twice_at_once():
    pending = [("sampler", "ss_cold"), ("sampler", "ff_hot"), ("osc", "ss_cold")]
    assert next_task(pending, set()) == ("sampler", "ss_cold")
    assert next_task(pending[1:], {("sampler", "ss_cold")}) == ("osc", "ss_cold")
    assert next_task(pending[1:2], {("sampler", "ss_cold")}) is None
    assert next_task([], set()) is None
