import math
from dataclasses import asdict, dataclass

import numpy as np

from becket_coil import kit
from becket_coil.inductor.crowding import filament_factor
from becket_coil.inductor.geometry import CoilParams, outer_dimension

MU0 = 4e-7 * math.pi
EPSILON_SI = 11.7 * 8.854e-12  # F/m

# Mohan et al., Simple accurate expressions for planar spiral inductances, Table II
CURRENT_SHEET = {
    "square": (1.27, 2.07, 0.18, 0.13),
    "hexagonal": (1.09, 2.23, 0.00, 0.17),
    "octagonal": (1.07, 2.29, 0.00, 0.19),
    "circle": (1.00, 2.46, 0.00, 0.20),
}

# The kit gives no substrate resistivity. We take 10 ohm cm, the value Xue et al. simulate in
# Layout Design and Optimization of RF Spiral Inductors on Silicon Substrate, section 2, for a
# Bi/CMOS substrate (they give 10 to 30 ohm cm as the usual range).
SUBSTRATE_RESISTIVITY = 0.10  # ohm m

MET5 = "sky130_fd_pr__res_generic_m5"
MET4 = "sky130_fd_pr__res_generic_m4"
LI = "sky130_fd_pr__res_generic_l1"


def current_sheet_inductance(turns, outer_um, inner_um, shape="square"):
    """L = mu0 n^2 d_avg c1 / 2 (ln(c2 / rho) + c3 rho + c4 rho^2), in henry."""
    if shape not in CURRENT_SHEET:
        raise ValueError(f"no current-sheet coefficients for shape {shape!r}")
    if turns <= 0 or inner_um <= 0 or outer_um <= inner_um:
        raise ValueError(f"current sheet needs turns > 0 and 0 < d_in < d_out (n = {turns}, "
                         f"d_out = {outer_um}, d_in = {inner_um})")
    c1, c2, c3, c4 = CURRENT_SHEET[shape]
    d_avg = (outer_um + inner_um) / 2 * 1e-6
    fill = (outer_um - inner_um) / (outer_um + inner_um)
    return MU0 * turns ** 2 * d_avg * c1 / 2 * (math.log(c2 / fill) + c3 * fill + c4 * fill ** 2)


def coil_inductance(params):
    outer = outer_dimension(params.turns, params.width, params.spacing, params.inner)
    return current_sheet_inductance(params.turns, outer, params.inner, params.shape)


def skin_factor(thickness_um, sheet_ohm, frequency_hz):
    """t / (delta (1 - exp(-t / delta))), with delta from the sheet resistance times t."""
    thickness = thickness_um * 1e-6
    delta = math.sqrt(sheet_ohm * thickness / (math.pi * frequency_hz * MU0))
    return thickness / (delta * (1 - math.exp(-thickness / delta)))


def crowding_onset(width_um, spacing_um, sheet_ohm):
    """f_crit = 3.1 (W + S) Rsheet / (2 pi mu0 W^2), in Hz.

    Kuhn and Ibrahim, Analysis of current crowding effects in multiturn spiral inductors, cited as
    reference 4 of Yang, Design Considerations of Differential Inductors in CMOS Technology for RFIC.
    """
    width, spacing = width_um * 1e-6, spacing_um * 1e-6
    return 3.1 * (width + spacing) * sheet_ohm / (2 * math.pi * MU0 * width * width)


@dataclass(frozen=True)
class Corner:
    res: str = "nom"
    temp: float = 27.0


@dataclass(frozen=True)
class HalfModel:
    met5_squares: float  # skin factor included
    met4_squares: float
    via_ohm: float
    resistance: float  # ohm at the corner, temperature and frequency
    oxide_c: float  # F, winding to substrate
    substrate_r: float  # ohm, under the winding to the guard ring
    substrate_c: float  # F, in parallel with substrate_r


@dataclass(frozen=True)
class Profile:
    """Where the winding sits between the ports: a bar at fraction s of the spiral sees Vp (1 - s) + Vn s."""
    ground: dict  # half -> mean of (1 - s)^2, s (1 - s) and s^2 over its length
    facing: float  # mean of (s_n - s_p)^2 over the edges where the halves face each other
    crossing: float  # the same over the crossings


