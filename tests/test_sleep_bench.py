import os
import re
from pathlib import Path

import pytest

from becket_coil.spice import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "sleep.spice"
LIBRARY = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


@pytest.fixture(scope="module")
def netlist(vco_build):
    return vco_build / "build" / "spice" / "vco_core.spice"


def sleep_log(netlist, folder, process, vdd, temp):
    body = DECK.read_text().split("\n", 1)[1]
    deck = (f"* sleep at {process}, {vdd} V, {temp} C\n.lib {LIBRARY} {process}\n.option seed=1\n"
            f".temp {temp}\n.param vdd={vdd}\n.include {netlist}\n" + body)
    return run_ngspice(deck, folder, name="sleep")


# In signoff's run of the design of commit 37d919b, before the tank hold and the NAND of the
# enables, every operating point at ff_1v9_m40 fell back to ngspice's transient ramp, which ends with
# charging currents of tens of microamps, and the bench read -26 uA and 33 uA there. The kit's ff
# section here stands in for signoff's header of that corner.
@pytest.mark.parametrize("process, vdd, temp", [("tt", 1.8, 27), ("ff", 1.9, -40)])
def test_every_point_is_a_true_operating_point(netlist, tmp_path, process, vdd, temp):
    log = sleep_log(netlist, tmp_path, process, vdd, temp)
    assert "Transient op started" not in log
    currents = [float(value) for value in re.findall(r"^i_vdd_ua = (\S+)$", log, re.M)]
    standby = [float(value) for value in re.findall(r"^i_standby_ua = (\S+)$", log, re.M)]
    assert len(currents) == 8 and len(standby) == 1
    assert all(0 < current < 2 for current in currents)
    assert 20 < standby[0] < 300


def test_illegal_state_reads_as_sleep(netlist, tmp_path):
    # the run signal is the NAND of both enables, so en_osc alone changes nothing in the core; the
    # points run sleep at codes 0 and 15 and both vctrl ends, then the illegal state in that order
    log = sleep_log(netlist, tmp_path, "tt", 1.8, 27)
    currents = [float(value) for value in re.findall(r"^i_vdd_ua = (\S+)$", log, re.M)]
    for asleep, illegal in zip(currents[:4], currents[4:]):
        assert illegal == pytest.approx(asleep, rel=0.05)
