import math
from pathlib import Path

import pytest

from benches.mc_summary import SummaryError, limits, main, read_samples, summary

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "vco.limits.toml"
HEADER = "row,where,value,unit,netlist\n"


def values_file(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


# SPREAD BY HAND
def test_mean_and_sigma_by_hand():
    # 2.0, 2.5 and 3.5 mA: mean 8 / 3 = 2.66667, squares about it 0.44444 + 0.02778 + 0.69444
    # = 1.16667, over 2 is 0.58333, so sigma 0.76376
    figures = summary([2.0, 2.5, 3.5], high=4.0)
    assert figures["mean"] == pytest.approx(2.666667, rel=1e-6)
    assert figures["sigma"] == pytest.approx(0.763763, rel=1e-6)
    assert figures["outside"] == 0


@pytest.mark.parametrize("values", [[1.0, 5.0, 3.0], [5.0, 1.0, 3.0], [3.0, 5.0, 1.0]])
def test_least_and_greatest_in_any_order(values):
    figures = summary(values)
    assert (figures["least"], figures["greatest"]) == (1.0, 5.0)


@pytest.mark.parametrize("value, outside", [(4.0, 0), (4.0001, 1), (3.9999, 0)])
def test_sample_at_and_past_a_max(value, outside):
    assert summary([2.0, value], high=4.0)["outside"] == outside


@pytest.mark.parametrize("value, outside", [(0.5, 0), (0.4999, 1), (0.5001, 0)])
def test_sample_at_and_past_a_min(value, outside):
    assert summary([0.7, value], low=0.5)["outside"] == outside


def test_one_sample_has_no_spread():
    with pytest.raises(SummaryError, match="two at least"):
        summary([2.0])


# LIMITS
def test_limits_of_the_monte_carlo_rows():
    bounds = limits(LIMITS)
    assert set(bounds) == {"core_current_mc", "amplitude_mc", "startup_mc"}
    assert bounds["core_current_mc"] == (-math.inf, 4.0)
    assert bounds["amplitude_mc"] == (0.5, math.inf)
    assert bounds["startup_mc"] == (-math.inf, 100.0)


# READING
def test_samples_are_taken_and_corner_values_left(tmp_path):
    path = values_file(tmp_path, ["core_current,tt,3.1,mA,schematic",
                                  "core_current_mc,tt sample 1,2.4,mA,schematic",
                                  "core_current_mc,tt sample 2,2.6,mA,schematic"])
    assert read_samples(path) == {"core_current_mc": [2.4, 2.6]}


def test_missing_file(tmp_path):
    with pytest.raises(SummaryError, match="is missing"):
        read_samples(tmp_path / "values.csv")


def test_file_without_samples(tmp_path):
    with pytest.raises(SummaryError, match="holds no sample"):
        read_samples(values_file(tmp_path, ["core_current,tt,3.1,mA,schematic"]))


@pytest.mark.parametrize("text", ["2.4.1", "", "nan", "inf"])
def test_garbled_value(tmp_path, text):
    path = values_file(tmp_path, [f"core_current_mc,tt sample 1,{text},mA,schematic"])
    with pytest.raises(SummaryError, match=r"values.csv:2: .* is not"):
        read_samples(path)


def test_wrong_columns(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\ncore_current_mc,2.4\n")
    with pytest.raises(SummaryError, match="has the columns"):
        read_samples(path)


# COMMAND
def test_command_prints_each_row(tmp_path, capsys):
    path = values_file(tmp_path, ["amplitude_mc,tt sample 1,0.45,V,schematic",
                                  "amplitude_mc,tt sample 2,0.65,V,schematic"])
    assert main([str(path), "--limits", str(LIMITS)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split() == ["amplitude_mc", "2", "0.55", "0.1414", "0.45", "0.65", "1"]


def test_command_refuses_a_row_without_samples_in_the_limits(tmp_path, capsys):
    path = values_file(tmp_path, ["f_low,tt sample 1,2.2,GHz,schematic", "f_low,tt sample 2,2.3,GHz,schematic"])
    assert main([str(path), "--limits", str(LIMITS)]) == 1
    assert "f_low are not Monte Carlo rows" in capsys.readouterr().err


def test_command_reads_the_project_rows_beside_the_specification(tmp_path, capsys):
    path = values_file(tmp_path, ["start_crossings_mc,tt sample 1,1,,schematic",
                                  "start_crossings_mc,tt sample 2,3,,schematic"])
    assert main([str(path), "--limits", str(LIMITS)]) == 1
    assert "start_crossings_mc are not Monte Carlo rows" in capsys.readouterr().err
    assert main([str(path), "--limits", str(LIMITS), str(ROOT / "signoff" / "vco.toml")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split() == ["start_crossings_mc", "2", "2", "1.414", "1", "3", "1"]