@dataclass(frozen=True)
class CoilModel:
    frequency: float
    ls: float
    rs: float
    cs: float  # F between the halves, facing edges and crossings, as drawn
    cs_crossing: float  # F of cs in the crossings' overlap
    profile: Profile
    halves: dict
    skin_met5: float  # AC over DC resistance applied to the winding, the larger of the two below
    skin_met4: float
    crowding_met5: float  # filament estimate of the winding's AC over DC resistance
    rsh_met5: float
    rsh_met4: float
    dw_met5: float
    dw_met4: float

    def substrate_branch(self, net, omega):
        half = self.halves[net]
        bulk = 1 / (1 / half.substrate_r + 1j * omega * half.substrate_c)
        return 1 / (1 / (1j * omega * half.oxide_c) + bulk)

    def cs_seen(self):
        """The capacitance between the halves that stores their energy across the ports."""
        facing = self.cs - self.cs_crossing
        return facing * self.profile.facing + self.cs_crossing * self.profile.crossing

    def admittance_matrix(self, frequency=None):
        """Y of the pi form between p and n, centre tap open, each capacitance at the voltage it sees.

        A ground branch spread along a half draws i(s) = y V(s), which reaches p as (1 - s) i and n
        as s i. That keeps the energy of every part of the winding for any pair of port voltages.
        """
        omega = 2 * np.pi * np.asarray(self.frequency if frequency is None else frequency, dtype=float)
        series = 1 / (self.rs + 1j * omega * self.ls) + 1j * omega * self.cs_seen()
        matrix = [[series, -series], [-series, series]]
        for half, (outer, mixed, inner) in self.profile.ground.items():
            branch = self.substrate_branch(half, omega)
            matrix[0][0] = matrix[0][0] + branch * outer
            matrix[0][1] = matrix[0][1] + branch * mixed
            matrix[1][0] = matrix[1][0] + branch * mixed
            matrix[1][1] = matrix[1][1] + branch * inner
        return matrix

    def y11(self, frequency=None):
        """Y11 of the pi model with port n grounded and the centre tap open."""
        return self.admittance_matrix(frequency)[0][0]

    def differential_admittance(self, frequency=None):
        """Current into p per volt between the ports driven at +0.5 V and -0.5 V."""
        (a, b), (c, d) = self.admittance_matrix(frequency)
        return (a - b - c + d) / 4

    def tank_admittance(self, frequency, tank):
        """The differential admittance with a capacitor tank across the ports."""
        return self.differential_admittance(frequency) + 2j * math.pi * frequency * tank

    def l_q(self, frequency=None):
        f = frequency or self.frequency
        y = self.y11(f)
        return -1 / (2 * math.pi * f * y.imag), -y.imag / y.real

    def differential(self):
        """Ls, Rs, Cf, Rf of the differential equivalent circuit.

        Yang, Design Considerations of Differential Inductors in CMOS Technology for RFIC, Figure 2.
        """
        omega = 2 * math.pi * self.frequency
        shunt = complex(self.differential_admittance() - 1 / (self.rs + 1j * omega * self.ls))
        return dict(ls=self.ls, rs=self.rs, cf=shunt.imag / omega, rf=1 / shunt.real)


# CONDUCTORS AT A CORNER
@dataclass(frozen=True)
class Conductors:
    width: float  # drawn W, um
    met5_sheet: float  # ohm per square at the corner and temperature
    met4_sheet: float
    li_sheet: float
    met5_factor: float  # AC over DC resistance, the larger of skin effect and crowding
    met4_factor: float
    crowding: float  # filament estimate of the winding's AC over DC resistance
    met5_dw: float  # um taken off each side by the corner's etch bias
    met4_dw: float
    via_cut: float  # ohm

    @property
    def met5_width(self):
        return self.width - 2 * self.met5_dw

    @property
    def met4_width(self):
        return self.width - 2 * self.met4_dw


