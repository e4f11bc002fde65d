import json
import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from becket_coil.checks.geometry import InputError, check, main, predominant
from becket_coil.inductor.generate import generate
from becket_coil.inductor.geometry import CoilParams, outer_dimension

CASES = sorted((Path(__file__).parent / "cases" / "geometry").glob("*.toml"))
SIZES = [
    CoilParams(turns=2, width=30, spacing=2, inner=210, shunt=""),
    CoilParams(turns=3, width=20, spacing=4, inner=160, shunt=""),
    CoilParams(turns=4, width=20, spacing=2, inner=200, shunt=""),
    CoilParams(turns=1, width=20, spacing=2, inner=100, shunt=""),
]


def size_id(params):
    return f"N{params.turns}_W{params.width:g}_S{params.spacing:g}_L{params.inner:g}"


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    built = {}

    def build(params):
        if params not in built:
            built[params] = generate(params, tmp_path_factory.mktemp(size_id(params)))
        return built[params]
    return build


def um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def apply_changes(source, target, changes):
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    layout.flatten(top.cell_index(), -1, True)
    for change in changes:
        box = db.DBox(*change["box_um"]).to_itype(layout.dbu)
        for number, datatype in change["layers"]:
            index = layout.layer(number, datatype)
            region = db.Region(top.begin_shapes_rec(index))
            if change["action"] == "add":
                region = region + db.Region(box)
            elif change["action"] == "remove":
                region = region - db.Region(box)
            else:
                raise ValueError(f"unknown action {change['action']!r}")
            top.shapes(index).clear()
            top.shapes(index).insert(region.merged())
    layout.write(str(target))


def apply_record(source, target, changes):
    record = json.loads(source.read_text())
    for dotted, value in changes.items():
        *parents, name = dotted.split(".")
        node = record
        for key in parents:
            node = node[int(key)] if isinstance(node, list) else node[key]
        node[int(name) if isinstance(node, list) else name] = value
    target.write_text(json.dumps(record))


# RECOVERED SIZES
@pytest.mark.parametrize("params", SIZES, ids=size_id)
def test_recovers_the_generator_parameters(views, params):
    built = views(params)
    result = check(built["gds"], built["json"])
    assert result.passed, result.problems
    odm = outer_dimension(params.turns, params.width, params.spacing, params.inner)
    assert result.figures["n_turns"] == params.turns
    assert result.figures["width_um"] == um(params.width)
    assert result.figures["inner_um"] == um(params.inner)
    assert result.figures["odm_um"] == um(odm)
    assert result.figures["spacing_um"] == um(params.spacing)
    assert result.figures["crossunders"] == params.turns - 1
    assert result.figures["ring_distance_um"] == um(2 * params.width)
    assert result.figures["ring_slits"] == 1


def test_outer_dimension_by_hand(views):
    built = views(CoilParams(turns=3, width=20, spacing=4, inner=160, shunt=""))
    # ODM = l_in + 2 N W + 2 (N - 1) S = 160 + 120 + 16
    assert check(built["gds"], built["json"]).figures["odm_um"] == "296"


