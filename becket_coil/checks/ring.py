import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from becket_coil import kit

LAYERS = kit.GDS_LAYERS
KINDS = {  # implant, its name, the net the ring is tied to
    "p": ("psdm", "p implant", "vss"),
    "n": ("nsdm", "n implant", "vdd"),
}
RING_NAMES = {"p": "p+ guard ring", "n": "n-well guard ring"}
STACK = ("li", "met1")  # closed over the tap, each
LABEL_LAYERS = ("met1_pin", "met1_label")
SIDES = ("left", "right", "bottom", "top")
FIGURES = ("kind", "ring_box_um", "ring_hole_um", "ring_width_um", "devices", "licon", "mcon", "tie_um")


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
        return [f"{name} = {self.figures[name]}" for name in FIGURES if name in self.figures]


def um(nm):
    return f"{nm / 1000:.4f}".rstrip("0").rstrip(".")


def layer_name(name):
    number, datatype = LAYERS[name]
    return f"{name} ({number}/{datatype})"


def span(box):
    return f"x {um(box.left)} to {um(box.right)} um, y {um(box.bottom)} to {um(box.top)} um"


def corners(box):
    return " ".join(um(value) for value in (box.left, box.bottom, box.right, box.top))


# INPUTS
def read_layout(path, cell=None):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: not a readable GDS ({str(error).splitlines()[0]})") from None
    scale = layout.dbu * 1000
    if round(scale) < 1 or abs(scale - round(scale)) > 1e-9:
        raise InputError(f"{path}: database unit {layout.dbu:g} um is not a whole number of nm")
    if cell is not None:
        found = layout.cell(cell)
        if found is None:
            names = ", ".join(sorted(item.name for item in layout.each_cell())) or "none"
            raise InputError(f"{path}: no cell {cell} (the GDS holds {names})")
        return layout, found
    tops = list(layout.top_cells())
    if not tops:
        raise InputError(f"{path}: the GDS holds no cell")
    if len(tops) > 1:
        raise InputError(f"{path}: the GDS holds several top cells ({', '.join(c.name for c in tops)}); "
                         "name one with --cell")
    return layout, tops[0]


def flat_regions(layout, cell):
    """Every layer of the kit, flattened and merged, in nm."""
    to_nm = db.ICplxTrans(float(round(layout.dbu * 1000)))
    regions = {name: db.Region(cell.begin_shapes_rec(layout.layer(*pair))).transformed(to_nm).merged()
               for name, pair in LAYERS.items()}
    texts = db.Texts()
    for name in LABEL_LAYERS:
        texts += db.Texts(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).transformed(to_nm)
    return regions, texts


# RING
def hull(polygon):
    return db.Region(polygon).hulls()


def encloses(polygon, inside):
    """Whether a polygon runs all round a region: it has a hole, and its hull covers the region."""
    return polygon.holes() > 0 and (inside - hull(polygon)).is_empty()


def find_ring(tap, devices):
    """The tap polygon with holes whose hull holds the most device diffusion, or None."""
    closed = [polygon for polygon in tap.each() if polygon.holes() > 0]
    if not closed:
        return None
    return max(closed, key=lambda polygon: ((devices & hull(polygon)).area(), polygon.area()))


def side_bands(ring, outer, hole):
    boxes = {"left": db.Box(outer.left, outer.bottom, hole.left, outer.top),
             "right": db.Box(hole.right, outer.bottom, outer.right, outer.top),
             "bottom": db.Box(outer.left, outer.bottom, outer.right, hole.bottom),
             "top": db.Box(outer.left, hole.top, outer.right, outer.top)}
    return {side: ring & db.Region(box) for side, box in boxes.items()}


def gaps(shapes, bands):
    """Breaks along each side of the ring between the pieces of shapes that cross its band."""
    found = []
    for side, band in bands.items():
        across = side in ("left", "right")
        spans = sorted((box.bottom, box.top) if across else (box.left, box.right)
                       for box in (polygon.bbox() for polygon in (shapes & band).each()))
        reach = None
        for low, high in spans:
            if reach is not None and low > reach:
                found.append(f"its {side} side has a gap at {'y' if across else 'x'} {um(reach)} to {um(low)} um")
            reach = high if reach is None else max(reach, high)
    return found


def widths(outer, hole):
    found = {"left": hole.left - outer.left, "right": outer.right - hole.right,
             "bottom": hole.bottom - outer.bottom, "top": outer.top - hole.top}
    if len(set(found.values())) == 1:
        return um(found["left"])
    return ", ".join(f"{side} {um(found[side])}" for side in SIDES)