def conductors(info, corner=Corner(), frequency=2.4e9, kit_name=kit.DEFAULT_KIT):
    width = info["params"]["width"]
    stack = kit.metal_stack(kit_name)
    met5 = kit.sheet_resistor(MET5, corner.res, kit_name)
    met4 = kit.sheet_resistor(MET4, corner.res, kit_name)
    met5_sheet, met4_sheet = met5.at(corner.temp), met4.at(corner.temp)
    crowding = filament_factor(info["turn_centre_half_um"], width, stack.met5_thickness, met5_sheet, frequency)
    # skin effect and crowding across the width describe the same loss, so the larger one is taken
    return Conductors(width=width, met5_sheet=met5_sheet, met4_sheet=met4_sheet,
                      li_sheet=kit.sheet_resistor(LI, corner.res, kit_name).at(corner.temp),
                      met5_factor=max(skin_factor(stack.met5_thickness, met5_sheet, frequency), crowding),
                      met4_factor=skin_factor(stack.met4_thickness, met4_sheet, frequency), crowding=crowding,
                      met5_dw=met5.dw, met4_dw=met4.dw, via_cut=stack.via4_resistance)


# LENGTHS ALONG THE CENTRE LINE
@dataclass(frozen=True)
class Run:
    met5: float  # um of met5 alone
    shunted: float  # um of met5 with the met4 shunt under it
    met4: float  # um of met4 crossunder

    @property
    def met5_total(self):
        return self.met5 + self.shunted


def covered_length(start, end, rects):
    """Length of the bar from start to end that lies inside the union of rects (x0, y0, x1, y1), um."""
    horizontal = start[1] == end[1]
    axis, across = (0, 1) if horizontal else (1, 0)
    low, high = sorted((start[axis], end[axis]))
    spans = sorted((max(low, rect[axis]), min(high, rect[axis + 2])) for rect in rects
                   if rect[across] <= start[across] <= rect[across + 2])
    covered, reach = 0.0, low
    for first, last in spans:
        first = max(first, reach)
        if last > first:
            covered += last - first
            reach = last
    return covered


def run_of(bars, shunt=None):
    """Run of a list of bars (layer, start, end), with the shunt's rectangles of the record."""
    rects = (shunt or {}).get("rects_um", [])
    met5 = shunted = met4 = 0.0
    for layer, start, end in bars:
        length = abs(end[0] - start[0]) + abs(end[1] - start[1])
        if layer == "met4":
            met4 += length
            continue
        cover = covered_length(start, end, rects) if rects else 0.0
        shunted += cover
        met5 += length - cover
    return Run(met5=met5, shunted=shunted, met4=met4)


def resistances(conductor, run):
    """Resistance of a run in ohm: met5 alone, met5 and the shunt in parallel, and the crossunder."""
    c = conductor
    plain = run.met5 / c.met5_width * c.met5_factor * c.met5_sheet
    shunted = 0.0
    if run.shunted:
        top = run.shunted / c.met5_width * c.met5_factor * c.met5_sheet
        bottom = run.shunted / c.met4_width * c.met4_factor * c.met4_sheet
        shunted = top * bottom / (top + bottom)
    return plain, shunted, run.met4 / c.met4_width * c.met4_factor * c.met4_sheet


# CAPACITANCE TO GROUND
def _shield_resistance(info, conductor, bars):
    """Resistance of the shield that carries a group of bars' displacement current to the axis.

    Under the left and right sides the fingers run straight to the spine. Under the top and bottom
    sides they run to a rib, which carries the current along to the axis, so the rib's resistance
    from the group's mean distance is added for the share of the group that lies there.
    """
    shield = info["shield"]
    rib_edge, rib, finger = shield["rib_edge_um"], shield["rib_um"], shield["finger_um"]
    pitch = finger + shield["slot_um"]
    conductance = along_rib = distance = total = 0.0
    for _, start, end in bars:
        length = abs(end[0] - start[0]) + abs(end[1] - start[1])
        steps = max(1, round(length))
        for index in range(steps):
            t = (index + 0.5) / steps
            x, y = start[0] + (end[0] - start[0]) * t, start[1] + (end[1] - start[1]) * t
            piece = length / steps
            if abs(y) >= rib_edge:
                run = abs(y) - rib_edge + rib / 2
                along_rib += piece
                distance += abs(x) * piece
            else:
                run = max(abs(x) - rib / 2, finger)
            conductance += piece * finger / (pitch * conductor.li_sheet * run)
            total += piece
    resistance = 1 / conductance
    if along_rib:
        resistance += conductor.li_sheet * (distance / along_rib) / rib * along_rib / total
    return resistance


