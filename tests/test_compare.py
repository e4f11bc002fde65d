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
    # his Cf / our 2 Cf = 179 / (2 * 99.963 fF of coil_model) = 179 / 199.927 = 0.8953
    # Fr: 1 / (2 pi sqrt(5.111 nH * 199.927 fF)) = 4.979 GHz, and the sweep's Fr must agree within 5%,
    #   because Cf is read at 2.4 GHz and its share through the substrate shrinks towards Fr. Cf in
    #   place of 2 Cf gives 7.041 GHz, and Ls in place of Ls/2 gives 3.521 GHz.
    row = table_one_first_row()
    figures, reason = compare.ours(row, compare.table_frequency(row))
    assert reason is None
    half = compare.half_circuit(figures)
    assert figures["ls"] == pytest.approx(10.222, rel=1e-3)
    assert half["ls"] == pytest.approx(5.111, rel=1e-3)
    assert figures["cs"] == pytest.approx(249.086, rel=1e-4)
    assert half["cs"] == pytest.approx(498.17, rel=1e-4)
    assert half["cf"] == pytest.approx(199.927, rel=1e-4)
    assert float(row.values["cf"]) / half["cf"] == pytest.approx(0.8953, abs=5e-4)
    assert compare.lc_resonance(half["ls"], half["cf"]) == pytest.approx(4.979, rel=1e-3)
    assert half["fr"] == pytest.approx(4.979, rel=0.05)
    assert half["fr"] != pytest.approx(7.041, rel=0.05) and half["fr"] != pytest.approx(3.521, rel=0.05)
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

    assert first_cell("lumped Ls/2 nH") == "5.11"
    assert first_cell("lumped 2 Cf fF") == "200"
    assert first_cell("  between the halves as drawn fF") == "498"
    assert first_cell("  weighted between the halves fF") == "136"
    assert first_cell("his Cf / lumped 2 Cf") == "0.895"
    assert first_cell("his 1/(2 pi sqrt(Ls Cf)) GHz") == "5.41"
    headings = next(index for index, line in enumerate(lines) if line.startswith("table  row  ") and "Ls nH" in line)
    assert lines[headings + 1].split() == ["half"] * 4 + ["either"] * 2
    assert "capacitance gap is open" in printed
    assert printed.index("Our lumped capacitance") < printed.index("His process's dielectric")
    for line in lines:
        if re.match(r"^(I|II)\s{2,}", line):
            assert line.endswith("drawn square, the text gives no shape")


# SEGMENTED COIL
@pytest.fixture(scope="module")
def printed_report():
    return compare.report()


def first_cell(text, label):
    line, = [line for line in text.splitlines() if line.startswith(label + "  ")]
    return line[len(label):].split()


def calls_to(function):
    calls = []

    def counted(frequency):
        calls.append(frequency)
        return function(frequency)
    return counted, calls


@pytest.mark.parametrize("resonant", [3e9, 39.9e9])
def test_coarse_search_reads_what_the_full_sweep_reads(resonant):
    admittance, calls = calls_to(lambda frequency: lc(frequency, resonant))
    found = compare.first_crossing(admittance)
    assert found == pytest.approx(compare.resonance(SWEEP, lc(SWEEP, resonant)), rel=1e-12)
    assert found == pytest.approx(resonant, abs=10e6)
    # one solve per coarse step up to the crossing, and the step itself point by point
    assert len(calls) <= len(SWEEP) // compare.COARSE + compare.COARSE + 2


def test_coarse_search_just_past_the_sweep_finds_nothing():
    assert compare.first_crossing(lambda frequency: lc(frequency, 40.1e9)) is None


def test_coarse_search_of_a_capacitive_start_fails():
    with pytest.raises(CompareError, match="not inductive"):
        compare.first_crossing(lambda frequency: 1e-3 + 1j)


@pytest.mark.parametrize("low, high", [(1.0, 10.0), (10.0, 1.0)])
def test_coarse_search_takes_the_first_of_two_crossings(low, high):
    def admittance(frequency):
        ghz = frequency / 1e9
        return 1e-3 + 1j * (low if ghz < 5 else high) * (ghz - 3) * (ghz - 5) * (ghz - 7)
    assert compare.first_crossing(admittance) == pytest.approx(3e9, abs=10e6)


