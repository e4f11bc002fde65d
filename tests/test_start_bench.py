import tomllib
from pathlib import Path

import numpy as np
import pytest

from becket_coil.spice import log_errors
from becket_coil.waveform import WaveformError
from benches.start import (BAND, FORCED, REJECTED_ITERATE, TOUCH, StartError, branch_ratio, crossings,
                           check_standby_branch, final_current, open_loop, physical, read_standby,
                           read_sweep, release, threshold)
from benches.start_margin import probe_deck, share

ROOT = Path(__file__).resolve().parent.parent
CONFIG = tomllib.loads((ROOT / "signoff" / "vco.toml").read_text())


# CROSSINGS
# The forced line runs 0 V to 1.8 V in 2 mV steps, as the bench sweeps it.
FORCED_LINE = np.linspace(0, 1.8, 901)


def test_one_crossing():
    returned = 1.2 + 0.3 * (1.2 - FORCED_LINE)  # falls through the line at 1.2 V
    found = crossings(FORCED_LINE, returned)
    assert [kind for _, kind in found] == ["cross"]
    assert found[0][0] == pytest.approx(1.2, abs=1e-9)


def test_three_crossings():
    # the cubic (x - 0.4)(x - 0.9)(x - 1.4) meets the line three times, at none of the samples
    shifted = FORCED_LINE + 0.001
    returned = FORCED_LINE - (shifted - 0.4) * (shifted - 0.9) * (shifted - 1.4)
    found = crossings(FORCED_LINE, returned)
    assert [kind for _, kind in found] == ["cross"] * 3
    assert [x for x, _ in found] == pytest.approx([0.399, 0.899, 1.399], abs=1e-4)


def test_touch_counts_as_an_equilibrium():
    # a healthy crossing at 1.2 V, and a parabola that comes down to 0.5 mV above the line at 0.6 V
    gap = np.where(FORCED_LINE < 0.9, 0.5e-3 + 2.0 * (FORCED_LINE - 0.6) ** 2, 0.3 * (1.2 - FORCED_LINE))
    found = crossings(FORCED_LINE, FORCED_LINE + gap)
    assert [kind for _, kind in found] == ["touch", "cross"]
    assert found[0][0] == pytest.approx(0.6, abs=1e-9)


def test_exact_touch_on_a_sample():
    gap = 2.0 * (FORCED_LINE - 0.6) ** 2
    found = crossings(FORCED_LINE, FORCED_LINE + gap)
    assert [kind for _, kind in found] == ["touch"]


def test_near_miss_is_no_touch():
    gap = 1.5 * TOUCH + (FORCED_LINE - 0.6) ** 2
    assert crossings(FORCED_LINE, FORCED_LINE + gap) == []


def test_sweep_that_never_crosses():
    assert crossings(FORCED_LINE, np.full_like(FORCED_LINE, 0.88) - 0.9) == []


@pytest.mark.parametrize("forced, returned, message", [
    (FORCED_LINE, FORCED_LINE[:-1], "one length"),
    (FORCED_LINE[:2], FORCED_LINE[:2], "3 points"),
    (FORCED_LINE, np.where(FORCED_LINE > 1, np.nan, FORCED_LINE), "not finite"),
    (FORCED_LINE[::-1], FORCED_LINE, "does not rise"),
])
def test_garbled_sweep_fails(forced, returned, message):
    with pytest.raises(StartError, match=message):
        crossings(forced, returned)


# START READER
# 10 us after a supply dip in 4 ns steps, read over the last 1 us and the 1 us before it
TIME = np.arange(2501) * 4e-9
STANDBY = 80e-6
WINDOW = 1e-6


def test_current_that_settles_at_standby():
    current = STANDBY * (1 - np.exp(-TIME / 0.3e-6))
    assert final_current(TIME, current, WINDOW) / STANDBY == pytest.approx(1.0, abs=1e-9)


def test_current_that_settles_low():
    current = 0.13 * STANDBY * (1 - np.exp(-TIME / 0.3e-6))
    assert final_current(TIME, current, WINDOW) / STANDBY == pytest.approx(0.13, rel=1e-6)


@pytest.mark.parametrize("period", [1e-6, 2e-6, 0.3e-6])
def test_current_that_oscillates_fails(period):
    # around the standby value, so its mean would pass a ratio row
    current = STANDBY * (1 + 0.2 * np.sin(2 * np.pi * TIME / period))
    with pytest.raises(StartError, match="swings|moves"):
        final_current(TIME, current, WINDOW)


def test_current_still_rising_fails():
    current = STANDBY * (1 - np.exp(-TIME / 5e-6))
    with pytest.raises(StartError, match="still moves"):
        final_current(TIME, current, WINDOW)


