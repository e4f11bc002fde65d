import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

from becket_coil.spice import run_ngspice

SOURCE = "vy11"
OUTPUT = "y11.data"
GRID_TOLERANCE = 1e-3  # of one frequency step


class YParamError(RuntimeError):
    pass


@dataclass(frozen=True)
class InductorReading:
    l_h: float
    q: float
    srf_hz: float
    frequency_hz: np.ndarray
    y11: np.ndarray
    network: skrf.Network


# AC RUN
def ac_deck(circuit, sources, start_hz, stop_hz, points):
    """An AC sweep with one source per driven node, each (node, magnitude, phase in degrees)."""
    lines = [f"* admittance at {', '.join(node for node, _, _ in sources)}", circuit.rstrip()]
    lines += [f"{SOURCE}{index or ''} {node} 0 dc 0 ac {magnitude:g} {phase:g}"
              for index, (node, magnitude, phase) in enumerate(sources)]
    return "\n".join(lines + [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac lin {points} {start_hz:.9e} {stop_hz:.9e}",
        f"wrdata {OUTPUT} i({SOURCE})",
        ".endc",
        ".end",
        "",
    ])


def read_wrdata(path, start_hz, stop_hz, points):
    """Frequency and complex value of the one vector that wrdata wrote to path."""
    path = Path(path)
    if not path.is_file():
        raise YParamError(f"{path} is missing; ngspice wrote no AC result")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise YParamError(f"{path} is empty")

    header = lines[0].split()
    if len(header) != 3 or header[0] != "frequency":
        raise YParamError(f"{path}:1 is not a wrdata header of frequency and one complex vector: "
                          f"{lines[0].strip()!r}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != 3:
            raise YParamError(f"{path}:{number} is not three numbers: {line.strip()!r}")
        if not all(math.isfinite(value) for value in values):
            raise YParamError(f"{path}:{number} holds a value that is not finite: {line.strip()!r}")
        rows.append(values)
    if len(rows) != points:
        raise YParamError(f"{path} holds {len(rows)} points, the sweep has {points}")

    data = np.array(rows)
    expected = np.linspace(start_hz, stop_hz, points)
    step = (stop_hz - start_hz) / (points - 1)
    worst = int(np.argmax(np.abs(data[:, 0] - expected)))
    if abs(data[worst, 0] - expected[worst]) > GRID_TOLERANCE * step:
        raise YParamError(f"{path} point {worst + 1} is at {data[worst, 0]:.9e} Hz, "
                          f"the sweep puts it at {expected[worst]:.9e} Hz")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def _sweep(circuit, sources, workdir, start_hz, stop_hz, points):
    for node, _, _ in sources:
        if not node or node.split() != [node] or node.lower() in ("0", "gnd"):
            raise YParamError(f"port {node!r} is not a single node other than ground")
    if not (isinstance(points, int) and points >= 2 and 0 < start_hz < stop_hz):
        raise YParamError(f"sweep of {points} points from {start_hz} Hz to {stop_hz} Hz is not a sweep")

    # a result left by an earlier run must never be read back as this one
    output = Path(workdir) / OUTPUT
    output.unlink(missing_ok=True)

    run_ngspice(ac_deck(circuit, sources, start_hz, stop_hz, points), workdir, name="y11")
    frequency, current = read_wrdata(output, start_hz, stop_hz, points)

    # the current of a voltage source flows in at its positive node, so the port takes -i
    return frequency, -current


def ac_y11(circuit, port, workdir, start_hz=0.1e9, stop_hz=20e9, points=200):
    """Run a linear AC sweep with 1 V at port and return (frequency_hz, y11)."""
    return _sweep(circuit, [(port, 1, 0)], workdir, start_hz, stop_hz, points)


def ac_differential(circuit, ports, workdir, start_hz=0.1e9, stop_hz=20e9, points=200):
    """Admittance between two ports driven by +0.5 V and -0.5 V: the current into the first per volt."""
    first, second = ports
    return _sweep(circuit, [(first, 0.5, 0), (second, 0.5, 180)], workdir, start_hz, stop_hz, points)


# READING
def _check_sweep(frequency_hz, y11):
    frequency = np.asarray(frequency_hz, dtype=float)
    admittance = np.asarray(y11, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != admittance.shape or len(frequency) < 2:
        raise YParamError(f"frequency ({frequency.shape}) and Y11 ({admittance.shape}) must be "
                          "two 1-D arrays of the same length, at least 2")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(admittance))):
        raise YParamError("the sweep holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise YParamError("frequency must be positive and rise strictly")
    if np.any(admittance == 0):
        raise YParamError(f"Y11 is zero at {frequency[admittance == 0][0] / 1e9:g} GHz, so Z11 is unbounded")
    return frequency, admittance


def inductance_and_q(frequency_hz, y11, at_hz=2.4e9):
    """L = -1/(2 pi f Im Y11) and Q = -Im Y11 / Re Y11 at at_hz, from Y11 interpolated linearly."""
    frequency, admittance = _check_sweep(frequency_hz, y11)
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise YParamError(f"{at_hz / 1e9:g} GHz is outside the sweep of {frequency[0] / 1e9:g} GHz "
                          f"to {frequency[-1] / 1e9:g} GHz")

    conductance = np.interp(at_hz, frequency, admittance.real)
    susceptance = np.interp(at_hz, frequency, admittance.imag)
    if susceptance == 0:
        raise YParamError(f"Im Y11 is zero at {at_hz / 1e9:g} GHz, so L is unbounded")
    if conductance == 0:
        raise YParamError(f"Re Y11 is zero at {at_hz / 1e9:g} GHz, so Q is unbounded")
    return -1 / (2 * math.pi * at_hz * susceptance), -susceptance / conductance


def self_resonance(frequency_hz, y11):
    """First frequency where Im Y11 rises from below zero to zero or above, interpolated linearly."""
    frequency, admittance = _check_sweep(frequency_hz, y11)
    susceptance = admittance.imag
    if susceptance[0] >= 0:
        raise YParamError(f"Im Y11 is {susceptance[0]:.4g} S at {frequency[0] / 1e9:g} GHz, the "
                          "bottom of the sweep, so the port is not inductive there")

    rising = np.flatnonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))
    if len(rising) == 0:
        raise YParamError(f"Im Y11 does not cross zero up to {frequency[-1] / 1e9:g} GHz, the top of "
                          "the sweep, so the self-resonance lies above it")
    index = rising[0]
    low, high = susceptance[index], susceptance[index + 1]
    return frequency[index] + (frequency[index + 1] - frequency[index]) * -low / (high - low)


def reading(frequency_hz, y11, at_hz=2.4e9):
    frequency, admittance = _check_sweep(frequency_hz, y11)
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"),
                           z=(1 / admittance).reshape(-1, 1, 1), name="y11")
    port = network.y[:, 0, 0]
    l_h, q = inductance_and_q(network.f, port, at_hz)
    return InductorReading(l_h=l_h, q=q, srf_hz=self_resonance(network.f, port),
                           frequency_hz=frequency, y11=admittance, network=network)
