import math
import re
from pathlib import Path

import numpy as np
import pytest

from becket_coil.waveform import (Oscillation, WaveformError, envelopes, mean_over, measure, read_columns,
                                  rising_crossings)

CASES = Path(__file__).parent / "cases" / "osc"

# SYNTHETIC RUNS
# The grid, edge and run length are those of the osc bench (EDGE and AFTER_EDGE in benches/osc.py).
STEP = 1e-12
EDGE = 2e-9
RUN = 125e-9
TIME = np.arange(round((EDGE + RUN) / STEP) + 1) * STEP
FREQUENCY = 2.5e9
PERIOD = 1 / FREQUENCY  # 0.4 ns

# The tone rises through zero at EDGE + k PERIOD. The crossing at the edge itself follows samples of
# exactly zero and is not counted, so the crossings found are k = 1 .. 312 (125 ns / 0.4 ns = 312.5)
# and cycle k runs from k PERIOD to (k + 1) PERIOD. The window is then cycles 292 .. 311, its first
# half 292 .. 301 and its second half 302 .. 311.
LAST = math.floor(RUN * FREQUENCY)
SECOND_HALF = LAST - 10
SINCE_EDGE = np.maximum(TIME - EDGE, 0.0)


def tone(envelope, frequency=FREQUENCY):
    phase = 2 * np.pi * frequency * (TIME - EDGE)
    return np.where(TIME >= EDGE, envelope * np.sin(phase), 0.0)


def cycle_number(frequency=FREQUENCY):
    return np.floor((TIME - EDGE) * frequency)


def supply(level, frequency=FREQUENCY):
    """Level after the edge with a 0.5 mA ripple at twice the tone, 0.1 mA of bias before it."""
    ripple = 0.5e-3 * np.sin(4 * np.pi * frequency * (TIME - EDGE))
    return np.where(TIME >= EDGE, level + ripple, 0.1e-3)


def growing(seed, tau, top):
    return np.minimum(top, seed * np.exp(SINCE_EDGE / tau))


# CYCLES
def test_crossings_on_a_zero_sample_are_counted_once():
    time = np.arange(7.0)
    signal = np.array([-1.0, 0.0, 1.0, 0.0, -1.0, 0.0, 1.0])
    assert rising_crossings(time, signal).tolist() == [1.0, 5.0]


def test_crossings_are_interpolated():
    # -1 V at 0 s and 3 V at 4 s cross zero a quarter of the way, at 1 s
    assert rising_crossings(np.array([0.0, 4.0]), np.array([-1.0, 3.0])).tolist() == [1.0]


def test_mean_over_interpolates_its_ends():
    # a ramp v = t sampled every 1 s averages (0.25 + 2.75) / 2 = 1.5 from 0.25 s to 2.75 s
    time = np.arange(4.0)
    assert mean_over(time, time, 0.25, 2.75) == pytest.approx(1.5, abs=1e-12)


def test_crossings_and_envelopes_of_a_steady_tone():
    signal = tone(0.6)
    crossings = rising_crossings(TIME, signal)
    assert len(crossings) == LAST
    assert crossings == pytest.approx(EDGE + np.arange(1, LAST + 1) * PERIOD, abs=1e-15)
    assert envelopes(TIME, signal, crossings) == pytest.approx(np.full(LAST - 1, 0.6), rel=1e-6)


# SETTLED RUN
def test_growth_that_settles():
    # 1 mV growing as exp(t / 5 ns) reaches 0.6 V at 5 ns x ln(600) = 31.98 ns. A cycle's half
    # peak-to-peak is about the mean of the envelope at its peak and its trough, 0.1 ns and 0.3 ns in:
    #   cycle 78: (exp(31.3 / 5) + exp(31.5 / 5)) / 2 mV = (523.2 + 544.6) / 2 = 533.9 mV < 0.9 x 600 = 540 mV
    #   cycle 79: (exp(31.7 / 5) + exp(31.9 / 5)) / 2 mV = (566.8 + 589.9) / 2 = 578.4 mV
    # so cycle 78 is the last below 90% and t_start is its end, 79 x 0.4 ns = 31.6 ns.
    # The ripple at 5 GHz averages out over whole cycles, leaving 3 mA.
    result = measure(TIME, tone(growing(1e-3, 5e-9, 0.6)), supply(3e-3), EDGE)
    assert result.settled, result.reason
    assert result.frequency == pytest.approx(2.5e9, rel=1e-6)
    assert result.amplitude == pytest.approx(0.6, rel=1e-6)
    assert result.current == pytest.approx(3e-3, rel=1e-6)
    assert result.t_start == pytest.approx(31.6e-9, abs=1e-12)


