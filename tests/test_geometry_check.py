import json
import re
import tomllib
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from becket_coil.checks.geometry import InputError, check, main, predominant
from becket_coil.inductor.generate import generate
from becket_coil.inductor.geometry import CoilParams, outer_dimension
from planted import apply_changes

CASES = sorted((Path(__file__).parent / "cases" / "geometry").glob("*.toml"))
SIZES = [
    CoilParams(turns=2, width=30, spacing=2, inner=210, shunt=""),
    CoilParams(turns=3, width=20, spacing=4, inner=160, shunt=""),
    CoilParams(turns=4, width=20, spacing=2, inner=200, shunt=""),
    CoilParams(turns=1, width=20, spacing=2, inner=100, shunt=""),
]
OPTIONS = ([replace(size, shunt="met4") for size in SIZES] + [replace(size, shield="li") for size in SIZES]
           + [replace(SIZES[0], shunt="met4", shield="li"),
              CoilParams(turns=2, width=40, spacing=2, inner=269.08, shunt="met4")])
BOTH = OPTIONS[8]


def size_id(params):
    options = "".join(f"_{value}" for value in (params.shunt, params.shield) if value)
    return f"N{params.turns}_W{params.width:g}_S{params.spacing:g}_L{params.inner:g}{options}"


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
    assert not [line for line in lines if line.startswith(("shunt_", "shield_"))]


# SHUNT AND SHIELD
def edited(built, tmp_path, edit):
    record = json.loads(built["json"].read_text())
    edit(record)
    path = tmp_path / "ind_diff.json"
    path.write_text(json.dumps(record))
    return path


def shield_fingers(shield):
    """Fingers of the recorded shield, each row holding as many as fit at the finger pitch."""
    finger, slot, extent, rib_edge, rib = (round(shield[f"{name}_um"] * 1000)
                                           for name in ("finger", "slot", "extent", "rib_edge", "rib"))
    pitch = finger + slot
    across = (2 * extent - finger) // pitch + 1  # top and bottom, from rib to extent
    along = (2 * (rib_edge - rib - slot) - finger) // pitch + 1  # left and right, between the ribs
    return 2 * across + 2 * along


@pytest.mark.parametrize("params", OPTIONS, ids=size_id)
def test_passes_with_each_option(views, params):
    built = views(params)
    result = check(built["gds"], built["json"])
    assert result.passed, result.problems
    assert result.figures["n_turns"] == params.turns
    assert result.figures["crossunders"] == params.turns - 1
    assert result.figures["ring_distance_um"] == um(2 * params.width)
    assert result.figures["ring_slits"] == 1
    assert ("shunt_pieces" in result.figures) == bool(params.shunt)
    assert ("shield_fingers" in result.figures) == bool(params.shield)
    if params.shunt:
        assert result.figures["shunt_pieces"] > 0
        assert result.figures["shunt_vias"] == built["info"]["shunt"]["vias"]
    if params.shield:
        assert result.figures["shield_fingers"] == shield_fingers(built["info"]["shield"])
        assert result.figures["shield_ties"] == 1


def test_option_figures_by_hand(views, capsys):
    built = views(BOTH)
    assert main([str(built["gds"]), "--expect", str(built["json"])]) == 0
    lines = capsys.readouterr().out.splitlines()
    # Each opening cuts a turn's loop once. Turn 0 has the crossing, the port and six links, and
    # turn 1 the crossing, the centre-tap strap and four links, so 8 + 6 pieces.
    assert "shunt_pieces = 14" in lines
    assert f"shunt_vias = {built['info']['shunt']['vias']}" in lines
    # At a pitch of 3 um, (2 x 182 - 2) // 3 + 1 = 121 fingers fit on the top and on the bottom, and
    # (2 x (90 - rib - 1) - 2) // 3 + 1 on each side between the ribs, 57 for ribs of 4 um.
    rib = round(built["info"]["shield"]["rib_um"])
    assert f"shield_fingers = {2 * 121 + 2 * ((2 * (90 - rib - 1) - 2) // 3 + 1)}" in lines
    assert "shield_ties = 1" in lines
    assert "ring_distance_um = 60" in lines


