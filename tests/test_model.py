import math

import pytest

from becket_coil.inductor.geometry import CoilParams
from becket_coil.kit import KitError
from becket_coil.inductor.layout import build
from becket_coil.inductor.model import (Corner, coil_inductance, coil_model, crowding_onset,
                                        current_sheet_inductance, skin_factor)


# the reference coil of the hand calculations: two turns of 30 um around 210 um, no shunt
REFERENCE = CoilParams(turns=2, width=30, spacing=2, inner=210, shunt="")


def test_current_sheet_against_hand_calculation():
    # N 2, W 30, S 2, l_in 210: d_out 334, d_avg 272 um, rho 124/544 = 0.22794
    # 4 pi e-7 * 4 * 272e-6 * 1.27 / 2 * (ln(2.07/0.22794) + 0.18 * 0.22794 + 0.13 * 0.22794^2)
    # = 8.6819e-10 * (2.20613 + 0.04103 + 0.00675) = 1.9568 nH
    assert coil_inductance(REFERENCE) * 1e9 == pytest.approx(1.9568, rel=1e-3)


def test_factor_of_two_and_swapped_diameters_fail_the_hand_value():
    hand = 1.9568
    assert current_sheet_inductance(2, 334, 210) * 1e9 == pytest.approx(hand, rel=1e-3)
    assert current_sheet_inductance(2, 334, 210) * 1e9 / 2 != pytest.approx(hand, rel=0.05)
    with pytest.raises(ValueError):
        current_sheet_inductance(2, 210, 334)
    assert current_sheet_inductance(1, 334, 210) * 1e9 != pytest.approx(hand, rel=0.05)


def test_unknown_shape_is_refused():
    with pytest.raises(ValueError, match="pentagon"):
        current_sheet_inductance(2, 334, 210, "pentagon")


def test_inductance_grows_with_turns():
    values = [current_sheet_inductance(n, 100 + 2 * n * 20 + 2 * (n - 1) * 2, 100) for n in (1, 2, 3)]
    assert values == sorted(values)
    assert all(math.isfinite(v) for v in values)


# RESISTANCE, SKIN FACTOR AND CAPACITANCE


@pytest.fixture(scope="module")
def default_info():
    return build(REFERENCE)[1]


def test_skin_factor_at_two_frequencies():
    # rho = 0.0275 ohm x 1.26 um = 3.465e-8 ohm m
    # 1 GHz: delta = 2.9626 um, t/delta = 0.42530, 0.42530 / (1 - exp(-0.42530)) = 1.2277
    # 10 GHz: delta = 0.93685 um, t/delta = 1.34493, 1.34493 / (1 - exp(-1.34493)) = 1.8188
    assert skin_factor(1.26, 0.0275, 1e9) == pytest.approx(1.2277, rel=1e-3)
    assert skin_factor(1.26, 0.0275, 10e9) == pytest.approx(1.8188, rel=1e-3)
    assert skin_factor(1.26, 0.0275, 1e9) != pytest.approx(2 * 1.2277, rel=0.05)
    assert skin_factor(1.26, 0.0275, 10e9) != pytest.approx(1.2277, rel=0.05)


def test_rs_at_the_hot_high_resistance_corner(default_info):
    # met5 at res high, from tnom = 27 C as ngspice applies it:
    # 0.032 ohm/sq x (1 + 3.5e-3 x 98 - 7.5e-7 x 98^2) = 0.032 x 1.335797 = 0.0427455
    # skin factor at 2.4 GHz: delta = 2.3842 um, t/delta = 0.52848, factor 1.28740
    # the corner's dw is 0.13 um a side, so 30 um draws 29.74 um of conductor
    # half p is met5 only: 1179.0 um / 29.74 um = 39.6436 squares, x 1.28740 x 0.0427455 = 2.18161 ohm
    model = coil_model(default_info, Corner("high", 125))
    assert default_info["halves"]["p"]["met5_length_um"] == pytest.approx(1179.0)
    assert model.rsh_met5 == pytest.approx(0.0427455, rel=1e-5)
    assert model.dw_met5 == pytest.approx(0.13)
    assert model.skin_met5 == pytest.approx(1.28740, rel=1e-4)
    assert model.halves["p"].resistance == pytest.approx(2.18161, rel=1e-4)


