import json
import math
import os
import sys
from pathlib import Path

from becket_coil.inductor.merge import MergeError, merge, winding_capacitance
from becket_coil.inductor.model import Corner, crowding_onset
from becket_coil.inductor.yparams import YParamError, ac_y11, reading
from becket_coil.spice import SpiceError

GEOMETRY = Path("build/gds/ind_diff.json")
RES_CORNERS = {"high": "high", "low": "low", "nom": "nom", "typ": "nom", "": "nom"}


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise MergeError(f"${name} is not set; the ind bench runs under signoff")
    return value


def main():
    res = environment("SIGNOFF_RES")
    if res not in RES_CORNERS:
        raise MergeError(f"SIGNOFF_RES = {res!r} is not a resistor corner")
    corner = Corner(RES_CORNERS[res], float(environment("SIGNOFF_TEMP")))
    workdir = Path(environment("SIGNOFF_DIR"))
    extracted = Path(environment("SIGNOFF_NETLIST")).read_text()
    header = Path(environment("SIGNOFF_HEADER"))
    info = json.loads(GEOMETRY.read_text())

    merged, model = merge(extracted, info, corner)
    (workdir / "merged.spice").write_text(merged)
    circuit = "\n".join([f".include {header}", f".include {workdir / 'merged.spice'}",
                         "xcoil p ct 0 0 ind_diff"])
    frequency, y11 = ac_y11(circuit, "p", workdir)
    measured = reading(frequency, y11)

    l_closed, q_closed = model.l_q()
    differential = model.differential()
    figures = {
        "srf_ghz": measured.srf_hz / 1e9,
        "q_2g4": measured.q,
        "l_err_pct": abs(measured.l_h - l_closed) / l_closed * 100,
        "q_err_pct": abs(measured.q - q_closed) / q_closed * 100,
        "c_ratio": winding_capacitance(extracted, {"p": "p", "n": "n"}, "vss") / differential["cf"],
        "l_2g4_nh": measured.l_h * 1e9,
        "l_closed_nh": l_closed * 1e9,
        "q_closed": q_closed,
        "ls_nh": model.ls * 1e9,
        "q_bare": 2 * math.pi * model.frequency * model.ls / model.rs,
        "rs_ohm": model.rs,
        "cf_ff": differential["cf"] * 1e15,
        "rf_ohm": differential["rf"],
        "crowding_onset_ghz": crowding_onset(info["params"]["width"], info["params"]["spacing"],
                                             model.rsh_met5) / 1e9,
        "crowding_factor": model.crowding_met5,
        "ac_factor": model.skin_met5,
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
