import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from becket_coil.spice import SpiceError, cards, run_ngspice

# SLEEP BENCH
SUPPLY = "vvdd"
GROUND = "0"
ENABLES = ("ven_bias", "ven_osc")
CODES = ("vcode0", "vcode1", "vcode2", "vcode3")
VCTRL = "vvctrl"
VCTRL_MARGIN = 0.2  # V from either rail, as the sleep bench sets vctrl
CASES = ((0, "low"), (15, "low"), (0, "high"), (15, "high"))
TOLERANCE = 0.02  # of i(vvdd), for the sum over the devices
LISTING = "listing.txt"
TABLES = "tables.txt"

# SHOW TABLES
MOS = ("id", "ibd", "ibs", "isub", "igidl", "igisl", "igs", "igd", "igb", "igcs", "igcd", "vds")
PARAMETERS = {"m": MOS, "q": ("ic", "ib", "ie", "is"), "r": ("i",), "d": ("id",)}
KINDS = {"m": "MOSFET", "q": "bipolar transistor", "r": "resistor", "d": "diode"}
NONE = "No matching instances or models"

HEADER = re.compile(r"^(\S+):$")
MODEL = re.compile(r"^\s+model\s+= (\S+)$")
VALUE = re.compile(r"^\s+(\w+)\s+(\S+)$")
LISTED = re.compile(r"^\s*\d+ : (.*)$")
CASE = re.compile(r"^leakage case (\d+) (low|high)$")
READING = re.compile(r"^(supply|vctrl) = (\S+)$")
SHOW = re.compile(r"^show ([a-z])$")


class LeakageError(RuntimeError):
    pass


@dataclass
class Element:
    name: str
    model: str = ""
    values: dict = field(default_factory=dict)


@dataclass
class Case:
    code: int
    end: str
    readings: dict = field(default_factory=dict)
    tables: dict = field(default_factory=dict)


# PROBE DECK
def netlist_part(text):
    """The deck without its control block and its .end line."""
    lines = text.splitlines()
    lowered = [line.strip().lower() for line in lines]
    if ".control" not in lowered or ".endc" not in lowered:
        raise LeakageError("the deck has no .control ... .endc block to replace")
    start = lowered.index(".control")
    stop = lowered.index(".endc", start)
    kept = lines[:start] + lines[stop + 1:]
    while kept and kept[-1].strip().lower() in ("", ".end"):
        kept.pop()
    return kept


def supply_node(lines):
    for card in cards("\n".join(lines[1:]), comments=False):
        tokens = card.lower().split()
        if tokens[0] == SUPPLY:
            if len(tokens) < 3 or tokens[2] != GROUND:
                raise LeakageError(f"{SUPPLY} must drive its node against {GROUND}: '{card}'")
            return tokens[1]
    raise LeakageError(f"the deck has no source {SUPPLY}")


def control_block(node):
    # ngspice's stderr is unbuffered and its stdout is not, so warnings land mid-line in a merged
    # log; the listing and the tables are therefore redirected into files of their own
    lines = [".control", "set num_threads=1", "set altshow", f"listing e > {LISTING}"]
    lines += [f"alter {source} 0" for source in ENABLES]
    lines += ["op", f"let supply = v({node})", f"let high = supply - {VCTRL_MARGIN}",
              "set vsup = $&supply", "set vhigh = $&high"]
    for code, end in CASES:
        lines += [f"alter {source} {'$vsup' if code >> bit & 1 else 0}" for bit, source in enumerate(CODES)]
        lines.append(f"alter {VCTRL} {VCTRL_MARGIN if end == 'low' else '$vhigh'}")
        lines += ["op", f'echo "leakage case {code} {end}" >> {TABLES}',
                  f"let current = -i({SUPPLY})", f'echo "supply = $&current" >> {TABLES}',
                  "let level = v(vctrl)", f'echo "vctrl = $&level" >> {TABLES}']
        for kind, names in PARAMETERS.items():
            lines += [f'echo "show {kind}" >> {TABLES}', f"show {kind} : {' '.join(names)} >> {TABLES}"]
        lines.append(f'echo "leakage end" >> {TABLES}')
    return lines + [".endc"]


