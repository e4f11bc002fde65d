from dataclasses import dataclass, replace

from becket_coil import kit, magic

NM = 1000  # nm per um

# our layer names and the Magic types they are painted as
MAGIC_TYPES = {
    "nwell": "nwell",
    "ptap": "psubdiff",
    "ntap": "nsubdiff",
    "li": "locali",
    "met1": "metal1",
    "met2": "metal2",
    "met3": "metal3",
    "met4": "metal4",
    "met5": "metal5",
    "ptap_licon": "psubdiffcont",
    "ntap_licon": "nsubdiffcont",
    "mcon": "mcon",
    "via1": "via1",
    "via2": "via2",
    "via3": "via3",
    "via4": "via4",
}
# wells and diffusion first, then wires, then contacts, which Magic must not see painted over
PAINT_ORDER = list(MAGIC_TYPES)
CUTS = {"ptap_licon", "ntap_licon", "mcon", "via1", "via2", "via3", "via4"}

# x and y signs of each orientation, and Magic's name for it
ORIENTATIONS = {"N": (1, 1), "FN": (-1, 1), "S": (-1, -1), "FS": (1, -1)}
MAGIC_ORIENTATIONS = {"N": "0", "FN": "h", "S": "180", "FS": "v"}


class LayoutError(ValueError):
    pass


def nm(value):
    return int(round(value * NM))


def um(value):
    return f"{value / NM:.3f}um"


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise LayoutError(f"box {self} is inside out")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def center(self):
        return (self.x0 + self.x1) // 2, (self.y0 + self.y1) // 2

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    def intersection(self, other):
        x0, y0 = max(self.x0, other.x0), max(self.y0, other.y0)
        x1, y1 = min(self.x1, other.x1), min(self.y1, other.y1)
        if x1 < x0 or y1 < y0:
            return None
        return Box(x0, y0, x1, y1)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def oriented(self, orientation):
        sx, sy = ORIENTATIONS[orientation]
        xs, ys = sorted((self.x0 * sx, self.x1 * sx)), sorted((self.y0 * sy, self.y1 * sy))
        return Box(xs[0], ys[0], xs[1], ys[1])

    def magic(self):
        return " ".join(um(value) for value in (self.x0, self.y0, self.x1, self.y1))


def bounding(boxes):
    boxes = list(boxes)
    if not boxes:
        raise LayoutError("no shapes to bound")
    result = boxes[0]
    for box in boxes[1:]:
        result = result.union(box)
    return result


@dataclass(frozen=True)
class Shape:
    layer: str
    box: Box
    net: str | None = None

    def moved(self, dx, dy):
        return replace(self, box=self.box.moved(dx, dy))

    def oriented(self, orientation):
        return replace(self, box=self.box.oriented(orientation))


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str  # key into the cells that the template makes
    orientation: str
    x: int
    y: int


# CUT ARRAYS
def shrink(box, side, end, end_axis):
    """A metal box less its enclosure of cuts: end on the two sides across end_axis, side on the others."""
    dx, dy = (end, side) if end_axis == "x" else (side, end)
    if box.width < 2 * dx or box.height < 2 * dy:
        return None
    return Box(box.x0 + dx, box.y0 + dy, box.x1 - dx, box.y1 - dy)


def cuts(layer, size, pitch, region, grid, least=1):
    """Square cuts of size nm at pitch nm, as many as region holds, centred in it."""
    found = []
    if region is not None:
        columns = (region.width - size) // pitch + 1 if region.width >= size else 0
        rows = (region.height - size) // pitch + 1 if region.height >= size else 0
        if columns and rows:
            x = region.x0 + _half(region.width - size - (columns - 1) * pitch, region.x0 + region.x1, grid)
            y = region.y0 + _half(region.height - size - (rows - 1) * pitch, region.y0 + region.y1, grid)
            found = [Shape(layer, Box(x + i * pitch, y + j * pitch, x + i * pitch + size, y + j * pitch + size))
                     for i in range(columns) for j in range(rows)]
    if len(found) < least:
        raise LayoutError(f"{layer}: room for {len(found)} cuts in {region}, at least {least} needed")
    return found


def via_cuts(rule, region, grid, least=1):
    """Cuts of one of the kit's via layers at its pitch (rule is a kit.Cut)."""
    return cuts(rule.name, nm(rule.size), nm(rule.pitch), region, grid, least)


def _half(leftover, twice_centre, grid):
    """Half the room left beside an array, on the grid. An odd step goes to the side away from the
    origin, so arrays in regions that mirror each other through the origin mirror too."""
    half = leftover // 2
    down = half - half % grid
    if down == half or twice_centre < 0:
        return down
    return min(down + grid, leftover)