# UNSETTLED RUNS
def test_growth_still_going_at_the_end():
    # 1 mV x exp(t / 30 ns) gains exp(4 ns / 30 ns) - 1 = 14.3% from one half of the window to the
    # next. The last peak is exp(124.5 / 30) = 63.4 mV and the last trough exp(124.7 / 30) = 63.9 mV
    # deep, so the window's half peak-to-peak is (63.4 + 63.9) / 2 = 63.6 mV.
    result = measure(TIME, tone(growing(1e-3, 30e-9, np.inf)), supply(3e-3), EDGE)
    assert not result.settled
    assert "envelope moves" in result.reason
    assert result.t_start == pytest.approx(RUN, abs=1e-15)
    assert result.amplitude == pytest.approx(0.0636, rel=0.01)
    assert math.isnan(result.frequency) and math.isnan(result.current)
    assert set(result.figures("f_low_ghz")) == {"amp_diff_v", "t_start_ns"}


def test_ring_down_to_nothing():
    # 0.6 V x exp(-t / 5 ns) is 0.6 V x exp(-116.8 / 5) = 4.3e-11 V when the window opens
    result = measure(TIME, tone(0.6 * np.exp(-SINCE_EDGE / 5e-9)), supply(3e-3), EDGE)
    assert not result.settled
    assert "below 10 mV" in result.reason
    assert result.amplitude < 1e-10
    assert result.t_start == pytest.approx(RUN, abs=1e-15)
    assert set(result.figures("f_low_ghz")) == {"amp_diff_v", "t_start_ns"}


CREEP = 1 - 0.5 * np.exp(-SINCE_EDGE / 200e-9)
# Between the halves of the last window the creep moves only 0.75% (1 - 0.5 exp(-118.8 / 200) = 0.7239
# against 1 - 0.5 exp(-122.8 / 200) = 0.7294), so the window before it must show it: there it is
# 1 - 0.5 exp(-114.8 / 200) = 0.7184 against 0.7266 for the last window, 1.13% apart.


def test_envelope_creeping_after_fast_growth():
    envelope = 0.6 * CREEP * growing(1e-3, 1e-9, 1.0)
    result = measure(TIME, tone(envelope), supply(3e-3), EDGE)
    assert not result.settled
    assert "between the last two 20-cycle windows" in result.reason


def test_supply_current_creeping_under_a_steady_envelope():
    result = measure(TIME, tone(growing(1e-3, 1e-9, 0.6)), supply(3e-3 * CREEP), EDGE)
    assert not result.settled


# LIMITS
@pytest.mark.parametrize("first, settled", [
    # first half over second half: 1.05% and 0.95% apart by the second half, and
    # 0.0105 / 0.9895 = 1.061%, 0.0095 / 0.9905 = 0.959%, 0.0105 / 1.0105 = 1.039% and
    # 0.0095 / 1.0095 = 0.941% by the first, so the rule's base does not decide
    (1 - 0.0105, False), (1 - 0.0095, True), (1 + 0.0105, False), (1 + 0.0095, True)])
def test_envelope_change_between_the_halves(first, settled):
    levels = np.where(cycle_number() < SECOND_HALF, 0.6 * first, 0.6)
    result = measure(TIME, tone(levels), supply(3e-3), EDGE)
    assert result.settled == settled, result.reason
    if not settled:
        assert "envelope moves" in result.reason


