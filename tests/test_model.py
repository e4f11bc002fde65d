import copy
import math

import pytest

from becket_coil.inductor.geometry import CoilParams
from becket_coil.kit import KitError
from becket_coil.inductor.layout import build
from becket_coil.inductor.model import (Corner, coil_inductance, coil_model, crowding_onset,
                                        current_sheet_inductance, segment_voltages, skin_factor, voltage_profile)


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


def test_voltage_profile_against_hand_values(default_info):
    # Each half has a 91 um lead at its port's voltage and 1088 um of spiral, 2176 um in all, along
    # which the voltage falls evenly, so the spiral of p spans s = 0 to 0.5.
    #   mean (1 - s)^2 = (91 + 1088 x 7/12) / 1179 = 0.615494, mean s (1 - s) = 1088 / 6 / 1179 = 0.153803,
    #   mean s^2 = 1088 / 12 / 1179 = 0.076901, and n mirrors p
    # Left side: the outer turn of p at height y has walked 120 + (y + 152) um, the inner turn of n
    #   848 - y um from its end, so s_n - s_p = 1 - 1120 / 2176 = 0.48529 at every y, squared 0.23551.
    # The crossing's middle lies 592 um along either half, s_n - s_p = 1 - 2 x 592 / 2176 = 0.45588,
    #   squared 0.20783.
    profile = voltage_profile(default_info)
    assert profile.ground["p"] == pytest.approx((0.615494, 0.153803, 0.076901), rel=1e-5)
    assert profile.ground["n"] == pytest.approx((0.076901, 0.153803, 0.615494), rel=1e-5)
    assert profile.facing == pytest.approx(0.23551, rel=0.01)
    assert profile.crossing == pytest.approx(0.20783, rel=1e-4)
    # with the leads counted along the spiral, or the ports' full voltage, the figures move by more
    assert profile.ground["p"][0] != pytest.approx(7 / 12, rel=0.02)
    assert profile.facing != pytest.approx(1.0, rel=0.5)


def test_voltage_profile_refuses_a_record_it_cannot_place(default_info):
    leads_only = copy.deepcopy(default_info)
    for half in ("p", "n"):
        for segment in leads_only["segments"][half]:
            for bar in segment["bars"]:
                bar["part"] = "lead"
    with pytest.raises(ValueError, match="no winding beyond the leads"):
        voltage_profile(leads_only)
    no_crossing = copy.deepcopy(default_info)
    for segment in no_crossing["segments"]["n"]:
        for bar in segment["bars"]:
            if bar["part"] == "crossing 0":
                bar["part"] = "turn 1"
    with pytest.raises(ValueError, match="half n has no bar of crossing 0"):
        voltage_profile(no_crossing)
    apart = copy.deepcopy(default_info)
    apart["params"]["spacing"] = 3.0
    with pytest.raises(ValueError, match="faces met5 of n"):
        voltage_profile(apart)


def test_segment_voltages_in_differential_drive(default_info):
    # the pin at the port, +0.5 V; p1 holds 75 um of lead at 0.5 V and 60 um of spiral from s = 0 to
    # 60 / 2176 = 0.027574, where 0.5 - s falls to 0.472426: mean (75 x 0.5 + 60 x 0.486213) / 135 = 0.493873
    voltages = segment_voltages(default_info)
    assert voltages["p"] == pytest.approx((0.5, 0.25))
    assert voltages["p1"][0] == pytest.approx(0.493873, rel=1e-5)
    assert voltages["n1"][0] == pytest.approx(-voltages["p1"][0], rel=1e-9)
    assert voltages["ct"][0] == pytest.approx(0.0, abs=1e-12)


def test_segment_voltages_refuse_a_segment_without_length(default_info):
    record = copy.deepcopy(default_info)
    pin = record["segments"]["p"][0]["bars"][0]
    pin["points_um"][1] = list(pin["points_um"][0])
    with pytest.raises(ValueError, match="segment p of half p has no length"):
        segment_voltages(record)


