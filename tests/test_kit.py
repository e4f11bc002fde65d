import pytest

from becket_coil import kit


def test_met5_rules_come_from_the_deck():
    rules = kit.metal_rules()
    assert rules.met5_width == 1.6
    assert rules.met5_space == 1.6
    assert rules.via4_size == 0.8
    assert rules.via4_space == 0.8
    assert rules.via4_met4_enclosure == 0.19
    assert rules.via4_met5_enclosure == 0.31
    assert rules.grid == 0.005


def test_ring_rules_come_from_the_kit():
    rules = kit.ring_rules()
    assert rules.licon_size == 0.17
    assert rules.tap_licon_enclosure == 0.12
    assert rules.psdm_tap_enclosure == 0.125


def test_wrong_kit_is_refused():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.metal_rules("nokit")


def test_missing_pdk_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.kit_dir()


def test_missing_rule_is_refused():
    with pytest.raises(kit.KitError, match="m9.1"):
        kit.rule("m9.1")


def test_garbled_deck_is_refused(tmp_path, monkeypatch):
    deck = tmp_path / "sky130A" / "libs.tech" / "klayout" / "drc"
    deck.mkdir(parents=True)
    (deck / "sky130A_mr.drc").write_text('m5.width(1.6).output("m5.1", "m5.1 : min. m5 width")\n')
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="m5.1"):
        kit.rule("m5.1")


@pytest.mark.parametrize("section, corner, temp", [("tt", "nom", 27), ("tt", "nom", 125), ("hh", "high", -40)])
def test_sheet_resistor_matches_ngspice(tmp_path, section, corner, temp):
    import os

    from becket_coil.spice import run_ngspice
    deck = "\n".join([
        "* kit resistor against ngspice",
        f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice {section}",
        f".temp {temp}",
        "r1 a 0 sky130_fd_pr__res_generic_m5 w=30 l=300",
        "v1 a 0 1",
        ".control", "set num_threads=1", "op", "print -1/i(v1)", ".endc", ".end", ""])
    log = run_ngspice(deck, tmp_path)
    simulated = float(log.split("-1/i(v1) =")[1].split()[0])
    resistor = kit.sheet_resistor("sky130_fd_pr__res_generic_m5", corner)
    assert resistor.ohms(temp, 30, 300) == pytest.approx(simulated, rel=1e-4)
    # the model card's tref = 30 and the drawn width alone would be about 1% off
    assert resistor.rsh * (1 + resistor.tc1 * (temp - 30) + resistor.tc2 * (temp - 30) ** 2) * 10 != \
        pytest.approx(simulated, rel=2e-3)


def test_well_ring_rules_come_from_the_kit():
    rules = kit.well_ring_rules()
    assert rules.nwell_width == 0.84
    assert rules.nwell_tap_enclosure == 0.18
    assert rules.nsdm_tap_enclosure == 0.125
    assert rules.poly_contact_space == 0.19
    assert kit.ring_rules().poly_contact_space == 0.235


def test_routing_rules_agree_with_magics_contacts():
    rules = kit.routing_rules()
    assert (rules.via1.size, rules.via1.pitch, rules.via1.border) == (0.15, 0.32, 0.055)
    assert rules.via2.below_end == 0.085  # from Magic, which the deck lacks
    assert rules.via4.border == rules.via4.below == 0.19
    assert (rules.met4.wide_space, rules.met4.wide_width) == (0.4, 3.0)
    assert rules.cut("met3", "met4") is rules.via3


def test_substrate_caps_are_the_nominal_ones():
    caps = kit.substrate_caps()
    stack = kit.metal_stack()
    assert list(caps) == ["poly", "li", "met1", "met2", "met3", "met4", "met5"]
    assert (caps["met5"].area, caps["met5"].fringe) == (stack.met5_area, stack.met5_fringe)
    assert (caps["met4"].area, caps["met4"].fringe) == (stack.met4_area, stack.met4_fringe)
    # the nominal block, not the corners of lower capacitance that follow it (met1 area 20.2 there)
    assert (caps["met1"].area, caps["met1"].fringe) == (25.78, 40.57)


def test_magic_file_without_a_layer_is_refused(tmp_path, monkeypatch):
    tech = tmp_path / "sky130A" / "libs.tech" / "magic"
    tech.mkdir(parents=True)
    (tech / "sky130A.tech").write_text("tech\nend\nextract\nvariants ()\n defaultareacap allm1 metal1 25.78\nend\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="poly area capacitance"):
        kit.substrate_caps()
