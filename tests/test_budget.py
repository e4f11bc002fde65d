import math

import pytest

from becket_coil.inductor.budget import choose, inner_for, main, single_ended_resonance, sweep, Option
from becket_coil.inductor.geometry import CoilParams, draw
from becket_coil.inductor.model import coil_inductance
from becket_coil.inductor.segmented import segmented_model

# the reference coil of the hand calculations: two turns of 30 um around 210 um, no shunt
REFERENCE = CoilParams(turns=2, width=30, spacing=2, inner=210, shunt="")


PLAIN = Option("", "")


@pytest.fixture(scope="module")
def default_model():
    return segmented_model(draw(REFERENCE).info)


def test_parallel_resistance_of_the_bare_coil_against_hand_arithmetic(default_model):
    # without capacitance the coil is R + j omega L, so its parallel resistance is (R^2 + (omega L)^2) / R
    # omega L = 2 pi 2.4 GHz x 1.95905 nH = 29.5418 ohm, R = 3.02396 ohm (tests/test_model.py)
    # (9.14433 + 872.717) / 3.02396 = 291.62 ohm
    admittance = default_model.admittance(2.4e9, "differential", tap="ground", capacitance=False)
    assert 1 / admittance.real == pytest.approx(291.62, rel=1e-3)
    # R alone, or the series R, are far off
    assert 1 / admittance.real != pytest.approx(3.02396, rel=0.5)
    # the capacitance to the substrate adds loss, but less than a tenth at 2.4 GHz
    assert 0.9 * 291.62 < default_model.parallel_resistance(2.4e9) < 291.62


def test_resonance_reading_agrees_with_a_full_sweep(default_model):
    import numpy as np

    from becket_coil.inductor.yparams import self_resonance
    frequency = np.arange(0.1e9, 20.01e9, 0.1e9)
    full = self_resonance(frequency, np.array([default_model.admittance(f) for f in frequency]))
    assert single_ended_resonance(default_model) == pytest.approx(full, rel=2e-3)


def test_inner_length_meets_the_inductance():
    inner = inner_for(2, 30, 2, 2.5e-9)
    assert coil_inductance(CoilParams(turns=2, width=30, spacing=2, inner=inner)) * 1e9 == pytest.approx(2.5, rel=2e-3)
    assert inner_for(2, 30, 2, 1e-6) is None


def test_sizes_that_cannot_be_drawn_are_returned_with_the_reason():
    # three turns of 30 um at 2 nH need l_in of 89.1 um, below what the crossings need
    rows, dropped = sweep([PLAIN], (2, 3), (30,), 2.0, [2.0e-9])
    assert [(row["turns"], row["width"]) for row in rows] == [(2, 30)]
    assert len(dropped) == 1
    size, reason = dropped[0]
    assert (size["turns"], size["width"]) == (3, 30)
    assert "too small for 3 turns" in reason


def row(name, rd, srf, ls=2.5e-9):
    return {"option": name, ("tt_rchi_1v9_125", 2.03e9): rd, "srf": srf, "ls_sheet": ls}


@pytest.mark.parametrize("order", [1, -1])
def test_choice_takes_the_largest_resistance_inside_the_limits(order):
    rows = [row("a", 300, 5.0e9), row("b", 310, 4.79e9), row("c", 290, 9e9), row("d", 320, 6e9, ls=2.51e-9),
            row("e", 305, None)]
    assert choose(rows[::order])["option"] == "a"
    # just at the limits
    assert choose([row("f", 300, 4.8e9, ls=2.5e-9)])["option"] == "f"
    assert choose([row("g", 300, 4.79e9)]) is None


def test_budget_prints_every_dropped_size(capsys):
    assert main(["--inductance-nh", "2.0", "--turns", "3", "--width", "30", "40", "--option", "plain"]) == 1
    out = capsys.readouterr().out
    for width in (30, 40):
        assert f"plain, Ls 2.00 nH, N 3, W {width} um is not drawn: inner length" in out