def probe_deck(text, folder):
    """The sleep bench's deck, with signoff's header, whose control block shows every device at each case."""
    lines = netlist_part(text)
    names = {card.split()[0].lower() for card in cards("\n".join(lines[1:]), comments=False)}
    missing = [source for source in (SUPPLY, *ENABLES, *CODES, VCTRL) if source not in names]
    if missing:
        raise LeakageError(f"the deck lacks the sleep bench's sources {', '.join(missing)}")
    resolved = []
    for line in lines:
        found = re.match(r"^(\.include\s+)(['\"]?)([^'\"\s]+)\2\s*$", line, re.I)
        if found and not Path(found[3]).is_absolute():
            line = f"{found[1]}{(Path(folder) / found[3]).resolve()}"
        resolved.append(line)
    return "\n".join(resolved + control_block(supply_node(lines)) + [".end"]) + "\n"


# SCHEMATIC
def schematic_devices(netlist, includes):
    """Cell of every leaf instance below the netlist's top-level instances, by path, and the top paths."""
    subcircuits = {}
    top = []
    entries = top
    for card in cards(netlist, comments=False) + [card for text in includes for card in cards(text, comments=False)]:
        tokens = card.lower().split()
        if tokens[0] == ".subckt":
            entries = subcircuits.setdefault(tokens[1], [])
        elif tokens[0] == ".ends":
            entries = top
        elif not tokens[0].startswith("."):
            positional = [token for token in tokens[1:] if "=" not in token]
            entries.append((tokens[0], positional[-1] if tokens[0].startswith("x") and positional else None))

    leaves = {}

    def expand(entries, prefix):
        for name, cell in entries:
            if cell in subcircuits:
                expand(subcircuits[cell], f"{prefix}{name}.")
            else:
                leaves[f"{prefix}{name}"] = cell

    roots = [(name, cell) for name, cell in top if cell in subcircuits]
    expand(roots, "")
    return leaves, [name for name, _ in roots]


def device_of(element, leaves, roots):
    """Schematic path and cell of the leaf that holds an element, such as xtail.xt for its inner m device."""
    path = element.name.split(".", 1)[1] if "." in element.name else element.name
    parts = path.split(".")
    for stop in range(len(parts), 0, -1):
        prefix = ".".join(parts[:stop])
        if prefix in leaves:
            path, cell = prefix, leaves[prefix]
            break
    else:
        cell = None
    if len(roots) == 1 and path.startswith(roots[0] + "."):
        path = path[len(roots[0]) + 1:]
    return path, cell or element.model.split(":")[-1]


# PARSING
def parse_show(lines, kind):
    """Elements of one 'show KIND : ...' table printed with altshow set."""
    elements = []
    empty = False
    for line in lines:
        text = line.strip()
        if not text:
            continue
        if text == NONE and not elements and not empty:
            empty = True
            continue
        header = HEADER.match(line)
        if header and not empty:
            if not header[1].lower().startswith(kind):
                raise LeakageError(f"show {kind} lists {header[1]}, which is no {KINDS[kind]}")
            elements.append(Element(header[1].lower()))
            continue
        model = MODEL.match(line)
        value = VALUE.match(line)
        if elements and model and not elements[-1].model:
            elements[-1].model = model[1].lower()
        elif elements and value and value[1] in PARAMETERS[kind] and value[1] not in elements[-1].values:
            try:
                number = float(value[2])
            except ValueError:
                number = math.nan
            if not math.isfinite(number):
                raise LeakageError(f"show {kind}: {elements[-1].name} has {value[1]} = {value[2]}, not a number")
            elements[-1].values[value[1]] = number
        else:
            raise LeakageError(f"show {kind}: unreadable line '{text}'")
    for element in elements:
        missing = [name for name in PARAMETERS[kind] if name not in element.values]
        if missing or not element.model:
            raise LeakageError(f"show {kind}: {element.name} lacks {', '.join(missing) or 'its model'}")
    return elements


