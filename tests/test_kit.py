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
