import ast
import math
import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

DEFAULT_KIT = "sky130A"

GDS_LAYERS = {  # sky130 GDS layer and datatype
    "met5": (72, 20),
    "met5_label": (72, 5),
    "met5_pin": (72, 16),
    "met5_res": (72, 13),
    "met4": (71, 20),
    "via4": (71, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "mcon": (67, 44),
    "li": (67, 20),
    "licon": (66, 44),
    "tap": (65, 44),
    "psdm": (94, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "via3": (70, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "via2": (69, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via1": (68, 44),
    "li_label": (67, 5),
    "li_pin": (67, 16),
    "poly": (66, 20),
    "diff": (65, 20),
    "nwell": (64, 20),
    "nsdm": (93, 44),
    "npc": (95, 20),
    "capm": (89, 44),
}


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
    poly_contact_space: float  # from a gate contact to the tap


def metal_rules(kit=DEFAULT_KIT):
    return MetalRules(
        grid=grid(kit),
        met5_width=rule("m5.1", kit),
        met5_space=rule("m5.2", kit),
        met5_area=rule("m5.4", kit),
        met4_width=rule("m4.1", kit),
        met4_space=rule("m4.2", kit),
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
        poly_contact_space=max(_magic_value(_PC_DIFF, kit), _magic_value(_PC_PDIFF, kit)),
    )


@dataclass(frozen=True)
class WellRingRules:
    tap_width: float
    tap_space: float
    nsdm_width: float
    nsdm_space: float
    nwell_width: float
    nwell_space: float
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
    nsdm_tap_enclosure: float
    nwell_tap_enclosure: float
    ptap_nwell_space: float  # a p+ tap outside the well
    poly_contact_space: float


def well_ring_rules(kit=DEFAULT_KIT):
    contacts = ring_rules(kit)
    return WellRingRules(
        tap_width=contacts.tap_width,
        tap_space=contacts.tap_space,
        nsdm_width=rule("nsdm.2", kit),
        nsdm_space=rule("nsdm.1", kit),
        nwell_width=rule("nwell.1", kit),
        nwell_space=rule("nwell.2a", kit),
        licon_size=contacts.licon_size,
        licon_space=contacts.licon_space,
        li_width=contacts.li_width,
        li_space=contacts.li_space,
        li_licon_enclosure=contacts.li_licon_enclosure,
        mcon_size=contacts.mcon_size,
        mcon_space=contacts.mcon_space,
        met1_width=contacts.met1_width,
        met1_space=contacts.met1_space,
        met1_mcon_enclosure=contacts.met1_mcon_enclosure,
        tap_licon_enclosure=_magic_value(_NTAP_LICON, kit),
        nsdm_tap_enclosure=_magic_value(_NSDM_TAP, kit),
        nwell_tap_enclosure=_magic_value(_NWELL_NTAP, kit),
        ptap_nwell_space=_magic_value(_PTAP_NWELL, kit),
        poly_contact_space=_magic_value(_PC_DIFF, kit),
    )


# ROUTING LAYERS
@dataclass(frozen=True)
class Metal:
    name: str
    width: float
    space: float
    wide_space: float
    wide_width: float  # past which wide_space holds
    area: float


@dataclass(frozen=True)
class Cut:
    name: str
    size: float
    space: float
    below: float  # enclosure by the layer below, on every side
    below_end: float  # on two opposite sides at least
    above: float
    above_end: float
    border: float  # Magic draws a contact as its cuts grown by this much

    @property
    def pitch(self):
        return self.size + self.space


@dataclass(frozen=True)
class RoutingRules:
    grid: float
    licon_border: float  # a tap contact is drawn as its cut grown by this much
    li: Metal
    met1: Metal
    met2: Metal
    met3: Metal
    met4: Metal
    met5: Metal
    mcon: Cut
    via1: Cut
    via2: Cut
    via3: Cut
    via4: Cut

    def metal(self, name):
        return getattr(self, name)

    def cut(self, below, above):
        """The cut between two adjacent layers of the stack, by their names."""
        for name in ("mcon", "via1", "via2", "via3", "via4"):
            if ROUTING_STACK[name] == (below, above):
                return getattr(self, name)
        raise KitError(f"no cut joins {below} and {above}")


ROUTING_STACK = {"mcon": ("li", "met1"), "via1": ("met1", "met2"), "via2": ("met2", "met3"),
                 "via3": ("met3", "met4"), "via4": ("met4", "met5")}
_WIDE = re.compile(r"min\.\s*([0-9.]+)\s*um\.m\d\s+spacing")


def _wide_width(name, kit):
    for line in drc_deck(kit).read_text().splitlines():
        match = _OUTPUT.search(line)
        if match and match.group(1) == name:
            width = _WIDE.search(match.group(2))
            if width:
                return float(width.group(1))
    raise KitError(f"rule {name} in {drc_deck(kit)} names no width past which it holds")


def routing_rules(kit=DEFAULT_KIT):
    def metal(name, width, space, area, wide=None):
        if wide is None:
            return Metal(name, rule(width, kit), rule(space, kit), rule(space, kit), math.inf, rule(area, kit))
        return Metal(name, rule(width, kit), rule(space, kit), rule(wide, kit), _wide_width(wide, kit),
                     rule(area, kit))

    def cut(name, size, space, below, below_end, above, above_end):
        border, drawn, _ = _magic_squares(name.upper() if name != "mcon" else "MCON", kit)
        result = Cut(name, rule(size, kit), rule(space, kit), below, below_end, above, above_end, border)
        if not math.isclose(drawn, result.size):
            raise KitError(f"Magic draws {name} cuts {drawn} um wide, the deck asks for {result.size} um")
        return result

    # the deck gives no end enclosure of via2 by met2 and none of via3 by met4; Magic's
    # directional and all-round surrounds, added to the contact border, stand in for them
    via2_border = _magic_squares("VIA2", kit)[0]
    via3_border = _magic_squares("VIA3", kit)[0]
    return RoutingRules(
        grid=grid(kit),
        licon_border=_magic_squares("CONT", kit)[0],
        li=metal("li", "li.1", "li.3", "li.6"),
        met1=metal("met1", "m1.1", "m1.2", "m1.6", "m1.3ab"),
        met2=metal("met2", "m2.1", "m2.2", "m2.6", "m2.3ab"),
        met3=metal("met3", "m3.1", "m3.2", "m3.6", "m3.3cd"),
        met4=metal("met4", "m4.1", "m4.2", "m4.4a", "m4.5ab"),
        met5=metal("met5", "m5.1", "m5.2", "m5.4"),
        mcon=cut("mcon", "ct.1_a", "ct.2", 0.0, 0.0, rule("791_m1.4", kit), rule("m1.5", kit)),
        via1=cut("via1", "via.1a_a", "via.2", rule("via.4a", kit), rule("via.5a", kit),
                 rule("m2.4", kit), rule("m2.5", kit)),
        via2=cut("via2", "via2.1a_a", "via2.2", rule("via2.4", kit),
                 round(via2_border + _magic_value(_VIA2_MET2, kit), 6), rule("m3.4", kit), rule("via2.5", kit)),
        via3=cut("via3", "via3.1_a", "via3.2", rule("via3.4", kit), rule("via3.5", kit),
                 rule("m4.3", kit), max(rule("m4.3", kit), round(via3_border + _magic_value(_VIA3_MET4, kit), 6))),
        via4=cut("via4", "via4.1_a", "via4.2", rule("via4.4", kit), rule("via4.4", kit),
                 rule("m5.3", kit), rule("m5.3", kit)),
    )


# MAGIC TECHNOLOGY FILE
# The KLayout deck lacks licon.7, licon.9, licon.14 and the implant enclosure of tap, so they
# come from Magic's DRC section and its GDS output rules, where they are written in nm.
_TAP_LICON = re.compile(r"^\s*surround\s+psc/a\s+\*psd\S*\s+(\d+)\s+directional", re.M)
_PSDM_TAP = re.compile(r"^\s*bloat-or\s+allpactivetap\s+\*\s+(\d+)\b", re.M)
_PC_DIFF = re.compile(r"^\s*spacing\s+pc\s+alldiff\s+(\d+)\s+touching_illegal", re.M)
_PC_PDIFF = re.compile(r"^\s*spacing\s+pc\s+allpdifflv\S*\s+(\d+)\s+touching_illegal", re.M)


def _magic_value(pattern, kit):
    text = magic_tech(kit).read_text()
    match = pattern.search(text)
    if not match:
        raise KitError(f"{magic_tech(kit)} has no line matching {pattern.pattern!r}")
    return int(match.group(1)) / 1000.0


# the n-well ring's values, which the deck also lacks (diff/tap.10 and diff/tap.11 among them)
_NTAP_LICON = re.compile(r"^\s*surround\s+nsc/a\s+\*nsd\S*\s+(\d+)\s+directional", re.M)
_NSDM_TAP = re.compile(r"^\s*bloat-or\s+allnactivetap\s+\*\s+(\d+)\b", re.M)
_NWELL_NTAP = re.compile(r"^\s*surround\s+\*nsd\s+allnwell\s+(\d+)\s+absence_illegal", re.M)
_PTAP_NWELL = re.compile(r"^\s*spacing\s+\*psd\s+allnwell\s+(\d+)\s+touching_illegal", re.M)
_VIA2_MET2 = re.compile(r"^\s*surround\s+v2/m2\s+\S+\s+(\d+)\s+directional", re.M)
_VIA3_MET4 = re.compile(r"^\s*surround\s+v3/m4\s+\S+\s+(\d+)\s+absence_illegal", re.M)


# MIM and varactor rules that only Magic's DRC section gives
_MIM_MET3 = re.compile(r"^\s*spacing\s+\*metal3\s+\*mimcap\s+(\d+)\s+surround_ok", re.M)
_VARACTOR_WELL = re.compile(r"^\s*templayer\s+var_poly_no_nwell\s*\n\s*bloat-all\s+varactor\S*\s+\*poly\s*\n"
                            r"\s*grow\s+(\d+)", re.M)


def mim_met3_space(kit=DEFAULT_KIT):
    """um from a MIM's capm to met3 of any other MIM or net (capm.11)."""
    return _magic_value(_MIM_MET3, kit)


def varactor_well_overlap(kit=DEFAULT_KIT):
    """um of n-well that must reach past a varactor's poly (varac.5)."""
    return _magic_value(_VARACTOR_WELL, kit)


def _magic_squares(layer, kit):
    """Border, size and spacing in um of the cuts that Magic's GDS output draws for a contact layer."""
    text = magic_tech(kit).read_text()
    start = text.find("\nstyle gdsii")
    end = text.find("\nstyle ", start + 1)
    if start < 0:
        raise KitError(f"{magic_tech(kit)} has no gdsii output style")
    match = re.search(rf"^\s*layer\s+{layer}\s+\S+\s*\n(?:\s*or\s+\S+\s*\n)?\s*squares-grid\s+(\d+)\s+(\d+)\s+(\d+)",
                      text[start:end], re.M)
    if not match:
        raise KitError(f"the gdsii output style of {magic_tech(kit)} draws no {layer} squares")
    return tuple(int(value) / 1000.0 for value in match.groups())


# RESISTOR MODELS
RES_CORNERS = {"nom": "parameters_res_nom.spice", "high": "parameters_res_high.spice",
               "low": "parameters_res_low.spice"}


# ngspice ignores the models' tref = 30 (it warns "unrecognized parameter (tref)") and takes
# the temperature coefficients from tnom = 27 C, so the numbers here follow the simulator.
SIMULATOR_TNOM = 27.0


@dataclass(frozen=True)
class SheetResistor:
    model: str
    rsh: float  # ohm per square
    tc1: float
    tc2: float
    tref: float  # written in the model, not used by ngspice
    dw: float  # um taken off each side of the drawn width

    def at(self, temp):
        delta = temp - SIMULATOR_TNOM
        return self.rsh * (1 + self.tc1 * delta + self.tc2 * delta * delta)

    def ohms(self, temp, width, length):
        return self.at(temp) * length / (width - 2 * self.dw)


def _number(text, name, source):
    try:
        return float(text)
    except ValueError:
        raise KitError(f"{name} = {text!r} in {source} is not a number") from None


def sheet_resistor(model, corner="nom", kit=DEFAULT_KIT):
    if corner not in RES_CORNERS:
        raise KitError(f"resistor corner {corner!r} is not one of {sorted(RES_CORNERS)}")
    models = kit_file(kit, "combined", "continuous", "models_resistors.spice")
    parameters = kit_file(kit, "combined", "continuous", RES_CORNERS[corner])
    text = models.read_text()
    card = re.search(rf"^\.model\s+{re.escape(model)}\s+r\s+(.*)$", text, re.M)
    if not card:
        raise KitError(f"no .model {model} in {models}")
    fields = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", card.group(1)))
    values = {}
    for key in ("tc1", "tc2", "rsh", "tref"):
        if key not in fields:
            raise KitError(f".model {model} in {models} has no {key}")
        value = fields[key].strip("{}")
        if key == "rsh":
            match = re.search(rf"^\.param\s+{re.escape(value)}\s*=\s*\{{\s*([-0-9.e]+)\s*\+\s*corner_factor\s*\*\s*([-0-9.e]+)\s*\}}",
                              parameters.read_text(), re.M)
            if not match:
                raise KitError(f"no parameter {value} in {parameters}")
            # each library section sets corner_factor = 1
            values[key] = float(match.group(1)) + float(match.group(2))
        elif re.fullmatch(r"[-0-9.e]+", value):
            values[key] = _number(value, key, models)
        else:
            match = re.search(rf"^\.param\s+{re.escape(value)}\s*=\s*([-0-9.e]+)", text, re.M)
            if not match:
                raise KitError(f"no parameter {value} in {models}")
            values[key] = _number(match.group(1), value, models)
    width = re.fullmatch(r'"?-(\w+)/2-(\w+)/2"?', fields.get("dw", "").strip("{}"))
    if not width:
        raise KitError(f".model {model} in {models} has no dw of the form -sw_dw/2-dw/2")
    corner_shift = re.search(rf"^\.param\s+{width.group(1)}\s*=\s*\{{\s*([-0-9.e]+)\s*\+\s*corner_factor\s*\*\s*([-0-9.e]+)\s*\}}",
                             parameters.read_text(), re.M)
    drawn_shift = re.search(rf"^\+?\s*{width.group(2)}\s*=\s*([-0-9.e]+)u\b", text, re.M)
    if not corner_shift or not drawn_shift:
        raise KitError(f"the width parameters of {model} are missing from {models} or {parameters}")
    # the corner files give metres, the model card um, and the kit runs with scale = 1u
    shift = (float(corner_shift.group(1)) + float(corner_shift.group(2))) * 1e6
    values["dw"] = -shift / 2 - float(drawn_shift.group(1)) / 2
    return SheetResistor(model=model, **values)


# MAGIC EXTRACTION
@dataclass(frozen=True)
class MetalStack:
    met5_thickness: float  # um
    met4_thickness: float
    via4_resistance: float  # ohm per cut
    met5_area: float  # aF/um2 to substrate
    met5_fringe: float  # aF/um of edge to substrate
    met5_sidewall: float  # aF, divided by (spacing + offset) in um
    met5_sidewall_offset: float
    met5_over_met4: float  # aF/um2
    met5_edge_to_met4: float  # aF/um
    met4_edge_to_met5: float  # aF/um
    met4_area: float  # aF/um2 to substrate
    met4_fringe: float  # aF/um of edge to substrate
    met4_sidewall: float
    met4_sidewall_offset: float
    met5_over_li: float
    met5_edge_to_li: float
    met4_over_li: float
    met4_edge_to_li: float


def _extract_section(kit):
    text = magic_tech(kit).read_text()
    start = text.find("\nextract")
    if start < 0:
        raise KitError(f"{magic_tech(kit)} has no extract section")
    return text[start:]


def _nominal_block(section, keyword):
    # the first block guarded by the plain variant () holds the nominal values
    for block in re.split(r"^\s*variants\s+", section, flags=re.M)[1:]:
        head = block.split("\n", 1)[0]
        if re.match(r"\(\)", head.strip()) and keyword in block:
            return block
    raise KitError(f"no nominal block with {keyword} in the extract section of the Magic technology file")


def _magic_line(block, pattern, what):
    match = re.search(pattern, block, re.M)
    if not match:
        raise KitError(f"the Magic technology file has no {what}")
    return [float(value) for value in match.groups()]


def metal_stack(kit=DEFAULT_KIT):
    section = _extract_section(kit)
    resist = _nominal_block(section, "contact via4")
    caps = _nominal_block(section, "defaultareacap")
    (_, met5_t), = [_magic_line(section, r"^\s*height\s+allm5\s+([0-9.]+)\s+([0-9.]+)", "met5 height")]
    (_, met4_t), = [_magic_line(section, r"^\s*height\s+allm4\s+([0-9.]+)\s+([0-9.]+)", "met4 height")]
    via4, = _magic_line(resist, r"^\s*contact\s+via4\s+([0-9.]+)", "via4 resistance")
    area, = _magic_line(caps, r"^\s*defaultareacap\s+allm5\s+metal5\s+([0-9.]+)", "met5 area capacitance")
    fringe, = _magic_line(caps, r"^\s*defaultperimeter\s+allm5\s+metal5\s+([0-9.]+)", "met5 fringe capacitance")
    side, offset = _magic_line(caps, r"^\s*defaultsidewall\s+allm5\s+metal5\s+([0-9.]+)\s+([0-9.]+)",
                               "met5 sidewall capacitance")
    over, = _magic_line(caps, r"^\s*defaultoverlap\s+allm5\s+metal5\s+allm4\s+metal4\s+([0-9.]+)",
                        "met5 over met4 capacitance")
    met5_edge_met4, = _magic_line(caps, r"^\s*defaultsideoverlap\s+allm5\s+metal5\s+allm4\s+metal4\s+([0-9.]+)",
                          "met5 edge to met4 capacitance")
    met4_edge_met5, = _magic_line(caps, r"^\s*defaultsideoverlap\s+allm4\s+metal4\s+allm5\s+metal5\s+([0-9.]+)",
                          "met4 edge to met5 capacitance")
    met4_area, = _magic_line(caps, r"^\s*defaultareacap\s+allm4\s+metal4\s+([0-9.]+)", "met4 area capacitance")
    met4_fringe, = _magic_line(caps, r"^\s*defaultperimeter\s+allm4\s+metal4\s+([0-9.]+)", "met4 fringe capacitance")
    met4_side, met4_offset = _magic_line(caps, r"^\s*defaultsidewall\s+allm4\s+metal4\s+([0-9.]+)\s+([0-9.]+)",
                                         "met4 sidewall capacitance")
    over_li, = _magic_line(caps, r"^\s*defaultoverlap\s+allm5\s+metal5\s+allli\s+locali\s+([0-9.]+)",
                           "met5 over li capacitance")
    edge_li, = _magic_line(caps, r"^\s*defaultsideoverlap\s+allm5\s+metal5\s+allli\s+locali\s+([0-9.]+)",
                           "met5 edge to li capacitance")
    met4_over_li, = _magic_line(caps, r"^\s*defaultoverlap\s+allm4\s+metal4\s+allli\s+locali\s+([0-9.]+)",
                                "met4 over li capacitance")
    met4_edge_li, = _magic_line(caps, r"^\s*defaultsideoverlap\s+allm4\s+metal4\s+allli\s+locali\s+([0-9.]+)",
                                "met4 edge to li capacitance")
    return MetalStack(met5_thickness=met5_t, met4_thickness=met4_t, via4_resistance=via4 / 1000.0,
                      met5_area=area, met5_fringe=fringe, met5_sidewall=side, met5_sidewall_offset=offset,
                      met5_over_met4=over, met5_edge_to_met4=met5_edge_met4, met4_edge_to_met5=met4_edge_met5,
                      met4_area=met4_area, met4_fringe=met4_fringe, met4_sidewall=met4_side,
                      met4_sidewall_offset=met4_offset, met5_over_li=over_li, met5_edge_to_li=edge_li,
                      met4_over_li=met4_over_li, met4_edge_to_li=met4_edge_li)


@dataclass(frozen=True)
class SubstrateCap:
    area: float  # aF/um2
    fringe: float  # aF/um of edge


# each wiring layer by the Magic types and plane that its substrate capacitance is written for
WIRING_TYPES = {"poly": ("*poly", "active"), "li": ("allli", "locali"), "met1": ("allm1", "metal1"),
                "met2": ("allm2", "metal2"), "met3": ("allm3", "metal3"), "met4": ("allm4", "metal4"),
                "met5": ("allm5", "metal5")}


def substrate_caps(kit=DEFAULT_KIT):
    """Area and fringe capacitance of each wiring layer to the substrate, nominal values."""
    caps = _nominal_block(_extract_section(kit), "defaultareacap")
    found = {}
    for layer, (types, plane) in WIRING_TYPES.items():
        head = rf"{re.escape(types)}\s+{plane}\s+([0-9.]+)"
        area, = _magic_line(caps, rf"^\s*defaultareacap\s+{head}", f"{layer} area capacitance")
        fringe, = _magic_line(caps, rf"^\s*defaultperimeter\s+{head}", f"{layer} fringe capacitance")
        found[layer] = SubstrateCap(area, fringe)
    return found


# DEVICE GENERATORS
# Magic's sky130 generators clamp a size past their limits with only a line on stderr, so the
# limits are read from their defaults and every size is checked before anything is drawn.
PREFIX = "sky130_fd_pr__"


def generator_script(kit=DEFAULT_KIT):
    return kit_file(kit, "magic", f"{kit}.tcl")


def _tcl_words(text):
    """The words of a Tcl list, with braced groups kept whole and their braces removed."""
    words, index = [], 0
    text = text.replace("\\\n", " ")
    while index < len(text):
        if text[index].isspace():
            index += 1
            continue
        if text[index] == "{":
            depth, start = 0, index
            while index < len(text):
                depth += {"{": 1, "}": -1}.get(text[index], 0)
                index += 1
                if depth == 0:
                    break
            if depth:
                raise KitError(f"unbalanced braces in the Tcl list {text[start:start + 40]!r}")
            words.append(text[start + 1:index - 1])
            continue
        start = index
        while index < len(text) and not text[index].isspace():
            index += 1
        words.append(text[start:index])
    return words


_DEFAULTS = re.compile(r"^proc\s+sky130::(\S+)_defaults\s*\{\s*\}\s*\{\s*return\s*(\{)", re.M)


@lru_cache(maxsize=None)
def _generator_defaults(path):
    text = Path(path).read_text()
    found = {}
    for match in _DEFAULTS.finditer(text):
        depth, index = 0, match.start(2)
        while index < len(text):
            depth += {"{": 1, "}": -1}.get(text[index], 0)
            index += 1
            if depth == 0:
                break
        words = _tcl_words(text[match.start(2) + 1:index - 1])
        if len(words) % 2:
            raise KitError(f"the defaults of {match.group(1)} in {path} are not name and value pairs")
        found[match.group(1)] = dict(zip(words[::2], words[1::2]))
    return found


def generator_defaults(device, kit=DEFAULT_KIT):
    defaults = _generator_defaults(str(generator_script(kit))).get(device)
    if defaults is None:
        raise KitError(f"{generator_script(kit)} has no device generator for {device}")
    return defaults


@dataclass(frozen=True)
class DeviceLimits:
    device: str
    wmin: float  # um; a transistor's is per finger
    lmin: float
    wmax: float = math.inf
    lmax: float = math.inf


def device_limits(device, kit=DEFAULT_KIT):
    defaults = generator_defaults(device, kit)
    values = {}
    for key in ("wmin", "lmin", "wmax", "lmax"):
        if key not in defaults:
            if key in ("wmin", "lmin"):
                raise KitError(f"the device generator of {device} gives no {key}")
            continue
        value = _number(defaults[key], f"{device} {key}", generator_script(kit))
        # the generators read a maximum of zero as no maximum
        if value > 0 or key in ("wmin", "lmin"):
            values[key] = value
    return DeviceLimits(device, **values)


def drawn_widths(device, kit=DEFAULT_KIT):
    """Widths of a resistor that the generators draw only at fixed widths, one variant each."""
    script = str(generator_script(kit))
    variants = [name for name in _generator_defaults(script) if re.fullmatch(rf"{re.escape(device)}_\dp\d+", name)]
    if not variants:
        raise KitError(f"{script} has no fixed-width variant of {device}")
    return {device_limits(name, kit).wmin: device_limits(name, kit) for name in variants}


# DIFFUSION AREAS
# The kit's xschem symbols give each transistor's ad, as, pd and ps as expressions in W and nf.
_AREA = re.compile(r"^(ad|as|pd|ps)=\W*'([^']+)'", re.M)
_AREA_NODES = {ast.Expression, ast.BinOp, ast.Add, ast.Sub, ast.Mult, ast.Div, ast.Constant, ast.Name, ast.Load,
               ast.Call, ast.UnaryOp, ast.USub}


def symbol(device, kit=DEFAULT_KIT):
    if not device.startswith(PREFIX):
        raise KitError(f"{device} is not a device of the kit")
    return kit_file(kit, "xschem", "sky130_fd_pr", f"{device[len(PREFIX):]}.sym")


@lru_cache(maxsize=None)
def _area_expressions(path):
    found = dict(_AREA.findall(Path(path).read_text()))
    if set(found) != {"ad", "as", "pd", "ps"}:
        raise KitError(f"{path} gives {sorted(found) or 'none'} of ad, as, pd and ps")
    compiled = {}
    for key, text in found.items():
        try:
            tree = ast.parse(text.strip(), mode="eval")
        except SyntaxError:
            raise KitError(f"{path}: {key} = {text!r} is not an expression") from None
        for node in ast.walk(tree):
            if type(node) not in _AREA_NODES or (isinstance(node, ast.Name) and node.id not in ("W", "nf", "int")) \
                    or (isinstance(node, ast.Call) and not (isinstance(node.func, ast.Name) and node.func.id == "int")):
                raise KitError(f"{path}: {key} = {text!r} is not an expression in W and nf")
        compiled[key] = compile(tree, str(path), "eval")
    return compiled


def diffusion(device, width, fingers, kit=DEFAULT_KIT):
    """ad, as (um2), pd and ps (um) of a transistor of total width W in nf fingers, as the symbol has them."""
    expressions = _area_expressions(str(symbol(device, kit)))
    names = {"W": width, "nf": fingers, "int": int, "__builtins__": {}}
    return {key: eval(code, names) for key, code in expressions.items()}
