import argparse
import math
import sys

from scipy.optimize import brentq

from becket_coil.inductor.geometry import CoilParams, GeometryError
from becket_coil.inductor.layout import build
from becket_coil.inductor.model import Corner, coil_inductance, coil_model

CORNERS = (("tt", Corner("nom", 27)), ("tt_rchi_1v9_125", Corner("high", 125)))


INNER_STEP = 0.02  # um, twice the 5 nm grid as the generator needs
INNER_RANGE = (1.0, 5000.0)  # um


def inner_for(turns, width, spacing, inductance):
    """The inner length, on a 20 nm step, that gives the current-sheet inductance asked for."""
    def error(inner):
        return coil_inductance(CoilParams(turns=turns, width=width, spacing=spacing, inner=inner)) - inductance
    try:
        inner = brentq(error, *INNER_RANGE)
    except ValueError:
        return None
    return round(round(inner / INNER_STEP) * INNER_STEP, 3)


def tank(model, frequency):
    """Differential parallel resistance of the coil at the frequency, in ohm."""
    omega = 2 * math.pi * frequency
    series = (omega * model.ls) ** 2 / model.rs
    return 1 / (1 / series + 1 / model.differential()["rf"])


def sweep(turns_list, widths, spacing, inductances, frequency=2.4e9):
    """Rows of the sizes that can be drawn, and (size, reason) of those that can't."""
    rows, dropped = [], []
    for inductance in inductances:
        for turns in turns_list:
            for width in widths:
                size = dict(ls_nh=inductance * 1e9, turns=turns, width=width)
                inner = inner_for(turns, width, spacing, inductance)
                if inner is None:
                    dropped.append((size, f"no inner length from {INNER_RANGE[0]:g} um to {INNER_RANGE[1]:g} um "
                                          "gives this inductance"))
                    continue
                try:
                    info = build(CoilParams(turns=turns, width=width, spacing=spacing, inner=inner))[1]
                except GeometryError as error:
                    dropped.append((size, str(error)))
                    continue
                row = dict(ls_nh=inductance * 1e9, turns=turns, width=width, inner=inner, odm=info["odm_um"])
                for name, corner in CORNERS:
                    model = coil_model(info, corner, frequency)
                    row[name] = (model.rs, tank(model, frequency))
                row["cf_ff"] = model.differential()["cf"] * 1e15
                rows.append(row)
    return rows, dropped


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tank budget of coil sizes at one current-sheet inductance")
    parser.add_argument("--spacing", type=float, default=2.0)
    parser.add_argument("--inductance-nh", type=float, nargs="+", default=[2.0, 2.5])
    args = parser.parse_args(argv)
    rows, dropped = sweep((1, 2, 3), (10, 15, 20, 25, 30, 35, 40), args.spacing,
                          [value * 1e-9 for value in args.inductance_nh])
    for size, reason in dropped:
        print(f"budget: Ls {size['ls_nh']:.2f} nH, N {size['turns']}, W {size['width']:g} um is not drawn: {reason}")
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
