from collections import Counter

import gdstk
import pytest

from becket_coil import kit, magic
from becket_coil.cells import pair, vco
from becket_coil.cells.vco import VcoParams

PIN_LAYERS = {"outp": (72, 5), "outn": (72, 5), "vss": (68, 5)}  # met5 and met1 text


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("pair")
    assert pair.main(["--build", str(root)]) == 0
    library = gdstk.read_gds(str(root / "gds" / "nmos_xpair.gds"))
    return {cell.name: cell for cell in library.cells}["nmos_xpair"]


def test_units_and_dummies_are_generated_devices(built):
    counts = Counter(reference.cell.name for reference in built.references)
    assert all(name.startswith(pair.DEVICE) for name in counts)
    assert sorted(counts.values()) == [4, 2 * pair.UNITS]


def test_pins_are_labelled_on_metal_in_the_top_cell(built):
    found = {label.text: (label.layer, label.texttype) for label in built.labels}
    assert found == PIN_LAYERS


def test_layout_is_the_same_turned_by_half_a_turn(built):
    def boxes(turned):
        found = set()
        for polygon in built.copy("flat").flatten().polygons:
            if (polygon.layer, polygon.datatype) in (kit.GDS_LAYERS["met5_pin"], kit.GDS_LAYERS["met1_pin"]):
                continue
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if turned:
                x0, y0, x1, y1 = -x1, -y1, -x0, -y0
            found.add((polygon.layer, polygon.datatype, *(round(value * 1000) for value in (x0, y0, x1, y1))))
        return found

    assert boxes(False) == boxes(True)


def test_layout_and_schematic_follow_the_same_sizes():
    params = VcoParams(pair_w=40.0, pair_nf=8)
    size = pair.check(params)
    assert (size.finger, size.length, size.unit_fingers) == (5000, 150, 2)
    text = vco.cell_schematic("nmos_xpair", params)
    cards = [line for line in text.splitlines() if line.startswith("x")]
    assert text.startswith("* nmos_xpair of vco_core\n")
    assert len(cards) == 2 and all(" w=40 " in card and " nf=8 " in card for card in cards)


@pytest.mark.parametrize("define, says", [
    ("pair_nf=10", "must be a multiple of 4"),
    ("pair_w=1.6", "below the 0.42 um minimum"),
    ("pair_w=60.01", "no whole number of 12 fingers"),
    ("pair_w=60.06", "no whole number of 12 fingers"),
    ("pair_l=0.155", "not a multiple of 0.01 um"),
])
def test_refused_size_writes_nothing(tmp_path, monkeypatch, capsys, define, says):
    def no_magic(*args, **kwargs):
        raise AssertionError("Magic ran for a refused size")

    monkeypatch.setattr(magic, "run", no_magic)
    stale = tmp_path / "gds" / "nmos_xpair.gds"
    stale.parent.mkdir()
    stale.write_text("a layout of the last good size")
    assert pair.main(["--build", str(tmp_path), "-D", define]) == 2
    assert says in capsys.readouterr().err
    assert sorted(path.relative_to(tmp_path).as_posix() for path in tmp_path.rglob("*")) == ["gds"]
