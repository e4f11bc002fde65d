import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

from becket_coil.inductor.model import MET4, MET5, Corner, coil_model
from becket_coil.inductor.segmented import HALVES, SegmentError, segmented_model
from becket_coil.spice import cards

LINK_MODEL = MET5
COUPLING_FLOOR = 1e-6  # K cards below this are left out


class MergeError(RuntimeError):
    pass


def _value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    lower = text.lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if lower.endswith(suffix):
            try:
                return float(lower[: -len(suffix)]) * scale[suffix]
            except ValueError:
                break
    try:
        return float(lower)
    except ValueError:
        raise MergeError(f"{text!r} is not a value") from None


# LINKS
@dataclass(frozen=True)
class Chain:
    """The links of one coil in a netlist, walked from port p through the centre tap to port n."""
    links: dict  # record link name -> (card index, card name, node nearer the port, node nearer the tap)
    nodes: dict  # record net -> netlist node
    centre: str


def find_chain(text, info, ports=None):
    ports = ports or {"p": "p", "n": "n"}
    record = {half: sorted((link for link in info["links"] if link["name"].startswith(half)),
                           key=lambda link: int(link["name"][1:]))
              for half in HALVES}
    found = []
    for index, card in enumerate(cards(text)):
        fields = card.split()
        if len(fields) >= 4 and fields[0][:1].lower() == "r" and fields[3] == LINK_MODEL:
            found.append((index, fields[0], fields[1], fields[2]))
    expected = sum(len(links) for links in record.values())
    if not found:
        raise MergeError(f"the netlist holds no {LINK_MODEL} link, so it holds no coil")

    touching = {}
    for link in found:
        for node in link[2:]:
            touching.setdefault(node, []).append(link)
    start = ports["p"]
    if len(touching.get(start, [])) != 1:
        raise MergeError(f"port {start} touches {len(touching.get(start, []))} links, expected exactly one")

    walk, nodes, node = [], [start], start
    used = set()
    while True:
        ahead = [link for link in touching[node] if link[0] not in used]
        if not ahead:
            break
        if len(ahead) > 1:
            raise MergeError(f"node {node} touches {len(touching[node])} links, so the chain of links branches")
        link = ahead[0]
        used.add(link[0])
        node = link[3] if link[2] == node else link[2]
        walk.append(link)
        nodes.append(node)
    if node != ports["n"]:
        raise MergeError(f"the chain of links from port {start} ends at node {node}, not at port {ports['n']}; "
                         f"{len(walk)} of the {expected} links were followed")
    stray = [link[1] for link in found if link[0] not in used]
    if stray:
        raise MergeError(f"links {', '.join(stray)} are not on the chain from {start} to {ports['n']}")
    if len(walk) != expected:
        raise MergeError(f"found {len(walk)} links from {start} to {ports['n']}, the geometry record has {expected}")

    count = len(record["p"])
    centre = nodes[count]
    links, mapping = {}, {"ct": centre}
    for position, link in enumerate(record["p"]):
        index, name = walk[position][:2]
        links[link["name"]] = (index, name, nodes[position], nodes[position + 1])
        mapping[link["nets"][0]] = nodes[position]
    for position, link in enumerate(record["n"]):
        step = len(walk) - 1 - position
        index, name = walk[step][:2]
        links[link["name"]] = (index, name, nodes[step + 1], nodes[step])
        mapping[link["nets"][0]] = nodes[step + 1]
    return Chain(links=links, nodes=mapping, centre=centre)


# CAPACITANCE
def capacitances(text):
    """Total capacitance between each pair of nodes, from the capacitor cards of a netlist."""
    between = {}
    for number, card in enumerate(cards(text), 1):
        fields = card.split()
        if not fields or fields[0][:1].lower() != "c":
            continue
        if len(fields) < 4:
            raise MergeError(f"capacitor card {number} ({card.strip()!r}) has no value")
        key = frozenset(fields[1:3])
        between[key] = between.get(key, 0.0) + _value(fields[3])
    return between


