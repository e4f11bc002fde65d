import json
import re
from dataclasses import replace

import klayout.db as db
import pytest

from becket_coil.inductor.generate import generate, main
from becket_coil.inductor.geometry import CoilParams, GeometryError, outer_dimension

SIZES = [
    CoilParams(turns=1, width=20, spacing=2, inner=100, shunt=""),
    CoilParams(turns=2, width=30, spacing=2, inner=210, shunt=""),
    CoilParams(turns=2, width=40, spacing=4, inner=220, shunt=""),
    CoilParams(turns=3, width=20, spacing=4, inner=160, shunt=""),
    CoilParams(turns=3, width=30, spacing=2, inner=180, shunt=""),
    CoilParams(turns=4, width=20, spacing=2, inner=200, shunt=""),
    CoilParams(turns=4, width=30, spacing=4, inner=240, shunt=""),
]


def region(layout, layer, datatype):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(layer, datatype))).merged()


@pytest.fixture(scope="module", params=SIZES, ids=lambda p: f"N{p.turns}_W{p.width:g}_S{p.spacing:g}")
def built(request, tmp_path_factory):
    params = request.param
    views = generate(params, tmp_path_factory.mktemp("coil"))
    layout = db.Layout()
    layout.read(str(views["gds"]))
    return params, layout, json.loads(views["json"].read_text())


def test_outer_dimension(built):
    params, layout, info = built
    odm = outer_dimension(params.turns, params.width, params.spacing, params.inner)
    box = region(layout, 72, 20).bbox()
    assert box.width() * layout.dbu == pytest.approx(odm, abs=1e-3)
    assert info["odm_um"] == pytest.approx(odm)


def test_turn_count_on_a_cut_through_the_left_side(built):
    params, layout, _ = built
    cut = db.Region(db.Box(-10_000_000, -500, 0, 500))
    assert (region(layout, 72, 20) & cut).count() == params.turns


def test_crossing_count(built):
    params, layout, info = built
    assert region(layout, 71, 20).count() == params.turns - 1
    assert len(info["crossings"]) == params.turns - 1
    for crossing in info["crossings"]:
        assert len(crossing["vias"]) == 2 and min(crossing["vias"]) > 0
    vias = region(layout, 71, 44)
    assert vias.count() == sum(sum(c["vias"]) for c in info["crossings"])


def test_mirror_symmetry(built):
    params, layout, info = built
    flip = db.Trans(db.Trans.M90)
    winding = region(layout, 72, 20) + region(layout, 71, 20)
    assert (winding ^ winding.transformed(flip)).is_empty()
    links = region(layout, 72, 13)
    assert links.count() == len(info["links"])
    assert (links ^ links.transformed(flip)).is_empty()
    # met5 alone differs from its mirror image only inside the crossings
    met5 = region(layout, 72, 20)
    odd = met5 ^ met5.transformed(flip)
    windows = db.Region()
    for crossing in info["crossings"]:
        reach = int(crossing["half_length_um"] * 1000)
        windows.insert(db.Box(-reach, -10_000_000, reach, 10_000_000))
    assert (odd - windows).is_empty()


def test_halves_have_equal_length(built):
    _, _, info = built
    unders = [c["under"] for c in info["crossings"]]
    assert abs(unders.count("p") - unders.count("n")) <= 1
    # each half is a chain of links from its port to the centre tap, as long as the other half's
    for net in ("p", "n"):
        chain = [link for link in info["links"] if link["name"].startswith(net)]
        assert chain[0]["nets"][0] == net and chain[-1]["nets"][1] == "ct"
        assert all(a["nets"][1] == b["nets"][0] for a, b in zip(chain, chain[1:]))
    assert len([link for link in info["links"] if link["name"].startswith("p")]) * 2 == len(info["links"])


def test_guard_ring_has_one_gap_and_keeps_its_distance(built):
    params, layout, info = built
    for layer in ((65, 44), (67, 20), (68, 20)):
        ring = region(layout, *layer)
        assert ring.count() == 1
        assert ring.holes().is_empty(), f"layer {layer} forms a closed loop"
    ring = region(layout, 65, 44)
    winding = region(layout, 72, 20) - db.Region(db.Box(-10_000_000, -10_000_000, 10_000_000,
                                                        int(-info["odm_um"] / 2 * 1000)))
    distance = ring.bbox().enlarged(-int(info["ring"]["width_um"] * 1000)).width() - winding.bbox().width()
    assert distance / 2 * layout.dbu >= 2 * params.width - 1e-3


def test_labels(built):
    _, layout, _ = built
    texts = {(shape.text.string, shape.layer) for shape in layout.top_cell().each_shape(layout.layer(72, 5))
             if shape.is_text()}
    assert {t for t, _ in texts} == {"p", "n", "ct"}


