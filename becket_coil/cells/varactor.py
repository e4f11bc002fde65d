import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from becket_coil import kit, magic
from becket_coil.cells import guard, vco
from becket_coil.cells.layout import (Box, Instance, LayoutError, Shape, bounding, draw_plan, gds_boxes, nm, snap_up,
                                      stack, um)

CELL = "varactor"
DEVICE = "sky130_fd_pr__cap_var_lvt"
GATES = ("outp", "outn")  # the left block's gates, then the right block's
BUS = 1.0  # um, met2 of vctrl below both blocks


class VaractorError(ValueError):
    pass


# SIZES
@dataclass(frozen=True)
class VaractorSize:
    width: int  # nm, of one finger
    length: int
    columns: int  # fingers in a row of the block
    rows: int


def block_shape(fingers):
    """Rows and columns of a block as near square as the finger count allows, rows the fewer."""
    rows = max(divisor for divisor in range(1, math.isqrt(fingers) + 1) if fingers % divisor == 0)
    return rows, fingers // rows


def check(params, kit_name=kit.DEFAULT_KIT):
    """Refuse a varactor the generator can't draw as the schematic has it, before anything is drawn."""
    try:
        vco.check(params)
    except vco.VcoError as error:
        raise VaractorError(str(error)) from None
    limits = kit.device_limits(DEVICE, kit_name)
    if params.var_w < limits.wmin - 1e-9 or params.var_l < limits.lmin - 1e-9:
        raise VaractorError(f"var_w = {params.var_w:g} um and var_l = {params.var_l:g} um: {DEVICE} is drawn "
                            f"{limits.wmin:g} um wide and {limits.lmin:g} um long at least")
    # the generator draws each finger about its centre, so both sides need an even number of grid steps
    step = 2 * nm(kit.grid(kit_name))
    for name, value in (("var_w", params.var_w), ("var_l", params.var_l)):
        if not math.isclose(nm(value), value * 1000, abs_tol=1e-6) or nm(value) % step:
            raise VaractorError(f"{name} = {value:g} um is not a multiple of {step / 1000:g} um")
    rows, columns = block_shape(params.var_fingers)
    return VaractorSize(nm(params.var_w), nm(params.var_l), columns, rows)


def generator_parameters(size):
    """Each finger of the generator has a well of its own; guard 0 leaves the ring to us."""
    return (("w", f"{size.width / 1000:.3f}"), ("l", f"{size.length / 1000:.3f}"), ("nf", size.columns),
            ("m", size.rows), ("guard", 0))


# BLOCK
@dataclass(frozen=True)
class Block:
    """One generated block of fingers in its own frame, the origin at its centre."""
    wells: tuple
    taps: tuple
    plates: tuple  # met1 over each finger's well contacts, by column then row
    columns: tuple  # (x0, x1) of the plates of each column
    rows: tuple  # (y0, y1) of the plates of each row
    top_pads: tuple  # met1 over the gate contacts above each row, by row
    bottom_pads: tuple
    extents: dict


def read_block(cell, kit_name=kit.DEFAULT_KIT):
    wells = gds_boxes(cell, "nwell")
    taps = gds_boxes(cell, "tap")
    metal = gds_boxes(cell, "met1")
    if not wells or not taps or len(wells) != len(taps):
        raise LayoutError(f"{cell.name}: expected one well and one contact diffusion for each finger")
    # the generator joins the contacts on both sides of a gate in one met1 plate, with small ears
    # at its corners, which are counted with the plate
    plates = [bounding([box for box in metal if box.intersection(tap) is not None]) for tap in taps]
    pads = [box for box in metal if not any(box.intersection(tap) for tap in taps)]
    columns = sorted({(plate.x0, plate.x1) for plate in plates})
    rows = sorted({(plate.y0, plate.y1) for plate in plates})
    if len(columns) * len(rows) != len(plates):
        raise LayoutError(f"{cell.name}: the fingers do not stand in rows and columns")
    top, bottom = [], []
    for y0, y1 in rows:
        well = bounding([box for box in wells if box.y0 <= y0 and box.y1 >= y1])
        above = [pad for pad in pads if pad.y0 >= y1 and pad.y1 <= well.y1]
        below = [pad for pad in pads if pad.y1 <= y0 and pad.y0 >= well.y0]
        if len(above) != len(columns) or len(below) != len(columns):
            raise LayoutError(f"{cell.name}: a row lacks gate contacts above or below some finger")
        top.append(tuple(sorted(above, key=lambda box: box.x0)))
        bottom.append(tuple(sorted(below, key=lambda box: box.x0)))
    extents = {layer: bounding(gds_boxes(cell, layer)) for layer in ("nwell", "tap", "poly", "li", "met1", "npc")}
    extents["pc"] = bounding([box for row in top + bottom for box in row])
    # the generator's wells end 15 nm past the gates, short of what Magic's rules ask (varac.5),
    # and growing each would close the gaps between them, so one well covers the whole block
    extents["nwell"] = extents["nwell"].union(extents["poly"].grow(nm(kit.varactor_well_overlap(kit_name))))
    return Block(tuple(wells), tuple(taps), tuple(plates), tuple(columns), tuple(rows), tuple(top), tuple(bottom),
                 extents)