def test_rs_catches_a_wrong_corner_or_a_factor_of_two(default_info):
    hot = coil_model(default_info, Corner("high", 125)).halves["p"].resistance
    nominal = coil_model(default_info, Corner("nom", 125)).halves["p"].resistance
    cold = coil_model(default_info, Corner("high", -40)).halves["p"].resistance
    for wrong in (nominal, cold, hot / 2):
        assert wrong != pytest.approx(2.18161, rel=0.05)


def test_rs_follows_the_corner_width_bias(default_info):
    # the drawn 30 um alone would give 39.300 squares, 0.87% below the 29.74 um the corner leaves
    hot = coil_model(default_info, Corner("high", 125)).halves["p"].resistance
    assert hot != pytest.approx(1179.0 / 30 * 1.28740 * 0.0427455, rel=2e-3)


def test_cs_against_a_hand_sum(default_info):
    # facing edges 893.6 um x 155 aF / (2 + 0.5) = 55.403 fF
    # jog overlap 2 x 30 x 30 um2 x 68.33 aF/um2 = 122.994 fF
    # overlap edges 60 um x (82.82 + 46.98) aF/um = 7.788 fF, sum 186.185 fF
    model = coil_model(default_info)
    assert default_info["facing_length_um"] == pytest.approx(893.6)
    assert model.cs * 1e15 == pytest.approx(186.185, rel=1e-4)
    assert model.cs * 1e15 != pytest.approx(2 * 186.185, rel=0.05)
    assert model.cs * 1e15 != pytest.approx(55.403 + 7.788, rel=0.05)


def test_closed_form_is_the_pi_model_admittance(default_info):
    # Y11 written out again: series branch with Cs, plus port p's oxide and substrate branch
    model = coil_model(default_info)
    omega = 2 * math.pi * 2.4e9
    half = model.halves["p"]
    bulk = 1 / (1 / half.substrate_r + 1j * omega * half.substrate_c)
    y = (1 / (model.rs + 1j * omega * model.ls) + 1j * omega * model.cs
         + 1 / (1 / (1j * omega * half.oxide_c) + bulk))
    l_closed, q_closed = model.l_q()
    assert l_closed * 1e9 == pytest.approx(-1e9 / (omega * y.imag), rel=1e-9)
    assert q_closed == pytest.approx(-y.imag / y.real, rel=1e-9)
    assert l_closed > model.ls
    assert q_closed < omega * model.ls / model.rs


def test_substrate_branch_against_hand_values(default_info):
    # half p: met5 1179 um x 30 um = 35370 um2, perimeter 2358 um, of which 893.6 um faces half n
    #   oxide 35370 x 6.32 aF + (2358 - 893.6) x 38.85 aF = 223538 + 56891 aF, less the two 30 x 30 um
    #   squares over the crossunder of n, 2 x 900 x 6.32 aF = 11376 aF, so 269.054 fF
    #   substrate 0.1 ohm m x 60e-6 m / 35370e-12 m2 = 169.635 ohm
    #   bulk 11.7 x 8.854e-12 F/m x 35370e-12 m2 / 60e-6 m = 61.067 fF
    # half n: met5 1083.8 um x 30 um = 32514 um2, perimeter 2167.6 um
    #   oxide 32514 x 6.32 aF + (2167.6 - 893.6) x 38.85 aF = 205488 + 49495 aF, and the crossunder's
    #   own met4, 95.2 um x (30 x 8.42 + 2 x 36.68) aF = 31031 aF, so 286.015 fF
    #   substrate 0.1 x 60e-6 / 32514e-12 = 184.536 ohm, bulk 1.03592e-10 x 32514e-12 / 60e-6 = 56.136 fF
    model = coil_model(default_info)
    hand = {"p": (269.054, 169.635, 61.067), "n": (286.015, 184.536, 56.136)}
    for net, (oxide, resistance, bulk) in hand.items():
        half = model.halves[net]
        assert half.oxide_c * 1e15 == pytest.approx(oxide, rel=1e-4)
        assert half.substrate_r == pytest.approx(resistance, rel=1e-4)
        assert half.substrate_c * 1e15 == pytest.approx(bulk, rel=1e-4)
    # the area alone, or both halves swapped, are off by more than 2%
    assert model.halves["p"].oxide_c * 1e15 != pytest.approx(223.538, rel=0.02)
    assert model.halves["n"].oxide_c * 1e15 != pytest.approx(269.054, rel=0.02)


