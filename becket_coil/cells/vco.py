import argparse
import math
import re
import sys
from dataclasses import asdict, dataclass, fields
from pathlib import Path

from becket_coil import spice

CELLS = ("nmos_xpair", "cap_bank", "varactor", "ptat_bias", "pmos_mirror", "amp_loop", "vco_core")


OPTIONAL = ("loop_ptat",)  # may be zero
RUN_FINGER = 5.0  # um, finger of the tail's run switch
COIL_PORTS = re.compile(r"^\.subckt\s+ind_diff\s+p\s+ct\s+n\s+vss\s*$.*^\.ends\s+ind_diff\s*$", re.M | re.S | re.I)


class VcoError(ValueError):
    pass


@dataclass(frozen=True)
class VcoParams:
    # cross-coupled pair, per device
    pair_w: float = 60.0  # um
    pair_l: float = 0.15
    pair_nf: int = 12

    # tank capacitance
    bits: int = 4
    fixed_w: float = 32.0  # side of the fixed MIM on each tank node, um
    unit_w: float = 7.2  # side of a unit MIM of the bank
    switch_w: float = 64.0  # bottom-plate switch width of one unit, um
    switch_l: float = 0.15
    switch_finger: float = 4.0
    var_w: float = 2.0  # varactor finger
    var_l: float = 0.5
    var_fingers: int = 35

    # PTAT reference
    pnp_ratio: int = 8
    r1_w: float = 1.0
    r1_l: float = 5.4
    r2_w: float = 0.35
    r2_l: float = 22.75
    core_n_w: float = 20.0
    core_p_w: float = 8.0
    core_l: float = 1.0

    # tail mirror: reference into nd, copied sink_ratio-fold to g, then tail_ratio-fold to the tap
    sink_w: float = 2.0
    sink_l: float = 1.0
    sink_ratio: int = 4
    tail_w: float = 4.0
    tail_l: float = 0.5
    tail_ratio: int = 104
    tail_ptat: float = 1.0  # PTAT units in the tail reference
    tail_ctat: float = 0.75  # CTAT units
    loop_ptat: float = 0.0  # PTAT units beside one CTAT unit in the loop's bias
    run_w: float = 200.0

    # amplitude loop
    follower_w: float = 10.0
    follower_l: float = 0.5
    hold_w: float = 10.0  # MIM side, 0.2 pF
    replica_w: float = 22.0  # MIM side, 1 pF
    rset_w: float = 0.35
    rset_l: float = 4.4
    detector_sink_w: float = 4.0
    steer_tail_w: float = 4.0
    filter_r_w: float = 0.35
    filter_r_l: float = 4.4  # about 30 kohm
    filter_c_w: float = 9.9  # MIM side of the differential filter capacitor, 0.2 pF
    zero_r_l: float = 1.3  # about 9 kohm on each side of it
    steer_w: float = 4.0
    steer_l: float = 0.5
    steer_mirror_w: float = 6.0  # the steered current is copied at steer_mirror_w / 4
    steal_ratio: int = 1


def check(params):
    for item in fields(params):
        value = getattr(params, item.name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0 or (
                value == 0 and item.name not in OPTIONAL):
            least = "zero or more" if item.name in OPTIONAL else "a positive number"
            raise VcoError(f"{item.name} must be {least}, not {value!r}")
        if not math.isfinite(value):
            raise VcoError(f"{item.name} must be a finite number, not {value!r}")
        if item.type is int and not isinstance(value, int):
            raise VcoError(f"{item.name} must be a whole number, not {value!r}")
    if params.bits > 6:
        raise VcoError(f"bits = {params.bits} draws {2 ** params.bits - 1} units a side; at most 6 bits are built")
    # the template truncates nf, so a width that is not a whole number of fingers would widen every finger
    fingers = int(params.switch_w / params.switch_finger)
    if not math.isclose(fingers * params.switch_finger, params.switch_w):
        raise VcoError(f"switch_w = {params.switch_w} um is not a whole number of switch_finger = "
                       f"{params.switch_finger} um fingers")
    fingers = int(params.run_w / RUN_FINGER)
    if fingers < 1 or not math.isclose(fingers * RUN_FINGER, params.run_w):
        raise VcoError(f"run_w = {params.run_w} um is not a whole number of {RUN_FINGER:g} um fingers")
    return params


def schematic(params=VcoParams(), coil=""):
    """The vco_core netlist: every cell's subcircuit and the coil's, ready for signoff."""
    check(params)
    text = spice.render("spice/vco_core.spice.j2", v=params, cells=CELLS, run_finger=RUN_FINGER)
    return text + "\n" + coil.strip() + "\n"


def params_from_defines(pairs):
    known = {item.name: item.type for item in fields(VcoParams)}
    values = {}
    for pair in pairs:
        key, sep, text = pair.partition("=")
        if not sep or key not in known:
            raise VcoError(f"-D {pair!r}: expected NAME=VALUE with NAME one of {', '.join(sorted(known))}")
        try:
            values[key] = int(text) if known[key] is int else float(text)
        except ValueError:
            kind = "whole number" if known[key] is int else "number"
            raise VcoError(f"-D {pair!r}: {text!r} is not a {kind}") from None
    return VcoParams(**values)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the vco_core schematic")
    parser.add_argument("-D", dest="define", action="append", default=[], metavar="NAME=VALUE")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    root = Path(args.build)
    coil = root / "spice" / "ind_diff.spice"
    try:
        params = params_from_defines(args.define)
        if not coil.is_file():
            raise VcoError(f"{coil} is missing; draw the coil first")
        coil_text = coil.read_text()
        if not COIL_PORTS.search(coil_text):
            raise VcoError(f"{coil} does not hold .subckt ind_diff p ct n vss through .ends ind_diff")
        text = schematic(params, coil_text)
    except VcoError as error:
        print(f"vco_core: {error}", file=sys.stderr)
        return 2
    target = root / "spice" / "vco_core.spice"
    target.write_text(text)
    print(f"{target}: {', '.join(f'{k}={v}' for k, v in asdict(params).items() if k in ('pair_w', 'tail_ratio', 'fixed_w', 'unit_w'))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
