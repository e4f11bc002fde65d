import argparse
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from becket_coil import kit, magic
from becket_coil.cells import guard, vco
from becket_coil.cells.layout import (SPACED, Box, Instance, LayoutError, Shape, bounding, draw_plan, nm, read_device,
                                      shrink, snap_up, um, via_cuts)

CELL = "nmos_xpair"
DEVICE = "sky130_fd_pr__nfet_01v8"
UNITS = 4  # each device is drawn as four units in common-centroid rows
ROW = ("A", "B", "B", "A")  # the lower row is this one turned by 180 degrees, A and B exchanged
ROW_ORIENTATIONS = ("N", "N", "FN", "FN")
NETS = {"A": ("outp", "outn"), "B": ("outn", "outp")}  # drain, gate
OTHER = {"outp": "outn", "outn": "outp", "vss": "vss"}
TRACKS = ("outp", "vss", "outn")  # met2 over each row, from the bottom
PLATES = ("outp", "outn")  # met4 and met5, left and right half


class PairError(ValueError):
    pass


# SIZES
@dataclass(frozen=True)
class PairSize:
    finger: int  # nm
    length: int
    unit_fingers: int


def check(params, kit_name=kit.DEFAULT_KIT):
    """Refuse a size that can't be drawn as ABBA over BAAB, before anything is drawn."""
    try:
        vco.check(params)
    except vco.VcoError as error:
        raise PairError(str(error)) from None
    if params.pair_nf % UNITS:
        raise PairError(f"pair_nf = {params.pair_nf} can't be split into {UNITS} equal units per device "
                        f"(ABBA over BAAB); it must be a multiple of {UNITS}")
    limits = kit.device_limits(DEVICE, kit_name)
    finger = params.pair_w / params.pair_nf
    if finger < limits.wmin - 1e-9:
        raise PairError(f"pair_w = {params.pair_w:g} um in {params.pair_nf} fingers gives {finger:g} um fingers, "
                        f"below the {limits.wmin:g} um minimum of {DEVICE}")
    if finger > limits.wmax + 1e-9:
        raise PairError(f"pair_w = {params.pair_w:g} um in {params.pair_nf} fingers gives {finger:g} um fingers, "
                        f"above the {limits.wmax:g} um maximum of {DEVICE}")
    if not limits.lmin - 1e-9 <= params.pair_l <= limits.lmax + 1e-9:
        raise PairError(f"pair_l = {params.pair_l:g} um is outside {limits.lmin:g} to {limits.lmax:g} um ({DEVICE})")
    # the generator draws each finger and each gate about its centre line, so both need an
    # even number of grid steps or their edges would fall between grid points
    step = 2 * nm(kit.grid(kit_name))
    width = nm(finger)
    if not math.isclose(width * params.pair_nf, params.pair_w * 1000, abs_tol=1e-6) or width % step:
        raise PairError(f"pair_w = {params.pair_w:g} um is no whole number of {params.pair_nf} fingers on the "
                        f"grid; each finger must be a multiple of {step / 1000:g} um")
    length = nm(params.pair_l)
    if not math.isclose(length, params.pair_l * 1000, abs_tol=1e-6) or length % step:
        raise PairError(f"pair_l = {params.pair_l:g} um is not a multiple of {step / 1000:g} um")
    return PairSize(width, length, params.pair_nf // UNITS)


def generator_parameters(size, fingers):
    """The generator's w is one finger's width; guard 0 leaves the ring to us."""
    return (("w", f"{size.finger / 1000:.3f}"), ("l", f"{size.length / 1000:.3f}"), ("nf", fingers), ("m", 1),
            ("guard", 0))


# ROW
@dataclass
class Column:
    cell: str  # "unit" or "dummy"
    device: object  # a layout.DeviceCell
    orientation: str
    name: str
    drain: str | None  # nets; None for a dummy
    gate: str | None
    shapes: list  # routing in the device's frame
    x: int = 0


def _spacing(rules, ring_rules, kit_name):
    return {"diff": nm(ring_rules.tap_space), "poly": nm(kit.rule("poly.2", kit_name)), "li": nm(rules.li.space),
            "met1": nm(rules.met1.space), "met2": nm(rules.met2.space), "met3": nm(rules.met3.space),
            "npc": nm(kit.rule("npc.2", kit_name)), "licon": nm(ring_rules.licon_space)}


def _gate_landing(pads, top, rules):
    """A met1 bar over one row of gate pads, carrying a via1 and via2 stack at the device's centre."""
    via1, via2 = rules.via1, rules.via2
    half1, half2 = nm(via1.size) // 2, nm(via2.size) // 2
    height = max(max(pad.height for pad in pads), nm(via1.size) + 2 * nm(via1.below))
    if top:
        y0 = min(pad.y0 for pad in pads)
        bar_y = (y0, y0 + height)
    else:
        y1 = max(pad.y1 for pad in pads)
        bar_y = (y1 - height, y1)
    centre = (bar_y[0] + bar_y[1]) // 2
    reach = half1 + nm(via1.below_end)
    bar = Box(min(min(pad.x0 for pad in pads), -reach), bar_y[0], max(max(pad.x1 for pad in pads), reach), bar_y[1])
    cut1 = Box(-half1, centre - half1, half1, centre + half1)
    cut2 = Box(-half2, centre - half2, half2, centre + half2)
    pad = cut1.grow(nm(via1.above_end), nm(via1.above)).union(cut2.grow(nm(via2.below_end), nm(via2.below)))
    return bar, cut1, cut2, pad


def route_unit(column, tracks, rules, grid):
    """Drains and sources onto their met2 tracks, and both gate pad rows onto a met3 strap that
    drops onto the gate's track. Drawn in the device's own frame."""
    device = column.device
    shapes = []
    landings = [_gate_landing(device.top_pads, True, rules), _gate_landing(device.bottom_pads, False, rules)]
    for bar, cut1, cut2, pad in landings:
        shapes += [Shape("met1", bar, column.gate), Shape("via1", cut1, column.gate),
                   Shape("via2", cut2, column.gate), Shape("met2", pad, column.gate)]
    strap_half = max(nm(rules.via2.size) // 2 + nm(rules.via2.above), nm(rules.via3.size) // 2 + nm(rules.via3.below))
    strap = Box(-strap_half, landings[1][2].y0 - nm(rules.via2.above_end),
                strap_half, landings[0][2].y1 + nm(rules.via2.above_end))
    shapes.append(Shape("met3", strap, column.gate))

    region = shrink(tracks[column.gate], nm(rules.via2.below), nm(rules.via2.below_end), "x")
    region = region.intersection(shrink(strap, nm(rules.via2.above), nm(rules.via2.above_end), "y"))
    shapes += [replace(cut, net=column.gate) for cut in via_cuts(rules.via2, region, grid)]
    shapes += _strips_down(column, tracks, rules, grid)
    return shapes


def _strips_down(column, tracks, rules, grid):
    shapes = []
    for index, strip in enumerate(column.device.strips):
        net = column.drain if index % 2 == 0 and column.drain else "vss"
        centre = (strip.x0 + strip.x1) // 2
        half = nm(rules.via1.size) // 2
        room = Box(centre - half, strip.y0, centre + half, strip.y1)
        region = shrink(room, 0, nm(rules.via1.below_end), "y").intersection(
            shrink(tracks[net], 0, nm(rules.via1.above), "y"))
        found = [replace(cut, net=net) for cut in via_cuts(rules.via1, region, grid)]
        # the strip is narrower than a via1 contact, so it is widened over the whole column to
        # leave no notch between the contacts
        patch = bounding([cut.box for cut in found]).grow(nm(rules.via1.below), nm(rules.via1.below_end))
        shapes += found + [Shape("met1", patch, net)]
    return shapes


def route_dummy(column, tracks, rules, grid):
    """Gate, drain and source all on vss: met1 joins each gate pad to the strips beside it."""
    device = column.device
    shapes = []
    left, right = device.strips[0], device.strips[-1]
    for pads, top in ((device.top_pads, True), (device.bottom_pads, False)):
        if top:
            bridge = Box(left.x0, left.y1 - nm(rules.met1.width), right.x1, max(pad.y1 for pad in pads))
        else:
            bridge = Box(left.x0, min(pad.y0 for pad in pads), right.x1, left.y0 + nm(rules.met1.width))
        shapes.append(Shape("met1", bridge, "vss"))
    return shapes + _strips_down(column, tracks, rules, grid)


def _oriented_extents(column):
    extents = {layer: box.oriented(column.orientation) for layer, box in column.device.extents.items()}
    for shape in column.shapes:
        if shape.layer in SPACED:
            box = shape.box.oriented(column.orientation)
            extents[shape.layer] = extents[shape.layer].union(box) if shape.layer in extents else box
    return extents


def _tracks(landings, rules, grid):
    """Three met2 tracks over the diffusion, clear of the gate landings' met2 above and below."""
    space = nm(rules.met2.space)
    top = landings[0][3].y0 - space
    bottom = landings[1][3].y1 + space
    height = (top - bottom - 2 * space) // 3
    height -= height % grid
    if height < nm(rules.via1.size) + 2 * nm(rules.via1.below_end):
        raise LayoutError(f"met2 tracks of {height} nm between the gate landings are too narrow for via1")
    spans = [(bottom, bottom + height), (bottom + height + space, top - height - space), (top - height, top)]
    return {net: Box(-10 ** 9, y0, 10 ** 9, y1) for net, (y0, y1) in zip(TRACKS, spans)}


TURNED = {"N": "S", "FN": "FS", "S": "N", "FS": "FN"}  # by 180 degrees


def _turned_name(name):
    """A column's name once turned into the lower row: its device exchanged and its place mirrored."""
    letter, place = name[0], name[1:]
    place = {"l": "r", "r": "l"}[place] if place in ("l", "r") else str(len(ROW) - 1 - int(place))
    return {"a": "b", "b": "a"}.get(letter, letter) + place


@dataclass
class Floorplan:
    instances: list
    shapes: list
    pins: list
    ring: guard.Ring
    unit_pitch: int  # nm, between unit centres in a row
    row_pitch: int
    plates: dict  # net: met5 box


def _columns(devices, tracks, rules, grid):
    row = [Column("dummy", devices["dummy"], "N", "dl", None, "vss", [])]
    for index, (letter, orientation) in enumerate(zip(ROW, ROW_ORIENTATIONS)):
        drain, gate = NETS[letter]
        row.append(Column("unit", devices["unit"], orientation, f"{letter.lower()}{index}", drain, gate, []))
    row.append(Column("dummy", devices["dummy"], "FN", "dr", None, "vss", []))
    # N and FN keep y, and the tracks run the whole row, so they serve every frame
    for column in row:
        route = route_unit if column.cell == "unit" else route_dummy
        column.shapes = route(column, tracks, rules, grid)
    return row


def _place(row, spacing, grid):
    """Columns side by side, each pair as close as every layer allows, centred on x = 0."""
    extents = [_oriented_extents(column) for column in row]
    x, pitches = 0, []
    for index in range(1, len(row)):
        left, right = extents[index - 1], extents[index]
        pitch = snap_up(max(left[layer].x1 - right[layer].x0 + spacing[layer]
                            for layer in spacing if layer in left and layer in right), grid)
        pitches.append(pitch)
        x += pitch
        row[index].x = x
    if x % (2 * grid):
        raise LayoutError(f"a row {x} nm between its end columns can't be centred on the grid")
    for column in row:
        column.x -= x // 2
    return extents, pitches


def _ring(shapes, instances, devices, grid, kit_name):
    """The p+ ring as close around the devices and their met1 as the ring's spacings allow, and
    centred on the origin like everything inside it."""
    content = {"diff": [], "pc": [], "li": [], "met1": [s.box for s in shapes if s.layer == "met1"]}
    for item in instances:
        for layer in content:
            box = devices[item.cell].extents[layer]
            content[layer].append(box.oriented(item.orientation).moved(item.x, item.y))
    hole = guard.clearance(content, "p", kit_name)
    half_x = snap_up(max(-hole.x0, hole.x1), grid)
    half_y = snap_up(max(-hole.y0, hole.y1), grid)
    return guard.ring(Box(-half_x, -half_y, half_x, half_y), "p", "vss", kit_name)


def _vss_tracks(tracks, ring, half, rules, grid):
    shapes = []
    left, right = ring.side("met1", "left"), ring.side("met1", "right")
    half1 = nm(rules.via1.size) // 2
    reach = half1 + nm(rules.via1.above_end)
    track = tracks["vss"]
    for y0, y1 in ((track.y0 + half, track.y1 + half), (-track.y1 - half, -track.y0 - half)):
        centres = [(side.x0 + side.x1) // 2 for side in (left, right)]
        shapes.append(Shape("met2", Box(centres[0] - reach, y0, centres[1] + reach, y1), "vss"))
        for centre in centres:
            region = shrink(Box(centre - half1, y0, centre + half1, y1), 0, nm(rules.via1.above), "y")
            shapes += [replace(cut, net="vss") for cut in via_cuts(rules.via1, region, grid)]
    return shapes


def _signal_tracks(tracks, half, shapes, units, rules):
    """outp and outn tracks of both rows, over the units and every via that lands on them."""
    result = []
    for swap in (False, True):
        for net in PLATES:
            box = tracks[net]
            y0, y1 = (box.y0 + half, box.y1 + half) if not swap else (-box.y1 - half, -box.y0 - half)
            owner = OTHER[net] if swap else net
            cuts = [s.box for s in shapes if s.layer in ("via1", "via2") and s.net == owner and y0 <= s.box.y0 < y1]
            x0 = min([units.x0] + [cut.x0 - nm(rules.via1.above_end) for cut in cuts])
            x1 = max([units.x1] + [cut.x1 + nm(rules.via1.above_end) for cut in cuts])
            result.append(Shape("met2", Box(x0, y0, x1, y1), owner))
    return result


def _plates(shapes, units, rules, grid):
    """outp on the left half and outn on the right, in met4 and met5, each strap of its net
    under it tied up with via3."""
    straps = [s for s in shapes if s.layer == "met3"]
    top = bounding([s.box for s in straps])
    result, met5 = [], {}
    for net, sign in zip(PLATES, (-1, 1)):
        boxes = {}
        for layer in ("met4", "met5"):
            metal = rules.metal(layer)
            outer = units.x1  # the units lie symmetric about x = 0
            gap = nm(metal.wide_space) if outer > metal.wide_width * 1000 else nm(metal.space)
            inner = snap_up(gap, 2 * grid) // 2
            if outer - inner < nm(metal.width):
                raise LayoutError(f"a {layer} plate of {outer - inner} nm is below the {metal.width} um minimum")
            boxes[layer] = Box(-outer, top.y0, -inner, top.y1) if sign < 0 else Box(inner, top.y0, outer, top.y1)
            result.append(Shape(layer, boxes[layer], net))
        met5[net] = boxes["met5"]
        for strap in straps:
            if strap.net != net or boxes["met4"].intersection(strap.box) is None:
                continue
            region = shrink(strap.box, nm(rules.via3.below), nm(rules.via3.below_end), "y")
            region = region.intersection(boxes["met4"].grow(-nm(rules.via3.above)))
            result += [replace(cut, net=net) for cut in via_cuts(rules.via3, region, grid)]
        region = boxes["met4"].grow(-nm(rules.via4.below)).intersection(boxes["met5"].grow(-nm(rules.via4.above)))
        result += [replace(cut, net=net) for cut in via_cuts(rules.via4, region, grid)]
    return result, met5


def floorplan(devices, kit_name=kit.DEFAULT_KIT):
    rules = kit.routing_rules(kit_name)
    ring_rules = kit.ring_rules(kit_name)
    grid = nm(rules.grid)
    spacing = _spacing(rules, ring_rules, kit_name)

    # UPPER ROW IN ITS OWN FRAME
    landings = [_gate_landing(devices["unit"].top_pads, True, rules),
                _gate_landing(devices["unit"].bottom_pads, False, rules)]
    tracks = _tracks(landings, rules, grid)
    row = _columns(devices, tracks, rules, grid)
    extents, pitches = _place(row, spacing, grid)

    # the lower row is the upper turned about the origin, so the rows face each other there
    lowest = {}
    for extent in extents:
        for layer, box in extent.items():
            lowest[layer] = min(lowest.get(layer, 0), box.y0)
    row_pitch = snap_up(max(spacing[layer] - 2 * lowest[layer] for layer in spacing if layer in lowest), 2 * grid)
    half = row_pitch // 2

    # BOTH ROWS
    instances, shapes = [], []
    for column in row:
        instances.append(Instance(f"u{column.name}", column.cell, column.orientation, column.x, half))
        shapes += [Shape(s.layer, s.box.oriented(column.orientation).moved(column.x, half), s.net)
                   for s in column.shapes]
    for item, column in zip(list(instances), row):
        instances.append(Instance(f"l{_turned_name(column.name)}", item.cell, TURNED[item.orientation],
                                  -item.x, -item.y))
    shapes += [Shape(s.layer, s.box.oriented("S"), OTHER.get(s.net, s.net)) for s in list(shapes)]

    # TRACKS, RING AND PLATES
    unit_boxes = [devices["unit"].diff.oriented(item.orientation).moved(item.x, item.y)
                  for item in instances if item.cell == "unit"]
    units = bounding(unit_boxes)
    shapes += _signal_tracks(tracks, half, shapes, units, rules)
    ring = _ring(shapes, instances, devices, grid, kit_name)
    shapes += _vss_tracks(tracks, ring, half, rules, grid)
    plates, met5 = _plates(shapes, units, rules, grid)
    shapes += plates + list(ring.shapes)

    pins = [(net, "metal5", met5[net].magic()) for net in PLATES]
    pins.append(("vss", "metal1", ring.side("met1", "bottom").magic()))
    return Floorplan(instances, shapes, pins, ring, pitches[1], row_pitch, met5)


# BUILD
def devices_for(size):
    return {"unit": magic.Device("unit", DEVICE, generator_parameters(size, size.unit_fingers)),
            "dummy": magic.Device("dummy", DEVICE, generator_parameters(size, 1))}


def build(params=vco.VcoParams(), build_dir="build", kit_name=kit.DEFAULT_KIT):
    """Draw nmos_xpair into BUILD/gds, after the sizes are checked; a refused size writes nothing."""
    root = Path(build_dir)
    target = root / "gds" / f"{CELL}.gds"
    # a refused size must not leave the last good layout behind for signoff to pick up
    target.unlink(missing_ok=True)
    size = check(params, kit_name)
    generators = devices_for(size)
    drawn = magic.probe(generators.values(), root / "magic" / CELL / "probe", kit_name)
    devices = {name: read_device(cell) for name, cell in drawn.items()}
    plan = floorplan(devices, kit_name)
    draw_plan(CELL, plan, generators.values(), target, root, kit_name)
    return target, plan


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Draw the {CELL} layout")
    parser.add_argument("-D", dest="define", action="append", default=[], metavar="NAME=VALUE")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    (Path(args.build) / "gds" / f"{CELL}.gds").unlink(missing_ok=True)
    try:
        params = vco.params_from_defines(args.define)
        target, plan = build(params, args.build)
    except (PairError, vco.VcoError, LayoutError, magic.MagicError, kit.KitError) as error:
        print(f"{CELL}: {error}", file=sys.stderr)
        return 2
    outer = plan.ring.outer
    print(f"{target}: {outer.width / 1000:g} by {outer.height / 1000:g} um, units {plan.unit_pitch / 1000:g} um "
          f"apart, rows {plan.row_pitch / 1000:g} um apart")
    return 0


if __name__ == "__main__":
    sys.exit(main())
