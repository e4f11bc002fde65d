import math
from dataclasses import dataclass

import numpy as np

from becket_coil import kit
from becket_coil.inductor.greenhouse import Bar, segment_matrix, straight_runs
from becket_coil.inductor.model import (Conductors, Corner, Run, between_halves, conductors, facing_span,
                                        ground_branch, record_bars, resistances, run_of)

HALVES = ("p", "n")


class SegmentError(ValueError):
    pass


@dataclass(frozen=True)
class Piece:
    """One inductor of the segmented coil, with the metal that carries its current."""
    name: str
    half: str
    bars: tuple  # Bar, along the current from the port towards the centre tap
    run: Run  # um of centre line on each kind of metal
    via_ohm: float


@dataclass(frozen=True)
class Ground:
    """A segment's capacitance to the substrate: oxide in series with the substrate's R and C."""
    oxide_c: float  # F
    substrate_r: float  # ohm
    substrate_c: float  # F


@dataclass
class SegmentedModel:
    frequency: float
    pieces: dict  # name -> Piece
    links: dict  # link name -> (node a, node b, [piece names from a to b])
    inductance: object  # greenhouse.SegmentMatrix over the pieces
    resistance: dict  # piece name -> (met5 ohm, met4 ohm, via ohm) at the corner and frequency
    ground: dict  # node -> Ground
    between: dict  # frozenset of two nodes -> F
    segments: dict  # half -> [node of each segment, port first]
    conductor: Conductors

    def nodes(self):
        found = []
        for a, b, _ in self.links.values():
            for node in (a, b):
                if node not in found:
                    found.append(node)
        return found

    def total_inductance(self):
        """Inductance from p to n through both halves; the n pieces point from n towards the centre tap."""
        names = self.inductance.names
        sign = [1 if self.pieces[name].half == "p" else -1 for name in names]
        return sum(sign[i] * sign[j] * self.inductance.henry[i][j]
                   for i in range(len(names)) for j in range(len(names)))

    def series_resistance(self):
        return sum(sum(parts) for parts in self.resistance.values())

    def admittance(self, frequency, drive="single", tank=0.0, capacitance=True, tap=None):
        """Input admittance of the coil solved by nodal analysis.

        drive "single" puts 1 V on p with n grounded and the centre tap open, as the ind testbench
        reads Y11. drive "differential" puts +0.5 V on p and -0.5 V on n and returns the mean of the
        current into p and the current out of n, per volt between the ports. tank adds a capacitor across the ports. The centre tap
        is grounded ("ground"), as in the VCO, for a differential drive with a tank, and open
        ("open") otherwise, unless tap says.
        """
        if tap is None:
            tap = "ground" if drive == "differential" and tank else "open"
        return _solve(self, frequency, drive, tank, capacitance, tap)[0]

    def parallel_resistance(self, frequency):
        """Differential parallel resistance of the coil at the frequency, centre tap grounded."""
        return 1 / self.admittance(frequency, "differential", tap="ground").real

    def l_q(self, frequency=None):
        f = frequency or self.frequency
        y = self.admittance(f)
        return -1 / (2 * math.pi * f * y.imag), -y.imag / y.real


# GEOMETRY
def _bars(segment, width, kit_name):
    stack = kit.metal_stack(kit_name)
    thickness = {"met5": stack.met5_thickness, "met4": stack.met4_thickness}
    bars = []
    for bar in segment["bars"]:
        if bar["layer"] not in thickness:
            raise SegmentError(f"segment {segment['net']} has a bar on {bar['layer']!r}, not met5 or met4")
        (x0, y0), (x1, y1) = bar["points_um"]
        bars.append((bar["layer"], Bar((x0, y0), (x1, y1), width, thickness[bar["layer"]])))
    return bars


def _parts(segment):
    return {bar["part"] for bar in segment["bars"]}


def _split_at_half(bars):
    """Split a list of (layer, Bar) at half its centre-line length."""
    total = sum(bar.length for _, bar in bars)
    first, second = [], []
    walked = 0.0
    for layer, bar in bars:
        if walked + bar.length <= total / 2 + 1e-9:
            first.append((layer, bar))
        elif walked >= total / 2 - 1e-9:
            second.append((layer, bar))
        else:
            cut = total / 2 - walked
            axis = bar.axis
            point = list(bar.start)
            point[axis] += cut * bar.direction
            first.append((layer, Bar(bar.start, tuple(point), bar.width, bar.thickness)))
            second.append((layer, Bar(tuple(point), bar.end, bar.width, bar.thickness)))
        walked += bar.length
    return first, second


def _vias(bars, arrays, via_cut):
    """Via resistance where the path changes between met5 and met4, one array per change."""
    changes = sum(1 for (a, _), (b, _) in zip(bars, bars[1:]) if a != b)
    if changes > len(arrays):
        raise SegmentError(f"{changes} changes of layer, but only {len(arrays)} via arrays recorded")
    return [via_cut / count for count in arrays[:changes]], changes


