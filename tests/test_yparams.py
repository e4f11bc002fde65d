import math

import numpy as np
import pytest

from becket_coil import kit, spice
from becket_coil.inductor import yparams
from becket_coil.inductor.yparams import (YParamError, ac_y11, inductance_and_q, read_wrdata, reading,
                                          self_resonance)
from becket_coil.spice import SpiceError, log_errors, run_ngspice

R, L, C = 3.0, 2e-9, 500e-15  # lumped fixture, not a design value
AT = 2.4e9
START, STOP, POINTS = 0.1e9, 20e9, 200


# LUMPED FIXTURE
def lumped(capacitance):
    lines = [f".lib {kit.model_library()} tt", f"Lseries p mid {L}", f"Rseries mid 0 {R}"]
    if capacitance:
        lines.append(f"Cshunt p 0 {capacitance}")
    return "\n".join(lines) + "\n"


def admittance(frequency, resistance, inductance, capacitance):
    omega = 2 * math.pi * np.asarray(frequency)
    return 1 / (resistance + 1j * omega * inductance) + 1j * omega * capacitance


def exact(resistance, inductance, capacitance, at_hz=AT):
    # Y = 1/(R + jwL) + jwC, and with D = R^2 + (wL)^2
    #   Re Y = R/D and Im Y = wC - wL/D
    #   L read = -1/(w Im Y) = D / (w^2 (L - C D))
    #   Q read = -Im Y / Re Y = (wL - wC D) / R
    #   Im Y = 0 where C D = L, at w^2 = 1/(LC) - (R/L)^2
    omega = 2 * math.pi * at_hz
    d = resistance ** 2 + (omega * inductance) ** 2
    l_h = d / (omega ** 2 * (inductance - capacitance * d))
    q = (omega * inductance - omega * capacitance * d) / resistance
    if capacitance == 0:
        return l_h, q, None
    srf = math.sqrt(1 / (inductance * capacitance) - (resistance / inductance) ** 2) / (2 * math.pi)
    return l_h, q, srf


