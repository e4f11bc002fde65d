import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from becket_coil import kit
from becket_coil.cells import guard, pair
from becket_coil.cells.layout import nm
from becket_coil.cells.vco import VcoParams
from becket_coil.checks.ring import InputError, check, main
from planted import apply_changes

CASES = sorted((Path(__file__).parent / "cases" / "ring").glob("*.toml"))
SIZES = [VcoParams(), VcoParams(pair_w=40.0, pair_nf=8)]


def size_id(params):
    return f"w{params.pair_w:g}_nf{params.pair_nf}"


def um(value):
    return f"{value / 1000:.4f}".rstrip("0").rstrip(".")


def corners(box):
    return " ".join(um(value) for value in (box.x0, box.y0, box.x1, box.y1))


def cut_count(plan, layer):
    return sum(1 for shape in plan.ring.shapes if shape.layer == layer)


# RING AS DRAWN
@pytest.mark.parametrize("params", SIZES, ids=size_id)
def test_reads_the_ring_the_generator_drew(pair_layout, params):
    gds, plan = pair_layout(params)
    result = check(gds)
    assert result.passed, result.problems
    width = guard.stack(kit.ring_rules(), nm(kit.grid())).tap
    pin = plan.ring.side("met1", "bottom")
    assert result.figures == {
        "kind": "p",
        "ring_box_um": corners(plan.ring.outer),
        "ring_hole_um": corners(plan.ring.inner),
        "ring_width_um": um(width),
        "devices": 2 * pair.UNITS + 4,
        "licon": cut_count(plan, "ptap_licon"),
        "mcon": cut_count(plan, "mcon"),
        "tie_um": f"{um((pin.x0 + pin.x1) // 2)} {um((pin.y0 + pin.y1) // 2)}",
    }


def test_command_line_prints_every_figure(pair_layout, capsys):
    gds, _ = pair_layout()
    assert main([str(gds)]) == 0
    lines = capsys.readouterr().out.splitlines()
    # 11.09 by 13.26 um to the tap's outer edge, one contact of 0.17 um with 0.12 um of tap each side
    assert "ring_box_um = -5.545 -6.63 5.545 6.63" in lines
    assert "ring_width_um = 0.41" in lines
    assert "tie_um = 0 -6.425" in lines


@pytest.fixture(scope="module")
def guard_rings(tmp_path_factory):
    gds, _ = guard.build(tmp_path_factory.mktemp("guard_rings"))
    return gds


@pytest.mark.parametrize("kind, net", [("p", "vss"), ("n", "vdd")])
def test_guard_rings_pass_as_either_kind(guard_rings, capsys, kind, net):
    assert main([str(guard_rings), "--kind", kind]) == 0
    output = capsys.readouterr().out
    assert "devices = 1" in output
    assert f"tied to {net}" in output


def test_pair_has_no_well_ring(pair_layout):
    gds, _ = pair_layout()
    result = check(gds, kind="n")
    assert result.problems == ["no n-well guard ring at all: the cell has no tap (65/44) in an n-well"]


# PLANTED FAULTS
@pytest.mark.parametrize("case", CASES, ids=lambda path: path.stem)
def test_planted_fault_fails(case, pair_layout, tmp_path, capsys):
    spec = tomllib.loads(case.read_text())
    gds, _ = pair_layout(VcoParams(**spec.get("params", {})))
    changed = tmp_path / "nmos_xpair.gds"
    apply_changes(gds, changed, spec["change"])
    says = [spec["says"]] if isinstance(spec["says"], str) else spec["says"]

    result = check(changed)
    for text in says:
        assert any(text in problem for problem in result.problems), result.problems
    if "count" in spec:
        assert len(result.problems) == spec["count"], result.problems

    assert main([str(changed)]) == 1
    error = capsys.readouterr().err
    assert all(text in error for text in says)


def test_planted_cases_change_the_layout():
    for case in CASES:
        assert tomllib.loads(case.read_text()).get("change"), case.name


# UNREADABLE INPUTS
def test_unreadable_gds_fails(pair_layout, tmp_path, capsys):
    gds, _ = pair_layout()
    broken = tmp_path / "nmos_xpair.gds"
    broken.write_bytes(b"this is not a stream file\n")
    assert main([str(broken)]) == 2
    assert "not a readable GDS" in capsys.readouterr().err
    broken.write_bytes(gds.read_bytes()[:4000])
    assert main([str(broken)]) == 2
    assert "not a readable GDS" in capsys.readouterr().err
    assert main([str(tmp_path / "absent.gds")]) == 2
    assert "no such GDS file" in capsys.readouterr().err


def test_cell_must_be_named_among_several(pair_layout, tmp_path):
    gds, _ = pair_layout()
    layout = db.Layout()
    layout.read(str(gds))
    layout.create_cell("stray")
    two = tmp_path / "two_tops.gds"
    layout.write(str(two))
    with pytest.raises(InputError, match="several top cells"):
        check(two)
    assert check(two, cell="nmos_xpair").passed
    with pytest.raises(InputError, match="no cell vco_core"):
        check(two, cell="vco_core")
