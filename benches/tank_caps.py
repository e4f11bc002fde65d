import argparse
import math
import os
import re
import shutil
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from becket_coil import kit
from becket_coil.spice import SpiceError, run_ngspice
from benches.cell_caps import CapsError, drawn_nets, subcircuit

CELLS = ("cap_bank", "varactor")
NODES = ("outp", "outn")
MIM = "sky130_fd_pr__cap_mim_m3_1"
FREQUENCY = 2.4e9
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "vco.limits.toml"
TANK_DC = 0.85  # V on both tank nodes, their level in the run state at tt (0.845 V at the op of vco_core)
VCTRL_MARGIN = 0.2  # V from each rail to the ends of the vctrl range
CODE0_BUDGET_FF = 160.0  # capacitance a tank node may gain at code 0 alone
FACTOR = 2.0  # extraction over the hand sum of the drawn MIMs, either way
EQUAL = 1e-3  # relative difference under which the two sides count as equal
VALUE = re.compile(r"^c_(low|high)_(outp|outn)_ff\s*=\s*(\S+)\s*$", re.M)


# BIAS AT EACH END
@dataclass(frozen=True)
class End:
    name: str  # "low" or "high", the end of the frequency range
    bias: dict  # DC volts on every port but the tank nodes
    label: str


def supply():
    """vdd of the tt corner of the specification."""
    corners = tomllib.loads(LIMITS.read_text()).get("corner", [])
    found = [corner["vdd"] for corner in corners if corner.get("name") == "tt"]
    if len(found) != 1:
        raise CapsError(f"{LIMITS} has no single tt corner")
    return float(found[0])


def ends(cell, ports):
    """Both ends of the range. The bank's run_b is low, so the pull-ups hold an off bit's plates at vdd."""
    vdd = supply()
    if cell == "cap_bank":
        codes = [port for port in ports if re.fullmatch(r"code\d+", port)]
        common = {"run_b": 0.0, "vdd": vdd, "vss": 0.0}
        return [End("low", {**dict.fromkeys(codes, vdd), **common}, f"code {2 ** len(codes) - 1}"),
                End("high", {**dict.fromkeys(codes, 0.0), **common}, "code 0")]
    if cell == "varactor":
        vctrl = {"low": VCTRL_MARGIN, "high": round(vdd - VCTRL_MARGIN, 6)}
        return [End(name, {"vctrl": vctrl[name], "vss": 0.0}, f"vctrl {vctrl[name]:g} V") for name in ("low", "high")]
    raise CapsError(f"no bias is known for {cell}; the cells are {', '.join(CELLS)}")


# NETLIST
def read_ports(path, cell):
    path = Path(path)
    if not path.is_file():
        raise CapsError(f"{path}: no such netlist")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise CapsError(f"{path}: not a text netlist") from None
    ports, body = subcircuit(text, cell, path)
    if not body:
        raise CapsError(f"{path}: .subckt {cell} holds no device")
    return ports


