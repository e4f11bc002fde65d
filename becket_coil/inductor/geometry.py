import math
from dataclasses import asdict, dataclass, field

from becket_coil import kit

NM = 1000  # nm per um


class GeometryError(ValueError):
    pass


@dataclass(frozen=True)
class CoilParams:
    turns: int = 2
    width: float = 40.0  # W, um
    spacing: float = 2.0  # S, um
    inner: float = 269.08  # l_in, um, for a current-sheet Ls of 2.5 nH
    shape: str = "square"
    link_length: float = 2.0  # rm5 marker along the winding, um
    ring_width: float = 1.0
    ring_gap: float = 2.0  # slit that keeps the guard ring from being a shorted turn
    shield: str = ""  # "li" draws a patterned ground shield under the winding
    shield_finger: float = 2.0  # width of a shield finger, um
    shield_slot: float = 1.0  # gap between fingers, um
    shunt: str = "met4"  # "met4" draws a shunt winding under the met5 turns, "" none
    shunt_gap: float = 2.0  # met4 left open before every crossunder, link and port opening, um
    shunt_via_pitch: float = 20.0  # distance between via4 blocks along the shunt, um


@dataclass
class Drawing:
    params: CoilParams
    shapes: dict = field(default_factory=dict)  # layer name -> list of polygons in nm
    labels: list = field(default_factory=list)  # (text, layer, x_nm, y_nm)
    info: dict = field(default_factory=dict)
    met5_groups: list = field(default_factory=list)  # (group, polygons) drawn on met5 before the cuts
    windows: list = field(default_factory=list)  # cuts through the turn bands

    def add(self, layer, polygon):
        self.shapes.setdefault(layer, []).append(polygon)


def rect(x0, y0, x1, y1):
    return [(x0, y0), (x1, y0), (x1, y1), (x0, y1)]


def mirror_y(polygon):
    return [(x, -y) for x, y in reversed(polygon)]


def mirror_x(polygon):
    return [(-x, y) for x, y in reversed(polygon)]


def outer_dimension(turns, width, spacing, inner):
    return inner + 2 * turns * width + 2 * (turns - 1) * spacing


def _nm(value, name, step):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise GeometryError(f"{name} must be a number, not {value!r}")
    if value <= 0:
        raise GeometryError(f"{name} must be positive, not {value}")
    nm = round(value * NM)
    if abs(nm - value * NM) > 1e-6 or nm % step:
        raise GeometryError(f"{name} = {value} um is not on the {step} nm drawing grid")
    return nm


def _ceil(value, step):
    return int(math.ceil(value / step - 1e-9)) * step


def _via_array(x0, y0, x1, y1, size, space):
    pitch = size + space
    columns = (x1 - x0 + space) // pitch
    rows = (y1 - y0 + space) // pitch
    if columns < 1 or rows < 1:
        return []
    left = x0 + ((x1 - x0) - (columns * pitch - space)) // 2
    bottom = y0 + ((y1 - y0) - (rows * pitch - space)) // 2
    left -= left % 5
    bottom -= bottom % 5
    return [rect(left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)
            for i in range(columns) for j in range(rows)]


def _split(bars, cuts):
    """Cut a path of Manhattan bars (part, layer, start, end) at distances along it.

    Returns the pieces between the cuts, the last one running from the last cut to the end, and
    for every cut its distance, its point and whether it lies on a horizontal bar.
    """
    parts, current, points = [], [], []
    position = 0
    remaining = sorted(cuts)
    for part, layer, a, b in bars:
        length = abs(b[0] - a[0]) + abs(b[1] - a[1])
        horizontal = a[1] == b[1]
        direction = (b[0] > a[0]) - (b[0] < a[0]), (b[1] > a[1]) - (b[1] < a[1])
        start = a
        while remaining and remaining[0] <= position + length:
            offset = remaining.pop(0) - position
            point = (a[0] + direction[0] * offset, a[1] + direction[1] * offset)
            if point != start:
                current.append((part, layer, start, point))
            parts.append(current)
            points.append((position + offset, point, horizontal))
            current, start = [], point
        if start != b:
            current.append((part, layer, start, b))
        position += length
    parts.append(current)
    if remaining:
        raise GeometryError(f"a link at {remaining[0] / NM} um lies beyond the end of the winding")
    return parts, points


