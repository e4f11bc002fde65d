import json
import math
import os
import re
from pathlib import Path

import pytest

from becket_coil.inductor.merge import MergeError, find_chain, merge, winding_capacitance
from becket_coil.inductor.model import Corner, coil_model, segment_voltages
from becket_coil.inductor.segmented import HALVES, effective_capacitance, lumped_voltages, segmented_model
from becket_coil.inductor.yparams import ac_differential, ac_y11, reading, self_resonance

FIXTURES = Path(__file__).parent / "fixtures"
EXTRACTED = (FIXTURES / "ind_diff.extracted.spice").read_text()
INFO = json.loads((FIXTURES / "ind_diff.json").read_text())
LINKS = [line for line in EXTRACTED.splitlines() if " sky130_fd_pr__res_generic_m5 " in line]
SCHEMATIC = "\n".join([".subckt ind_diff p ct n vss"]
                      + [f"R{link['name']} {link['nets'][0]} {link['nets'][1]} sky130_fd_pr__res_generic_m5 "
                         f"w={link['w_um']} l={link['l_um']}" for link in INFO["links"]]
                      + [".ends ind_diff"]) + "\n"


def library(section="tt", temp=27):
    return f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice {section}\n.temp {temp}"


def without(text, line):
    return text.replace(line + "\n", "")


def groups(model, chain):
    return {half: [chain.nodes[net] for net in model.segments[half]] for half in HALVES}


# CHAIN OF LINKS
def test_chain_follows_the_links_from_p_to_n():
    chain = find_chain(EXTRACTED, INFO)
    assert len(chain.links) == len(LINKS) == 14
    assert chain.centre == "ct"
    assert chain.nodes["p"] == "p" and chain.nodes["n"] == "n"
    # link p0 sits in the lead of p, between the port and the first winding segment
    assert chain.links["p0"][2:] == ("p", chain.nodes["p1"])
    assert chain.links["p6"][3] == "ct" and chain.links["n6"][3] == "ct"
    assert len(set(chain.nodes.values())) == 15


def test_missing_link_is_refused():
    with pytest.raises(MergeError, match="ends at node"):
        merge(without(EXTRACTED, LINKS[5]), INFO)


def test_extra_link_is_refused():
    fields = LINKS[5].split()
    extra = " ".join(["R99", fields[2], "stray"] + fields[3:])
    with pytest.raises(MergeError, match="branches|not on the chain"):
        merge(EXTRACTED.replace(LINKS[5], LINKS[5] + "\n" + extra), INFO)


def test_renamed_link_node_is_refused():
    fields = LINKS[5].split()
    renamed = " ".join(fields[:2] + ["renamed"] + fields[3:])
    with pytest.raises(MergeError, match="ends at node|touches"):
        merge(EXTRACTED.replace(LINKS[5], renamed), INFO)


def test_chain_shorter_than_the_record_is_refused():
    record = dict(INFO, links=INFO["links"] + [dict(INFO["links"][0], name="p7")])
    with pytest.raises(MergeError):
        find_chain(EXTRACTED, record)


def test_port_without_a_link_is_refused():
    with pytest.raises(MergeError, match="port outp touches 0 links"):
        merge(EXTRACTED, INFO, ports={"p": "outp", "n": "outn"})


def test_netlist_without_links_is_refused():
    text = "\n".join(line for line in EXTRACTED.splitlines() if line not in LINKS) + "\n"
    with pytest.raises(MergeError, match="no sky130_fd_pr__res_generic_m5 link"):
        merge(text, INFO)


def test_segment_without_capacitance_is_refused():
    # p3 is net_n167_1_m5, whose only capacitance to vss is Cw39
    chain = find_chain(EXTRACTED, INFO)
    assert chain.nodes["p3"] == "net_n167_1_m5"
    with pytest.raises(MergeError, match="segments p3 have no capacitance to vss"):
        merge(without(EXTRACTED, "Cw39 net_n167_1_m5 vss 4.86608e-14"), INFO)