def _facing(a, b, pitch):
    """Length over which two parallel bars of different halves face each other across one gap."""
    span = facing_span(a.start, a.end, b.start, b.end, pitch)
    return span[2] - span[1] if span else 0.0


# MODEL
def segmented_model(info, corner=Corner(), frequency=2.4e9, kit_name=kit.DEFAULT_KIT):
    """The coil as a chain of coupled pieces with every capacitance at its own segment."""
    if "segments" not in info or "links" not in info:
        raise SegmentError("the geometry record has no segments or links; regenerate it with "
                           "becket_coil.inductor.generate")
    params = info["params"]
    width, spacing = params["width"], params["spacing"]
    conductor = conductors(info, corner, frequency, kit_name)
    stack = kit.metal_stack(kit_name)
    shunt = info.get("shunt")

    pieces, links, segments = {}, {}, {}
    path_bars = {}
    for half in HALVES:
        records = info["segments"].get(half)
        if not records or len(records) < 3:
            raise SegmentError(f"half {half} has {len(records or [])} segments; a lead, one winding segment "
                               "and the centre-tap end are the least")
        chain = [link for link in info["links"] if link["name"].startswith(half)]
        if len(chain) != len(records) - 1:
            raise SegmentError(f"half {half} has {len(chain)} links for {len(records)} segments")
        bars = [_bars(record, width, kit_name) for record in records]
        path_bars[half] = bars
        segments[half] = [record["net"] for record in records[:-1]]

        # Each link carries the second half of the segment before it and the first half of the one
        # after it, so every segment's node sits at its middle. The lead is one piece, so its node
        # is the port, and the tail beyond the centre-tap link runs to the axis.
        arrays = [count for crossing in info["crossings"] if crossing["under"] == half for count in crossing["vias"]]
        named = [(f"{half}lead", bars[0])]
        for index, group in enumerate(bars[1:-1], 1):
            first, second = _split_at_half(group)
            named += [(f"{half}{index}a", first), (f"{half}{index}b", second)]
        named.append((f"{half}tap", bars[-1]))
        carried = [named[0:2]] + [named[2 * j:2 * j + 2] for j in range(1, len(chain) - 1)] + [named[-2:]]
        for index, link in enumerate(chain):
            names = []
            for name, group in carried[index]:
                if not group:
                    continue
                ohms, used = _vias(group, arrays, conductor.via_cut)
                arrays = arrays[used:]
                run = run_of([(layer, bar.start, bar.end) for layer, bar in group], shunt)
                pieces[name] = Piece(name=name, half=half, bars=tuple(bar for _, bar in group), run=run,
                                     via_ohm=sum(ohms))
                names.append(name)
            links[link["name"]] = (link["nets"][0], link["nets"][1], names)
        if arrays:
            raise SegmentError(f"half {half}: {len(arrays)} via arrays lie on no change of layer")

    matrix = segment_matrix({name: straight_runs(piece.bars) for name, piece in pieces.items()})
    resistance = {name: (*resistances(conductor, piece.run), piece.via_ohm) for name, piece in pieces.items()}

    # CAPACITANCE
    # per segment, from the same coefficients as the lumped model
    pitch = width + spacing
    owner = {}
    for half in HALVES:
        for index, bars in enumerate(path_bars[half][:-1]):
            owner[segments[half][index]] = [bar for layer, bar in bars if layer == "met5"]
    facing = {}
    for p_node in segments["p"]:
        for n_node in segments["n"]:
            length = sum(_facing(a, b, pitch) for a in owner[p_node] for b in owner[n_node])
            if length > 0:
                facing[frozenset((p_node, n_node))] = length
    if not facing and info["facing_length_um"] > 0:
        raise SegmentError("no segment of p faces one of n, although the record has facing edges")
    # the centre lines stop short of the corners, so the facing lengths are scaled to the drawn total
    scale = info["facing_length_um"] / sum(facing.values()) if facing else 0.0
    total_facing = info["facing_length_um"]
    crossing_c = (2 * width * width * stack.met5_over_met4
                  + 2 * width * (stack.met5_edge_to_met4 + stack.met4_edge_to_met5)) * 1e-18
    facing_c = (between_halves(info, kit_name) - len(info["crossings"]) * crossing_c) / total_facing \
        if total_facing else 0.0
    between = {pair: length * scale * facing_c for pair, length in facing.items()}
    for k, _ in enumerate(info["crossings"]):
        ends = [segments[half][index] for half in HALVES
                for index, record in enumerate(info["segments"][half][:-1]) if f"crossing {k}" in _parts(record)]
        if len(ends) != 2:
            raise SegmentError(f"crossing {k} lies in {len(ends)} segments, expected one of each half")
        pair = frozenset(ends)
        between[pair] = between.get(pair, 0.0) + crossing_c

    ground = {}
    for half in HALVES:
        for index, record in enumerate(info["segments"][half][:-1]):
            node = segments[half][index]
            faced = sum(value for pair, value in facing.items() if node in pair) * scale
            crossed = 2 * sum(1 for k, crossing in enumerate(info["crossings"])
                              if crossing["over"] == half and f"crossing {k}" in _parts(record))
            oxide, substrate_r, substrate_c = ground_branch(info, conductor, record_bars([record]), faced, crossed,
                                                            kit_name)
            ground[node] = Ground(oxide_c=oxide, substrate_r=substrate_r, substrate_c=substrate_c)
    return SegmentedModel(frequency=frequency, pieces=pieces, links=links, inductance=matrix,
                          resistance=resistance, ground=ground, between=between, segments=segments,
                          conductor=conductor)


