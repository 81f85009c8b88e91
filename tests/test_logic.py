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
    taps = re.findall(r"N = (\d+) taps_seen = ([01]{8})", text)
    assert len(indices) == len(pumps) == len(steps) == len(taps) == 4
    # N = 25 in band 5 counts 798 at tap 3 and 817 or 818 at tap 6 about its target of 800, and N = 24 in
    # band 3 766 and 785 about 768; both lock above 0.9 V at 0.4 and 0.3 of a tap, so the index is tap 3
    assert [index for _, index, _ in indices[:2]] == ["3", "3"]
    assert all(18 <= int(step) <= 20 for _, step in steps[:3])
    assert [seen for _, seen in taps[:2]] == ["01001000", "01001000"]
    # With band 5 moved up the lock lies below 0.9 V: the pair is tap 3 and tap 0
    assert taps[2][1] == "00001001" and indices[2][1] == "3"
    for (ratio, _, gm), (_, cp), (_, step) in list(zip(indices, pumps, steps)):
        assert (int(gm), int(cp)) == trim.trim_codes(int(step), int(ratio))
    # After the miss at tap 6 band 6 is checked at tap 3 and preset to tap 0, the end of band 5's small step
    assert taps[3][1] == "01001001" and indices[3][1] == "0" and steps[3][1] == "6"


def test_calibration_within_budget(tmp_path):
    # Three plain calibrations of two Kvco counts each, and one with the one-band retry
    text = icarus.run(HERE / "logic/sequencer_tb.sv", tmp_path)
    cycles = [int(value) for value in re.findall(r"calibration_cycles = (\d+)", text)]
    assert len(cycles) == 4
    assert all(1520 < value < 1545 for value in cycles[:3])
    assert 1600 < cycles[3] < 1640


def test_reset_leaves_no_unknown_output(tmp_path):
    text = icarus.run(ROOT / "benches/logic_reset/reset_tb.sv", tmp_path)
    assert icarus.figures(text, ["unknown_outputs"])["unknown_outputs"] == 0
