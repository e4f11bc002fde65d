import json
import os
from dataclasses import replace
from pathlib import Path

import pytest

from becket_coil.inductor.merge import MergeError, merge, winding_capacitance
from becket_coil.inductor.model import Corner
from becket_coil.inductor.yparams import ac_y11, reading

FIXTURES = Path(__file__).parent / "fixtures"
EXTRACTED = (FIXTURES / "ind_diff.extracted.spice").read_text()
INFO = json.loads((FIXTURES / "ind_diff.json").read_text())
LINKS = [line for line in EXTRACTED.splitlines() if "sky130_fd_pr__res_generic_m5" in line]
MAGIC = {"pn": 197.16e-15, "p": 266.68e-15, "n": 292.93e-15}  # the fixture's Cw3, Cw7 and Cw4


def library():
    return f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27"


def without(text, line):
    return text.replace(line + "\n", "")


@pytest.mark.parametrize("count", [0, 1, 3])
def test_link_count_other_than_two_is_refused(count):
    text = EXTRACTED
    if count < 2:
        for line in LINKS[count:]:
            text = without(text, line)
    else:
        text = text.replace(LINKS[0], LINKS[0] + "\n" + LINKS[0].replace("R0", "R9"))
    with pytest.raises(MergeError, match=f"found {count}"):
        merge(text, INFO)


def test_links_must_share_the_centre_tap():
    text = EXTRACTED.replace(LINKS[1], LINKS[1].replace(" ct ", " cx "))
    with pytest.raises(MergeError, match="centre tap"):
        merge(text, INFO)


def test_link_on_a_node_that_is_no_port_is_refused():
    with pytest.raises(MergeError, match="none of the ports"):
        merge(EXTRACTED, INFO, ports={"p": "outp", "n": "outn"})


def test_merged_netlist_keeps_every_other_card():
    merged, _ = merge(EXTRACTED, INFO)
    cards = merged.splitlines()
    for line in EXTRACTED.splitlines():
        if line in LINKS:
            assert line not in cards
        elif line.startswith("Cw") and line.split()[2] == "vss" and line.split()[1] in ("p", "n", "ct"):
            name, node, _, value = line.split()
            assert f"{name} {node} {name}_sub {value}" in cards
        else:
            assert line in cards
    assert sum(card.startswith("L") for card in cards) == 2
    assert sum(" sky130_fd_pr__res_generic_m4 " in card for card in cards) == 1


def test_schematic_without_ends_is_refused():
    schematic = "\n".join(LINKS) + "\n"
    with pytest.raises(MergeError, match=".ends"):
        merge(schematic, INFO, schematic=True)


def test_winding_capacitance_of_the_fixture():
    # 197.16 + 266.68 x 292.93 / (266.68 + 292.93) = 197.16 + 139.59 = 336.75 fF
    value = winding_capacitance(EXTRACTED, {"p": "p", "n": "n"}, "vss") * 1e15
    assert value == pytest.approx(336.75, rel=1e-4)
    assert value != pytest.approx(197.16 + (266.68 + 292.93) / 2, rel=0.05)


def test_winding_capacitance_needs_both_substrate_capacitances():
    text = EXTRACTED.replace("Cw4 n vss", "Cw4 n other")
    with pytest.raises(MergeError, match="no capacitance between n and vss"):
        winding_capacitance(text, {"p": "p", "n": "n"}, "vss")


def test_winding_capacitance_needs_the_capacitance_between_the_ports():
    # without Cw3 the reading would be 139.59 fF and c_ratio 0.512, inside winding_c_ratio's 0.5 to 2
    text = without(EXTRACTED, "Cw3 n p 1.9716e-13")
    assert text != EXTRACTED
    with pytest.raises(MergeError, match="no capacitance between p and n"):
        winding_capacitance(text, {"p": "p", "n": "n"}, "vss")


@pytest.mark.parametrize("card, says", [
    ("Cw3 n p 1.97x-13", "not a value"),
    ("Cw3 n p", "has no value"),
])
def test_garbled_capacitor_card_is_refused(card, says):
    text = EXTRACTED.replace("Cw3 n p 1.9716e-13", card)
    with pytest.raises(MergeError, match=says):
        winding_capacitance(text, {"p": "p", "n": "n"}, "vss")


def read_back(tmp_path, text):
    circuit = "\n".join([library(), text, "xcoil p ct 0 0 ind_diff"])
    frequency, y11 = ac_y11(circuit, "p", tmp_path)
    return reading(frequency, y11)


def test_merged_extraction_agrees_with_the_closed_form_on_magic_capacitance(tmp_path):
    merged, model = merge(EXTRACTED, INFO)
    half = model.halves["p"]
    scaled = replace(half, oxide_c=MAGIC["p"], substrate_r=half.substrate_r * half.oxide_c / MAGIC["p"],
                     substrate_c=half.substrate_c * MAGIC["p"] / half.oxide_c)
    magic = replace(model, cs=MAGIC["pn"], halves={**model.halves, "p": scaled})
    l_closed, q_closed = magic.l_q()
    measured = read_back(tmp_path, merged)
    assert measured.l_h * 1e9 == pytest.approx(l_closed * 1e9, rel=0.01)
    assert measured.q == pytest.approx(q_closed, rel=0.02)
    # the closed form on the model's own capacitance is further off, so the test can tell them apart
    l_model, _ = model.l_q()
    assert abs(measured.l_h - l_closed) < abs(measured.l_h - l_model)


def test_schematic_merge_is_the_closed_form(tmp_path):
    schematic = "\n".join([".subckt ind_diff p ct n vss", *LINKS, ".ends ind_diff"]) + "\n"
    merged, model = merge(schematic, INFO, schematic=True)
    measured = read_back(tmp_path, merged)
    l_closed, q_closed = model.l_q()
    assert measured.l_h * 1e9 == pytest.approx(l_closed * 1e9, rel=0.005)
    assert measured.q == pytest.approx(q_closed, rel=0.005)


def test_merge_follows_the_resistor_corner(tmp_path):
    schematic = "\n".join([".subckt ind_diff p ct n vss", *LINKS, ".ends ind_diff"]) + "\n"
    nominal, _ = merge(schematic, INFO, Corner("nom", 27), schematic=True)
    hot, _ = merge(schematic, INFO, Corner("high", 125), schematic=True)
    assert nominal != hot
    lengths = [float(card.split("l=")[1]) for card in nominal.splitlines() if "_m5 " in card]
    hot_lengths = [float(card.split("l=")[1]) for card in hot.splitlines() if "_m5 " in card]
    # the skin factor falls as the resistivity rises, so the hot corner's drawn length is shorter
    assert all(h < n for h, n in zip(hot_lengths, lengths))


def test_substrate_resistance_lowers_q(tmp_path):
    # the same merged extraction with each substrate resistance shorted ties Magic's capacitance
    # straight to vss, which is what the merge did before the substrate branch was added
    merged, _ = merge(EXTRACTED, INFO)
    shorted = "\n".join(" ".join(card.split()[:3] + ["1e-3"]) if card.startswith("RCw") else card
                        for card in merged.splitlines()) + "\n"
    assert shorted != merged
    lossy = read_back(tmp_path / "lossy", merged)
    lossless = read_back(tmp_path / "lossless", shorted)
    print(f"Q {lossy.q:.3f} with the substrate resistance, {lossless.q:.3f} without; "
          f"self-resonance {lossy.srf_hz / 1e9:.3f} GHz and {lossless.srf_hz / 1e9:.3f} GHz")
    assert lossless.q > 1.3 * lossy.q