# ROUTING OF ONE BLOCK
def _gaps(block, rules):
    """Room for the gate's via stacks at both ends of the rows, as wide as a gap between columns."""
    space = nm(rules.met2.space)
    if len(block.columns) > 1:
        width = block.columns[1][0] - block.columns[0][1] - 2 * space
    else:
        width = nm(rules.via2.size) + 2 * nm(rules.via2.above_end)
    first, last = block.columns[0][0] - space, block.columns[-1][1] + space
    return [(first - width, first), (last, last + width)]


def _bars(block, rules, grid):
    """met1 bars over the gate contacts below, between and above the rows, each tall enough for a stack."""
    least = snap_up(nm(rules.via2.size) + 2 * nm(rules.via2.above_end), grid)
    low = bounding(block.bottom_pads[0])
    high = bounding(block.top_pads[-1])
    spans = [(min(low.y0, low.y1 - least), low.y1)]
    for upper, lower in zip(block.top_pads, block.bottom_pads[1:]):
        spans.append((bounding(upper).y0, bounding(lower).y1))
    spans.append((high.y0, max(high.y1, high.y0 + least)))
    return spans


def route_block(block, rules, grid):
    """Gate bars up to met3 straps at both ends of the rows, and the well's plates up to met2 straps
    over the columns, in the block's own frame. Returns the shapes, the gate's straps and the bars."""
    gaps = _gaps(block, rules)
    bars = _bars(block, rules, grid)
    x0, x1 = gaps[0][0], gaps[-1][1]

    # the bars are no taller than the contacts and rise only at the ends of the rows, because all
    # gate wiring is capacitance on the tank node, and a met1 bar carries the charge current of a
    # row of fingers with little loss
    shapes = []
    for row in block.top_pads + block.bottom_pads:
        pads = bounding(row)
        shapes.append(Shape("met1", Box(x0, pads.y0, x1, pads.y1), "gate"))
    for gx0, gx1 in gaps:
        for y0, y1 in bars:
            region = Box(gx0, y0, gx1, y1)
            shapes.append(Shape("met1", region, "gate"))
            shapes += stack(region, "met1", "met3", "gate", rules, grid)
    gate_straps = [Box(gx0, bars[0][0], gx1, bars[-1][1]) for gx0, gx1 in gaps]
    shapes += [Shape("met3", box, "gate") for box in gate_straps]
    for plate in block.plates:
        strap = _well_strap(plate, rules, grid)
        shapes += stack(Box(strap[0], plate.y0, strap[1], plate.y1), "met1", "met2", "well", rules, grid)
    return shapes, gate_straps, bars


def _well_strap(column, rules, grid):
    """The x span of the well's met2 strap down a column, as narrow as its via1 allows."""
    centre = (column.x0 + column.x1) // 2
    half = snap_up(nm(rules.via1.size) + 2 * nm(rules.via1.above_end), 2 * grid) // 2
    return centre - half, centre + half


# FLOORPLAN
@dataclass
class Floorplan:
    instances: list
    shapes: list
    pins: list
    ring: guard.Ring
    offset: int  # nm from the axis to each block's centre


def _ring(shapes, block, offset, kit_name):
    """The p+ ring around both blocks: clear of each well by the kit's p+ tap to n-well spacing,
    and of the wiring by the ring's own spacings. Symmetric about the axis."""
    rules = kit.well_ring_rules(kit_name)
    grid = nm(kit.grid(kit_name))
    content = {"li": [], "met1": [s.box for s in shapes if s.layer == "met1"], "pc": [], "diff": []}
    wells = []
    for sign in (-1, 1):
        for layer in ("li", "pc"):
            content[layer].append(block.extents[layer].moved(sign * offset, 0))
        content["diff"].append(block.extents["tap"].moved(sign * offset, 0))
        wells.append(block.extents["nwell"].moved(sign * offset, 0).grow(nm(rules.ptap_nwell_space)))
    metal2 = bounding([s.box for s in shapes if s.layer == "met2"])
    hole = bounding([guard.clearance(content, "p", kit_name), *wells, metal2])
    half_x = snap_up(max(-hole.x0, hole.x1), grid)
    return guard.ring(Box(-half_x, hole.y0 - hole.y0 % grid, half_x, snap_up(hole.y1, grid)), "p", "vss", kit_name)


