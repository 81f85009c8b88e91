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
    steps = re.findall(r"N = (\d+) step = (\d+)", text)
    assert len(indices) == len(pumps) == len(steps) == 3
    # N = 25 in band 5 counts 798 at tap 3 and 805 at tap 4 about its target of 800, and N = 24 in band 3
    # 766 and 773 about 768; both are one-tap brackets
    assert [(index, step) for (_, index, _), (_, step) in zip(indices, steps)][:2] == [("3", "7"), ("3", "7")]
    for (ratio, _, gm), (_, cp), (_, step) in list(zip(indices, pumps, steps))[:2]:
        assert (int(gm), int(cp)) == trim.trim_codes(int(step), 1, int(ratio))
    # After the retry band 6 counts 814 at tap 3 and jumps three taps down to 779 at tap 0
    assert (indices[2][1], steps[2][1]) == ("2", "35")
    assert (int(indices[2][2]), int(pumps[2][1])) == trim.trim_codes(35, 3, 25)


def test_calibration_within_budget(tmp_path):
    # Two plain calibrations of two Kvco counts each, and one with five counts in the band that misses
    # and two after the one-band retry
    text = icarus.run(HERE / "logic/sequencer_tb.sv", tmp_path)
    cycles = [int(value) for value in re.findall(r"calibration_cycles = (\d+)", text)]
    assert len(cycles) == 3
    assert all(1500 < value < 1600 for value in cycles[:2])
    assert 4150 < cycles[2] < 4300


def test_reset_leaves_no_unknown_output(tmp_path):
    text = icarus.run(ROOT / "benches/logic_reset/reset_tb.sv", tmp_path)
    assert icarus.figures(text, ["unknown_outputs"])["unknown_outputs"] == 0
