import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from becket_coil.spice import log_errors
from becket_coil.waveform import read_columns
from benches.wake import BAND, EDGE, FINAL, WakeError, standby_current, wake

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "wake.spice"
ROW = next(row for row in tomllib.loads((ROOT / "signoff" / "vco.toml").read_text())["spec"]
           if row["name"] == "wake_bias_ratio")
TIMEOUT = 600  # s, one ngspice run on a loaded machine

# SYNTHETIC RUNS
# The grid is the deck's longest step, 4 ns, over its 8 us run (tran 1n 8u 0 4n), so 2001 samples
# with the edge on sample 25. The final share is the last 5% of the 7.9 us after the edge, 395 ns
# from 7.605 us, and the share before it starts at 7.21 us. Neither boundary is on the grid, so each
# share holds 99 samples: 7.608 to 8.000 us and 7.212 to 7.604 us.
STEP = 4e-9
TIME = np.arange(2001) * STEP
SPAN = TIME[-1] - EDGE  # 7.9 us
FULL = 82.5e-6  # A
STANDBY = 84e-6  # A, so a full bias reads 82.5 / 84 = 0.982143
LEAKAGE = 0.3e-9  # A
TAU = 100e-9


def rise(tau=TAU, start=0.0):
    """FULL (1 - exp(-t / tau)) from `start` after the edge, zero until then."""
    since = np.maximum(TIME - EDGE - start, 0.0)
    return FULL * (1 - np.exp(-since / tau))


def steady():
    return np.where(TIME >= EDGE, FULL, 0.0)


def at(time):
    return int(round(time / STEP))


# WAKE
def test_bias_that_settles():
    # exp(-t / tau) falls to 1% at tau ln(100) = 100 ns x 4.60517 = 460.5 ns. The last sample
    # before that on the 4 ns grid is 460 ns after the edge (560 ns), and exp(-75) leaves the final
    # share at FULL.
    t_wake, final, settled = wake(TIME, rise())
    assert settled
    assert 460.517e-9 - STEP < t_wake <= 460.517e-9
    assert t_wake == pytest.approx(460e-9, abs=1e-15)
    assert final == pytest.approx(FULL, rel=1e-12)
    assert final / STANDBY == pytest.approx(0.982143, rel=1e-6)


def test_bias_that_never_starts():
    # a constant lies inside its own band, so t_wake reads 0 and only the ratio shows the fault,
    # 0.3 nA / 84 uA = 3.57e-6
    t_wake, final, settled = wake(TIME, np.full_like(TIME, LEAKAGE))
    assert settled
    assert t_wake == 0.0
    assert final == pytest.approx(LEAKAGE, rel=1e-12)
    assert final / STANDBY == pytest.approx(3.57e-6, rel=1e-3)
    assert final / STANDBY < ROW["min"]


def test_bias_that_starts_late():
    # the rise of the settling case begins 6 us after the edge, so it leaves the band 6 + 0.4605 us
    # after the edge, and the last sample outside is 6.46 us after it. The share before the final
    # one starts 1.112 us = 11 tau into the rise, where exp(-11) = 1.7e-5.
    t_wake, final, settled = wake(TIME, rise(start=6e-6))
    assert settled
    assert t_wake == pytest.approx(6.46e-6, abs=1e-15)
    assert final / STANDBY == pytest.approx(0.982143, rel=1e-6)


def test_bias_still_rising():
    # tau = 3 us, x = (t - edge) / tau. Mean of exp(-x) over a share, by the integral:
    #   final share, x 2.503 to 2.633: (0.08186 - 0.07184) / 0.1307 = 0.0767, so 0.9233 FULL
    #   share before, x 2.371 to 2.501: (0.09348 - 0.08200) / 0.1307 = 0.0878, so 0.9122 FULL
    # and (0.9233 - 0.9122) / 0.9233 = 1.2%, above the 1% line.
    t_wake, final, settled = wake(TIME, rise(tau=3e-6))
    assert not settled
    assert t_wake == SPAN
    assert final == pytest.approx(0.9233 * FULL, rel=1e-3)


# BAND LIMITS
@pytest.mark.parametrize("excursion, counted", [(0.0101, True), (-0.0101, True), (0.0099, False),
                                                 (-0.0099, False)])
def test_final_excursion_at_the_band(excursion, counted):
    # one sample 2 us into the run, 1.9 us after the edge
    current = steady()
    current[at(2e-6)] *= 1 + excursion
    t_wake, final, settled = wake(TIME, current)
    assert settled
    assert final == pytest.approx(FULL, rel=1e-12)
    assert t_wake == (pytest.approx(1.9e-6, abs=1e-15) if counted else 0.0)


