import argparse
import json
import sys
from pathlib import Path

from becket_coil.inductor.model import MET4, MET5, Corner, coil_model

LINK_MODEL = MET5


class MergeError(RuntimeError):
    pass


def _cards(text):
    cards = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line)
    return cards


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


def find_links(text):
    """The two rm5 links of the one inductor in a netlist, as (card index, name, node a, node b)."""
    links = []
    for index, card in enumerate(_cards(text)):
        fields = card.split()
        if len(fields) >= 4 and fields[0][:1].lower() == "r" and fields[3] == LINK_MODEL:
            links.append((index, fields[0], fields[1], fields[2]))
    if len(links) != 2:
        raise MergeError(f"expected exactly two {LINK_MODEL} links (one inductor), found {len(links)}")
    shared = {links[0][2], links[0][3]} & {links[1][2], links[1][3]}
    if len(shared) != 1:
        raise MergeError(f"the links {links[0][1]} and {links[1][1]} do not share exactly one node (the centre tap)")
    return links, shared.pop()


def capacitances(text):
    """Total capacitance between each pair of nodes, from the capacitor cards of a netlist."""
    between = {}
    for number, card in enumerate(_cards(text), 1):
        fields = card.split()
        if not fields or fields[0][:1].lower() != "c":
            continue
        if len(fields) < 4:
            raise MergeError(f"capacitor card {number} ({card.strip()!r}) has no value")
        key = frozenset(fields[1:3])
        between[key] = between.get(key, 0.0) + _value(fields[3])
    return between


def winding_capacitance(text, ports, substrate):
    """C(P,N) + C(P,sub) C(N,sub) / (C(P,sub) + C(N,sub)) from the capacitor cards."""
    p, n = ports["p"], ports["n"]
    between = capacitances(text)
    values = {}
    for pair in ((p, n), (p, substrate), (n, substrate)):
        value = between.get(frozenset(pair), 0.0)
        if value <= 0:
            raise MergeError(f"the netlist has no capacitance between {pair[0]} and {pair[1]}, "
                             "so the winding capacitance can't be read")
        values[pair] = value
    to_p, to_n = values[(p, substrate)], values[(n, substrate)]
    return values[(p, n)] + to_p * to_n / (to_p + to_n)


def merge(text, info, corner=Corner(), ports=None, substrate="vss", schematic=False, frequency=2.4e9):
    """Replace each rm5 link by its half of the coil model.

    On an extraction, Magic's capacitances stay and the winding's capacitance to the substrate is
    put in series with the model's substrate resistance. On a schematic, the model's capacitances
    are added instead.
    """
    ports = ports or {"p": "p", "n": "n"}
    model = coil_model(info, corner, frequency)
    width = info["params"]["width"]
    cards = _cards(text)
    links, centre = find_links(text)

    halves = {}
    for index, name, a, b in links:
        node = b if a == centre else a
        half = [h for h, port in ports.items() if port == node]
        if len(half) != 1:
            raise MergeError(f"link {name} ends on node {node}, which is none of the ports {ports}")
        halves[half[0]] = (index, name, node)
    if set(halves) != {"p", "n"}:
        raise MergeError("the two links do not reach one port each")

    # SERIES BRANCH
    # Each length is chosen so that the kit resistor on the drawn width gives the model's squares at
    # every corner. The via resistance rides on the met5 length at this corner's sheet resistance.
    replaced = {}
    for half, (index, name, node) in halves.items():
        part = model.halves[half]
        met5_length = (part.met5_squares + part.via_ohm / model.rsh_met5) * (width - 2 * model.dw_met5)
        met4_length = part.met4_squares * (width - 2 * model.dw_met4)
        lines = [f"* {name}: half {half} of the coil model, Ls/2 = {model.ls / 2:.6e} H",
                 f"L{name}_coil {node} {name}_a {model.ls / 2:.6e}"]
        if part.met4_squares > 0:
            lines += [f"{name}_m5 {name}_a {name}_b {MET5} w={width:g} l={met5_length:.4f}",
                      f"{name}_m4 {name}_b {centre} {MET4} w={width:g} l={met4_length:.4f}"]
        else:
            lines.append(f"{name}_m5 {name}_a {centre} {MET5} w={width:g} l={met5_length:.4f}")
        replaced[index] = lines

    # CAPACITANCE
    winding = {ports["p"]: "p", ports["n"]: "n", centre: None}
    if schematic:
        extra = [f"Cmodel_s {ports['p']} {ports['n']} {model.cs:.6e}"]
        for half in ("p", "n"):
            part = model.halves[half]
            node = ports[half]
            extra += [f"Cmodel_ox_{half} {node} sub_{half} {part.oxide_c:.6e}",
                      f"Rmodel_sub_{half} sub_{half} {substrate} {part.substrate_r:.6e}",
                      f"Cmodel_sub_{half} sub_{half} {substrate} {part.substrate_c:.6e}"]
    else:
        extra = []
        reference = model.halves["p"]
        for index, card in enumerate(cards):
            fields = card.split()
            if len(fields) < 4 or fields[0][:1].lower() != "c":
                continue
            a, b = fields[1], fields[2]
            node = a if b == substrate else b if a == substrate else None
            if node not in winding:
                continue
            part = model.halves[winding[node]] if winding[node] else reference
            capacitance = _value(fields[3])
            # the substrate branch keeps the model's time constant and scales with the capacitance
            resistance = part.substrate_r * part.oxide_c / capacitance
            bulk = part.substrate_c * capacitance / part.oxide_c
            tag = fields[0]
            replaced[index] = [f"{tag} {node} {tag}_sub {fields[3]}",
                               f"R{tag}_sub {tag}_sub {substrate} {resistance:.6e}",
                               f"C{tag}_bulk {tag}_sub {substrate} {bulk:.6e}"]

    out = []
    for index, card in enumerate(cards):
        if index in replaced:
            out += replaced[index]
        elif extra and card.split()[:1] and card.split()[0].lower() == ".ends":
            out += extra + [card]
            extra = []
        else:
            out.append(card)
    if extra:
        raise MergeError("the netlist has no .ends to close the inductor's subcircuit")
    return "\n".join(out) + "\n", model


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the coil model into a netlist")
    parser.add_argument("netlist")
    parser.add_argument("--geometry", default="build/gds/ind_diff.json")
    parser.add_argument("--output", required=True)
    parser.add_argument("--res", default="nom")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--schematic", action="store_true")
    args = parser.parse_args(argv)
    try:
        info = json.loads(Path(args.geometry).read_text())
        text, _ = merge(Path(args.netlist).read_text(), info, Corner(args.res, args.temp), schematic=args.schematic)
    except (OSError, ValueError, MergeError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 2
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
