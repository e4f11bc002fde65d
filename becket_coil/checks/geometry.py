import argparse
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from becket_coil import kit

LAYERS = kit.GDS_LAYERS
RING_LAYERS = ("tap", "li", "met1")
FIGURES = ("n_turns", "width_um", "spacing_um", "inner_um", "odm_um", "crossunders", "vias_min_per_end",
           "ring_distance_um", "ring_slits")


class InputError(Exception):
    pass


@dataclass
class Result:
    figures: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems

    def lines(self):
        return [f"{name} = {self.figures.get(name, 'not recovered')}" for name in FIGURES]


def um(nm):
    return f"{nm / 1000:.4f}".rstrip("0").rstrip(".")


def layer_name(name):
    number, datatype = LAYERS[name]
    return f"{name} ({number}/{datatype})"


# INPUTS
def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: not a readable GDS ({str(error).splitlines()[0]})") from None
    tops = list(layout.top_cells())
    if not tops:
        raise InputError(f"{path}: the GDS holds no cell")
    if len(tops) > 1:
        raise InputError(f"{path}: the GDS holds several top cells ({', '.join(c.name for c in tops)}), expected one")
    scale = layout.dbu * 1000
    if round(scale) < 1 or abs(scale - round(scale)) > 1e-9:
        raise InputError(f"{path}: database unit {layout.dbu:g} um is not a whole number of nm")
    return layout, tops[0]


def _field(record, dotted, path):
    value = record
    for key in dotted.split("."):
        if isinstance(value, list) and key.isdigit() and int(key) < len(value):
            value = value[int(key)]
        elif isinstance(value, dict) and key in value:
            value = value[key]
        else:
            raise InputError(f"{path}: '{dotted}' is missing")
    return value


def _list(record, dotted, path):
    value = _field(record, dotted, path)
    if not isinstance(value, list):
        raise InputError(f"{path}: '{dotted}' is not a list")
    return value


def _number(record, dotted, path):
    value = _field(record, dotted, path)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(f"{path}: '{dotted}' is {value!r}, not a number")
    return value


def _nm(record, dotted, path):
    return round(_number(record, dotted, path) * 1000)


