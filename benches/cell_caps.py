import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from becket_coil import kit
from becket_coil.spice import cards

NODES = ("outp", "outn")  # the tank nodes
GROUND = "vss"
FACTOR = 2.0  # extraction over the hand estimate, either way
BUDGET_FF = 160.0  # wiring a tank node may carry before the fixed MIM is trimmed (VCO notes, layout budget)
EQUAL = 1e-3  # relative difference under which the two sides count as equal

# conductors bottom up, and the cut above each
CONDUCTORS = ("li", "met1", "met2", "met3", "met4", "met5")
CUTS = ("mcon", "via1", "via2", "via3", "via4")
WIRING = ("poly",) + CONDUCTORS  # the layers whose substrate capacitance is estimated
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
# a scale suffix may be followed by the unit, as in 6fF
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$", re.I)


class CapsError(Exception):
    pass


# HAND ESTIMATE
@dataclass(frozen=True)
class LayerCap:
    area: float  # um2
    perimeter: float  # um
    cap: float  # fF


def _layer(layout, l2n, name, text=False):
    index = layout.layer(*kit.GDS_LAYERS[name])
    return l2n.make_text_layer(index, name) if text else l2n.make_polygon_layer(index, name)


def drawn_nets(gds):
    """The layout's nets, joined through every contact and named by their labels."""
    path = Path(gds)
    if not path.is_file():
        raise CapsError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CapsError(f"{path}: not a readable GDS ({str(error).splitlines()[0]})") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise CapsError(f"{path}: the GDS holds {len(tops)} top cells, expected one")
    top = tops[0]
    layout.flatten(top.cell_index(), -1, True)

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: _layer(layout, l2n, name) for name in ("diff", "tap", "poly", "licon", "capm") + CONDUCTORS + CUTS}
    # the gate splits each diffusion into its source and drain
    layers["sd"] = layers["diff"] - layers["poly"]
    l2n.register(layers["sd"], "sd")
    # a MIM's top plate is capm, which via3 over it joins to met4, so that via3 never reaches met3
    layers["mimcc"] = layers["via3"] & layers["capm"]
    layers["via3"] = layers["via3"] - layers["capm"]
    l2n.register(layers["mimcc"], "mimcc")
    l2n.register(layers["via3"], "via3_plain")
    for name in ("sd", "tap", "poly", "licon", "capm", "mimcc") + CONDUCTORS + CUTS:
        l2n.connect(layers[name])
    for below in ("sd", "tap", "poly"):
        l2n.connect(layers[below], layers["licon"])
    l2n.connect(layers["licon"], layers["li"])
    for below, cut, above in zip(CONDUCTORS, CUTS, CONDUCTORS[1:]):
        l2n.connect(layers[below], layers[cut])
        l2n.connect(layers[cut], layers[above])
    l2n.connect(layers["capm"], layers["mimcc"])
    l2n.connect(layers["mimcc"], layers["met4"])
    for conductor in CONDUCTORS:
        for suffix in ("label", "pin"):
            name = f"{conductor}_{suffix}"
            if name in kit.GDS_LAYERS:
                l2n.connect(layers[conductor], _layer(layout, l2n, name, text=True))
    l2n.extract_netlist()
    return l2n, layers, layout.dbu, top.name


def hand_estimate(gds, nets, kit_name=kit.DEFAULT_KIT):
    """{net: {layer: LayerCap}}: each net's drawn area and edge on every wiring layer, times the kit's
    area and fringe capacitance to the substrate."""
    caps = kit.substrate_caps(kit_name)
    l2n, layers, dbu, cell = drawn_nets(gds)
    circuit = l2n.netlist().circuit_by_name(cell)
    found = {}
    for net in nets:
        matches = [item for item in circuit.each_net() if item.name == net]
        if not matches:
            raise CapsError(f"{gds}: no net is labelled {net}")
        found[net] = {}
        for layer in WIRING:
            region = db.Region()
            for item in matches:
                region += l2n.shapes_of_net(item, layers[layer], True)
            # poly over the diffusion is the gate, which the device model holds
            if layer == "poly":
                region -= layers["diff"]
            region.merge()
            area = region.area() * dbu * dbu
            perimeter = region.perimeter() * dbu
            cap = (area * caps[layer].area + perimeter * caps[layer].fringe) / 1000
            found[net][layer] = LayerCap(area, perimeter, cap)
    return found


# EXTRACTION
def farads(text):
    match = VALUE.match(text)
    if not match:
        raise CapsError(f"{text!r} is not a capacitance")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def subcircuit(text, cell, path):
    """The ports and cards of one .subckt, continuation lines joined."""
    lines = cards(text, comments=False)
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            ports = [field for field in fields[2:] if "=" not in field]
            for end, card in enumerate(lines[index + 1:], index + 1):
                if card.split()[0].lower() == ".ends":
                    return ports, lines[index + 1:end]
            raise CapsError(f"{path}: .subckt {cell} has no .ends")
    raise CapsError(f"{path}: no .subckt {cell} in the netlist")


def node_nets(ports, body):
    """The net of every node: Magic's RC extraction splits a net into nodes joined by resistors,
    and each group of nodes is named by the port in it."""
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for card in body:
        fields = card.split()
        if fields[0][0].lower() == "r" and len(fields) >= 4:
            parent[root(fields[1])] = root(fields[2])
    names = {root(port): port for port in ports}
    return lambda node: names.get(root(node), node)


@dataclass(frozen=True)
class Extracted:
    to_ground: dict  # node: fF
    between: float  # fF, between the two nodes
    other: dict  # node: fF to any other net