# NODAL ANALYSIS
def _solve(model, frequency, drive, tank, capacitance, tap="open"):
    omega = 2 * math.pi * frequency
    nodes = model.nodes()
    inner = []
    branches = []  # (node a, node b, piece)
    for link, (a, b, names) in model.links.items():
        chain = [a] + [f"{link}:{i}" for i in range(1, len(names))] + [b]
        inner += chain[1:-1]
        branches += [(chain[i], chain[i + 1], name) for i, name in enumerate(names)]
    all_nodes = nodes + inner
    if capacitance:
        all_nodes += [f"{node}:sub" for node in model.ground]
    index = {node: i for i, node in enumerate(all_nodes)}
    count = len(all_nodes)

    if drive == "single":
        fixed = {"p": 1.0, "n": 0.0}
    elif drive == "differential":
        fixed = {"p": 0.5, "n": -0.5}
        if tap == "ground":
            fixed["ct"] = 0.0
    else:
        raise SegmentError(f"drive {drive!r} is neither 'single' nor 'differential'")

    size = count + len(branches) + len(fixed)
    matrix = np.zeros((size, size), complex)
    target = np.zeros(size, complex)

    def admit(a, b, value):
        for x, y, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if x is not None and y is not None:
                matrix[index[x], index[y]] += sign * value

    if capacitance:
        for node, part in model.ground.items():
            sub = f"{node}:sub"
            admit(node, sub, 1j * omega * part.oxide_c)
            admit(sub, None, 1 / part.substrate_r + 1j * omega * part.substrate_c)
        for pair, value in model.between.items():
            a, b = sorted(pair)
            admit(a, b, 1j * omega * value)
    if tank:
        admit("p", "n", 1j * omega * tank)

    position = {name: i for i, name in enumerate(model.inductance.names)}
    order = [position[piece] for _, _, piece in branches]
    henry = np.asarray(model.inductance.henry)[np.ix_(order, order)]
    rows = slice(count, count + len(branches))
    matrix[rows, rows] -= 1j * omega * henry
    for row, (a, b, piece) in enumerate(branches):
        k = count + row
        matrix[index[a], k] += 1
        matrix[index[b], k] -= 1
        matrix[k, index[a]] += 1
        matrix[k, index[b]] -= 1
        matrix[k, k] -= sum(model.resistance[piece])
    for row, (node, value) in enumerate(fixed.items()):
        k = count + len(branches) + row
        matrix[index[node], k] += 1
        matrix[k, index[node]] += 1
        target[k] = value
    solution = np.linalg.solve(matrix, target)
    # the source's current flows out of the circuit into its positive node
    into = {node: -solution[count + len(branches) + list(fixed).index(node)] for node in ("p", "n")}
    voltages = {node: solution[index[node]] for node in nodes}
    if drive == "single":
        return into["p"], voltages
    # the halves differ a little, so with the tap grounded the two ports' currents are averaged
    return (into["p"] - into["n"]) / 2, voltages


# ENERGY WEIGHTING
def node_voltages(model, drive="differential"):
    """Voltage of every segment node per volt between the ports, the coil alone at its frequency.

    With no capacitance, one current flows through both halves, so the voltage falls along each half
    as the pieces' own and mutual inductances divide it.
    """
    return _solve(model, model.frequency, drive, 0.0, capacitance=False)[1]


def effective_capacitance(model, drive="differential", voltages=None):
    """The capacitance across the ports that stores the same energy, split into ground and between."""
    voltages = voltages or node_voltages(model, drive)
    scale = abs(voltages["p"] - voltages["n"]) ** 2
    ground = sum(part.oxide_c * abs(voltages[node]) ** 2 for node, part in model.ground.items()) / scale
    between = sum(value * abs(voltages[a] - voltages[b]) ** 2 for pair, value in model.between.items()
                  for a, b in [sorted(pair)]) / scale
    return dict(ground=ground, between=between)


def lumped_voltages(model, drive="differential"):
    """Every segment at its port's voltage, as a lumped model counts the capacitance."""
    high, low = (0.5, -0.5) if drive == "differential" else (1.0, 0.0)
    voltages = {node: high for node in model.segments["p"]}
    voltages.update({node: low for node in model.segments["n"]})
    voltages["ct"] = (high + low) / 2
    return voltages
