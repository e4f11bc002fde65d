import math
import os
import re
import signal
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from becket_coil.spice import log_errors
from becket_coil.waveform import measure, read_columns
from benches.osc import (EDGE, SEED_FREQUENCY, SEED_R, SEED_STEP, STANDBY_MATCH, STEP, WAKE_TIME, BenchError,
                         check_standby, deck, seed_sigma, standby_state)

ROOT = Path(__file__).resolve().parent.parent
LIMITS = {row["figure"].removeprefix("osc."): (row.get("min", -np.inf), row.get("max", np.inf))
          for row in tomllib.loads((ROOT / "signoff" / "vco.limits.toml").read_text())["spec"]
          if row["figure"].startswith("osc.")}
PRINTED = ["f_low_ghz", "i_core_ma", "amp_diff_v", "t_start_ns",
           "f_high_ghz", "i_core_ma", "amp_diff_v", "t_start_ns"]
COLUMNS = ["time", "v(outp)", "v(outn)", "i(vvdd)"]
FINE_STEP = 2e-12
TIMEOUT = 1800  # s, both ends at 5 ps beside one end at 2 ps, on a loaded machine


# SETUP
def python_environment(**more):
    return dict(os.environ, PYTHONPATH=str(ROOT), OMP_NUM_THREADS="1", **more)


@pytest.fixture(scope="module")
def built(vco_build):
    return vco_build


def bench_environment(root, work):
    """What signoff hands the bench at tt, 1.8 V, 27 C."""
    work.mkdir(parents=True, exist_ok=True)
    # the seed line is the one signoff's own header carries, so trrandom repeats from run to run
    (work / "header.spice").write_text(
        f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
        ".option seed=1\n.temp 27\n")
    return python_environment(SIGNOFF_RES="typ", SIGNOFF_TEMP="27", SIGNOFF_VDD="1.8", SIGNOFF_DIR=str(work),
                              SIGNOFF_NETLIST=str(root / "build" / "spice" / "vco_core.spice"),
                              SIGNOFF_HEADER=str(work / "header.spice"))


def figures(stdout):
    lines = []
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"not a figure line: {line!r}"
        lines.append((name, float(value)))
    return lines


# FAILURES OUTSIDE SIGNOFF
@pytest.mark.parametrize("drop", ["SIGNOFF_RES", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER",
                                  "SIGNOFF_NETLIST"])
