import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from becket_coil.spice import SpiceError, run_ngspice

# the drain currents of the mirror's diode and of the loop's steal device, named as on the schematic
GIVEN = "@m.xvco.xtail.xdn.msky130_fd_pr__nfet_01v8[id]"
TAKEN = "@m.xvco.xloop.xxs0.msky130_fd_pr__nfet_01v8[id]"
WINDOW = 10e-9  # s, at the end of the run
ECHO = re.compile(r"^loop_(given|taken) = (\S+)$", re.M)
TRAN = re.compile(r"^tran \S+ (\S+) 0 \S+$", re.M)


class ShareError(RuntimeError):
    pass


def share(given, taken):
    """Per cent of the tail reference that the amplitude loop takes away from the mirror."""
    for name, value in (("given", given), ("taken", taken)):
        if not math.isfinite(value):
            raise ShareError(f"the {name} current is {value}, not a number")
    if given <= 0:
        raise ShareError(f"the mirror is given {given * 1e6:.4g} uA, not a positive current")
    if taken < -1e-9:
        raise ShareError(f"the loop takes {taken * 1e6:.4g} uA, a current of the wrong sense")
    return 100 * max(taken, 0.0) / (given + max(taken, 0.0))


def probe_deck(text):
    """The osc bench's deck with the two currents averaged over the run's last WINDOW."""
    found = TRAN.search(text)
    if found is None:
        raise ShareError("the deck has no 'tran STEP STOP 0 STEP' line")
    stop = float(found[1])
    lines = []
    for line in text.splitlines():
        if line.startswith("wrdata "):
            continue
        if line == found[0]:
            lines.append(f"save v(outp) {GIVEN} {TAKEN}")
        lines.append(line)
        if line == found[0]:
            for name, vector in (("given", GIVEN), ("taken", TAKEN)):
                lines.append(f"meas tran loop_{name} avg {vector} from={stop - WINDOW:.6g} to={stop:.6g}")
                lines.append(f'echo "loop_{name} = $&loop_{name}"')
    return "\n".join(lines) + "\n"


def read_currents(log):
    found = dict(ECHO.findall(log))
    if set(found) != {"given", "taken"}:
        raise ShareError(f"the run log holds {sorted(found)} of the lines loop_given and loop_taken")
    try:
        return float(found["given"]), float(found["taken"])
    except ValueError:
        raise ShareError(f"unparsed currents {found}") from None


def run_one(folder, end, out):
    deck = (folder / f"{end}.spice").read_text()
    log = run_ngspice(probe_deck(deck), out / folder.name, name=end)
    return share(*read_currents(log))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Share of the tail reference that the amplitude loop takes, "
                                                 "rerun from the osc bench's decks of a schematic signoff run")
    parser.add_argument("runs", help="the osc bench's folder of a signoff run, one folder a corner")
    parser.add_argument("--out", default="build/loop_share")
    parser.add_argument("-j", dest="jobs", type=int, default=1)
    args = parser.parse_args(argv)
    if not os.environ.get("SPICE_USERINIT_DIR"):
        print("loop_share: $SPICE_USERINIT_DIR is not set; ngspice must read signoff's .spiceinit "
              "(make loop-share sets it)", file=sys.stderr)
        return 1
    folders = sorted(path for path in Path(args.runs).iterdir() if (path / "low.spice").is_file())
    if not folders:
        print(f"loop_share: {args.runs} holds no corner folder with low.spice", file=sys.stderr)
        return 1
    tasks = [(folder, end) for folder in folders for end in ("low", "high") if (folder / f"{end}.spice").is_file()]
    out = Path(args.out).resolve()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run_one, folder.resolve(), end, out) for folder, end in tasks]
        try:
            results = [future.result() for future in futures]
        except (ShareError, SpiceError, OSError) as error:
            print(f"loop_share: {error}", file=sys.stderr)
            return 1
    print(f"{'corner':<18} {'end':<5} {'taken %':>8}")
    for (folder, end), value in zip(tasks, results):
        print(f"{folder.name:<18} {end:<5} {value:>8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
