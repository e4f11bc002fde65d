from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from becket_coil import kit, magic
from becket_coil.cells import varactor, vco
from becket_coil.cells.vco import VcoParams

CASES = Path(__file__).resolve().parent / "cases" / "magic"
PINS = {"outp": (72, 5), "outn": (72, 5), "vctrl": (69, 5), "vss": (68, 5)}
PIN_LAYERS = [kit.GDS_LAYERS[name] for name in ("met1_pin", "met2_pin", "met5_pin")]
LICON_16 = "All taps must be contacted (licon.16)"


@pytest.fixture(scope="module")
def top(varactor_layout):
    gds, _ = varactor_layout
    return {cell.name: cell for cell in gdstk.read_gds(str(gds)).cells}[varactor.CELL]


def full_drc(tmp_path, context):
    """Magic's full rules on a layout, as [(why, (x0, y0, x1, y1))] in um."""
    magic.run(CASES / "varactor_drc.tcl.j2", tmp_path / "out.gds", context.pop("cell"), tmp_path / "run",
              context=context)
    found = []
    for line in (tmp_path / "run" / "drc.txt").read_text().splitlines():
        why, box = line.split("|")
        found.append((why, tuple(float(value) for value in box.split())))
    return found


def regions(gds):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.top_cells()[0]
    scale = db.ICplxTrans(layout.dbu * 1000)
    return {name: db.Region(cell.begin_shapes_rec(layout.layer(*kit.GDS_LAYERS[name]))).transformed(scale).merged()
            for name in ("tap", "licon", "poly", "nwell")}


# REFUSED SIZES
@pytest.mark.parametrize("define, says", [
    ("var_w=0.9", "1 um wide and 0.18 um long at least"),
    ("var_l=0.505", "var_l = 0.505 um is not a multiple of 0.01 um"),
    ("var_fingers=0", "var_fingers must be a positive number"),
])
def test_refused_size_writes_nothing(tmp_path, monkeypatch, capsys, define, says):
    def no_magic(*args, **kwargs):
        raise AssertionError("Magic ran for a refused size")

    monkeypatch.setattr(magic, "run", no_magic)
    monkeypatch.setattr(magic, "probe", no_magic)
    stale = tmp_path / "gds" / f"{varactor.CELL}.gds"
    stale.parent.mkdir()
    stale.write_text("a layout of the last good size")
    assert varactor.main(["--build", str(tmp_path), "-D", define]) == 2
    assert says in capsys.readouterr().err
    assert sorted(path.relative_to(tmp_path).as_posix() for path in tmp_path.rglob("*")) == ["gds"]


@pytest.mark.parametrize("fingers, shape", [(35, (5, 7)), (36, (6, 6)), (7, (1, 7))])
def test_block_is_near_square(fingers, shape):
    assert varactor.block_shape(fingers) == shape


# BUILT VARACTOR
def test_every_finger_is_drawn_and_carded(top):
    params = VcoParams()
    (block,) = {reference.cell.name for reference in top.references}
    assert block.startswith(varactor.DEVICE) and len(top.references) == 2
    fingers = top.references[0].cell.get_polygons(layer=kit.GDS_LAYERS["tap"][0], datatype=kit.GDS_LAYERS["tap"][1])
    assert len(fingers) == params.var_fingers
    cards = [line for line in vco.cell_schematic(varactor.CELL, params).splitlines() if line.startswith("xv")]
    assert len(cards) == 2
    assert all(card.endswith(f" w={params.var_w} l={params.var_l} m={params.var_fingers}") for card in cards)


def test_pins_are_labelled_on_metal_in_the_top_cell(top):
    assert {label.text: (label.layer, label.texttype) for label in top.labels} == PINS


def test_halves_mirror_each_other(varactor_layout):
    gds, _ = varactor_layout
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.top_cells()[0]
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in PIN_LAYERS:
            continue
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        assert (region ^ region.transformed(db.Trans(db.Trans.M90))).is_empty(), f"layer {info} differs"


# THE GENERATOR'S GATES UNDER MAGIC'S FULL RULES
def test_lone_generated_varactor_breaks_licon_16_on_its_gate(tmp_path):
    parameters = varactor.generator_parameters(varactor.check(VcoParams(var_fingers=1)))
    found = full_drc(tmp_path, {"cell": "lone", "source": "", "parameters": parameters,
                                "instances": [{"name": "v", "cell": "var", "magic_orientation": "0",
                                               "x": "0um", "y": "0um"}]})
    params = VcoParams()
    assert found == [(LICON_16, (-params.var_l / 2, -params.var_w / 2, params.var_l / 2, params.var_w / 2))]


def test_licon_16_lies_on_gates_alone_and_every_tap_is_contacted(tmp_path, varactor_layout):
    # stands in for licon.16 on the varactor, which Magic's rules break on every generated gate
    gds, _ = varactor_layout
    found = full_drc(tmp_path, {"cell": varactor.CELL, "source": str(gds.resolve())})
    assert {why for why, _ in found} == {LICON_16}
    drawn = regions(gds)
    gates = drawn["poly"] & drawn["nwell"]
    for _, box in found:
        mark = db.Region(db.Box(*(round(value * 1000) for value in box)))
        assert (mark - gates).is_empty(), f"licon.16 at {box} lies off every varactor gate"
    assert len(found) == 2 * VcoParams().var_fingers
    assert drawn["tap"].not_interacting(drawn["licon"]).is_empty()
