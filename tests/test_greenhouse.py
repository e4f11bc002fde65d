import json
import math

import klayout.db as db
import pytest

from becket_coil.inductor.generate import generate
from becket_coil.inductor.geometry import CoilParams, draw
from becket_coil.inductor.greenhouse import (Bar, GreenhouseError, centre_line_bars, coil_path, coil_segments,
                                             main, mean_distance, mutual_inductance, port_inductance,
                                             segment_matrix, self_inductance, straight_runs, total_inductance,
                                             winding_inductance)
from becket_coil.inductor.model import coil_inductance

# the reference coil of the hand calculations: two turns of 30 um around 210 um, no shunt
REFERENCE = CoilParams(turns=2, width=30, spacing=2, inner=210, shunt="")


GDS = {"met5": (72, 20), "met4": (71, 20), "via4": (71, 44)}


# ONE BAR
def test_self_inductance_of_one_bar():
    # l = 200 um, w + t = 9 + 1 = 10 um
    # ln(400 / 10) = 3.688879, + 0.50049, + 10 / 600 = 0.016667, sum 4.206036
    # mu0 / 2 pi x l = 2e-7 x 200e-6 = 4e-11 H, x 4.206036 = 168.2414 pH
    value = self_inductance(Bar((0, 0), (200, 0), 9, 1)) * 1e12
    assert value == pytest.approx(168.2414, rel=1e-5)
    assert self_inductance(Bar((5, 200), (5, 0), 9, 1)) * 1e12 == pytest.approx(168.2414, rel=1e-5)
    assert value != pytest.approx(2 * 168.2414, rel=0.05)


# TWO BARS
def test_mutual_inductance_of_equal_bars_side_by_side():
    # l = 200 um, w = 9 um, centres 50 um apart, d / w = 5.5556
    # ln GMD = ln 50 - (1 / (12 x 30.864) + 1 / (60 x 952.6) + ...) = 3.912023 - 0.002718, GMD = 49.8643 um
    # l / GMD = 4.010886, asinh = ln(4.010886 + 4.133667) = 2.097349
    # sqrt(1 + (GMD / l)^2) = 1.030612, GMD / l = 0.249321
    # 2.097349 - 1.030612 + 0.249321 = 1.316059, x 4e-11 H = 52.6424 pH
    a = Bar((0, 0), (200, 0), 9, 1)
    b = Bar((0, 50), (200, 50), 9, 1)
    assert mutual_inductance(a, b) * 1e12 == pytest.approx(52.6424, rel=1e-4)
    assert mutual_inductance(b, a) * 1e12 == pytest.approx(52.6424, rel=1e-4)


def test_mutual_inductance_of_offset_bars():
    # a on x = 0 to 100, b on x = 150 to 250, 20 um apart, w = 4 um
    # GMD = 20 exp(-(1 / 300 + 1 / 37500 + ...)) = 20 exp(-0.0033604) = 19.93291 um
    # F(u) = u asinh(u / GMD) - sqrt(u^2 + GMD^2)
    # F(50) = 82.5176 - 53.8268 = 28.6908
    # F(150) = 407.3694 - 151.3186 = 256.0508
    # F(250) = 805.9554 - 250.7934 = 555.1620
    # mu0 / 4 pi (F(50) - 2 F(150) + F(250)) = 1e-7 x 71.7512e-6 = 7.1751 pH
    a = Bar((0, 0), (100, 0), 4, 1)
    b = Bar((150, 20), (250, 20), 4, 1)
    assert mutual_inductance(a, b) * 1e12 == pytest.approx(7.1751, rel=1e-4)
    assert mutual_inductance(b, a) * 1e12 == pytest.approx(7.1751, rel=1e-4)
    along_y = (Bar((0, 0), (0, 100), 4, 1), Bar((-20, 150), (-20, 250), 4, 1))
    assert mutual_inductance(*along_y) * 1e12 == pytest.approx(7.1751, rel=1e-4)