def test_drift_just_inside_the_band_is_read():
    # a straight ramp: the last two window means differ by the slope times one window
    slope = 0.99 * BAND * STANDBY / WINDOW
    current = STANDBY + slope * (TIME - TIME[-1])
    assert final_current(TIME, current, WINDOW) == pytest.approx(STANDBY - slope * WINDOW / 2, rel=1e-9)


def test_drift_just_past_the_band_fails():
    slope = 1.02 * BAND * STANDBY / WINDOW
    current = STANDBY + slope * (TIME - TIME[-1])
    with pytest.raises(StartError, match="still moves"):
        final_current(TIME, current, WINDOW)


@pytest.mark.parametrize("time, current, message", [
    (TIME, np.full(len(TIME) - 1, STANDBY), "one length"),
    (TIME, np.where(TIME > 5e-6, np.nan, STANDBY), "not finite"),
    (TIME[::-1], np.full(len(TIME), STANDBY), "does not rise"),
    (TIME[:300], np.full(300, STANDBY), "shorter than two windows"),
    (TIME, np.full(len(TIME), -STANDBY), "not positive"),
])
def test_garbled_start_fails(time, current, message):
    with pytest.raises(StartError, match=message):
        final_current(time, current, WINDOW)


# SUPPLY BRANCH
SUPPLY = np.linspace(0, 1.8, 181)


def full(supply):
    return 40e-6 + 20e-6 * supply


def test_branch_ratio_picks_the_least_in_both_orders():
    down = np.linspace(1.8, 1.69, 12)
    dip = full(SUPPLY) * np.where(np.isclose(SUPPLY, 1.75), 0.5, 1.0)
    assert branch_ratio((SUPPLY, dip), (down, full(down)), 1.7, 1.8) == pytest.approx(0.5)
    rise = full(SUPPLY) * np.where(np.isclose(SUPPLY, 1.75), 1.5, 1.0)
    assert branch_ratio((SUPPLY, rise), (down, full(down)), 1.7, 1.8) == pytest.approx(1.0)
    low_down = full(down) * np.where(np.isclose(down, 1.72), 0.5, 1.0)
    assert branch_ratio((SUPPLY, full(SUPPLY)), (down, low_down), 1.7, 1.8) == pytest.approx(1.0)


def test_branch_ratio_ignores_supplies_below_the_range():
    up = full(SUPPLY) * np.where(SUPPLY < 1.69, 0.1, 1.0)
    down = np.linspace(1.8, 1.69, 12)
    assert branch_ratio((SUPPLY, up), (down, full(down)), 1.7, 1.8) == pytest.approx(1.0)


@pytest.mark.parametrize("up, down, message", [
    ((SUPPLY[:100], full(SUPPLY[:100])), (SUPPLY, full(SUPPLY)), "covers"),
    ((SUPPLY, full(SUPPLY)), (SUPPLY[175:], full(SUPPLY[175:])), "covers"),
    ((SUPPLY, full(SUPPLY)[:-1]), (SUPPLY, full(SUPPLY)), "one length"),
    ((np.r_[SUPPLY, 1.8], np.r_[full(SUPPLY), 1e-6]), (SUPPLY, full(SUPPLY)), "repeats"),
    ((SUPPLY, full(SUPPLY)), (SUPPLY, np.where(SUPPLY > 1.75, 0.0, full(SUPPLY))), "not positive"),
])
def test_garbled_branch_fails(up, down, message):
    with pytest.raises(StartError, match=message):
        branch_ratio(up, down, 1.7, 1.8)


# RELEASE OF THE START-UP
def test_release_is_the_last_point_before_the_comparator_acts():
    switch = np.where(FORCED_LINE > 1.35, 1.8, 0.0)
    supply = 100e-6 * (1.8 - FORCED_LINE)
    onset, current = release(FORCED_LINE, switch, supply, 1.8)
    assert onset == pytest.approx(1.35, abs=1e-9)
    assert current == pytest.approx(100e-6 * 0.45)


def test_threshold_is_the_input_where_the_output_passes_half_the_supply():
    sense = 1.8 - FORCED_LINE
    switch = np.clip((0.7 - sense) * 40 + 0.9, 0, 1.8)  # 0.9 V out at 0.7 V in
    assert threshold(sense, switch, 1.8) == pytest.approx(0.7, abs=1e-9)
    with pytest.raises(StartError, match="does not switch"):
        threshold(sense, np.zeros_like(sense), 1.8)


def test_comparator_that_never_switches_fails():
    with pytest.raises(StartError, match="does not switch"):
        release(FORCED_LINE, np.zeros_like(FORCED_LINE), FORCED_LINE, 1.8)
    with pytest.raises(StartError, match="does not switch"):
        release(FORCED_LINE, np.full_like(FORCED_LINE, 1.8), FORCED_LINE, 1.8)