def test_cf_and_rf_against_hand_values(default_info):
    # at 2.4 GHz, omega = 1.50796e10 rad/s
    # half p: 1 / (omega x 269.054 fF) = 246.473 ohm in series with 169.635 ohm || 61.067 fF
    #   169.635 / (1 + j omega R C) with omega R C = 0.156213: 165.594 - j 25.868 ohm
    #   branch p = 165.594 - j 272.341 ohm
    # half n: 1 / (omega x 286.015 fF) = 231.857 ohm, 184.536 || 56.136 fF = 180.140 - j 28.140 ohm
    #   branch n = 180.140 - j 259.997 ohm
    # in series: 345.734 - j 532.338 ohm, admittance 8.58081e-4 + j 1.321213e-3 S
    # Rf = 1 / 8.58081e-4 = 1165.39 ohm, Cf = Cs + 1.321213e-3 / omega = 186.185 + 87.616 = 273.801 fF
    form = coil_model(default_info).differential()
    assert form["rf"] == pytest.approx(1165.39, rel=0.02)
    assert form["cf"] * 1e15 == pytest.approx(273.801, rel=0.02)
    assert form["rf"] == pytest.approx(1165.39, rel=1e-4)
    assert form["cf"] * 1e15 == pytest.approx(273.801, rel=1e-4)
    # one branch alone instead of the two in series, or Cs left out, misses by far more than 2%
    assert 1 / (1 / complex(165.594, -272.341)).real != pytest.approx(form["rf"], rel=0.02)
    assert 87.616 != pytest.approx(form["cf"] * 1e15, rel=0.02)


def test_differential_form_reduces_the_two_substrate_branches_in_series(default_info):
    model = coil_model(default_info)
    omega = 2 * math.pi * model.frequency
    series = 1 / model.substrate_branch("p", omega) + 1 / model.substrate_branch("n", omega)
    form = model.differential()
    assert form["cf"] * 1e15 == pytest.approx((model.cs + (1 / series).imag / omega) * 1e15, rel=1e-9)
    assert form["rf"] == pytest.approx(1 / (1 / series).real, rel=1e-9)


def test_model_refuses_an_unknown_resistor_corner(default_info):
    with pytest.raises(KitError, match="typical"):
        coil_model(default_info, Corner("typical", 27))


def test_crowding_onset_against_hand_calculation():
    # 3.1 x 32e-6 m x 0.0275 ohm / (2 pi x 1.2566e-6 x (30e-6 m)^2) = 2.728e-6 / 7.1058e-15 = 0.3839 GHz
    assert crowding_onset(30, 2, 0.0275) / 1e9 == pytest.approx(0.3839, rel=1e-3)
    assert crowding_onset(15, 2, 0.0275) / 1e9 == pytest.approx(0.3839 * (17 / 32) * 4, rel=1e-3)


def test_rs_takes_the_larger_of_skin_and_crowding(default_info):
    # the default coil is ruled by the skin factor, four wide turns by crowding across the width
    default = coil_model(default_info)
    assert default.crowding_met5 < default.skin_met5
    assert default.skin_met5 == pytest.approx(skin_factor(1.26, default.rsh_met5, 2.4e9), rel=1e-9)
    wide = coil_model(build(CoilParams(turns=4, width=40, spacing=1.6, inner=260))[1], Corner("low", -40))
    assert wide.skin_met5 == pytest.approx(wide.crowding_met5, rel=1e-9)
    assert wide.crowding_met5 > skin_factor(1.26, wide.rsh_met5, 2.4e9) * 1.1