@pytest.fixture(scope="module")
def rlc(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("rlc")
    frequency, y11 = ac_y11(lumped(C), "p", workdir)
    return frequency, y11, workdir


@pytest.fixture(scope="module")
def rl(tmp_path_factory):
    return ac_y11(lumped(0), "p", tmp_path_factory.mktemp("rl"))


# LUMPED R-L-C READ BACK
def test_rlc_sweep_is_the_exact_admittance(rlc):
    frequency, y11, _ = rlc
    assert len(frequency) == POINTS
    assert np.isclose(frequency, AT).sum() == 1
    assert np.allclose(y11, admittance(frequency, R, L, C), rtol=1e-6, atol=0)


def test_rlc_reading_is_within_one_percent(rlc):
    frequency, y11, _ = rlc
    l_h, q, srf = exact(R, L, C)
    result = reading(frequency, y11)
    assert result.l_h == pytest.approx(l_h, rel=0.01, abs=0)
    assert result.q == pytest.approx(q, rel=0.01)
    assert result.srf_hz == pytest.approx(srf, rel=0.01)
    assert result.network.nports == 1
    assert np.allclose(result.network.z[:, 0, 0], 1 / y11)


def test_rl_reads_its_own_l_and_q_and_has_no_resonance(rl):
    frequency, y11 = rl
    l_h, q = inductance_and_q(frequency, y11, AT)
    assert (l_h, q) == pytest.approx(exact(R, L, 0)[:2], rel=1e-4, abs=0)

    # Read from Y11, a series R-L shows L (1 + 1/Q^2), which is 0.99% above 2 nH at Q = 10.05.
    assert l_h == pytest.approx(L, rel=0.01, abs=0)
    assert q == pytest.approx(2 * math.pi * AT * L / R, rel=0.01)
    with pytest.raises(YParamError, match="up to 20 GHz, the top of the sweep"):
        reading(frequency, y11)


def test_factor_of_two_in_l_fails_the_comparison(rlc):
    frequency, y11, _ = rlc
    l_h, q, srf = exact(R, L, C)
    doubled = reading(frequency, admittance(frequency, R, 2 * L, C))
    assert doubled.l_h != pytest.approx(l_h, rel=0.01)
    assert doubled.q != pytest.approx(q, rel=0.01)
    assert doubled.srf_hz != pytest.approx(srf, rel=0.01)

    result = reading(frequency, y11)
    l_double, q_double, srf_double = exact(R, 2 * L, C)
    assert result.l_h != pytest.approx(l_double, rel=0.01)
    assert result.srf_hz != pytest.approx(srf_double, rel=0.01)


def test_swapped_sign_of_im_y11_fails_the_comparison(rlc):
    frequency, y11, _ = rlc
    l_h, q, _ = exact(R, L, C)
    l_swapped, q_swapped = inductance_and_q(frequency, y11.conj(), AT)
    assert l_swapped != pytest.approx(l_h, rel=0.01)
    assert q_swapped != pytest.approx(q, rel=0.01)
    with pytest.raises(YParamError, match="not inductive"):
        reading(frequency, y11.conj())


# WRDATA OUTPUT
def written(rlc, tmp_path, edit):
    lines = (rlc[2] / yparams.OUTPUT).read_text().splitlines()
    path = tmp_path / yparams.OUTPUT
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def test_good_output_reads_back(rlc, tmp_path):
    path = written(rlc, tmp_path, lambda lines: lines)
    frequency, current = read_wrdata(path, START, STOP, POINTS)
    assert np.array_equal(frequency, rlc[0])
    assert np.array_equal(-current, rlc[1])


def test_missing_output_is_refused(tmp_path):
    with pytest.raises(YParamError, match="missing"):
        read_wrdata(tmp_path / yparams.OUTPUT, START, STOP, POINTS)


def test_run_that_writes_nothing_is_refused_despite_a_stale_result(rlc, tmp_path, monkeypatch):
    written(rlc, tmp_path, lambda lines: lines)
    monkeypatch.setattr(yparams, "run_ngspice", lambda *args, **kwargs: "")
    with pytest.raises(YParamError, match="missing"):
        ac_y11(lumped(C), "p", tmp_path)


def test_empty_output_is_refused(rlc, tmp_path):
    with pytest.raises(YParamError, match="empty"):
        read_wrdata(written(rlc, tmp_path, lambda lines: []), START, STOP, POINTS)


def test_garbled_output_is_refused(rlc, tmp_path):
    path = written(rlc, tmp_path, lambda lines: lines[:30] + ["Warning: vector clipped"] + lines[30:])
    with pytest.raises(YParamError, match=r":31 is not three numbers: 'Warning: vector clipped'"):
        read_wrdata(path, START, STOP, POINTS)


def test_missing_column_is_refused(rlc, tmp_path):
    path = written(rlc, tmp_path, lambda lines: lines[:5] + [lines[5].rsplit(None, 1)[0]] + lines[6:])
    with pytest.raises(YParamError, match=":6 is not three numbers"):
        read_wrdata(path, START, STOP, POINTS)


def test_truncated_output_is_refused(rlc, tmp_path):
    path = written(rlc, tmp_path, lambda lines: lines[:-1])
    with pytest.raises(YParamError, match="holds 199 points, the sweep has 200"):
        read_wrdata(path, START, STOP, POINTS)


def test_output_with_a_nan_is_refused(rlc, tmp_path):
    path = written(rlc, tmp_path, lambda lines: lines[:10] + [lines[10].replace(lines[10].split()[1], "nan")]
                   + lines[11:])
    with pytest.raises(YParamError, match=":11 holds a value that is not finite"):
        read_wrdata(path, START, STOP, POINTS)


def test_output_without_the_header_is_refused(rlc, tmp_path):
    with pytest.raises(YParamError, match=":1 is not a wrdata header"):
        read_wrdata(written(rlc, tmp_path, lambda lines: lines[1:]), START, STOP, POINTS)


@pytest.mark.parametrize("offset, good", [(0.5e-3, True), (2e-3, False)])
def test_frequency_off_the_sweep_grid(rlc, tmp_path, offset, good):
    step = (STOP - START) / (POINTS - 1)

    def shift(lines):
        fields = lines[24].split()
        fields[0] = f"{float(fields[0]) + offset * step:.9e}"
        return lines[:24] + [" ".join(fields)] + lines[25:]

    path = written(rlc, tmp_path, shift)
    if good:
        read_wrdata(path, START, STOP, POINTS)
    else:
        with pytest.raises(YParamError, match="point 24 is at"):
            read_wrdata(path, START, STOP, POINTS)


def test_port_and_sweep_are_checked(tmp_path):
    with pytest.raises(YParamError, match="single node"):
        ac_y11(lumped(C), "0", tmp_path)
    with pytest.raises(YParamError, match="single node"):
        ac_y11(lumped(C), "p n", tmp_path)
    with pytest.raises(YParamError, match="not a sweep"):
        ac_y11(lumped(C), "p", tmp_path, start_hz=20e9, stop_hz=0.1e9)
    with pytest.raises(YParamError, match="not a sweep"):
        ac_y11(lumped(C), "p", tmp_path, points=1)


# NGSPICE RUNNER
def deck(*lines):
    return "\n".join(["* runner case", f".lib {kit.model_library()} tt", "Rload p 0 50",
                      *lines, ".end", ""])


def control(*lines):
    return [".control", "set num_threads=1", *lines, ".endc"]


def test_deck_with_an_ngspice_error_is_refused(tmp_path):
    circuit = ".include absent.spice\n" + lumped(C)
    with pytest.raises(SpiceError, match=r"exited with 1\n.*Could not find include file absent.spice"):
        ac_y11(circuit, "p", tmp_path)


def test_error_in_a_log_that_exits_zero_is_refused(tmp_path):
    text = deck("Vport p 0 dc 0 ac 1", *control("ac lin 3 1e9 2e9", "wrdata out.data i(Vabsent)"))
    with pytest.raises(SpiceError, match=r"reported errors\n +Error: no such function as i,\n +or i\(Vabsent\)"):
        run_ngspice(text, tmp_path)


def test_time_out_is_refused(tmp_path):
    text = deck("Vport p 0 sin(0 1 1e9)", *control("tran 1p 1m"))
    with pytest.raises(SpiceError, match="did not finish within 1 s"):
        run_ngspice(text, tmp_path, timeout_s=1)


def test_missing_ngspice_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="ngspice is not on PATH"):
        run_ngspice(deck(*control("op")), tmp_path)


