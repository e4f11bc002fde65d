import pytest

from becket_coil.cells import vco
from benches.tank_caps import Drawn, judge, larger, main

CELL = "varactor"


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("schematic")
    (folder / f"{CELL}.spice").write_text(vco.cell_schematic(CELL))
    return folder


def extracted(tmp_path, text):
    folder = tmp_path / "extracted"
    folder.mkdir()
    (folder / f"{CELL}.spice").write_bytes(text.encode() if isinstance(text, str) else text)
    return folder


def run(capsys, schematic, folder, work):
    code = main([CELL, "--extracted", str(folder), "--schematic", str(schematic), "--work", str(work)])
    return code, capsys.readouterr()


# UNREADABLE NETLISTS
def test_missing_netlist_fails(tmp_path, capsys, schematic):
    code, output = run(capsys, schematic, tmp_path, tmp_path / "work")
    assert code == 2 and "no such netlist" in output.err and output.out == ""


@pytest.mark.parametrize("text, says", [
    (b"\x89PNG\r\n\x1a\n\xff\xfe\x00", "not a text netlist"),
    ("Magic was here\n", "no .subckt varactor in the netlist"),
    (".subckt varactor outp outn vctrl vss\nxv0 outp vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.5\n",
     ".subckt varactor has no .ends"),
    (".subckt varactor outp outn vctrl vss\n.ends varactor\n", "holds no device"),
    (".subckt varactor outp outn vss\nxv0 outp vss vss sky130_fd_pr__cap_var_lvt w=2 l=0.5\n.ends varactor\n",
     "expected outp outn and vctrl vss"),
    (".subckt varactor outp outn vctrl vss\nxv0 outp vctrl vss no_such_model w=2\n.ends varactor\n",
     "ngspice on"),
])
def test_garbled_netlist_fails(tmp_path, capsys, schematic, text, says):
    code, output = run(capsys, schematic, extracted(tmp_path, text), tmp_path / "work")
    assert code == 2 and says in output.err and output.out == ""


# SIDES
def loaded(schematic, node):
    """The schematic with 10 fF more from one tank node to vss."""
    return (schematic / f"{CELL}.spice").read_text().replace(f".ends {CELL}", f"cmore {node} vss 10f\n.ends {CELL}")


@pytest.mark.parametrize("node, other", [("outp", "outn"), ("outn", "outp")])
def test_larger_side_is_named(tmp_path, capsys, schematic, node, other):
    code, output = run(capsys, schematic, extracted(tmp_path, loaded(schematic, node)), tmp_path / "work")
    assert code == 0, output.err
    assert output.out.count(f"{CELL} low: larger = {node} by 10.00 fF") == 1
    assert output.out.count(f"{CELL} high: larger = {node} by 10.00 fF") == 1
    # the budget table: cell, node, added at the low end, at the high end, code 0 only, share
    rows = [line.split() for line in output.out.splitlines() if line.startswith(f"{CELL} ")]
    added = {row[1]: float(row[2]) for row in rows if len(row) == 6 and row[1] in (node, other)}
    assert added[node] == pytest.approx(10.0, abs=0.01) and added[other] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("first, second, named", [(30.0, 20.0, "outp"), (20.0, 30.0, "outn"), (20.0, 20.0, None)])
def test_larger_in_either_order(first, second, named):
    assert larger({"outp": first, "outn": second}) == named


# HAND SUM OF THE MIMS
HAND = {"outp": Drawn(19, 1791.1, 693.1, 3713.9), "outn": Drawn(19, 1791.1, 693.1, 3713.9)}


@pytest.mark.parametrize("outp, outn, failing", [
    (3890.0, 3890.0, []),
    (2 * 3713.9 + 300.0, 3890.0, ["outp"]),  # the other side's MIMs on outp as well
    (3890.0, 300.0, ["outn"]),  # no MIM on outn
])
def test_doubled_or_missing_side_fails(outp, outn, failing):
    problems = judge({"outp": outp, "outn": outn}, HAND)
    assert [problem.split(":")[0] for problem in problems] == failing