def test_opposite_currents_and_perpendicular_bars():
    a = Bar((0, 0), (200, 0), 9, 1)
    b = Bar((200, 50), (0, 50), 9, 1)
    assert mutual_inductance(a, b) * 1e12 == pytest.approx(-52.6424, rel=1e-4)
    assert mutual_inductance(b, a) * 1e12 == pytest.approx(-52.6424, rel=1e-4)
    assert mutual_inductance(a.reversed(), b.reversed()) * 1e12 == pytest.approx(-52.6424, rel=1e-4)
    assert mutual_inductance(a, Bar((100, 10), (100, 200), 9, 1)) == 0.0
    assert mutual_inductance(Bar((100, 10), (100, 200), 9, 1), a) == 0.0


def test_mean_distance_of_strips():
    # a strip with itself: ln GMD = ln w - 3/2, GMD = 0.22313 w
    assert mean_distance(0, 30, 30) == pytest.approx(0.22313 * 30, rel=1e-4)
    # adjacent turns of the default coil, 30 um wide at a pitch of 32 um
    # ((2^2 ln 2 + 62^2 ln 62 - 2 x 32^2 ln 32) / 1800) - 1.5 = 3.372023, GMD = 29.1376 um
    assert mean_distance(32, 30, 30) == pytest.approx(29.1376, rel=1e-4)
    assert mean_distance(-32, 30, 30) == pytest.approx(29.1376, rel=1e-4)
    assert mean_distance(2000, 30, 30) == pytest.approx(2000, rel=1e-4)


# SQUARE LOOP
SQUARE = [Bar((0, 0), (200, 0), 9, 1), Bar((200, 0), (200, 200), 9, 1),
          Bar((200, 200), (0, 200), 9, 1), Bar((0, 200), (0, 0), 9, 1)]


def test_square_loop_against_a_hand_sum():
    # each side 168.2414 pH as in the single bar above
    # opposite sides 200 um apart with opposite currents, GMD = 200 exp(-0.00016882) = 199.96624 um
    # asinh(1.000169) - sqrt(1 + 0.999831^2) + 0.999831 = 0.881493 - 1.414094 + 0.999831 = 0.467230
    # M = -4e-11 x 0.467230 = -18.6892 pH, twice for each of the two pairs
    # 4 x 168.2414 - 4 x 18.6892 = 598.2088 pH
    assert total_inductance(SQUARE) * 1e12 == pytest.approx(598.2088, rel=1e-4)


def test_square_loop_near_the_round_wire_closed_form():
    # Grover's square of round wire, L = 2 mu0 a / pi (ln(a / r) - 0.524), with r giving the
    # bar's GMD: r = 0.2235 x 10 / exp(-1/4) = 2.8698 um
    # 8e-7 x 200e-6 x (ln(69.691) - 0.524) = 1.6e-10 x 3.720076 = 595.21 pH
    assert total_inductance(SQUARE) * 1e12 == pytest.approx(595.21, rel=0.01)


def test_segment_matrix_of_the_square_loop():
    # two sides a segment, perpendicular sides couple by nothing
    # L = 2 x 168.2414 = 336.4829 pH, M = 2 x -18.6892 = -37.3784 pH, k = -0.111085
    matrix = segment_matrix({"bottom right": SQUARE[:2], "top left": SQUARE[2:]})
    assert matrix.names == ("bottom right", "top left")
    assert matrix.inductance("top left") * 1e12 == pytest.approx(336.4829, rel=1e-4)
    assert matrix.mutual("bottom right", "top left") * 1e12 == pytest.approx(-37.3784, rel=1e-4)
    assert matrix.mutual("top left", "bottom right") * 1e12 == pytest.approx(-37.3784, rel=1e-4)
    assert matrix.coupling("top left", "bottom right") == pytest.approx(-0.111085, rel=1e-4)
    assert matrix.total() * 1e12 == pytest.approx(598.2088, rel=1e-4)
    with pytest.raises(GreenhouseError, match="no segment 'left'"):
        matrix.inductance("left")


