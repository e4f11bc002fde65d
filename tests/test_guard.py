import pytest

from becket_coil import kit
from becket_coil.cells import guard
from becket_coil.cells.layout import Box, nm

HOLE = Box(0, 0, 4000, 3000)


def spacing(boxes):
    """The least gap between any two boxes, across x or y."""
    least = None
    for index, a in enumerate(boxes):
        for b in boxes[index + 1:]:
            gap = max(b.x0 - a.x1, a.x0 - b.x1, b.y0 - a.y1, a.y0 - b.y1)
            least = gap if least is None else min(least, gap)
    return least


@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_bands_are_one_contact_wide(kind):
    rules = guard.rules_for(kind)
    ring = guard.ring(HOLE, kind)
    assert ring.outer == HOLE.grow(nm(rules.licon_size + 2 * rules.tap_licon_enclosure))
    assert ring.side("met1", "left").width == nm(rules.mcon_size + 2 * rules.met1_mcon_enclosure)
    assert ring.side("li", "bottom").height == nm(rules.licon_size + 2 * rules.li_licon_enclosure)


@pytest.mark.parametrize("kind, licon", [("p", "ptap_licon"), ("n", "ntap_licon")])
def test_contacts_keep_the_kits_spacing_and_pitch(kind, licon):
    rules = guard.rules_for(kind)
    ring = guard.ring(HOLE, kind)
    for layer, size, space in ((licon, rules.licon_size, rules.licon_space), ("mcon", rules.mcon_size, rules.mcon_space)):
        cuts = [shape.box for shape in ring.shapes if shape.layer == layer]
        assert {(box.width, box.height) for box in cuts} == {(nm(size), nm(size))}
        assert spacing(cuts) >= nm(space)
        bottom = sorted(box.x0 for box in cuts if box.y1 <= HOLE.y0)
        assert {b - a for a, b in zip(bottom, bottom[1:])} == {nm(size + space)}
        assert all(ring.outer.intersection(box) == box and HOLE.intersection(box) is None for box in cuts)


def test_well_ring_covers_everything_it_encloses():
    rules = kit.well_ring_rules()
    ring = guard.ring(HOLE, "n")
    wells = [shape.box for shape in ring.shapes if shape.layer == "nwell"]
    assert wells == [ring.outer.grow(nm(rules.nwell_tap_enclosure))]
    assert ring.net == "vdd"


def test_hole_keeps_the_tap_from_the_diffusion_and_gate_contacts():
    rules = kit.ring_rules()
    diff, gate = Box(0, 0, 1000, 1000), Box(400, 1100, 600, 1270)
    hole = guard.clearance({"diff": [diff], "pc": [gate]}, "p")
    assert hole.x0 == -nm(rules.tap_space)
    assert hole.y1 == gate.y1 + nm(rules.poly_contact_space)


def test_unknown_kind_is_refused():
    with pytest.raises(guard.LayoutError, match="kind 'x'"):
        guard.ring(HOLE, "x")