def check(gds, cell=None, kind="p"):
    if kind not in KINDS:
        raise InputError(f"ring kind {kind!r} is not one of {', '.join(KINDS)}")
    layout, top = read_layout(gds, cell)
    regions, texts = flat_regions(layout, top)
    implant, implant_name, net = KINDS[kind]
    name = RING_NAMES[kind]
    result = Result(figures={"kind": kind})

    # the p ring taps the substrate around the devices outside any n-well, the n ring the well
    well = regions["nwell"]
    tap = regions["tap"] - well if kind == "p" else regions["tap"] & well
    devices = regions["diff"] - well if kind == "p" else regions["diff"] & well
    if tap.is_empty():
        result.problems.append(f"no {name} at all: the cell has no {layer_name('tap')}"
                               + (" outside an n-well" if kind == "p" else " in an n-well"))
        return result

    # TAP
    polygon = find_ring(tap, devices)
    if polygon is None:
        around = [item for item in tap.each() if not (devices & db.Region(item.bbox())).is_empty()]
        if not around and not devices.is_empty():
            result.problems.append(f"no {name} at all: no {layer_name('tap')} lies around the devices "
                                   f"({devices.count()} diffusions within {span(devices.bbox())})")
            return result
        result.problems.append(f"the {name} is open on tap: no {layer_name('tap')} closes around the devices "
                               f"(tap within {span(tap.bbox())})")
        ring, inside = tap, devices
    else:
        ring = db.Region(polygon)
        inside = (hull(polygon) - ring).merged()
        outer, hole = polygon.bbox(), inside.bbox()
        result.figures.update(ring_box_um=corners(outer), ring_hole_um=corners(hole), ring_width_um=widths(outer, hole))
        if polygon.holes() != 1:
            result.problems.append(f"the {name}'s tap has {polygon.holes()} holes, expected exactly one")
        outside = devices.not_inside(inside)
        result.figures["devices"] = devices.inside(inside).count()
        if not outside.is_empty():
            count = outside.count()
            result.problems.append(f"device diffusion outside the {name}: {count} "
                                   f"{'shape' if count == 1 else 'shapes'} of {layer_name('diff')} within "
                                   f"{span(outside.bbox())}")

    # IMPLANT
    bare = ring - regions[implant]
    if regions[implant].is_empty():
        result.problems.append(f"no {implant_name}: the cell has no {layer_name(implant)} over the {name}'s tap")
    elif not bare.is_empty():
        result.problems.append(f"no {implant_name} over {bare.area() / 1e6:.4g} um2 of the {name}'s tap, within "
                               f"{span(bare.bbox())} ({layer_name(implant)})")
    if kind == "n" and polygon is not None:
        uncovered = hull(polygon) - well
        if not uncovered.is_empty():
            result.problems.append(f"the n-well does not cover the {name} and all it encloses: "
                                   f"{uncovered.area() / 1e6:.4g} um2 within {span(uncovered.bbox())} lies outside "
                                   f"{layer_name('nwell')}")

    # LI AND MET1
    bands = side_bands(ring, polygon.bbox(), inside.bbox()) if polygon is not None else None
    for layer in STACK:
        shapes = regions[layer].interacting(ring)
        if any(encloses(item, inside) for item in shapes.each()):
            continue
        if shapes.is_empty():
            where = f"; there is no {layer} over the tap"
        else:
            found = gaps(shapes, bands) if bands else []
            where = "; " + ", ".join(found) if found else f" ({layer} over the tap within {span(shapes.bbox())})"
        result.problems.append(f"the {name} is open on {layer}: no {layer_name(layer)} runs all round it "
                               f"over the tap{where}")

    # CONTACTS
    licon = regions["licon"].inside(ring & regions["li"])
    mcon = regions["mcon"].inside(ring & regions["li"] & regions["met1"])
    result.figures.update(licon=licon.count(), mcon=mcon.count())
    if bands:
        for cut, cuts, joins in (("licon", licon, "tap and li"), ("mcon", mcon, "li and met1")):
            for side in SIDES:
                if cuts.interacting(bands[side]).is_empty():
                    result.problems.append(f"no {layer_name(cut)} joins the {name}'s {joins} on its {side} side")

    # TIE
    metal = regions["met1"].interacting(ring)
    labels = db.Texts([text for text in texts.each() if text.string == net])
    tied = labels.interacting(metal)
    if tied.is_empty():
        found = ", ".join(f"({um(text.position().x)}, {um(text.position().y)}) um" for text in labels.each())
        result.problems.append(f"the {name} is not tied to {net}: no {net} label on {layer_name('met1_pin')} or "
                               f"{layer_name('met1_label')} lies on its met1"
                               + (f" ({net} is labelled at {found})" if found else f" (the cell has no {net} label)"))
    else:
        text = next(tied.each())
        result.figures["tie_um"] = f"{um(text.position().x)} {um(text.position().y)}"
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the guard ring around a cell's devices in its GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="the cell to check, by default the only top cell")
    parser.add_argument("--kind", choices=sorted(KINDS), default="p",
                        help="p: a p+ substrate ring tied to vss (the default), n: an n-well ring tied to vdd")
    args = parser.parse_args(argv)
    try:
        result = check(args.gds, args.cell, args.kind)
    except InputError as error:
        print(f"ring: {error}", file=sys.stderr)
        return 2
    for line in result.lines():
        print(line)
    for problem in result.problems:
        print(f"ring: {problem}", file=sys.stderr)
    if result.passed:
        print(f"ring: {args.gds} has a closed {RING_NAMES[args.kind]}, tied to {KINDS[args.kind][2]}")
        return 0
    print(f"ring: FAIL, {len(result.problems)} problem(s) in {args.gds}", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