def test_straight_runs_join_only_continuing_bars_on_one_metal():
    bars = [Bar((0, 0), (100, 0), 9, 1), Bar((100, 0), (150, 0), 9, 1), Bar((150, 0), (180, 0), 9, 0.5),
            Bar((180, 0), (180, 40), 9, 0.5), Bar((180, 40), (180, 10), 9, 0.5)]
    runs = straight_runs(bars)
    assert [(r.start, r.end) for r in runs] == [((0, 0), (150, 0)), ((150, 0), (180, 0)),
                                                 ((180, 0), (180, 40)), ((180, 40), (180, 10))]


# GARBLED INPUT
@pytest.mark.parametrize("start, end, width, thickness, message", [
    ((0, 0), (0, 0), 9, 1, "zero length"),
    ((0, 0), (100, 0), -9, 1, "width must be positive"),
    ((0, 0), (100, 0), 9, 0, "thickness must be positive"),
    ((0, 0), (100, 50), 9, 1, "diagonal"),
    ((0, 0), (100, math.nan), 9, 1, "not finite"),
    ((0,), (100, 0), 9, 1, "must be a point"),
    ((0, 0), (100, 0), "wide", 1, "must be a number"),
])
def test_garbled_bar_is_refused(start, end, width, thickness, message):
    with pytest.raises(GreenhouseError, match=message):
        Bar(start, end, width, thickness)


def test_garbled_record_is_refused():
    with pytest.raises(GreenhouseError, match="no bars"):
        total_inductance([])
    with pytest.raises(GreenhouseError, match="holds no bars"):
        segment_matrix({"p turn 0": []})
    info = dict(draw(REFERENCE).info)
    del info["centre_lines"]
    with pytest.raises(GreenhouseError, match="no centre lines"):
        winding_inductance(info)
    stretch = dict(part="turn 0", layer="met3", width_um=30.0, points_um=[[0, 0], [10, 0]])
    with pytest.raises(GreenhouseError, match="'met3'"):
        centre_line_bars([stretch])
    with pytest.raises(GreenhouseError, match="fewer than two points"):
        centre_line_bars([dict(stretch, layer="met5", points_um=[[0, 0]])])
    with pytest.raises(GreenhouseError, match="diagonal"):
        centre_line_bars([dict(stretch, layer="met5", points_um=[[0, 0], [10, 10]])])


# CENTRE LINES OF THE DRAWN COIL
SIZES = [
    CoilParams(turns=1, width=20, spacing=2, inner=100),
    REFERENCE,
    CoilParams(turns=2, width=40, spacing=4, inner=220),
    CoilParams(turns=3, width=20, spacing=4, inner=160),
    CoilParams(turns=4, width=20, spacing=2, inner=200),
]


@pytest.fixture(scope="module", params=SIZES, ids=lambda p: f"N{p.turns}_W{p.width:g}_S{p.spacing:g}")
def built(request, tmp_path_factory):
    views = generate(request.param, tmp_path_factory.mktemp("coil"))
    layout = db.Layout()
    layout.read(str(views["gds"]))
    return request.param, layout, json.loads(views["json"].read_text())


def steps(stretches):
    for stretch in stretches:
        points = stretch["points_um"]
        for start, end in zip(points, points[1:]):
            yield stretch, start, end


def corners(stretches):
    points = [stretches[0]["points_um"][0]] + [end for _, _, end in steps(stretches)]
    kept = [points[0]]
    for here, after in zip(points[1:], points[2:] + [None]):
        before = kept[-1]
        straight = after is not None and (before[0] == here[0] == after[0] or before[1] == here[1] == after[1])
        if not straight:
            kept.append(here)
    return kept