# MERGED NETLIST
def test_merged_netlist_keeps_every_other_card():
    merged, model, chain = merge(EXTRACTED, INFO)
    cards = merged.splitlines()
    winding = set(chain.nodes.values())
    for line in EXTRACTED.splitlines():
        fields = line.split()
        if line in LINKS:
            assert line not in cards
        elif line.startswith("Cw") and fields[2] == "vss" and fields[1] in winding:
            assert f"{fields[0]} {fields[1]} {fields[0]}_sub {fields[3]}" in cards
        else:
            assert line in cards
    assert len(model.pieces) == 2 * (1 + 2 * 6 + 1)
    # the pieces of one link carry one current and are written as one inductor
    assert sum(card.startswith("L") for card in cards) == len(LINKS) == 14
    assert sum(card.startswith("K") for card in cards) <= 14 * 13 // 2
    # the middle of segment n4 falls on its crossunder, so both its pieces hold met4 and one via array
    assert sum(" sky130_fd_pr__res_generic_m4 " in card for card in cards) == 2
    assert model.pieces["n4a"].via_ohm == pytest.approx(model.pieces["n4b"].via_ohm) and model.pieces["n4a"].via_ohm > 0


# THE MACRO'S PORTS
def on_macro_ports(text):
    renamed = re.sub(r"(?<=\s)p(?=\s)", "outp", text)
    return re.sub(r"(?<=\s)n(?=\s)", "outn", renamed)


MACRO = {"p": "outp", "n": "outn"}
SHARED = ("p", "n", "ct")


def test_merge_on_the_macro_ports_leaves_their_capacitance():
    # 100 fF of the pair's wiring on outp, as a flat extraction of vco_core would hold it
    text = on_macro_ports(EXTRACTED).replace(".ends", "Cpair outp vss 1e-13\nCtail ct vss 5e-14\n.ends")
    assert "outp" in text and " p " not in text
    merged, model, chain = merge(text, INFO, ports=MACRO, shared=SHARED)
    cards = merged.splitlines()
    assert chain.nodes["p"] == "outp" and chain.nodes["n"] == "outn"
    for line in text.splitlines():
        fields = line.split()
        if line.startswith("C") and "vss" in fields[1:3] and {"outp", "outn", "ct"} & set(fields[1:3]):
            assert line in cards
    assert not any(card.startswith(("RCpair", "RCtail", "RCw7_sub")) for card in cards)
    # a segment inside the winding still gets its substrate branch
    inner = chain.nodes["p3"]
    assert any(card.startswith("RCw") and card.split()[1].endswith("_sub") for card in cards)
    assert any(card.split()[:2] == ["Cw39", inner] for card in cards) and "RCw39_sub Cw39_sub vss" in merged


def test_macro_ports_merge_as_the_coil_ports():
    # the same coil under the macro's names gives the same netlist, names aside
    plain, _, _ = merge(EXTRACTED, INFO, shared=SHARED)
    macro, _, _ = merge(on_macro_ports(EXTRACTED), INFO, ports=MACRO, shared=SHARED)
    assert on_macro_ports(plain) == macro


def test_coil_alone_gives_its_ports_the_substrate_branch():
    merged, _, _ = merge(EXTRACTED, INFO)
    assert "RCw51_sub Cw51_sub vss" in merged and "RCw6_sub Cw6_sub vss" in merged
    shared, _, _ = merge(EXTRACTED, INFO, shared=SHARED)
    assert "Cw51 p vss 8.56219e-15" in shared.splitlines() and "Cw6 ct vss 3.37986e-14" in shared.splitlines()


def test_unknown_shared_net_is_refused():
    with pytest.raises(MergeError, match="not among the coil's ports"):
        merge(EXTRACTED, INFO, shared=("p3",))


@pytest.mark.parametrize("ports, says", [(MACRO, "port outp touches 0 links"),
                                         ({"p": "p", "n": "outn"}, "not at port outn")])
def test_port_name_missing_from_the_netlist_is_refused(ports, says):
    with pytest.raises(MergeError, match=says):
        merge(EXTRACTED, INFO, ports=ports)


def test_coupling_cards_are_the_greenhouse_matrix():
    merged, model, _ = merge(EXTRACTED, INFO)
    cards = {card.split()[0]: card.split() for card in merged.splitlines() if card[:1] in "LK"}
    # link p2 carries pieces p2b and p3a, link n5 carries n5b and n6a; each inductor is the sum of its
    # pieces' matrix, and the coupling is the sum of the cross terms over the two inductors
    henry = model.inductance
    own = {"p2": ("p2b", "p3a"), "n5": ("n5b", "n6a")}
    total = {link: sum(henry.mutual(a, b) for a in pieces for b in pieces) for link, pieces in own.items()}
    assert float(cards["Lp2"][3]) == pytest.approx(total["p2"], rel=1e-5)
    mutual = sum(henry.mutual(a, b) for a in own["p2"] for b in own["n5"])
    card = cards.get("Kp2_n5") or cards.get("Kn5_p2")
    assert float(card[3]) == pytest.approx(mutual / math.sqrt(total["p2"] * total["n5"]), abs=1e-5)
    assert all(abs(float(fields[3])) < 1 for name, fields in cards.items() if name.startswith("K"))