# LOOP BROKEN AT THE GATE LINE
NETLIST = """\
.subckt ptat_bias en_bias nd dn vdd vss
xmp1 na pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
xmp2 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
xmn2 pg na qb vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1
xsc sx pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1
xoffp pg en_bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends ptat_bias
.subckt vco_core vdd vss en_bias nd dn
xbias en_bias nd dn vdd vss ptat_bias
.ends vco_core
"""


def test_open_loop_moves_every_gate_but_the_diode():
    opened = open_loop(NETLIST).splitlines()
    assert opened[0].endswith(f" {FORCED}")
    assert opened[1].split()[2] == FORCED  # xmp1
    assert opened[2].split()[1:3] == ["pg", "pg"]  # the diode returns the line
    assert opened[3].split()[1] == "pg"  # a drain on the line stays
    assert opened[4].split()[2] == FORCED  # the start-up's sense copy
    assert opened[5].split()[1:3] == ["pg", "en_bias"]
    assert opened[7].split()[-1] == FORCED
    assert opened[8].split() == ["xbias", "en_bias", "nd", "dn", "vdd", "vss", FORCED, "ptat_bias"]


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("ptat_bias", "other"), "no .subckt ptat_bias"),
    (lambda text: text.replace("xmp2 pg pg", "xmp2 pg na"), "no diode-connected"),
    (lambda text: text.replace(" pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8", " na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8", 1)
     .replace("xsc sx pg", "xsc sx na"), "besides its diode"),
    (lambda text: text.replace("xbias en_bias nd dn vdd vss ptat_bias", ""), "0 instances"),
    (lambda text: text.replace("en_bias nd dn vdd vss\n", f"en_bias nd dn vdd vss {FORCED}\n", 1), "already has"),
])
def test_open_loop_refuses_a_netlist_it_cannot_break(edit, message):
    with pytest.raises(StartError, match=message):
        open_loop(edit(NETLIST))


# OUTPUTS OF NGSPICE
def test_standby_line_is_read_once():
    assert read_standby("x\nstart_standby_a = 8.2346E-05\n") == pytest.approx(82.346e-6)
    for log in ("", "start_standby_a = 1e-5\nstart_standby_a = 1e-5\n", "start_standby_a = nan\n",
                "start_standby_a = -1e-5\n", "start_standby_a = many\n"):
        with pytest.raises(StartError):
            read_standby(log)


def test_sweep_reader(tmp_path):
    path = tmp_path / "down.data"
    path.write_text(" v-sweep supply\n 1.8 8e-05\n 1.79 7.9e-05\n 1.78 7.8e-05\n")
    supply, current = read_sweep(path, ["supply"])
    assert list(supply) == [1.8, 1.79, 1.78]
    path.write_text(" v-sweep supply\n 1.8 8e-05\n 1.79 7.9e-05\n 1.8 7.8e-05\n")
    with pytest.raises(StartError, match="one way"):
        read_sweep(path, ["supply"])
    path.write_text(" v-sweep supply\n 1.8 8e-05\n 1.79 seven\n")
    with pytest.raises(WaveformError):
        read_sweep(path, ["supply"])
    with pytest.raises(WaveformError, match="no column"):
        read_sweep(path, ["other"])
    with pytest.raises(WaveformError, match="missing"):
        read_sweep(tmp_path / "none.data", ["supply"])


def test_only_a_rejected_iterate_is_let_through():
    log = ("Note: Starting spice3 gmin stepping\nError: 1040.02 out of range for cosh\n"
           "    in line b.xvco.xvar.xvn.bcg\n\nNote: spice3 gmin stepping completed\n")
    assert log_errors(log) != []
    assert log_errors(log, REJECTED_ITERATE) == []
    assert log_errors(log + "Error: no such vector supply\n", REJECTED_ITERATE) == ["Error: no such vector supply"]


# CONFIGURATION
def test_every_start_row_reads_the_start_bench_at_every_corner_and_sample():
    rows = {row["name"]: row for row in CONFIG["spec"] if row["name"].startswith("start_")}
    figures = {"crossings", "cross_ratio", "branch_ratio", "wake_ratio", "ramp_ratio", "dip_ratio"}
    assert {row["figure"].split(".")[1] for row in rows.values()} == figures
    for row in rows.values():
        assert row["figure"].startswith("start.")
        assert "corners" not in row
        assert row.get("samples", 30) == 30
    assert sum("samples" in row for row in rows.values()) == len(figures)