@pytest.mark.parametrize("deviation, settled", [(0.99, True), (1.01, False), (-0.97, True), (-0.99, False)])
def test_last_sample_against_the_share_before(deviation, settled):
    # 98 samples at FULL and the last at FULL (1 + d) make the final mean FULL (1 + d / 99), and the
    # share before reads FULL. Settled when |d| / 99 <= 0.01 (1 + d / 99):
    #   d > 0: d <= 0.99 / 0.99 = 1, so 0.99 is in and 1.01 out
    #   d < 0: |d| <= 0.99 / 1.01 = 0.980, so -0.97 is in and -0.99 out
    # The last sample lies outside the band either way, so t_wake is the whole run after the edge.
    current = steady()
    current[-1] *= 1 + deviation
    t_wake, final, found = wake(TIME, current)
    assert found is settled
    assert final == pytest.approx(FULL * (1 + deviation / 99), rel=1e-12)
    assert t_wake == SPAN


@pytest.mark.parametrize("offset", [1.0, -1.0])
def test_exactly_on_the_band(offset):
    # on a level of 100 (units do not matter to wake) the band is 0.01 x 100, exactly 1.0 in binary,
    # so a sample at 100 +- 1 and a share before at 100 +- 1 both lie on the line and count as inside
    level = np.where(TIME >= EDGE, 100.0, 0.0)
    level[at(2e-6)] += offset
    level[(TIME > 7.21e-6) & (TIME < 7.605e-6)] += offset
    t_wake, final, settled = wake(TIME, level)
    assert final == 100.0
    assert (t_wake, settled) == (0.0, True)


@pytest.mark.parametrize("first, second", [(0.05, -0.015), (-0.015, 0.05), (-0.05, 0.015), (0.015, -0.05)])
def test_later_excursion_wins_in_either_order(first, second):
    # excursions at 1 us and 2 us, of either sign and size, end the wake 2 - 0.1 = 1.9 us after the edge
    current = steady()
    current[at(1e-6)] *= 1 + first
    current[at(2e-6)] *= 1 + second
    t_wake, _, settled = wake(TIME, current)
    assert settled
    assert t_wake == pytest.approx(1.9e-6, abs=1e-15)


def test_ten_samples_with_each_share_filled():
    # last share from 8 - 0.395 = 7.605 us holds 7.7 and 8.0 us, the share before holds 7.3 us
    time = np.array([0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 7.3, 7.7, 8.0]) * 1e-6
    t_wake, final, settled = wake(time, np.full(10, FULL))
    assert (t_wake, settled) == (0.0, True)
    assert final == pytest.approx(FULL, rel=1e-12)


def test_ten_evenly_spaced_samples():
    # ten samples 100 ns apart from 0 put the edge at 100 ns and 700 ns of run after it; the final
    # share starts at 900 - 35 = 865 ns and the one before at 830 ns, so the share before holds no
    # sample and its mean can't be taken
    with pytest.raises(WakeError, match="the one before the final .* holds no sample"):
        wake(np.arange(10) * 100e-9, np.full(10, FULL))


# BAD INPUT
@pytest.mark.parametrize("time, current, message", [
    (TIME, steady()[:-1], "one length"),
    (TIME[:9], np.full(9, FULL), "10 samples"),
    (TIME.reshape(1, -1), steady().reshape(1, -1), "1-D"),
])
def test_bad_arrays(time, current, message):
    with pytest.raises(WakeError, match=message):
        wake(time, current)


@pytest.mark.parametrize("start, edge", [(200e-9, EDGE), (0.0, TIME[-1]), (0.0, 9e-6)])
def test_edge_outside_the_run(start, edge):
    with pytest.raises(WakeError, match="outside the run"):
        wake(TIME + start, steady(), edge=edge)


def test_edge_on_the_first_sample():
    t_wake, _, settled = wake(TIME, np.full_like(TIME, FULL), edge=0.0)
    assert (t_wake, settled) == (0.0, True)


@pytest.mark.parametrize("level", [0.0, -FULL])
def test_final_current_not_positive(level):
    # a negative level is what a current read with the wrong sense gives
    with pytest.raises(WakeError, match="not positive"):
        wake(TIME, np.full_like(TIME, level))


@pytest.mark.parametrize("column", ["time", "current"])
@pytest.mark.parametrize("value", [np.nan, np.inf])
def test_value_that_is_not_finite(column, value):
    time, current = TIME.copy(), steady()
    (time if column == "time" else current)[-1] = value
    with pytest.raises(WakeError, match="not finite"):
        wake(time, current)


def test_time_that_does_not_rise():
    time = TIME.copy()
    time[1000] = time[999]
    with pytest.raises(WakeError, match="does not rise"):
        wake(time, steady())


# STANDBY CURRENT
def test_standby_current_from_a_log():
    log = "No. of Data Rows : 1\ni_mirror_standby_ua = 84.9053\nDoing analysis at TEMP = 27.000000\n"
    assert standby_current(log) == pytest.approx(84.9053e-6, rel=1e-12)


