import math

import numpy as np

MU0 = 4e-7 * math.pi


def filaments(centres_um, width_um, thickness_um, across=40, layers=4):
    """Filaments of the cross-section through the middle of two opposite sides of the coil.

    Each turn appears twice, at -a and +a, carrying the turn current in opposite directions.
    Rows are (x, y, w, h, strip, sign) in um.
    """
    rows = []
    strips = []
    for centre in centres_um:
        for side, sign in ((-1, 1), (1, -1)):
            strip = len(strips)
            strips.append(sign)
            left = side * centre - width_um / 2
            for i in range(across):
                for j in range(layers):
                    rows.append((left + (i + 0.5) * width_um / across, (j + 0.5) * thickness_um / layers,
                                 width_um / across, thickness_um / layers, strip, sign))
    return np.array(rows), strips


def impedance_matrix(rows, sheet_ohm, thickness_um, frequency):
    """Per-unit-length R + j omega L of parallel rectangular filaments (2D partial inductance)."""
    x, y, w, h = (rows[:, k] * 1e-6 for k in range(4))
    distance = np.hypot(x[:, None] - x[None, :], y[:, None] - y[None, :])
    # a rectangle's geometric mean distance to itself is 0.2235 (w + h)
    np.fill_diagonal(distance, 0.2235 * (w + h))
    inductance = -MU0 / (2 * math.pi) * np.log(distance)
    resistance = sheet_ohm * thickness_um * 1e-6 / (w * h)
    return np.diag(resistance) + 2j * math.pi * frequency * inductance, resistance


def filament_factor(centres_um, width_um, thickness_um, sheet_ohm, frequency, across=40, layers=4):
    """AC over DC resistance of the turns, every turn carrying the same current."""
    if frequency <= 0 or width_um <= 0 or thickness_um <= 0 or not centres_um:
        raise ValueError("the filament model needs a positive frequency, width, thickness and one turn at least")
    rows, strips = filaments(centres_um, width_um, thickness_um, across, layers)
    count, nstrips = len(rows), len(strips)
    impedance, resistance = impedance_matrix(rows, sheet_ohm, thickness_um, frequency)
    strip = rows[:, 4].astype(int)

    # filaments of a strip share one voltage drop, and each strip carries its turn's current
    system = np.zeros((count + nstrips, count + nstrips), complex)
    system[:count, :count] = impedance
    system[np.arange(count), count + strip] = -1
    for index, sign in enumerate(strips):
        system[count + index, :count] = strip == index
    target = np.zeros(count + nstrips, complex)
    target[count:] = strips
    current = np.linalg.solve(system, target)[:count]

    uniform = rows[:, 5] * rows[:, 2] * rows[:, 3] / (width_um * thickness_um)
    return float(np.sum(resistance * np.abs(current) ** 2) / np.sum(resistance * uniform ** 2))
