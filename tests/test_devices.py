import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from becket_coil import kit
from becket_coil.cells import devices
from becket_coil.cells.devices import SizeError, check_card, check_netlist, mos
from becket_coil.spice import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
XHIGH = "sky130_fd_pr__res_xhigh_po"
VARACTOR = "sky130_fd_pr__cap_var_lvt"
PNP = "sky130_fd_pr__pnp_05v5_W0p68L0p68"


# GENERATOR LIMITS
def test_limits_come_from_the_generators():
    assert kit.device_limits(MIM) == kit.DeviceLimits(MIM, wmin=2.0, lmin=2.0, wmax=30.0, lmax=30.0)
    assert kit.device_limits(NFET) == kit.DeviceLimits(NFET, wmin=0.42, lmin=0.15)
    assert sorted(kit.drawn_widths(XHIGH)) == [0.35, 0.69, 1.41, 2.85, 5.73]


@pytest.mark.parametrize("side", [2.0, 30.0])
def test_mim_at_each_limit_is_accepted(side):
    check_card(f"xc a b {MIM} w={side} l={side}")


@pytest.mark.parametrize("side, limit", [(30.005, "maximum of 30 um"), (1.995, "minimum of 2 um")])
def test_mim_just_past_each_limit_is_refused(side, limit):
    with pytest.raises(SizeError, match=limit):
        check_card(f"xc a b {MIM} w=10 l={side}")


@pytest.mark.parametrize("width", [0.35, 1.41, 5.73])
def test_drawn_resistor_widths_are_accepted(width):
    check_card(f"xr a b vss {XHIGH} w={width} l=5")


@pytest.mark.parametrize("width", [1.0, 1.415, 0.345, 6.0])
def test_resistor_widths_between_the_drawn_ones_are_refused(width):
    with pytest.raises(SizeError, match=r"draws only 0\.35, 0\.69, 1\.41, 2\.85, 5\.73 um"):
        check_card(f"xr a b vss {XHIGH} w={width} l=5")


def test_short_resistor_is_refused():
    with pytest.raises(SizeError, match="minimum of 0.5 um"):
        check_card(f"xr a b vss {XHIGH} w=0.35 l=0.495")


def test_transistor_finger_at_the_limit_is_accepted():
    check_card(f"xm d g s b {mos(NFET, 0.42 * 3, 0.15, 3)}")


@pytest.mark.parametrize("card, limit", [
    (f"xm d g s b {mos(NFET, 0.419 * 3, 0.15, 3)}", "finger width = 0.419 um is below"),
    (f"xm d g s b {mos(NFET, 2, 0.145)}", "l = 0.145 um is below"),
    (f"xm d g s b {mos('sky130_fd_pr__pfet_01v8_lvt', 2, 0.345)}", "minimum of 0.35 um"),
])
def test_transistor_just_past_a_limit_is_refused(card, limit):
    with pytest.raises(SizeError, match=limit):
        check_card(card)


def test_varactor_just_past_its_length_is_refused():
    check_card(f"xv a b vss {VARACTOR} w=2 l=0.18 vm=3")
    with pytest.raises(SizeError, match="minimum of 0.18 um"):
        check_card(f"xv a b vss {VARACTOR} w=2 l=0.175 vm=3")


def test_fixed_device_takes_no_size():
    check_card(f"xq c b e {PNP}")
    with pytest.raises(SizeError, match="fixed device"):
        check_card(f"xq c b e {PNP} w=1")


def test_device_without_a_generator_is_refused():
    with pytest.raises(kit.KitError, match="no device generator for sky130_fd_pr__nokit_device"):
        check_card("xq a b sky130_fd_pr__nokit_device w=1 l=1")


@pytest.mark.parametrize("card", [f"xc a b {MIM} l=5", f"xc a b {MIM} w=five l=5", f"xc a b {MIM} w=-2 l=5",
                                  f"xm d g s b {NFET} w=2 l=0.15 nf=1.5 ad=1 as=1 pd=1 ps=1"])
def test_garbled_size_is_refused(card):
    with pytest.raises(SizeError):
        check_card(card)


def test_netlist_error_names_the_subcircuit():
    text = f".subckt cell a b\nxok a b {MIM} w=10 l=10\nxbig a b {MIM} w=32\n+ l=32\n.ends cell\n"
    with pytest.raises(SizeError, match=r"^cell/xbig: "):
        check_netlist(text)


# DIFFUSION AREAS
def test_areas_follow_the_symbol_by_hand():
    # 12 fingers of 5 um: 6 drain stripes and 7 source stripes, each 0.29 um long
    areas = kit.diffusion(NFET, 60, 12)
    assert areas["ad"] == pytest.approx(6 * 5 * 0.29)
    assert areas["as"] == pytest.approx(7 * 5 * 0.29)
    assert areas["pd"] == pytest.approx(2 * 6 * (5 + 0.29))
    assert areas["ps"] == pytest.approx(2 * 7 * (5 + 0.29))


def test_card_carries_the_areas():
    assert mos(PFET, 4, 0.5) == f"{PFET} w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58"


def test_transistor_without_areas_is_refused():
    with pytest.raises(SizeError, match="carries no ad, as, pd, ps"):
        check_card(f"xm d g s b {NFET} w=2 l=0.15")


def test_transistor_with_other_areas_is_refused():
    card = mos(NFET, 2, 0.15).replace("ad=0.58", "ad=1.16")
    with pytest.raises(SizeError, match="ad = 1.16 differs"):
        check_card(f"xm d g s b {card}")