def test_schematic_without_ends_is_refused():
    text = "\n".join(SCHEMATIC.splitlines()[1:-1]) + "\n"
    with pytest.raises(MergeError, match=".ends"):
        merge(text, INFO, schematic=True)


# WINDING CAPACITANCE
def test_winding_capacitance_of_the_fixture():
    # between the halves: Cw43 142.51 + Cw8 10.4594 + Cw30 10.4594 + Cw16 10.912 + Cw33 10.912
    #   + Cw14 4.588 + Cw34 4.588 + Cw23 0.868 + Cw31 0.868 = 196.1648 fF
    # p to vss: Cw51 8.56219 + Cw48 30.5098 + Cw40 50.3732 + Cw39 48.6608 + Cw50 39.1886 + Cw24 35.3068
    #   + Cw17 51.0936 = 263.6950 fF
    # n to vss: Cw7 8.56219 + Cw18 30.5098 + Cw26 50.3732 + Cw9 48.6608 + Cw44 65.4406 + Cw32 35.3068
    #   + Cw36 51.0936 = 289.9470 fF
    # 196.1648 + 263.6950 x 289.9470 / 553.6420 = 196.1648 + 138.0993 = 334.2641 fF
    _, model, chain = merge(EXTRACTED, INFO)
    value = winding_capacitance(EXTRACTED, groups(model, chain), "vss") * 1e15
    assert value == pytest.approx(334.2641, rel=1e-5)
    # the ports alone, as an unsegmented reading would take them, give far less
    ports_only = {"p": ["p"], "n": ["n"]}
    with pytest.raises(MergeError, match="between p and n"):
        winding_capacitance(EXTRACTED, ports_only, "vss")


def test_winding_capacitance_at_the_voltages_of_the_segments():
    # differential drive, each node at its segment's mean voltage (segment_voltages)
    # between the halves, C x (v_a - v_b)^2: Cw43 p4-n4 142.51 x 0.214587 = 30.5808, and the pairs
    #   10.4594 x 0.224927, 10.912 x 0.232842, 4.588 x 0.305473 and 0.868 x 0.142822, each twice,
    #   2 x 6.41885 = 12.8377, so 43.4185 fF
    # to vss, C x mean v^2: p and n 8.56219 x 0.25, p1 and n1 30.5098 x 0.243985, p2 and n2
    #   50.3732 x 0.180324, p3 and n3 48.6608 x 0.108298, p5 and n5 35.3068 x 0.021836, p6 and n6
    #   51.0936 x 0.004343, each twice, 49.8614, with p4 39.1886 and n4 65.4406 x 0.054457, 5.6978,
    #   so 55.5592 fF
    # 43.4185 + 55.5592 = 98.9777 fF, against 334.2641 fF with every node at its port's voltage
    _, model, chain = merge(EXTRACTED, INFO)
    voltages = {chain.nodes[net]: value for net, value in segment_voltages(INFO).items() if net in chain.nodes}
    value = winding_capacitance(EXTRACTED, groups(model, chain), "vss", voltages) * 1e15
    assert value == pytest.approx(98.9777, rel=1e-4)
    assert value != pytest.approx(334.2641, rel=0.5)
    del voltages[chain.nodes["p3"]]
    with pytest.raises(MergeError, match=f"no voltage for node {chain.nodes['p3']}"):
        winding_capacitance(EXTRACTED, groups(model, chain), "vss", voltages)


def test_winding_capacitance_needs_the_capacitance_between_the_halves():
    _, model, chain = merge(EXTRACTED, INFO)
    text = EXTRACTED
    for line in EXTRACTED.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("Cw") and fields[2] != "vss":
            text = without(text, line)
    with pytest.raises(MergeError, match="no capacitance between p and n or their segments"):
        winding_capacitance(text, groups(model, chain), "vss")


def test_winding_capacitance_needs_both_substrate_capacitances():
    _, model, chain = merge(EXTRACTED, INFO)
    text = EXTRACTED
    for line in EXTRACTED.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("Cw") and fields[2] == "vss" and fields[1] in groups(model, chain)["n"]:
            text = without(text, line)
    with pytest.raises(MergeError, match="no capacitance between n and vss"):
        winding_capacitance(text, groups(model, chain), "vss")