@pytest.mark.parametrize("first, settled", [
    (1 - 0.0105, False), (1 - 0.0095, True), (1 + 0.0105, False), (1 + 0.0095, True)])
def test_current_change_between_the_halves(first, settled):
    current = supply(np.where(cycle_number() < SECOND_HALF, 3e-3 * first, 3e-3))
    result = measure(TIME, tone(0.6), current, EDGE)
    assert result.settled == settled, result.reason
    if not settled:
        assert "supply current moves" in result.reason


@pytest.mark.parametrize("amplitude, settled", [(9.99e-3, False), (10.01e-3, True)])
def test_amplitude_floor(amplitude, settled):
    result = measure(TIME, tone(amplitude), supply(3e-3), EDGE)
    assert result.settled == settled, result.reason
    assert result.amplitude == pytest.approx(amplitude, rel=1e-5)


@pytest.mark.parametrize("share, t_start", [
    # cycles 1 .. 49 at 0.3 V sit below 90% of 0.6 V. Cycle 100 at 0.899 x 0.6 = 0.5394 V is below
    # 0.54 V too, so t_start is its end, 101 x 0.4 ns = 40.4 ns. At 0.901 x 0.6 = 0.5406 V it counts
    # as started and t_start is the end of cycle 49, 50 x 0.4 ns = 20 ns.
    (0.899, 40.4e-9), (0.901, 20e-9)])
def test_start_at_the_ninety_percent_point(share, t_start):
    number = cycle_number()
    levels = np.where(number < 50, 0.3, np.where(number == 100, share * 0.6, 0.6))
    result = measure(TIME, tone(levels), supply(3e-3), EDGE)
    assert result.settled, result.reason
    assert result.amplitude == pytest.approx(0.6, rel=1e-6)
    assert result.t_start == pytest.approx(t_start, abs=1e-12)


@pytest.mark.parametrize("frequency, cycles", [
    # crossings at k / f after the edge up to 125 ns: 40 / 0.324 GHz = 123.5 ns and 41 / 0.324 GHz =
    # 126.5 ns give 40 crossings, 39 whole cycles; 41 / 0.33 GHz = 124.2 ns gives 41, so 40 cycles
    (0.324e9, 39), (0.33e9, 40)])
def test_fewer_than_forty_whole_cycles(frequency, cycles):
    result = measure(TIME, tone(0.6, frequency), supply(3e-3, frequency), EDGE)
    if cycles < 40:
        assert not result.settled
        assert result.reason.startswith(f"{cycles} whole cycles after the edge, fewer than 40")
        assert result.t_start == pytest.approx(RUN, abs=1e-15)
    else:
        assert result.settled, result.reason
        assert result.frequency == pytest.approx(frequency, rel=1e-6)
    assert result.amplitude == pytest.approx(0.6, rel=1e-5)


# BAD ARGUMENTS
@pytest.mark.parametrize("edge", [-1e-9, EDGE + RUN, 200e-9])
def test_edge_outside_the_run(edge):
    with pytest.raises(WaveformError, match="outside the run"):
        measure(TIME, tone(0.6), supply(3e-3), edge)


def test_mismatched_lengths():
    with pytest.raises(WaveformError, match="one length"):
        measure(TIME, tone(0.6), supply(3e-3)[:-1], EDGE)
    with pytest.raises(WaveformError, match="one length"):
        measure(TIME[:-1], tone(0.6)[:-1], supply(3e-3), EDGE)


def test_arrays_of_two_dimensions():
    with pytest.raises(WaveformError, match="1-D"):
        measure(TIME.reshape(1, -1), tone(0.6).reshape(1, -1), supply(3e-3).reshape(1, -1), EDGE)


def test_empty_arrays():
    with pytest.raises(WaveformError):
        measure(np.array([]), np.array([]), np.array([]), 0.0)


def test_not_a_number_in_the_window():
    signal = tone(0.6)
    signal[np.searchsorted(TIME, EDGE + 120e-9)] = np.nan
    with pytest.raises(WaveformError):
        measure(TIME, signal, supply(3e-3), EDGE)