def floorplan(block, kit_name=kit.DEFAULT_KIT):
    rules = kit.routing_rules(kit_name)
    grid = nm(rules.grid)
    well_rules = kit.well_ring_rules(kit_name)
    local, gate_straps, bars = route_block(block, rules, grid)

    # the blocks stand a well spacing apart, or farther where the plates' gap asks for it
    half_gap = snap_up(nm(rules.met5.space), 2 * grid) // 2
    reach = max(block.extents["nwell"].x1 + snap_up(nm(well_rules.nwell_space), 2 * grid) // 2,
                gate_straps[-1].x1 + half_gap)
    offset = snap_up(reach, 2 * grid)

    # BOTH BLOCKS
    instances = [Instance("xvp", "var", "N", -offset, 0), Instance("xvn", "var", "FN", offset, 0)]
    shapes = [Shape("nwell", block.extents["nwell"].moved(sign * offset, 0), "vctrl") for sign in (-1, 1)]
    for sign, gate in zip((-1, 1), GATES):
        nets = {"gate": gate, "well": "vctrl"}
        for shape in local:
            box = shape.box.oriented("N" if sign < 0 else "FN").moved(sign * offset, 0)
            shapes.append(Shape(shape.layer, box, nets[shape.net]))

    # WELL STRAPS AND BUS
    space = nm(rules.met2.space)
    bus_top = bars[0][0] - space
    bus_top -= bus_top % grid
    bus = Box(-offset + block.columns[0][0], bus_top - nm(BUS), offset - block.columns[0][0], bus_top)
    shapes.append(Shape("met2", bus, "vctrl"))
    for sign in (-1, 1):
        for column in block.columns:
            x0, x1 = _well_strap(Box(column[0], 0, column[1], 0), rules, grid)
            strap = Box(x0, bus.y0, x1, block.rows[-1][1]).oriented("N" if sign < 0 else "FN")
            shapes.append(Shape("met2", strap.moved(sign * offset, 0), "vctrl"))

    # PLATES
    met5 = {}
    for sign, gate in zip((-1, 1), GATES):
        straps = [box.oriented("N" if sign < 0 else "FN").moved(sign * offset, 0) for box in gate_straps]
        outer = max(max(abs(box.x0), abs(box.x1)) for box in straps)
        y0, y1 = bars[0][0], bars[-1][1]
        boxes = {}
        for layer in ("met4", "met5"):
            box = Box(-outer, y0, -half_gap, y1) if sign < 0 else Box(half_gap, y0, outer, y1)
            boxes[layer] = box
            shapes.append(Shape(layer, box, gate))
        for strap in straps:
            shapes += stack(strap.intersection(boxes["met4"]), "met3", "met4", gate, rules, grid)
        shapes += stack(boxes["met4"], "met4", "met5", gate, rules, grid)
        met5[gate] = boxes["met5"]

    ring = _ring(shapes, block, offset, kit_name)
    shapes += list(ring.shapes)
    pins = [(gate, "metal5", met5[gate].magic()) for gate in GATES]
    pins.append(("vctrl", "metal2", bus.magic()))
    pins.append(("vss", "metal1", ring.side("met1", "bottom").magic()))
    return Floorplan(instances, shapes, pins, ring, offset)


# BUILD
def build(params=vco.VcoParams(), build_dir="build", kit_name=kit.DEFAULT_KIT):
    """Draw the varactor pair into BUILD/gds, after the sizes are checked; a refused size writes nothing."""
    root = Path(build_dir)
    target = root / "gds" / f"{CELL}.gds"
    target.unlink(missing_ok=True)
    size = check(params, kit_name)
    device = magic.Device("var", DEVICE, generator_parameters(size))
    drawn = magic.probe([device], root / "magic" / CELL / "probe", kit_name)
    block = read_block(drawn["var"], kit_name)
    plan = floorplan(block, kit_name)
    draw_plan(CELL, plan, [device], target, root, kit_name)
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
    except (VaractorError, vco.VcoError, LayoutError, magic.MagicError, kit.KitError) as error:
        print(f"{CELL}: {error}", file=sys.stderr)
        return 2
    outer = plan.ring.outer
    print(f"{target}: {outer.width / 1000:g} by {outer.height / 1000:g} um, blocks {2 * plan.offset / 1000:g} um "
          f"apart")
    return 0


if __name__ == "__main__":
    sys.exit(main())
