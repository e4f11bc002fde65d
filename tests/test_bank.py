from collections import Counter
from statistics import mean

import gdstk
import klayout.db as db
import pytest

from becket_coil import kit, magic
from becket_coil.cells import bank, vco
from becket_coil.cells.layout import gds_boxes, nm
from becket_coil.cells.vco import VcoParams
from benches.tank_caps import drawn_mims

PINS = {"outp": (72, 5), "outn": (72, 5), "code0": (71, 5), "code1": (71, 5), "code2": (71, 5), "code3": (71, 5),
        "run_b": (71, 5), "vdd": (68, 5), "vss": (68, 5)}
PIN_LAYERS = [kit.GDS_LAYERS[name] for name in ("met1_pin", "met4_pin", "met5_pin")]


@pytest.fixture(scope="module")
def top(bank_layout):
    gds, _ = bank_layout
    return {cell.name: cell for cell in gdstk.read_gds(str(gds)).cells}[bank.CELL]


def kinds(top):
    """References of the top cell by device, and the generated cells of each."""
    counts, cells = Counter(), {}
    for reference in top.references:
        device = next(name for name in (bank.MIM, bank.NFET, bank.PFET) if reference.cell.name.startswith(name))
        counts[device] += 1
        cells.setdefault(device, []).append(reference.cell)
    return counts, cells


# PLACEMENT OF THE UNITS
@pytest.mark.parametrize("bits", [2, 4, 6])
def test_every_bit_is_centred_on_the_array(bits):
    found = bank.placement(bits)
    columns = max(column for _, column in found) + 1
    assert len(found) == 2 ** bits - 1 and max(row for row, _ in found) + 1 == bank.ROWS
    for bit in range(bits):
        places = [place for place, owner in found.items() if owner == bit]
        assert len(places) == 2 ** bit
        assert mean(row for row, _ in places) == (bank.ROWS - 1) / 2
        assert mean(column for _, column in places) == (columns - 1) / 2
    for (row, column), bit in found.items():
        assert found[(bank.ROWS - 1 - row, columns - 1 - column)] == bit
        if row != 1:
            assert found[(bank.ROWS - 1 - row, column)] == bit


def test_steps_stay_monotonic_under_a_gradient():
    found = bank.placement(4)
    for slope in (0.05, -0.05):
        weight = {bit: sum(1 + slope * (column + row) for (row, column), owner in found.items() if owner == bit)
                  for bit in range(4)}
        totals = [sum(weight[bit] for bit in range(4) if code >> bit & 1) for code in range(16)]
        assert all(later > earlier for earlier, later in zip(totals, totals[1:]))


# REFUSED SIZES
@pytest.mark.parametrize("define, says", [
    ("unit_w=1.99", "below the 2 um minimum side"),
    ("fixed_w=30.01", "above the 30 um maximum side"),
    ("fixed_w=15.575", "no whole number of 0.01 um steps"),
    ("bits=3", "needs an even bit count"),
    ("bits=5", "needs an even bit count"),
    ("switch_w=62", "not a whole number of switch_finger"),
    ("switch_finger=0.4", "0.42 um wide and 0.15 um long at least"),
])
def test_refused_size_writes_nothing(tmp_path, monkeypatch, capsys, define, says):
    def no_magic(*args, **kwargs):
        raise AssertionError("Magic ran for a refused size")

    monkeypatch.setattr(magic, "run", no_magic)
    monkeypatch.setattr(magic, "probe", no_magic)
    stale = tmp_path / "gds" / f"{bank.CELL}.gds"
    stale.parent.mkdir()
    stale.write_text("a layout of the last good size")
    assert bank.main(["--build", str(tmp_path), "-D", define]) == 2
    assert says in capsys.readouterr().err
    assert sorted(path.relative_to(tmp_path).as_posix() for path in tmp_path.rglob("*")) == ["gds"]


def test_even_bit_counts_are_accepted():
    for bits in (2, 4, 6):
        assert len(bank.check(VcoParams(bits=bits)).fingers) == bits


# BUILT BANK
def test_bank_holds_the_schematics_mims_and_switches(top):
    params = VcoParams()
    counts, cells = kinds(top)
    assert counts[bank.MIM] == 2 * params.fixed_units + 2 * (2 ** params.bits - 1)
    sides = Counter(bounding_side(cell) for cell in cells[bank.MIM])
    assert sides == {nm(params.fixed_w): 2 * params.fixed_units, nm(params.unit_w): 2 * (2 ** params.bits - 1)}

    # one switch a bit on each side, with a finger of switch_finger for every one the schematic has
    assert counts[bank.NFET] == 2 * params.bits
    fingers = sorted(gate_count(cell) for cell in cells[bank.NFET])
    per_bit = params.switch_w / params.switch_finger
    assert fingers == sorted(2 * [round(per_bit) * 2 ** bit for bit in range(params.bits)])
    assert counts[bank.PFET] == 4 * params.bits


def bounding_side(cell):
    (capm,) = gds_boxes(cell, "capm")
    assert capm.width == capm.height
    return capm.width


def gate_count(cell):
    diff = gds_boxes(cell, "diff")[0]
    return sum(1 for box in gds_boxes(cell, "poly") if box.y0 < diff.y0 and box.y1 > diff.y1)


def test_pins_are_labelled_on_metal_in_the_top_cell(top):
    assert {label.text: (label.layer, label.texttype) for label in top.labels} == PINS


def test_halves_mirror_each_other(bank_layout):
    gds, _ = bank_layout
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.top_cells()[0]
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in PIN_LAYERS:
            continue
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        mirrored = region.transformed(db.Trans(db.Trans.M90))
        assert (region ^ mirrored).is_empty(), f"layer {info} differs between the halves"


def test_each_node_has_its_sides_mims(bank_layout):
    gds, _ = bank_layout
    params = VcoParams()
    found, _ = drawn_mims(gds)
    count = params.fixed_units + 2 ** params.bits - 1
    area = params.fixed_units * params.fixed_w ** 2 + (2 ** params.bits - 1) * params.unit_w ** 2
    for node in ("outp", "outn"):
        assert found[node].count == count
        assert found[node].area == pytest.approx(area, rel=1e-6)


def test_layout_and_schematic_follow_the_same_sizes():
    params = VcoParams(bits=2, fixed_units=1, unit_w=5.0, switch_w=16.0)
    size = bank.check(params)
    assert (size.unit, size.fixed_units, size.fingers) == (5000, 1, (4, 8))
    text = vco.cell_schematic(bank.CELL, params)
    cards = [line for line in text.splitlines() if line.startswith("x")]
    assert sum(bank.MIM in card for card in cards) == 2 * 1 + 2 * 3
    assert sum(bank.NFET in card for card in cards) == 2 * 2
