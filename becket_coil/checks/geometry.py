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
OPTION_FIGURES = ("shunt_pieces", "shunt_vias", "shield_fingers", "shield_ties")  # printed only when found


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
        return ([f"{name} = {self.figures.get(name, 'not recovered')}" for name in FIGURES]
                + [f"{name} = {self.figures[name]}" for name in OPTION_FIGURES if name in self.figures])


def um(nm):
    return f"{nm / 1000:.4f}".rstrip("0").rstrip(".")


def layer_name(name):
    number, datatype = LAYERS[name]
    return f"{name} ({number}/{datatype})"


def span(box):
    return f"x {um(box.left)} to {um(box.right)} um, y {um(box.bottom)} to {um(box.top)} um"


def square(half):
    return db.Region(db.Box(-half, -half, half, half))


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
    expected["window"] = max(reaches, default=0)
    expected["tap_links"] = []
    for index, link in enumerate(_list(record, "links", path)):
        nets = link.get("nets") if isinstance(link, dict) else None
        if not isinstance(nets, list):
            raise InputError(f"{path}: 'links[{index}].nets' is not a list of nets")
        if "ct" in nets:
            xs = [_nm(record, f"links.{index}.x_um.{end}", path) for end in (0, 1)]
            ys = [_nm(record, f"links.{index}.y_um.{end}", path) for end in (0, 1)]
            reaches += [abs(x) for x in xs]
            expected["tap_links"].append(db.Box(min(xs), min(ys), max(xs), max(ys)))
    pins = _field(record, "pins", path)
    if not isinstance(pins, dict) or not pins:
        raise InputError(f"{path}: 'pins' is not a table of pin positions")
    reaches += [abs(_nm(record, f"pins.{name}.0", path)) + expected["width"] // 2 for name in pins]
    expected["zone"] = max(reaches)

    expected["shunt"] = _shunt(record, path)
    expected["shield"] = _shield(record, path)
    return expected


def _option(record, name, path):
    value = _field(record, name, path)
    if value is not None and not isinstance(value, dict):
        raise InputError(f"{path}: '{name}' is {value!r}, neither null nor a table")
    return value


def _positive(record, dotted, path):
    value = _nm(record, dotted, path)
    if value <= 0:
        raise InputError(f"{path}: '{dotted}' is {value / 1000:g}, not a positive length")
    return value


def _shunt(record, path):
    if _option(record, "shunt", path) is None:
        return None
    vias = _field(record, "shunt.vias", path)
    if isinstance(vias, bool) or not isinstance(vias, int) or vias < 0:
        raise InputError(f"{path}: 'shunt.vias' is {vias!r}, not a count of via4")
    rects = db.Region()
    for index in range(len(_list(record, "shunt.rects_um", path))):
        if len(_list(record, f"shunt.rects_um.{index}", path)) != 4:
            raise InputError(f"{path}: 'shunt.rects_um.{index}' is not [left, bottom, right, top]")
        rects.insert(db.Box(*(_nm(record, f"shunt.rects_um.{index}.{corner}", path) for corner in range(4))))
    return dict(gap=_positive(record, "shunt.gap_um", path), pitch=_positive(record, "params.shunt_via_pitch", path),
                vias=vias, rects=rects.merged())


def _shield(record, path):
    if _option(record, "shield", path) is None:
        return None
    return {name: _positive(record, f"shield.{name}_um", path)
            for name in ("finger", "slot", "extent", "rib_edge", "rib")}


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


# MET4
def turn_bands(turns, width, spacing, inner):
    """Inner and outer half size of every turn's band, outermost first."""
    bands = []
    for turn in range(turns):
        low = round(inner / 2 + (turns - 1 - turn) * (width + spacing))
        bands.append((low, low + round(width)))
    return bands


def sort_met4(met4, bands, window, result):
    """A crossunder joins two turn bands at a crossing. Every other met4 must lie under a single band."""
    rings = [square(high) - square(low) for low, high in bands]
    bounds = met4.bbox()
    central = db.Region(db.Box(-window, bounds.bottom, window, bounds.top)) if window else db.Region()
    crossunders, pieces = [], []
    for polygon in sorted(met4.each(), key=lambda p: (p.bbox().bottom, p.bbox().left)):
        shape = db.Region(polygon)
        under = [turn for turn, ring in enumerate(rings) if not (shape & ring).is_empty()]
        if len(under) > 1 and not (shape & central).is_empty():
            crossunders.append(shape)
        elif len(under) > 1:
            result.problems.append(f"met4 at {span(shape.bbox())} joins turns {under[0]} and {under[-1]} away from "
                                   "every crossing")
        elif under:
            pieces.append((under[0], shape))
        else:
            result.problems.append(f"met4 at {span(shape.bbox())} lies under no turn of the winding")
    return crossunders, pieces, central


# CROSSUNDERS
def recover_crossunders(crossunders, central, met4, via4, met5, shunt_found, result):
    ends, cores, joined = [], [], db.Region()
    for index, shape in enumerate(crossunders, 1):
        core = (shape & central).merged()
        box = core.bbox()
        where = (f"crossunder {index} (met4 x {um(box.left)} to {um(box.right)} um, "
                 f"y {um(box.bottom)} to {um(box.top)} um)")
        beyond = shape - central
        if not beyond.is_empty():
            joined += beyond
            result.problems.append(f"{where} runs on past its crossing window (|x| <= {um(central.bbox().right)} um) "
                                   f"into met4 at {span(beyond.bbox())}, so the shunt winding joins it and would hide "
                                   "an opened crossunder from LVS")
        vias = via4.interacting(core)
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
        cores.append(core)
    stray = via4.not_interacting(met4)
    if not stray.is_empty():
        count = stray.count()
        result.problems.append(f"{count} via4 {'lies' if count == 1 else 'lie'} outside every met4 crossunder"
                               + (" and shunt piece" if shunt_found else ""))
    result.figures["crossunders"] = len(crossunders)
    result.figures["vias_min_per_end"] = min(ends) if ends else "none"
    return ends, cores, joined


# SHUNT WINDING
def _along(box, width):
    """Axis of the band that a link interrupts, found from the link being W wide across it."""
    if box.height() == width and box.width() != width:
        return "x"
    if box.width() == width and box.height() != width:
        return "y"
    return "xy"


def _spans(intervals):
    merged = []
    for low, high in sorted(intervals):
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    return merged


def check_runs(where, piece, vias, band, pitch, result):
    """via4 along every straight run of a shunt piece, corners left out.

    The generator puts a block at both ends of a run and spreads the rest so that neighbouring blocks
    start at most one pitch apart, so an end block missing leaves more than half a pitch bare. A run with no via4 passes only when it is no longer than a pitch,
    because it is then tied through its corner.
    """
    low, high = band
    strips = (("bottom", db.Box(-low, -high, low, -low), "x"), ("top", db.Box(-low, low, low, high), "x"),
              ("left", db.Box(-high, -low, -low, low), "y"), ("right", db.Box(low, -low, high, low), "y"))
    for side, strip, axis in strips:
        for run in (piece & db.Region(strip)).merged().each():
            box = run.bbox()
            start, stop = (box.left, box.right) if axis == "x" else (box.bottom, box.top)
            spans = _spans(((via.bbox().left, via.bbox().right) if axis == "x" else (via.bbox().bottom, via.bbox().top))
                           for via in vias.interacting(db.Region(run)).each())
            if not spans:
                if stop - start > pitch:
                    result.problems.append(f"{where} has no via4 along its {side} run, {axis} {um(start)} to "
                                           f"{um(stop)} um")
                continue
            for end, distance in ((start, spans[0][0] - start), (stop, stop - spans[-1][1])):
                if distance > pitch / 2:
                    result.problems.append(f"{where} has no via4 within half the recorded pitch of {um(pitch)} um "
                                           f"of its end at {axis} = {um(end)} um on the {side} side")
            for (_, left), (right, _) in zip(spans, spans[1:]):
                if right - left > pitch:
                    result.problems.append(f"{where} has via4 {um(right - left)} um apart on the {side} side at "
                                           f"{axis} {um(left)} to {um(right)} um, more than the recorded pitch "
                                           f"of {um(pitch)} um")


def _shortfall(piece, obstacle, axis, gap):
    """Distance along the band from a shunt piece to an obstacle, or None when it is the gap or more."""
    grown = obstacle.sized(db.Vector(gap if "x" in axis else 0, gap if "y" in axis else 0))
    near = piece & grown
    if near.is_empty():
        return None
    if not (piece & obstacle).is_empty():
        return 0
    reach, box = near.bbox(), obstacle.bbox()
    dx = max(reach.left - box.right, box.left - reach.right, 0)
    dy = max(reach.bottom - box.top, box.bottom - reach.top, 0)
    return max(dx, dy)


def check_shunt(pieces, cores, joined, regions, expected, bands, width, result):
    shunt = expected["shunt"]
    drawn = joined.dup()
    for _, piece in pieces:
        drawn += piece
    vias = regions["via4"].interacting(drawn)
    if pieces or shunt:
        result.figures["shunt_pieces"] = len(pieces)
        result.figures["shunt_vias"] = vias.count()
    if shunt is None:
        if pieces:
            result.problems.append(f"{len(pieces)} met4 piece{'s lie' if len(pieces) > 1 else ' lies'} under a "
                                   f"single turn, within {span(drawn.bbox())}, but the record has no shunt winding")
        return
    if not pieces:
        result.problems.append("the record has a met4 shunt winding, but no met4 lies under a single turn")
        return

    # obstacles the shunt must stop short of, with the axis of their band
    obstacles = []
    for index, core in enumerate(cores, 1):
        centre = core.bbox().center()
        obstacles.append((f"crossunder {index}", core, "x" if abs(centre.y) >= abs(centre.x) else "y"))
    if regions["met5_res"].is_empty():
        result.problems.append(f"no {layer_name('met5_res')} shapes, so the shunt's gap to the links cannot be checked")
    for link in regions["met5_res"].each():
        box = link.bbox()
        obstacles.append((f"the rm5 link at {span(box)}", db.Region(link), _along(box, width)))
    links = expected["tap_links"]
    if not links:
        result.problems.append("the record has no centre-tap link, so the shunt's gap to the centre-tap strap "
                               "cannot be checked")
    else:
        strap = db.Region()
        for box in links:
            strap.insert(box)
        reach = strap.bbox()
        axis = "x" if all(box.bottom == reach.bottom and box.top == reach.top for box in links) else \
            "y" if all(box.left == reach.left and box.right == reach.right for box in links) else "xy"
        obstacles.append(("the centre-tap strap", db.Region(reach) - strap, axis))

    gap = shunt["gap"]
    for index, (turn, piece) in enumerate(pieces, 1):
        where = f"shunt piece {index} (met4 {span(piece.bbox())})"
        outside = piece - regions["met5"]
        if not outside.is_empty():
            result.problems.append(f"{where} has {outside.area() / 1e6:.6g} um2 outside met5, within "
                                   f"{span(outside.bbox())}")
        on_piece = regions["via4"].interacting(piece)
        if on_piece.is_empty():
            result.problems.append(f"{where} carries no via4")
        else:
            if not (on_piece - regions["met5"]).is_empty():
                result.problems.append(f"{where} has via4 that does not land on met5")
            check_runs(where, piece, on_piece, bands[turn], shunt["pitch"], result)
        for name, obstacle, axis in obstacles:
            distance = _shortfall(piece, obstacle, axis, gap)
            if distance == 0 and not name.startswith("crossunder"):
                result.problems.append(f"{where} runs under {name}")
            elif distance is not None:
                result.problems.append(f"{where} ends {um(distance)} um from {name}, less than the recorded gap of "
                                       f"{um(gap)} um")

    difference = drawn.merged() ^ shunt["rects"]
    if not difference.is_empty():
        result.problems.append(f"the shunt's met4 differs from the record's rectangles by "
                               f"{difference.area() / 1e6:.6g} um2, within {span(difference.bbox())}")


# GROUND SHIELD
def split_li(regions, expected):
    """Shield and ring parts of li.

    li within W of the coil's outer edge belongs to the shield. li farther out that reaches it before
    the ring's inner edge on tap and met1 is one of its ties, and the rest is the ring.
    """
    li = regions["li"]
    edge = expected["odm"] // 2 + expected["width"]
    inside = li & square(edge)
    frame = regions["tap"] + regions["met1"]
    reach = opening(frame) if not frame.is_empty() else 0
    band = ((li & square(reach)) - square(edge)).merged() if reach > edge else db.Region()
    hanging = band.interacting(inside)
    ring = ((li - square(edge)) - hanging).merged()
    return (inside + hanging).merged(), ring, hanging.interacting(ring)


def check_shield(shield, ties, expected, result):
    spec = expected["shield"]
    if spec is None:
        if not shield.is_empty():
            result.problems.append(f"{shield.area() / 1e6:.6g} um2 of li lies inside the guard ring, within "
                                   f"{span(shield.bbox())}, but the record has no shield")
        return
    ribs = (db.Region(db.Box(-spec["extent"], spec["rib_edge"] - spec["rib"], spec["extent"], spec["rib_edge"]))
            + db.Region(db.Box(-spec["extent"], -spec["rib_edge"], spec["extent"], -spec["rib_edge"] + spec["rib"]))
            + db.Region(db.Box(-spec["rib"] // 2, -spec["rib_edge"], spec["rib"] // 2, spec["rib_edge"])))
    result.figures["shield_fingers"] = (shield - ribs).merged().count()
    result.figures["shield_ties"] = ties.count()
    if shield.is_empty():
        result.problems.append("the record has an li ground shield, but no li lies inside the guard ring")
        return

    loops = shield.holes()
    if not loops.is_empty():
        result.problems.append(f"the li shield closes {loops.count()} loop{'s' if loops.count() > 1 else ''} "
                               f"around {span(loops.bbox())}, so eddy current can circulate in it")

    extent = spec["extent"]
    core = shield & square(extent)
    box = core.bbox() if not core.is_empty() else db.Box(0, 0, 0, 0)
    for side, reach in (("left", -box.left), ("right", box.right), ("bottom", -box.bottom), ("top", box.top)):
        if reach < extent:
            result.problems.append(f"the li shield reaches {um(reach)} um from the centre on the {side}, short of "
                                   f"the recorded extent of {um(extent)} um")

    # The fingers are centred in their row, so the slot beside the last one can grow by up to half
    # a finger pitch. One missing finger leaves two slots and a finger, which is wider.
    widest = spec["slot"] + (spec["finger"] + spec["slot"]) / 2
    footprint = (square(extent) - square(spec["rib_edge"])).transformed(db.ICplxTrans(float(FINE)))
    open_area = (footprint - shield.transformed(db.ICplxTrans(float(FINE)))).merged()
    open_area = open_area.sized(-round(widest)).sized(round(widest)) & footprint
    if not open_area.is_empty():
        box = open_area.bbox()
        result.problems.append(f"the li shield leaves {open_area.area() / FINE ** 2 / 1e6:.6g} um2 uncovered in gaps "
                               f"wider than a slot and half a finger pitch ({um(widest)} um), within x "
                               f"{fine_um(box.left)} to {fine_um(box.right)} um, y {fine_um(box.bottom)} to "
                               f"{fine_um(box.top)} um")

    if ties.is_empty():
        result.problems.append("the li shield has no tie to the guard ring's li, so it floats")
    elif ties.count() > 1:
        places = ", ".join(f"({um(tie.bbox().center().x)}, {um(tie.bbox().center().y)})"
                           for tie in sorted(ties.each(), key=lambda tie: (tie.bbox().left, tie.bbox().bottom)))
        result.problems.append(f"the li shield is tied to the guard ring's li at {ties.count()} places {places} um, "
                               "expected exactly one, so shield and ring close a loop")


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


def check_ring(regions, winding, shielded, result):
    for name in RING_LAYERS + ("psdm", "licon", "mcon"):
        if regions[name].is_empty():
            beside = " outside the shield" if shielded and name == "li" else " shapes"
            result.problems.append(f"no {layer_name(name)}{beside}, so the guard ring is missing on {name}")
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

    # met4 sorted by the bands of the drawn winding, or of the record when none was recovered
    figures = winding or dict(turns=expected["n_turns"], width=expected["width"], spacing=expected["spacing"],
                              inner=expected["inner"])
    bands = turn_bands(figures["turns"], figures["width"], figures["spacing"], figures["inner"])
    crossunders, pieces, central = sort_met4(regions["met4"], bands, expected["window"], result)
    ends, cores, joined = recover_crossunders(crossunders, central, regions["met4"], regions["via4"], regions["met5"],
                                              bool(pieces), result)
    check_shunt(pieces, cores, joined, regions, expected, bands, round(figures["width"]), result)

    shield, ring_li, ties = split_li(regions, expected)
    check_shield(shield, ties, expected, result)
    distance = check_ring(dict(regions, li=ring_li), winding, not shield.is_empty(), result)

    # COMPARISON WITH THE RECORD
    drawn = {}
    if winding:
        drawn.update(n_turns=winding["turns"], width=winding["width"], spacing=winding["spacing"],
                     inner=winding["inner"], odm=winding["odm"])
        if len(crossunders) != winding["turns"] - 1:
            result.problems.append(f"{len(crossunders)} met4 crossunders for N = {winding['turns']} turns, "
                                   f"expected {winding['turns'] - 1}")
    drawn.update(crossunders=len(crossunders), vias=sorted(ends))
    if distance is not None:
        drawn["ring_distance"] = distance
    if expected["shunt"] and pieces:
        drawn["shunt_vias"] = result.figures["shunt_vias"]
        expected["shunt_vias"] = expected["shunt"]["vias"]
    labels = dict(n_turns="n_turns", width="width W", spacing="spacing S", inner="l_in", odm="ODM",
                  crossunders="crossunders", vias="via4 per crossunder end", ring_distance="ring distance",
                  shunt_vias="shunt via4")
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