@pytest.mark.parametrize("net", ["p", "n"])
def test_centre_line_is_manhattan_continuous_and_ends_at_the_tap(built, net):
    params, _, info = built
    stretches = info["centre_lines"][net]
    for stretch in stretches:
        assert stretch["layer"] in ("met5", "met4")
        assert stretch["width_um"] == params.width
        assert len(stretch["points_um"]) >= 2
    for before, after in zip(stretches, stretches[1:]):
        assert before["points_um"][-1] == after["points_um"][0]
    for _, start, end in steps(stretches):
        assert (start[0] == end[0]) != (start[1] == end[1])

    assert stretches[0]["points_um"][0] == info["pins"][net]
    tap = stretches[-1]["points_um"][-1]
    left, right = sorted((link for link in info["links"] if "ct" in link["nets"]), key=lambda link: link["x_um"][0])
    assert tap == [info["pins"]["ct"][0], sum(left["y_um"]) / 2]
    assert left["x_um"][1] < tap[0] < right["x_um"][0]
    assert [s["part"] for s in stretches][:2] == ["lead", "turn 0"]
    assert [s["part"] for s in stretches][-2:] == ["link", "tap"]


@pytest.mark.parametrize("net", ["p", "n"])
def test_centre_line_lengths_against_the_record(built, net):
    # The record counts the lead from its far end, and the pin sits W/2 inside it. The centre
    # line runs W/2 beyond the link through the centre-tap strap to the axis. Jogs are counted
    # along their centre lines in both, and the layer changes at the inner edge of each via pad
    # as in the record, so the pads explain nothing further.
    # Default coil, half p: lead 106 - 15 = 91, turn 0 120 + 304 + 105.4 = 529.4,
    # crossing 31.6 + 32 + 61.6 = 125.2, turn 1 73.4 + 240 + 103 = 416.4, link 2, strap 15, 1179.0 um
    # Half n: 91 + 529.4, pads 15 + 15, 416.4 + 2 + 15, met5 1083.8 um, met4 16.6 + 32 + 46.6 = 95.2 um
    params, _, info = built
    length = {"met5": 0.0, "met4": 0.0}
    for stretch, start, end in steps(info["centre_lines"][net]):
        length[stretch["layer"]] += abs(end[0] - start[0]) + abs(end[1] - start[1])
    record = info["halves"][net]
    pin, strap = params.width / 2, params.width / 2
    assert length["met5"] == pytest.approx(record["met5_length_um"] - pin + strap, abs=1e-6)
    assert length["met4"] == pytest.approx(record["met4_length_um"], abs=1e-6)
    if net == "p" and params == REFERENCE:
        assert length["met5"] == pytest.approx(1179.0)
    if net == "n" and params == REFERENCE:
        assert (length["met5"], length["met4"]) == pytest.approx((1083.8, 95.2))


@pytest.mark.parametrize("net", ["p", "n"])
def test_centre_line_lies_on_the_drawn_metal(built, net):
    # every step grown by W/2 on each side must be drawn on its layer, except past a change of
    # layer, where the band of the old layer ends at the inner edge of the via pad
    params, layout, info = built
    half = round(params.width / 2 * 1000)
    regions = {name: db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*gds))).merged()
               for name, gds in GDS.items()}
    stretches = info["centre_lines"][net]
    layers = [None] + [s["layer"] for s in stretches] + [None]
    for index, stretch in enumerate(stretches):
        points = [[round(v * 1000) for v in point] for point in stretch["points_um"]]
        for step, (start, end) in enumerate(zip(points, points[1:])):
            axis = 0 if start[0] != end[0] else 1
            low, high = sorted((start, end), key=lambda point: point[axis])
            box = [low[0] - half, low[1] - half, high[0] + half, high[1] + half]
            first = step == 0 and layers[index] not in (None, stretch["layer"])
            last = step == len(points) - 2 and layers[index + 2] not in (None, stretch["layer"])
            for point, changes in ((start, first), (end, last)):
                if changes:
                    box[axis if point is low else axis + 2] = point[axis]
            band = db.Region(db.Box(*box))
            assert (band - regions[stretch["layer"]]).is_empty(), f"{stretch['part']} leaves {stretch['layer']}"

    changes = [after["points_um"][0] for before, after in zip(stretches, stretches[1:])
               if before["layer"] != after["layer"]]
    unders = [c for c in info["crossings"] if c["under"] == net]
    assert len(changes) == 2 * len(unders)
    for x, y in changes:
        square = db.Region(db.Box(round(x * 1000) - half, round(y * 1000) - half,
                                  round(x * 1000) + half, round(y * 1000) + half))
        assert not (square & regions["via4"]).is_empty()


