import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from becket_coil import kit, magic
from becket_coil.cells import devices
from becket_coil.cells.layout import (MAGIC_ORIENTATIONS, Box, Instance, LayoutError, Shape, bounding, cuts, nm,
                                      paint_list, read_device, snap_up, um)

KINDS = {"p": ("ptap", "ptap_licon"), "n": ("ntap", "ntap_licon")}
SAMPLE_CELL = "guard_rings"  # one ring of each kind, signed off on its own


@dataclass(frozen=True)
class Ring:
    kind: str
    net: str
    inner: Box  # the hole, inside the tap
    outer: Box  # the tap's outer edge
    shapes: tuple

    def side(self, layer, which):
        """One side of the ring on a layer: "left", "right", "bottom" or "top"."""
        index = ("bottom", "top", "left", "right").index(which)
        return [shape for shape in self.shapes if shape.layer == layer][index].box


@dataclass(frozen=True)
class Stack:
    tap: int  # widths in nm
    li: int
    met1: int


def rules_for(kind, kit_name=kit.DEFAULT_KIT):
    if kind not in KINDS:
        raise LayoutError(f"guard ring kind {kind!r} is not one of {sorted(KINDS)}")
    return kit.ring_rules(kit_name) if kind == "p" else kit.well_ring_rules(kit_name)


def stack(rules, grid):
    """Widths of the tap, li and met1 bands: one contact wide, each enclosing it as the rules ask."""
    step = 2 * grid  # the bands are centred on each other
    tap = max(nm(rules.tap_width), nm(rules.licon_size + 2 * rules.tap_licon_enclosure))
    li = max(nm(rules.li_width), nm(rules.licon_size + 2 * rules.li_licon_enclosure), nm(rules.mcon_size))
    met1 = max(nm(rules.met1_width), nm(rules.mcon_size + 2 * rules.met1_mcon_enclosure))
    tap, li, met1 = (snap_up(value, step) for value in (tap, li, met1))
    if li > tap or met1 > tap:
        raise LayoutError(f"the ring's li ({li} nm) or met1 ({met1} nm) is wider than its tap ({tap} nm)")
    return Stack(tap, li, met1)


def _band(layer, inner, outer, net):
    return [Shape(layer, box, net) for box in (
        Box(outer.x0, outer.y0, outer.x1, inner.y0),
        Box(outer.x0, inner.y1, outer.x1, outer.y1),
        Box(outer.x0, inner.y0, inner.x0, inner.y1),
        Box(inner.x1, inner.y0, outer.x1, inner.y1))]


def _contacts(layer, size_um, space_um, outer, width, grid):
    """Cuts along the centre line of every side, the corners taken by the bottom and top runs."""
    size = nm(size_um)
    pitch = size + nm(space_um)
    margin = (width - size) // 2
    found = []
    for y in (outer.y0 + margin, outer.y1 - margin - size):
        found += cuts(layer, size, pitch, Box(outer.x0 + margin, y, outer.x1 - margin, y + size), grid)
    for x in (outer.x0 + margin, outer.x1 - margin - size):
        region = Box(x, outer.y0 + margin + pitch, x + size, outer.y1 - margin - pitch)
        if region.height >= size:
            found += cuts(layer, size, pitch, region, grid)
    return found