def winding_capacitance(text, groups, substrate, voltages=None):
    """The winding's capacitance across the ports from the capacitor cards, F.

    groups gives the nodes of each half, port first. Without voltages every node sits at its port's
    voltage, which gives C(P,N) + C(P,sub) C(N,sub) / (C(P,sub) + C(N,sub)). voltages maps each node
    to its mean and mean square voltage per volt between the ports in differential drive, and then
    each capacitance counts the energy it stores at those voltages.
    """
    between = capacitances(text)
    p, n = set(groups["p"]), set(groups["n"])
    if voltages is not None:
        missing = sorted(node for node in p | n if node not in voltages)
        if missing:
            raise MergeError(f"no voltage for node {', '.join(missing)} of the winding")
    sums = {"pn": 0.0, "p": 0.0, "n": 0.0}
    seen = {"pn": 0.0, "ground": 0.0}
    for pair, value in between.items():
        if len(pair) != 2:
            continue
        a, b = tuple(pair)
        if (a in p and b in n) or (a in n and b in p):
            sums["pn"] += value
            if voltages is not None:
                seen["pn"] += value * (voltages[a][0] - voltages[b][0]) ** 2
        elif substrate in pair:
            other = next(iter(pair - {substrate}))
            if other in p:
                sums["p"] += value
            elif other in n:
                sums["n"] += value
            if voltages is not None and other in p | n:
                seen["ground"] += value * voltages[other][1]
    port_p, port_n = groups["p"][0], groups["n"][0]
    names = {"pn": (port_p, port_n), "p": (port_p, substrate), "n": (port_n, substrate)}
    for key, value in sums.items():
        if value <= 0:
            a, b = names[key]
            raise MergeError(f"the netlist has no capacitance between {a} and {b}"
                             + (" or their segments" if key == "pn" else "")
                             + ", so the winding capacitance can't be read")
    if voltages is not None:
        return seen["pn"] + seen["ground"]
    return sums["pn"] + sums["p"] * sums["n"] / (sums["p"] + sums["n"])


