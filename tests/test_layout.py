# ----------------------------------------------------------------------------
# test_layout.py   Layout primitives on the grid
# ----------------------------------------------------------------------------

import gdstk
import pytest

from layout import devices as dv


def on_grid(value):
    return abs(value / dv.GRID - round(value / dv.GRID)) < 1e-6


def every_vertex(cell):
    for polygon in cell.polygons:
        for x, y in polygon.points:
            yield x, y


@pytest.fixture
def cell():
    return gdstk.Library(unit=1e-6, precision=1e-9).new_cell("probe")


def test_mos_pins_and_vertices_on_grid(cell):
    device = dv.mos(cell, "nfet_01v8", 2.0, 0.15, nf=2, x=0.333, y=1.001)
    assert all(on_grid(x) and on_grid(y) for x, y in every_vertex(cell))
    for name in ("d", "g", "s"):
        pin = device[name]
        assert pin.layer == "met1"
        assert on_grid(pin.x) and on_grid(pin.y)


def test_mos_flip_puts_gate_below_diffusion(cell):
    upright = dv.mos(cell, "pfet_01v8", 1.0, 0.15, y=5.0)
    flipped = dv.mos(cell, "pfet_01v8", 1.0, 0.15, y=5.0, flip=True)
    assert upright["g"].y > upright["diff"].y1
    assert flipped["g"].y < flipped["diff"].y0
    assert upright["s"].y < upright["diff"].y0
    assert flipped["s"].y > flipped["diff"].y1


def test_lvt_device_gets_its_implant(cell):
    dv.mos(cell, "nfet_01v8_lvt", 1.0, 0.5)
    assert any(polygon.layer == 125 and polygon.datatype == 44 for polygon in cell.polygons)


def test_mim_exit_side(cell):
    right = dv.mim(cell, 3.0, 3.0, x=0.0, y=0.0)
    left = dv.mim(cell, 3.0, 3.0, x=20.0, y=0.0, exit="left")
    assert right["top"].x > 3.0 and right["bottom"].x < 0.0
    assert left["top"].x < 20.0 and left["bottom"].x > 23.0


def test_unknown_model_fails(cell):
    with pytest.raises(ValueError):
        dv.mos(cell, "nfet_g5v0d10v5", 1.0, 0.5)


def test_width_off_grid_fails(cell):
    with pytest.raises(ValueError):
        dv.mos(cell, "nfet_01v8", 1.0, 0.15, nf=3)


def test_diagonal_wire_fails(cell):
    with pytest.raises(ValueError):
        dv.wire(cell, "met2", [(0.0, 0.0), (1.0, 1.0)])