# SHARE OF THE REFERENCE WHERE THE START-UP ACTS
def test_probe_deck_writes_the_reference_beside_the_columns():
    deck = "* t\n.control\ndc vforced 0 1.801 0.002\nlet supply = -i(vvdd)\nwrdata loop.data v(a) supply\n.endc\n"
    probed = probe_deck(deck, device="@m.x[id]")
    assert "save all @m.x[id]\ndc vforced" in probed
    assert "wrdata margin.data v(a) supply reference" in probed
    for broken in (deck.replace("wrdata loop.data", "wrdata other.data"), deck.replace("dc vforced", "op")):
        with pytest.raises(StartError):
            probe_deck(broken)


def test_share_reads_the_reference_where_the_comparator_begins_to_act():
    returned = 1.2 + 0.3 * (1.2 - FORCED_LINE)
    reference = 10e-6 * np.clip(1.8 - FORCED_LINE, 0, None) ** 2 / 0.36  # 10 uA at the crossing
    switch = np.where(FORCED_LINE > 1.5, 1.8, 0.0)
    at, part = share(FORCED_LINE, returned, switch, reference, 1.8)
    assert at == pytest.approx(10e-6, rel=1e-3)
    assert part == pytest.approx(0.3 ** 2 / 0.36, rel=1e-2)  # 1.5 V is the last point before it acts


def test_share_needs_one_operating_point():
    shifted = FORCED_LINE + 0.001
    returned = FORCED_LINE - (shifted - 0.4) * (shifted - 0.9) * (shifted - 1.4)
    with pytest.raises(StartError, match="crosses 3 times"):
        share(FORCED_LINE, returned, np.zeros_like(FORCED_LINE), FORCED_LINE, 1.8)


def test_points_outside_the_rails_are_dropped_only_where_no_crossing_can_hide():
    returned = 1.2 + 0.3 * (1.2 - FORCED_LINE)
    spurious = returned.copy()
    spurious[[700, 701, 800]] = -2.58  # at 1.4 V and 1.6 V, where the line lies below the forced one
    kept = physical(FORCED_LINE, spurious, -0.6, 2.4)
    assert np.count_nonzero(~kept) == 3
    assert crossings(FORCED_LINE[kept], spurious[kept]) == crossings(FORCED_LINE, returned)
    at_crossing = returned.copy()
    at_crossing[600] = -2.58  # 1.2 V, the crossing itself
    with pytest.raises(StartError, match="could lie"):
        physical(FORCED_LINE, at_crossing, -0.6, 2.4)
    at_end = returned.copy()
    at_end[-1] = 9.0
    with pytest.raises(StartError, match="could lie"):
        physical(FORCED_LINE, at_end, -0.6, 2.4)
    many = returned.copy()
    many[700:760] = -2.58
    with pytest.raises(StartError, match="60 of 901"):
        physical(FORCED_LINE, many, -0.6, 2.4)


def test_points_outside_the_rails_up_to_a_twentieth_of_the_sweep():
    returned = 1.2 + 0.3 * (1.2 - FORCED_LINE)
    inside = returned.copy()
    inside[700:745] = -2.58  # 45 of 901 points
    assert np.count_nonzero(~physical(FORCED_LINE, inside, -0.6, 2.4)) == 45
    past = returned.copy()
    past[700:746] = -2.58
    with pytest.raises(StartError, match="46 of 901"):
        physical(FORCED_LINE, past, -0.6, 2.4)


# STANDBY BRANCH
DOWN = np.linspace(1.8, 1.69, 12)


@pytest.mark.parametrize("standby, first", [(80e-6 * 1.0099, 80e-6), (80e-6, 80e-6 * 0.9901)])
def test_standby_within_a_percent_of_the_wake_is_taken(standby, first):
    current = first * (1 - 0.1 * (1.8 - DOWN))
    check_standby_branch(80e-6, standby, DOWN, current)


@pytest.mark.parametrize("standby, first, name", [(80e-6 * 1.0101, 80e-6, "standby operating point"),
                                                  (80e-6, 80e-6 * 0.9899, "first point")])
def test_standby_just_past_a_percent_of_the_wake_fails(standby, first, name):
    current = first * (1 - 0.1 * (1.8 - DOWN))
    with pytest.raises(StartError, match=name):
        check_standby_branch(80e-6, standby, DOWN, current)


@pytest.mark.parametrize("drop, fails", [(0.099, False), (0.101, True)])
def test_down_sweep_may_not_jump_a_tenth(drop, fails):
    current = np.full(len(DOWN), 80e-6)
    current[6:] *= 1 - drop
    if fails:
        with pytest.raises(StartError, match="jumps by 10.1% at 1.74 V"):
            check_standby_branch(80e-6, 80e-6, DOWN, current)
    else:
        check_standby_branch(80e-6, 80e-6, DOWN, current)
