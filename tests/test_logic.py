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
    indices = re.findall(r"N = (\d+) lock_index = (\d+) gm_trim = (\d+)", text)
    pumps = re.findall(r"N = (\d+) cp_trim = (\d+)", text)
    spans = re.findall(r"N = (\d+) span = (\d+)", text)
    assert len(indices) == len(pumps) == len(spans) == 3
    for (ratio, index, gm), (_, cp), (_, span) in zip(indices, pumps, spans):
        assert (int(gm), int(cp)) == trim.trim_codes(int(span), int(index), int(ratio))


def test_calibration_within_budget(tmp_path):
    # Two plain calibrations and one with the one-band retry
    text = icarus.run(HERE / "logic/sequencer_tb.sv", tmp_path)
    cycles = [int(value) for value in re.findall(r"calibration_cycles = (\d+)", text)]
    assert len(cycles) == 3
    assert all(1500 < value < 1600 for value in cycles[:2])
    assert 1650 < cycles[2] < 1750


def test_reset_leaves_no_unknown_output(tmp_path):
    text = icarus.run(ROOT / "benches/logic_reset/reset_tb.sv", tmp_path)
    assert icarus.figures(text, ["unknown_outputs"])["unknown_outputs"] == 0
