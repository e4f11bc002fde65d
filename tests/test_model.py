import math

import pytest

from becket_coil.inductor.geometry import CoilParams
from becket_coil.inductor.model import coil_inductance, current_sheet_inductance


def test_current_sheet_against_hand_calculation():
    # N 2, W 30, S 2, l_in 210: d_out 334, d_avg 272 um, rho 124/544 = 0.22794
    # 4 pi e-7 * 4 * 272e-6 * 1.27 / 2 * (ln(2.07/0.22794) + 0.18 * 0.22794 + 0.13 * 0.22794^2)
    # = 8.6819e-10 * (2.20613 + 0.04103 + 0.00675) = 1.9568 nH
    assert coil_inductance(CoilParams(turns=2, width=30, spacing=2, inner=210)) == pytest.approx(1.9568e-9, rel=1e-3)


def test_factor_of_two_and_swapped_diameters_fail_the_hand_value():
    hand = 1.9568e-9
    assert current_sheet_inductance(2, 334, 210) == pytest.approx(hand, rel=1e-3)
    assert current_sheet_inductance(2, 334, 210) / 2 != pytest.approx(hand, rel=0.05)
    with pytest.raises(ValueError):
        current_sheet_inductance(2, 210, 334)
    assert current_sheet_inductance(1, 334, 210) != pytest.approx(hand, rel=0.05)


def test_unknown_shape_is_refused():
    with pytest.raises(ValueError, match="pentagon"):
        current_sheet_inductance(2, 334, 210, "pentagon")


def test_inductance_grows_with_turns():
    values = [current_sheet_inductance(n, 100 + 2 * n * 20 + 2 * (n - 1) * 2, 100) for n in (1, 2, 3)]
    assert values == sorted(values)
    assert all(math.isfinite(v) for v in values)