def parse_cases(text):
    cases = {}
    case = kind = None
    for line in text.splitlines():
        found = CASE.match(line)
        if case is None:
            if found and (int(found[1]), found[2]) in cases:
                raise LeakageError(f"the tables hold the case code {found[1]}, vctrl {found[2]} twice")
            if found:
                case = Case(int(found[1]), found[2])
                kind = None
            elif line.strip():
                raise LeakageError(f"unexpected line '{line.strip()}' outside the cases")
            continue
        if line == "leakage end":
            if kind is not None:
                case.tables[kind] = parse_show(case.tables[kind], kind)
            missing = [name for name in ("supply", "vctrl") if name not in case.readings]
            missing += [f"show {name}" for name in PARAMETERS if name not in case.tables]
            if missing:
                raise LeakageError(f"case code {case.code}, vctrl {case.end}: the tables lack {', '.join(missing)}")
            cases[case.code, case.end] = case
            case = None
            continue
        show = SHOW.match(line)
        reading = READING.match(line)
        if show and show[1] in PARAMETERS:
            if kind is not None:
                case.tables[kind] = parse_show(case.tables[kind], kind)
            kind = show[1]
            case.tables[kind] = []
        elif kind is not None:
            case.tables[kind].append(line)
        elif reading:
            try:
                case.readings[reading[1]] = float(reading[2])
            except ValueError:
                raise LeakageError(f"case code {case.code}, vctrl {case.end}: unreadable '{line}'") from None
        elif found or line.strip():
            raise LeakageError(f"case code {case.code}, vctrl {case.end}: unexpected line '{line.strip()}'")
    if case is not None:
        raise LeakageError(f"the tables end inside the case code {case.code}, vctrl {case.end}")
    missing = [f"code {code}, vctrl {end}" for code, end in CASES if (code, end) not in cases]
    if missing:
        raise LeakageError(f"the tables hold no case {'; '.join(missing)}")
    for case in cases.values():
        if not case.tables["m"]:
            raise LeakageError(f"case code {case.code}, vctrl {case.end}: show m lists no MOSFET")
    return cases


def parse_listing(text):
    """Nodes and values of every element, and the type of every model card, from 'listing e'."""
    elements, models = {}, {}
    for line in text.splitlines():
        found = LISTED.match(line)
        if not found:
            continue
        tokens = found[1].lower().split()
        if tokens[0] == ".model" and len(tokens) > 2:
            models[tokens[1]] = tokens[2]
        elif not tokens[0].startswith("."):
            elements[tokens[0]] = tokens[1:]
    if not any(name[0] == "m" for name in elements):
        raise LeakageError("the expanded listing ('listing e') holds no MOSFET")
    return elements, models


def strays(listing, node):
    """Elements whose first two nodes, those that carry current, include the supply node, except
    capacitors, the supply itself and the kinds that show reports."""
    found = []
    for name, tokens in listing.items():
        if name[0] in PARAMETERS or name[0] == "c" or name == SUPPLY:
            continue
        if node in tokens[:2]:
            found.append(name)
    return sorted(found)


# TERMINAL CURRENTS
def mos_terminals(values, pmos):
    """Currents into the drain, gate, source and bulk of a BSIM4 instance."""
    # BSIM4 lists only the parts, in the n-type sense and in the device's own mode, so they are
    # summed as ngspice loads them (b4v5ld.c). A negative vds swaps the channel current, the impact
    # ionization and the halves of the gate-to-channel current between drain and source.
    part = values
    gate = part["igs"] + part["igd"] + part["igcs"] + part["igcd"] + part["igb"]
    bulk = part["ibd"] + part["ibs"] - part["isub"] - part["igidl"] - part["igisl"] - part["igb"]
    if part["vds"] >= 0:
        drain = part["id"] + part["isub"] + part["igidl"] - part["ibd"] - part["igd"] - part["igcd"]
        source = -part["id"] + part["igisl"] - part["ibs"] - part["igs"] - part["igcs"]
    else:
        drain = -part["id"] + part["igidl"] - part["ibd"] - part["igd"] - part["igcs"]
        source = part["id"] + part["isub"] + part["igisl"] - part["ibs"] - part["igs"] - part["igcd"]
    sign = -1.0 if pmos else 1.0
    return [sign * drain, sign * gate, sign * source, sign * bulk]