def test_thread_count_must_be_one(tmp_path):
    with pytest.raises(SpiceError, match="does not set num_threads"):
        run_ngspice(deck(".control", "op", ".endc"), tmp_path)
    with pytest.raises(SpiceError, match="num_threads=4"):
        run_ngspice(deck(".control", "set num_threads=4", "op", ".endc"), tmp_path)


def test_log_scan():
    log = "\n".join([
        "Circuit: * error budget of the tank",
        "    Note: an indented line after the title",
        "Error: unknown subckt: xcoil p 0 ind_absent",
        "    in line no. 3 from file y11.spice",
        "",
        "    Simulation interrupted due to error!",
        "Note: No compatibility mode selected!",
        "    Note: an indented line after a note",
        "Warning: singular matrix:  check node v1#branch",
        "doAnalyses: TRAN:  Timestep too small; cause unrecorded.",
        "No. of Data Rows : 200",
    ])
    assert log_errors(log) == [
        "Error: unknown subckt: xcoil p 0 ind_absent",
        "    in line no. 3 from file y11.spice",
        "    Simulation interrupted due to error!",
        "Warning: singular matrix:  check node v1#branch",
        "doAnalyses: TRAN:  Timestep too small; cause unrecorded.",
    ]
    assert spice.log_errors("Note: Simulation executed from .control section") == []


def test_singular_matrix_is_an_error_unless_stepping_recovers():
    recovered = "\n".join(["Note: Starting source stepping", "Warning: singular matrix:  check node xv.p2", "",
                           "Note: Source stepping completed", "Doing analysis at TEMP = -40.000000"])
    assert log_errors(recovered) == []
    fallback = "\n".join(["Warning: singular matrix:  check node xv.p2", "Warning: source stepping failed",
                          "Note: Transient op started", "Note: Transient op finished successfully"])
    assert log_errors(fallback) == ["Warning: singular matrix:  check node xv.p2"]
    stuck = "\n".join(["Note: Starting source stepping", "Warning: singular matrix:  check node xv.p2",
                       "Doing analysis at TEMP = -40.000000", "No. of Data Rows : 1"])
    assert log_errors(stuck) == ["Warning: singular matrix:  check node xv.p2"]
    failed = "\n".join(["Warning: singular matrix:  check node xv.p2", "Error: source stepping failed",
                        "Note: Source stepping completed"])
    assert "Warning: singular matrix:  check node xv.p2" in log_errors(failed)