# LIMITS OF THE DEFAULT KIT
# on the reference coil of the hand calculations, two turns of 30 um around 210 um with no shunt
REFERENCE = CoilParams(turns=2, width=30, spacing=2, inner=210, shunt="")
# Half widths must land on the 5 nm grid, so every length moves in 10 nm steps.
# width and spacing: met5 1.6 um (m5.1, m5.2); link length: met5 width 1.6 um
# ring width: contacted tap, max(licon 0.17 + 2 x 0.12, mcon 0.17 + 2 x 0.06, licon 0.17 + 2 x li 0.08,
#   psdm 0.38 - 2 x 0.125) = max(0.41, 0.29, 0.33, 0.13) = 0.41 um
# ring gap: max(tap 0.27, li 0.17, met1 0.14, psdm 0.38 + 2 x 0.125) = 0.63 um
# inner length for N 2, W 30, S 2: the crossing reaches landing W + 1.6 = 31.6 um plus a pad of W / 2 = 15 um
#   from the axis, and a turn of 30 um lies beyond it, so l_in / 2 >= 46.6 + 30 = 76.6 um, l_in >= 153.2 um
LIMITS = [
    ("width", 1.6, "below the met5 minimum width"),
    ("spacing", 1.6, "below the met5 minimum spacing"),
    ("link_length", 1.6, "link length 1.59 um is below the met5 minimum width"),
    ("ring_width", 0.41, "cannot hold a contacted tap (needs 0.410 um)"),
    ("ring_gap", 0.63, "below 0.630 um, the spacing of the ring's layers"),
    ("inner", 153.2, "need l_in of at least 153.20 um"),
]


@pytest.mark.parametrize("name, limit, message", LIMITS, ids=[name for name, _, _ in LIMITS])
def test_one_step_below_each_limit_is_refused(tmp_path, name, limit, message):
    with pytest.raises(GeometryError, match=re.escape(message)):
        generate(replace(REFERENCE, **{name: round(limit - 0.01, 2)}), tmp_path)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("name, limit, message", LIMITS, ids=[name for name, _, _ in LIMITS])
def test_each_limit_itself_is_drawn(tmp_path, name, limit, message):
    views = generate(replace(REFERENCE, **{name: limit}), tmp_path)
    assert views["gds"].is_file()


REFUSED = [
    (CoilParams(turns=0), "at least 1"),
    (CoilParams(width=-30), "positive"),
    (CoilParams(spacing=2.003), "grid"),
    (CoilParams(shape="octagon"), "only 'square'"),
]


@pytest.mark.parametrize("params, message", REFUSED, ids=[m for _, m in REFUSED])
def test_refused_size_writes_nothing(tmp_path, params, message):
    with pytest.raises(GeometryError, match=message):
        generate(params, tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_command_line_refusal(tmp_path, capsys):
    assert main(["-D", "turns=0", "--build", str(tmp_path)]) == 2
    assert "turns must be at least 1" in capsys.readouterr().err
    assert main(["-D", "windings=2", "--build", str(tmp_path)]) == 2
    assert main(["-D", "width=wide", "--build", str(tmp_path)]) == 2
    assert list(tmp_path.iterdir()) == []


# OPTIONS
@pytest.mark.parametrize("params", [CoilParams(), CoilParams(turns=3, width=20, spacing=4, inner=160, shield="li"),
                                    CoilParams(turns=1, width=20, spacing=2, inner=100, shield="li")],
                         ids=["default", "N3_shunt_shield", "N1_shunt_shield"])
def test_shunt_pieces_keep_their_gap_and_carry_vias(tmp_path, params):
    views = generate(params, tmp_path)
    layout = db.Layout()
    layout.read(str(views["gds"]))
    info = json.loads(views["json"].read_text())
    met4 = region(layout, 71, 20)
    vias = region(layout, 71, 44)
    links = region(layout, 72, 13)
    gap = round(info["shunt"]["gap_um"] * 1000)
    crossunders = [piece for piece in met4.each() if (db.Region(piece) & db.Region(db.Box(-1, -10**9, 1, 10**9))).count()]
    assert len(crossunders) == params.turns - 1
    for piece in met4.each():
        if piece in crossunders:
            continue
        assert not (db.Region(piece) & vias).is_empty(), "a shunt piece carries no via4"
        assert (db.Region(piece).sized(gap - 5) & links).is_empty(), "a shunt piece runs under or near a link"
    assert info["shunt"]["vias"] + sum(sum(c["vias"]) for c in info["crossings"]) == vias.count()


def test_shield_is_one_tree_tied_once(tmp_path):
    views = generate(CoilParams(shield="li"), tmp_path)
    layout = db.Layout()
    layout.read(str(views["gds"]))
    info = json.loads(views["json"].read_text())
    li = region(layout, 67, 20)
    assert li.count() == 1  # shield and ring joined by the one tie finger
    inner = round(info["ring"]["inner_half_um"] * 1000)
    shield = li & db.Region(db.Box(-inner, -inner, inner, inner))
    assert shield.count() == 1 and shield.holes().is_empty()
    ring_band = db.Region(db.Box(-inner - 10_000, -inner - 10_000, inner + 10_000, inner + 10_000)) - \
        db.Region(db.Box(-inner, -inner, inner, inner))
    ties = (li & ring_band) - (region(layout, 65, 44).sized(10))
    assert ties.count() <= 1