def terminals(element, kind, listed, models):
    """Nodes of an element and the current into each of them."""
    unbinned = re.sub(r"\.\d+$", "", element.model)
    values = element.values
    if kind == "m":
        if len(listed) < 5 or listed[4] not in (element.model, unbinned):
            raise LeakageError(f"the listing of {element.name} does not end its four nodes with {unbinned}")
        if models.get(element.model) not in ("nmos", "pmos"):
            raise LeakageError(f"the listing has no nmos or pmos card {element.model} for {element.name}")
        return listed[:4], mos_terminals(values, models[element.model] == "pmos")
    if kind == "q":
        substrate = len(listed) > 4 and listed[3] not in (element.model, unbinned)
        nodes = listed[:4] if substrate else listed[:3] + [GROUND]  # ngspice grounds an unnamed substrate
        return nodes, [values["ic"], values["ib"], values["ie"], values["is"]]
    current = values["i" if kind == "r" else "id"]
    return listed[:2], [current, -current]


# TABLE
@dataclass
class Row:
    device: str
    model: str
    drawn: float = 0.0
    returned: float = 0.0


def attribute(case, listing, models, node, leaves, roots):
    """Current of every schematic device from the supply node and into ground."""
    # A device draws from vdd the sum of its currents into terminals on the supply node, so the
    # devices together draw exactly what leaves vvdd, by Kirchhoff's law at that node.
    stray = strays(listing, node)
    if stray:
        raise LeakageError(f"{', '.join(stray)} sit on {node} but show can't report their currents")
    rows = {}
    reported = set()
    for kind, elements in case.tables.items():
        for element in elements:
            if element.name not in listing:
                raise LeakageError(f"{element.name} is shown but not listed, so its nodes are unknown")
            reported.add(element.name)
            nodes, currents = terminals(element, kind, listing[element.name], models)
            device, model = device_of(element, leaves, roots)
            row = rows.setdefault(device, Row(device, model))
            for terminal, current in zip(nodes, currents):
                if terminal == node:
                    row.drawn += current
                elif terminal == GROUND:
                    row.returned -= current
    unshown = sorted(name for name in listing if name[0] in PARAMETERS and name not in reported)
    if unshown:
        raise LeakageError(f"{len(unshown)} listed elements are missing from the show tables, "
                           f"the first {unshown[0]}")
    return list(rows.values())


def check_sum(devices, supply):
    """Fraction by which the devices' sum misses i(vvdd); more than TOLERANCE fails."""
    if not math.isfinite(supply) or supply <= 0:
        raise LeakageError(f"i(vvdd) reads {supply} A, not a positive supply current")
    apart = abs(devices - supply) / supply
    if not apart <= TOLERANCE:
        raise LeakageError(f"the devices draw {devices * 1e9:.4g} nA but i(vvdd) reads {supply * 1e9:.4g} nA, "
                           f"{100 * apart:.2f}% apart (at most {100 * TOLERANCE:.0f}%)")
    return apart


def ranked(rows, current):
    return sorted(rows, key=lambda row: (-abs(current(row)), row.device))


def covering(rows, current, cover):
    """The largest rows whose currents make up cover per cent of the total magnitude."""
    total = sum(abs(current(row)) for row in rows)
    shown, running = [], 0.0
    for row in ranked(rows, current):
        if shown and running >= cover / 100 * total:
            break
        shown.append(row)
        running += abs(current(row))
    return shown


def table(title, rows, current, supply, cover, unit):
    scale, name = unit
    lines = [f"{title:<24} {'model':<32} {name:>10} {'%':>6}"]
    for row in covering(rows, current, cover):
        lines.append(f"{row.device:<24} {row.model:<32} {current(row) * scale:>10.3f} "
                     f"{100 * current(row) / supply:>6.1f}")
    return lines