@pytest.mark.parametrize("log, message", [
    ("No. of Data Rows : 1\n", "holds 0 lines"),
    ("echo i_mirror_standby_ua = 84.9\n", "holds 0 lines"),
    ("i_standby_ua = 84.9\n", "holds 0 lines"),  # the sleep bench's supply figure is not the mirror's
    ("i_mirror_standby_ua = 84.9\ni_mirror_standby_ua = 84.9\n", "holds 2 lines"),
    ("i_mirror_standby_ua = 84.9.1\n", "is not a number"),
    ("i_mirror_standby_ua = $&standby\n", "is not a number"),
    ("i_mirror_standby_ua = 0\n", "not positive"),
    ("i_mirror_standby_ua = -84.9\n", "not positive"),
    ("i_mirror_standby_ua = nan\n", "not finite"),
    ("i_mirror_standby_ua = inf\n", "not finite"),
    # the standby point of ff_1v9_m40 on one schematic, which gmin and source stepping both missed
    ("Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
     "i_mirror_standby_ua = 1.24472E-16\n", "fell back to its transient op"),
])
def test_standby_current_rejects(log, message):
    with pytest.raises(WakeError, match=re.escape(message)):
        standby_current(log)


# POST SCRIPT
def python_environment(**more):
    return dict(os.environ, PYTHONPATH=str(ROOT), OMP_NUM_THREADS="1", **more)


