import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = Path(__file__).parent / "fixtures"
FIGURES = ("srf_ghz", "q_2g4", "l_err_pct", "q_err_pct", "c_ratio")


def run_bench(tmp_path, netlist=None, res="typ", temp="27", drop=()):
    (tmp_path / "build" / "gds").mkdir(parents=True)
    shutil.copy(FIXTURES / "ind_diff.json", tmp_path / "build" / "gds" / "ind_diff.json")
    work = tmp_path / "run"
    work.mkdir()
    (work / "header.spice").write_text(
        f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp {temp}\n")
    (work / "cells.spice").write_text(netlist if netlist is not None
                                      else (FIXTURES / "ind_diff.extracted.spice").read_text())
    env = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_RES=res, SIGNOFF_TEMP=temp, SIGNOFF_DIR=str(work),
               SIGNOFF_NETLIST=str(work / "cells.spice"), SIGNOFF_HEADER=str(work / "header.spice"))
    for name in drop:
        env.pop(name)
    return subprocess.run([sys.executable, "-m", "benches.ind"], cwd=tmp_path, env=env,
                          capture_output=True, text=True, timeout=300)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def test_bench_prints_every_row_figure(tmp_path):
    result = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    for name in FIGURES:
        assert name in values
    # the same fixture read at tt in tests/test_merge.py, against the segmented model
    assert values["l_seg_err_pct"] < 2 and values["q_seg_err_pct"] < 2
    # Magic's winding capacitance at the segments' voltages, tests/test_merge.py
    assert values["c_ratio"] == pytest.approx(98.9777 / values["cf_ff"], rel=1e-3)
    assert values["srf_diff_ghz"] > values["srf_ghz"] > 4.8
    # a 1.8 pF tank on the segmented coil resonates where both closed forms put it
    assert values["f_tank_ghz"] == pytest.approx(values["f_tank_closed_ghz"], rel=0.01)
    assert values["f_tank_ghz"] == pytest.approx(values["f_tank_lumped_ghz"], rel=0.01)


def test_row_figures_compare_y11_with_the_lumped_model(tmp_path):
    result = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["l_err_pct"] == pytest.approx(abs(values["l_2g4_nh"] / values["l_lumped_nh"] - 1) * 100, rel=1e-3)
    assert values["q_err_pct"] == pytest.approx(abs(values["q_2g4"] / values["q_lumped"] - 1) * 100, rel=1e-3)
    assert values["l_err_pct"] < 10 and values["q_err_pct"] < 10


@pytest.mark.parametrize("drop", ["SIGNOFF_NETLIST", "SIGNOFF_TEMP"])
def test_bench_outside_signoff_fails(tmp_path, drop):
    result = run_bench(tmp_path, drop=(drop,))
    assert result.returncode != 0
    assert drop in result.stderr


def test_bench_fails_on_an_unknown_resistor_corner(tmp_path):
    result = run_bench(tmp_path, res="hot")
    assert result.returncode != 0
    assert "resistor corner" in result.stderr


def test_bench_fails_on_a_netlist_without_links(tmp_path):
    text = "\n".join(line for line in (FIXTURES / "ind_diff.extracted.spice").read_text().splitlines()
                     if "res_generic_m5" not in line) + "\n"
    result = run_bench(tmp_path, netlist=text)
    assert result.returncode != 0
    assert "holds no sky130_fd_pr__res_generic_m5 link" in result.stderr
    assert result.stdout == ""


def test_bench_fails_on_a_netlist_without_the_capacitance_between_the_halves(tmp_path):
    lines = (FIXTURES / "ind_diff.extracted.spice").read_text().splitlines()
    text = "\n".join(line for line in lines if not (line.startswith("Cw") and line.split()[2] != "vss")) + "\n"
    result = run_bench(tmp_path, netlist=text)
    assert result.returncode != 0
    assert "no capacitance between p and n" in result.stderr
    assert "c_ratio" not in result.stdout


def test_budget_figures_against_the_bench(tmp_path):
    # the budget reads the self-resonance and Q from the segmented closed form, the bench from the
    # merged extraction of the same coil, so the two differ only by Magic's capacitance
    import json

    from becket_coil.inductor.budget import single_ended_resonance
    from becket_coil.inductor.segmented import segmented_model
    result = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    model = segmented_model(json.loads((FIXTURES / "ind_diff.json").read_text()))
    assert single_ended_resonance(model) / 1e9 == pytest.approx(values["srf_ghz"], rel=0.1)
    assert model.l_q()[1] == pytest.approx(values["q_2g4"], rel=0.1)
    # half the self-resonance, or Q of the bare metal, would be caught
    assert single_ended_resonance(model) / 2e9 != pytest.approx(values["srf_ghz"], rel=0.1)
    assert values["q_bare"] != pytest.approx(values["q_2g4"], rel=0.1)