def test_closed_form_against_hand_values(default_info):
    # at 2.4 GHz, omega = 1.50796e10 rad/s, with the branches of test_cf_and_rf_against_hand_values
    #   b_p = 1 / (165.594 - j 272.341) = 1.63000e-3 + j 2.68077e-3 S
    #   b_n = 1 / (180.140 - j 259.997) = 1.80052e-3 + j 2.59870e-3 S
    # Cs as seen: 55.403 fF facing x 0.23585 + 130.782 fF of crossing x 0.20783 = 40.247 fF,
    #   j omega 40.247 fF = j 6.06909e-4 S
    # series: 1 / (3.02396 + j omega 1.95689 nH) = 1 / (3.02396 + j 29.5091) = 3.43659e-3 - j 3.353571e-2 S
    # Y11 = series + j 6.06909e-4 + 0.615494 b_p + 0.076901 b_n = 4.578307e-3 - j 3.107896e-2 S
    # L = 1 / (omega x 3.107896e-2) = 2.13373 nH, Q = 3.107896e-2 / 4.578307e-3 = 6.7883
    model = coil_model(default_info)
    assert model.cs_seen() * 1e15 == pytest.approx(40.247, rel=1e-3)
    l_closed, q_closed = model.l_q()
    assert l_closed * 1e9 == pytest.approx(2.13373, rel=1e-4)
    assert q_closed == pytest.approx(6.7883, rel=1e-4)
    # every capacitance at the port's voltage, as the pi form counted it before, reads far off
    omega = 2 * math.pi * 2.4e9
    full = 1 / complex(3.02396, 29.5091) + 1j * omega * model.cs + 1 / complex(165.594, -272.341)
    assert -1e9 / (omega * full.imag) != pytest.approx(l_closed * 1e9, rel=0.05)
    assert -full.imag / full.real != pytest.approx(q_closed, rel=0.1)
    assert l_closed > model.ls
    assert q_closed < omega * model.ls / model.rs


def test_closed_form_is_the_pi_form_with_port_n_grounded(default_info):
    model = coil_model(default_info)
    (y11, y12), (y21, y22) = model.admittance_matrix()
    assert y12 == y21
    assert model.y11() == y11
    # symmetric halves give a symmetric two-port, but for the crossunder on n
    assert abs(y22 / y11 - 1) < 0.02
    assert model.differential_admittance() == pytest.approx((y11 - y12 - y21 + y22) / 4, rel=1e-12)
    tank = model.tank_admittance(2.4e9, 1e-12)
    assert (tank - model.differential_admittance()).imag == pytest.approx(2 * math.pi * 2.4e9 * 1e-12, rel=1e-9)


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
    #   branch p = 165.594 - j 272.341 ohm, b_p = 1.63000e-3 + j 2.68077e-3 S
    # half n: 1 / (omega x 286.015 fF) = 231.857 ohm, 184.536 || 56.136 fF = 180.140 - j 28.140 ohm
    #   branch n = 180.140 - j 259.997 ohm, b_n = 1.80052e-3 + j 2.59870e-3 S
    # In differential drive a half's lead sits at 0.5 V and its spiral falls from 0.5 V to 0, so the
    # branch counts (91 x 0.25 + 1088 / 12) / 1179 = 0.0961975 of its admittance:
    #   0.0961975 x (b_p + b_n) = 3.30008e-4 + j 5.07872e-4 S, and j omega 40.247 fF = j 6.06909e-4 S
    # Rf = 1 / 3.30008e-4 = 3030.23 ohm, Cf = 1.114781e-3 / omega = 73.926 fF
    form = coil_model(default_info).differential()
    assert form["rf"] == pytest.approx(3030.23, rel=1e-4)
    assert form["cf"] * 1e15 == pytest.approx(73.926, rel=1e-4)
    # the two branches in series at the ports' voltage, or Cs counted in full, miss by far more
    assert 1165.39 != pytest.approx(form["rf"], rel=0.1)
    assert (186.185 + 5.07872e-4 / 1.50796e10 * 1e15) != pytest.approx(form["cf"] * 1e15, rel=0.1)


def test_differential_form_is_the_differential_drive(default_info):
    model = coil_model(default_info)
    omega = 2 * math.pi * model.frequency
    shunt = model.differential_admittance() - 1 / (model.rs + 1j * omega * model.ls)
    form = model.differential()
    assert form["cf"] == pytest.approx(shunt.imag / omega, rel=1e-9)
    assert form["rf"] == pytest.approx(1 / shunt.real, rel=1e-9)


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