def test_bench_without_a_signoff_variable(built, tmp_path, drop):
    environment = bench_environment(built, tmp_path / "run")
    environment.pop(drop)
    result = subprocess.run([sys.executable, "-m", "benches.osc"], cwd=built, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert f"${drop} is not set" in result.stderr
    assert result.stdout == ""


def test_bench_with_an_unknown_resistor_corner(built, tmp_path):
    environment = bench_environment(built, tmp_path / "run") | {"SIGNOFF_RES": "hot"}
    result = subprocess.run([sys.executable, "-m", "benches.osc"], cwd=built, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "is not a resistor corner" in result.stderr
    assert result.stdout == ""


def test_bench_without_the_coil_geometry(built, tmp_path):
    # the bench reads build/gds/ind_diff.json from where it starts, and tmp_path has none
    result = subprocess.run([sys.executable, "-m", "benches.osc"], cwd=tmp_path,
                            env=bench_environment(built, tmp_path / "run"), capture_output=True, text=True,
                            timeout=120)
    assert result.returncode != 0
    assert "ind_diff.json" in result.stderr
    assert result.stdout == ""


# SEED
# STANDBY FROM SLEEP
def write_standby(path, rows):
    path.write_text("\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")
    return path


HEADER = ["time", "xvco.xbias.pg", "outp", "vvdd#branch", "xvco.xa.m#dbody"]


def test_standby_state_reads_the_last_row(tmp_path):
    path = write_standby(tmp_path / "standby.data",
                         [HEADER, [0, 1.8, 0, 0, 0], [WAKE_TIME, 1.21, 0.0, -9.5e-5, 0.1]])
    nodes, supply = standby_state(path)
    assert nodes == {"xvco.xbias.pg": 1.21, "outp": 0.0}
    assert supply == pytest.approx(9.5e-5)


@pytest.mark.parametrize("rows, says", [
    ([HEADER], "holds no rows"),
    ([HEADER, [WAKE_TIME, 1.2, 0, -1e-4]], "4 values for 5 names"),
    ([HEADER, [WAKE_TIME, 1.2, "x", -1e-4, 0]], "not numbers"),
    ([HEADER[:3] + ["other#branch", HEADER[4]], [WAKE_TIME, 1.2, 0, -1e-4, 0]], "no supply current"),
    ([HEADER, [WAKE_TIME / 2, 1.2, 0, -1e-4, 0]], "ends at"),
    ([HEADER, [WAKE_TIME, "nan", 0, -1e-4, 0]], "no finite node voltages"),
])
def test_garbled_standby_fails(tmp_path, rows, says):
    with pytest.raises(BenchError, match=says):
        standby_state(write_standby(tmp_path / "standby.data", rows))


def test_missing_standby_fails(tmp_path):
    with pytest.raises(OSError):
        standby_state(tmp_path / "none.data")


@pytest.mark.parametrize("start", [1 + 0.99 * STANDBY_MATCH, 1 - 0.99 * STANDBY_MATCH])
def test_start_inside_the_standby_match(start):
    check_standby(start * 1e-4, 1e-4, "low")


@pytest.mark.parametrize("start", [1 + 1.01 * STANDBY_MATCH, 1 - 1.01 * STANDBY_MATCH, math.nan])
def test_start_past_the_standby_match_fails(start):
    with pytest.raises(BenchError):
        check_standby(start * 1e-4, 1e-4, "low")


def test_deck_guesses_every_standby_node():
    text = deck("h.spice", "c.spice", 1.8, 27, 15, 0.2, {f"n{index}": index / 10 for index in range(20)}, "low")
    guesses = re.findall(r"v\((n\d+)\)=(\S+)", text)
    assert len(guesses) == 20 and ("n13", "1.3") in guesses
    assert all(line.startswith(".nodeset ") for line in text.splitlines() if "v(n" in line)


def test_seed_level_by_hand():
    # 2 k T / (R step) at 27 C = 2 x 1.380649e-23 x 300.15 / (250 x 200e-12) = 1.65761e-13 A^2, so
    # 4.07137e-7 A, and the hold's sinc at 2.4 GHz is sin(0.48 pi) / (0.48 pi) = 0.998027 / 1.507964
    # = 0.661837, which raises it to 6.15163e-7 A
    assert seed_sigma(27.0) == pytest.approx(6.15163e-7, rel=1e-5)


@pytest.mark.parametrize("temp_c", [-40.0, 125.0])
def test_seed_density_at_the_tank(temp_c):
    # the held level's one-sided density at 2.4 GHz, 2 sigma^2 step sinc^2, is 4kT/R
    x = math.pi * SEED_FREQUENCY * SEED_STEP
    density = 2 * seed_sigma(temp_c) ** 2 * SEED_STEP * (math.sin(x) / x) ** 2
    assert density == pytest.approx(4 * 1.380649e-23 * (temp_c + 273.15) / SEED_R, rel=1e-12)


# ONE RUN AT TT
@dataclass
class Run:
    returncode: int
    stdout: str
    stderr: str
    work: Path
    fine: Path  # the low end's deck again at FINE_STEP
    fine_returncode: int


def finished_deck(path, bench):
    """The low end's deck once the bench has written it, or None if the bench stops first."""
    while bench.poll() is None:
        if path.is_file() and path.read_text().rstrip().endswith(".end"):
            return path.read_text()
        time.sleep(1)
    return path.read_text() if path.is_file() else None


def finer(deck):
    # the bench steps at STEP, and the step test reruns the same deck at FINE_STEP
    tran = re.compile(rf"^tran {STEP:g} (\S+) 0 {STEP:g}$", re.M)
    assert len(tran.findall(deck)) == 1, "the low end's deck has no tran line at the bench's step"
    return tran.sub(rf"tran {FINE_STEP:g} \1 0 {FINE_STEP:g}", deck)


def stop(process):
    if process is not None and process.poll() is None:
        os.killpg(process.pid, signal.SIGKILL)
        process.wait()


@pytest.fixture(scope="module")
def tt_run(built):
    work = built / "run"
    fine = built / "fine"
    fine.mkdir()
    environment = bench_environment(built, work)
    bench = simulator = None
    try:
        # the 2 ps run starts once the bench has written the low end's deck, so at most two ngspice
        # processes run at any time
        bench = subprocess.Popen([sys.executable, "-m", "benches.osc"], cwd=built, env=environment,
                                 stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, start_new_session=True)
        deck = finished_deck(work / "low.spice", bench)
        fine_returncode = None
        if deck is not None:
            (fine / "low.spice").write_text(finer(deck))
            with open(fine / "low.log", "w") as log:
                simulator = subprocess.Popen(["ngspice", "-b", "low.spice"], cwd=fine, stdout=log,
                                             stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                             env=dict(os.environ, OMP_NUM_THREADS="1"), start_new_session=True)
        stdout, stderr = bench.communicate(timeout=TIMEOUT)
        if simulator is not None:
            fine_returncode = simulator.wait(timeout=TIMEOUT)
        return Run(bench.returncode, stdout, stderr, work, fine, fine_returncode)
    finally:
        stop(bench)
        stop(simulator)


def printed(run):
    assert run.returncode == 0, run.stderr
    lines = figures(run.stdout)
    assert [name for name, _ in lines] == PRINTED
    return lines


def low_end(run):
    return dict(printed(run)[:4])


def test_bench_prints_every_figure_within_the_rows(tt_run):
    lines = printed(tt_run)
    for name, number in lines:
        low, high = LIMITS[name]
        assert low <= number <= high, f"{name} = {number} against [{low}, {high}]"
    assert lines[0][1] < lines[4][1], "f_low_ghz is not below f_high_ghz"
    assert all(number > 0 for name, number in lines if name == "i_core_ma")
    assert "not settled" not in tt_run.stderr


def window(run, frequency):
    """The low end's differential voltage and supply current over its last 20 cycles, on a uniform 1 ps
    grid, since ngspice's own step varies."""
    columns = read_columns(run.work / "low.data", COLUMNS)
    grid = np.arange(columns["time"][-1] - 20 / frequency, columns["time"][-1], 1e-12)
    differential = np.interp(grid, columns["time"], columns["v(outp)"] - columns["v(outn)"])
    current = np.interp(grid, columns["time"], -columns["i(vvdd)"])
    return differential, current


def test_low_end_against_a_spectrum_of_the_same_run(tt_run):
    low = low_end(tt_run)
    frequency = low["f_low_ghz"] * 1e9
    differential, _ = window(tt_run, frequency)

    # Hann window, zero-padded to 2^22 points, so bins of 1 / (2^22 x 1 ps) = 0.24 MHz, and the peak
    # placed by a parabola through three bins. A Hann-windowed tone of amplitude A peaks at A sum(w) / 2.
    weights = np.hanning(len(differential))
    spectrum = np.abs(np.fft.rfft((differential - differential.mean()) * weights, 1 << 22))
    bins = np.fft.rfftfreq(1 << 22, 1e-12)
    peak = int(np.argmax(spectrum))
    below, top, above = spectrum[peak - 1:peak + 2]
    offset = 0.5 * (below - above) / (below - 2 * top + above)
    measured = bins[peak] + offset * bins[1]
    fundamental = 2 * top / weights.sum()

    # amp_diff_v is half the peak-to-peak, so it holds the harmonics as well. At tt the third harmonic's
    # line in this spectrum is 4.4 mV against 678 mV for the fundamental, 0.65%.
    assert measured == pytest.approx(frequency, rel=0.005)
    assert fundamental == pytest.approx(low["amp_diff_v"], rel=0.05)


def test_low_end_current_against_a_plain_mean(tt_run):
    # 20 cycles on the 1 ps grid from the end of the run rather than between crossings; the ripple at
    # twice the tone leaves well under 1% over that span
    low = low_end(tt_run)
    _, current = window(tt_run, low["f_low_ghz"] * 1e9)
    assert current.mean() * 1e3 == pytest.approx(low["i_core_ma"], rel=0.01)


def test_frequency_against_a_finer_step(tt_run):
    low = low_end(tt_run)
    assert tt_run.fine_returncode == 0, f"the {FINE_STEP:g} s run failed; see {tt_run.fine / 'low.log'}"
    assert not log_errors((tt_run.fine / "low.log").read_text())
    columns = read_columns(tt_run.fine / "low.data", COLUMNS)
    assert np.diff(columns["time"]).max() <= FINE_STEP * (1 + 1e-6)
    result = measure(columns["time"], columns["v(outp)"] - columns["v(outn)"], -columns["i(vvdd)"], EDGE)
    assert result.settled, result.reason
    assert result.frequency / 1e9 == pytest.approx(low["f_low_ghz"], rel=5e-4)
