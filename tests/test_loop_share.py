import math

import pytest

from benches.loop_share import GIVEN, TAKEN, ShareError, probe_deck, read_currents, share

DECK = """* osc testbench, code 15, vctrl 0.2 V
.include header.spice
.control
set num_threads=1
tran 6e-12 1.2700e-07 0 6e-12
wrdata low.data v(outp) v(outn) i(vvdd)
.endc
.end
"""


# SHARE BY HAND
def test_share_by_hand():
    # the mirror is given 6 uA while the loop takes 2 uA of the 8 uA reference, 25%
    assert share(6e-6, 2e-6) == pytest.approx(25.0, rel=1e-12)


def test_share_when_the_loop_is_idle():
    # a steal device that leaks a picoamp of either sense reads as no share
    assert share(8e-6, 1e-12) == pytest.approx(1.25e-5, rel=1e-6)
    assert share(8e-6, -1e-12) == 0.0


@pytest.mark.parametrize("given, taken", [(6e-6, 2e-6), (2e-6, 6e-6)])
def test_given_and_taken_are_not_swapped(given, taken):
    assert share(given, taken) == pytest.approx(100 * taken / (given + taken), rel=1e-12)


@pytest.mark.parametrize("given, taken, message", [
    (0.0, 1e-6, "not a positive current"), (-1e-6, 1e-6, "not a positive current"),
    (8e-6, -2e-9, "wrong sense"), (math.nan, 1e-6, "not a number"), (8e-6, math.inf, "not a number"),
])
def test_share_refuses(given, taken, message):
    with pytest.raises(ShareError, match=message):
        share(given, taken)


# DECK
def test_probe_deck_saves_and_averages_the_last_window():
    lines = probe_deck(DECK).splitlines()
    tran = lines.index("tran 6e-12 1.2700e-07 0 6e-12")
    assert lines[tran - 1] == f"save v(outp) {GIVEN} {TAKEN}"
    assert lines[tran + 1] == f"meas tran loop_given avg {GIVEN} from=1.17e-07 to=1.27e-07"
    assert lines[tran + 3] == f"meas tran loop_taken avg {TAKEN} from=1.17e-07 to=1.27e-07"
    assert not any(line.startswith("wrdata") for line in lines)


def test_probe_deck_without_a_transient():
    with pytest.raises(ShareError, match="no 'tran"):
        probe_deck(DECK.replace("tran 6e-12 1.2700e-07 0 6e-12\n", "op\n"))


# LOG
def test_currents_from_a_log():
    assert read_currents("loop_given = 6.1e-06\nloop_taken = 1.9e-06\n") == (6.1e-06, 1.9e-06)


@pytest.mark.parametrize("log, message", [
    ("loop_given = 6.1e-06\n", "holds"),
    ("", "holds"),
    ("loop_given = 6.1e-06\nloop_taken = $&loop_taken\n", "unparsed"),
])
def test_currents_refused(log, message):
    with pytest.raises(ShareError, match=message):
        read_currents(log)