def test_halves_are_mirror_images(built):
    _, _, info = built
    p = corners(info["centre_lines"]["p"])
    n = corners(info["centre_lines"]["n"])
    assert [[-x, y] for x, y in p] == n


# GREENHOUSE AGAINST THE CURRENT SHEET
# Figures from python3 -m becket_coil.inductor.greenhouse with the sizes' -D values.
COMPARED = [
    pytest.param(REFERENCE, id="N2_W30_S2",
                 marks=pytest.mark.xfail(strict=True, reason="Greenhouse 1.8550 nH against the current sheet "
                                                             "1.9569 nH, -5.21 %")),
    pytest.param(CoilParams(turns=3, width=20, spacing=4, inner=160), id="N3_W20_S4"),
    pytest.param(CoilParams(turns=2, width=40, spacing=2, inner=260), id="N2_W40_S2",
                 marks=pytest.mark.xfail(strict=True, reason="Greenhouse 2.2850 nH against the current sheet "
                                                             "2.4084 nH, -5.13 %")),
]


@pytest.mark.parametrize("params", COMPARED)
def test_greenhouse_agrees_with_the_current_sheet(params):
    greenhouse = winding_inductance(draw(params).info)
    sheet = coil_inductance(params)
    assert abs(greenhouse / sheet - 1) <= 0.05, f"Greenhouse {greenhouse * 1e9:.4f} nH, current sheet {sheet * 1e9:.4f} nH"


def test_default_coil_figures():
    # python3 -m becket_coil.inductor.greenhouse, default coil: 1.8550 nH between the terminals,
    # 1.9361 nH pin to pin, against 1.9569 nH of the current sheet
    info = draw(REFERENCE).info
    assert winding_inductance(info) * 1e9 == pytest.approx(1.8550, rel=1e-4)
    assert port_inductance(info) * 1e9 == pytest.approx(1.9361, rel=1e-4)


def test_segment_matrix_of_the_default_coil():
    info = draw(REFERENCE).info
    segments = coil_segments(info, leads=False)
    assert list(segments)[:3] == ["p turn 0", "p crossing 0", "p turn 1"]
    assert list(segments)[-3:] == ["n turn 1", "n crossing 0", "n turn 0"]
    matrix = segment_matrix(segments)
    for a in matrix.names:
        assert matrix.inductance(a) > 0
        for b in matrix.names:
            assert matrix.mutual(a, b) == matrix.mutual(b, a)
            if a != b:
                assert -1 < matrix.coupling(a, b) < 1
    bars = [bar for _, bar in coil_path(info, leads=False)]
    assert matrix.total() == pytest.approx(total_inductance(bars), rel=1e-12)
    # splitting the straight runs at every part, down to the 2 um links, adds 0.47 %
    # (1.8638 nH against 1.8550 nH, segment_matrix against winding_inductance)
    assert matrix.total() / winding_inductance(info) - 1 == pytest.approx(0.0047, abs=0.001)


def test_command_line(capsys):
    assert main(["-D", "width=30", "-D", "inner=210"]) == 0
    output = capsys.readouterr().out
    assert "1.8550 nH" in output and "1.9569 nH" in output and "-5.21 %" in output
    assert main(["-D", "turns=0"]) == 2
    assert "turns must be at least 1" in capsys.readouterr().err
