import csv
import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from becket_coil import kit
from becket_coil.inductor import compare
from becket_coil.inductor.compare import CompareError, Row

FIXTURES = Path(__file__).resolve().parent / "fixtures"
SCRIPT = FIXTURES / "make_document_tables.py"


def load_script():
    spec = importlib.util.spec_from_file_location("make_document_tables", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def fixture_rows(name):
    lines = (FIXTURES / name).read_text().splitlines()
    return list(csv.DictReader(lines[1:]))


# FIXTURE SCRIPT
def test_fixture_script_fails_on_a_folder_without_the_documents(tmp_path):
    (tmp_path / "other.txt").write_text("Some other paper\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), "--out", str(tmp_path / "out")],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert "no text file holds" in result.stderr
    assert not (tmp_path / "out").exists()


def test_fixtures_start_with_the_generated_mark():
    for name in ("yang_tables.csv", "xue_tables.csv"):
        assert (FIXTURES / name).read_text().splitlines()[0] == compare.MARK
    assert SCRIPT.read_text().splitlines()[1].startswith('"""Writes the fixtures')


def test_a_missing_header_cell_is_a_recorded_gap():
    rows = [row for row in fixture_rows("yang_tables.csv") if row["table"] == "III"]
    assert not [row for row in rows if row["quantity"] == "ls"]
    unlabelled = [(row["label"], row["value"]) for row in rows if row["quantity"] == ""]
    assert ("Simulation", "2.15") in unlabelled and ("Measurement", "2.13") in unlabelled
    assert all(row["note"] for row in rows if row["quantity"] == "" or not row["value"])


def test_text_repairs_are_noted():
    script = load_script()
    assert script.yang_quantity("Q, IGHz", "test")[:3] == ("q", "", "1")
    assert "IGHz" in script.yang_quantity("Q, IGHz", "test")[3]
    assert script.yang_quantity("Q 4GHz", "test") == ("q", "", "4", "")
    assert script.yang_quantity("Rs(ohm)", "test")[:2] == ("rs", "ohm")
    assert script.normalize("25\u03bc m and 2\u00b5m, $0.18\\mu m$, (\u03a9)") == "25um and 2um, 0.18um, (ohm)"


def test_garbled_table_text_fails():
    script = load_script()
    with pytest.raises(script.TableError, match="Ls"):
        script.yang_quantity("Ls (fF)", "test")
    with pytest.raises(script.TableError, match="not a known quantity"):
        script.yang_quantity("Lq (nH)", "test")
    uneven = ["Table 9 Broken", "Inductor\tN\tSRF/ GHz", "1\t2.5\t14.3", "2\t3.5"]
    with pytest.raises(script.TableError, match="cells"):
        script.Table(uneven, r"Table 9 ", "9")
    words = ["Table 9 Broken", "Inductor\tN\tSRF/ GHz", "1\t2.5\t14.3", "2\t3.5\tx"]
    with pytest.raises(script.TableError, match="not a number"):
        script.Table(words, r"Table 9 ", "9")
    with pytest.raises(script.TableError, match="one caption"):
        script.Table(["Table 8 Other"], r"Table 9 ", "9")


# READING THE CSV
def test_every_table_row_is_read():
    for document in compare.DOCUMENTS:
        keys = {(row["table"], int(row["row"])) for row in fixture_rows(document.fixture)}
        records = compare.read_fixture(FIXTURES / document.fixture, document)
        assert {(row.table, row.row) for row in records} == keys
    assert len(compare.read_fixture(FIXTURES / compare.YANG.fixture, compare.YANG)) == 13
    assert len(compare.read_fixture(FIXTURES / compare.XUE.fixture, compare.XUE)) == 18


def mutate(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


GAP = r"^(III,1,Simulation,spacing,um,,,,).+$"
GARBLED = {
    "no mark": (lambda text: text.split("\n", 1)[1], ":1 is not the line"),
    "header": (lambda text: mutate(text, "frequency_ghz,value", "frequency,value"), ":2 is not the header"),
    "short line": (lambda text: mutate(text, "I,1,ODM 272 um,turns,,,6,title,", "I,1,ODM 272 um,turns,,,6,title"),
                   "8 fields"),
    "word for a number": (lambda text: mutate(text, ",4.84,cell,", ",4.8a,cell,"), "is not a number"),
    "unknown quantity": (lambda text: mutate(text, "I,1,ODM 272 um,cf,", "I,1,ODM 272 um,cx,"), "quantity 'cx'"),
    "wrong unit": (lambda text: mutate(text, "I,1,ODM 272 um,cf,fF", "I,1,ODM 272 um,cf,pF"), "the unit 'pF'"),
    "unknown table": (lambda text: mutate(text, "I,1,ODM 272 um,cf,", "VI,1,ODM 272 um,cf,"), "table 'VI'"),
    "twice": (lambda text: mutate(text, "I,1,ODM 272 um,cf,fF,,179", "I,1,ODM 272 um,ls,nH,,179"), "given twice"),
    "gap without note": (lambda text: re.sub(GAP, r"\1", text, count=1, flags=re.M), "neither a value nor a note"),
    "missing table": (lambda text: "\n".join(line for line in text.split("\n") if not line.startswith("IV,")),
                      "no row of table IV"),
    "renamed row": (lambda text: mutate(text, "II,2,Measurement,ls", "II,2,Measured,ls"), "differs from"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_a_garbled_csv_fails(case, tmp_path, capsys):
    change, message = GARBLED[case]
    (tmp_path / "xue_tables.csv").write_bytes((FIXTURES / "xue_tables.csv").read_bytes())
    (tmp_path / "yang_tables.csv").write_text(change((FIXTURES / "yang_tables.csv").read_text()))
    assert compare.main(["--fixtures", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("compare: ") and message in error and "yang_tables.csv" in error


def test_a_missing_csv_fails(tmp_path, capsys):
    (tmp_path / "yang_tables.csv").write_bytes((FIXTURES / "yang_tables.csv").read_bytes())
    assert compare.main(["--fixtures", str(tmp_path)]) == 1
    assert "xue_tables.csv is missing" in capsys.readouterr().err


# SELF-RESONANCE
SWEEP = np.linspace(10e6, 40e9, 4000)


def lc(frequency, resonance_hz, inductance=2e-9):
    omega = 2 * np.pi * np.asarray(frequency)
    capacitance = 1 / ((2 * np.pi * resonance_hz) ** 2 * inductance)
    return 1e-3 + 1 / (1j * omega * inductance) + 1j * omega * capacitance


def test_resonance_of_a_tank():
    assert compare.resonance(SWEEP, lc(SWEEP, 3e9)) == pytest.approx(3e9, abs=10e6)


def test_resonance_just_inside_and_just_past_the_sweep():
    assert compare.resonance(SWEEP, lc(SWEEP, 39.9e9)) == pytest.approx(39.9e9, abs=10e6)
    assert compare.resonance(SWEEP, lc(SWEEP, 40.1e9)) is None


@pytest.mark.parametrize("low, high", [(1.0, 10.0), (10.0, 1.0)])
def test_the_first_of_two_crossings_is_taken(low, high):
    ghz = SWEEP / 1e9
    shape = (ghz - 3) * (ghz - 5) * (ghz - 7)  # rises through 3 and 7 GHz
    susceptance = np.where(ghz < 5, low, high) * shape
    assert compare.resonance(SWEEP, 1e-3 + 1j * susceptance) == pytest.approx(3e9, abs=10e6)


def test_a_capacitive_start_fails():
    with pytest.raises(CompareError, match="not inductive"):
        compare.resonance(SWEEP, 1e-3 + 1j * np.ones_like(SWEEP))


# OUR FIGURES
def yang_row(**values):
    geometry = dict(turns="6", width="10", spacing="2.8", odm="272")
    geometry.update(values)
    return Row("I", 1, "test", values={key: value for key, value in geometry.items() if value is not None})


def test_differential_admittance_matches_the_equivalent_circuit():
    row = yang_row()
    figures, reason = compare.ours(row, 2.4e9)
    assert reason is None
    omega = 2 * math.pi * 2.4e9
    y = (1 / (figures["rs"] + 1j * omega * figures["ls"] * 1e-9) + 1j * omega * figures["cf"] * 1e-15
         + 1 / figures["rf"])
    assert figures["q"] == pytest.approx(-y.imag / y.real, rel=1e-9)
    assert compare.inner_length(row) == pytest.approx(124)


def test_spacing_just_below_the_met5_rule_is_refused():
    least = kit.metal_rules().met5_space
    figures, reason = compare.ours(yang_row(spacing=f"{least:g}"), 2.4e9)
    assert reason is None and figures["ls"] > 0
    figures, reason = compare.ours(yang_row(spacing=f"{least - 0.01:g}"), 2.4e9)
    assert figures is None and "m5.2" in reason


def test_refusals_name_their_reason():
    assert compare.refusal(yang_row(), compare.YANG) is None
    assert "no S" in compare.refusal(yang_row(spacing=None), compare.YANG)
    assert "no S or ODM" in compare.refusal(yang_row(spacing=None, odm=None), compare.YANG)
    assert "hexagonal" in compare.refusal(yang_row(shape="hexagonal"), compare.YANG)
    assert "multi-layer" in compare.refusal(yang_row(winding="multi-layer"), compare.YANG)
    assert "single-ended" in compare.refusal(Row("1", 1, "1", values=dict(turns="2.5")), compare.XUE)
    figures, reason = compare.ours(yang_row(odm="150"), 2.4e9)
    assert figures is None and reason.startswith("refused by the generator")


def test_frequency_is_the_table_frequency_or_the_default():
    assert compare.table_frequency(Row("II", 1, "x", frequency=dict(q=1.0))) == 1e9
    assert compare.table_frequency(Row("I", 1, "x")) == compare.DEFAULT_FREQUENCY


def test_figures_keep_three_digits():
    assert [compare.figure(value) for value in (3190.7, 18.84, 0.5831, -2.444)] == ["3191", "18.8", "0.583", "-2.44"]
    assert compare.figure(None) == ">40"


# PRINTED COMPARISON
def test_one_printed_row_for_every_table_row(capsys):
    assert compare.main([]) == 0
    printed = capsys.readouterr().out
    assert "trends and magnitudes only" in printed
    assert "differential admittance" in printed
    for document in compare.DOCUMENTS:
        keys = {(row["table"], row["label"]) for row in fixture_rows(document.fixture)}
        for table, label in keys:
            pattern = rf"^{re.escape(table)}\s+{re.escape(label)}\s{{2,}}"
            assert len(re.findall(pattern, printed, re.M)) == 1, (table, label)
    table_lines = re.findall(r"^(?:I|II|III|IV|V|1|2|3|4)\s{2,}\S", printed, re.M)
    assert len(table_lines) == 13 + 18


def test_drawn_rows_show_ours_and_refused_rows_a_reason(capsys):
    compare.main([])
    lines = capsys.readouterr().out.splitlines()
    for line in lines:
        if re.match(r"^(I|II)\s{2,}", line):
            assert " / " in line and "not drawn" not in line
        if re.match(r"^(III|IV|V|1|2|3|4)\s{2,}", line):
            assert "not drawn" in line and " / " not in line


# HALF CIRCUIT
def table_one_first_row():
    records = compare.read_fixture(FIXTURES / compare.YANG.fixture, compare.YANG)
    row, = [row for row in records if (row.table, row.label) == ("I", "ODM 272 um")]
    return row


def test_half_circuit_of_table_one_by_hand():
    # Table I, ODM 272 um: N = 6, W = 10 um, S = 2.8 um, l_in = 272 - 2*6*10 - 2*5*2.8 = 124 um
    # Ls, current sheet (square): d_avg = (272 + 124) / 2 = 198 um, rho = 148 / 396 = 0.373737
    #   ln(2.07 / 0.373737) + 0.18 * 0.373737 + 0.13 * 0.373737^2 = 1.711757 + 0.067273 + 0.018158 = 1.797188
    #   4 pi 1e-7 * 6^2 * 198e-6 * 1.27 / 2 * 1.797188 = 10.222 nH port to port, so Ls/2 = 5.111 nH
    # Cs from the kit's extract section, with the facing length 3572 um that layout.build records:
    #   3572 um * 155 aF/um / (2.8 + 0.5) um = 167.776 fF between the sidewalls
    #   1000 um2 * 68.33 aF/um2 + 100 um * (82.82 + 46.98) aF/um = 81.310 fF at the crossings
    #   Cs = 249.086 fF port to port, so 2 Cs = 498.17 fF to the centre tap
    # his Cf / our 2 Cf = 179 / (2 * 338.118 fF of coil_model) = 179 / 676.24 = 0.2647
    # Fr: 1 / (2 pi sqrt(5.111 nH * 676.24 fF)) = 2.707 GHz, and the sweep's Fr must agree. Cf in place
    #   of 2 Cf gives 3.829 GHz, and Ls in place of Ls/2 gives 1.914 GHz.
    row = table_one_first_row()
    figures, reason = compare.ours(row, compare.table_frequency(row))
    assert reason is None
    half = compare.half_circuit(figures)
    assert figures["ls"] == pytest.approx(10.222, rel=1e-3)
    assert half["ls"] == pytest.approx(5.111, rel=1e-3)
    assert figures["cs"] == pytest.approx(249.086, rel=1e-4)
    assert half["cs"] == pytest.approx(498.17, rel=1e-4)
    assert half["cf"] == pytest.approx(676.24, rel=1e-4)
    assert float(row.values["cf"]) / half["cf"] == pytest.approx(0.2647, abs=5e-4)
    assert compare.lc_resonance(half["ls"], half["cf"]) == pytest.approx(2.707, rel=1e-3)
    assert half["fr"] == pytest.approx(2.707, rel=0.01)
    assert half["rs"] == pytest.approx(figures["rs"] / 2) and half["rf"] == pytest.approx(figures["rf"] / 2)
    assert half["q"] == figures["q"]


def test_his_own_lc_product_gives_his_fr():
    # 1 / (2 pi sqrt(4.84 nH * 179 fF)) = 1 / (2 pi * 2.9434e-11 s) = 5.407 GHz against his 5.4 GHz
    row = table_one_first_row()
    assert compare.lc_of_his(row) == pytest.approx(5.407, rel=1e-3)
    assert compare.lc_of_his(Row("I", 1, "x", values=dict(ls="4.84"))) is None


def test_half_circuit_of_round_figures():
    port = dict(ls=10.0, rs=20.0, cf=300.0, rf=4000.0, fr=None, q=-1.5)
    assert compare.half_circuit(port) == dict(ls=5.0, rs=10.0, cf=600.0, rf=2000.0, fr=None, q=-1.5)
    assert [compare.conversion(name) for name in compare.HALF] == ["Ls/2", "Rs/2", "2 Cf", "Rf/2"]


def test_half_circuit_without_a_figure_fails():
    with pytest.raises(CompareError, match="no cf"):
        compare.half_circuit(dict(ls=10.0, rs=20.0, rf=4000.0, fr=3.0, q=2.0))


@pytest.mark.parametrize("values", [[0.9, 1.1], [1.1, 0.9]])
def test_span_takes_both_ends_in_either_order(values):
    assert compare.span(values, "x") == (0.9, 1.1)
    assert compare.between(*compare.span(values, "x")) == "0.900 to 1.10"
    assert compare.between(0.2651, 0.2649) == "0.265"


@pytest.mark.parametrize("pairs", [[(1.01, 1.0), (0.97, 1.0)], [(0.97, 1.0), (1.01, 1.0)]])
def test_the_worst_deviation_is_the_largest_in_either_direction(pairs):
    assert compare.worst_deviation(pairs, "x") == pytest.approx(-0.03)


def test_no_drawn_row_fails():
    with pytest.raises(CompareError, match="no drawn row gives Ls"):
        compare.span([], "Ls")
    with pytest.raises(CompareError, match="no drawn row gives Fr"):
        compare.worst_deviation([], "Fr")
    refused = [compare.Reading(yang_row(shape="hexagonal"), 2.4e9, "not drawn, hexagonal windings")]
    with pytest.raises(CompareError, match="no row of the document is drawn"):
        compare.half_circuit_table(refused)
    with pytest.raises(CompareError, match="no drawn row"):
        compare.capacitance_gap(refused)


def test_a_drawn_row_without_a_shape_says_it_is_drawn_square():
    assert "drawn square" in compare.assumption(yang_row())
    assert compare.assumption(yang_row(shape="square")) is None
    readings = compare.evaluate(compare.YANG, [yang_row(), yang_row(shape="square")])
    unknown, square = compare.rows_of(compare.YANG, readings)
    assert "drawn square, the text gives no shape" in unknown[-1]
    assert "drawn square" not in square[-1]


def test_printed_half_circuit_and_gap(capsys):
    compare.main([])
    printed = capsys.readouterr().out
    lines = printed.splitlines()

    def first_cell(label):
        line, = [line for line in lines if line.startswith(label + "  ")]
        return line[len(label):].split()[0]

    assert first_cell("our Ls/2 nH") == "5.11"
    assert first_cell("our 2 Cf fF") == "676"
    assert first_cell("  between the halves fF") == "498"
    assert first_cell("his Cf / our 2 Cf") == "0.265"
    assert first_cell("his 1/(2 pi sqrt(Ls Cf)) GHz") == "5.41"
    headings = next(index for index, line in enumerate(lines) if line.startswith("table  row  ") and "Ls nH" in line)
    assert lines[headings + 1].split() == ["half"] * 4 + ["either"] * 2
    assert "capacitance gap is open" in printed
    assert printed.index("Our lumped capacitance") < printed.index("His process's dielectric")
    for line in lines:
        if re.match(r"^(I|II)\s{2,}", line):
            assert line.endswith("drawn square, the text gives no shape")
