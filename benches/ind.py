import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from becket_coil.inductor.merge import MergeError, merge, winding_capacitance
from becket_coil.inductor.model import Corner, coil_inductance, coil_model, crowding_onset, segment_voltages
from becket_coil.inductor.geometry import CoilParams
from becket_coil.inductor.segmented import HALVES
from becket_coil.inductor.yparams import YParamError, ac_differential, ac_y11, reading, self_resonance
from becket_coil.spice import SpiceError

GEOMETRY = Path("build/gds/ind_diff.json")
RES_CORNERS = {"high": "high", "low": "low", "nom": "nom", "typ": "nom", "": "nom"}
TANK = 1.8e-12  # F across the ports, a fixed tank to show where the coil's capacitance lands
TANK_SWEEP = (1.0e9, 4.0e9, 301)


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise MergeError(f"${name} is not set; the ind bench runs under signoff")
    return value


def closed_resonance(admittance, start, stop, points):
    frequency = np.linspace(start, stop, points)
    return self_resonance(frequency, np.array([admittance(f) for f in frequency]))


def main():
    res = environment("SIGNOFF_RES")
    if res not in RES_CORNERS:
        raise MergeError(f"SIGNOFF_RES = {res!r} is not a resistor corner")
    corner = Corner(RES_CORNERS[res], float(environment("SIGNOFF_TEMP")))
    workdir = Path(environment("SIGNOFF_DIR"))
    extracted = Path(environment("SIGNOFF_NETLIST")).read_text()
    header = Path(environment("SIGNOFF_HEADER"))
    info = json.loads(GEOMETRY.read_text())

    merged, model, chain = merge(extracted, info, corner)
    (workdir / "merged.spice").write_text(merged)
    groups = {half: [chain.nodes[net] for net in model.segments[half]] for half in HALVES}
    voltages = {chain.nodes[net]: value for net, value in segment_voltages(info).items() if net in chain.nodes}
    winding = winding_capacitance(extracted, groups, "vss", voltages)
    include = [f".include {header}", f".include {workdir / 'merged.spice'}"]

    # Y11 with port n grounded, the differential admittance, and the coil across a fixed tank
    frequency, y11 = ac_y11("\n".join(include + ["xcoil p ct 0 0 ind_diff"]), "p", workdir / "single")
    measured = reading(frequency, y11)
    frequency, ydiff = ac_differential("\n".join(include + ["xcoil p ct n 0 ind_diff"]), ("p", "n"),
                                       workdir / "differential")
    differential = self_resonance(frequency, ydiff)
    frequency, ytank = ac_differential("\n".join(include + ["xcoil p 0 n 0 ind_diff", f"ctank p n {TANK:g}"]),
                                       ("p", "n"), workdir / "tank", *TANK_SWEEP)
    tank = self_resonance(frequency, ytank)

    lumped = coil_model(info, corner)
    l_closed, q_closed = model.l_q()
    l_lumped, q_lumped = lumped.l_q()
    figures = {
        "srf_ghz": measured.srf_hz / 1e9,
        "q_2g4": measured.q,
        "l_err_pct": abs(measured.l_h - l_lumped) / l_lumped * 100,
        "q_err_pct": abs(measured.q - q_lumped) / q_lumped * 100,
        "l_seg_err_pct": abs(measured.l_h - l_closed) / l_closed * 100,
        "q_seg_err_pct": abs(measured.q - q_closed) / q_closed * 100,
        "c_ratio": winding / lumped.differential()["cf"],
        "srf_diff_ghz": differential / 1e9,
        "l_2g4_nh": measured.l_h * 1e9,
        "l_closed_nh": l_closed * 1e9,
        "q_closed": q_closed,
        "l_lumped_nh": l_lumped * 1e9,
        "q_lumped": q_lumped,
        "ls_nh": model.total_inductance() * 1e9,
        "ls_sheet_nh": coil_inductance(CoilParams(**info["params"])) * 1e9,
        "q_bare": 2 * math.pi * model.frequency * model.total_inductance() / model.series_resistance(),
        "rs_ohm": model.series_resistance(),
        "cf_ff": lumped.differential()["cf"] * 1e15,
        "rf_ohm": lumped.differential()["rf"],
        "f_tank_ghz": tank / 1e9,
        "f_tank_closed_ghz": closed_resonance(
            lambda f: model.admittance(f, "differential", tank=TANK), *TANK_SWEEP) / 1e9,
        "f_tank_lumped_ghz": closed_resonance(
            lambda f: lumped.tank_admittance(f, TANK), *TANK_SWEEP) / 1e9,
        "crowding_onset_ghz": crowding_onset(info["params"]["width"], info["params"]["spacing"],
                                             lumped.rsh_met5) / 1e9,
        "crowding_factor": lumped.crowding_met5,
        "ac_factor": lumped.skin_met5,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MergeError, YParamError, SpiceError, OSError, ValueError) as error:
        print(f"ind: {error}", file=sys.stderr)
        sys.exit(1)