def deck(cell, netlist, ports, ends):
    """One deck for both ends: each tank node driven in turn while the other is held."""
    expected = set(NODES) | set(ends[0].bias)
    if set(ports) != expected or len(ports) != len(expected):
        raise CapsError(f"{netlist}: .subckt {cell} has ports {' '.join(ports)}, expected {' '.join(NODES)} and "
                        f"{' '.join(ends[0].bias)}")
    lines = [f"* tank capacitance of {cell} at both ends of the range",
             f'.lib "{kit.model_library()}" tt',
             f'.include "{Path(netlist).resolve()}"',
             f"xdut {' '.join(ports)} {cell}",
             f"vp outp 0 dc {TANK_DC} ac 0",
             f"vn outn 0 dc {TANK_DC} ac 0"]
    lines += [f"v{port} {port} 0 dc {ends[0].bias[port]}" for port in ports if port not in NODES]
    lines += [".control", "set num_threads=1"]
    for end in ends:
        lines.append(f"* {end.name.upper()} END, {end.label}")
        lines += [f"alter v{port} {value}" for port, value in end.bias.items()]
        for node, driven, held in (("outp", "vp", "vn"), ("outn", "vn", "vp")):
            lines += [f"alter @{driven}[acmag] = 1",
                      f"alter @{held}[acmag] = 0",
                      f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                      f"let c = -imag(i({driven})) / (2 * pi * {FREQUENCY:g}) * 1e15",
                      f'echo "c_{end.name}_{node}_ff = $&c"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _spiceinit(folder):
    """ngspice must read the kit's spinit as .spiceinit, as it does under signoff."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return
    spinit = kit.kit_dir() / "libs.tech" / "ngspice" / "spinit"
    if not spinit.is_file():
        raise CapsError(f"{spinit} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(spinit, folder / ".spiceinit")
    os.environ["SPICE_USERINIT_DIR"] = str(folder.resolve())


def measure(cell, netlist, work):
    """{end: {node: fF}}, the capacitance on each tank node with the other held, at 2.4 GHz."""
    ports = read_ports(netlist, cell)
    log = run_ngspice(deck(cell, netlist, ports, ends(cell, ports)), work, cell)
    found = {}
    for end, node, value in VALUE.findall(log):
        found.setdefault(end, {})[node] = float(value)
    if sorted((end, node) for end in found for node in found[end]) != sorted(
            (end, node) for end in ("low", "high") for node in NODES):
        raise CapsError(f"ngspice printed no capacitance for {cell} at some end or node; see {work}")
    return found


# HAND SUM OF THE DRAWN MIMS
@dataclass(frozen=True)
class Drawn:
    count: int
    area: float  # um2
    perimeter: float  # um
    cap: float  # fF


def drawn_mims(gds, kit_name=kit.DEFAULT_KIT):
    """The MIMs whose top plate is on each tank node in the layout, at the area and edge
    capacitance of the kit's generator."""
    defaults = kit.generator_defaults(MIM, kit_name)
    carea, cperi = float(defaults["carea"]), float(defaults["cperi"])
    l2n, layers, dbu, cell = drawn_nets(gds)
    circuit = l2n.netlist().circuit_by_name(cell)
    found = {}
    for node in NODES:
        nets = [net for net in circuit.each_net() if net.name == node]
        if not nets:
            raise CapsError(f"{gds}: no net is labelled {node}")
        region = db.Region()
        for net in nets:
            region += l2n.shapes_of_net(net, layers["capm"], True)
        region.merge()
        area = region.area() * dbu * dbu
        perimeter = region.perimeter() * dbu
        found[node] = Drawn(region.count(), area, perimeter, area * carea + perimeter * cperi)
    return found, (carea, cperi)


# REPORT
def larger(values):
    """The node that carries more, or None when both carry the same."""
    first, second = (values[node] for node in NODES)
    if math.isclose(first, second, rel_tol=EQUAL):
        return None
    return NODES[0] if first > second else NODES[1]


def judge(extracted, hand):
    problems = []
    for node in NODES:
        value, estimate = extracted[node], hand[node].cap
        ratio = value / estimate if estimate > 0 else math.inf
        if not 1 / FACTOR <= ratio <= FACTOR:
            problems.append(f"{node}: the extraction gives {value:.1f} fF at code 15, {ratio:.3g} times the "
                            f"{estimate:.1f} fF of the {hand[node].count} MIMs drawn on it")
    return problems


def report(cell, labels, extracted, schematic):
    lines = [f"{'cell':<9} {'end':<5} {'bias':<12} {'node':<5} {'extracted fF':>12} {'schematic fF':>12} "
             f"{'difference fF':>13}"]
    for end in ("low", "high"):
        for node in NODES:
            ours, theirs = extracted[end][node], schematic[end][node]
            lines.append(f"{cell:<9} {end:<5} {labels[end]:<12} {node:<5} {ours:>12.2f} {theirs:>12.2f} "
                         f"{ours - theirs:>13.2f}")
        side = larger(extracted[end])
        lines.append(f"{cell} {end}: larger = {side or 'none'}"
                     + (f" by {abs(extracted[end]['outp'] - extracted[end]['outn']):.2f} fF" if side else ""))
    lines.append("")
    lines.append(f"{'cell':<9} {'node':<5} {'added low fF':>12} {'added high fF':>13} {'code 0 only fF':>14} "
                 f"{'share of ' + format(CODE0_BUDGET_FF, 'g') + ' fF':>16}")
    for node in NODES:
        low = extracted["low"][node] - schematic["low"][node]
        high = extracted["high"][node] - schematic["high"][node]
        lines.append(f"{cell:<9} {node:<5} {low:>12.2f} {high:>13.2f} {high - low:>14.2f} "
                     f"{100 * (high - low) / CODE0_BUDGET_FF:>15.1f}%")
    return lines


def hand_lines(hand, constants, extracted):
    carea, cperi = constants
    lines = [f"drawn MIMs at {carea:g} fF/um2 and {cperi:g} fF/um (the kit's generator), against the extraction "
             f"at code 15",
             f"{'node':<5} {'MIMs':>4} {'area um2':>9} {'edge um':>8} {'hand fF':>8} {'extracted fF':>12} {'ratio':>6}"]
    for node in NODES:
        item = hand[node]
        ratio = extracted[node] / item.cap if item.cap > 0 else math.inf
        lines.append(f"{node:<5} {item.count:>4} {item.area:>9.1f} {item.perimeter:>8.1f} {item.cap:>8.1f} "
                     f"{extracted[node]:>12.1f} {ratio:>6.3f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tank capacitance of cap_bank and varactor at both ends of the "
                                                 "range, extracted against the schematic, at tt and 2.4 GHz")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--extracted", default="build/extracted", help="folder of signoff extract's CELL.spice")
    parser.add_argument("--schematic", default="build/spice", help="folder of the schematic's CELL.spice")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--work", default="build/tank_caps")
    args = parser.parse_args(argv)
    work = Path(args.work)
    output, problems = [], []
    try:
        _spiceinit(work)
        for cell in args.cells:
            if cell not in CELLS:
                raise CapsError(f"{cell} is not one of {', '.join(CELLS)}")
            ports = read_ports(Path(args.schematic) / f"{cell}.spice", cell)
            labels = {end.name: end.label for end in ends(cell, ports)}
            extracted = measure(cell, Path(args.extracted) / f"{cell}.spice", work / cell / "extracted")
            schematic = measure(cell, Path(args.schematic) / f"{cell}.spice", work / cell / "schematic")
            output += report(cell, labels, extracted, schematic) + [""]
            if cell == "cap_bank":
                hand, constants = drawn_mims(Path(args.gds) / f"{cell}.gds")
                output += hand_lines(hand, constants, extracted["low"]) + [""]
                problems += judge(extracted["low"], hand)
    except (CapsError, SpiceError, kit.KitError) as error:
        print(f"tank_caps: {error}", file=sys.stderr)
        return 2
    print("\n".join(output).rstrip())
    for problem in problems:
        print(f"tank_caps: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
