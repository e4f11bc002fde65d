import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

WINDOW = 20  # cycles
SETTLED = 0.01  # largest change between the window's halves
FLOOR = 0.010  # V, least settled amplitude
START = 0.9  # share of the settled envelope that t_start waits for


class WaveformError(RuntimeError):
    pass


# INPUT
def read_columns(path, names, rising=True):
    """The columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name.

    The first column is the scale, and it must rise strictly unless rising is false (a sweep down).
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path} is missing; the simulation wrote no waveform")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path} is empty")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise WaveformError(f"{path}:1 has no column {', '.join(missing)} (header: {' '.join(header)})")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            values = []
        if len(values) != len(header):
            raise WaveformError(f"{path}:{number} is not {len(header)} numbers: {line.strip()[:80]!r}")
        rows.append(values)
    if len(rows) < 2:
        raise WaveformError(f"{path} holds {len(rows)} sample, too few for a waveform")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path} holds a value that is not finite")
    if rising and np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path}: {header[0]} does not rise strictly")
    return {name: data[:, header.index(name)] for name in names}


def checked(scale, values, error, least, names=("time", "current"), unit="samples"):
    """scale and values as float arrays, refused with `error` unless they are 1-D, of one length,
    at least `least` long, finite, and the scale rises strictly."""
    scale = np.asarray(scale, dtype=float)
    values = np.asarray(values, dtype=float)
    if scale.ndim != 1 or scale.shape != values.shape or len(scale) < least:
        raise error(f"{names[0]} and {names[1]} must be 1-D arrays of one length, {least} {unit} at least")
    if not (np.all(np.isfinite(scale)) and np.all(np.isfinite(values))):
        raise error(f"the {names[0]} or the {names[1]} holds a value that is not finite")
    if np.any(np.diff(scale) <= 0):
        raise error(f"the {names[0]} does not rise from one of its {unit} to the next")
    return scale, values


# CYCLES
def rising_crossings(time, signal):
    """Times where the signal rises through zero, interpolated linearly."""
    below = signal[:-1] < 0
    above = signal[1:] >= 0
    index = np.flatnonzero(below & above)
    a, b = signal[index], signal[index + 1]
    return time[index] + (time[index + 1] - time[index]) * (-a / (b - a))


def envelopes(time, signal, crossings):
    """Half the peak-to-peak of each whole cycle between consecutive rising crossings."""
    values = []
    for start, stop in zip(crossings[:-1], crossings[1:]):
        inside = (time >= start) & (time <= stop)
        part = signal[inside]
        values.append((part.max() - part.min()) / 2 if part.size else 0.0)
    return np.array(values)


def mean_over(time, signal, start, stop):
    """Time average of a sampled signal from start to stop, trapezoids with the ends interpolated."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return float(np.trapezoid(values, points) / (stop - start))


@dataclass
class Oscillation:
    settled: bool
    reason: str  # why a run is not settled, or ""
    amplitude: float  # V, half the peak-to-peak of the differential voltage over the window
    t_start: float  # s from the edge
    frequency: float = math.nan  # Hz, settled runs only
    current: float = math.nan  # A, settled runs only

    def figures(self, frequency_name):
        """The lines the osc testbench prints, in the units of the specification's rows."""
        lines = {}
        if self.settled:
            lines[frequency_name] = self.frequency / 1e9
            lines["i_core_ma"] = self.current * 1e3
        lines["amp_diff_v"] = self.amplitude
        lines["t_start_ns"] = self.t_start * 1e9
        return lines


def measure(time, differential, supply_current, edge, window=WINDOW):
    """Frequency, amplitude, current and start-up time of a run, or why it is not settled.

    The window is the last `window` whole cycles. A run is settled when the envelope and the mean
    supply current differ by less than 1% between the window's two halves and between the window and
    the one before it, and the envelope is at least 10 mV. An unsettled run gives the time from the
    edge to the end of the run as its start-up time.
    """
    time = np.asarray(time, dtype=float)
    differential = np.asarray(differential, dtype=float)
    supply_current = np.asarray(supply_current, dtype=float)
    if not (time.shape == differential.shape == supply_current.shape) or time.ndim != 1 or len(time) < 2:
        raise WaveformError("time, voltage and current must be 1-D arrays of one length, two samples at least")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(differential)) and np.all(np.isfinite(supply_current))):
        raise WaveformError("the waveform holds a value that is not finite")
    if not time[0] <= edge < time[-1]:
        raise WaveformError(f"the edge at {edge * 1e9:g} ns lies outside the run, {time[0] * 1e9:g} ns "
                            f"to {time[-1] * 1e9:g} ns")
    after = time >= edge
    run = time[-1] - edge
    crossings = rising_crossings(time[after], differential[after])

    if len(crossings) < 2 * window + 1:
        tail = time >= time[-1] - run / 10
        amplitude = float((differential[tail].max() - differential[tail].min()) / 2)
        return Oscillation(False, f"{max(len(crossings) - 1, 0)} whole cycles after the edge, fewer than "
                                  f"{2 * window}", amplitude, run)

    # The last window is measured, and it is compared with its own halves and with the window before
    # it, so a slow creep that barely moves within one window still shows.
    cycles = envelopes(time, differential, crossings)
    last = crossings[-window - 1:]
    previous = crossings[-2 * window - 1:-window]
    half = window // 2
    inside = (time >= last[0]) & (time <= last[-1])
    amplitude = float((differential[inside].max() - differential[inside].min()) / 2)
    current = mean_over(time, supply_current, last[0], last[-1])
    pairs = {
        "envelope": ((cycles[-window:-half].mean(), cycles[-half:].mean()),
                     (cycles[-2 * window:-window].mean(), cycles[-window:].mean())),
        "supply current": ((mean_over(time, supply_current, last[0], last[half]),
                            mean_over(time, supply_current, last[half], last[-1])),
                           (mean_over(time, supply_current, previous[0], previous[-1]), current)),
    }

    reason = ""
    if amplitude < FLOOR:
        reason = f"the envelope is {amplitude * 1e3:.2f} mV, below {FLOOR * 1e3:g} mV"
    for quantity, comparisons in pairs.items():
        for (before, after), span in zip(comparisons, ("the halves of the last", "the last two")):
            if not reason and abs(after - before) >= SETTLED * abs(after):
                reason = (f"the {quantity} moves from {before:.4g} to {after:.4g} between {span} "
                          f"{window}-cycle windows" if span == "the last two" else
                          f"the {quantity} moves from {before:.4g} to {after:.4g} between {span} {window} cycles")
    if reason:
        return Oscillation(False, reason, amplitude, run)

    low = np.flatnonzero(cycles < START * amplitude)
    started = crossings[low[-1] + 1] if len(low) else crossings[0]
    return Oscillation(True, "", amplitude, started - edge, frequency=window / (last[-1] - last[0]),
                       current=current)