def ground_branch(info, conductor, bars, facing, crossed=0, kit_name=kit.DEFAULT_KIT):
    """Oxide capacitance to the substrate or shield of a group of bars, in series with the substrate
    (resistance and capacitance in parallel) or the shield's fingers. crossed counts the crossings
    where these bars pass over the other half's crossunder. Returns (oxide F, ohm, F)."""
    stack = kit.metal_stack(kit_name)
    width = conductor.width
    run = run_of(bars, info.get("shunt"))
    met5_bars = [(layer, start, end) for layer, start, end in bars if layer == "met5"]
    extent = info["shield"]["extent_um"] if info.get("shield") else None

    def inside(start, end):
        return extent is not None and max(abs(start[0] + end[0]), abs(start[1] + end[1])) / 2 <= extent

    shielded = sum(abs(e[0] - s[0]) + abs(e[1] - s[1]) for _, s, e in met5_bars if inside(s, e))
    over_shield = run.met5_total > 0 and shielded > run.met5_total / 2
    if over_shield:
        area5, fringe5, area4, fringe4 = (stack.met5_over_li, stack.met5_edge_to_li, stack.met4_over_li,
                                          stack.met4_edge_to_li)
    else:
        area5, fringe5, area4, fringe4 = stack.met5_area, stack.met5_fringe, stack.met4_area, stack.met4_fringe
    # An edge that faces the other half across S fringes to it, not to the ground below. Where the
    # shunt runs under met5, both layers' edges fringe down past each other.
    exposed = max(2 * run.met5_total - facing, 0.0)
    share = run.shunted / run.met5_total if run.met5_total else 0.0
    oxide = (run.met5 * width * area5 + run.shunted * width * area4
             + exposed * (fringe5 + share * fringe4)) * 1e-18
    # a crossunder faces the ground with its own met4, and hides the met5 of the other half above it
    oxide += run.met4 * (width * area4 + 2 * fringe4) * 1e-18
    oxide -= crossed * width * width * area5 * 1e-18
    area = run.met5_total * width * 1e-12
    if over_shield:
        return oxide, _shield_resistance(info, conductor, met5_bars), 0.0
    # the substrate current returns to the guard ring, so its path is the ring distance
    path = info["ring"]["distance_um"] * 1e-6
    return oxide, SUBSTRATE_RESISTIVITY * path / area, EPSILON_SI * area / path


def record_bars(segments):
    """(layer, start, end) of every bar of the record's segments, in order."""
    return [(bar["layer"], tuple(bar["points_um"][0]), tuple(bar["points_um"][1]))
            for segment in segments for bar in segment["bars"]]


def via_ohm(info, half, conductor):
    return sum(conductor.via_cut / count for crossing in info["crossings"] if crossing["under"] == half
               for count in crossing["vias"])


def crossing_overlap(info, kit_name=kit.DEFAULT_KIT):
    """Capacitance of the met5-met4 overlap of every crossing, F."""
    stack = kit.metal_stack(kit_name)
    return (info["crossing_overlap_um2"] * stack.met5_over_met4
            + info["crossing_edge_um"] * (stack.met5_edge_to_met4 + stack.met4_edge_to_met5)) * 1e-18