@pytest.mark.parametrize("card, says", [
    ("Cw43 net_n46_6_105_m4 net_n98_3_137_m5 1.4x-13", "not a value"),
    ("Cw43 net_n46_6_105_m4 net_n98_3_137_m5", "has no value"),
])
def test_garbled_capacitor_card_is_refused(card, says):
    _, model, chain = merge(EXTRACTED, INFO)
    text = EXTRACTED.replace("Cw43 net_n46_6_105_m4 net_n98_3_137_m5 1.4251e-13", card)
    assert text != EXTRACTED
    with pytest.raises(MergeError, match=says):
        winding_capacitance(text, groups(model, chain), "vss")


# SEGMENTED MODEL AGAINST THE LUMPED ONE
def test_segmented_model_at_low_frequency_is_the_lumped_coil():
    # the same metal in pieces: the resistances add up to the lumped Rs, and the Greenhouse sum of
    # the pieces' partial inductances lies within 3% of the current-sheet Ls of 1.957 nH
    model = segmented_model(INFO)
    lumped = coil_model(INFO)
    assert model.series_resistance() == pytest.approx(lumped.rs, rel=1e-3)
    assert model.total_inductance() == pytest.approx(lumped.ls, rel=0.03)
    # the run through ngspice at 10 MHz, where the capacitances do nothing
    assert model.total_inductance() != pytest.approx(lumped.ls / 2, rel=0.2)


def test_merged_schematic_at_low_frequency_reads_the_lumped_coil(tmp_path):
    merged, model, _ = merge(SCHEMATIC, INFO, schematic=True)
    circuit = "\n".join([library(), merged, "xcoil p ct n 0 ind_diff"])
    frequency, admittance = ac_differential(circuit, ("p", "n"), tmp_path, 10e6, 20e6, 11)
    impedance = 1 / admittance[0]
    lumped = coil_model(INFO)
    assert impedance.real == pytest.approx(lumped.rs, rel=0.01)
    assert impedance.imag / (2 * math.pi * frequency[0]) == pytest.approx(lumped.ls, rel=0.03)


def test_energy_weighting_at_two_turns_against_a_hand_calculation():
    # Voltage along each half by hand, in differential drive (p at +0.5 V, n at -0.5 V, tap at 0),
    # taken as linear in the centre-line length from the end of the lead (46 um) to the axis.
    # Segment lengths of p: p1 105, p2 212, p3 204.7, p4 214.6, p5 156.7, p6 224, tail 16 um, 1133 um
    # in all. The node of each segment sits at its middle: 52.5, 211, 419.35, 629, 814.65, 1005 um,
    # so the voltages over 0.5 V are 0.954, 0.814, 0.630, 0.445, 0.281, 0.113, and the lead's is 1.
    hand = {"p": 1.0, "p1": 0.954, "p2": 0.814, "p3": 0.630, "p4": 0.445, "p5": 0.281, "p6": 0.113}
    hand.update({f"n{net[1:]}" if net != "p" else "n": -value for net, value in hand.items()})
    voltages = {net: 0.5 * value for net, value in hand.items()}
    voltages["ct"] = 0.0
    model = segmented_model(INFO)

    # ground: each segment's oxide capacitance at its own voltage, against all at the port's
    ground_hand = sum(part.oxide_c * voltages[net] ** 2 for net, part in model.ground.items())
    ground_lumped = sum(part.oxide_c for part in model.ground.values()) * 0.25
    weight = ground_hand / ground_lumped
    assert 0.33 < weight < 0.42  # about one third; the lead sits at the port
    effective = effective_capacitance(model)
    lumped = effective_capacitance(model, voltages=lumped_voltages(model))
    assert effective["ground"] / lumped["ground"] == pytest.approx(weight, rel=0.03)

    # facing turns: p1 against n6 on the bottom side, (0.954 + 0.113) / 2 = 0.5335, squared 0.2846
    # of the energy the same capacitance stores across the ports
    pair = frozenset(("p1", "n6"))
    assert pair in model.between
    assert ((voltages["p1"] - voltages["n6"]) ** 2) == pytest.approx(0.2846, rel=1e-3)
    assert effective["between"] / lumped["between"] == pytest.approx(0.25, abs=0.05)
    # a lumped model would count every one of them in full
    assert lumped["between"] == pytest.approx(sum(model.between.values()), rel=1e-9)


