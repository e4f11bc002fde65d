import argparse
import math
import sys
from dataclasses import dataclass

from becket_coil import kit
from becket_coil.inductor.generate import params_from_defines
from becket_coil.inductor.geometry import GeometryError, draw
from becket_coil.inductor.model import coil_inductance

MU0 = 4e-7 * math.pi
UM = 1e-6
TOLERANCE = 1e-6  # um, far below the 5 nm drawing grid


class GreenhouseError(ValueError):
    pass


# BARS
@dataclass(frozen=True)
class Bar:
    """A straight Manhattan conductor, current flowing from start to end. Lengths in um."""
    start: tuple
    end: tuple
    width: float
    thickness: float

    def __post_init__(self):
        for name in ("start", "end"):
            point = getattr(self, name)
            try:
                x, y = point
                point = (float(x), float(y))
            except (TypeError, ValueError):
                raise GreenhouseError(f"bar {name} must be a point (x, y) in um, not {point!r}") from None
            if not all(math.isfinite(value) for value in point):
                raise GreenhouseError(f"bar {name} {point} is not finite")
            object.__setattr__(self, name, point)
        for name in ("width", "thickness"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise GreenhouseError(f"bar {name} must be a number in um, not {value!r}")
            if value <= 0:
                raise GreenhouseError(f"bar {name} must be positive, not {value} um")
        dx, dy = self.end[0] - self.start[0], self.end[1] - self.start[1]
        if abs(dx) <= TOLERANCE and abs(dy) <= TOLERANCE:
            raise GreenhouseError(f"bar at {self.start} has zero length")
        if abs(dx) > TOLERANCE and abs(dy) > TOLERANCE:
            raise GreenhouseError(f"bar from {self.start} to {self.end} is diagonal; "
                                  "only bars along x or y are handled")

    @property
    def axis(self):
        return 0 if abs(self.end[0] - self.start[0]) > TOLERANCE else 1

    @property
    def length(self):
        return abs(self.end[self.axis] - self.start[self.axis])

    @property
    def direction(self):
        return 1 if self.end[self.axis] > self.start[self.axis] else -1

    def span(self):
        a, b = self.start[self.axis], self.end[self.axis]
        return min(a, b), max(a, b)

    def reversed(self):
        return Bar(self.end, self.start, self.width, self.thickness)


# PARTIAL INDUCTANCES
def self_inductance(bar):
    """Greenhouse: L = mu0 l / 2 pi (ln(2 l / (w + t)) + 0.50049 + (w + t) / 3 l), in henry."""
    length, section = bar.length, bar.width + bar.thickness
    return MU0 * length * UM / (2 * math.pi) * (math.log(2 * length / section) + 0.50049 + section / (3 * length))


def _strip_log(u):
    return 0.0 if u == 0 else u * u * (math.log(abs(u)) / 2 - 0.75)


def mean_distance(offset, width_a, width_b):
    """Geometric mean distance in um of two thin parallel strips whose centres lie offset apart.

    For equal strips this is the expression behind Greenhouse's series in d / w, and it stays
    finite when the strips overlap (a met4 crossunder under a met5 track, or two bars on one line).
    The thickness and the height of met4 below met5 are neglected here.
    """
    a0, a1 = -width_a / 2, width_a / 2
    b0, b1 = offset - width_b / 2, offset + width_b / 2
    total = _strip_log(a1 - b0) - _strip_log(a0 - b0) - _strip_log(a1 - b1) + _strip_log(a0 - b1)
    return math.exp(total / (width_a * width_b))


def _filament(u, distance):
    return u * math.asinh(u / distance) - math.hypot(u, distance)


def mutual_inductance(a, b):
    """Grover's mutual inductance of two parallel filaments with offset, at the strips' GMD, in henry.

    Positive when the currents run the same way, zero for perpendicular bars.
    """
    if a.axis != b.axis:
        return 0.0
    across = 1 - a.axis
    distance = mean_distance(b.start[across] - a.start[across], a.width, b.width)
    a0, a1 = a.span()
    b0, b1 = b.span()
    neumann = (_filament(a1 - b0, distance) - _filament(a0 - b0, distance)
               - _filament(a1 - b1, distance) + _filament(a0 - b1, distance))
    return a.direction * b.direction * MU0 / (4 * math.pi) * neumann * UM


def inductance_matrix(bars):
    bars = list(bars)
    if not bars:
        raise GreenhouseError("no bars to form an inductance matrix")
    matrix = [[0.0] * len(bars) for _ in bars]
    for i, a in enumerate(bars):
        matrix[i][i] = self_inductance(a)
        for j in range(i + 1, len(bars)):
            matrix[i][j] = matrix[j][i] = mutual_inductance(a, bars[j])
    return matrix


def total_inductance(bars):
    """The inductance of bars carrying one current in series, the sum over the whole matrix."""
    return sum(sum(row) for row in inductance_matrix(bars))


# SEGMENTS
@dataclass(frozen=True)
class SegmentMatrix:
    names: tuple
    henry: tuple  # rows in the order of names

    def _index(self, name):
        if name not in self.names:
            raise GreenhouseError(f"no segment {name!r}; the segments are {', '.join(self.names)}")
        return self.names.index(name)

    def inductance(self, name):
        i = self._index(name)
        return self.henry[i][i]

    def mutual(self, a, b):
        return self.henry[self._index(a)][self._index(b)]

    def coupling(self, a, b):
        """M / sqrt(L1 L2), the coefficient of a SPICE K card."""
        return self.mutual(a, b) / math.sqrt(self.inductance(a) * self.inductance(b))

    def total(self):
        return sum(sum(row) for row in self.henry)


def segment_matrix(segments):
    """Partial self inductance of each named group of bars and the mutual inductance of each pair."""
    names = tuple(segments)
    if not names:
        raise GreenhouseError("no segments given")
    for name in names:
        if not segments[name]:
            raise GreenhouseError(f"segment {name!r} holds no bars")
    bars = [bar for name in names for bar in segments[name]]
    owner = [i for i, name in enumerate(names) for _ in segments[name]]
    full = inductance_matrix(bars)
    henry = [[0.0] * len(names) for _ in names]
    for row, i in enumerate(owner):
        for column, j in enumerate(owner):
            if i <= j:
                henry[i][j] += full[row][column]
    for i in range(len(names)):
        for j in range(i):
            henry[i][j] = henry[j][i]
    return SegmentMatrix(names, tuple(tuple(row) for row in henry))


# DRAWN COIL
def centre_line_bars(stretches, kit_name=kit.DEFAULT_KIT):
    """(part, Bar) along one half's centre line as the generator records it, pin to centre tap."""
    stack = kit.metal_stack(kit_name)
    thickness = {"met5": stack.met5_thickness, "met4": stack.met4_thickness}
    bars = []
    for stretch in stretches:
        layer = stretch.get("layer")
        if layer not in thickness:
            raise GreenhouseError(f"centre line stretch {stretch.get('part')!r} is on layer {layer!r}, "
                                  "not met5 or met4")
        part = stretch.get("part")
        points = stretch.get("points_um") or []
        if len(points) < 2:
            raise GreenhouseError(f"centre line stretch {part!r} has fewer than two points")
        for start, end in zip(points, points[1:]):
            bars.append((part, Bar(tuple(start), tuple(end), stretch.get("width_um"), thickness[layer])))
    return bars


def straight_runs(bars):
    """Join each bar to the one before it where it continues that bar on the same line and metal.

    Greenhouse takes one bar per straight side. The bar formula is poor for stubs shorter than
    their width (the 2 um link), and two touching bars at their GMD come out above the bar they
    make up, so totals are taken over straight runs. Split at every drawn part, the default coil
    comes out 0.47 % higher (segment_matrix against winding_inductance).
    """
    runs = []
    for bar in bars:
        last = runs[-1] if runs else None
        if (last and last.axis == bar.axis and last.direction == bar.direction
                and last.width == bar.width and last.thickness == bar.thickness
                and math.dist(last.end, bar.start) <= TOLERANCE):
            runs[-1] = Bar(last.start, bar.end, bar.width, bar.thickness)
        else:
            runs.append(bar)
    return runs


def coil_path(info, kit_name=kit.DEFAULT_KIT, leads=True):
    """(segment, Bar) along the series path from pin p through the centre tap to pin n.

    Segment names are the net and the part of the record's centre line, such as "p turn 0" or
    "n crossing 0". The n half is reversed, so every bar points along the current.
    """
    lines = info.get("centre_lines")
    if not lines or "p" not in lines or "n" not in lines:
        raise GreenhouseError("the geometry record has no centre lines for p and n; "
                              "regenerate it with becket_coil.inductor.generate")
    path = [(f"p {part}", bar) for part, bar in centre_line_bars(lines["p"], kit_name)]
    path += [(f"n {part}", bar.reversed()) for part, bar in reversed(centre_line_bars(lines["n"], kit_name))]
    return [(name, bar) for name, bar in path if leads or not name.endswith(" lead")]


def coil_segments(info, kit_name=kit.DEFAULT_KIT, leads=True):
    segments = {}
    for name, bar in coil_path(info, kit_name, leads):
        segments.setdefault(name, []).append(bar)
    return segments


def winding_inductance(info, kit_name=kit.DEFAULT_KIT):
    """Greenhouse inductance between the winding's terminals, without the port leads.

    This is the path the current-sheet expression describes. The winding starts where each lead
    meets the outer turn, and it closes through the centre-tap strap between the two links. The
    leads and their couplings to the winding are left out.
    """
    return total_inductance(straight_runs(bar for _, bar in coil_path(info, kit_name, leads=False)))


def port_inductance(info, kit_name=kit.DEFAULT_KIT):
    """Greenhouse inductance from pin p to pin n, the winding with both port leads."""
    return total_inductance(straight_runs(bar for _, bar in coil_path(info, kit_name)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Greenhouse inductance of the drawn coil beside the current sheet")
    parser.add_argument("-D", dest="define", action="append", default=[], metavar="NAME=VALUE",
                        help="a generator parameter, such as -D turns=3")
    args = parser.parse_args(argv)
    try:
        params = params_from_defines(args.define)
        info = draw(params).info
        winding, ports = winding_inductance(info), port_inductance(info)
    except (GeometryError, GreenhouseError, kit.KitError) as error:
        print(f"greenhouse: {error}", file=sys.stderr)
        return 2
    sheet = coil_inductance(params)
    print(f"N = {params.turns}, W = {params.width:g} um, S = {params.spacing:g} um, l_in = {params.inner:g} um")
    print(f"Greenhouse, winding     {winding * 1e9:.4f} nH")
    print(f"current sheet           {sheet * 1e9:.4f} nH")
    print(f"difference              {(winding / sheet - 1) * 100:+.2f} %")
    print(f"Greenhouse, pin to pin  {ports * 1e9:.4f} nH")
    return 0


if __name__ == "__main__":
    sys.exit(main())
