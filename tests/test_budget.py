import pytest

from becket_coil.inductor.budget import inner_for, tank
from becket_coil.inductor.geometry import CoilParams
from becket_coil.inductor.layout import build
from becket_coil.inductor.model import coil_inductance, coil_model


def test_tank_resistance_against_hand_arithmetic():
    # omega Ls = 2 pi 2.4 GHz x 1.95689 nH = 29.509 ohm, squared over Rs 3.01529 ohm = 288.79 ohm,
    # in parallel with Rf 1222.45 ohm = 233.61 ohm
    model = coil_model(build(CoilParams())[1])
    assert tank(model, 2.4e9) == pytest.approx(233.61, rel=1e-4)
    assert tank(model, 2.4e9) != pytest.approx(288.79, rel=0.05)


def test_inner_length_meets_the_inductance():
    inner = inner_for(2, 30, 2, 2.5e-9)
    assert coil_inductance(CoilParams(turns=2, width=30, spacing=2, inner=inner)) * 1e9 == pytest.approx(2.5, rel=2e-3)
    assert inner_for(2, 30, 2, 1e-6) is None