def report(corner, case, rows, cover):
    supply = case.readings["supply"]
    drawn = sum(row.drawn for row in rows)
    returned = sum(row.returned for row in rows)
    apart = check_sum(drawn, supply)
    unit = (1e9, "nA") if supply >= 1e-9 else (1e12, "pA")
    scale = unit[0]
    lines = [f"sleep at {corner}, code {case.code}, vctrl {case.readings['vctrl']:.3g} V", ""]
    lines += table("drawn from vdd", rows, lambda row: row.drawn, supply, cover, unit)
    lines.append(f"{f'sum of {len(rows)} devices':<57} {drawn * scale:>10.3f} {100 * drawn / supply:>6.1f}")
    lines.append(f"{f'supply, -i({SUPPLY})':<57} {supply * scale:>10.3f}   ({100 * apart:.2f}% apart)")
    lines.append("")
    lines += table("returned to vss", rows, lambda row: row.returned, supply, cover, unit)
    lines.append(f"{f'sum of {len(rows)} devices':<57} {returned * scale:>10.3f} {100 * returned / supply:>6.1f}")
    return lines


# COMMAND
def run_folder(path, corner):
    if corner:
        path = path / corner
    if (path / "run.sp").is_file():
        return path
    corners = sorted(child.name for child in path.iterdir() if (child / "run.sp").is_file()) if path.is_dir() else []
    if len(corners) == 1:
        return path / corners[0]
    hint = f"; choose one of its corners with --corner: {', '.join(corners)}" if corners else ""
    raise LeakageError(f"{path} holds no run.sp of the sleep bench{hint}")


def measure(folder, out, cover):
    text = (folder / "run.sp").read_text()
    lines = netlist_part(text)
    netlist = "\n".join(lines[1:])

    # the run's own cells, which it includes by a relative name, unlike the kit's files
    includes = []
    for card in cards(netlist, comments=False):
        if card.lower().startswith(".include"):
            path = Path(card.split()[1].strip("'\""))
            if not path.is_absolute():
                includes.append((folder / path).read_text())
    leaves, roots = schematic_devices(netlist, includes)
    node = supply_node(lines)

    # files of an earlier run are removed first, so that a run that stops early can't be read as whole
    for name in (LISTING, TABLES):
        (out / name).unlink(missing_ok=True)
    run_ngspice(probe_deck(text, folder), out, name="leakage")
    listing, models = parse_listing((out / LISTING).read_text())
    cases = parse_cases((out / TABLES).read_text())

    printed = []
    for key in CASES:
        rows = attribute(cases[key], listing, models, node, leaves, roots)
        printed += report(folder.name, cases[key], rows, cover) + [""]
    return printed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Supply current of every device in sleep (en_bias and en_osc "
                                                 "low), rerun from the sleep bench's deck of a signoff run")
    parser.add_argument("run", help="the sleep bench's folder of one corner, or the bench's folder with --corner")
    parser.add_argument("--corner")
    parser.add_argument("--out", default="build/leakage")
    parser.add_argument("--cover", type=float, default=99.0,
                        help="print the largest devices up to this per cent of the current (default 99)")
    args = parser.parse_args(argv)
    if not os.environ.get("SPICE_USERINIT_DIR"):
        print("leakage: $SPICE_USERINIT_DIR is not set; ngspice must read signoff's .spiceinit "
              "(make leakage sets it)", file=sys.stderr)
        return 1
    # ngspice runs in the output folder, where a relative folder would silently miss the .spiceinit
    # and with it the kit's compatibility mode
    spiceinit = Path(os.environ["SPICE_USERINIT_DIR"]).resolve()
    if not (spiceinit / ".spiceinit").is_file():
        print(f"leakage: {spiceinit} holds no .spiceinit", file=sys.stderr)
        return 1
    os.environ["SPICE_USERINIT_DIR"] = str(spiceinit)
    try:
        folder = run_folder(Path(args.run), args.corner)
        lines = measure(folder.resolve(), Path(args.out).resolve(), args.cover)
    except (LeakageError, SpiceError, OSError) as error:
        print(f"leakage: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines).rstrip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
