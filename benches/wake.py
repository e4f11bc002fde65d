import os
import re
import sys
from pathlib import Path

import numpy as np

from becket_coil.waveform import WaveformError, checked, read_columns

EDGE = 100e-9  # s, 50% point of the en_bias edge
BAND = 0.01  # the bias must stay within 1% of its final value
FINAL = 0.05  # share of the run, at its end, whose mean is the final value
STANDBY = re.compile(r"^i_mirror_standby_ua\s*=\s*(\S+)\s*$", re.M)
FALLBACK = re.compile(r"^Note: Transient op started", re.M)
COLUMN = "i_mirror"  # the drain current of the mirror's diode, as the deck writes it


class WakeError(RuntimeError):
    pass


def wake(time, current, edge=EDGE, band=BAND, final_share=FINAL):
    """(t_wake in s, final current in A, settled) of a bias current waking at the edge.

    The final value is the mean over the last `final_share` of the run. t_wake runs from the edge to
    the last sample outside the band around it. The run is settled only when the mean of the share
    before that one lies within the band too, so a current still creeping at the end is not taken
    for its final value.
    """
    time, current = checked(time, current, WakeError, 10)
    if not time[0] <= edge < time[-1]:
        raise WakeError(f"the edge at {edge * 1e9:g} ns lies outside the run")
    span = time[-1] - edge
    last = time >= time[-1] - final_share * span
    before = (time >= time[-1] - 2 * final_share * span) & ~last
    for name, share in (("final", last), ("the one before the final", before)):
        if not share.any():
            raise WakeError(f"the share {name} (each {final_share:g} of the run after the edge) holds no sample")
    final = float(current[last].mean())
    if final <= 0:
        raise WakeError(f"the final bias current is {final * 1e6:.4g} uA, not positive")
    settled = abs(current[before].mean() - final) <= band * final
    outside = np.flatnonzero((time >= edge) & (np.abs(current - final) > band * final))
    t_wake = (time[outside[-1]] - edge) if len(outside) else 0.0
    if not settled:
        t_wake = span
    return t_wake, final, bool(settled)


def standby_current(log):
    if FALLBACK.search(log):
        raise WakeError("ngspice found no standby operating point and fell back to its transient op, whose end "
                        "need not be an operating point")
    found = STANDBY.findall(log)
    if len(found) != 1:
        raise WakeError(f"the run log holds {len(found)} lines 'i_mirror_standby_ua = number', expected one")
    try:
        value = float(found[0]) * 1e-6
    except ValueError:
        raise WakeError(f"i_mirror_standby_ua = {found[0]!r} is not a number") from None
    if not np.isfinite(value):
        raise WakeError(f"i_mirror_standby_ua = {found[0]!r} is not finite")
    if value <= 0:
        raise WakeError(f"the mirror's standby current is {value * 1e6:.4g} uA, not positive")
    return value


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if folder is None:
        raise WakeError("$SIGNOFF_DIR is not set; the wake post script runs under signoff")
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise WakeError(f"{log} is missing")
    standby = standby_current(log.read_text())
    columns = read_columns(folder / "wake.data", ["time", COLUMN])
    t_wake, final, settled = wake(columns["time"], columns[COLUMN])
    if not settled:
        print("wake: the bias current is still moving at the end of the run", file=sys.stderr)
    print(f"t_wake_us = {t_wake * 1e6:.6g}")
    print(f"bias_ratio = {final / standby:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (WakeError, WaveformError, OSError) as error:
        print(f"wake: {error}", file=sys.stderr)
        sys.exit(1)