def test_segmented_figures_of_table_one_by_hand():
    # Table I, ODM 272 um, the coil of test_half_circuit_of_table_one_by_hand.
    # L: the Greenhouse sum must lie within 3 % of the current sheet's 10.222 nH, so L/2 near 5.111 nH.
    # Lumped count, with every segment at its port: the oxide to the substrate, 410.72 fF summed over
    #   segmented_model's segments, sits in series across the ports, so 410.72 / 4 = 102.68 fF, and
    #   between the halves Cs = 249.086 fF; 2 x (102.68 + 249.086) = 703.53 fF in the half circuit.
    # Energy weighting: the voltage falls about linearly from the port to the centre tap along each
    #   half, and facing turns of the two halves lie at about the same place x along their halves, so
    #   every capacitance sees (1 - x) of what the lumped count gives it, and the mean of (1 - x)^2 is
    #   1/3. 703.53 / 3 = 234.51 fF. The printed 219 fF is 7 % below it, because the capacitance is not
    #   spread evenly: the outer edge of the outermost turn, nearest the ports, faces no other turn and
    #   fringes to the substrate instead.
    # Fr from the printed L/2 = 5.020 nH and 2 C = 219.1 fF:
    #   sqrt(5.020e-9 x 219.1e-15) = 3.31645e-11 s, 1 / (2 pi x 3.31645e-11) = 4.799 GHz
    # his Cf / 2 C = 179 / 219.1 = 0.817
    row = table_one_first_row()
    half = compare.segmented_half(compare.segmented(row, compare.table_frequency(row)))
    assert half["ls"] == pytest.approx(5.111, rel=0.03)
    assert half["counted"] == pytest.approx(703.53, rel=1e-3)
    assert half["cf"] == pytest.approx(234.51, rel=0.1)
    assert half["cf"] / half["counted"] == pytest.approx(1 / 3, rel=0.1)
    assert compare.lc_resonance(5.020, 219.1) == pytest.approx(4.799, rel=1e-3)
    assert half["fr"] == pytest.approx(4.799, rel=0.03)
    assert float(row.values["cf"]) / half["cf"] == pytest.approx(0.817, abs=2e-3)


def test_printed_segmented_figures(printed_report):
    assert first_cell(printed_report, "segmented L/2 nH")[0] == "5.02"
    assert first_cell(printed_report, "segmented 2 C fF")[0] == "219"
    assert first_cell(printed_report, "segmented Fr differential GHz")[0] == "4.83"
    assert first_cell(printed_report, "segmented 1/(2 pi sqrt(L C)) GHz")[0] == "4.80"
    assert first_cell(printed_report, "his Cf / segmented 2 C")[0] == "0.817"
    # Q only where his table gives one: the four rows of Table I have none, the two of Table II do
    quality = first_cell(printed_report, "segmented Q differential")
    assert quality[:4] == ["-"] * 4 and all(cell != "-" for cell in quality[4:]) and len(quality) == 6
    assert "under differential operation" in printed_report and "no single-ended Fr" in printed_report
    order = ["Our lumped capacitance, now measured", "His process's dielectric", "The reference ground",
             "His thicker top metal", "His crossunders"]
    assert [printed_report.index(text) for text in order] == sorted(printed_report.index(text) for text in order)
    assert "measurement gives 201 fF\n  and simulation 179 fF, a factor of 1.12" in printed_report


def synthetic(number, label, cf, fr):
    # one coil of Table II, its lumped figures port to port and its segmented figures port to port
    row = Row("II", number, label, values=dict(turns="6", width="10", spacing="2.8", odm="272",
                                              ls="5", cf=cf, fr=fr))
    port = dict(ls=10.0, rs=8.0, cf=100.0, rf=4000.0, fr=3.0, q=3.0, cs=70.0)
    split = dict(ls=10.0, cf=60.0, ground=24.0, between=36.0, counted=200.0, fr=6.0, q=3.5)
    return compare.Reading(row, 1e9, None, port, compare.half_circuit(port), split, compare.segmented_half(split))