def test_self_resonances_against_hand_values(tmp_path):
    # The schematic merge with each substrate resistance shorted, so every capacitance is plain.
    # Hand values with L = 1.957 nH (current sheet) and the model's capacitances:
    #   oxide to ground 546.52 fF in all, between the halves 186.19 fF
    # single-ended, n grounded: the voltage falls from 1 to 0 along the whole coil, so the ground
    #   capacitance counts about one third, 182.2 fF, and the facing and crossing capacitance about a
    #   quarter, 46.5 fF; 228.7 fF gives 1 / (2 pi sqrt(1.957e-9 x 228.7e-15)) = 7.52 GHz
    # differential: each half falls from 0.5 V to 0, so the ground capacitance counts a twelfth,
    #   45.5 fF, and with 46.5 fF between the halves 92.1 fF gives 11.85 GHz
    merged, model, _ = merge(SCHEMATIC, INFO, schematic=True)
    lossless = re.sub(r"^(Rmodel_sub_\S+ \S+ \S+) \S+$", r"\1 1e-3", merged, flags=re.M)
    assert lossless != merged
    assert sum(part.oxide_c for part in model.ground.values()) * 1e15 == pytest.approx(546.52, rel=1e-3)
    assert sum(model.between.values()) * 1e15 == pytest.approx(186.19, rel=1e-3)
    single = reading(*ac_y11("\n".join([library(), lossless, "xcoil p ct 0 0 ind_diff"]), "p",
                             tmp_path / "single")).srf_hz
    differential = self_resonance(*ac_differential("\n".join([library(), lossless, "xcoil p ct n 0 ind_diff"]),
                                                   ("p", "n"), tmp_path / "differential"))
    assert single / 1e9 == pytest.approx(7.52, rel=0.12)
    assert differential / 1e9 == pytest.approx(11.85, rel=0.12)
    assert differential > 1.3 * single


# CLOSED FORM
def read_back(tmp_path, text):
    circuit = "\n".join([library(), text, "xcoil p ct 0 0 ind_diff"])
    frequency, y11 = ac_y11(circuit, "p", tmp_path)
    return reading(frequency, y11)


def test_schematic_merge_is_the_closed_form(tmp_path):
    merged, model, _ = merge(SCHEMATIC, INFO, schematic=True)
    measured = read_back(tmp_path, merged)
    l_closed, q_closed = model.l_q()
    assert measured.l_h * 1e9 == pytest.approx(l_closed * 1e9, rel=0.002)
    assert measured.q == pytest.approx(q_closed, rel=0.002)


def test_merged_extraction_agrees_with_the_closed_form(tmp_path):
    merged, model, _ = merge(EXTRACTED, INFO)
    measured = read_back(tmp_path, merged)
    l_closed, q_closed = model.l_q()
    assert measured.l_h == pytest.approx(l_closed, rel=0.02)
    assert measured.q == pytest.approx(q_closed, rel=0.03)


def test_merged_extraction_agrees_with_the_lumped_model(tmp_path):
    merged, _, _ = merge(EXTRACTED, INFO)
    measured = read_back(tmp_path, merged)
    l_lumped, q_lumped = coil_model(INFO).l_q()
    assert measured.l_h == pytest.approx(l_lumped, rel=0.1)
    assert measured.q == pytest.approx(q_lumped, rel=0.1)


def test_merge_follows_the_resistor_corner():
    nominal, _, _ = merge(SCHEMATIC, INFO, Corner("nom", 27), schematic=True)
    hot, _, _ = merge(SCHEMATIC, INFO, Corner("high", 125), schematic=True)
    lengths = [float(card.split("l=")[1]) for card in nominal.splitlines() if "_m5 " in card]
    hot_lengths = [float(card.split("l=")[1]) for card in hot.splitlines() if "_m5 " in card]
    # the skin factor falls as the resistivity rises, so the hot corner's drawn length is shorter
    assert len(lengths) == len(hot_lengths) > 0
    assert all(h < n for h, n in zip(hot_lengths, lengths))


def test_substrate_resistance_lowers_q(tmp_path):
    # the same merged extraction with each substrate resistance shorted ties Magic's capacitance
    # straight to vss, which is what the merge did before the substrate branch was added
    merged, _, _ = merge(EXTRACTED, INFO)
    shorted = "\n".join(" ".join(card.split()[:3] + ["1e-3"]) if card.startswith("RCw") else card
                        for card in merged.splitlines()) + "\n"
    assert shorted != merged
    lossy = read_back(tmp_path / "lossy", merged)
    lossless = read_back(tmp_path / "lossless", shorted)
    print(f"Q {lossy.q:.3f} with the substrate resistance, {lossless.q:.3f} without; "
          f"self-resonance {lossy.srf_hz / 1e9:.3f} GHz and {lossless.srf_hz / 1e9:.3f} GHz")
    assert lossless.q > 1.1 * lossy.q