def ring(inner, kind="p", net=None, kit_name=kit.DEFAULT_KIT):
    """A tap ring just outside inner (nm): tap, licon, li, mcon and met1, every width and pitch from the kit.

    The p ring is a substrate tie, for vss. The n ring is an n+ tap in an n-well that covers
    the ring and all it encloses, for vdd, as around pfets that share the well.
    """
    rules = rules_for(kind, kit_name)
    grid = nm(kit.grid(kit_name))
    widths = stack(rules, grid)
    net = net or ("vss" if kind == "p" else "vdd")
    for value in (inner.x0, inner.y0, inner.x1, inner.y1):
        if value % grid:
            raise LayoutError(f"the ring's inner box {inner} is off the {grid} nm grid")
    outer = inner.grow(widths.tap)
    tap, licon = KINDS[kind]

    shapes = _band(tap, inner, outer, net)
    for layer, width in (("li", widths.li), ("met1", widths.met1)):
        inset = (widths.tap - width) // 2
        shapes += _band(layer, inner.grow(inset), outer.grow(-inset), net)
    shapes += [Shape(licon, item.box, net) for item in
               _contacts(licon, rules.licon_size, rules.licon_space, outer, widths.tap, grid)]
    shapes += [Shape("mcon", item.box, net) for item in
               _contacts("mcon", rules.mcon_size, rules.mcon_space, outer, widths.tap, grid)]

    if kind == "n":
        # the well must be wide enough on its own where nothing else is drawn inside it
        enclosure = nm(rules.nwell_tap_enclosure)
        well = outer.grow(enclosure)
        if min(well.width, well.height) < nm(rules.nwell_width):
            raise LayoutError(f"the n-well over the ring, {well.width} by {well.height} nm, is below the "
                              f"{rules.nwell_width} um minimum width (nwell.1)")
        shapes.insert(0, Shape("nwell", well, net))
    return Ring(kind, net, inner, outer, tuple(shapes))