# Blocks of via4 start at most one pitch apart along a run, so the cuts of neighbouring blocks are at
# most a pitch less a block (3.02 um) apart. The widest step of this coil is on the left run of piece
# 5, between the cuts at y -23.11 and -5.71 um: 17.4 um.
@pytest.mark.parametrize("pitch, passes", [(17.4, True), (17.395, False)])
def test_shunt_via_step_limit_is_the_pitch(views, tmp_path, pitch, passes):
    built = views(BOTH)
    record = edited(built, tmp_path, lambda record: record["params"].update(shunt_via_pitch=pitch))
    result = check(built["gds"], record)
    assert result.passed == passes, result.problems
    if not passes:
        assert ("shunt piece 5 (met4 x -135 to -19 um, y -135 to -3 um) has via4 17.4 um apart on the left "
                "side at y -23.11 to -5.71 um, more than the recorded pitch of 17.395 um") in result.problems


# With the end block at x -51.62 to -48.6 um gone, the last cut of the piece before the crossing
# ends at -66.205 + 1.6 + 0.8 = -63.805 um, 15.205 um short of the piece's end, which passes a pitch
# whose half is at least that.
@pytest.mark.parametrize("pitch, passes", [(30.41, True), (30.405, False)])
def test_shunt_via_end_limit_is_half_the_pitch(views, tmp_path, pitch, passes):
    built = views(BOTH)
    changed = tmp_path / "changed.gds"
    apply_changes(built["gds"], changed, [dict(action="remove", layers=[[71, 44]], box_um=[-52.0, 137.0, -48.6, 167.0])])

    def edit(record):
        record["params"]["shunt_via_pitch"] = pitch
        record["shunt"]["vias"] -= 36  # the block's 2 x 18 cuts
    result = check(changed, edited(built, tmp_path, edit))
    assert result.passed == passes, result.problems
    if not passes:
        assert ("shunt piece 13 (met4 x -96.3 to -48.6 um, y 137 to 167 um) has no via4 within half the recorded "
                "pitch of 30.405 um of its end at x = -48.6 um on the top side") in result.problems


def test_shield_gap_at_the_limit_passes(views, tmp_path):
    # the slot between the top fingers at x 29 to 31 and 32 to 34 um widened to 2.5 um
    built = views(BOTH)
    changed = tmp_path / "changed.gds"
    apply_changes(built["gds"], changed, [dict(action="remove", layers=[[67, 20]], box_um=[32.0, 120.0, 33.5, 150.0])])
    result = check(changed, built["json"])
    assert result.passed, result.problems


@pytest.mark.parametrize("crossing", [0, 1])
def test_crossing_window_is_the_widest_recorded(views, tmp_path, crossing):
    built = views(OPTIONS[1])
    record = edited(built, tmp_path, lambda record: record["crossings"][crossing].update(half_length_um=40.0))
    result = check(built["gds"], record)
    assert result.passed, result.problems


@pytest.mark.parametrize("edit, says", [
    (lambda record: record.pop("shunt"), "'shunt' is missing"),
    (lambda record: record.pop("shield"), "'shield' is missing"),
    (lambda record: record.update(shunt="met4"), "'shunt' is 'met4', neither null nor a table"),
    (lambda record: record["shunt"].pop("gap_um"), "'shunt.gap_um' is missing"),
    (lambda record: record["shunt"].update(gap_um=0), "'shunt.gap_um' is 0, not a positive length"),
    (lambda record: record["shunt"].update(vias=-1), "'shunt.vias' is -1, not a count of via4"),
    (lambda record: record["shunt"].update(rects_um={}), "'shunt.rects_um' is not a list"),
    (lambda record: record["shunt"]["rects_um"][0].pop(), "'shunt.rects_um.0' is not [left, bottom, right, top]"),
    (lambda record: record["params"].pop("shunt_via_pitch"), "'params.shunt_via_pitch' is missing"),
    (lambda record: record["shield"].pop("extent_um"), "'shield.extent_um' is missing"),
    (lambda record: record["shield"].update(slot_um="wide"), "'shield.slot_um' is 'wide', not a number"),
    (lambda record: record["shield"].update(rib_um=-4), "'shield.rib_um' is -4, not a positive length"),
])
def test_garbled_option_record_fails(views, tmp_path, edit, says):
    built = views(BOTH)
    with pytest.raises(InputError, match=re.escape(says)):
        check(built["gds"], edited(built, tmp_path, edit))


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