def test_command_line_prints_every_figure(views, capsys):
    built = views(SIZES[0])
    assert main([str(built["gds"]), "--expect", str(built["json"])]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "odm_um = 334" in lines
    assert "vias_min_per_end = 162" in lines
    assert "ring_slits = 1" in lines


# PREDOMINANT FIGURE
@pytest.mark.parametrize("samples", [[(30, 400), (25, 200), (30, 100)], [(25, 200), (30, 100), (30, 400)]])
def test_predominant_takes_the_greatest_length_in_either_order(samples):
    # 30 um covers 400 + 100 = 500 and 25 um covers 200
    assert predominant(samples) == 30


@pytest.mark.parametrize("samples", [[(30, 200), (25, 200)], [(25, 200), (30, 200)]])
def test_predominant_tie_takes_the_smaller_value(samples):
    assert predominant(samples) == 25


# PLANTED FAULTS
@pytest.mark.parametrize("case", CASES, ids=lambda path: path.stem)
def test_planted_fault_fails(case, tmp_path, capsys):
    spec = tomllib.loads(case.read_text())
    built = generate(CoilParams(**{"shunt": "", **spec["params"]}), tmp_path / "build")
    changed = tmp_path / "changed.gds"
    apply_changes(built["gds"], changed, spec.get("change", []))
    record = tmp_path / "changed.json"
    apply_record(built["json"], record, spec.get("record", {}))
    status = spec.get("status", 1)

    if status == 2:
        with pytest.raises(InputError, match=re.escape(spec["says"])):
            check(changed, record)
    else:
        result = check(changed, record)
        assert not result.passed
        assert any(spec["says"] in problem for problem in result.problems), result.problems
        for name, value in spec.get("figures", {}).items():
            assert str(result.figures[name]) == value

    assert main([str(changed), "--expect", str(record)]) == status
    assert spec["says"] in capsys.readouterr().err


def test_planted_cases_change_something():
    for case in CASES:
        spec = tomllib.loads(case.read_text())
        assert spec.get("change") or spec.get("record"), case.name


# RECORD DISAGREES
@pytest.mark.parametrize("key, value, says", [
    ("params.turns", 3, "n_turns differs: drawn 2, recorded 3"),
    ("params.width", 30.005, "width W differs: drawn 30 um, recorded 30.005 um"),
    ("params.spacing", 1.995, "spacing S differs: drawn 2 um, recorded 1.995 um"),
    ("params.inner", 210.005, "l_in differs"),
    ("odm_um", 333.995, "ODM differs: drawn 334 um, recorded 333.995 um"),
    ("ring.distance_um", 60.005, "ring distance differs"),
])
def test_record_one_step_off_fails(views, tmp_path, key, value, says):
    built = views(SIZES[0])
    record = json.loads(built["json"].read_text())
    parent, _, name = key.rpartition(".")
    (record[parent] if parent else record)[name] = value
    edited = tmp_path / "ind_diff.json"
    edited.write_text(json.dumps(record))
    result = check(built["gds"], edited)
    assert any(says in problem for problem in result.problems), result.problems


@pytest.mark.parametrize("key, says", [
    ("pins", "'pins' is missing"),
    ("links", "'links' is missing"),
    ("crossings.0.half_length_um", "'crossings.0.half_length_um' is missing"),
])
def test_record_without_the_central_zone_fails(views, tmp_path, key, says):
    built = views(SIZES[0])
    record = json.loads(built["json"].read_text())
    *parents, name = key.split(".")
    node = record
    for part in parents:
        node = node[int(part)] if isinstance(node, list) else node[part]
    del node[name]
    edited = tmp_path / "ind_diff.json"
    edited.write_text(json.dumps(record))
    with pytest.raises(InputError, match=re.escape(says)):
        check(built["gds"], edited)


def test_record_with_garbled_central_zone_fails(views, tmp_path):
    built = views(SIZES[0])
    for key, value, says in [("pins", [], "'pins' is not a table of pin positions"),
                             ("links", {}, "'links' is not a list")]:
        record = json.loads(built["json"].read_text())
        record[key] = value
        edited = tmp_path / "ind_diff.json"
        edited.write_text(json.dumps(record))
        with pytest.raises(InputError, match=re.escape(says)):
            check(built["gds"], edited)


def test_record_with_a_crossing_too_many_fails(views, tmp_path):
    built = views(SIZES[0])
    record = json.loads(built["json"].read_text())
    record["crossings"].append(record["crossings"][0])
    edited = tmp_path / "ind_diff.json"
    edited.write_text(json.dumps(record))
    problems = check(built["gds"], edited).problems
    assert any("crossunders differs: drawn 1, recorded 2" in problem for problem in problems), problems


# UNREADABLE INPUTS
def run(capsys, gds, record):
    code = main([str(gds), "--expect", str(record)])
    return code, capsys.readouterr()


def test_missing_record_fails(views, tmp_path, capsys):
    built = views(SIZES[0])
    code, output = run(capsys, built["gds"], tmp_path / "absent.json")
    assert code == 2 and "no such JSON file" in output.err
    assert output.out == ""


@pytest.mark.parametrize("text, says", [
    ('{"params": {"turns": 2', "not valid JSON"),
    ("[1, 2]", "expected a JSON object"),
    ('{"params": {"turns": 2, "width": 30, "spacing": 2, "inner": 210}}', "'odm_um' is missing"),
    ('{"params": {"turns": 2, "width": "wide"}}', "'params.width' is 'wide', not a number"),
])
def test_garbled_record_fails(views, tmp_path, capsys, text, says):
    built = views(SIZES[0])
    record = tmp_path / "ind_diff.json"
    record.write_text(text)
    code, output = run(capsys, built["gds"], record)
    assert code == 2 and says in output.err


def test_unreadable_gds_fails(views, tmp_path, capsys):
    built = views(SIZES[0])
    gds = tmp_path / "ind_diff.gds"
    gds.write_bytes(b"this is not a stream file\n")
    code, output = run(capsys, gds, built["json"])
    assert code == 2 and "not a readable GDS" in output.err
    gds.write_bytes(built["gds"].read_bytes()[:4000])
    code, output = run(capsys, gds, built["json"])
    assert code == 2 and "not a readable GDS" in output.err
    code, output = run(capsys, tmp_path / "absent.gds", built["json"])
    assert code == 2 and "no such GDS file" in output.err


def test_gds_finer_than_a_nanometre_fails(views, tmp_path):
    built = views(SIZES[0])
    layout = db.Layout()
    layout.read(str(built["gds"]))
    layout.dbu = 0.0005
    gds = tmp_path / "half_nm.gds"
    layout.write(str(gds))
    with pytest.raises(InputError, match="database unit 0.0005 um is not a whole number of nm"):
        check(gds, built["json"])


def test_gds_in_five_nanometre_units_passes(views, tmp_path):
    built = views(SIZES[0])
    source = db.Layout()
    source.read(str(built["gds"]))
    layout = db.Layout()
    layout.dbu = 0.005
    top = layout.create_cell(source.top_cell().name)
    for index in source.layer_indexes():
        info = source.get_info(index)
        region = db.Region(source.top_cell().begin_shapes_rec(index)).transformed(db.ICplxTrans(0.2))
        top.shapes(layout.layer(info)).insert(region)
    gds = tmp_path / "five_nm.gds"
    layout.write(str(gds))
    result = check(gds, built["json"])
    assert result.passed, result.problems
    assert result.figures["odm_um"] == "334"


def test_gds_with_two_top_cells_fails(views, tmp_path):
    built = views(SIZES[0])
    layout = db.Layout()
    layout.read(str(built["gds"]))
    layout.create_cell("stray")
    gds = tmp_path / "two_tops.gds"
    layout.write(str(gds))
    with pytest.raises(InputError, match="several top cells"):
        check(gds, built["json"])
