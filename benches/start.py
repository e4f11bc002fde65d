import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from becket_coil.cells.vco import SIGNOFF_BITS as BITS
from becket_coil.spice import SpiceError, run_ngspice
from becket_coil.waveform import WaveformError, checked, mean_over, read_columns
from benches.osc import BenchError, standby_state, wake_deck

CODE = (1 << BITS) - 1  # the osc_mc end, every bank bit on
VCTRL = 0.2
LEAST_SUPPLY = 1.7  # V, the specification's lowest supply
FORCED_STEP = 2e-3  # V, of the loop-broken sweep
SUPPLY_STEP = 10e-3  # V, of the down sweep
TANK_HOLD = 1e9  # ohm, from each tank node to vss in the start decks
DOWN_TO = LEAST_SUPPLY - SUPPLY_STEP  # V, where the down sweep stops
ONSET = 0.1  # of vdd, the start-up comparator's output where its pull-down begins to act
TOUCH = 1e-3  # V, a returned curve that comes this near the forced one without crossing counts as a touch
RAIL_MARGIN = 0.6  # V, beyond either rail no node of the bias can sit
STANDBY_MATCH = 0.01  # the standby operating point against the wake's end, and the down sweep's first point
JUMP = 0.1  # largest change of the supply current between two points of the down sweep

# transients
RAMP_TIME = 100e-6  # s, the slowest supply rise the macro is specified for, 0 V to vdd
RAMP_HOLD = 10e-6
RAMP_STEP = 0.5e-6
RAMP_WINDOW = 2e-6
TRANSIENT_RELTOL = 1e-4
DIP_LEVEL = 1.0  # V
DIP_START = 0.5e-6
DIP_EDGE = 10e-9
DIP_TIME = 1e-6
DIP_AFTER = 5e-6
DIP_STEP = 4e-9
WAKE_WINDOW = 0.1e-6  # s, a twentieth of the osc bench's wake run
WINDOW = 1e-6  # s, after the ramp and the dip
BAND = 0.01  # between the last two windows, and the last window's peak-to-peak

# the bias cell and its gate line, as the schematic names them
BIAS_CELL = "ptat_bias"
GATE_LINE = "pg"
TOP = "vco_core"
FORCED = "start_forced"
MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")

# Where Newton fails, ngspice retries the point with gmin or source stepping (or a shorter step in a
# transient), and some iterates of that search overflow the varactor model's cosh. Such an iterate
# is rejected and the search goes on, so only that message is let through. Every point must still
# be written, the standby point must draw what the wake ends on, and the down sweep may not jump.
REJECTED_ITERATE = re.compile(r"^Error: .+ out of range for \S+$")
RESTART = re.compile(r"^Note: Starting (spice3 gmin|source) stepping", re.M)


class StartError(RuntimeError):
    pass


# LOOP BROKEN AT THE GATE LINE
def open_loop(netlist, cell=BIAS_CELL, line=GATE_LINE, forced=FORCED, top=TOP):
    """The netlist with every gate on the line, the line's own diode aside, moved onto a new port.

    The port is threaded through cell and top, so a source on the top's last port forces the line and
    the diode's drain returns it.
    """
    lines = netlist.splitlines()
    current = None
    moved = diodes = instances = 0
    defined = set()
    out = []
    for text in lines:
        fields = text.split()
        head = fields[0].lower() if fields else ""
        if head == ".subckt":
            current = fields[1] if len(fields) > 1 else None
            if current in (cell, top):
                if forced in fields:
                    raise StartError(f"subcircuit {current} already has a node {forced}")
                defined.add(current)
                text = f"{text} {forced}"
        elif head.startswith(".ends"):
            current = None
        elif current == cell and head.startswith("x") and len(fields) > 5 and MOS.fullmatch(fields[5]):
            drain, gate = fields[1], fields[2]
            if gate == line and drain == line:
                diodes += 1
            elif gate == line:
                fields[2] = forced
                moved += 1
                text = " ".join(fields)
        elif current == top and head.startswith("x") and cell in fields[1:]:
            index = fields.index(cell, 1)
            fields.insert(index, forced)
            instances += 1
            text = " ".join(fields)
        out.append(text)
    for name in (cell, top):
        if name not in defined:
            raise StartError(f"the netlist holds no .subckt {name}")
    if not diodes:
        raise StartError(f"{cell} has no diode-connected transistor on {line}")
    if not moved:
        raise StartError(f"{cell} has no transistor gated by {line} besides its diode")
    if instances != 1:
        raise StartError(f"{top} holds {instances} instances of {cell}, expected one")
    return "\n".join(out) + "\n"