def test_gap_statement_of_round_figures():
    # Half circuit: L/2 = 5 nH, 2 C = 120 fF, lumped count 400 fF, weighting 120 / 400 = 0.3.
    # Simulation, Cf 100 fF: the lumped count is 400 / 100 = 4 times his Cf, the weighting takes
    #   1 / 0.3 = 3.33, which is ln 3.333 / ln 4 = 1.20397 / 1.38629 = 86.8 % of the gap, and
    #   120 / 100 = 1.20 is left. Measurement, Cf 120 fF: 400 / 120 = 3.33, all of it, 1.00 left.
    # The oxide to the substrate is 24 / 60 = 40.0 % of C, and his own spread is 120 / 100 = 1.20.
    # Fr: 6.6 / 6.0 = 1.10 and 6.0 / 6.0 = 1.00; 1/(2 pi sqrt(5 nH x 120 fF)) = 6.4975 GHz, so the
    #   segmented 6.0 GHz lies 7.7 % from it. sqrt(120 / 100) = 1.10 and sqrt(120 / 120) = 1.00.
    readings = [synthetic(1, "Simulation", "100", "6.6"), synthetic(2, "Measurement", "120", "6.0")]
    text = "\n".join(compare.capacitance_gap(readings))
    flat = " ".join(text.split())
    assert "segmented coil's C is 0.300 of its lumped count" in flat
    assert "exceeds his Cf by a factor of 3.33 to 4.00" in flat
    assert "takes away a factor of 3.33 of it, which is 86.8 to 100 % of the gap" in flat
    assert "A factor of 1.00 to 1.20 is left, so his Cf is 0.833 to 1.00 of the segmented 2 C" in flat
    assert "of which 40.0 % is oxide to the substrate" in flat
    assert "measurement gives 120 fF and simulation 100 fF, a factor of 1.20" in flat
    assert "His Fr is 1.00 to 1.10 times the segmented coil's differential Fr, which lies within 7.7 %" in flat
    assert "capacitance a factor of 1.00 to 1.10" in flat


@pytest.mark.parametrize("values", [("100", "120"), ("120", "100")])
def test_repeated_coil_takes_the_highest_and_lowest_in_either_order(values):
    readings = [synthetic(1, "Simulation", values[0], "6"), synthetic(2, "Measurement", values[1], "6")]
    high, low = compare.repeated_coil(readings)
    assert (high.row.values["cf"], low.row.values["cf"]) == ("120", "100")


def test_repeated_coil_needs_one_coil_twice():
    with pytest.raises(CompareError, match="no table gives one drawn coil twice"):
        compare.repeated_coil([synthetic(1, "Simulation", "100", "6")])


def test_segmented_half_of_round_figures():
    split = dict(ls=10.0, cf=60.0, ground=24.0, between=36.0, counted=200.0, fr=None, q=2.0)
    assert compare.segmented_half(split) == dict(ls=5.0, cf=120.0, ground=48.0, between=72.0, counted=400.0,
                                                 fr=None, q=2.0)
    assert compare.conversion("ls", "L") == "L/2" and compare.conversion("cf", "C") == "2 C"
    with pytest.raises(CompareError, match="no counted"):
        compare.segmented_half(dict(ls=10.0, cf=60.0, ground=24.0, between=36.0, fr=None, q=2.0))


def test_a_drawn_row_without_segmented_figures_fails():
    reading = synthetic(1, "Simulation", "100", "6")
    reading.segmented = reading.segmented_mine = None
    with pytest.raises(CompareError, match="no segmented figures for II Simulation"):
        compare.half_circuit_table([reading])


def test_a_failing_segmented_model_names_the_row(monkeypatch):
    def refuse(*args, **kwargs):
        raise compare.SegmentError("half p has 2 segments")
    monkeypatch.setattr(compare, "segmented_model", refuse)
    # a coil no other test draws, so the cache holds no figures for it
    with pytest.raises(CompareError, match="segmented model of I test: half p has 2 segments"):
        compare.segmented(yang_row(spacing="3.1"), 2.4e9)


def test_a_lumped_count_equal_to_his_cf_leaves_no_gap_to_share():
    # the synthetic lumped count is 400 fF in the half circuit
    readings = [synthetic(1, "Simulation", "400", "6.6"), synthetic(2, "Measurement", "120", "6.0")]
    with pytest.raises(CompareError, match="II Simulation: his Cf equals the lumped count"):
        compare.capacitance_gap(readings)