def test_quote_keeps_twelve_lines():
    assert spice._quote([f"Error {n}" for n in range(12)]).count("\n") == 11
    quoted = spice._quote([f"Error {n}" for n in range(13)]).splitlines()
    assert quoted[-2:] == ["    Error 11", "    ... and 1 more"]


# READING ON SYNTHETIC SWEEPS
GHZ = np.arange(1, 11) * 1e9


def sweep(susceptance, conductance=1e-3):
    return GHZ, conductance + 1j * np.asarray(susceptance, dtype=float)


def test_crossing_is_interpolated_linearly():
    assert self_resonance(*sweep([-4, -3, -2, -1, 3, 4, 5, 6, 7, 8])) == pytest.approx(4.25e9)


def test_first_crossing_is_taken_whichever_is_steeper():
    shallow_first = [-1, -1, 1, 1, -9, -9, 9, 9, 9, 9]
    steep_first = [-9, -9, 9, 9, -1, -1, 1, 1, 1, 1]
    assert self_resonance(*sweep(shallow_first)) == pytest.approx(2.5e9)
    assert self_resonance(*sweep(steep_first)) == pytest.approx(2.5e9)


def test_falling_crossing_is_not_a_resonance():
    falling_then_rising = [-2, -1, 1, 2, -1, -2, -1, 1, 2, 3]
    assert self_resonance(*sweep(falling_then_rising)) == pytest.approx(2.5e9)


def test_zero_on_a_grid_point_is_the_resonance():
    assert self_resonance(*sweep([-3, -2, -1, 0, 1, 2, 3, 4, 5, 6])) == pytest.approx(4e9)


def test_crossing_at_the_top_of_the_sweep():
    assert self_resonance(*sweep([-9, -8, -7, -6, -5, -4, -3, -2, -1, 1])) == pytest.approx(9.5e9)
    with pytest.raises(YParamError, match="up to 10 GHz, the top of the sweep"):
        self_resonance(*sweep([-9, -8, -7, -6, -5, -4, -3, -2, -1, -0.1]))


def test_bottom_of_the_sweep_must_be_inductive():
    assert self_resonance(*sweep([-1e-9, 1, 2, 3, 4, 5, 6, 7, 8, 9])) == pytest.approx(1e9, rel=1e-6)
    with pytest.raises(YParamError, match="at 1 GHz, the bottom of the sweep"):
        self_resonance(*sweep([0, -1, 1, 2, 3, 4, 5, 6, 7, 8]))


def test_l_and_q_between_grid_points_use_interpolated_y11():
    frequency, y11 = sweep([-1, -2, -3, -4, -5, -6, -7, -8, -9, -10], conductance=np.arange(1, 11) * 1e-3)
    l_h, q = inductance_and_q(frequency, y11, 2.5e9)
    assert l_h == pytest.approx(1 / (2 * math.pi * 2.5e9 * 2.5), rel=1e-9, abs=0)
    assert q == pytest.approx(2.5 / 2.5e-3)


def test_frequency_at_the_ends_of_the_sweep():
    frequency, y11 = sweep(-np.ones(10))
    inductance_and_q(frequency, y11, 1e9)
    inductance_and_q(frequency, y11, 10e9)
    with pytest.raises(YParamError, match="outside the sweep"):
        inductance_and_q(frequency, y11, 0.999e9)
    with pytest.raises(YParamError, match="outside the sweep"):
        inductance_and_q(frequency, y11, 10.001e9)


def test_unbounded_l_or_q_is_refused():
    with pytest.raises(YParamError, match="Im Y11 is zero at 2 GHz"):
        inductance_and_q(*sweep([-1, 0, 1, 2, 3, 4, 5, 6, 7, 8]), 2e9)
    with pytest.raises(YParamError, match="Re Y11 is zero at 2 GHz"):
        inductance_and_q(*sweep(-np.ones(10), conductance=0), 2e9)


def test_bad_sweeps_are_refused():
    frequency, y11 = sweep(-np.ones(10))
    with pytest.raises(YParamError, match="not finite"):
        reading(frequency, np.where(frequency == 3e9, np.nan, y11))
    with pytest.raises(YParamError, match="same length"):
        reading(frequency[:-1], y11)
    with pytest.raises(YParamError, match="rise strictly"):
        reading(frequency[::-1], y11)
    with pytest.raises(YParamError, match="Y11 is zero at 3 GHz"):
        reading(frequency, np.where(frequency == 3e9, 0, y11))
