# ----------------------------------------------------------------------------
# test_logic.py   Sequencer self-check and reset test in Icarus
# ----------------------------------------------------------------------------

import re
from pathlib import Path

from dentil import icarus, trim

HERE = Path(__file__).parent
ROOT = HERE.parent
CHECK = re.compile(r"^(pass|FAIL) (.+): (-?\d+)", re.M)


def test_sequencer_cases(tmp_path):
    text = icarus.run(HERE / "logic/sequencer_tb.sv", tmp_path)
    failed = [line for line in text.splitlines() if line.startswith("FAIL")]
    assert not failed, "\n".join(failed)
    assert icarus.figures(text, ["failures"])["failures"] == 0
    assert len(CHECK.findall(text)) >= 30


def test_sequencer_trims_from_the_shared_table(tmp_path):
    text = icarus.run(HERE / "logic/sequencer_tb.sv", tmp_path)
    for ratio in (25, 24):
        index, gm = map(int, re.search(rf"N = {ratio} lock_index = (\d+) gm_trim = (\d+)", text).groups())
        cp = int(re.search(rf"N = {ratio} cp_trim = (\d+)", text).group(1))
        span = int(re.search(rf"N = {ratio} span = (\d+)", text).group(1))
        assert (gm, cp) == trim.trim_codes(span, index, ratio)


def test_calibration_within_budget(tmp_path):
    text = icarus.run(HERE / "logic/sequencer_tb.sv", tmp_path)
    cycles = [int(value) for value in re.findall(r"calibration_cycles = (\d+)", text)]
    assert len(cycles) == 2 and all(1000 < value < 1700 for value in cycles)


def test_reset_leaves_no_unknown_output(tmp_path):
    text = icarus.run(ROOT / "benches/logic_reset/reset_tb.sv", tmp_path)
    assert icarus.figures(text, ["unknown_outputs"])["unknown_outputs"] == 0