# WAVEFORM FILES
NAMES = ["time", "v(outp)", "v(outn)", "i(vvdd)"]
HEADER = " time v(outp) v(outn) i(vvdd)\n"


def test_read_a_wrdata_file():
    columns = read_columns(CASES / "wrdata_head.data", ["i(vvdd)", "time"])
    assert list(columns) == ["i(vvdd)", "time"]
    assert columns["time"].tolist() == [0.0, 5e-14, 1e-13, 2e-13, 4e-13]
    assert columns["i(vvdd)"][0] == -1.01677208e-04


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    ("\n  \n", "is empty"),
    (HEADER, "holds 0 sample"),
    (HEADER + "0 0.3 0.3 -1e-4\n", "holds 1 sample"),
    (" time v(outp) i(vvdd)\n0 0.3 -1e-4\n1e-12 0.3 -1e-4\n", "has no column v(outn)"),
    (HEADER + "0 0.3 0.3 -1e-4\n1e-12 0.3 0.3x -1e-4\n", ":3 is not 4 numbers"),
    (HEADER + "0 0.3 0.3 -1e-4\n1e-12 0.3 0.3\n", ":3 is not 4 numbers"),
    (HEADER + "0 0.3 0.3 -1e-4\n1e-12 0.3 0.3 -1e-4 0.1\n", ":3 is not 4 numbers"),
    (HEADER + "0 0.3 0.3 -1e-4\n1e-12 0.3 nan -1e-4\n", "not finite"),
    (HEADER + "0 0.3 0.3 -1e-4\n1e-12 0.3 0.3 inf\n", "not finite"),
    (HEADER + "0 0.3 0.3 -1e-4\n1e-12 0.3 0.3 -1e-4\n1e-12 0.3 0.3 -1e-4\n", "does not rise"),
    (HEADER + "0 0.3 0.3 -1e-4\n2e-12 0.3 0.3 -1e-4\n1e-12 0.3 0.3 -1e-4\n", "does not rise")],
    ids=["empty", "blank", "header_only", "one_row", "no_column", "garbled", "short_row", "long_row", "nan", "inf",
         "repeated_time", "falling_time"])
def test_bad_wrdata_files(tmp_path, text, message):
    path = tmp_path / "low.data"
    path.write_text(text)
    with pytest.raises(WaveformError, match=re.escape(message)) as raised:
        read_columns(path, NAMES)
    assert str(path) in str(raised.value)


def test_missing_wrdata_file(tmp_path):
    with pytest.raises(WaveformError, match="missing"):
        read_columns(tmp_path / "low.data", NAMES)


# PRINTED FIGURES
def test_figures_of_a_settled_run():
    result = Oscillation(True, "", 0.6, 31.6e-9, frequency=2.5e9, current=3e-3)
    assert result.figures("f_low_ghz") == pytest.approx(
        {"f_low_ghz": 2.5, "i_core_ma": 3.0, "amp_diff_v": 0.6, "t_start_ns": 31.6}, rel=1e-12)


def test_figures_of_an_unsettled_run():
    result = Oscillation(False, "still growing", 0.0636, 125e-9)
    assert result.figures("f_high_ghz") == pytest.approx({"amp_diff_v": 0.0636, "t_start_ns": 125.0}, rel=1e-12)


# BENCH OUTPUT
# The bench has no printing function of its own, so main() runs here with the simulator and the
# coil merge replaced and the waveform files served from memory.
def end(frequency, amplitude, current, on_cycle):
    """Columns as ngspice writes them: half the tone on each side of 0.9 V, and the source's current
    negative while it delivers."""
    number = cycle_number(frequency)
    levels = np.where(number < on_cycle, amplitude / 2, amplitude)
    differential = tone(levels, frequency)
    return {"time": TIME, "v(outp)": 0.9 + differential / 2, "v(outn)": 0.9 - differential / 2,
            "i(vvdd)": -supply(current, frequency)}