def between_halves(info, kit_name=kit.DEFAULT_KIT):
    """Capacitance between the halves, F: facing edges on met5 (and on the shunt) and the crossings."""
    stack = kit.metal_stack(kit_name)
    params = info["params"]
    spacing, width = params["spacing"], params["width"]
    facing = info["facing_length_um"]
    sidewall = facing * stack.met5_sidewall / (spacing + stack.met5_sidewall_offset)
    if info.get("shunt"):
        run = run_of(record_bars(info["segments"]["p"] + info["segments"]["n"]), info["shunt"])
        share = run.shunted / run.met5_total
        sidewall += facing * share * stack.met4_sidewall / (spacing + stack.met4_sidewall_offset)
    return sidewall * 1e-18 + crossing_overlap(info, kit_name)


# VOLTAGE ALONG THE WINDING
def _bar_length(start, end):
    return abs(end[0] - start[0]) + abs(end[1] - start[1])


def winding_positions(info):
    """(layer, start, end, part, s at start, s at end) of every bar of each half, port first.

    s runs from 0 at port p to 1 at port n along the spiral's centre line, so a bar sees
    Vp (1 - s) + Vn s. The current-sheet Ls holds the turns alone, so the leads stay at their
    port's voltage and the voltage falls evenly along the rest.
    """
    bars = {half: [(bar["layer"], tuple(bar["points_um"][0]), tuple(bar["points_um"][1]), bar["part"])
                   for segment in info["segments"][half] for bar in segment["bars"]] for half in ("p", "n")}
    total = sum(_bar_length(start, end) for half in bars.values() for _, start, end, part in half if part != "lead")
    if total <= 0:
        raise ValueError("the geometry record holds no winding beyond the leads")
    positions = {}
    for half, rows in bars.items():
        walked, placed = 0.0, []
        for layer, start, end, part in rows:
            first = walked / total
            if part != "lead":
                walked += _bar_length(start, end)
            last = walked / total
            if half == "n":
                first, last = 1 - first, 1 - last
            placed.append((layer, start, end, part, first, last))
        positions[half] = placed
    return positions


def _mean(shape, first, last):
    """Mean of a quadratic in s over a bar where s runs linearly from first to last (Simpson, exact)."""
    return (shape(first) + 4 * shape((first + last) / 2) + shape(last)) / 6


def _axis(start, end):
    return 0 if abs(end[0] - start[0]) > 1e-9 else 1


def _along(point, start, end, first, last):
    axis = _axis(start, end)
    return first + (last - first) * (point - start[axis]) / (end[axis] - start[axis])


def facing_span(start_a, end_a, start_b, end_b, pitch):
    """(axis, low, high) of the stretch where two parallel bars face each other across one gap of
    centre-line pitch, or None."""
    axis = _axis(start_a, end_a)
    if _axis(start_b, end_b) != axis or abs(abs(start_a[1 - axis] - start_b[1 - axis]) - pitch) > 1e-6:
        return None
    low = max(min(start_a[axis], end_a[axis]), min(start_b[axis], end_b[axis]))
    high = min(max(start_a[axis], end_a[axis]), max(start_b[axis], end_b[axis]))
    return (axis, low, high) if high > low else None


