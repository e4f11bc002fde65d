import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

from becket_coil.cells.vco import SIGNOFF_BITS as BITS
from becket_coil.inductor.merge import MergeError, capacitances, find_chain, merge
from becket_coil.inductor.model import Corner
from becket_coil.spice import SpiceError, run_ngspice
from becket_coil.waveform import WaveformError, measure, read_columns

GEOMETRY = Path("build/gds/ind_diff.json")
RES_CORNERS = {"high": "high", "low": "low", "nom": "nom", "typ": "nom", "": "nom"}
EDGE = 2e-9  # s, 50% point of the en_osc edge
RISE = 0.1e-9
AFTER_EDGE = 125e-9  # the 100 ns limit, two 20-cycle windows at 2 GHz, and five loop time constants
STEP = 6e-12  # s, largest time step; the frequency lies within 0.05% of a 2 ps run (tests/test_osc_bench.py)
SEED_STEP = 200e-12  # s, time step of the random seed current, every one a breakpoint
SEED_FREQUENCY = 2.4e9  # Hz, where the held seed's density is brought back to 4kT/R
SEED_R = 250.0  # ohm, the tank's parallel resistance that the seed is sized for
LOAD = 25e-15  # F on each tank node
BOLTZMANN = 1.380649e-23
VCTRL_MARGIN = 0.2  # V, vctrl runs from this to vdd less it
WAKE_EDGE = 10e-9  # s, en_bias rises out of sleep
WAKE_TIME = 2e-6  # s, five times the slowest bias wake of the corners
WAKE_STEP = 4e-9  # s, largest step of the wake run
WAKE_POINT = 100e-9  # s, between the rows it writes
STANDBY_MATCH = 0.01  # of the supply current, between the operating point and the end of the wake
NODE = re.compile(r"[A-Za-z_][\w.]*")  # node voltages of the wake run, as a .nodeset takes them

# the low end of the range: every bank bit on and the varactor at its largest capacitance
ENDS = (("f_low_ghz", (1 << BITS) - 1, "low"), ("f_high_ghz", 0, "high"))


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise BenchError(f"${name} is not set; the osc bench runs under signoff")
    return value


def seed_sigma(temp_c):
    """Standard deviation of the seed current: white noise of 4kT/R, whose voltage across the tank
    has the variance kT/C. A level held for SEED_STEP has the one-sided density 2 sigma^2 step
    sinc^2(f step), which is raised back to 4kT/R at SEED_FREQUENCY."""
    kelvin = temp_c + 273.15
    hold = math.sin(math.pi * SEED_FREQUENCY * SEED_STEP) / (math.pi * SEED_FREQUENCY * SEED_STEP)
    return math.sqrt(2 * BOLTZMANN * kelvin / (SEED_R * SEED_STEP)) / hold


def circuit(header, cells, vdd, code, vctrl, en_bias, en_osc):
    bits = " ".join(f"code{k}" for k in range(BITS))
    lines = [f".include {header}", f".include {cells}", f"vvdd vdd 0 {vdd:g}", f"ven_bias en_bias 0 {en_bias}",
             f"ven_osc en_osc 0 {en_osc}", f"vvctrl vctrl 0 {vctrl:g}"]
    lines += [f"vcode{k} code{k} 0 {vdd if (code >> k) & 1 else 0:g}" for k in range(BITS)]
    lines += [f"xvco vdd 0 en_bias en_osc {bits} vctrl outp outn vco_core",
              f"cloadp outp 0 {LOAD:g}", f"cloadn outn 0 {LOAD:g}",
              # the fast cold corners need finer gmin steps to find the operating point
              ".options gminsteps=100"]
    return lines


def edge(vdd, at):
    return f"pwl(0 0 {at - RISE / 2:.4e} 0 {at + RISE / 2:.4e} {vdd:g})"


def wake_deck(header, cells, vdd, code, vctrl, name="standby"):
    """en_bias rises out of sleep with en_osc low, and every node is written at the end of the run."""
    lines = [f"* osc testbench, standby reached from sleep, code {code}, vctrl {vctrl:g} V"]
    lines += circuit(header, cells, vdd, code, vctrl, edge(vdd, WAKE_EDGE), "0")
    lines += [".options method=gear interp",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {WAKE_POINT:g} {WAKE_TIME:g} 0 {WAKE_STEP:g}",
              f"wrdata {name}.data all", ".endc", ".end", ""]
    return "\n".join(lines)


def standby_state(path):
    """Node voltages and the supply current at the end of the wake run."""
    text = Path(path).read_text().splitlines()
    if len(text) < 2:
        raise BenchError(f"{path} holds no rows")
    names, last = text[0].split(), text[-1].split()
    if len(names) != len(last) or names[0] != "time":
        raise BenchError(f"{path}: the last row has {len(last)} values for {len(names)} names")
    try:
        values = dict(zip(names, map(float, last)))
    except ValueError:
        raise BenchError(f"{path}: the last row is not numbers") from None
    if "vvdd#branch" not in values:
        raise BenchError(f"{path} holds no supply current vvdd#branch")
    if not math.isclose(values["time"], WAKE_TIME, rel_tol=1e-6):
        raise BenchError(f"{path} ends at {values['time']:.6g} s, not at {WAKE_TIME:g} s")
    nodes = {name: value for name, value in values.items() if NODE.fullmatch(name) and name != "time"}
    if not nodes or not all(math.isfinite(value) for value in values.values()):
        raise BenchError(f"{path} holds no finite node voltages")
    return nodes, -values["vvdd#branch"]