def bench_output(monkeypatch, tmp_path, capsys, runs):
    from benches import osc

    (tmp_path / "build" / "gds").mkdir(parents=True)
    (tmp_path / "build" / "gds" / "ind_diff.json").write_text("{}")
    (tmp_path / "cells.spice").write_text("* vco_core\n")
    monkeypatch.chdir(tmp_path)
    for name, value in {"RES": "typ", "TEMP": "27", "VDD": "1.8", "DIR": str(tmp_path),
                        "HEADER": str(tmp_path / "header.spice"),
                        "NETLIST": str(tmp_path / "cells.spice")}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    monkeypatch.setattr(osc, "merged_cells", lambda netlist, info, corner, ports: "* merged\n")
    monkeypatch.setattr(osc, "run_ngspice", lambda text, workdir, name: "")
    monkeypatch.setattr(osc, "read_columns", lambda path, names: runs[Path(path).stem])
    # the wake from sleep ends on the supply current that the run starts from
    monkeypatch.setattr(osc, "standby_state", lambda path: (
        {"outp": 0.0}, -runs[Path(path).stem.removesuffix("_standby")]["i(vvdd)"][0]))
    assert osc.main([]) == 0
    output = capsys.readouterr()
    lines = []
    for line in output.out.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        lines.append((name, float(value)))
    return lines, output.err


# one end at 2.5 GHz, 0.6 V and 3 mA, full from cycle 50 (50 x 0.4 ns = 20 ns); the other at 2.6 GHz,
# 0.55 V and 3.5 mA, full from cycle 130 (130 / 2.6 GHz = 50 ns)
FIRST = (2.5e9, 0.6, 3e-3, 50)
SECOND = (2.6e9, 0.55, 3.5e-3, 130)


@pytest.mark.parametrize("low, high", [(FIRST, SECOND), (SECOND, FIRST)])
def test_bench_prints_both_ends(monkeypatch, tmp_path, capsys, low, high):
    lines, _ = bench_output(monkeypatch, tmp_path, capsys, {"low": end(*low), "high": end(*high)})
    expected = []
    for name, (frequency, amplitude, current, on_cycle) in (("f_low_ghz", low), ("f_high_ghz", high)):
        expected += [(name, frequency / 1e9), ("i_core_ma", current * 1e3), ("amp_diff_v", amplitude),
                     ("t_start_ns", on_cycle / frequency * 1e9)]
    assert [name for name, _ in lines] == [name for name, _ in expected]
    for (_, value), (name, wanted) in zip(lines, expected):
        assert value == pytest.approx(wanted, rel=1e-5), name

    # signoff judges every value printed under a name, so the worst end is among them
    for name in ("i_core_ma", "amp_diff_v", "t_start_ns"):
        values = sorted(value for key, value in lines if key == name)
        assert len(values) == 2 and values[0] < values[1], name


def test_bench_leaves_out_the_figures_of_an_unsettled_end(monkeypatch, tmp_path, capsys):
    # the low end grows as exp(t / 30 ns) to the end of the run
    grows = end(*FIRST)
    differential = tone(growing(1e-3, 30e-9, np.inf))
    grows["v(outp)"], grows["v(outn)"] = 0.9 + differential / 2, 0.9 - differential / 2
    lines, errors = bench_output(monkeypatch, tmp_path, capsys, {"low": grows, "high": end(*SECOND)})
    names = [name for name, _ in lines]
    assert names == ["amp_diff_v", "t_start_ns", "f_high_ghz", "i_core_ma", "amp_diff_v", "t_start_ns"]
    assert lines[1][1] == pytest.approx(125.0, rel=1e-6)
    assert "the low end (code 15) is not settled" in errors


def test_sweep_down_is_read_only_when_asked(tmp_path):
    path = tmp_path / "down.data"
    path.write_text(" v-sweep supply\n1.8 8e-5\n1.79 7.9e-5\n")
    with pytest.raises(WaveformError, match="v-sweep does not rise"):
        read_columns(path, ["v-sweep", "supply"])
    assert list(read_columns(path, ["v-sweep", "supply"], rising=False)["v-sweep"]) == [1.8, 1.79]
