import argparse
import itertools
import sys
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from becket_coil.inductor.geometry import CoilParams, GeometryError, draw
from becket_coil.inductor.model import Corner, coil_inductance
from becket_coil.inductor.segmented import SegmentError, segmented_model
from becket_coil.inductor.yparams import YParamError, self_resonance

CORNERS = (("tt", Corner("nom", 27)), ("tt_rchi_1v9_125", Corner("high", 125)))
FREQUENCIES = (2.4e9, 2.03e9)  # the centre of the range, and its low end at the worst corner
SRF_LIMIT = 4.8e9  # ind_srf
SRF_AIM = 1.1 * SRF_LIMIT
LS_LIMIT = 2.5e-9  # current sheet
INNER_STEP = 0.02  # um, twice the 5 nm grid as the generator needs
INNER_RANGE = (1.0, 5000.0)  # um
SWEEP = np.arange(0.5e9, 20.01e9, 0.5e9)


def inner_for(turns, width, spacing, inductance):
    """The inner length, on a 20 nm step, that gives the current-sheet inductance asked for."""
    def error(inner):
        return coil_inductance(CoilParams(turns=turns, width=width, spacing=spacing, inner=inner)) - inductance
    try:
        inner = brentq(error, *INNER_RANGE)
    except ValueError:
        return None
    return round(round(inner / INNER_STEP) * INNER_STEP, 3)


def single_ended_resonance(model):
    """Self-resonance as the ind testbench reads it: Y11 with port n grounded and the tap open.

    A coarse sweep finds the crossing of Im Y11, and a sweep of 10 MHz steps inside that step reads it
    the way the testbench reads its own 100 MHz sweep.
    """
    coarse = np.array([model.admittance(f) for f in SWEEP])
    try:
        found = self_resonance(SWEEP, coarse)
    except YParamError:
        return None
    index = int(np.searchsorted(SWEEP, found))
    fine = np.linspace(SWEEP[max(index - 1, 0)], SWEEP[min(index, len(SWEEP) - 1)], 51)
    return self_resonance(fine, np.array([model.admittance(f) for f in fine]))


@dataclass
class Option:
    shield: str
    shunt: str

    @property
    def name(self):
        return "+".join(part for part in (self.shunt and f"{self.shunt} shunt", self.shield and f"{self.shield} shield")
                        if part) or "plain"


def evaluate(params):
    """Budget figures of one coil: its drawing, parallel resistance at each corner and frequency, and SRF."""
    info = draw(params).info
    row = dict(params=params, odm=info["odm_um"], ls_sheet=coil_inductance(params))
    for name, corner in CORNERS:
        for frequency in FREQUENCIES:
            model = segmented_model(info, corner, frequency)
            row[(name, frequency)] = model.parallel_resistance(frequency)
            if frequency == FREQUENCIES[0]:
                row[(name, "q")] = model.l_q()[1]
                if name == CORNERS[0][0]:
                    row["ls"] = model.total_inductance()
                    row["srf"] = single_ended_resonance(model)
    return row


def sweep(options, turns_list, widths, spacing, inductances):
    """Rows of the sizes that can be drawn, and (size, reason) of those that can't."""
    rows, dropped = [], []
    for option, inductance, turns, width in itertools.product(options, inductances, turns_list, widths):
        size = dict(option=option.name, ls_nh=inductance * 1e9, turns=turns, width=width)
        inner = inner_for(turns, width, spacing, inductance)
        if inner is None:
            dropped.append((size, f"no inner length from {INNER_RANGE[0]:g} um to {INNER_RANGE[1]:g} um "
                                  "gives this inductance"))
            continue
        params = CoilParams(turns=turns, width=width, spacing=spacing, inner=inner, shield=option.shield,
                            shunt=option.shunt)
        try:
            row = evaluate(params)
        except (GeometryError, SegmentError) as error:
            dropped.append((size, str(error)))
            continue
        row.update(size)
        rows.append(row)
    return rows, dropped


def choose(rows):
    """The row of the largest parallel resistance at the worst point among those inside the limits."""
    worst = (CORNERS[1][0], FREQUENCIES[1])
    allowed = [row for row in rows if row["srf"] is not None and row["srf"] >= SRF_LIMIT
               and row["ls_sheet"] <= LS_LIMIT * (1 + 1e-3)]
    if not allowed:
        return None
    return max(allowed, key=lambda row: row[worst])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tank budget of coil sizes and options")
    parser.add_argument("--spacing", type=float, default=2.0)
    parser.add_argument("--inductance-nh", type=float, nargs="+", default=[2.0, 2.25, 2.5])
    parser.add_argument("--turns", type=int, nargs="+", default=[1, 2, 3])
    parser.add_argument("--width", type=float, nargs="+", default=[20, 30, 40])
    parser.add_argument("--option", nargs="+", default=["plain", "shunt", "shield", "shunt+shield"],
                        choices=["plain", "shunt", "shield", "shunt+shield"])
    args = parser.parse_args(argv)
    kinds = {"plain": Option("", ""), "shunt": Option("", "met4"), "shield": Option("li", ""),
             "shunt+shield": Option("li", "met4")}
    rows, dropped = sweep([kinds[name] for name in args.option], args.turns, args.width, args.spacing,
                          [value * 1e-9 for value in args.inductance_nh])
    for size, reason in dropped:
        print(f"budget: {size['option']}, Ls {size['ls_nh']:.2f} nH, N {size['turns']}, W {size['width']:g} um "
              f"is not drawn: {reason}")
    if not rows:
        print("budget: no size could be drawn", file=sys.stderr)
        return 1

    print("Differential parallel resistance of the coil, centre tap grounded, from the segmented model; "
          f"S = {args.spacing:g} um. SRF with port n grounded, as the ind testbench reads it.")
    columns = [(name, frequency) for name, _ in CORNERS for frequency in FREQUENCIES]
    print(f"{'option':<18} {'Ls nH':>5} {'N':>2} {'W um':>5} {'l_in um':>8} {'ODM um':>7} {'L nH':>6} "
          + " ".join(f"{'Rd ' + name + ' ' + format(frequency / 1e9, '.2f'):>24}" for name, frequency in columns)
          + f" {'Q tt':>5} {'SRF GHz':>8}")
    for row in rows:
        srf = f"{row['srf'] / 1e9:8.2f}" if row["srf"] else f"{'> 20':>8}"
        print(f"{row['option']:<18} {row['ls_nh']:5.2f} {row['turns']:2d} {row['width']:5g} "
              f"{row['params'].inner:8.2f} {row['odm']:7.1f} {row['ls'] * 1e9:6.3f} "
              + " ".join(f"{row[column]:24.0f}" for column in columns)
              + f" {row[(CORNERS[0][0], 'q')]:5.2f} {srf}")
    best = choose(rows)
    if best is None:
        print("budget: no size keeps the self-resonance at 4.8 GHz or more")
        return 1
    aim = "above" if best["srf"] >= SRF_AIM else "below"
    print(f"largest Rd at {CORNERS[1][0]} and {FREQUENCIES[1] / 1e9:.2f} GHz with SRF >= {SRF_LIMIT / 1e9:.1f} GHz "
          f"and Ls <= {LS_LIMIT * 1e9:.1f} nH: {best['option']}, N {best['turns']}, W {best['width']:g} um, "
          f"l_in {best['params'].inner:g} um, Rd {best[(CORNERS[1][0], FREQUENCIES[1])]:.0f} ohm, "
          f"SRF {best['srf'] / 1e9:.2f} GHz ({aim} the 10% aim of {SRF_AIM / 1e9:.2f} GHz)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