def check_params(params, kit_name=kit.DEFAULT_KIT):
    """Every refusal happens here, before anything is drawn or written."""
    metal = kit.metal_rules(kit_name)
    ring = kit.ring_rules(kit_name)
    grid = round(metal.grid * NM)
    step = 2 * grid  # half widths must land on the grid

    if params.shape != "square":
        raise GeometryError(f"shape {params.shape!r} is not built; only 'square' is drawn")
    if isinstance(params.turns, bool) or not isinstance(params.turns, int):
        raise GeometryError(f"turns must be a whole number, not {params.turns!r}")
    if params.turns < 1:
        raise GeometryError(f"turns must be at least 1, not {params.turns}")

    width = _nm(params.width, "width W", step)
    spacing = _nm(params.spacing, "spacing S", step)
    inner = _nm(params.inner, "inner length l_in", step)
    link = _nm(params.link_length, "link length", step)
    ring_width = _nm(params.ring_width, "ring width", step)
    ring_gap = _nm(params.ring_gap, "ring gap", step)

    if width < metal.met5_width * NM:
        raise GeometryError(f"width W = {params.width} um is below the met5 minimum width {metal.met5_width} um (m5.1)")
    if spacing < metal.met5_space * NM:
        raise GeometryError(f"spacing S = {params.spacing} um is below the met5 minimum spacing {metal.met5_space} um (m5.2)")
    if link < metal.met5_width * NM:
        raise GeometryError(f"link length {params.link_length} um is below the met5 minimum width {metal.met5_width} um")

    stack = max(ring.licon_size + 2 * ring.tap_licon_enclosure,
                ring.mcon_size + 2 * ring.met1_mcon_enclosure,
                ring.licon_size + 2 * ring.li_licon_enclosure,
                ring.psdm_width - 2 * ring.psdm_tap_enclosure)
    if ring_width < stack * NM - 1e-6:
        raise GeometryError(f"ring width {params.ring_width} um cannot hold a contacted tap (needs {stack:.3f} um)")
    gap_needed = max(ring.tap_space, ring.li_space, ring.met1_space,
                     ring.psdm_space + 2 * ring.psdm_tap_enclosure)
    if ring_gap < gap_needed * NM - 1e-6:
        raise GeometryError(f"ring gap {params.ring_gap} um is below {gap_needed:.3f} um, the spacing of the ring's layers")

    if params.shield not in ("", "li"):
        raise GeometryError(f"shield {params.shield!r} is not built; use 'li' or leave it empty")
    if params.shunt not in ("", "met4"):
        raise GeometryError(f"shunt {params.shunt!r} is not built; use 'met4' or leave it empty")
    finger = _nm(params.shield_finger, "shield finger", step)
    slot = _nm(params.shield_slot, "shield slot", step)
    shunt_gap = _nm(params.shunt_gap, "shunt gap", step)
    via_pitch = _nm(params.shunt_via_pitch, "shunt via pitch", step)
    if params.shield:
        if finger < ring.li_width * NM:
            raise GeometryError(f"shield finger {params.shield_finger} um is below the li minimum width {ring.li_width} um (li.1)")
        if slot < ring.li_space * NM:
            raise GeometryError(f"shield slot {params.shield_slot} um is below the li minimum spacing {ring.li_space} um (li.3)")
    block = round((2 * metal.via4_size + metal.via4_space + 2 * metal.via4_met5_enclosure) * NM)
    if params.shunt:
        if shunt_gap < metal.met4_space * NM:
            raise GeometryError(f"shunt gap {params.shunt_gap} um is below the met4 minimum spacing {metal.met4_space} um (m4.2)")
        if via_pitch < block + round(metal.via4_space * NM):
            raise GeometryError(f"shunt via pitch {params.shunt_via_pitch} um leaves no room between via4 blocks "
                                f"of {block / NM} um")
        if width < round((metal.via4_size + 2 * metal.via4_met5_enclosure) * NM):
            raise GeometryError(f"width W = {params.width} um can't hold a via4 between met5 and the shunt")

    crossing = _crossing(width, spacing, metal, grid)
    needed = max(crossing["half_length"], width // 2 + link, width // 2 + spacing) + width
    if params.turns == 1:
        needed = max(width // 2 + link, width // 2 + spacing) + width
    if inner // 2 < needed:
        raise GeometryError(
            f"inner length l_in = {params.inner} um is too small for {params.turns} turns of W = {params.width} um: "
            f"the crossings, links and leads need l_in of at least {2 * needed / NM:.2f} um")
    return dict(width=width, spacing=spacing, inner=inner, link=link, ring_width=ring_width,
                ring_gap=ring_gap, grid=grid, metal=metal, ring=ring, crossing=crossing, finger=finger,
                slot=slot, shunt_gap=shunt_gap, via_pitch=via_pitch, via_block=block)


def _crossing(width, spacing, metal, grid):
    pitch = width + spacing
    # Manhattan jogs side by side at x = 0, so every met5-met4 overlap is a rectangle
    landing = _ceil(width + metal.met5_space * NM, grid)
    pad = max(_ceil(width / 2, grid),
              _ceil((metal.via4_size + 2 * metal.via4_met5_enclosure) * NM, grid))
    return dict(pitch=pitch,
                landing=landing, pad=pad, half_length=landing + pad)


def draw(params=CoilParams(), kit_name=kit.DEFAULT_KIT):
    size = check_params(params, kit_name)
    turns = params.turns
    width, spacing, inner = size["width"], size["spacing"], size["inner"]
    odm = outer_dimension(turns, width, spacing, inner)
    centre = [inner // 2 + width // 2 + (turns - 1 - k) * (width + spacing) for k in range(turns)]  # outer turn first
    ring_inner = odm // 2 + 2 * width
    ring_outer = ring_inner + size["ring_width"]
    lead_end = ring_outer + width
    drawing = Drawing(params)

    crossings = _draw_turns(size, centre, drawing)
    crossing_info = _draw_crossings(size, centre, crossings, drawing)
    pins, centre_tap = _draw_leads(size, centre, lead_end, drawing)
    _draw_guard_ring(size, ring_inner, ring_outer, drawing)
    lengths = _record_lengths(size, centre, crossing_info, lead_end)
    paths, centre_lines = _centre_lines(size, centre, crossing_info, pins)
    links, segment_record = _draw_links(size, centre, paths, drawing)
    shunt = _draw_shunt(size, centre, links, drawing) if params.shunt else None
    shield = _draw_shield(size, odm, ring_inner, drawing) if params.shield else None

    drawing.info.update(
        params=asdict(params),
        kit=kit_name,
        odm_um=odm / NM,
        turn_centre_half_um=[a / NM for a in centre],
        crossings=crossing_info,
        links=links,
        segments=segment_record,
        centre_tap=centre_tap,
        pins={name: [x / NM, y / NM] for name, (x, y) in pins.items()},
        ring=dict(inner_half_um=ring_inner / NM, outer_half_um=ring_outer / NM, width_um=size["ring_width"] / NM,
                  gap_um=size["ring_gap"] / NM, gap_side="left", distance_um=(ring_inner - odm // 2) / NM),
        **lengths,
        centre_lines=centre_lines,
        shunt=shunt,
        shield=shield,
    )
    return drawing


# WINDING


def _draw_turns(size, centre, drawing):
    turns = len(centre)
    width, spacing = size["width"], size["spacing"]
    half = width // 2
    gap = half + spacing  # half opening of turn 0 between the port leads
    window = size["crossing"]["half_length"]

    windows = []
    crossings = []
    for k in range(turns - 1):
        side = 1 if k % 2 == 0 else -1
        outer_track, inner_track = centre[k], centre[k + 1]
        windows.append(rect(-window, inner_track - half, window, outer_track + half) if side > 0
                       else rect(-window, -outer_track - half, window, -inner_track + half))
        crossings.append((k, side))
    windows.append(rect(-gap, -centre[0] - half, gap, -centre[0] + half))

    turn_bands = []
    for a in centre:
        turn_bands += [rect(-a - half, a - half, a + half, a + half),
                       rect(-a - half, -a - half, a + half, -a + half),
                       rect(-a - half, -a - half, -a + half, a + half),
                       rect(a - half, -a - half, a + half, a + half)]
    drawing.windows = windows
    drawing.met5_groups = [("band", turn_bands)]
    return crossings


def _draw_crossings(size, centre, crossings, drawing):
    width = size["width"]
    half = width // 2
    pitch = width + size["spacing"]
    metal = size["metal"]
    cross = size["crossing"]
    window = cross["half_length"]

    crossing_info = []
    for k, side in crossings:
        y_out, y_in = centre[k], centre[k + 1]
        band = [(-window, y_out + half), (0, y_out + half), (0, y_in + half), (window, y_in + half),
                (window, y_in - half), (-width, y_in - half), (-width, y_out - half), (-window, y_out - half)]
        landing = cross["landing"]
        pads = [rect(-window, y_in - half, -landing, y_in + half),
                rect(landing, y_out - half, window, y_out + half)]
        under = mirror_x(band)
        if side < 0:
            band, under, pads = mirror_y(band), mirror_y(under), [mirror_y(p) for p in pads]
        enclosure = round(max(metal.via4_met5_enclosure, metal.via4_met4_enclosure) * NM)
        vias = []
        for pad in pads:
            xs = [p[0] for p in pad]
            ys = [p[1] for p in pad]
            vias.append(_via_array(min(xs) + enclosure, min(ys) + enclosure, max(xs) - enclosure,
                                   max(ys) - enclosure, round(metal.via4_size * NM), round(metal.via4_space * NM)))
        drawing.met5_groups.append(("crossing", [band] + pads))
        drawing.shapes.setdefault("met4", []).append(under)
        for array in vias:
            for via in array:
                drawing.add("via4", via)
        crossing_info.append(dict(
            turns=[k, k + 1], side="top" if side > 0 else "bottom",
            over=("p" if k % 2 == 0 else "n"), under=("n" if k % 2 == 0 else "p"),
            half_length_um=window / NM, landing_um=landing / NM, vias=[len(a) for a in vias],
            met4_length_um=(2 * landing + pitch) / NM))
    return crossing_info


def _centre_tap(centre):
    """Index of the innermost turn, which carries the centre tap, the side the tap is on and its y."""
    middle = len(centre) - 1
    middle_side = 1 if middle % 2 == 0 else -1  # +1 top, -1 bottom
    return middle, middle_side, middle_side * centre[middle]


# LEADS AND PINS


def _draw_leads(size, centre, lead_end, drawing):
    turns = len(centre)
    width = size["width"]
    half = width // 2
    gap = half + size["spacing"]
    middle, middle_side, y_mid = _centre_tap(centre)

    leads = {
        "p": rect(-gap - width, -lead_end, -gap, -centre[0]),
        "n": rect(gap, -lead_end, gap + width, -centre[0]),
    }
    outward = turns <= 2
    if outward:
        leads["ct"] = (rect(-half, y_mid, half, lead_end) if middle_side > 0
                       else rect(-half, -lead_end, half, y_mid))
    else:
        inner_edge = centre[middle] - half
        leads["ct"] = (rect(-half, inner_edge - width, half, centre[middle]) if middle_side > 0
                       else rect(-half, -centre[middle], half, -inner_edge + width))
    drawing.met5_groups.append(("leads", list(leads.values())))

    pins = {}
    for name, shape in leads.items():
        xs = [p[0] for p in shape]
        ys = [p[1] for p in shape]
        x = (min(xs) + max(xs)) // 2
        far_top = max(ys) == lead_end or (name == "ct" and not outward and middle_side < 0)
        y = max(ys) - half if far_top else min(ys) + half
        pins[name] = (x, y)
        drawing.add("met5_pin", rect(x - half, y - half, x + half, y + half))
        drawing.labels.append((name, "met5_label", x, y))
    return pins, dict(side="top" if middle_side > 0 else "bottom", outward=outward)


# GUARD RING


def _draw_guard_ring(size, ring_inner, ring_outer, drawing):
    ring = size["ring"]
    ring_gap = size["ring_gap"]

    sides = [rect(-ring_outer, ring_inner, ring_outer, ring_outer),
             rect(-ring_outer, -ring_outer, ring_outer, -ring_inner),
             rect(ring_inner, -ring_outer, ring_outer, ring_outer),
             rect(-ring_outer, ring_gap // 2, -ring_inner, ring_outer),
             rect(-ring_outer, -ring_outer, -ring_inner, -ring_gap // 2)]
    for layer in ("tap", "li", "met1"):
        for shape in sides:
            drawing.add(layer, shape)
    grow = round(ring.psdm_tap_enclosure * NM)
    implant = [rect(-ring_outer - grow, ring_inner - grow, ring_outer + grow, ring_outer + grow),
               rect(-ring_outer - grow, -ring_outer - grow, ring_outer + grow, -ring_inner + grow),
               rect(ring_inner - grow, -ring_outer - grow, ring_outer + grow, ring_outer + grow),
               rect(-ring_outer - grow, ring_gap // 2 - grow, -ring_inner + grow, ring_outer + grow),
               rect(-ring_outer - grow, -ring_outer - grow, -ring_inner + grow, -ring_gap // 2 + grow)]
    for shape in implant:
        drawing.add("psdm", shape)

    mid = (ring_inner + ring_outer) // 2
    inset = size["ring_width"]
    rows = [("h", -ring_inner + inset, ring_inner - inset, mid),
            ("h", -ring_inner + inset, ring_inner - inset, -mid),
            ("v", -ring_inner + inset, ring_inner - inset, mid),
            ("v", ring_gap // 2 + inset, ring_inner - inset, -mid),
            ("v", -ring_inner + inset, -ring_gap // 2 - inset, -mid)]
    for layer, cut, cut_space in (("licon", ring.licon_size, ring.licon_space),
                                  ("mcon", ring.mcon_size, ring.mcon_space)):
        cut_nm, space_nm = round(cut * NM), round(cut_space * NM)
        for direction, start, stop, across in rows:
            if direction == "h":
                array = _via_array(start, across - cut_nm // 2 - 5, stop, across + cut_nm // 2 + 5, cut_nm, space_nm)
            else:
                array = _via_array(across - cut_nm // 2 - 5, start, across + cut_nm // 2 + 5, stop, cut_nm, space_nm)
            for shape in array:
                drawing.add(layer, shape)
    drawing.labels.append(("vss", "met1_label", mid, 0))
    drawing.add("met1_pin", rect(mid - size["ring_width"] // 2, -size["ring_width"] // 2,
                                 mid + size["ring_width"] // 2, size["ring_width"] // 2))


# RECORD


def _opening(size, centre, k, side):
    """Half length of the gap in turn k on its top (side 1) or bottom (side -1)."""
    middle, middle_side, _ = _centre_tap(centre)
    half = size["width"] // 2
    gap = half + size["spacing"]
    if k == middle and side == middle_side:
        return half + size["link"]
    if k == 0 and side < 0:
        return gap + half
    return size["crossing"]["half_length"]


def _record_lengths(size, centre, crossing_info, lead_end):
    turns = len(centre)
    width = size["width"]
    half = width // 2
    pitch = width + size["spacing"]
    cross = size["crossing"]
    window = cross["half_length"]

    turn_lengths = [(a - _opening(size, centre, k, 1)) + 2 * a + (a - _opening(size, centre, k, -1))
                    for k, a in enumerate(centre)]
    crossing_length = 2 * window + pitch
    lead_length = lead_end - centre[0]
    half_length = sum(turn_lengths) + (turns - 1) * crossing_length + lead_length
    under_length = 2 * cross["landing"] + pitch
    halves = {}
    for net in ("p", "n"):
        over = [c for c in crossing_info if c["over"] == net]
        under = [c for c in crossing_info if c["under"] == net]
        met5_length = (sum(turn_lengths) + len(over) * crossing_length + len(under) * 2 * cross["pad"]
                       + lead_length + size["link"])
        halves[net] = dict(met5_length_um=met5_length / NM, met4_length_um=len(under) * under_length / NM,
                           via_arrays=[n for c in under for n in c["vias"]],
                           met5_area_um2=met5_length * width / NM ** 2, met5_perimeter_um=2 * met5_length / NM)
    facing = sum(8 * (centre[k + 1] + half) - 4 * window for k in range(turns - 1))
    return dict(half_length_um=half_length / NM, lead_length_um=lead_length / NM, halves=halves,
                facing_length_um=facing / NM,
                crossing_overlap_um2=(turns - 1) * 2 * width * width / NM ** 2,
                crossing_edge_um=(turns - 1) * 2 * width / NM)


def _centre_lines(size, centre, crossing_info, pins):
    turns = len(centre)
    width = size["width"]
    half = width // 2
    window = size["crossing"]["half_length"]
    _, _, y_mid = _centre_tap(centre)

    # centre lines from each port pin to the centre tap
    # The crossunder takes over from met5 at the inner edge of each via pad (x = landing), where
    # the record's met5 and met4 lengths also change over.
    landing = size["crossing"]["landing"]
    centre_lines, paths = {}, {}
    for net in ("p", "n"):
        first = -1 if net == "p" else 1  # side of turn 0, -1 left
        x_pin, y_pin = pins[net]
        stretches = [("lead", "met5", [(x_pin, y_pin), (x_pin, -centre[0])])]
        for k, a in enumerate(centre):
            side = first if k % 2 == 0 else -first
            start = -1 if k % 2 == 0 else 1  # even turns run from the bottom up
            near, far = _opening(size, centre, k, start), _opening(size, centre, k, -start)
            stretches.append((f"turn {k}", "met5", [(side * near, start * a), (side * a, start * a),
                                                    (side * a, -start * a), (side * far, -start * a)]))
            if k == turns - 1:
                break
            y_out, y_in = -start * a, -start * centre[k + 1]
            if crossing_info[k]["over"] == net:
                stretches.append((f"crossing {k}", "met5",
                                  [(-window, y_out), (-half, y_out), (-half, y_in), (window, y_in)]))
            else:
                stretches += [(f"crossing {k}", "met5", [(window, y_out), (landing, y_out)]),
                              (f"crossing {k}", "met4",
                               [(landing, y_out), (half, y_out), (half, y_in), (-landing, y_in)]),
                              (f"crossing {k}", "met5", [(-landing, y_in), (-window, y_in)])]
        stretches += [("link", "met5", [(side * (half + size["link"]), y_mid), (side * half, y_mid)]),
                      ("tap", "met5", [(side * half, y_mid), (0, y_mid)])]
        paths[net] = stretches
        centre_lines[net] = [dict(part=part, layer=layer, width_um=width / NM,
                                  points_um=[[x / NM, y / NM] for x, y in points])
                             for part, layer, points in stretches]
    return paths, centre_lines


# LINKS AND SEGMENTS
# Each half is cut into segments by rm5 links, so that the extraction puts every segment's
# capacitance on a net of its own. One link sits in the lead where it meets the pin, so that the
# port net is the pin alone and the lead is part of the first segment, one at the middle of every
# straight run of a turn that is at least 2 W long, and one at the centre tap. In the macro the port
# nets also carry the pair's and the bank's wiring, which must not get the coil's substrate branch.


def _draw_links(size, centre, paths, drawing):
    width = size["width"]
    half = width // 2
    middle, _, y_mid = _centre_tap(centre)

    links, segments = [], {}
    for net in ("p", "n"):
        bars = [(part, layer, a, b) for part, layer, points in paths[net] for a, b in zip(points, points[1:])]
        cuts = []
        position = 0
        for part, layer, a, b in bars:
            length = abs(b[0] - a[0]) + abs(b[1] - a[1])
            along = None
            if part == "lead":
                along = half + size["link"] // 2
            elif part.startswith("turn") and length >= 2 * width and not (part == f"turn {middle}" and b[1] == y_mid
                                                                          and abs(b[0]) == half + size["link"]):
                along = length // 2
            elif part == "link":
                along = length // 2
            if along is not None:
                along -= along % size["grid"]
                cuts.append(position + along)
            position += length
        segments[net], pieces = _split(bars, cuts)
        for index, (cut, centre_point, horizontal) in enumerate(pieces):
            x, y = centre_point
            shape = (rect(x - size["link"] // 2, y - half, x + size["link"] // 2, y + half) if horizontal
                     else rect(x - half, y - size["link"] // 2, x + half, y + size["link"] // 2))
            drawing.add("met5_res", shape)
            nets = [net if index == 0 else f"{net}{index}", "ct" if index == len(pieces) - 1 else f"{net}{index + 1}"]
            xs, ys = [q[0] for q in shape], [q[1] for q in shape]
            links.append(dict(name=f"{net}{index}", nets=nets, x_um=[min(xs) / NM, max(xs) / NM],
                              y_um=[min(ys) / NM, max(ys) / NM], w_um=width / NM, l_um=size["link"] / NM))
    # the piece beyond the centre-tap link's middle, up to the axis, is the start of net ct
    segment_record = {net: [dict(net=net if index == 0 else "ct" if index == len(parts) - 1 else f"{net}{index}",
                                 bars=[dict(part=part, layer=layer,
                                            points_um=[[a[0] / NM, a[1] / NM], [b[0] / NM, b[1] / NM]])
                                       for part, layer, a, b in pieces])
                            for index, pieces in enumerate(parts)]
                      for net, parts in segments.items()}
    return links, segment_record


# SHUNT WINDING
# met4 under every met5 band, tied by via4 blocks along its length. It stops shunt_gap short of
# every crossing, port opening, centre-tap strap and link, so that each piece belongs to one
# segment and an opened crossunder still splits its net.


def _draw_shunt(size, centre, links, drawing):
    width = size["width"]
    half = width // 2
    metal = size["metal"]
    _, _, y_mid = _centre_tap(centre)

    openings = drawing.windows + [rect(-half - size["link"], y_mid - half, half + size["link"], y_mid + half)]
    openings += [rect(round(link["x_um"][0] * NM), round(link["y_um"][0] * NM),
                      round(link["x_um"][1] * NM), round(link["y_um"][1] * NM)) for link in links]
    shunt_gap = size["shunt_gap"]
    pieces, blocks = [], []
    for a in centre:
        for horizontal, sign in ((True, 1), (True, -1), (False, -1), (False, 1)):
            across = sign * a
            band = (rect(-a - half, across - half, a + half, across + half) if horizontal
                    else rect(across - half, -a - half, across + half, a + half))
            cuts = []
            for shape in openings:
                xs, ys = [q[0] for q in shape], [q[1] for q in shape]
                if _overlap(band, shape):
                    low, high = (min(xs), max(xs)) if horizontal else (min(ys), max(ys))
                    cuts.append((low - shunt_gap, high + shunt_gap))
            for low, high in _subtract((-a - half, a + half), cuts):
                if high - low < width:
                    continue
                piece = (rect(low, across - half, high, across + half) if horizontal
                         else rect(across - half, low, across + half, high))
                pieces.append(piece)
                straight = (max(low, -a + half), min(high, a - half))
                blocks += _via_blocks(straight, across, horizontal, width, size, metal)
    if not pieces:
        raise GeometryError("the shunt winding has no piece long enough to draw")
    for piece in pieces:
        drawing.add("met4", piece)
    for via in blocks:
        drawing.add("via4", via)
    return dict(layer="met4", gap_um=shunt_gap / NM, vias=len(blocks),
                rects_um=[[min(q[0] for q in piece) / NM, min(q[1] for q in piece) / NM,
                           max(q[0] for q in piece) / NM, max(q[1] for q in piece) / NM] for piece in pieces])


def _overlap(a, b):
    ax, ay = [q[0] for q in a], [q[1] for q in a]
    bx, by = [q[0] for q in b], [q[1] for q in b]
    return min(ax) < max(bx) and min(bx) < max(ax) and min(ay) < max(by) and min(by) < max(ay)


def _subtract(span, cuts):
    """What is left of the interval span once every cut interval is taken out."""
    left = [span]
    for low, high in sorted(cuts):
        kept = []
        for start, stop in left:
            if high <= start or low >= stop:
                kept.append((start, stop))
                continue
            if low > start:
                kept.append((start, low))
            if high < stop:
                kept.append((high, stop))
        left = kept
    return left


def _via_blocks(straight, across, horizontal, width, size, metal):
    """via4 blocks of two rows across the band, at both ends of a straight run and every pitch between."""
    low, high = straight
    block, pitch = size["via_block"], size["via_pitch"]
    if high - low < block:
        return []
    count = max(1, -(-(high - low - block) // pitch))  # blocks at most one pitch apart
    starts = [low + round(index * (high - low - block) / count) for index in range(count + 1)]
    vias = []
    enclosure = round(metal.via4_met5_enclosure * NM)
    cut, space = round(metal.via4_size * NM), round(metal.via4_space * NM)
    for start in sorted(set(starts)):
        start -= start % size["grid"]
        if horizontal:
            vias += _via_array(start + enclosure, across - width // 2 + enclosure, start + block - enclosure,
                               across + width // 2 - enclosure, cut, space)
        else:
            vias += _via_array(across - width // 2 + enclosure, start + enclosure, across + width // 2 - enclosure,
                               start + block - enclosure, cut, space)
    return vias


# GROUND SHIELD
# li fingers across the winding, hung on two ribs inside the opening and a spine on the axis,
# so that the shield is a tree with no loop. One bottom finger reaches the guard ring, the
# shield's only tie to vss.


def _draw_shield(size, odm, ring_inner, drawing):
    width, inner = size["width"], size["inner"]
    half = width // 2

    finger, slot = size["finger"], size["slot"]
    finger_pitch = finger + slot
    extent = odm // 2 + half
    rib = width  # the ribs and the spine carry every finger's current, so they are as wide as a turn
    rib_edge = inner // 2 - half
    shapes = [rect(-extent, rib_edge - rib, extent, rib_edge), rect(-extent, -rib_edge, extent, -rib_edge + rib),
              rect(-rib // 2, -rib_edge + rib, rib // 2, rib_edge - rib)]
    reach = rib_edge - rib - slot
    count = (2 * reach - finger) // finger_pitch + 1
    first = -((count - 1) * finger_pitch) // 2
    first -= first % size["grid"]
    for index in range(count):
        y = first + index * finger_pitch
        shapes += [rect(-extent, y - finger // 2, -rib // 2, y + finger // 2),
                   rect(rib // 2, y - finger // 2, extent, y + finger // 2)]
    count = (2 * extent - finger) // finger_pitch + 1
    first = -((count - 1) * finger_pitch) // 2
    first -= first % size["grid"]
    tie = min(range(count), key=lambda index: abs(first + index * finger_pitch))
    for index in range(count):
        x = first + index * finger_pitch
        bottom = -ring_inner - size["ring_width"] // 2 if index == tie else -extent
        shapes += [rect(x - finger // 2, rib_edge, x + finger // 2, extent),
                   rect(x - finger // 2, bottom, x + finger // 2, -rib_edge)]
    for shape in shapes:
        drawing.add("li", shape)
    return dict(layer="li", finger_um=finger / NM, slot_um=slot / NM, extent_um=extent / NM,
                rib_edge_um=rib_edge / NM, rib_um=rib / NM, tie_um=[(first + tie * finger_pitch) / NM,
                                                                    -ring_inner / NM])
