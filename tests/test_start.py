# ----------------------------------------------------------------------------
# test_start.py   Whole-loop start from the two halves
# ----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

from dentil.start import (CUT, DETECTOR, OSCILLATOR, Raw, StartError, check_cut, conditions, currents, half, merge,
                          operating_point)

CASES = Path(__file__).parent / "cases"
TOP = (Path(__file__).parent.parent / "circuits/dentil.spice").read_text()


def test_oscillator_half_drops_the_detector_and_ties_its_nets():
    text, tied = half(TOP, OSCILLATOR)
    names = {line.split()[0] for line in text.split("\n") if line.startswith("X")}
    assert names == set(OSCILLATOR)
    assert {"trk", "gm_en", "up", "dn", "pump_act"} <= tied
    assert not {"osc_p", "vs_p", "div_c", "vctrl", "vss"} & tied
    assert "RTIETRK     trk vss 1g" in text


def test_detector_half_holds_the_cut_nets():
    text, tied = half(TOP, DETECTOR, {net: 0.25 for net in CUT})
    assert "VCUTDIV_C   div_c vss 0.25" in text
    assert {"osc_p", "osc_n", "amp_hi", "out_p"} <= tied
    assert not {"vs_p", "div_c", "trk"} & tied


def test_a_missing_instance_fails():
    with pytest.raises(StartError, match="XNONE"):
        half(TOP, ("XVCO", "XNONE"))


@pytest.fixture(scope="module")
def tank(tmp_path_factory):
    """Binary and ASCII raw files of the same ngspice run, and a binary one cut short."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("raw")
    shutil.copy(CASES / "raw_tank.sp", folder)
    subprocess.run(["ngspice", "-b", "raw_tank.sp"], cwd=folder, capture_output=True, check=True)
    (folder / "raw_tank_cut.raw").write_bytes((folder / "raw_tank.raw").read_bytes()[:700])
    return folder


def test_operating_point_takes_t0_without_tied_nets_or_internal_nodes():
    nodes = operating_point(CASES / "op_oscillator_half.txt", tied={"trk"})
    assert nodes == {"xtop.osc_p": pytest.approx(0.86), "xtop.xvco.vgp": pytest.approx(1.138119374075072),
                     "i(l.xtop.xvco.xvp.lcg)": pytest.approx(1.16865969e-13)}


def test_binary_and_ascii_raw_files_agree(tank):
    binary, text = Raw(tank / "raw_tank.raw"), Raw(tank / "raw_tank_ascii.raw")
    assert binary.data.shape == text.data.shape == (24, 3)
    assert binary.vector("a") == pytest.approx(text.vector("a"), abs=1e-12)
    first = binary.point(0)
    assert first["a"] == pytest.approx(0.99999, abs=1e-4)
    assert first["i(l1)"] == pytest.approx(1e-5, rel=0.01)
    assert binary.point(23)["a"] < 0.9


def test_a_run_started_with_uic_holds_no_operating_point(tank):
    with pytest.raises(StartError, match="no operating point"):
        operating_point(tank / "raw_tank.raw")


def test_garbled_or_missing_raw_files_fail(tank):
    with pytest.raises(StartError):
        Raw(tank / "raw_tank_cut.raw")
    with pytest.raises(StartError):
        Raw(CASES / "no_such_file.raw")
    with pytest.raises(StartError):
        Raw(tank / "raw_tank.raw").vector("b")


def test_merge_takes_each_node_from_its_owner():
    tank = {"xtop.xvco.vgp": 1.1, "xtop.xpfd.up_c": 0.0, "xtop.ibias_smp": 1.8, "xtop.ibias_iso": 0.6,
            "vctrl": 0.91, "ref_src": 0.3, "xtop.xlf.hold": 0.92, "i(l.xtop.xvco.xl.ls)": 6e-3}
    detector = {"xtop.xvco.vgp": 0.0, "xtop.xpfd.up_c": 1.2, "xtop.ibias_smp": 0.7, "xtop.ibias_iso": 1.8,
                "vctrl": 0.9, "ref_src": 0.0, "xtop.xlf.hold": 0.9, "near": 1.0}
    merged = merge(tank, detector)
    assert merged["xtop.xvco.vgp"] == 1.1
    assert merged["xtop.xpfd.up_c"] == 1.2
    assert merged["xtop.ibias_smp"] == 0.7
    assert merged["xtop.ibias_iso"] == 0.6
    assert merged["vctrl"] == 0.91
    assert merged["xtop.xlf.hold"] == 0.92
    assert merged["ref_src"] == 0.0
    assert merged["near"] == 1.0
    assert merged["i(l.xtop.xvco.xl.ls)"] == 6e-3


def test_cut_nets_must_agree():
    tank = {f"xtop.{net}": 0.5 for net in CUT}
    check_cut(tank, tank | {"xtop.div_c": 0.5005})
    with pytest.raises(StartError, match="div_c"):
        check_cut(tank, tank | {"xtop.div_c": 0.6})
    with pytest.raises(StartError, match="vs_n"):
        check_cut({key: value for key, value in tank.items() if key != "xtop.vs_n"}, tank)


def test_conditions_and_currents_split_nodes_from_inductors():
    nodes = {"xtop.osc_p": 0.86, "vctrl": 0.9, "i(l.xtop.xvco.xvp.lcg)": 1.2e-13}
    assert conditions(nodes, width=1) == ".ic v(vctrl)=0.9\n.ic v(xtop.osc_p)=0.86"
    assert currents(nodes) == "alter @l.xtop.xvco.xvp.lcg[ic]=1.2e-13"