def read_extracted(path, cell, nodes=NODES, ground=GROUND):
    path = Path(path)
    if not path.is_file():
        raise CapsError(f"{path}: no such netlist (run signoff extract first)")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise CapsError(f"{path}: not a text netlist") from None
    ports, body = subcircuit(text, cell, path)
    net_of = node_nets(ports, body)
    seen = set(ports) | {net_of(node) for card in body for node in card.split()[1:3]}
    for net in (*nodes, ground):
        if net not in seen:
            raise CapsError(f"{path}: net {net} is not in .subckt {cell} (ports {' '.join(ports) or 'none'})")

    to_ground = dict.fromkeys(nodes, 0.0)
    other = dict.fromkeys(nodes, 0.0)
    between = 0.0
    for card in body:
        fields = card.split()
        if fields[0][0].lower() != "c":
            continue
        if len(fields) < 4:
            raise CapsError(f"{path}: capacitor card {card!r} has no value")
        try:
            value = farads(fields[3]) * 1e15
        except CapsError as error:
            raise CapsError(f"{path}: capacitor card {card!r}: {error}") from None
        ends = {net_of(fields[1]), net_of(fields[2])}
        if ends == set(nodes):
            between += value
            continue
        for node in nodes:
            if node in ends and len(ends) == 2:
                (far,) = ends - {node}
                if far == ground:
                    to_ground[node] += value
                else:
                    other[node] += value
    return Extracted(to_ground, between, other)


# COMPARISON
# The estimate takes every shape's area and edge to the substrate, as if nothing lay under it, and
# leaves out the coupling between neighbours. It is set against the extraction's capacitance to vss,
# because the node's total also holds the coupling to the other node.
@dataclass(frozen=True)
class Side:
    net: str
    extracted: float  # fF to ground
    hand: float  # fF to the substrate
    between: float  # fF to the other node

    @property
    def ratio(self):
        return self.extracted / self.hand if self.hand > 0 else math.inf

    @property
    def differential(self):
        """The coupling counts twice in differential operation."""
        return self.extracted + 2 * self.between


def judge(sides, factor=FACTOR, budget=BUDGET_FF):
    problems = []
    for side in sides:
        if not 1 / factor <= side.ratio <= factor:
            problems.append(f"{side.net}: the extraction gives {side.extracted:.2f} fF to {GROUND}, {side.ratio:.3g} "
                            f"times the hand estimate of {side.hand:.2f} fF, outside a factor of {factor:g}")
        if side.differential > budget:
            problems.append(f"{side.net}: the wiring adds {side.differential:.2f} fF in differential operation, over "
                            f"the {budget:g} fF a tank node may carry")
    return problems


def larger(sides):
    """The side with the larger differential load, or None when both carry the same."""
    first, second = sides
    if math.isclose(first.differential, second.differential, rel_tol=EQUAL):
        return None
    return max(sides, key=lambda side: side.differential)


def compare(extracted, gds, cell, nodes=NODES, ground=GROUND, kit_name=kit.DEFAULT_KIT):
    found = read_extracted(extracted, cell, nodes, ground)
    estimate = hand_estimate(gds, nodes, kit_name)
    sides = [Side(node, found.to_ground[node], sum(item.cap for item in estimate[node].values()), found.between)
             for node in nodes]
    return sides, estimate, found


def report(sides, estimate, found, budget=BUDGET_FF):
    lines = [f"{'net':<6} {'layer':<6} {'area um2':>9} {'edge um':>8} {'C fF':>7}"]
    for net, layers in estimate.items():
        for layer, item in layers.items():
            if item.area > 0:
                lines.append(f"{net:<6} {layer:<6} {item.area:>9.2f} {item.perimeter:>8.2f} {item.cap:>7.2f}")
        lines.append(f"{net:<6} {'total':<6} {'':>9} {'':>8} {sum(item.cap for item in layers.values()):>7.2f}")
    lines.append("")
    lines.append(f"{'net':<6}  {'C_vss fF':>8}  {'hand fF':>7}  {'ratio':>5}  {'C_between fF':>12}  "
                 f"{'C_vss+2C_between fF':>19}  {'budget':>6}")
    for side in sides:
        lines.append(f"{side.net:<6}  {side.extracted:>8.2f}  {side.hand:>7.2f}  {side.ratio:>5.3f}  "
                     f"{side.between:>12.2f}  {side.differential:>19.2f}  {100 * side.differential / budget:>5.1f}%")
    for net, value in found.other.items():
        if value:
            lines.append(f"{net} has {value:.2f} fF to nets other than {GROUND} and the other node")
    worst = larger(sides)
    if worst is None:
        lines.append(f"larger = none, both carry {sides[0].differential:.2f} fF")
    else:
        lines.append(f"larger = {worst.net}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wiring capacitance of a cell's tank nodes from signoff's "
                                                 "extraction, beside a hand estimate from the drawn metal")
    parser.add_argument("cell", help="e.g. nmos_xpair")
    parser.add_argument("--extracted", help="the netlist of signoff extract (build/extracted/CELL.spice)")
    parser.add_argument("--gds", help="the cell's layout (build/gds/CELL.gds)")
    parser.add_argument("--budget", type=float, default=BUDGET_FF, metavar="FF")
    args = parser.parse_args(argv)
    extracted = args.extracted or f"build/extracted/{args.cell}.spice"
    gds = args.gds or f"build/gds/{args.cell}.gds"
    try:
        sides, estimate, found = compare(extracted, gds, args.cell)
    except (CapsError, kit.KitError) as error:
        print(f"cell_caps: {error}", file=sys.stderr)
        return 2
    for line in report(sides, estimate, found, args.budget):
        print(line)
    problems = judge(sides, budget=args.budget)
    for problem in problems:
        print(f"cell_caps: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
