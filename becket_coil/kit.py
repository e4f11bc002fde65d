import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

DEFAULT_KIT = "sky130A"


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; point it at the folder that holds the sky130A kit")
    path = Path(root)
    if not path.is_dir():
        raise KitError(f"PDK_ROOT={root} is not a folder")
    return path


def kit_dir(kit=DEFAULT_KIT):
    path = pdk_root() / kit
    if not (path / "libs.tech").is_dir():
        raise KitError(f"kit {kit!r} is not installed under {pdk_root()} (no libs.tech folder)")
    return path


def kit_file(kit, *parts):
    path = kit_dir(kit).joinpath("libs.tech", *parts)
    if not path.is_file():
        raise KitError(f"kit file {path} is missing")
    return path


def drc_deck(kit=DEFAULT_KIT):
    return kit_file(kit, "klayout", "drc", f"{kit}_mr.drc")


def magic_tech(kit=DEFAULT_KIT):
    return kit_file(kit, "magic", f"{kit}.tech")


def magic_rc(kit=DEFAULT_KIT):
    return kit_file(kit, "magic", f"{kit}.magicrc")


def model_library(kit=DEFAULT_KIT):
    return kit_file(kit, "combined", "sky130.lib.spice")


# RULE DECK
_OUTPUT = re.compile(r'\.output\(\s*"([^"]+)"\s*,\s*"([^"]*)"\s*\)')
_VALUE = re.compile(r":\s*([0-9]*\.?[0-9]+)\s*um(²)?\s*$")
_GRID = re.compile(r"\bm5\.ongrid\(\s*([0-9.]+)\s*\)")


@lru_cache(maxsize=None)
def _deck_rules(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        match = _OUTPUT.search(line)
        if not match:
            continue
        name, message = match.groups()
        value = _VALUE.search(message)
        if value:
            values.setdefault(name, set()).add(float(value.group(1)))
    return values


def rule(name, kit=DEFAULT_KIT):
    """One rule value in um (um2 for areas) from the kit's KLayout deck."""
    values = _deck_rules(str(drc_deck(kit))).get(name)
    if not values:
        raise KitError(f"rule {name} is not in {drc_deck(kit)}")
    if len(values) > 1:
        raise KitError(f"rule {name} has several values in {drc_deck(kit)}: {sorted(values)}")
    return next(iter(values))


def grid(kit=DEFAULT_KIT):
    match = _GRID.search(drc_deck(kit).read_text())
    if not match:
        raise KitError(f"no manufacturing grid (m5.ongrid) in {drc_deck(kit)}")
    return float(match.group(1))


@dataclass(frozen=True)
class MetalRules:
    grid: float
    met5_width: float
    met5_space: float
    met5_area: float
    met4_width: float
    met4_space: float
    met4_wide_space: float
    via4_size: float
    via4_space: float
    via4_met4_enclosure: float
    via4_met5_enclosure: float


@dataclass(frozen=True)
class RingRules:
    tap_width: float
    tap_space: float
    psdm_width: float
    psdm_space: float
    licon_size: float
    licon_space: float
    li_width: float
    li_space: float
    li_licon_enclosure: float
    mcon_size: float
    mcon_space: float
    met1_width: float
    met1_space: float
    met1_mcon_enclosure: float
    tap_licon_enclosure: float
    psdm_tap_enclosure: float


def metal_rules(kit=DEFAULT_KIT):
    return MetalRules(
        grid=grid(kit),
        met5_width=rule("m5.1", kit),
        met5_space=rule("m5.2", kit),
        met5_area=rule("m5.4", kit),
        met4_width=rule("m4.1", kit),
        met4_space=rule("m4.2", kit),
        met4_wide_space=rule("m4.5ab", kit),
        via4_size=rule("via4.1_a", kit),
        via4_space=rule("via4.2", kit),
        via4_met4_enclosure=rule("via4.4", kit),
        via4_met5_enclosure=rule("m5.3", kit),
    )


def ring_rules(kit=DEFAULT_KIT):
    return RingRules(
        tap_width=rule("difftap.1_c", kit),
        tap_space=rule("difftap.3", kit),
        psdm_width=rule("psdm.2", kit),
        psdm_space=rule("psdm.1", kit),
        licon_size=rule("licon.3", kit),
        licon_space=rule("licon.2", kit),
        li_width=rule("li.1", kit),
        li_space=rule("li.3", kit),
        li_licon_enclosure=rule("li.5", kit),
        mcon_size=rule("ct.1_a", kit),
        mcon_space=rule("ct.2", kit),
        met1_width=rule("m1.1", kit),
        met1_space=rule("m1.2", kit),
        met1_mcon_enclosure=rule("m1.5", kit),
        tap_licon_enclosure=_magic_value(_TAP_LICON, kit),
        psdm_tap_enclosure=_magic_value(_PSDM_TAP, kit),
    )


# MAGIC TECHNOLOGY FILE
# The KLayout deck lacks licon.7 and the implant enclosure of tap, so both come from Magic's
# DRC section and its GDS output rules, where they are written in nm.
_TAP_LICON = re.compile(r"^\s*surround\s+psc/a\s+\*psd\S*\s+(\d+)\s+directional", re.M)
_PSDM_TAP = re.compile(r"^\s*bloat-or\s+allpactivetap\s+\*\s+(\d+)\b", re.M)


def _magic_value(pattern, kit):
    text = magic_tech(kit).read_text()
    match = pattern.search(text)
    if not match:
        raise KitError(f"{magic_tech(kit)} has no line matching {pattern.pattern!r}")
    return int(match.group(1)) / 1000.0
