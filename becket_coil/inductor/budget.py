import argparse
import math
import sys

from scipy.optimize import brentq

from becket_coil.inductor.geometry import CoilParams, GeometryError
from becket_coil.inductor.layout import build
from becket_coil.inductor.model import Corner, coil_inductance, coil_model

CORNERS = (("tt", Corner("nom", 27)), ("tt_rchi_1v9_125", Corner("high", 125)))


def inner_for(turns, width, spacing, inductance):
    """The inner length, on the 10 nm grid, that gives the current-sheet inductance asked for."""
    def error(inner):
        return coil_inductance(CoilParams(turns=turns, width=width, spacing=spacing, inner=inner)) - inductance
    try:
        inner = brentq(error, 1.0, 5000.0)
    except ValueError:
        return None
    return round(inner / 0.02) * 0.02


def tank(model, frequency):
    """Differential parallel resistance of the coil at the frequency, in ohm."""
    omega = 2 * math.pi * frequency
    series = (omega * model.ls) ** 2 / model.rs
    return 1 / (1 / series + 1 / model.differential()["rf"])


def sweep(turns_list, widths, spacing, inductances, frequency=2.4e9):
    rows = []
    for inductance in inductances:
        for turns in turns_list:
            for width in widths:
                inner = inner_for(turns, width, spacing, inductance)
                if inner is None:
                    continue
                try:
                    info = build(CoilParams(turns=turns, width=width, spacing=spacing, inner=inner))[1]
                except GeometryError:
                    continue
                row = dict(ls_nh=inductance * 1e9, turns=turns, width=width, inner=inner, odm=info["odm_um"])
                for name, corner in CORNERS:
                    model = coil_model(info, corner, frequency)
                    row[name] = (model.rs, tank(model, frequency))
                row["cf_ff"] = model.differential()["cf"] * 1e15
                rows.append(row)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tank budget of coil sizes at one current-sheet inductance")
    parser.add_argument("--spacing", type=float, default=2.0)
    parser.add_argument("--inductance-nh", type=float, nargs="+", default=[2.0, 2.5])
    args = parser.parse_args(argv)
    rows = sweep((1, 2, 3), (10, 15, 20, 25, 30, 35, 40), args.spacing, [value * 1e-9 for value in args.inductance_nh])
    if not rows:
        print("budget: no size could be drawn", file=sys.stderr)
        return 1
    names = [name for name, _ in CORNERS]
    print("Differential parallel resistance Rd = (omega Ls)^2 / Rs in parallel with Rf, at 2.4 GHz, "
          f"S = {args.spacing:g} um")
    print(f"{'Ls nH':>6} {'N':>2} {'W um':>5} {'l_in um':>8} {'ODM um':>7} "
          + " ".join(f"{'Rs ' + name:>22} {'Rd ' + name:>22}" for name in names) + f" {'Cf fF':>6}")
    for row in rows:
        cells = " ".join(f"{row[name][0]:22.2f} {row[name][1]:22.0f}" for name in names)
        print(f"{row['ls_nh']:6.2f} {row['turns']:2d} {row['width']:5g} {row['inner']:8.2f} {row['odm']:7.1f} "
              f"{cells} {row['cf_ff']:6.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
