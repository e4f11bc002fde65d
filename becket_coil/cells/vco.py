import argparse
import math
import re
import sys
from dataclasses import asdict, dataclass, fields
from pathlib import Path

from becket_coil import kit, spice
from becket_coil.cells import devices

CELLS = ("nmos_xpair", "cap_bank", "varactor", "ptat_bias", "pmos_mirror", "amp_loop", "vco_core")
LEAF_SCHEMATICS = ("nmos_xpair", "cap_bank", "varactor")  # cells laid out so far, each with its own netlist for LVS


OPTIONAL = ("loop_ptat",)  # may be zero
RUN_FINGER = 5.0  # um, finger of the tail's run switch
SIGNOFF_BITS = 4  # the benches and vco_core's ports in signoff/vco.toml carry code0 to code3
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
    fixed_units: int = 4  # fixed MIMs on each tank node
    fixed_w: float = 15.57  # side of each fixed MIM, um
    unit_w: float = 7.4  # side of a unit MIM of the bank
    switch_w: float = 64.0  # bottom-plate switch width of one unit, um
    switch_l: float = 0.15
    switch_finger: float = 4.0
    pullup_w: float = 0.42  # off-state pull-up of a bit and its enable, one finger each
    pullup_l: float = 2.0
    enable_l: float = 0.15
    var_w: float = 2.0  # varactor finger
    var_l: float = 0.5
    var_fingers: int = 35

    # PTAT reference
    pnp_ratio: int = 8
    r1_w: float = 1.41
    r1_l: float = 7.735  # the resistance of 1 um by 5.4 um at a drawable width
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
    steal_l: float = 0.5  # length of the steal mirror, whose node carries nanoamps at the weak corners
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


def _render(params, cells, kit_name):
    def mos(model, width, length, fingers=1):
        return devices.mos(model, width, length, fingers, kit_name)

    text = spice.render("spice/vco_core.spice.j2", v=params, cells=cells, run_finger=RUN_FINGER, mos=mos)
    try:
        devices.check_netlist(text, kit_name)
    except devices.SizeError as error:
        raise VcoError(str(error)) from None
    return text


def schematic(coil, params=VcoParams(), kit_name=kit.DEFAULT_KIT):
    """The vco_core netlist: every cell's subcircuit and the coil's, ready for signoff."""
    check(params)
    if not COIL_PORTS.search(coil):
        raise VcoError("the coil netlist does not hold .subckt ind_diff p ct n vss through .ends ind_diff")
    return _render(params, CELLS, kit_name) + "\n" + coil.strip() + "\n"


def cell_schematic(cell, params=VcoParams(), kit_name=kit.DEFAULT_KIT):
    """One cell's subcircuit alone, for the cell's own LVS."""
    if cell not in CELLS or cell == "vco_core":
        raise VcoError(f"{cell} is not a leaf cell of vco_core ({', '.join(CELLS[:-1])})")
    return _render(check(params), (cell,), kit_name)


def params_from_defines(pairs):
    known = {item.name: item.type for item in fields(VcoParams)}
    values = {}
    for pair in pairs:
        key, sep, text = pair.partition("=")
        if not sep or key not in known:
            raise VcoError(f"-D {pair!r}: expected NAME=VALUE with NAME one of {', '.join(sorted(known))}")
        if key in values:
            raise VcoError(f"-D {pair!r}: {key} is given more than once")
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
    target = root / "spice" / "vco_core.spice"
    leaves = {cell: root / "spice" / f"{cell}.spice" for cell in LEAF_SCHEMATICS}
    # a refused size must not leave the last good netlist behind for signoff to pick up
    for path in (target, *leaves.values()):
        path.unlink(missing_ok=True)
    try:
        params = check(params_from_defines(args.define))
        if params.bits != SIGNOFF_BITS:
            raise VcoError(f"bits = {params.bits} gives vco_core the ports code0 to code{params.bits - 1}, but "
                           f"the benches and signoff/vco.toml are written for code0 to code{SIGNOFF_BITS - 1}")
        if not coil.is_file():
            raise VcoError(f"{coil} is missing; draw the coil first")
        try:
            text = schematic(coil.read_text(), params)
        except VcoError as error:
            raise VcoError(f"{coil}: {error}" if "coil netlist" in str(error) else str(error)) from None
        cells = {cell: cell_schematic(cell, params) for cell in leaves}
    except (VcoError, kit.KitError) as error:
        print(f"vco_core: {error}", file=sys.stderr)
        return 2
    target.write_text(text)
    for cell, path in leaves.items():
        path.write_text(cells[cell])
    print(f"{target}: {', '.join(f'{k}={v}' for k, v in asdict(params).items() if k in ('pair_w', 'tail_ratio', 'fixed_w', 'unit_w'))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