def read_expected(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such JSON file")
    try:
        record = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise InputError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(record, dict):
        raise InputError(f"{path}: expected a JSON object, not {type(record).__name__}")

    turns = _number(record, "params.turns", path)
    if turns != int(turns):
        raise InputError(f"{path}: 'params.turns' is {turns!r}, not a whole number")
    expected = dict(
        n_turns=int(turns),
        width=_nm(record, "params.width", path),
        spacing=_nm(record, "params.spacing", path),
        inner=_nm(record, "params.inner", path),
        odm=_nm(record, "odm_um", path),
    )

    crossings = _list(record, "crossings", path)
    vias = []
    for index, crossing in enumerate(crossings):
        counts = crossing.get("vias") if isinstance(crossing, dict) else None
        if (not isinstance(counts, list) or len(counts) != 2
                or not all(isinstance(c, int) and not isinstance(c, bool) for c in counts)):
            raise InputError(f"{path}: 'crossings[{index}].vias' is not a pair of via counts")
        vias += counts
    expected.update(crossunders=len(crossings), vias=sorted(vias),
                    ring_distance=_nm(record, "ring.distance_um", path))

    # central zone of crossings, centre-tap links and port leads, left out of the side strips
    # The other links only mark the met5 of a band, so the slices measure through them.
    reaches = [_nm(record, f"crossings.{index}.half_length_um", path) for index in range(len(crossings))]
    for index, link in enumerate(_list(record, "links", path)):
        nets = link.get("nets") if isinstance(link, dict) else None
        if not isinstance(nets, list):
            raise InputError(f"{path}: 'links[{index}].nets' is not a list of nets")
        if "ct" in nets:
            reaches += [abs(_nm(record, f"links.{index}.x_um.{end}", path)) for end in (0, 1)]
    pins = _field(record, "pins", path)
    if not isinstance(pins, dict) or not pins:
        raise InputError(f"{path}: 'pins' is not a table of pin positions")
    reaches += [abs(_nm(record, f"pins.{name}.0", path)) + expected["width"] // 2 for name in pins]
    expected["zone"] = max(reaches)
    return expected


# WINDING
FINE = 2  # measuring units per nm, so that a cut midway between two vertices stays on the grid
SIDES = (("left", -1, "x"), ("right", 1, "x"), ("bottom", -1, "y"), ("top", 1, "y"))  # name, outward, across
CORNERS = (("bottom-left", -1, -1), ("bottom-right", 1, -1), ("top-left", -1, 1), ("top-right", 1, 1))


@dataclass
class Slice:
    side: str
    start: int  # along the side, in FINE units
    stop: int
    bands: list  # (outer, inner) distance of each band from the centre in FINE units, outermost first


def fine_um(value):
    return um(value / FINE)


def fine_nm(value):
    return value // FINE if value % FINE == 0 else value / FINE


def predominant(samples):
    """The value found over the greatest length; a tie goes to the smaller value."""
    totals = {}
    for value, length in samples:
        totals[value] = totals.get(value, 0) + length
    return min(totals, key=lambda value: (-totals[value], value)) if totals else None


def opening(region):
    """Half size of the largest square about the origin that is free of region.

    Edges are taken by their extents, which is exact for Manhattan shapes and errs small otherwise.
    """
    def nearest(low, high):
        return 0 if low <= 0 <= high else min(abs(low), abs(high))

    return min(max(nearest(box.left, box.right), nearest(box.bottom, box.top))
               for box in (edge.bbox() for edge in region.edges().each()))


def slice_sides(region, zone, corner, far):
    """Cut each side's straight strip across midway between every pair of neighbouring vertex coordinates.

    The strip of a side runs between the corners of the inner opening and from the central zone out past
    every shape. On the top and bottom it leaves out the central zone, which holds the crossings, leads and
    links. Between two neighbouring vertex coordinates the cross-section of a Manhattan strip is constant,
    so these cuts give every width and gap with no sampling.
    """
    slices = []
    for side, outward, across in SIDES:
        spans = [(-corner, corner)] if across == "x" else [(-corner, -zone), (zone, corner)]
        first, last = sorted((outward * zone, outward * far))
        for start, stop in spans:
            box = db.Box(first, start, last, stop) if across == "x" else db.Box(start, first, stop, last)
            strip = region & db.Region(box)
            stops = {start, stop}
            for edge in strip.edges().each():
                for point in (edge.p1, edge.p2):
                    stops.add(point.y if across == "x" else point.x)
            stops = sorted(stops)
            for low, high in zip(stops, stops[1:]):
                middle = (low + high) // 2
                line = db.Edge(first, middle, last, middle) if across == "x" else db.Edge(middle, first, middle, last)
                bands = []
                for piece in (db.Edges([line]) & strip).merged().each():
                    ends = [outward * (point.x if across == "x" else point.y) for point in (piece.p1, piece.p2)]
                    bands.append((max(ends), min(ends)))
                slices.append(Slice(side, low, high, sorted(bands, reverse=True)))
    return slices


def square_winding(turns, width, spacing, inside):
    """Ideal square winding, built outwards from the inner opening's half size."""
    region = db.Region()
    for turn in range(turns):
        low = inside + turn * (width + spacing)
        high = low + width
        region += db.Region(db.Box(-high, -high, high, high)) - db.Region(db.Box(-low, -low, low, low))
    return region.merged()


def _side_findings(piece, expected, drawn):
    """What one slice shows that neither the record nor the winding's own figures explain."""
    findings = []
    count = len(piece.bands)
    if piece.bands and 2 * piece.bands[0][0] not in (FINE * expected["odm"], FINE * drawn["odm"]):
        findings.append(("outer", -1, piece.bands[0][0]))
    if count not in (expected["n_turns"], drawn["turns"]):
        # with a band too many or too few the turns cannot be told apart
        return findings + [("count", -1, count)]
    for turn, (outer, inner) in enumerate(piece.bands):
        if outer - inner not in (FINE * expected["width"], FINE * drawn["width"]):
            findings.append(("width", turn, outer - inner))
    for turn, (outer_band, inner_band) in enumerate(zip(piece.bands, piece.bands[1:])):
        gap = outer_band[1] - inner_band[0]
        if gap not in (FINE * expected["spacing"], FINE * drawn["spacing"]):
            findings.append(("gap", turn, gap))
    return findings


def _runs(slices, findings_of):
    """Join neighbouring slices of a side that show the same finding into one range."""
    runs, open_runs = [], {}
    for piece in slices:
        found = {(piece.side,) + finding for finding in findings_of(piece)}
        for key in list(open_runs):
            if key not in found or open_runs[key][1] != piece.start:
                runs.append((key,) + open_runs.pop(key))
        for key in found:
            start = open_runs[key][0] if key in open_runs else piece.start
            open_runs[key] = (start, piece.stop)
    runs += [(key,) + span for key, span in open_runs.items()]
    sides = [side for side, _, _ in SIDES]
    kinds = ("count", "outer", "width", "gap")
    return sorted(runs, key=lambda run: (sides.index(run[0][0]), run[1], kinds.index(run[0][1]), run[0][2]))


def check_sides(slices, expected, drawn, result):
    for (side, kind, turn, value), start, stop in _runs(slices, lambda piece: _side_findings(piece, expected, drawn)):
        along = "y" if side in ("left", "right") else "x"
        where = f"{along} {fine_um(start)} to {fine_um(stop)} um"
        if kind == "count":
            crossing = f"{value} band crosses" if value == 1 else f"{value} bands cross"
            result.problems.append(f"on the {side} side at {where}, {crossing}, expected {expected['n_turns']}")
        elif kind == "outer":
            result.problems.append(f"on the {side} side, the outer edge is {fine_um(value)} um from the centre at "
                                   f"{where}, recorded ODM / 2 = {um(expected['odm'] / 2)} um")
        elif kind == "width":
            result.problems.append(f"on the {side} side, turn {turn} is {fine_um(value)} um wide at {where}, "
                                   f"recorded {um(expected['width'])} um")
        else:
            result.problems.append(f"on the {side} side, the gap between turns {turn} and {turn + 1} is "
                                   f"{fine_um(value)} um at {where}, recorded {um(expected['spacing'])} um")


def check_corners(region, ideal, corner, far, result):
    for name, x_sign, y_sign in CORNERS:
        xs = sorted((x_sign * corner, x_sign * far))
        ys = sorted((y_sign * corner, y_sign * far))
        box = db.Box(xs[0], ys[0], xs[1], ys[1])
        difference = (region ^ ideal) & db.Region(box)
        if difference.is_empty():
            continue
        extent = difference.bbox()
        area = difference.area() / FINE ** 2 / 1e6
        result.problems.append(f"in the {name} corner, {area:.6g} um2 of met5 differs from a square winding of "
                               f"the recovered N, W, S and l_in, within x {fine_um(extent.left)} to "
                               f"{fine_um(extent.right)} um, y {fine_um(extent.bottom)} to {fine_um(extent.top)} um")


def recover_winding(met5, expected, result):
    if met5.is_empty():
        result.problems.append(f"no {layer_name('met5')} shapes, so there is no winding to check")
        return None

    # the central zone holds the crossings and leads, so the sides are measured outside it
    bounds = met5.bbox()
    central = db.Region(db.Box(-expected["zone"], bounds.bottom, expected["zone"], bounds.top))
    outside = met5 - central
    if outside.is_empty():
        result.problems.append(f"no met5 outside the central zone (|x| < {um(expected['zone'])} um), "
                               "so there is no winding to check")
        return None

    # strips and cuts in FINE units
    fine = met5.transformed(db.ICplxTrans(float(FINE)))
    zone = FINE * expected["zone"]
    corner = opening(outside.transformed(db.ICplxTrans(float(FINE))))
    far = FINE * (max(abs(bounds.left), abs(bounds.right), abs(bounds.bottom), abs(bounds.top)) + 1)
    slices = slice_sides(fine, zone, corner, far)

    box = outside.bbox()
    odm = box.width()
    result.figures["odm_um"] = um(odm)
    if box.height() != odm:
        result.problems.append(f"the winding is {um(box.height())} um tall and {um(odm)} um wide, not square")
    if box.center() != db.Point(0, 0):
        result.problems.append(f"the winding is centred at ({um(box.center().x)}, {um(box.center().y)}) um, "
                               "not at the origin")

    # figures found over the greatest length of the sides
    crossed = [piece for piece in slices if piece.bands]
    if not crossed:
        result.problems.append("no met5 crosses any side of the winding between the corners")
        return None
    turns = predominant((len(piece.bands), piece.stop - piece.start) for piece in crossed)
    result.figures["n_turns"] = turns
    width = predominant((outer - inner, piece.stop - piece.start) for piece in crossed for outer, inner in piece.bands)
    result.figures["width_um"] = fine_um(width)
    inside = predominant((piece.bands[-1][1], piece.stop - piece.start) for piece in crossed)
    inner = 2 * inside
    result.figures["inner_um"] = fine_um(inner)

    if turns > 1:
        spacing = predominant((outer_band[1] - inner_band[0], piece.stop - piece.start) for piece in crossed
                              for outer_band, inner_band in zip(piece.bands, piece.bands[1:]))
    else:
        # one turn has no gap, so S is read from the opening between the port leads (W + 2 S)
        cut = db.Box(box.left, box.bottom - 2, box.right, box.bottom - 1)
        leads = sorted((p.bbox() for p in (met5 & db.Region(cut)).merged().each()), key=lambda b: b.left)
        if len(leads) != 2:
            result.problems.append("one turn, and no pair of port leads below it to recover S from")
            return None
        spacing = (FINE * (leads[1].left - leads[0].right) - width) // 2
    result.figures["spacing_um"] = fine_um(spacing)

    formula = FINE * odm - 2 * turns * width - 2 * (turns - 1) * spacing
    if inner != formula:
        result.problems.append(f"the innermost turn gives l_in = {fine_um(inner)} um, but ODM - 2 N W - 2 (N - 1) S "
                               f"gives {fine_um(formula)} um")

    drawn = dict(turns=turns, width=fine_nm(width), spacing=fine_nm(spacing), inner=fine_nm(inner), odm=odm, box=box)
    check_sides(slices, expected, drawn, result)
    check_corners(fine, square_winding(turns, width, spacing, inside), corner, far, result)
    return drawn


# CROSSUNDERS
def recover_crossunders(met4, via4, met5, result):
    ends = []
    for index, piece in enumerate(sorted(met4.each(), key=lambda p: (p.bbox().bottom, p.bbox().left)), 1):
        box = piece.bbox()
        where = (f"crossunder {index} (met4 x {um(box.left)} to {um(box.right)} um, "
                 f"y {um(box.bottom)} to {um(box.top)} um)")
        vias = via4.interacting(db.Region(piece))
        along_x = box.width() >= box.height()
        middle = box.center().x if along_x else box.center().y
        counts = [0, 0]
        for via in vias.each():
            centre = via.bbox().center()
            counts[(centre.x if along_x else centre.y) > middle] += 1
        ends += counts
        if counts == [0, 0]:
            result.problems.append(f"{where} has no via4 array at either end")
        elif 0 in counts:
            result.problems.append(f"{where} has a via4 array at one end only")
        elif counts[0] != counts[1]:
            ends_named = ("left", "right") if along_x else ("bottom", "top")
            result.problems.append(f"{where} has {counts[0]} via4 at its {ends_named[0]} end and {counts[1]} at "
                                   f"its {ends_named[1]} end")
        if not (vias - met5).is_empty():
            result.problems.append(f"{where} has via4 that does not land on met5")
    stray = via4.not_interacting(met4)
    if not stray.is_empty():
        count = stray.count()
        result.problems.append(f"{count} via4 {'lies' if count == 1 else 'lie'} outside every met4 crossunder")
    result.figures["crossunders"] = met4.count()
    result.figures["vias_min_per_end"] = min(ends) if ends else "none"
    return ends


# GUARD RING
def _around(polygon, box):
    return (db.Region(box) - db.Region(polygon)).is_empty()


def ring_slits(ring, box, bridge):
    """Slits of a ring layer around box, or None when the layer does not go round it.

    A break of up to 2 * bridge is taken as a slit. A longer one leaves a side open, so the layer
    does not surround the winding at all.
    """
    if any(_around(hole, box) for hole in ring.holes().each()):
        return 0
    closed = ring.sized(bridge).sized(-bridge)
    for hull in closed.each():
        if any(_around(hole, box) for hole in db.Region(hull).holes().each()):
            return (ring & db.Region(hull)).merged().count()
    return None


def ring_distance(ring, box):
    if not (ring & db.Region(box)).is_empty():
        return 0
    nearest = None
    for polygon in ring.each():
        for edge in polygon.each_edge():
            extent = edge.bbox()
            dx = max(box.left - extent.right, extent.left - box.right, 0)
            dy = max(box.bottom - extent.top, extent.bottom - box.top, 0)
            distance = max(dx, dy)
            nearest = distance if nearest is None else min(nearest, distance)
    return nearest


def check_ring(regions, winding, result):
    for name in RING_LAYERS + ("psdm", "licon", "mcon"):
        if regions[name].is_empty():
            result.problems.append(f"no {layer_name(name)} shapes, so the guard ring is missing on {name}")
    if not regions["tap"].is_empty() and not (regions["tap"] - regions["psdm"]).is_empty():
        result.problems.append("tap lies outside psdm, so the guard ring is not a p+ tap")
    if winding is None:
        result.problems.append("the guard ring was not checked, because the winding could not be recovered")
        return None

    box, width = winding["box"], round(winding["width"])
    slits = {}
    for name in RING_LAYERS:
        if regions[name].is_empty():
            continue
        count = ring_slits(regions[name], box, width)
        if count is None:
            result.problems.append(f"the guard ring on {name} does not surround the winding")
        elif count == 0:
            result.problems.append(f"the guard ring is closed on {name}, so it is a shorted turn around the coil")
        elif count > 1:
            result.problems.append(f"the guard ring has {count} slits on {name}, expected exactly one")
        slits[name] = count
    if slits and len(set(slits.values())) == 1 and None not in slits.values():
        result.figures["ring_slits"] = next(iter(slits.values()))
    elif slits:
        result.figures["ring_slits"] = ", ".join(f"{name} {count}" for name, count in slits.items())

    stack = db.Region()
    for name in RING_LAYERS:
        stack += regions[name]
    stack.merge()
    if stack.is_empty():
        return None
    if len(slits) == len(RING_LAYERS) and all(count == 1 for count in slits.values()) \
            and ring_slits(stack, box, width) == 0:
        result.problems.append("the slits in tap, li and met1 do not overlap, so the stacked ring is closed")
    distance = ring_distance(stack, box)
    result.figures["ring_distance_um"] = um(distance)
    if distance < 2 * width:
        result.problems.append(f"the guard ring is {um(distance)} um from the winding, less than "
                               f"2 W = {um(2 * width)} um")
    return distance


# CHECK
def check(gds, expect):
    layout, top = read_layout(gds)
    expected = read_expected(expect)
    to_nm = db.ICplxTrans(float(round(layout.dbu * 1000)))

    regions = {name: db.Region(top.begin_shapes_rec(layout.layer(*pair))).transformed(to_nm).merged()
               for name, pair in LAYERS.items()}
    result = Result()
    winding = recover_winding(regions["met5"], expected, result)
    ends = recover_crossunders(regions["met4"], regions["via4"], regions["met5"], result)
    distance = check_ring(regions, winding, result)

    # COMPARISON WITH THE RECORD
    drawn = {}
    if winding:
        drawn.update(n_turns=winding["turns"], width=winding["width"], spacing=winding["spacing"],
                     inner=winding["inner"], odm=winding["odm"])
        if regions["met4"].count() != winding["turns"] - 1:
            result.problems.append(f"{regions['met4'].count()} met4 crossunders for N = {winding['turns']} turns, "
                                   f"expected {winding['turns'] - 1}")
    drawn.update(crossunders=regions["met4"].count(), vias=sorted(ends))
    if distance is not None:
        drawn["ring_distance"] = distance
    labels = dict(n_turns="n_turns", width="width W", spacing="spacing S", inner="l_in", odm="ODM",
                  crossunders="crossunders", vias="via4 per crossunder end", ring_distance="ring distance")
    for key, value in drawn.items():
        want = expected[key]
        if value == want:
            continue
        if key in ("width", "spacing", "inner", "odm", "ring_distance"):
            value, want = f"{um(value)} um", f"{um(want)} um"
        result.problems.append(f"{labels[key]} differs: drawn {value}, recorded {want}")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Recover the inductor's geometry from its GDS and compare it "
                                                 "with the generator's record")
    parser.add_argument("gds")
    parser.add_argument("--expect", required=True, metavar="JSON", help="the generator's ind_diff.json")
    args = parser.parse_args(argv)
    try:
        result = check(args.gds, args.expect)
    except InputError as error:
        print(f"geometry: {error}", file=sys.stderr)
        return 2
    for line in result.lines():
        print(line)
    for problem in result.problems:
        print(f"geometry: {problem}", file=sys.stderr)
    if result.passed:
        print(f"geometry: {args.gds} matches {args.expect}")
        return 0
    print(f"geometry: FAIL, {len(result.problems)} problem(s) in {args.gds}", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
