import argparse
import json
import sys
from dataclasses import fields
from pathlib import Path

from becket_coil import kit, spice
from becket_coil.inductor.geometry import CoilParams, GeometryError
from becket_coil.inductor.layout import build


def params_from_defines(pairs):
    known = {f.name for f in fields(CoilParams)}
    values = {}
    for pair in pairs:
        key, sep, text = pair.partition("=")
        if not sep or key not in known:
            raise GeometryError(f"-D {pair!r}: expected NAME=VALUE with NAME one of {', '.join(sorted(known))}")
        if key in ("shape", "shield", "shunt"):
            values[key] = text
            continue
        try:
            values[key] = int(text) if key == "turns" else float(text)
        except ValueError:
            raise GeometryError(f"-D {pair!r}: {text!r} is not a number") from None
    return CoilParams(**values)


def generate(params=CoilParams(), build_dir="build", name="ind_diff", kit_name=kit.DEFAULT_KIT):
    library, info = build(params, name, kit_name)
    schematic = spice.render("spice/ind_diff.spice.j2", name=name, params=params, links=info["links"])

    # nothing is written until every view exists in memory
    root = Path(build_dir)
    gds = root / "gds" / f"{name}.gds"
    record = root / "gds" / f"{name}.json"
    netlist = root / "spice" / f"{name}.spice"
    for path in (gds, record, netlist):
        path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(gds))
    record.write_text(json.dumps(info, indent=1) + "\n")
    netlist.write_text(schematic)
    return dict(gds=gds, json=record, spice=netlist, info=info)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the differential inductor and write its views")
    parser.add_argument("-D", dest="define", action="append", default=[], metavar="NAME=VALUE",
                        help="a generator parameter, such as -D turns=3")
    parser.add_argument("--build", default="build", help="folder that receives gds/ and spice/")
    parser.add_argument("--name", default="ind_diff")
    args = parser.parse_args(argv)
    try:
        params = params_from_defines(args.define)
        views = generate(params, args.build, args.name)
    except (GeometryError, kit.KitError) as error:
        print(f"ind_diff: {error}", file=sys.stderr)
        return 2
    info = views["info"]
    print(f"{views['gds']}: N = {params.turns}, W = {params.width} um, S = {params.spacing} um, "
          f"l_in = {params.inner} um, ODM = {info['odm_um']} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
