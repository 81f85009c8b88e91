# ----------------------------------------------------------------------------
# test_lock_table.py   Lock bench stage lines and final table
# ----------------------------------------------------------------------------

from benches import lock


def test_table_names_each_row_and_run(capsys):
    lock.print_table({"held_cycles": 57, "power_mw": 26.41, "step_error_pct": 12.5, "bench_cpu_min": 29.2})
    lines = capsys.readouterr().out.splitlines()
    rows = {line.split()[0]: line for line in lines[2:]}
    assert "57" in rows["lock_typical"] and "settling run" in rows["lock_typical"]
    assert "26.41" in rows["power"] and "mW" in rows["power"]
    # a figure that the run did not print is shown as missing, never as zero
    assert "missing" in rows["lock_transistor_typical"]
    # no line of the table reads as a figure to signoff
    assert not any(" = " in line for line in lines)


def test_stage_line_carries_the_cpu(capsys, monkeypatch):
    monkeypatch.setattr(lock, "cpu", lambda: 90.0)
    lock.stage("settling run", "60 cycles, held 57")
    line = capsys.readouterr().out
    assert line.startswith("stage settling run") and "cpu   1.50 min" in line and " = " not in line
