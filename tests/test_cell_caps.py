import re
import shutil
import subprocess
from pathlib import Path

import gdstk
import pytest

from becket_coil import kit
from becket_coil.cells import vco
from benches.cell_caps import (BUDGET_FF, CapsError, Side, compare, hand_estimate, judge, larger, main,
                               read_extracted)

PROJECT = Path(__file__).resolve().parent.parent
CELL = "nmos_xpair"
CAP = re.compile(r"^(C\S*) (\S+) (\S+) (\S+)$", re.M)


@pytest.fixture(scope="module")
def extracted(pair_layout, tmp_path_factory):
    """signoff's extraction of the default pair, in a copy of the project's layout of folders."""
    gds, _ = pair_layout()
    root = tmp_path_factory.mktemp("extract")
    (root / "signoff").mkdir()
    for name in ("vco.toml", "vco.limits.toml"):
        shutil.copy(PROJECT / "signoff" / name, root / "signoff" / name)
    (root / "build" / "gds").mkdir(parents=True)
    shutil.copy(gds, root / "build" / "gds" / f"{CELL}.gds")
    (root / "build" / "spice").mkdir()
    (root / "build" / "spice" / f"{CELL}.spice").write_text(vco.cell_schematic(CELL))
    done = subprocess.run(["signoff", "extract", "signoff/vco.toml", CELL], cwd=root, capture_output=True,
                          text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    return root / "build" / "extracted" / f"{CELL}.spice", root / "build" / "gds" / f"{CELL}.gds"


def net_of(node):
    return node.split("__")[0]


def scaled(source, target, scale, ends):
    """The netlist with every capacitor between the two nets of ends multiplied by scale."""
    def edit(match):
        name, first, second, value = match.groups()
        if {net_of(first), net_of(second)} == set(ends):
            value = f"{float(value) * scale:.6g}"
        return f"{name} {first} {second} {value}"
    target.write_text(CAP.sub(edit, source.read_text()))
    return target


# BUILT PAIR
def test_estimate_agrees_with_the_extraction(extracted, capsys):
    netlist, gds = extracted
    sides, _, found = compare(netlist, gds, CELL)
    assert judge(sides) == []
    outp, outn = sides
    assert 0.5 <= outp.ratio <= 2 and 0.5 <= outn.ratio <= 2
    assert outp.extracted == pytest.approx(outn.extracted) and outp.hand == pytest.approx(outn.hand)
    assert found.other == {"outp": 0.0, "outn": 0.0}
    assert main([CELL, "--extracted", str(netlist), "--gds", str(gds)]) == 0
    assert "larger = none" in capsys.readouterr().out


@pytest.mark.parametrize("net, other", [("outp", "outn"), ("outn", "outp")])
def test_doubled_side_fails_and_is_named(extracted, tmp_path, capsys, net, other):
    netlist, gds = extracted
    edited = scaled(netlist, tmp_path / f"{CELL}.spice", 2.0, (net, "vss"))
    sides, _, _ = compare(edited, gds, CELL)
    problems = judge(sides)
    assert len(problems) == 1 and problems[0].startswith(f"{net}: the extraction gives")
    assert larger(sides).net == net
    assert main([CELL, "--extracted", str(edited), "--gds", str(gds)]) == 1
    output = capsys.readouterr()
    assert f"larger = {net}" in output.out
    assert f"cell_caps: {other}:" not in output.err


@pytest.mark.parametrize("ratio, passes", [(1.99, True), (2.01, False), (0.505, True), (0.495, False)])
def test_ratio_limit_is_a_factor_of_two(extracted, tmp_path, ratio, passes):
    netlist, gds = extracted
    sides, _, _ = compare(netlist, gds, CELL)
    edited = scaled(netlist, tmp_path / f"{CELL}.spice", ratio / sides[0].ratio, ("outp", "vss"))
    sides, _, _ = compare(edited, gds, CELL)
    assert sides[0].ratio == pytest.approx(ratio, rel=1e-4)
    assert (judge(sides) == []) == passes


@pytest.mark.parametrize("load, passes", [(BUDGET_FF - 0.1, True), (BUDGET_FF + 0.1, False)])
def test_budget_limit(extracted, tmp_path, load, passes):
    # the coupling counts twice, so it is scaled until C_vss + 2 C_between reaches the load
    netlist, gds = extracted
    sides, _, _ = compare(netlist, gds, CELL)
    between = (load - sides[0].extracted) / 2
    edited = scaled(netlist, tmp_path / f"{CELL}.spice", between / sides[0].between, ("outp", "outn"))
    sides, _, _ = compare(edited, gds, CELL)
    assert sides[0].differential == pytest.approx(load, rel=1e-4)
    problems = judge(sides)
    assert (problems == []) == passes
    if not passes:
        assert len(problems) == 2 and all(f"over the {BUDGET_FF:g} fF" in problem for problem in problems)


@pytest.mark.parametrize("first, second, named", [(30.0, 24.0, "outp"), (24.0, 30.0, "outn")])
def test_larger_side_in_either_order(first, second, named):
    sides = [Side("outp", first, 17.5, 13.7), Side("outn", second, 17.5, 13.7)]
    assert larger(sides).net == named
    assert larger(list(reversed(sides))).net == named


def test_equal_sides_name_none():
    assert larger([Side("outp", 24.0, 17.5, 13.7), Side("outn", 24.0, 17.5, 13.7)]) is None


# HAND ESTIMATE
def test_estimate_of_one_box_by_hand(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("box")
    cell.add(gdstk.rectangle((0, 0), (10, 2), layer=68, datatype=20))
    cell.add(gdstk.Label("a", (5, 1), layer=68, texttype=5))
    gds = tmp_path / "box.gds"
    library.write_gds(str(gds))
    met1 = kit.substrate_caps()["met1"]
    found = hand_estimate(gds, ["a"])["a"]
    assert found["met1"].area == pytest.approx(20.0) and found["met1"].perimeter == pytest.approx(24.0)
    assert found["met1"].cap == pytest.approx((20.0 * met1.area + 24.0 * met1.fringe) / 1000)
    assert sum(item.cap for item in found.values()) == pytest.approx(found["met1"].cap)


def test_unlabelled_net_fails(extracted):
    _, gds = extracted
    with pytest.raises(CapsError, match="no net is labelled tail"):
        hand_estimate(gds, ["tail"])


# UNREADABLE INPUTS
def run(capsys, netlist, gds):
    code = main([CELL, "--extracted", str(netlist), "--gds", str(gds)])
    return code, capsys.readouterr()


@pytest.mark.parametrize("text, says", [
    (None, "no such netlist (run signoff extract first)"),
    (b"\x89PNG\r\n\x1a\n\xff\xfe\x00", "not a text netlist"),
    (b"Magic was here\n", "no .subckt nmos_xpair in the netlist"),
    (b".subckt nmos_xpair outp outn vss\nCw0 outp vss 6f\n", ".subckt nmos_xpair has no .ends"),
    (b".subckt nmos_xpair outp outn vss\nCw0 outp vss\n.ends\n", "capacitor card 'Cw0 outp vss' has no value"),
    (b".subckt nmos_xpair outp outn vss\nCw0 outp vss 6x\n.ends\n", "'6x' is not a capacitance"),
])
def test_garbled_netlist_fails(extracted, tmp_path, capsys, text, says):
    _, gds = extracted
    netlist = tmp_path / f"{CELL}.spice"
    if text is not None:
        netlist.write_bytes(text)
    code, output = run(capsys, netlist, gds)
    assert code == 2 and says in output.err
    assert output.out == ""


@pytest.mark.parametrize("net", ["outn", "vss"])
def test_net_missing_from_the_netlist_fails(extracted, tmp_path, capsys, net):
    netlist, gds = extracted
    edited = tmp_path / f"{CELL}.spice"
    edited.write_text(re.sub(rf"\b{net}\b", "other", netlist.read_text()))
    code, output = run(capsys, edited, gds)
    assert code == 2 and f"net {net} is not in .subckt nmos_xpair" in output.err


def test_value_suffixes_are_read(tmp_path):
    netlist = tmp_path / f"{CELL}.spice"
    netlist.write_text(".subckt nmos_xpair outp outn vss\nC1 outp vss 6f\nC2 outn vss 0.006p\n"
                       "C3 outp outn 3e-15\nR1 outn outn_1 10\nC4 outn_1 vss 6fF\n.ends nmos_xpair\n")
    found = read_extracted(netlist, CELL)
    assert found.to_ground == {"outp": pytest.approx(6.0), "outn": pytest.approx(12.0)}
    assert found.between == pytest.approx(3.0)


def test_missing_gds_fails(extracted, tmp_path, capsys):
    netlist, _ = extracted
    code, output = run(capsys, netlist, tmp_path / "absent.gds")
    assert code == 2 and "no such GDS file" in output.err
