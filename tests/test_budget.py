import pytest

from becket_coil.inductor.budget import inner_for, main, sweep, tank
from becket_coil.inductor.geometry import CoilParams
from becket_coil.inductor.layout import build
from becket_coil.inductor.model import coil_inductance, coil_model


def test_tank_resistance_against_hand_arithmetic():
    # omega Ls = 2 pi 2.4 GHz x 1.95689 nH = 29.5092 ohm, squared over the model's Rs of 3.02396 ohm
    # = 870.79 / 3.02396 = 287.96 ohm, in parallel with Rf 1165.39 ohm (written out by hand in
    # tests/test_model.py) = 287.96 x 1165.39 / 1453.35 = 230.91 ohm
    model = coil_model(build(CoilParams())[1])
    assert model.rs == pytest.approx(3.02396, rel=1e-4)
    assert tank(model, 2.4e9) == pytest.approx(230.91, rel=1e-4)
    assert tank(model, 2.4e9) != pytest.approx(287.96, rel=0.05)


def test_inner_length_meets_the_inductance():
    inner = inner_for(2, 30, 2, 2.5e-9)
    assert coil_inductance(CoilParams(turns=2, width=30, spacing=2, inner=inner)) * 1e9 == pytest.approx(2.5, rel=2e-3)
    assert inner_for(2, 30, 2, 1e-6) is None


def test_sizes_that_cannot_be_drawn_are_returned_with_the_reason():
    # three turns of 30 um at 2 nH need l_in of 89.1 um, below what the crossings need
    rows, dropped = sweep((2, 3), (30,), 2.0, [2.0e-9])
    assert [(row["turns"], row["width"]) for row in rows] == [(2, 30)]
    assert len(dropped) == 1
    size, reason = dropped[0]
    assert (size["turns"], size["width"]) == (3, 30)
    assert "too small for 3 turns" in reason


def test_budget_prints_every_dropped_size(capsys):
    assert main(["--inductance-nh", "2.0"]) == 0
    out = capsys.readouterr().out
    for width in (20, 25, 30, 35, 40):
        assert f"Ls 2.00 nH, N 3, W {width} um is not drawn: inner length" in out
