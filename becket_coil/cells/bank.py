import argparse
import math
import re
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

from becket_coil import kit, magic
from becket_coil.cells import guard, vco
from becket_coil.cells.layout import (SPACED, Box, Instance, LayoutError, Shape, bounding, draw_plan, gds_boxes, nm,
                                      read_device, shrink, snap_up, stack, um, via_cuts)

CELL = "cap_bank"
MIM = "sky130_fd_pr__cap_mim_m3_1"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
ROWS = 3  # rows of the unit array; the outer two are alike and every row reads the same both ways

# wiring widths, um
LINE = 1.2  # met4 from the bottom plates of a column down to the buses
SPINE = 2.8  # met4 on the axis, the fixed MIMs' bottom plates and the switches' vss
DROP = 0.66  # met3 from a switch's gate or drain down to its pull-up
RISER = 1.0  # met2 from a bus down to its switch's drain track
RISER_PITCH = 6.0
POST = 0.8  # via stack from a switch's vss track up to the vss sheet
POST_PITCH = 3.0
CODE_BUS = 0.8


class BankError(ValueError):
    pass


# SIZES
@dataclass(frozen=True)
class BankSize:
    unit: int  # nm, side of a unit MIM
    fixed: int
    fixed_units: int
    bits: int
    finger: int  # nm, of the switches
    length: int
    fingers: tuple  # of each bit's switch
    pullup: tuple  # (w, l) in nm of the pull-up, then of its enable
    enable: tuple


def placement(bits):
    """The bit of every unit in the array, {(row, column): bit}, point symmetric about the middle
    unit, which is bit 0. The outer rows are alike, so a column's units there share a bit.

    The centroid of every bit is the middle of the array, so a linear gradient adds no error to
    any step and the code stays monotonic."""
    units = 2 ** bits - 1
    columns = units // ROWS
    middle = columns // 2
    quads = [[(0, column), (0, columns - 1 - column), (2, column), (2, columns - 1 - column)]
             for column in range(middle)]
    pairs = [[(0, middle), (2, middle)]] + [[(1, column), (1, columns - 1 - column)] for column in range(middle)]
    found = {(1, middle): 0}
    for bit in range(bits - 1, 0, -1):
        need = 2 ** bit
        while need >= 4 and quads:
            found.update(dict.fromkeys(quads.pop(0), bit))
            need -= 4
        while need:
            found.update(dict.fromkeys(pairs.pop(0), bit))
            need -= 2
    return found


def _even_steps(name, value, step):
    if not math.isclose(nm(value), value * 1000, abs_tol=1e-6) or nm(value) % step:
        raise BankError(f"{name} = {value:g} um is no whole number of {step / 1000:g} um steps; the generator "
                        f"draws it about its centre, so it would be drawn off the schematic's size")