GOOD_SYMBOL = "\n".join(f"{key}='{text}'" for key, text in (
    ("ad", "int((nf+1)/2) * W/nf * 0.29"), ("as", "int((nf+2)/2) * W/nf * 0.29"),
    ("pd", "2*int((nf+1)/2) * (W/nf + 0.29)"), ("ps", "2*int((nf+2)/2) * (W/nf + 0.29)")))


@pytest.mark.parametrize("text", ["", GOOD_SYMBOL.replace("ps=", "xx="),
                                  GOOD_SYMBOL.replace("int((nf+2)/2) * W", "__import__('os').getpid() * W"),
                                  GOOD_SYMBOL.replace("* 0.29'", "* L'")])
def test_garbled_symbol_is_refused(tmp_path, monkeypatch, text):
    symbol = tmp_path / "nfet_01v8.sym"
    symbol.write_text(text)
    monkeypatch.setattr(kit, "symbol", lambda device, kit_name=kit.DEFAULT_KIT: symbol)
    with pytest.raises(kit.KitError):
        kit.diffusion(NFET, 2, 1)


def test_written_symbol_reads_as_the_kit_one(tmp_path, monkeypatch):
    symbol = tmp_path / "nfet_01v8.sym"
    symbol.write_text(GOOD_SYMBOL)
    expected = kit.diffusion(NFET, 60, 12)
    monkeypatch.setattr(kit, "symbol", lambda device, kit_name=kit.DEFAULT_KIT: symbol)
    assert kit.diffusion(NFET, 60, 12) == expected


def test_unbalanced_tcl_list_is_refused():
    with pytest.raises(kit.KitError, match="unbalanced"):
        kit._tcl_words("w 1 compatible {a b")


def test_every_transistor_of_the_schematic_carries_areas(vco_build):
    text = (vco_build / "build" / "spice" / "vco_core.spice").read_text()
    transistors = 0
    for owner, card in devices.cards(text):
        model = [word for word in card.split() if "=" not in word][-1]
        if devices.TRANSISTOR.match(model):
            transistors += 1
            values = dict(word.split("=", 1) for word in card.split() if "=" in word)
            expected = kit.diffusion(model, float(values["w"]), int(values.get("nf", 1)))
            for key in devices.AREA_KEYS:
                assert float(values[key]) == pytest.approx(expected[key], rel=1e-5), f"{owner}: {card}"
    assert transistors > 40


def test_junction_capacitance_against_hand(tmp_path):
    # zero bias: cj times ad, cjsw on the isolated edge and cjswg on the gate edge, from the tt card
    model = kit.kit_file(kit.DEFAULT_KIT, "combined", "continuous", "models_fet.spice").read_text()
    card = model[model.index(f".subckt  {NFET} "):]
    cjsw = float(re.search(r"cjsws = \{([0-9.Ee+-]+)\*sw_func_nsd_pw_cj\}", card).group(1))
    cjswg = float(re.search(r"cjswgs = \{([0-9.Ee+-]+)\*sw_func_nsd_pw_cj\}", card).group(1))
    tt = kit.kit_file(kit.DEFAULT_KIT, "combined", "continuous", "parameters_fet_tt.spice").read_text()
    cj = float(re.search(r"^\.param sw_nsd_pw_cj = \{([0-9.Ee+-]+)\+", tt, re.M).group(1))
    width = 10.0
    areas = kit.diffusion(NFET, width, 1)
    hand = cj * areas["ad"] * 1e-12 + (cjsw * (areas["pd"] - width) + cjswg * width) * 1e-6

    deck = "\n".join(["* junction capacitance", f".lib {kit.model_library()} tt",
                      f"x1 0 0 0 0 {mos(NFET, width, 0.15)}", f"x2 0 0 0 0 {NFET} w={width} l=0.15",
                      ".control", "set num_threads=1", "op",
                      f"print @m.x1.m{NFET}[capbd] @m.x2.m{NFET}[capbd]", ".endc", ".end", ""])
    log = run_ngspice(deck, tmp_path, name="junction")
    simulated = {name: float(value) for name, value in re.findall(r"@m\.(x\d)\.\S+\[capbd\] = (\S+)", log)}
    assert 0.5 < simulated["x1"] / hand < 2.0, (simulated, hand)
    # the same card without areas keeps only the gate edge, which the check tells apart
    assert simulated["x2"] / hand < 0.5, (simulated, hand)


# GENERATOR COMMAND
def build_schematic(build, *defines):
    argv = [sys.executable, "-m", "becket_coil.cells.vco", "--build", str(build)]
    for define in defines:
        argv += ["-D", define]
    return subprocess.run(argv, cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT)), capture_output=True,
                          text=True, timeout=120)


@pytest.mark.parametrize("define, accepted", [("fixed_w=30", True), ("fixed_w=30.005", False),
                                              ("r1_w=1.41", True), ("r1_w=1.0", False)])
def test_schematic_refuses_what_the_generators_clamp(vco_build, tmp_path, define, accepted):
    build = tmp_path / "build"
    (build / "spice").mkdir(parents=True)
    (build / "spice" / "ind_diff.spice").write_text((vco_build / "build" / "spice" / "ind_diff.spice").read_text())
    done = build_schematic(build, define)
    assert (done.returncode == 0) == accepted, done.stderr
    assert (build / "spice" / "vco_core.spice").exists() == accepted
    if not accepted:
        assert "device generator" in done.stderr or "draws only" in done.stderr