def snap_up(value, grid):
    return -((-value) // grid) * grid


def magic_box(shape, rules):
    """The box that Magic paints for a shape: a cut is drawn as its contact area."""
    if shape.layer in ("ptap_licon", "ntap_licon"):
        return shape.box.grow(nm(rules.licon_border))
    if shape.layer in CUTS:
        return shape.box.grow(nm(getattr(rules, shape.layer).border))
    return shape.box


def paint_list(shapes, rules):
    """(Magic type, box) in paint order, for the templates."""
    order = {layer: index for index, layer in enumerate(PAINT_ORDER)}
    for shape in shapes:
        if shape.layer not in order:
            raise LayoutError(f"layer {shape.layer} can't be painted")
    return [(MAGIC_TYPES[shape.layer], magic_box(shape, rules).magic())
            for shape in sorted(shapes, key=lambda item: order[item.layer])]


# GDS READING
def gds_boxes(cell, layer):
    """Bounding boxes in nm of the polygons on one of the kit's GDS layers, references flattened."""
    number, datatype = kit.GDS_LAYERS[layer]
    flat = cell.copy(cell.name + "_flat").flatten()
    return [Box(*(nm(value) for value in (*polygon.bounding_box()[0], *polygon.bounding_box()[1])))
            for polygon in flat.polygons if polygon.layer == number and polygon.datatype == datatype]


# GENERATED DEVICES
SPACED = ("diff", "poly", "li", "met1", "met2", "met3", "npc", "licon")  # layers kept apart between devices


@dataclass(frozen=True)
class DeviceCell:
    """One generated device in its own frame, the origin at its centre."""
    diff: Box
    strips: tuple  # met1 over each source or drain, left to right
    top_pads: tuple  # met1 over the gate contacts above the diffusion
    bottom_pads: tuple
    extents: dict  # layer: bounding box


def read_device(cell):
    diff = bounding(gds_boxes(cell, "diff"))
    metal = gds_boxes(cell, "met1")
    strips = sorted((box for box in metal if box.y0 < diff.y1 and box.y1 > diff.y0), key=lambda box: box.x0)
    top = tuple(box for box in metal if box.y0 >= diff.y1)
    bottom = tuple(box for box in metal if box.y1 <= diff.y0)
    if len(strips) + len(top) + len(bottom) != len(metal) or not strips or not top or not bottom:
        raise LayoutError(f"{cell.name}: met1 is not strips over the diffusion and gate pads above and below it")
    extents = {}
    for layer in SPACED:
        boxes = gds_boxes(cell, layer)
        if boxes:
            extents[layer] = bounding(boxes)
    gate_contacts = [box for box in gds_boxes(cell, "licon") if box.y0 >= diff.y1 or box.y1 <= diff.y0]
    if not gate_contacts:
        raise LayoutError(f"{cell.name}: no gate contact above or below the diffusion")
    extents["pc"] = bounding(gate_contacts)
    return DeviceCell(diff, tuple(strips), top, bottom, extents)


# VIA STACKS
STACK = ("li", "met1", "met2", "met3", "met4", "met5")


def stack(region, bottom, top, net, rules, grid):
    """Cuts from layer bottom up to layer top within region, and region itself on every layer
    between them. Each cut array keeps the larger of its two end enclosures from the region's edge."""
    low, high = STACK.index(bottom), STACK.index(top)
    if high <= low:
        raise LayoutError(f"no stack leads up from {bottom} to {top}")
    shapes = []
    for index in range(low, high):
        rule = rules.cut(STACK[index], STACK[index + 1])
        margin = nm(max(rule.below_end, rule.above_end))
        inner = shrink(region, margin, margin, "x")
        shapes += [replace(cut, net=net) for cut in via_cuts(rule, inner, grid)]
        if index > low:
            shapes.append(Shape(STACK[index], region, net))
    return shapes


def draw_plan(cell, plan, devices, target, root, kit_name=kit.DEFAULT_KIT):
    """Place the plan's device instances and paint its shapes and pins in Magic, into target."""
    rules = kit.routing_rules(kit_name)
    instances = [{"name": item.name, "cell": item.cell, "magic_orientation": MAGIC_ORIENTATIONS[item.orientation],
                  "x": um(item.x), "y": um(item.y)} for item in plan.instances]
    magic.run(f"magic/{cell}.tcl.j2", target, cell, root / "magic" / cell / "cell", kit_name=kit_name,
              context={"devices": list(devices), "instances": instances, "shapes": paint_list(plan.shapes, rules),
                       "pins": plan.pins})