def write_run(folder, current, standby_ua=84.0):
    """wake.data as wrdata writes it and the run log."""
    folder.mkdir(parents=True, exist_ok=True)
    rows = "".join(f" {time:.8e} {value:.8e} \n" for time, value in zip(TIME, current))
    (folder / "wake.data").write_text(" time            i_mirror       \n" + rows)
    (folder / "run.log").write_text(f"No. of Data Rows : 1\ni_mirror_standby_ua = {standby_ua:g}\n"
                                    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    return folder


def post(folder):
    """benches.wake as signoff starts it, from the project's root with SIGNOFF_DIR set, or unset for None."""
    environment = python_environment()
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "benches.wake"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def test_post_script_prints_both_figures(tmp_path):
    # t_wake 460 ns and 82.5 / 84 = 0.982143, as in the settling case
    result = post(write_run(tmp_path, rise()))
    assert result.returncode == 0, result.stderr
    assert result.stdout == "t_wake_us = 0.46\nbias_ratio = 0.982143\n"
    assert result.stderr == ""


def test_post_script_on_a_bias_still_rising(tmp_path):
    # 7.9 us and 0.9233 x 82.5 / 84 = 0.9068, from the tau = 3 us case
    result = post(write_run(tmp_path, rise(tau=3e-6)))
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(lines) == ["t_wake_us", "bias_ratio"]
    assert float(lines["t_wake_us"]) == pytest.approx(7.9, abs=1e-9)
    assert float(lines["bias_ratio"]) == pytest.approx(0.9068, rel=1e-3)
    assert "still moving" in result.stderr


@pytest.mark.parametrize("missing, message", [("wake.data", "wake.data is missing"),
                                              ("run.log", "run.log is missing")])
def test_post_script_without_a_file(tmp_path, missing, message):
    (write_run(tmp_path, rise()) / missing).unlink()
    result = post(tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_post_script_outside_signoff():
    result = post(None)
    assert result.returncode != 0
    assert "$SIGNOFF_DIR is not set" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("damaged, text, message", [
    ("run.log", "No. of Data Rows : 1\n", "holds 0 lines 'i_mirror_standby_ua = number'"),
    ("wake.data", " time            i_mirror       \n 1.0e-9 abc \n", "abc"),
])
def test_post_script_on_a_damaged_file(tmp_path, damaged, text, message):
    write_run(tmp_path, rise())
    (tmp_path / damaged).write_text(text)
    result = post(tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


# DECK
def test_edge_is_the_middle_of_the_deck_edge():
    # pwl(0 0 99.95n 0 100.05n {vdd}) crosses vdd / 2 at (99.95 + 100.05) / 2 = 100 ns
    found = re.search(r"pwl\(0 0 (\S+)n 0 (\S+)n \{vdd\}\)", DECK.read_text())
    assert found, "benches/wake.spice has no pwl edge on en_bias"
    assert (float(found[1]) + float(found[2])) / 2 * 1e-9 == pytest.approx(EDGE, rel=1e-12)
    assert re.search(r"^tran 1n 8u 0 4n$", DECK.read_text(), re.M), "the run is no longer 8 us in 4 ns steps"


# ONE RUN AT TT
# ngspice measures the same waveform in the same run: the mean over the final share by its own
# time-weighted avg, and the last crossing of the band's lower edge. The current must never reach
# the upper edge after the edge, which `extreme` (the largest mirror current) shows, so the last
# crossing of the lower edge is where the wake ends.
RUN = 8e-6
WRITE = "wrdata wake.data i_mirror\n"
MEASURES = WRITE + f"""meas tran final_avg avg i_mirror from={RUN - FINAL * (RUN - EDGE):.6g} to={RUN:.6g}
let lower = {1 - BAND:g} * final_avg
meas tran last_in when i_mirror=$&lower cross=LAST
meas tran extreme max i_mirror from={EDGE:.6g} to={RUN:.6g}
echo "meas_final = $&final_avg"
echo "meas_last_in = $&last_in"
echo "meas_extreme = $&extreme"
"""


@pytest.fixture(scope="module")
def built(vco_build):
    return vco_build


def simulate(built, folder, body):
    """The deck at tt, 1.8 V, 27 C with signoff's header lines, run in its own folder."""
    folder.mkdir()
    (folder / "wake.spice").write_text(
        "* wake at tt\n"
        f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
        ".option seed=1\n.temp 27\n.param vdd=1.8\n"
        f".include {built / 'build' / 'spice' / 'vco_core.spice'}\n" + body)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "wake.spice"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=dict(os.environ, OMP_NUM_THREADS="1"),
                              timeout=TIMEOUT)
    text = (folder / "run.log").read_text()
    assert done.returncode == 0, f"ngspice failed; see {folder / 'run.log'}"
    assert not log_errors(text), log_errors(text)
    return text


def deck_body():
    return DECK.read_text().split("\n", 1)[1]


def echoed(log, name):
    found = re.findall(rf"^{name} = (\S+)$", log, re.M)
    assert len(found) == 1, f"the run log holds {len(found)} lines '{name} = number'"
    return float(found[0])


@pytest.fixture(scope="module")
def tt_run(built):
    body = deck_body()
    assert body.count(WRITE) == 1
    folder = built / "tt"
    log = simulate(built, folder, body.replace(WRITE, MEASURES))
    return folder, log, post(folder)


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = [line.split(" = ") for line in result.stdout.splitlines()]
    assert [name for name, _ in lines] == ["t_wake_us", "bias_ratio"]
    return {name: float(value) for name, value in lines}


def waveform(folder):
    columns = read_columns(folder / "wake.data", ["time", "i_mirror"])
    return columns["time"], columns["i_mirror"]


def test_tt_run_within_the_row(tt_run):
    _, _, result = tt_run
    printed = figures(result)
    assert ROW["min"] <= printed["bias_ratio"] <= ROW["max"]
    assert 0 < printed["t_wake_us"] < RUN * 1e6
    assert result.stderr == ""


def test_tt_wake_time_against_ngspice(tt_run):
    folder, log, result = tt_run
    final = echoed(log, "meas_final")
    assert echoed(log, "meas_extreme") < (1 + BAND) * final, "the mirror current reaches the band's upper edge"
    independent = echoed(log, "meas_last_in") - EDGE
    t_wake, _, settled = wake(*waveform(folder))
    assert settled
    assert t_wake == pytest.approx(independent, rel=0.1)
    assert figures(result)["t_wake_us"] == pytest.approx(t_wake * 1e6, rel=1e-5)


def test_tt_final_current_against_ngspice(tt_run):
    folder, log, result = tt_run
    final = echoed(log, "meas_final")
    _, found, _ = wake(*waveform(folder))
    assert found == pytest.approx(final, rel=1e-3)
    assert figures(result)["bias_ratio"] == pytest.approx(final / (echoed(log, "i_mirror_standby_ua") * 1e-6), rel=1e-3)


@pytest.fixture(scope="module")
def long_run(built, tt_run):
    # the same deck run to 300 us in steps of 50 ns at most, so its final share, 285 to 300 us, lies
    # long after anything in the reference could still move
    body = deck_body()
    assert body.count("tran 1n 8u 0 4n\n") == 1
    folder = built / "tt_long"
    simulate(built, folder, body.replace("tran 1n 8u 0 4n\n", "tran 1n 300u 0 50n\n"))
    return folder


# The mirror's current of the 8 us run against that of the 300 us run, so a bias that creeps on after
# the short run's end can't pass as settled.
def test_tt_wake_time_against_a_longer_run(tt_run, long_run):
    long_wake, long_final, long_settled = wake(*waveform(long_run))
    short_wake, short_final, short_settled = wake(*waveform(tt_run[0]))
    assert long_settled
    assert short_final == pytest.approx(long_final, rel=BAND) or not short_settled
    # the long run's steps of up to 50 ns blur its wake time by a step or two (0.270 us against
    # 0.325 us at tt), which still tells a wake of twice the time
    assert short_wake == pytest.approx(long_wake, abs=100e-9)
