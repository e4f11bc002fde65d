import math

import pytest

from becket_coil.inductor.crowding import filament_factor, filaments, impedance_matrix
from becket_coil.spice import run_ngspice


def test_direct_current_is_uniform():
    assert filament_factor([152, 120], 30, 1.26, 0.0275, 1e6) == pytest.approx(1.0, abs=1e-4)


def test_factor_grows_with_frequency_and_with_a_neighbour():
    low, high = (filament_factor([152, 120], 30, 1.26, 0.0275, f) for f in (1e9, 2.4e9))
    assert 1 < low < high
    assert filament_factor([152], 30, 1.26, 0.0275, 2.4e9) < high


def test_bad_input_is_refused():
    for args in (([152], 30, 1.26, 0.0275, 0), ([], 30, 1.26, 0.0275, 1e9), ([152], -30, 1.26, 0.0275, 1e9)):
        with pytest.raises(ValueError):
            filament_factor(*args)


def test_solver_against_ngspice(tmp_path):
    # one turn, both sides, four filaments across each: the same network as coupled inductors in ngspice
    centres, width, thickness, sheet, frequency = [100], 30, 1.26, 0.0275, 2.4e9
    rows, strips = filaments(centres, width, thickness, across=4, layers=1)
    impedance, resistance = impedance_matrix(rows, sheet, thickness, frequency)
    inductance = impedance.imag / (2 * math.pi * frequency)
    lines = ["* filaments of one turn as coupled inductors"]
    for index, row in enumerate(rows):
        top = "a" if row[4] == 0 else "c"
        lines += [f"r{index} {top} m{index} {resistance[index]:.9e}", f"l{index} m{index} 0 {inductance[index, index]:.9e}"]
    count = len(rows)
    for i in range(count):
        for j in range(i + 1, count):
            coupling = inductance[i, j] / math.sqrt(inductance[i, i] * inductance[j, j])
            lines.append(f"k{i}_{j} l{i} l{j} {coupling:.12f}")
    lines += ["i1 c a dc 0 ac 1", ".control", "set num_threads=1", f"ac lin 1 {frequency} {frequency}",
              "print real(v(a)-v(c))", ".endc", ".end", ""]
    log = run_ngspice("\n".join(lines), tmp_path)
    real = float(log.split("real(v(a)-v(c)) =")[1].split()[0].rstrip(","))
    direct = 2 * sheet / (width * 1e-6)
    assert real / direct == pytest.approx(filament_factor(centres, width, thickness, sheet, frequency, 4, 1), rel=2e-3)
    assert real / direct > 1.01