def crossings(forced, returned, touch=TOUCH):
    """Where the returned voltage meets the forced one, as (forced voltage, kind) with kind "cross" or
    "touch". A touch is a local least distance within `touch` with no change of sign on either side.
    """
    forced, returned = checked(forced, returned, StartError, 3, ("forced line", "returned line"), "points")
    gap = returned - forced
    found = []

    # changes of sign, a run of exact zeros counted once
    sign = np.sign(gap)
    index = 0
    previous = None  # (sign, index) of the last nonzero point
    while index < len(gap):
        if sign[index] == 0:
            stop = index
            while stop < len(gap) and sign[stop] == 0:
                stop += 1
            after = sign[stop] if stop < len(gap) else 0
            before = previous[0] if previous else 0
            kind = "cross" if before == 0 or after == 0 or before != after else "touch"
            found.append((float(forced[(index + stop - 1) // 2]), kind))
            index = stop
            continue
        if previous and previous[0] != sign[index] and previous[1] == index - 1:
            a, b = gap[index - 1], gap[index]
            x = forced[index - 1] + (forced[index] - forced[index - 1]) * a / (a - b)
            found.append((float(x), "cross"))
        previous = (sign[index], index)
        index += 1

    # near touches, away from the crossings
    distance = np.abs(gap)
    for index in range(1, len(gap) - 1):
        if sign[index] == 0 or distance[index] > touch:
            continue
        if not (distance[index] <= distance[index - 1] and distance[index] < distance[index + 1]):
            continue
        if sign[index - 1] != sign[index] or sign[index + 1] != sign[index]:
            continue
        found.append((float(forced[index]), "touch"))
    return sorted(found)


# SUPPLY BRANCH
def branch_ratio(up, down, low, high):
    """Least ratio of the up sweep's current to the down sweep's over supplies from low to high.

    up and down are (supply, current) pairs of arrays; every supply point of either sweep inside the
    range is compared, the other sweep interpolated there.
    """
    sweeps = []
    for name, (supply, current) in (("up", up), ("down", down)):
        supply = np.asarray(supply, dtype=float)
        current = np.asarray(current, dtype=float)
        if supply.ndim != 1 or supply.shape != current.shape or len(supply) < 2:
            raise StartError(f"the {name} sweep must be two 1-D arrays of one length, two points at least")
        if not (np.all(np.isfinite(supply)) and np.all(np.isfinite(current))):
            raise StartError(f"the {name} sweep holds a value that is not finite")
        order = np.argsort(supply)
        supply, current = supply[order], current[order]
        if np.any(np.diff(supply) <= 0):
            raise StartError(f"the {name} sweep repeats a supply point")
        if supply[0] > low + 1e-9 or supply[-1] < high - 1e-9:
            raise StartError(f"the {name} sweep covers {supply[0]:g} V to {supply[-1]:g} V, not {low:g} V to {high:g} V")
        sweeps.append((supply, current))
    (up_v, up_i), (down_v, down_i) = sweeps
    points = np.unique(np.concatenate((up_v, down_v)))
    points = points[(points >= low - 1e-9) & (points <= high + 1e-9)]
    up_at = np.interp(points, up_v, up_i)
    down_at = np.interp(points, down_v, down_i)
    if np.any(down_at <= 0):
        worst = points[np.argmin(down_at)]
        raise StartError(f"the down sweep's current is not positive at {worst:g} V")
    return float(np.min(up_at / down_at))


# STARTS
def final_current(time, current, window, band=BAND):
    """Mean current over the last window of a run, refused unless the run has settled there.

    Settled means the window before it has the same mean within the band and the last window's
    peak-to-peak lies within the band too, so a current still rising or one that oscillates around a
    value is never read.
    """
    time, current = checked(time, current, StartError, 10)
    end = time[-1]
    if not 0 < 2 * window <= end - time[0]:
        raise StartError(f"the run of {(end - time[0]) * 1e6:.4g} us is shorter than two windows of {window * 1e6:.4g} us")
    final = mean_over(time, current, end - window, end)
    before = mean_over(time, current, end - 2 * window, end - window)
    if final <= 0:
        raise StartError(f"the final current is {final * 1e6:.4g} uA, not positive")
    last = current[time >= end - window]
    if abs(before - final) > band * final:
        raise StartError(f"the current still moves at the end of the run ({before * 1e6:.4g} uA, then "
                         f"{final * 1e6:.4g} uA)")
    if last.max() - last.min() > band * final:
        raise StartError(f"the current swings from {last.min() * 1e6:.4g} uA to {last.max() * 1e6:.4g} uA "
                         "at the end of the run")
    return final


def check_standby_branch(woken, standby, supply, current, match=STANDBY_MATCH, jump=JUMP):
    """The standby point and the down sweep from it must lie on the state that the wake reaches."""
    for name, value in (("the standby operating point", standby), ("the down sweep's first point", current[0])):
        if abs(value - woken) > match * woken:
            raise StartError(f"{name} draws {value * 1e6:.4g} uA, but the wake from sleep ends on {woken * 1e6:.4g} uA")
    steps = np.abs(np.diff(current)) / np.maximum(current[:-1], current[1:])
    if steps.max() > jump:
        at = supply[int(np.argmax(steps)) + 1]
        raise StartError(f"the down sweep's current jumps by {steps.max():.1%} at {at:.3g} V, so it left the standby branch")


# DECKS
def _control(lines):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *lines, ".endc", ".end", ""]


def _core(header, cells, supply, en_bias="vdd", top_ports=""):
    bits = " ".join("vdd" if (CODE >> k) & 1 else "0" for k in range(BITS))
    return [f".include {header}", f".include {cells}", f"vvdd vdd 0 {supply}", f"vvctrl vctrl 0 {VCTRL:g}",
            f"xvco vdd 0 {en_bias} 0 {bits} vctrl outp outn{top_ports} {TOP}",
            # Below xidle's threshold the tank floats, and Newton then throws it far enough for the
            # varactor model's cosh to overflow. In standby xidle holds it at vss, so these carry nothing.
            f"rholdp outp 0 {TANK_HOLD:g}", f"rholdn outn 0 {TANK_HOLD:g}",
            ".options gminsteps=100"]


def _nodesets(standby):
    # the sweeps tie the enables and codes to vdd, so only the macro's own nodes are set
    items = sorted((node, value) for node, value in standby.items() if "." in node or node in ("outp", "outn"))
    return [f".nodeset {' '.join(f'v({node})={value:.6g}' for node, value in items[start:start + 8])}"
            for start in range(0, len(items), 8)]


def standby_deck(header, cells, vdd, standby):
    """The standby operating point from the state reached from sleep, then the supply swept down."""
    lines = ["* start testbench, standby and the supply swept down from it"]
    lines += _core(header, cells, f"{vdd:g}") + _nodesets(standby)
    lines += _control(["op", "let standby = -i(vvdd)", "echo \"start_standby_a = $&standby\"",
                       f"dc vvdd {vdd:g} {DOWN_TO - SUPPLY_STEP / 2:g} {-SUPPLY_STEP:g}", "let supply = -i(vvdd)", "wrdata down.data supply"])
    return "\n".join(lines)


def loop_deck(header, cells, vdd, probes):
    lines = ["* start testbench, the reference's loop broken at its gate line"]
    lines += _core(header, cells, f"{vdd:g}", top_ports=f" {FORCED}") + [f"vforced {FORCED} 0 0"]
    columns = " ".join(f"v({node})" for node in probes)
    lines += _control([f"dc vforced 0 {vdd + FORCED_STEP / 2:g} {FORCED_STEP:g}",
                       "let supply = -i(vvdd)", f"wrdata loop.data {columns} supply"])
    return "\n".join(lines)


def physical(forced, returned, low, high, most=0.05):
    """Points of a loop sweep whose returned line lies between low and high.

    Newton now and then lands on a root of the kit's res_xhigh_po model, whose body resistance turns
    negative some tens of volts across it, and puts the line volts outside the rails. Such a point is
    no state of the circuit and is dropped, but only where the points on either side of it lie on
    one side of the forced line, so that no crossing can hide in it, and only a few of them.
    """
    kept = (returned >= low) & (returned <= high)
    if np.count_nonzero(~kept) > most * len(kept):
        raise StartError(f"{np.count_nonzero(~kept)} of {len(kept)} points of the loop sweep lie outside the rails")
    gap = np.sign(returned - forced)
    index = 0
    while index < len(kept):
        if kept[index]:
            index += 1
            continue
        stop = index
        while stop < len(kept) and not kept[stop]:
            stop += 1
        if index == 0 or stop == len(kept) or gap[index - 1] != gap[stop] or gap[stop] == 0:
            raise StartError(f"the returned line leaves the rails at {forced[index]:.4g} V of the forced line, "
                             "where a crossing could lie")
        index = stop
    return kept


def release(forced, switch, supply, vdd, onset=ONSET):
    """Where the start-up comparator begins to turn on as the forced line rises in the broken loop,
    as (forced voltage, supply current) at the last point before its output passes `onset` of vdd.
    """
    on = np.flatnonzero(switch > onset * vdd)
    if not len(on) or on[0] == 0:
        raise StartError("the start-up comparator does not switch within the loop sweep")
    return float(forced[on[0] - 1]), float(supply[on[0] - 1])


def threshold(sense, switch, vdd):
    """The comparator's input where its output first passes half the supply."""
    above = np.flatnonzero(switch > vdd / 2)
    if not len(above) or above[0] == 0:
        raise StartError("the start-up comparator does not switch within the loop sweep")
    k = above[0]
    share = (vdd / 2 - switch[k - 1]) / (switch[k] - switch[k - 1])
    return float(sense[k - 1] + share * (sense[k] - sense[k - 1]))


def ramp_deck(header, cells, vdd):
    lines = ["* start testbench, the supply ramped from 0 V with en_bias on it"]
    lines += _core(header, cells, f"pwl(0 0 {RAMP_TIME:g} {vdd:g})")
    # the pnp pair carries nothing until the reference starts, and at the cold corners the default
    # tolerance then ends the ramp on a time step too small there
    lines += [f".options method=gear reltol={TRANSIENT_RELTOL:g}"]
    lines += _control([f"tran {RAMP_STEP:g} {RAMP_TIME + RAMP_HOLD:g} 0 {RAMP_STEP:g}", "let supply = -i(vvdd)",
                       "wrdata ramp.data supply v(vdd)"])
    return "\n".join(lines)


def dip_deck(header, cells, vdd, standby):
    fall = DIP_START + DIP_EDGE
    rise = fall + DIP_TIME
    supply = f"pwl(0 {vdd:g} {DIP_START:g} {vdd:g} {fall:g} {DIP_LEVEL:g} {rise:g} {DIP_LEVEL:g} {rise + DIP_EDGE:g} {vdd:g})"
    lines = ["* start testbench, the supply dipped during standby"]
    lines += _core(header, cells, supply) + _nodesets(standby)
    lines += [f".options method=gear reltol={TRANSIENT_RELTOL:g}"]
    lines += _control([f"tran {DIP_STEP:g} {rise + DIP_EDGE + DIP_AFTER:g} 0 {DIP_STEP:g}",
                       "let supply = -i(vvdd)", "wrdata dip.data supply"])
    return "\n".join(lines)


STANDBY = re.compile(r"^start_standby_a\s*=\s*(\S+)\s*$", re.M)


def read_standby(log):
    found = STANDBY.findall(log)
    if len(found) != 1:
        raise StartError(f"the standby run's log holds {len(found)} lines 'start_standby_a = number', expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise StartError(f"start_standby_a = {found[0]!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise StartError(f"the standby supply current is {found[0]}, not a positive number")
    return value


def read_sweep(path, columns):
    """The swept source's values and the named columns of a .dc run, in the order of the sweep."""
    data = read_columns(path, ["v-sweep", *columns], rising=False)
    steps = np.diff(data["v-sweep"])
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise StartError(f"{path}: the swept voltage does not move one way from point to point")
    return data["v-sweep"], *(data[column] for column in columns)


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise StartError(f"${name} is not set; the start bench runs under signoff")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="The start testbench, run by signoff at each corner and sample")
    parser.add_argument("--returned", default=f"xvco.xbias.{GATE_LINE}",
                        help="the gate line as the loop-broken deck names it, which the line's diode returns")
    parser.add_argument("--sense", default="xvco.xbias.sx", help="the start-up comparator's input")
    parser.add_argument("--switch", default="xvco.xbias.su", help="the start-up comparator's output")
    args = parser.parse_args(argv)
    vdd = float(environment("SIGNOFF_VDD"))
    workdir = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST")).read_text()
    for name in ("wake", "down", "loop", "ramp", "dip"):
        (workdir / f"{name}.data").unlink(missing_ok=True)
    cells = workdir / "cells.spice"
    cells.write_text(netlist)
    printed = {}

    # standby reached from sleep, as the osc bench starts
    run_ngspice(wake_deck(header, cells, vdd, CODE, VCTRL, "wake"), workdir, name="wake", allowed=REJECTED_ITERATE)
    standby_nodes, woken = standby_state(workdir / "wake.data")
    log = run_ngspice(standby_deck(header, cells, vdd, standby_nodes), workdir, name="down", allowed=REJECTED_ITERATE)
    standby = read_standby(log)
    down_v, down_i = read_sweep(workdir / "down.data", ["supply"])
    check_standby_branch(woken, standby, down_v, down_i)
    printed["i_standby_ua"] = standby * 1e6

    # loop broken at the gate line
    opened = workdir / "open.spice"
    opened.write_text(open_loop(netlist))
    probes = (args.returned, args.sense, args.switch)
    log = run_ngspice(loop_deck(header, opened, vdd, probes), workdir, name="loop", allowed=REJECTED_ITERATE)
    forced, returned, sense, switch, supply = read_sweep(workdir / "loop.data",
                                                         [*(f"v({node})" for node in probes), "supply"])
    points = len(np.arange(0, vdd + FORCED_STEP / 2, FORCED_STEP))
    if len(forced) != points:
        raise StartError(f"the loop sweep wrote {len(forced)} points of {points}")
    kept = physical(forced, returned, -RAIL_MARGIN, vdd + RAIL_MARGIN)
    if not kept.all():
        print(f"start: {np.count_nonzero(~kept)} points of the loop sweep lie outside the rails", file=sys.stderr)
    forced, returned, sense, switch, supply = (column[kept] for column in (forced, returned, sense, switch, supply))
    found = crossings(forced, returned)
    print(f"start: the loop sweep restarted {len(RESTART.findall(log))} times", file=sys.stderr)
    cross_currents = [float(np.interp(x, forced, supply)) for x, _ in found]
    for (x, kind), current in zip(found, cross_currents):
        print(f"start: {kind} at {x:.4g} V with {current * 1e6:.4g} uA", file=sys.stderr)
    printed["crossings"] = len(found)
    if args.sense not in standby_nodes:
        raise StartError(f"the wake run holds no node {args.sense}")
    printed["sense_v"] = standby_nodes[args.sense]
    printed["threshold_v"] = threshold(sense, switch, vdd)
    engage, engaged = release(forced, switch, supply, vdd)
    if found:
        printed["engage_margin_mv"] = (engage - max(x for x, _ in found)) * 1e3
    printed["engage_ratio"] = engaged / standby
    cross_ratios = [current / standby for current in cross_currents]

    wake = read_columns(workdir / "wake.data", ["time", "vvdd#branch"])
    printed["wake_ratio"] = final_current(wake["time"], -wake["vvdd#branch"], WAKE_WINDOW) / standby

    # the ramp follows the supply's branch upwards, and its end is a start of its own
    run_ngspice(ramp_deck(header, cells, vdd), workdir, name="ramp", allowed=REJECTED_ITERATE)
    ramp = read_columns(workdir / "ramp.data", ["time", "supply", "v(vdd)"])
    rising = ramp["time"] <= RAMP_TIME
    printed["branch_ratio"] = branch_ratio((ramp["v(vdd)"][rising], ramp["supply"][rising]),
                                           (down_v, down_i), LEAST_SUPPLY, vdd)
    printed["ramp_ratio"] = final_current(ramp["time"], ramp["supply"], RAMP_WINDOW) / standby

    run_ngspice(dip_deck(header, cells, vdd, standby_nodes), workdir, name="dip", allowed=REJECTED_ITERATE)
    dip = read_columns(workdir / "dip.data", ["time", "supply"])
    printed["dip_ratio"] = final_current(dip["time"], dip["supply"], WINDOW) / standby

    for key, value in printed.items():
        print(f"{key} = {value:.6g}")
    for value in cross_ratios:
        print(f"cross_ratio = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StartError, BenchError, SpiceError, WaveformError, OSError, ValueError) as error:
        print(f"start: {error}", file=sys.stderr)
        sys.exit(1)
