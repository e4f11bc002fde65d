import math
import re

from becket_coil import kit, spice

AREA_KEYS = ("ad", "as", "pd", "ps")
TRANSISTOR = re.compile(r"^sky130_fd_pr__[np]fet_")
FIXED_WIDTH = ("sky130_fd_pr__res_xhigh_po",)
FIXED_DEVICE = re.compile(r"^sky130_fd_pr__pnp_")
AREA_TOLERANCE = 1e-5  # cards carry six digits


class SizeError(ValueError):
    pass


def number(text):
    return f"{text:.6g}"


def mos(model, width, length, fingers=1, kit_name=kit.DEFAULT_KIT):
    """A transistor's model and sizes, with ad, as, pd and ps as the kit's symbol writes them."""
    areas = kit.diffusion(model, width, fingers, kit_name)
    words = [model, f"w={number(width)}", f"l={number(length)}"]
    if fingers != 1:
        words.append(f"nf={fingers}")
    words += [f"{key}={number(areas[key])}" for key in AREA_KEYS]
    return " ".join(words)


# NETLIST CHECK
def cards(text):
    """Each instance card with its subcircuit."""
    found, owner = [], None
    for card in spice.cards(text, comments=False):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            owner = words[1] if len(words) > 1 else None
        elif keyword == ".ends":
            owner = None
        elif keyword[0] == "x":
            found.append((owner, card))
    return found


def _value(card, values, key):
    try:
        result = float(values[key])
    except KeyError:
        raise SizeError(f"{card}: no {key}") from None
    except ValueError:
        raise SizeError(f"{card}: {key} = {values[key]!r} is not a number") from None
    if not math.isfinite(result) or result <= 0:
        raise SizeError(f"{card}: {key} = {values[key]} is not a positive size")
    return result


def _within(card, model, what, value, low, high, device):
    if value < low - 1e-9:
        raise SizeError(f"{card}: {model} {what} = {value:g} um is below the device generator's minimum of "
                        f"{low:g} um ({device}), which Magic would draw clamped")
    if value > high + 1e-9:
        raise SizeError(f"{card}: {model} {what} = {value:g} um is above the device generator's maximum of "
                        f"{high:g} um ({device}), which Magic would draw clamped")


def check_card(card, kit_name=kit.DEFAULT_KIT):
    words = card.split()
    values = dict(word.split("=", 1) for word in words if "=" in word)
    model = [word for word in words if "=" not in word][-1]
    name = words[0]
    if not model.startswith(kit.PREFIX):
        return
    if FIXED_DEVICE.match(model):
        if values:
            raise SizeError(f"{name}: {model} is a fixed device and takes no sizes, not {sorted(values)}")
        kit.generator_defaults(model, kit_name)
        return

    width, length = _value(name, values, "w"), _value(name, values, "l")
    if TRANSISTOR.match(model):
        text = values.get("nf", "1")
        if not re.fullmatch(r"[1-9]\d*", text):
            raise SizeError(f"{name}: nf = {text!r} is not a whole number of fingers")
        fingers = int(text)
        limits = kit.device_limits(model, kit_name)
        _within(name, model, "finger width", width / fingers, limits.wmin, limits.wmax, model)
        _within(name, model, "l", length, limits.lmin, limits.lmax, model)
        missing = [key for key in AREA_KEYS if key not in values]
        if missing:
            raise SizeError(f"{name}: {model} carries no {', '.join(missing)}, so its junctions would be left out")
        expected = kit.diffusion(model, width, fingers, kit_name)
        for key in AREA_KEYS:
            given = _value(name, values, key)
            if not math.isclose(given, expected[key], rel_tol=AREA_TOLERANCE):
                raise SizeError(f"{name}: {key} = {given:g} differs from the kit symbol's {expected[key]:.6g} "
                                f"for w = {width:g} um in {fingers} fingers")
        return

    if model in FIXED_WIDTH:
        widths = kit.drawn_widths(model, kit_name)
        match = [drawn for drawn in widths if math.isclose(drawn, width, abs_tol=1e-9)]
        if not match:
            raise SizeError(f"{name}: {model} w = {width:g} um is not drawn by the device generator, which "
                            f"draws only {', '.join(f'{drawn:g}' for drawn in sorted(widths))} um")
        limits = widths[match[0]]
    else:
        limits = kit.device_limits(model, kit_name)
    _within(name, model, "w", width, limits.wmin, limits.wmax, limits.device)
    _within(name, model, "l", length, limits.lmin, limits.lmax, limits.device)


def check_netlist(text, kit_name=kit.DEFAULT_KIT):
    """Refuse a netlist that holds a kit device the device generators can't draw as written."""
    for owner, card in cards(text):
        try:
            check_card(card, kit_name)
        except SizeError as error:
            raise SizeError(f"{owner}/{error}" if owner else str(error)) from None
    return text