def clearance(content, kind="p", kit_name=kit.DEFAULT_KIT):
    """The smallest hole for a ring around content ({layer: [Box]} of diff, pc, li and met1 in nm)
    that keeps the ring's tap, li and met1 at their spacings from it."""
    rules = rules_for(kind, kit_name)
    grid = nm(kit.grid(kit_name))
    widths = stack(rules, grid)
    reach = {"diff": nm(rules.tap_space), "pc": nm(rules.poly_contact_space),
             "li": nm(rules.li_space) - (widths.tap - widths.li) // 2,
             "met1": nm(rules.met1_space) - (widths.tap - widths.met1) // 2}
    unknown = set(content) - set(reach)
    if unknown:
        raise LayoutError(f"no ring clearance is known for {sorted(unknown)}")
    hole = bounding([box.grow(reach[layer]) for layer, boxes in content.items() for box in boxes])
    return Box(hole.x0 - hole.x0 % grid, hole.y0 - hole.y0 % grid, snap_up(hole.x1, grid), snap_up(hole.y1, grid))


# SAMPLE CELL
SAMPLE_DEVICES = {"p": ("nfet", "sky130_fd_pr__nfet_01v8", "vss"), "n": ("pfet", "sky130_fd_pr__pfet_01v8", "vdd")}
SAMPLE_FINGER = 1.0  # um, one finger of each test device


def sample_devices(kit_name=kit.DEFAULT_KIT):
    found = {}
    for kind, (name, generator, _) in SAMPLE_DEVICES.items():
        limits = kit.device_limits(generator, kit_name)
        found[kind] = magic.Device(name, generator, (("w", f"{max(SAMPLE_FINGER, limits.wmin):.3f}"),
                                                     ("l", f"{limits.lmin:.3f}"), ("nf", 1), ("m", 1), ("guard", 0)))
    return found


def sample_layout(devices, kit_name=kit.DEFAULT_KIT):
    """Each ring around one device of its kind, the device's source tied to the ring; the rings lie
    side by side, and the drain and gate of each device are pins beside vss and vdd."""
    n_rules = kit.well_ring_rules(kit_name)
    p_rules = kit.ring_rules(kit_name)
    grid = nm(kit.grid(kit_name))
    shapes, pins, instances = [], [], []
    left = 0  # where the next ring's outermost layer begins
    for kind in ("p", "n"):
        name, _, net = SAMPLE_DEVICES[kind]
        device = devices[kind]
        # a lone gate pad is below the met1 minimum area, so each is lengthened away from the gate
        pads = [_lengthened(pad, top, p_rules.met1_width, kit.routing_rules(kit_name).met1.area, grid)
                for pads_, top in ((device.top_pads, True), (device.bottom_pads, False)) for pad in pads_]
        content = {layer: [device.extents[layer]] for layer in ("diff", "pc", "li", "met1")}
        content["met1"] += pads
        hole = clearance(content, kind, kit_name)
        rules = rules_for(kind, kit_name)
        shift = left + stack(rules, grid).tap + (nm(n_rules.nwell_tap_enclosure) if kind == "n" else 0) - hole.x0
        around = ring(hole.moved(shift, 0), kind, net, kit_name)
        instances.append(Instance(name, name, "N", shift, 0))

        drain, source = (strip.moved(shift, 0) for strip in (device.strips[0], device.strips[-1]))
        gate = pads[0].moved(shift, 0)
        shapes += [Shape("met1", pad.moved(shift, 0), f"{name[0]}g") for pad in pads[1:]]
        side = around.side("met1", "right")
        middle = (source.y0 + source.y1) // 2
        width = nm(p_rules.met1_width)
        shapes.append(Shape("met1", Box(source.x0, middle - width, side.x1, middle + width), net))
        for pin, box in ((f"{name[0]}d", drain), (f"{name[0]}g", gate)):
            shapes.append(Shape("met1", box, pin))
            pins.append((pin, "metal1", box.magic()))
        pins.append((net, "metal1", around.side("met1", "bottom").magic()))
        shapes += list(around.shapes)

        # the well of the n ring keeps clear of the p tap and of its implant
        left = around.outer.x1 + snap_up(nm(n_rules.ptap_nwell_space + p_rules.psdm_tap_enclosure), grid)
    return shapes, pins, instances


def _lengthened(pad, top, width_um, area_um2, grid):
    height = snap_up(-(-round(area_um2 * 1e6) // max(pad.width, nm(width_um))), grid)
    if pad.height >= height:
        return pad
    return Box(pad.x0, pad.y0, pad.x1, pad.y0 + height) if top else Box(pad.x0, pad.y1 - height, pad.x1, pad.y1)


def schematic(generators, kit_name=kit.DEFAULT_KIT):
    lines = [f"* {SAMPLE_CELL}: a p+ ring and an n-well ring, each around one device",
             f".subckt {SAMPLE_CELL} vss vdd nd ng pd pg"]
    for kind, (name, generator, net) in SAMPLE_DEVICES.items():
        values = dict(generators[kind].parameters)
        card = devices.mos(generator, float(values["w"]), float(values["l"]), 1, kit_name)
        lines.append(f"x{name[0]} {name[0]}d {name[0]}g {net} {net} {card}")
    lines.append(f".ends {SAMPLE_CELL}")
    return "\n".join(lines) + "\n"


def build(build_dir, kit_name=kit.DEFAULT_KIT):
    root = Path(build_dir)
    gds = root / "gds" / f"{SAMPLE_CELL}.gds"
    netlist = root / "spice" / f"{SAMPLE_CELL}.spice"
    netlist.unlink(missing_ok=True)
    generators = sample_devices(kit_name)
    folder = root / "magic" / SAMPLE_CELL
    drawn = magic.probe(generators.values(), folder / "probe", kit_name)
    cells = {kind: read_device(drawn[item.name]) for kind, item in generators.items()}
    shapes, pins, instances = sample_layout(cells, kit_name)
    rules = kit.routing_rules(kit_name)
    placed = [{"name": item.name, "cell": item.cell, "magic_orientation": MAGIC_ORIENTATIONS[item.orientation],
               "x": um(item.x), "y": um(item.y)} for item in instances]
    magic.run("magic/guard_rings.tcl.j2", gds, SAMPLE_CELL, folder / "cell", kit_name=kit_name,
              context={"devices": list(generators.values()), "instances": placed,
                       "shapes": paint_list(shapes, rules), "pins": pins})
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(schematic(generators, kit_name))
    return gds, netlist


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Draw {SAMPLE_CELL}, a p ring and an n ring each around a device")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    try:
        gds, netlist = build(args.build)
    except (LayoutError, magic.MagicError, kit.KitError) as error:
        print(f"{SAMPLE_CELL}: {error}", file=sys.stderr)
        return 2
    print(f"{gds}, {netlist}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
