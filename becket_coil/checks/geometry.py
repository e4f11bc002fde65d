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
    return f"{nm / 1000:.3f}".rstrip("0").rstrip(".")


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
    return layout, tops[0]


def _field(record, dotted, path):
    value = record
    for key in dotted.split("."):
        if not isinstance(value, dict) or key not in value:
            raise InputError(f"{path}: '{dotted}' is missing")
        value = value[key]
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

    crossings = _field(record, "crossings", path)
    if not isinstance(crossings, list):
        raise InputError(f"{path}: 'crossings' is not a list")
    vias = []
    for index, crossing in enumerate(crossings):
        counts = crossing.get("vias") if isinstance(crossing, dict) else None
        if (not isinstance(counts, list) or len(counts) != 2
                or not all(isinstance(c, int) and not isinstance(c, bool) for c in counts)):
            raise InputError(f"{path}: 'crossings[{index}].vias' is not a pair of via counts")
        vias += counts
    expected.update(crossunders=len(crossings), vias=sorted(vias),
                    ring_distance=_nm(record, "ring.distance_um", path))
    return expected


# WINDING
def _cut(region, box):
    return sorted((region & db.Region(box)).merged().each(), key=lambda p: p.bbox().left)


def recover_winding(met5, nm, result):
    if met5.is_empty():
        result.problems.append(f"no {layer_name('met5')} shapes, so there is no winding to check")
        return None
    box = met5.bbox()
    odm = box.width()
    result.figures["odm_um"] = um(nm(odm))

    # horizontal cut through the left side at y = 0
    pieces = [p.bbox() for p in _cut(met5, db.Box(box.left - 1, -1, 0, 1))]
    if not pieces:
        result.problems.append("no met5 crosses y = 0 on the left side")
        return None
    turns = len(pieces)
    widths = [p.width() for p in pieces]
    gaps = [b.left - a.right for a, b in zip(pieces, pieces[1:])]
    result.figures["n_turns"] = turns
    if len(set(widths)) > 1:
        result.problems.append("the turns crossing y = 0 on the left side differ in width: "
                               + ", ".join(um(nm(w)) for w in widths) + " um")
        return None
    width = widths[0]
    result.figures["width_um"] = um(nm(width))

    # vertical cut through the outer turn's left side gives the winding's height
    x = pieces[0].left + width // 2
    column = _cut(met5, db.Box(x - 1, box.bottom, x + 1, box.top))
    tall = max(column, key=lambda p: p.bbox().height()).bbox()
    winding = db.Box(box.left, tall.bottom, box.right, tall.top)
    if winding.height() != odm:
        result.problems.append(f"the winding is {um(nm(winding.height()))} um tall and {um(nm(odm))} um wide, "
                               "not square")
    if winding.center() != db.Point(0, 0):
        result.problems.append(f"the winding is centred at ({um(nm(winding.center().x))}, "
                               f"{um(nm(winding.center().y))}) um, not at the origin")

    if turns > 1:
        if len(set(gaps)) > 1:
            result.problems.append("the gaps between turns at y = 0 on the left side differ: "
                                   + ", ".join(um(nm(g)) for g in gaps) + " um")
            return None
        spacing = gaps[0]
    else:
        # one turn has no gap, so S is read from the opening between the port leads (W + 2 S)
        leads = [p.bbox() for p in _cut(met5, db.Box(box.left, winding.bottom - 2, box.right, winding.bottom - 1))]
        if len(leads) != 2:
            result.problems.append("one turn, and no pair of port leads below it to recover S from")
            return None
        spacing = (leads[1].left - leads[0].right - width) // 2
    result.figures["spacing_um"] = um(nm(spacing))

    inner = -2 * pieces[-1].right
    result.figures["inner_um"] = um(nm(inner))
    formula = odm - 2 * turns * width - 2 * (turns - 1) * spacing
    if inner != formula:
        result.problems.append(f"the innermost turn gives l_in = {um(nm(inner))} um, but ODM - 2 N W - 2 (N - 1) S "
                               f"gives {um(nm(formula))} um")
    return dict(turns=turns, width=width, spacing=spacing, inner=inner, odm=odm, box=winding)


# CROSSUNDERS
def recover_crossunders(met4, via4, met5, nm, result):
    ends = []
    for index, piece in enumerate(sorted(met4.each(), key=lambda p: (p.bbox().bottom, p.bbox().left)), 1):
        box = piece.bbox()
        where = (f"crossunder {index} (met4 x {um(nm(box.left))} to {um(nm(box.right))} um, "
                 f"y {um(nm(box.bottom))} to {um(nm(box.top))} um)")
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
        if not (vias - met5).is_empty():
            result.problems.append(f"{where} has via4 that does not land on met5")
    stray = via4.not_interacting(met4)
    if not stray.is_empty():
        result.problems.append(f"{stray.count()} via4 lie outside every met4 crossunder")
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


def check_ring(regions, winding, nm, result):
    for name in RING_LAYERS + ("psdm", "licon", "mcon"):
        if regions[name].is_empty():
            result.problems.append(f"no {layer_name(name)} shapes, so the guard ring is missing on {name}")
    if not regions["tap"].is_empty() and not (regions["tap"] - regions["psdm"]).is_empty():
        result.problems.append("tap lies outside psdm, so the guard ring is not a p+ tap")
    if winding is None:
        result.problems.append("the guard ring was not checked, because the winding could not be recovered")
        return None

    box, width = winding["box"], winding["width"]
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
    result.figures["ring_distance_um"] = um(nm(distance))
    if distance < 2 * width:
        result.problems.append(f"the guard ring is {um(nm(distance))} um from the winding, less than "
                               f"2 W = {um(nm(2 * width))} um")
    return distance


# CHECK
def check(gds, expect):
    layout, top = read_layout(gds)
    expected = read_expected(expect)
    scale = layout.dbu * 1000

    def nm(value):
        return round(value * scale)

    regions = {name: db.Region(top.begin_shapes_rec(layout.layer(*pair))).merged() for name, pair in LAYERS.items()}
    result = Result()
    winding = recover_winding(regions["met5"], nm, result)
    ends = recover_crossunders(regions["met4"], regions["via4"], regions["met5"], nm, result)
    distance = check_ring(regions, winding, nm, result)

    # COMPARISON WITH THE RECORD
    drawn = {}
    if winding:
        drawn.update(n_turns=winding["turns"], width=nm(winding["width"]), spacing=nm(winding["spacing"]),
                     inner=nm(winding["inner"]), odm=nm(winding["odm"]))
        if regions["met4"].count() != winding["turns"] - 1:
            result.problems.append(f"{regions['met4'].count()} met4 crossunders for N = {winding['turns']} turns, "
                                   f"expected {winding['turns'] - 1}")
    drawn.update(crossunders=regions["met4"].count(), vias=sorted(ends))
    if distance is not None:
        drawn["ring_distance"] = nm(distance)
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