# MERGE
def merge(text, info, corner=Corner(), ports=None, substrate="vss", schematic=False, frequency=2.4e9,
          shared=()):
    """Replace each rm5 link by the coupled pieces of the segmented coil model.

    On an extraction, Magic's capacitances stay and each capacitance of the winding to the substrate
    is put in series with the model's substrate branch. ports names the netlist's nodes of the coil's
    ports p and n, which are outp and outn in the macro. shared lists the coil's nets ("p", "n",
    "ct") that also carry other cells' wiring, as they do in the macro; their capacitance stays as
    Magic gives it, so that no wiring of the pair or the bank is given the coil's substrate loss. On a schematic, the model's
    capacitances are added instead. Returns the netlist, the segmented model and the chain.
    """
    ports = ports or {"p": "p", "n": "n"}
    unknown = set(shared) - {"p", "n", "ct"}
    if unknown:
        raise MergeError(f"shared nets {sorted(unknown)} are not among the coil's ports p, n and ct")
    try:
        model = segmented_model(info, corner, frequency)
    except SegmentError as error:
        raise MergeError(str(error)) from None
    width = info["params"]["width"]
    netlist = cards(text)
    chain = find_chain(text, info, ports)

    # SERIES BRANCH
    # Each kit resistor is drawn on the coil's width, and its length is the centre line's times the
    # layer's AC factor, so the corner's sheet resistance and etch bias give the model's squares. Via
    # resistance rides on the met5 length at this corner's sheet resistance. Where the shunt runs
    # under met5, the two layers are two resistors in parallel.
    # The pieces that replace one link carry one current, so they are written as one inductor whose
    # self and mutual inductances are the sums over their pieces. That keeps the K cards few.
    conductor = model.conductor
    henry = model.inductance.henry
    position = {piece: i for i, piece in enumerate(model.inductance.names)}
    members = {record_name: [position[piece] for piece in model.links[record_name][2]] for record_name in chain.links}
    replaced = {}
    for record_name, (index, name, a, b) in chain.links.items():
        pieces = model.links[record_name][2]
        inductance = sum(henry[i][j] for i in members[record_name] for j in members[record_name])
        node = f"{record_name}_l"
        lines = [f"* {name}: coil pieces {', '.join(pieces)}",
                 f"L{record_name} {a} {node} {inductance:.6e}"]
        parts = []
        for piece_name in pieces:
            piece = model.pieces[piece_name]
            run = piece.run
            plain = run.met5 * conductor.met5_factor + piece.via_ohm / conductor.met5_sheet * conductor.met5_width
            if plain > 0:
                parts.append((f"R{piece_name}_m5", [(MET5, plain)]))
            if run.shunted:
                parts.append((f"R{piece_name}_s", [(MET5, run.shunted * conductor.met5_factor),
                                                   (MET4, run.shunted * conductor.met4_factor)]))
            if run.met4:
                parts.append((f"R{piece_name}_m4", [(MET4, run.met4 * conductor.met4_factor)]))
        if not parts:
            raise MergeError(f"link {record_name} carries no metal")
        for step, (tag, resistors) in enumerate(parts):
            end = b if step == len(parts) - 1 else f"{tag}_e"
            for number, (model_name, length) in enumerate(resistors):
                lines.append(f"{tag}{'' if number == 0 else '_4'} {node} {end} {model_name} w={width:g} l={length:.4f}")
            node = end
        replaced[index] = lines

    names = list(chain.links)
    coupling = []
    for i, first in enumerate(names):
        for second in names[i + 1:]:
            mutual = sum(henry[x][y] for x in members[first] for y in members[second])
            own = [sum(henry[x][y] for x in members[name] for y in members[name]) for name in (first, second)]
            value = mutual / (own[0] * own[1]) ** 0.5
            if abs(value) >= COUPLING_FLOOR:
                coupling.append(f"K{first}_{second} L{first} L{second} {value:.6f}")

    # CAPACITANCE
    segment_of = {chain.nodes[net]: net for half in HALVES for net in model.segments[half]}
    if schematic:
        extra = []
        for net, part in model.ground.items():
            node = chain.nodes[net]
            extra += [f"Cmodel_ox_{net} {node} sub_{net} {part.oxide_c:.6e}",
                      f"Rmodel_sub_{net} sub_{net} {substrate} {part.substrate_r:.6e}"]
            if part.substrate_c > 0:
                extra.append(f"Cmodel_sub_{net} sub_{net} {substrate} {part.substrate_c:.6e}")
        for pair, value in sorted(model.between.items(), key=lambda item: sorted(item[0])):
            a, b = sorted(pair)
            extra.append(f"Cmodel_{a}_{b} {chain.nodes[a]} {chain.nodes[b]} {value:.6e}")
    else:
        extra = []
        reference = coil_model(info, corner, frequency).halves["p"]
        grounded = set()
        for index, card in enumerate(netlist):
            fields = card.split()
            if len(fields) < 4 or fields[0][:1].lower() != "c":
                continue
            a, b = fields[1], fields[2]
            node = a if b == substrate else b if a == substrate else None
            if node not in segment_of and node != chain.centre:
                continue
            capacitance = _value(fields[3])
            if capacitance <= 0:
                raise MergeError(f"capacitor {fields[0]} from {node} to {substrate} is {fields[3]}, not positive")
            grounded.add(node)
            if segment_of.get(node, "ct") in shared:
                continue
            part = model.ground[segment_of[node]] if node in segment_of else reference
            # the substrate branch keeps the model's time constant and scales with the capacitance
            resistance = part.substrate_r * part.oxide_c / capacitance
            bulk = part.substrate_c * capacitance / part.oxide_c
            tag = fields[0]
            replaced[index] = [f"{tag} {node} {tag}_sub {fields[3]}",
                               f"R{tag}_sub {tag}_sub {substrate} {resistance:.6e}"]
            if bulk > 0:
                replaced[index].append(f"C{tag}_bulk {tag}_sub {substrate} {bulk:.6e}")
        missing = sorted(segment_of[node] for node in segment_of if node not in grounded)
        if missing:
            raise MergeError(f"segments {', '.join(missing)} have no capacitance to {substrate} in the netlist")

    # the coupling and the model's capacitances close the subcircuit that holds the links
    first_link = min(index for index, *_ in chain.links.values())
    out = []
    extra = coupling + extra
    for index, card in enumerate(netlist):
        if index in replaced:
            out += replaced[index]
        elif extra and index > first_link and card.split()[:1] and card.split()[0].lower() == ".ends":
            out += extra + [card]
            extra = []
        else:
            out.append(card)
    if extra:
        raise MergeError("the netlist has no .ends to close the inductor's subcircuit")
    return "\n".join(out) + "\n", model, chain


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the coil model into a netlist")
    parser.add_argument("netlist")
    parser.add_argument("--geometry", default="build/gds/ind_diff.json")
    parser.add_argument("--output", required=True)
    parser.add_argument("--res", default="nom")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--schematic", action="store_true")
    parser.add_argument("--ports", default="p,n", metavar="P,N", help="the nodes of the coil's ports")
    args = parser.parse_args(argv)
    try:
        names = args.ports.split(",")
        if len(names) != 2 or not all(names):
            raise MergeError(f"--ports {args.ports!r}: expected two node names, P,N")
        info = json.loads(Path(args.geometry).read_text())
        text, _, _ = merge(Path(args.netlist).read_text(), info, Corner(args.res, args.temp),
                           dict(zip(("p", "n"), names)), schematic=args.schematic)
    except (OSError, ValueError, MergeError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 2
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