def voltage_profile(info):
    """The means of the winding's voltage shape that weight its ground branches and its capacitance
    between the halves."""
    positions = winding_positions(info)
    shapes = (lambda s: (1 - s) ** 2, lambda s: s * (1 - s), lambda s: s * s)
    ground = {}
    for half, rows in positions.items():
        total = sum(_bar_length(start, end) for _, start, end, _, _, _ in rows)
        ground[half] = tuple(sum(_bar_length(start, end) * _mean(shape, first, last)
                                 for _, start, end, _, first, last in rows) / total for shape in shapes)

    # facing met5 edges one pitch apart; s differs linearly along them
    pitch = info["params"]["width"] + info["params"]["spacing"]
    weighted = facing = 0.0
    for layer_p, start_p, end_p, _, first_p, last_p in positions["p"]:
        for layer_n, start_n, end_n, _, first_n, last_n in positions["n"]:
            span = facing_span(start_p, end_p, start_n, end_n, pitch)
            if layer_p != "met5" or layer_n != "met5" or span is None:
                continue
            _, low, high = span
            ends = [_along(x, start_n, end_n, first_n, last_n) - _along(x, start_p, end_p, first_p, last_p)
                    for x in (low, high)]
            weighted += (high - low) * (ends[0] ** 2 + ends[0] * ends[1] + ends[1] ** 2) / 3
            facing += high - low
    if facing == 0 and info["facing_length_um"] > 0:
        raise ValueError("no met5 of p faces met5 of n one pitch away, although the record has facing edges")

    # each crossing at the middle of either half's path through it
    crossings = []
    for k in range(len(info["crossings"])):
        middle = {}
        for half, rows in positions.items():
            inside = [(first, last) for _, _, _, part, first, last in rows if part == f"crossing {k}"]
            if not inside:
                raise ValueError(f"half {half} has no bar of crossing {k}")
            middle[half] = (inside[0][0] + inside[-1][1]) / 2
        crossings.append((middle["n"] - middle["p"]) ** 2)
    return Profile(ground=ground, facing=weighted / facing if facing else 0.0,
                   crossing=sum(crossings) / len(crossings) if crossings else 0.0)


def segment_voltages(info):
    """Mean voltage and mean square voltage of every segment net, per volt between the ports driven at
    +0.5 V and -0.5 V."""
    positions = winding_positions(info)
    found = {}
    for half in ("p", "n"):
        rows = iter(positions[half])
        for segment in info["segments"][half]:
            placed = [next(rows) for _ in segment["bars"]]
            total = sum(_bar_length(start, end) for _, start, end, _, _, _ in placed)
            if total == 0:
                raise ValueError(f"segment {segment['net']} of half {half} has no length")
            mean = sum(_bar_length(start, end) * _mean(lambda s: 0.5 - s, first, last)
                       for _, start, end, _, first, last in placed) / total
            square = sum(_bar_length(start, end) * _mean(lambda s: (0.5 - s) ** 2, first, last)
                         for _, start, end, _, first, last in placed) / total
            if segment["net"] in found:
                mean = (found[segment["net"]][0] + mean) / 2
                square = (found[segment["net"]][1] + square) / 2
            found[segment["net"]] = (mean, square)
    return found


def coil_model(info, corner=Corner(), frequency=2.4e9, kit_name=kit.DEFAULT_KIT):
    """The lumped pi model of a drawn coil from its geometry record (the generator's JSON)."""
    if "segments" not in info:
        raise ValueError("the geometry record has no segments; regenerate it with becket_coil.inductor.generate")
    conductor = conductors(info, corner, frequency, kit_name)
    halves = {}
    for net in ("p", "n"):
        bars = record_bars(info["segments"][net])
        run = run_of(bars, info.get("shunt"))
        plain, shunted, crossunder = resistances(conductor, run)
        vias = via_ohm(info, net, conductor)
        crossed = 2 * sum(1 for crossing in info["crossings"] if crossing["over"] == net)
        oxide, substrate_r, substrate_c = ground_branch(info, conductor, bars, info["facing_length_um"], crossed,
                                                        kit_name)
        halves[net] = HalfModel(
            met5_squares=run.met5_total / conductor.met5_width * conductor.met5_factor,
            met4_squares=run.met4 / conductor.met4_width * conductor.met4_factor, via_ohm=vias,
            resistance=plain + shunted + crossunder + vias,
            oxide_c=oxide, substrate_r=substrate_r, substrate_c=substrate_c)
    return CoilModel(frequency=frequency, ls=coil_inductance(CoilParams(**info["params"])),
                     rs=halves["p"].resistance + halves["n"].resistance, cs=between_halves(info, kit_name),
                     cs_crossing=crossing_overlap(info, kit_name), profile=voltage_profile(info), halves=halves,
                     skin_met5=conductor.met5_factor, skin_met4=conductor.met4_factor,
                     crowding_met5=conductor.crowding, rsh_met5=conductor.met5_sheet,
                     rsh_met4=conductor.met4_sheet, dw_met5=conductor.met5_dw, dw_met4=conductor.met4_dw)