def check(params, kit_name=kit.DEFAULT_KIT):
    """Refuse a bank that can't be drawn as the schematic has it, before anything is drawn."""
    try:
        vco.check(params)
    except vco.VcoError as error:
        raise BankError(str(error)) from None
    mim = kit.device_limits(MIM, kit_name)
    for name in ("unit_w", "fixed_w"):
        value = getattr(params, name)
        if value < mim.wmin - 1e-9:
            raise BankError(f"{name} = {value:g} um is below the {mim.wmin:g} um minimum side of {MIM}")
        if value > mim.wmax + 1e-9:
            raise BankError(f"{name} = {value:g} um is above the {mim.wmax:g} um maximum side of {MIM}")
    step = 2 * nm(kit.grid(kit_name))
    for name in ("unit_w", "fixed_w", "switch_finger", "switch_l", "pullup_w", "pullup_l", "enable_l"):
        _even_steps(name, getattr(params, name), step)
    units = 2 ** params.bits - 1
    if units % ROWS or (units // ROWS) % 2 == 0:
        raise BankError(f"bits = {params.bits} gives {units} units a side, which can't stand point symmetric in "
                        f"{ROWS} rows; the array needs an even bit count")
    nfet = kit.device_limits(NFET, kit_name)
    if params.switch_finger < nfet.wmin - 1e-9 or params.switch_l < nfet.lmin - 1e-9:
        raise BankError(f"switch_finger = {params.switch_finger:g} um and switch_l = {params.switch_l:g} um: "
                        f"{NFET} is drawn {nfet.wmin:g} um wide and {nfet.lmin:g} um long at least")
    fingers = params.switch_w / params.switch_finger
    if not math.isclose(fingers, round(fingers)):
        raise BankError(f"switch_w = {params.switch_w:g} um is no whole number of {params.switch_finger:g} um "
                        f"fingers")
    pfet = kit.device_limits(PFET, kit_name)
    if params.pullup_w < pfet.wmin - 1e-9 or min(params.pullup_l, params.enable_l) < pfet.lmin - 1e-9:
        raise BankError(f"the pull-up and its enable are below the {pfet.wmin:g} um by {pfet.lmin:g} um that "
                        f"{PFET} is drawn at least")
    return BankSize(nm(params.unit_w), nm(params.fixed_w), params.fixed_units, params.bits,
                    nm(params.switch_finger), nm(params.switch_l),
                    tuple(round(fingers) * 2 ** bit for bit in range(params.bits)),
                    (nm(params.pullup_w), nm(params.pullup_l)), (nm(params.pullup_w), nm(params.enable_l)))


def generators(size):
    """Every device kind the bank places, by the name of the Tcl variable that holds its cell."""
    def mim(side):
        text = f"{side / 1000:.3f}"
        return (("w", text), ("l", text))

    def mos(width, length, fingers):
        return (("w", f"{width / 1000:.3f}"), ("l", f"{length / 1000:.3f}"), ("nf", fingers), ("m", 1),
                ("guard", 0))

    found = {"unit": magic.Device("unit", MIM, mim(size.unit)),
             "fixed": magic.Device("fixed", MIM, mim(size.fixed)),
             "pullup": magic.Device("pullup", PFET, mos(*size.pullup, 1)),
             "enable": magic.Device("enable", PFET, mos(*size.enable, 1))}
    for bit, fingers in enumerate(size.fingers):
        found[f"switch{bit}"] = magic.Device(f"switch{bit}", NFET, mos(size.finger, size.length, fingers))
    return found


# MIM CELLS
@dataclass(frozen=True)
class MimCell:
    """A generated MIM in the frame of its capm's centre: the plates and the bottom plate's met4 contact."""
    offset: tuple  # the capm's centre in the cell's own frame
    capm: Box
    met3: Box
    top: Box  # met4 over the capm
    strip: Box  # met4 over the bottom plate's contacts, on the right


def read_mim(cell):
    capm = bounding(gds_boxes(cell, "capm"))
    cx, cy = capm.center
    met4 = gds_boxes(cell, "met4")
    top = [box for box in met4 if box.intersection(capm) is not None]
    strip = [box for box in met4 if box.intersection(capm) is None]
    if len(top) != 1 or len(strip) != 1 or strip[0].x0 < capm.x1:
        raise LayoutError(f"{cell.name}: expected one met4 plate over the MIM and one contact strip on its right")
    return MimCell((cx, cy), capm.moved(-cx, -cy), bounding(gds_boxes(cell, "met3")).moved(-cx, -cy),
                   top[0].moved(-cx, -cy), strip[0].moved(-cx, -cy))


def mim_instance(name, cell, mim, orientation, x, y):
    """An instance whose capm is centred on (x, y)."""
    sign = 1 if orientation in ("N", "FS") else -1
    return Instance(name, cell, orientation, x - sign * mim.offset[0], y - mim.offset[1])


def mim_boxes(mim, orientation, x, y):
    return {name: getattr(mim, name).oriented(orientation).moved(x, y) for name in ("capm", "met3", "top", "strip")}


# LEFT HALF
# The left half is drawn on its own with the nets of outp, and the right half is its mirror image
# with every net of one side exchanged for the other's.
@dataclass
class Half:
    instances: list = field(default_factory=list)
    shapes: list = field(default_factory=list)
    plates: dict = field(default_factory=lambda: {"unit": [], "fixed": []})  # met4 over each MIM
    lines: dict = field(default_factory=dict)  # bit: [(x0, x1, top) of each met4 line down to the buses]
    crown: int = 0  # top of the spine


def _rules(kit_name):
    rules = kit.routing_rules(kit_name)
    return rules, nm(rules.grid)


def unit_array(mim, bits, half, rules, capm_space, grid):
    """The units in three rows beside the spine, every column's bottom plates on two met4 lines: the
    outer rows' on the right of the column, the middle row's, drawn mirrored, on its left. The
    lowest row's capm centres stand on y = 0. Returns the top of the array's capm and met3."""
    space = nm(rules.met4.space)
    line = nm(LINE)
    bits_at = placement(bits)
    columns = max(column for _, column in bits_at) + 1
    pitch = snap_up(max(2 * (mim.strip.x0 + line) + space, mim.met3.x1 - mim.capm.x0 + capm_space), 2 * grid)
    row_pitch = snap_up(mim.met3.y1 - mim.capm.y0 + capm_space, 2 * grid)
    last = -(nm(SPINE) // 2 + space + mim.strip.x0 + line)
    last -= last % (2 * grid)
    for (row, column), bit in sorted(bits_at.items()):
        x = last - (columns - 1 - column) * pitch
        y = row * row_pitch
        orientation = "FN" if row == 1 else "N"
        half.instances.append(mim_instance(f"xc{bit}_{row}_{column}p", "unit", mim, orientation, x, y))
        boxes = mim_boxes(mim, orientation, x, y)
        half.plates["unit"].append(boxes["top"])
        if row == 1:
            reach = (boxes["strip"].x1 - line, boxes["strip"].x1, y + mim.strip.y1)
        elif row == ROWS - 1:
            reach = (boxes["strip"].x0, boxes["strip"].x0 + line, y + mim.strip.y1)
        else:
            continue
        half.lines.setdefault(bit, []).append(reach)
    top = (ROWS - 1) * row_pitch
    return top + mim.capm.y1, top + max(mim.met3.y1, mim.strip.y1)


def fixed_block(mim, units, array_top, half, rules, capm_space, grid):
    """The fixed MIMs in two columns above the array and beside the spine, every bottom plate in one
    met3 plate that runs across the axis to the other side's, the inner column's contacts under
    the spine."""
    spine = nm(SPINE) // 2
    inner = -spine - mim.strip.x0
    pitch = snap_up(mim.met3.x1 - mim.capm.x0 + capm_space, 2 * grid)
    outer = inner - pitch
    row_pitch = snap_up(mim.met3.y1 - mim.capm.y0 + capm_space, 2 * grid)
    capm_top, metal_top = array_top
    bottom = max(capm_top - mim.met3.y0, metal_top - mim.capm.y0) + capm_space
    bottom = max(bottom, metal_top + nm(rules.met4.wide_space) - min(mim.top.y0, mim.strip.y0))
    bottom = snap_up(bottom, 2 * grid)
    columns = [inner] if units == 1 else [inner, outer]
    rows = math.ceil(units / len(columns))
    slots = [(column, row) for row in range(rows) for column in columns][:units]
    for index, (x, row) in enumerate(slots):
        y = bottom + row * row_pitch
        half.instances.append(mim_instance(f"xf{index}p", "fixed", mim, "N", x, y))
        half.plates["fixed"].append(mim.top.moved(x, y))

    # the two sides' fixed MIMs carry the tank's largest current between them, so their bottom
    # plates are joined on met3 rather than through the generator's contacts and met4
    top = bottom + (rows - 1) * row_pitch
    half.shapes.append(Shape("met3", Box(min(columns) + mim.met3.x0, bottom + mim.met3.y0, 0, top + mim.met3.y1),
                             "vss"))
    half.crown = top + mim.strip.y1


# SWITCHES
@dataclass
class Switch:
    """A bit's switch in its own frame: drains on the odd strips, sources on the even ones, so the
    drains are the inner strips as the kit's symbol counts ad. The gate and drain leave at the
    left end, each on a met3 drop."""
    bit: int
    device: object  # a layout.DeviceCell
    shapes: list
    drain: Box  # met2 track over the drains
    source: Box
    code_drop: Box  # where the gate's drop leaves, on met3
    drain_drop: Box
    x: int = 0


def _column(strip, rules):
    """The x span of the via1 column down the middle of a strip, and of the met1 around it."""
    centre = (strip.x0 + strip.x1) // 2
    half = nm(rules.via1.size) // 2
    return (centre - half, centre + half), (centre - half - nm(rules.via1.below), centre + half + nm(rules.via1.below))


def _tracks(device, rules, grid):
    """Drain track over the upper half of the strips and vss over the lower, each past the outer
    via columns by the end enclosure."""
    strips = device.strips
    y0, y1 = strips[0].y0, strips[0].y1
    half = snap_up(nm(rules.met2.space), 2 * grid) // 2
    middle = (y0 + y1) // 2
    middle -= middle % grid
    x0 = _column(strips[0], rules)[0][0] - nm(rules.via1.above_end)
    x1 = snap_up(_column(strips[-1], rules)[0][1] + nm(rules.via1.above_end), grid)
    x0 -= x0 % grid
    return Box(x0, middle + half, x1, y1), Box(x0, y0, x1, middle - half)


def _strip_cuts(strip, track, net, rules, grid):
    """via1 down the middle of a strip onto a track, with the strip widened around them."""
    (x0, x1), _ = _column(strip, rules)
    room = Box(x0, strip.y0, x1, strip.y1)
    region = shrink(room, 0, nm(rules.via1.below_end), "y").intersection(
        shrink(track, 0, nm(rules.via1.above_end), "y"))
    found = [replace(cut, net=net) for cut in via_cuts(rules.via1, region, grid)]
    patch = bounding([cut.box for cut in found]).grow(nm(rules.via1.below), nm(rules.via1.below_end))
    return found + [Shape("met1", patch, net)]


def route_switch(bit, device, rules, grid):
    drain_net, gate_net = f"b{bit}", f"code{bit}"
    drain, source = _tracks(device, rules, grid)
    shapes = []
    for index, strip in enumerate(device.strips):
        if index % 2:
            shapes += _strip_cuts(strip, drain, drain_net, rules, grid)
        else:
            shapes += _strip_cuts(strip, source, "vss", rules, grid)

    # GATE
    # the generator alternates the gate contacts between the top and the bottom at this length,
    # so a bar joins each row of pads and a met1 column at the left end joins both bars
    top = bounding(device.top_pads)
    bottom = bounding(device.bottom_pads)
    drop = nm(DROP)
    join_x1 = min(device.strips[0].x0, _column(device.strips[0], rules)[1][0]) - nm(rules.met1.space)
    join_x1 -= join_x1 % grid
    join_x0 = join_x1 - drop
    shapes.append(Shape("met1", Box(join_x0, top.y0, top.x1, top.y1), gate_net))
    shapes.append(Shape("met1", Box(join_x0, bottom.y0, bottom.x1, bottom.y1), gate_net))
    landing = Box(join_x0, bottom.y1 - drop, join_x1, bottom.y1)
    shapes.append(Shape("met1", Box(join_x0, landing.y0, join_x1, top.y1), gate_net))
    shapes += stack(landing, "met1", "met3", gate_net, rules, grid)

    # DRAIN TO ITS PULL-UP
    space3 = nm(rules.met3.space)
    drop_x0 = join_x0 - space3 - drop
    drain = Box(drop_x0, drain.y0, drain.x1, drain.y1)
    shapes.append(Shape("met2", drain, drain_net))
    shapes += stack(Box(drop_x0, drain.y0, drop_x0 + drop, drain.y1), "met2", "met3", drain_net, rules, grid)
    shapes.append(Shape("met2", source, "vss"))

    # POSTS UP TO THE VSS SHEET
    # posts keep clear of the gate's drop, which leaves just beyond the left end of the track
    post = nm(POST)
    pitch = nm(POST_PITCH)
    room = source.width - 2 * space3
    count = max(1, (room - post) // pitch + 1)
    start = source.x0 + space3 + (room - post - (count - 1) * pitch) // 2
    start -= start % grid
    for index in range(count):
        x = start + index * pitch
        shapes += stack(Box(x, source.y0, x + post, source.y1), "met2", "met4", "vss", rules, grid)
    return Switch(bit, device, shapes, drain, source, landing, Box(drop_x0, drain.y0, drop_x0 + drop, drain.y1))


def _switch_extents(switch):
    extents = dict(switch.device.extents)
    for shape in switch.shapes:
        if shape.layer in SPACED or shape.layer == "met3":
            box = shape.box
            extents[shape.layer] = extents[shape.layer].union(box) if shape.layer in extents else box
    return extents


def row_order(bits):
    """Bits from the axis outward, largest first: the largest switch stands under the unit array,
    which is beside the axis, so its return across the axis is the shortest."""
    return list(range(bits - 1, -1, -1))


def place_row(switches, rules, ring_rules, kit_name, grid):
    """Switches side by side from the axis outward, each clear of the last on every layer."""
    spacing = {"diff": nm(ring_rules.tap_space), "poly": nm(kit.rule("poly.2", kit_name)), "li": nm(rules.li.space),
               "met1": nm(rules.met1.space), "met2": nm(rules.met2.space), "met3": nm(rules.met3.space),
               "npc": nm(kit.rule("npc.2", kit_name)), "licon": nm(ring_rules.licon_space)}
    # the innermost switches leave the spine's tie to the ring clear on every layer of its stack
    edge = -(nm(SPINE) // 2 + nm(rules.met3.space))
    for switch in switches:
        extents = _switch_extents(switch)
        x = edge - max(box.x1 for box in extents.values())
        switch.x = x - x % (2 * grid)
        edge = min(switch.x + box.x0 - spacing.get(layer, 0) for layer, box in extents.items())
    return switches


# PULL-UPS
@dataclass
class Pullup:
    shapes: list
    content: list  # met1 that the ring keeps its spacing from
    gate: Box  # landing of the code drop
    drain: Box  # landing of the drain drop
    enable: Box  # landing of the run_b drop
    leg: Box  # met1 from the enable's source down to the ring, its bottom left open
    enable_x: int


def route_pullup(bit, pullup, enable, x, drain_x, rules, ring_rules, grid):
    """The pull-up centred on x and its enable on its right, their centres on y = 0."""
    drop = nm(DROP)
    space1 = nm(rules.met1.space)
    height = snap_up(nm(rules.via2.size) + 2 * nm(rules.via2.below_end), grid)
    top = pullup.top_pads[0].moved(x, 0)
    dx = max(pullup.diff.x1 + nm(ring_rules.tap_space) - enable.diff.x0, pullup.top_pads[0].x1 + space1 + drop // 2)
    enable_x = x + snap_up(dx, 2 * grid)
    left, right = (strip.moved(x, 0) for strip in pullup.strips)
    source_left, source_right = (strip.moved(enable_x, 0) for strip in enable.strips)
    enable_top = enable.top_pads[0].moved(enable_x, 0)
    enable_bottom = enable.bottom_pads[0].moved(enable_x, 0)

    drain = Box(drain_x - drop // 2, -height // 2, drain_x + drop // 2, height // 2)
    if drain.y1 + space1 > top.y0:
        raise LayoutError(f"the pull-up's drain landing of {height} nm can't pass between its gate contacts")
    gate = Box(x - drop // 2, top.y0, x + drop // 2, top.y0 + height)
    run = Box(enable_x - drop // 2, enable_top.y0, enable_x + drop // 2, enable_top.y0 + height)
    nets = {"drain": f"b{bit}", "gate": f"code{bit}", "u": f"u{bit}"}
    content = [Box(min(drain.x0, left.x0), drain.y0, max(drain.x1, left.x1), drain.y1), gate, run,
               Box(right.x0, right.y0, source_left.x1, source_left.y1)]
    shapes = [Shape("met1", content[0], nets["drain"]), Shape("met1", gate, nets["gate"]),
              Shape("met1", run, "run_b"), Shape("met1", content[3], nets["u"])]
    shapes += stack(drain, "met1", "met3", nets["drain"], rules, grid)
    shapes += stack(gate, "met1", "met3", nets["gate"], rules, grid)
    shapes += stack(run, "met1", "met3", "run_b", rules, grid)

    # the gate contacts below the diffusion are left unused, so a short one is lengthened to the
    # met1 minimum area
    for pad, net in ((pullup.bottom_pads[0].moved(x, 0), nets["gate"]), (enable_bottom, "run_b")):
        least = snap_up(-(-round(rules.met1.area * 1e6) // pad.width), grid)
        if pad.height < least:
            longer = Box(pad.x0, pad.y1 - least, pad.x1, pad.y1)
            shapes.append(Shape("met1", longer, net))
            content.append(longer)

    # the enable's source reaches vdd on the ring's bottom side, past its own gate contact
    leg_x0 = max(source_right.x1, enable_bottom.x1 + space1)
    leg = Box(leg_x0, source_right.y0, leg_x0 + nm(rules.met1.width) * 2, source_right.y1)
    reach = Box(source_right.x0, source_right.y0, leg.x1, source_right.y1)
    shapes.append(Shape("met1", reach, "vdd"))
    content.append(reach)
    return Pullup(shapes, content, gate, drain, run, leg, enable_x)


# FLOORPLAN
BUS = 1.2  # um, met3 of bit 0's bottom plates; every bit adds BUS_STEP
BUS_STEP = 0.5
GAP = 1.0  # um between the bus band, the p+ ring, the n-well ring and the code band
SIDED = re.compile(r"^(?:[bu]\d+|out)$")  # nets of which each side has its own


@dataclass
class Floorplan:
    instances: list
    shapes: list
    pins: list
    rings: dict  # kind: guard.Ring
    sheets: dict  # net: the met5 boxes of its sheet


def _sided(net, side="p"):
    return f"{net}{side}" if SIDED.match(net) else net


def _mirror(shapes, instances):
    """The right half: the left one mirrored about the axis, with outp's side exchanged for outn's."""
    flipped = {"N": "FN", "FN": "N", "S": "FS", "FS": "S"}

    def other(net):
        return _sided(net[:-1], "n") if SIDED.match(net[:-1]) and net.endswith("p") else net

    mirrored = [Shape(s.layer, s.box.oriented("FN"), other(s.net)) for s in shapes]
    placed = [Instance(item.name[:-1] + "n", item.cell, flipped[item.orientation], -item.x, item.y)
              for item in instances]
    return mirrored, placed


def floorplan(cells, size, kit_name=kit.DEFAULT_KIT):
    rules, grid = _rules(kit_name)
    ring_rules = kit.ring_rules(kit_name)
    unit, fixed = cells["unit"], cells["fixed"]
    half = Half()

    # MIM FIELD
    capm_space = nm(kit.mim_met3_space(kit_name))
    array_top = unit_array(unit, size.bits, half, rules, capm_space, grid)
    fixed_block(fixed, size.fixed_units, array_top, half, rules, capm_space, grid)
    shapes = list(half.shapes)

    # BUS BAND
    y = unit.capm.y0 - capm_space
    y -= y % grid
    buses = {}
    for bit in range(size.bits - 1, -1, -1):
        width = snap_up(nm(BUS + BUS_STEP * bit), grid)
        buses[bit] = (y - width, y)
        y -= width + nm(rules.met3.wide_space if width >= nm(rules.met3.wide_width) else rules.met3.space)
    band_bottom = min(y0 for y0, _ in buses.values())

    # SWITCH ROW, IN ITS OWN FRAME
    switches = [route_switch(bit, cells[f"switch{bit}"], rules, grid) for bit in row_order(size.bits)]
    place_row(switches, rules, ring_rules, kit_name, grid)
    content = {"diff": [], "pc": [], "li": [], "met1": []}
    for switch in switches:
        for layer in content:
            box = switch.device.extents[layer].moved(switch.x, 0)
            content[layer] += [box, box.oriented("FN")]
        for shape in switch.shapes:
            if shape.layer == "met1":
                box = shape.box.moved(switch.x, 0)
                content["met1"] += [box, box.oriented("FN")]
    hole = guard.clearance(content, "p", kit_name)
    reach = snap_up(max(-hole.x0, hole.x1), grid)
    row_y = band_bottom - nm(GAP) - (hole.y1 + guard.stack(ring_rules, grid).tap)
    row_y -= row_y % grid
    p_ring = guard.ring(Box(-reach, hole.y0 + row_y, reach, hole.y1 + row_y), "p", "vss", kit_name)

    # RISERS AND LINES
    bus_span = {bit: [] for bit in buses}
    for switch in switches:
        half.instances.append(Instance(f"xs{switch.bit}p", f"switch{switch.bit}", "N", switch.x, row_y))
        shapes += [Shape(s.layer, s.box.moved(switch.x, row_y), _sided(s.net)) for s in switch.shapes]
        span = Box(switch.device.strips[0].x0, 0, switch.device.strips[-1].x1, 0).moved(switch.x, 0)
        riser = nm(RISER)
        count = max(1, (span.width - riser) // nm(RISER_PITCH) + 1)
        step = (span.width - riser) // max(1, count - 1)
        y0, y1 = buses[switch.bit]
        net = f"b{switch.bit}p"
        for index in range(count):
            x = span.x0 + index * step
            x -= x % grid
            shapes.append(Shape("met2", Box(x, switch.drain.y0 + row_y, x + riser, y1), net))
            shapes += stack(Box(x, y0, x + riser, y1), "met2", "met3", net, rules, grid)
            bus_span[switch.bit] += [x, x + riser]
    for bit, lines in half.lines.items():
        y0, y1 = buses[bit]
        net = f"b{bit}p"
        for x0, x1, top in lines:
            shapes.append(Shape("met4", Box(x0, y0, x1, top), net))
            shapes += stack(Box(x0, y0, x1, y1), "met3", "met4", net, rules, grid)
            bus_span[bit] += [x0, x1]
    for bit, (y0, y1) in buses.items():
        shapes.append(Shape("met3", Box(min(bus_span[bit]), y0, max(bus_span[bit]), y1), f"b{bit}p"))

    # PULL-UPS, IN THEIR OWN FRAME
    pullup, enable = cells["pullup"], cells["enable"]
    pairs = []
    for switch in switches:
        code = switch.code_drop.moved(switch.x, 0)
        drain = switch.drain_drop.moved(switch.x, 0)
        pairs.append(route_pullup(switch.bit, pullup, enable, (code.x0 + code.x1) // 2,
                                  (drain.x0 + drain.x1) // 2, rules, ring_rules, grid))
    content = {"diff": [], "pc": [], "li": [], "met1": []}
    for switch, pair in zip(switches, pairs):
        x = (switch.code_drop.x0 + switch.code_drop.x1) // 2 + switch.x
        for device, at in ((pullup, x), (enable, pair.enable_x)):
            for layer in content:
                box = device.extents[layer].moved(at, 0)
                content[layer] += [box, box.oriented("FN")]
        content["met1"] += [box for item in pair.content for box in (item, item.oriented("FN"))]
    hole = guard.clearance(content, "n", kit_name)
    reach = snap_up(max(-hole.x0, hole.x1), grid)
    well = kit.well_ring_rules(kit_name)
    top = hole.y1 + guard.stack(well, grid).tap + nm(well.nwell_tap_enclosure)
    pair_y = p_ring.outer.y0 - nm(GAP) - top
    pair_y -= pair_y % grid
    n_ring = guard.ring(Box(-reach, hole.y0 + pair_y, reach, hole.y1 + pair_y), "n", "vdd", kit_name)
    floor = n_ring.side("met1", "bottom")

    # CODE BAND
    space4 = nm(rules.met4.space)
    y = n_ring.outer.y0 - nm(well.nwell_tap_enclosure) - nm(GAP)
    y -= y % grid
    code_buses = {}
    for net in [f"code{bit}" for bit in range(size.bits - 1, -1, -1)] + ["run_b"]:
        code_buses[net] = (y - nm(CODE_BUS), y)
        y -= nm(CODE_BUS) + space4

    # DROPS
    # the gate's drop passes its pull-up's gate on the way down to its code bus
    drops = {net: [] for net in code_buses}
    for switch, pair in zip(switches, pairs):
        code = switch.code_drop.moved(switch.x, row_y)
        drain = switch.drain_drop.moved(switch.x, row_y)
        half.instances.append(Instance(f"xu{switch.bit}p", "pullup", "N", (code.x0 + code.x1) // 2, pair_y))
        half.instances.append(Instance(f"xe{switch.bit}p", "enable", "N", pair.enable_x, pair_y))
        shapes += [Shape(s.layer, s.box.moved(0, pair_y), _sided(s.net)) for s in pair.shapes]
        leg = pair.leg.moved(0, pair_y)
        shapes.append(Shape("met1", Box(leg.x0, floor.y0, leg.x1, leg.y1), "vdd"))
        net = f"code{switch.bit}"
        shapes.append(Shape("met3", Box(code.x0, code_buses[net][0], code.x1, code.y1), net))
        landing = pair.drain.moved(0, pair_y)
        shapes.append(Shape("met3", Box(drain.x0, landing.y0, drain.x1, drain.y1), f"b{switch.bit}p"))
        run = pair.enable.moved(0, pair_y)
        shapes.append(Shape("met3", Box(run.x0, code_buses["run_b"][0], run.x1, run.y1), "run_b"))
        drops[net].append((code.x0, code.x1))
        drops["run_b"].append((run.x0, run.x1))

    # MIRROR
    mirrored, placed = _mirror(shapes, half.instances)
    shapes += mirrored
    instances = half.instances + placed

    # SHARED: CODE BUSES, SPINE, SHEETS AND RINGS
    pins = []
    for net, (y0, y1) in code_buses.items():
        spans = drops[net] + [(-x1, -x0) for x0, x1 in drops[net]]
        bus = Box(min(x0 for x0, _ in spans), y0, max(x1 for _, x1 in spans), y1)
        shapes.append(Shape("met4", bus, net))
        for x0, x1 in spans:
            shapes += stack(Box(x0, y0, x1, y1), "met3", "met4", net, rules, grid)
        pins.append((net, "metal4", bus.magic()))

    spine = nm(SPINE) // 2
    shapes.append(Shape("met4", Box(-spine, p_ring.outer.y1 - 1, spine, half.crown), "vss"))
    # the switches' return crosses the axis on met4 and met5, which run on over the pull-ups and,
    # on met5, over the code band too, where nothing else uses them
    sheet = p_ring.outer.union(n_ring.outer.grow(nm(well.nwell_tap_enclosure)))
    shapes.append(Shape("met4", sheet, "vss"))
    shapes.append(Shape("met5", sheet.union(Box(sheet.x0, y + space4, sheet.x1, sheet.y1)), "vss"))
    margin = nm(max(rules.via4.below, rules.via4.above))
    shapes += [replace(cut, net="vss") for cut in via_cuts(rules.via4, sheet.grow(-margin), grid)]
    tie = p_ring.side("met1", "top")
    tie = Box(-spine, tie.y0, spine, tie.y1 + nm(GAP) // 2)
    shapes.append(Shape("met1", tie, "vss"))
    shapes += stack(tie, "met1", "met4", "vss", rules, grid)
    shapes += list(p_ring.shapes) + list(n_ring.shapes)

    # TANK SHEETS
    # one met5 sheet a side over the array and the fixed block, which are of different widths
    sheets = {}
    half_gap = snap_up(nm(rules.met5.space), 2 * grid) // 2
    fixed_plates = bounding(half.plates["fixed"])
    unit_plates = bounding(half.plates["unit"])
    left = [Box(unit_plates.x0, unit_plates.y0, -half_gap, fixed_plates.y0),
            Box(fixed_plates.x0, fixed_plates.y0, -half_gap, fixed_plates.y1)]
    for net, orientation in (("outp", "N"), ("outn", "FN")):
        parts = [box.oriented(orientation) for box in left]
        shapes += [Shape("met5", box, net) for box in parts]
        for plate in half.plates["unit"] + half.plates["fixed"]:
            plate = plate.oriented(orientation)
            region = max((plate.intersection(box) for box in parts if plate.intersection(box)),
                         key=lambda box: box.width * box.height)
            shapes += [replace(cut, net=net) for cut in via_cuts(rules.via4, region.grow(-margin), grid)]
        sheets[net] = parts
        pins.append((net, "metal5", parts[1].magic()))
    # the vss pin sits on the ring where it is tied to the sheets, because the ring's met1 is one
    # contact wide and tens of ohms around, and the switches' return must not pass through it
    pins.append(("vdd", "metal1", n_ring.side("met1", "bottom").magic()))
    pins.append(("vss", "metal1", tie.magic()))
    return Floorplan(instances, shapes, pins, {"p": p_ring, "n": n_ring}, sheets)


# BUILD
def build(params=vco.VcoParams(), build_dir="build", kit_name=kit.DEFAULT_KIT):
    """Draw cap_bank into BUILD/gds, after the sizes are checked; a refused size writes nothing."""
    root = Path(build_dir)
    target = root / "gds" / f"{CELL}.gds"
    target.unlink(missing_ok=True)
    size = check(params, kit_name)
    devices = generators(size)
    drawn = magic.probe(devices.values(), root / "magic" / CELL / "probe", kit_name)
    cells = {name: read_mim(cell) if devices[name].generator == MIM else read_device(cell)
             for name, cell in drawn.items()}
    for name in ("pullup", "enable"):
        nwell = bounding(gds_boxes(drawn[name], "nwell"))
        cells[name] = replace(cells[name], extents=dict(cells[name].extents, nwell=nwell))
    plan = floorplan(cells, size, kit_name)
    draw_plan(CELL, plan, devices.values(), target, root, kit_name)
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
    except (BankError, vco.VcoError, LayoutError, magic.MagicError, kit.KitError) as error:
        print(f"{CELL}: {error}", file=sys.stderr)
        return 2
    outer = bounding([plan.rings["p"].outer, plan.rings["n"].outer] + [box for parts in plan.sheets.values()
                                                                     for box in parts])
    print(f"{target}: {outer.width / 1000:g} by {outer.height / 1000:g} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
