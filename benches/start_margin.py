import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from becket_coil.spice import SpiceError, run_ngspice
from becket_coil.waveform import WaveformError
from benches.start import ONSET, REJECTED_ITERATE, StartError, crossings, read_sweep

# the reference's pfet on the forced line, as the schematic names it
DEVICE = "@m.xvco.xbias.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]"
WRITE = re.compile(r"^wrdata loop\.data (.*)$", re.M)


def probe_deck(loop_deck, device=DEVICE):
    """The start bench's loop deck with the reference's drain current written beside its columns."""
    found = WRITE.findall(loop_deck)
    if len(found) != 1:
        raise StartError(f"the loop deck holds {len(found)} lines 'wrdata loop.data ...', expected one")
    text = loop_deck.replace("\ndc vforced", f"\nsave all {device}\ndc vforced", 1)
    if text == loop_deck:
        raise StartError("the loop deck holds no 'dc vforced' line")
    return WRITE.sub(lambda match: f"let reference = abs({device})\nwrdata margin.data {match.group(1)} reference", text)


def share(forced, returned, switch, reference, vdd, onset=ONSET):
    """(reference current at the operating crossing, and its share there where the start-up acts)."""
    found = [x for x, kind in crossings(forced, returned) if kind == "cross"]
    if len(found) != 1:
        raise StartError(f"the broken loop crosses {len(found)} times, so no operating point is defined")
    at = float(np.interp(found[0], forced, reference))
    on = np.flatnonzero(switch > onset * vdd)
    if not len(on) or on[0] == 0:
        raise StartError("the start-up comparator does not switch within the loop sweep")
    if at <= 0:
        raise StartError(f"the reference carries {at:.4g} A at the crossing")
    return at, float(reference[on[0] - 1]) / at


def measure(folder, returned, switch):
    deck = probe_deck((folder / "loop.spice").read_text())
    run_ngspice(deck, folder, name="margin", allowed=REJECTED_ITERATE)
    forced, line, output, reference = read_sweep(folder / "margin.data",
                                                 [f"v({returned})", f"v({switch})", "reference"])
    return share(forced, line, output, reference, forced[-1])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Share of the reference's current at which the start-up acts, "
                                                 "from the loop decks of a start bench run")
    parser.add_argument("runs", help="spec/start of a signoff run or sim")
    parser.add_argument("--returned", default="xvco.xbias.pg")
    parser.add_argument("--switch", default="xvco.xbias.su")
    parser.add_argument("-j", dest="jobs", type=int, default=1)
    args = parser.parse_args(argv)
    if not os.environ.get("SPICE_USERINIT_DIR"):
        raise StartError("$SPICE_USERINIT_DIR is not set; ngspice must read signoff's .spiceinit from the run")
    folders = sorted(path.parent for path in Path(args.runs).glob("*/loop.spice"))
    if not folders:
        raise StartError(f"{args.runs} holds no loop deck")
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda folder: measure(folder, args.returned, args.switch), folders))
    print(f"{'where':<18} {'reference uA':>12} {'share':>7}")
    for folder, (at, part) in zip(folders, results):
        print(f"{folder.name:<18} {at * 1e6:>12.4g} {part:>7.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StartError, SpiceError, WaveformError, OSError) as error:
        print(f"start_margin: {error}", file=sys.stderr)
        sys.exit(1)