def check_standby(start, supply, end):
    """The run must start from the supply current that the reference settles at from sleep."""
    if not (math.isfinite(start) and math.isfinite(supply)) or supply <= 0:
        raise BenchError(f"the {end} end's standby currents are {start!r} and {supply!r}, not a comparison")
    if abs(start - supply) > STANDBY_MATCH * supply:
        raise BenchError(f"the {end} end starts from {start * 1e6:.4g} uA of supply current, but the "
                         f"reference settles at {supply * 1e6:.4g} uA from sleep")


def deck(header, cells, vdd, temp, code, vctrl, standby, name="osc"):
    lines = [f"* osc testbench, code {code}, vctrl {vctrl:g} V"]
    lines += circuit(header, cells, vdd, code, vctrl, f"{vdd:g}", edge(vdd, EDGE))
    lines += [f"iseed outp outn dc 0 trrandom(2 {SEED_STEP:g} 0 {seed_sigma(temp):.4e} 0)",
              ".options method=trap reltol=1e-4"]
    # The operating point starts from the standby state that the reference reaches from sleep. In a
    # few mismatch samples the reference also has a state with its start-up device half on, which
    # no wake reaches, and Newton may land there from a blind guess.
    lines += [f".nodeset {' '.join(f'v({node})={value:.6g}' for node, value in chunk)}"
              for chunk in _chunks(sorted(standby.items()), 8)]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP:g} {EDGE + AFTER_EDGE:.4e} 0 {STEP:g}",
              f"wrdata {name}.data v(outp) v(outn) i(vvdd)", ".endc", ".end", ""]
    return "\n".join(lines)


def _chunks(items, size):
    return [items[start:start + size] for start in range(0, len(items), size)]


def merged_cells(netlist, info, corner, ports=None):
    """The netlist with the coil model merged in: its capacitances on a schematic, Magic's kept on an
    extraction, which the capacitor cards on the coil's segments tell apart. ports names the nodes of
    the coil's ports, p and n inside ind_diff and outp and outn in a flat extraction of the macro."""
    chain = find_chain(netlist, info, ports)
    between = capacitances(netlist)
    nodes = set(chain.nodes.values())
    touched = {node for pair in between for node in pair if node in nodes}
    if touched and touched != nodes:
        raise BenchError(f"only {len(touched)} of the coil's {len(nodes)} nets carry capacitance in the netlist")
    # in the macro the ports and the centre tap also hold the pair's, the bank's and the tail's wiring
    text, _, _ = merge(netlist, info, corner, ports, schematic=not touched, shared=("p", "n", "ct"))
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="The osc testbench, run by signoff at each corner and sample")
    parser.add_argument("--ends", choices=("both", "low"), default="both",
                        help="low runs the low-frequency end alone, as the Monte Carlo rows ask")
    parser.add_argument("--coil-ports", default="p,n", metavar="P,N",
                        help="the nodes of the coil's ports in the netlist (outp,outn in a flat extraction)")
    args = parser.parse_args(argv)
    ends = ENDS if args.ends == "both" else ENDS[:1]
    names = args.coil_ports.split(",")
    if len(names) != 2 or not all(names) or names[0] == names[1]:
        raise BenchError(f"--coil-ports {args.coil_ports!r}: expected two different node names, P,N")
    ports = dict(zip(("p", "n"), names))
    res = environment("SIGNOFF_RES")
    if res not in RES_CORNERS:
        raise BenchError(f"SIGNOFF_RES = {res!r} is not a resistor corner")
    temp = float(environment("SIGNOFF_TEMP"))
    vdd = float(environment("SIGNOFF_VDD"))
    workdir = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST")).read_text()
    info = json.loads(GEOMETRY.read_text())

    cells = workdir / "merged.spice"
    cells.write_text(merged_cells(netlist, info, Corner(RES_CORNERS[res], temp), ports))
    vctrl = {"low": VCTRL_MARGIN, "high": vdd - VCTRL_MARGIN}
    printed = []
    for name, code, end in ends:
        run = name.split("_")[1]
        data = workdir / f"{run}.data"
        wake = workdir / f"{run}_standby.data"
        for path in (data, wake):
            path.unlink(missing_ok=True)
        run_ngspice(wake_deck(header, cells, vdd, code, vctrl[end], wake.stem), workdir, name=wake.stem)
        standby, supply = standby_state(wake)
        run_ngspice(deck(header, cells, vdd, temp, code, vctrl[end], standby, run), workdir, name=run)
        columns = read_columns(data, ["time", "v(outp)", "v(outn)", "i(vvdd)"])
        check_standby(-columns["i(vvdd)"][0], supply, end)
        result = measure(columns["time"], columns["v(outp)"] - columns["v(outn)"], -columns["i(vvdd)"], EDGE)
        if not result.settled:
            print(f"osc: the {end} end (code {code}) is not settled: {result.reason}", file=sys.stderr)
        printed += [(key, value) for key, value in result.figures(name).items()]
    for key, value in printed:
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MergeError, SpiceError, WaveformError, OSError, ValueError) as error:
        print(f"osc: {error}", file=sys.stderr)
        sys.exit(1)
