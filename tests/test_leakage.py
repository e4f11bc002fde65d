import os
import re
from pathlib import Path

import pytest

from becket_coil.spice import run_ngspice
from benches.leakage import (CASES, LeakageError, Row, attribute, check_sum, covering, mos_terminals,
                             parse_cases, parse_listing, parse_show, probe_deck, ranked, schematic_devices)

CASES_DIR = Path(__file__).resolve().parent / "cases" / "leakage"
LIBRARY = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def sample_case():
    return (CASES_DIR / "tables.txt").read_text().split("\n", 1)[1]


def sample_tables(case=None):
    case = sample_case() if case is None else case
    return "".join(case.replace("leakage case 0 low", f"leakage case {code} {end}") for code, end in CASES)


def show_block(kind):
    lines = sample_case().splitlines()
    start = lines.index(f"show {kind}") + 1
    stop = next(index for index in range(start, len(lines)) if lines[index].startswith(("show ", "leakage")))
    return lines[start:stop]


LEAVES = {
    "xvco.xbias.xsc": "sky130_fd_pr__pfet_01v8_lvt", "xvco.xbias.xoffs": "sky130_fd_pr__nfet_01v8",
    "xvco.xtail.xt": "sky130_fd_pr__pfet_01v8", "xvco.xtail.xrun": "sky130_fd_pr__pfet_01v8",
    "xvco.xidle": "sky130_fd_pr__nfet_01v8", "xvco.xbias.xq1": "sky130_fd_pr__pnp_05v5_w0p68l0p68",
    "xvco.xbias.xr2": "sky130_fd_pr__res_xhigh_po",
}


# PARSING THE SAMPLE
def test_sample_show_table():
    elements = parse_show(show_block("m"), "m")
    assert [element.name.split(".")[-2] for element in elements] == ["xrun", "xt", "xoffs", "xsc", "xidle"]
    xsc = elements[3]
    assert xsc.model == "xvco.xbias.xsc:plowvt_model.5"
    assert xsc.values["id"] == pytest.approx(4.971e-07, rel=1e-9)
    assert xsc.values["vds"] == pytest.approx(1.89843, rel=1e-9)
    assert elements[1].values["igidl"] == pytest.approx(1.10498e-25, rel=1e-9)


def test_sample_cases():
    cases = parse_cases(sample_tables())
    assert sorted(cases) == sorted(CASES)
    case = cases[0, "low"]
    assert case.readings == {"supply": pytest.approx(1.15636e-06), "vctrl": pytest.approx(0.2)}
    assert [len(case.tables[kind]) for kind in "mqrd"] == [5, 1, 1, 0]


# GARBLED OR MISSING TABLES
@pytest.mark.parametrize("old, new, message", [
    ("id             4.971e-07", "id             ?????????", "not a number"),
    ("        vds               1.89843", "        vds               1.89843 V", "unreadable line"),
    ("        vds               1.89843\n", "", "lacks vds"),
    ("    model              = xvco.xbias.xsc:plowvt_model.5\n", "", "lacks its model"),
    ("m.xvco.xidle.msky130_fd_pr__nfet_01v8:", "q.xvco.xidle:", "no MOSFET"),
    ("         id             4.971e-07\n", "         id             4.971e-07\n" * 2, "unreadable line"),
])
def test_garbled_table_fails(old, new, message):
    case = sample_case()
    assert old in case
    with pytest.raises(LeakageError, match=message):
        parse_cases(sample_tables(case.replace(old, new, 1)))


def test_missing_table_fails():
    case = sample_case()
    without = re.sub(r"show q\n.*?(?=show r\n)", "", case, flags=re.S)
    with pytest.raises(LeakageError, match="lack show q"):
        parse_cases(sample_tables(without))
    with pytest.raises(LeakageError, match="hold no case"):
        parse_cases("")
    with pytest.raises(LeakageError, match="end inside"):
        parse_cases(sample_tables().rsplit("leakage end", 1)[0])
    with pytest.raises(LeakageError, match="no case code 15, vctrl high"):
        parse_cases(sample_tables().rsplit("leakage case 15 high", 1)[0])


def test_no_mosfet_fails():
    case = re.sub(r"show m\n.*?(?=show q\n)", "show m\n", sample_case(), flags=re.S)
    with pytest.raises(LeakageError, match="show m lists no MOSFET"):
        parse_cases(sample_tables(case))
    with pytest.raises(LeakageError, match="holds no MOSFET"):
        parse_listing("  1 : r1 a 0 1k\n")


# SUM AGAINST THE SUPPLY
@pytest.mark.parametrize("ratio, passes", [(1.0199, True), (0.9801, True), (1.0201, False), (0.9799, False)])
def test_sum_against_supply(ratio, passes):
    supply = 1.15636e-06
    if passes:
        assert check_sum(ratio * supply, supply) == pytest.approx(abs(ratio - 1), rel=1e-6)
    else:
        with pytest.raises(LeakageError, match="apart"):
            check_sum(ratio * supply, supply)


@pytest.mark.parametrize("supply", [0.0, -1e-6, float("nan")])
def test_sum_against_no_supply(supply):
    with pytest.raises(LeakageError, match="not a positive supply current"):
        check_sum(1e-6, supply)


# ORDER
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_larger_current_first(order):
    rows = [Row("xbias.xo1a", "sky130_fd_pr__pfet_01v8_lvt", drawn=124.6e-9),
            Row("xbias.xsc", "sky130_fd_pr__pfet_01v8_lvt", drawn=497.1e-9)]
    given = [rows[index] for index in order]
    assert [row.device for row in ranked(given, lambda row: row.drawn)] == ["xbias.xsc", "xbias.xo1a"]


def test_rows_to_cover():
    rows = [Row(f"x{index}", "m", drawn=current) for index, current in enumerate((70, 20, 9, 1))]
    assert [row.device for row in covering(rows, lambda row: row.drawn, 99)] == ["x0", "x1", "x2"]
    assert [row.device for row in covering(rows, lambda row: row.drawn, 50)] == ["x0"]


# ATTRIBUTION
def test_mos_terminals_sum_to_zero():
    for element in parse_show(show_block("m"), "m"):
        assert abs(sum(mos_terminals(element.values, pmos=True))) < 1e-20


def test_sample_attribution():
    listing, models = parse_listing((CASES_DIR / "listing.txt").read_text())
    case = parse_cases(sample_tables())[0, "low"]
    rows = {row.device: row for row in attribute(case, listing, models, "vdd", LEAVES, ["xvco"])}
    assert sorted(rows) == sorted(name.split(".", 1)[1] for name in LEAVES)
    # a pfet with source and bulk on vdd draws its channel current, its drain junction's and its impact ionization
    assert rows["xtail.xt"].drawn == pytest.approx(4.95529e-11 + 5.06016e-13 + 2.11485e-24, rel=1e-6)
    assert rows["xbias.xsc"].drawn == pytest.approx(4.971e-07 + 1.90843e-12 + 1.58747e-14, rel=1e-6)
    assert rows["xbias.xsc"].model == "sky130_fd_pr__pfet_01v8_lvt"
    # the run switch reaches vdd by its bulk only, so it draws its GIDL and junction currents
    assert rows["xtail.xrun"].drawn == pytest.approx(7.65696e-11 + 1.91e-12 + 5.06016e-13, rel=1e-4)
    assert rows["xbias.xoffs"].returned == pytest.approx(4.97101e-07, rel=1e-6)
    # ct sits 90 nV under vss, so the tank hold runs in reverse and feeds ct from vss
    assert rows["xidle"].returned == pytest.approx(-9.55088e-11, rel=1e-6)
    assert rows["xbias.xr2"].returned == pytest.approx(6.07286e-10, rel=1e-6)
    assert rows["xbias.xq1"].returned == pytest.approx(1.22242e-15 + 7.54202e-16, rel=1e-5)


def test_unlisted_device_fails():
    listing, models = parse_listing((CASES_DIR / "listing.txt").read_text())
    del listing["m.xvco.xtail.xt.msky130_fd_pr__pfet_01v8"]
    case = parse_cases(sample_tables())[0, "low"]
    with pytest.raises(LeakageError, match="shown but not listed"):
        attribute(case, listing, models, "vdd", LEAVES, ["xvco"])


def test_stray_element_on_vdd_fails():
    text = (CASES_DIR / "listing.txt").read_text() + "  9 : l.xvco.xbias.lstray vdd xvco.xbias.sx 1n\n"
    listing, models = parse_listing(text)
    case = parse_cases(sample_tables())[0, "low"]
    with pytest.raises(LeakageError, match="l.xvco.xbias.lstray sit on vdd"):
        attribute(case, listing, models, "vdd", LEAVES, ["xvco"])


# SCHEMATIC AND DECK
NETLIST = """* bench
.include cells.spice
xdut vdd 0 en core
vvdd vdd 0 1.8
"""

CELLS = """.subckt half a vdd vss
xm a a vss vss sky130_fd_pr__nfet_01v8 w=1
+ l=0.15
r1 a vdd 1k
.ends half
.subckt core vdd vss en
xleft l vdd vss half
xright r vdd vss half
xsw l en r vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends core
"""


def test_schematic_devices():
    leaves, roots = schematic_devices(NETLIST, [CELLS])
    assert roots == ["xdut"]
    assert leaves == {"xdut.xleft.xm": "sky130_fd_pr__nfet_01v8", "xdut.xleft.r1": None,
                      "xdut.xright.xm": "sky130_fd_pr__nfet_01v8", "xdut.xright.r1": None,
                      "xdut.xsw": "sky130_fd_pr__nfet_01v8"}


def test_probe_deck_replaces_the_control_block(tmp_path):
    deck = "\n".join([
        "* sleep", ".include cells.spice",
        "xvco vdd 0 en_bias en_osc code0 code1 code2 code3 vctrl outp outn vco_core", "vvdd vdd 0 {vdd}",
        "ven_bias en_bias 0 0", "ven_osc en_osc 0 0", "vcode0 code0 0 0", "vcode1 code1 0 0", "vcode2 code2 0 0",
        "vcode3 code3 0 0", "vvctrl vctrl 0 0.2", ".control", "op", "echo done", ".endc", ".param vdd=1.9", ".end"]) + "\n"
    lines = probe_deck(deck, tmp_path).splitlines()
    assert lines[0] == "* sleep"
    assert lines[1] == f".include {tmp_path.resolve() / 'cells.spice'}"
    assert "echo done" not in lines and ".param vdd=1.9" in lines
    assert lines[-1] == ".end" and lines.count(".control") == 1
    assert lines.count("op") == 1 + len(CASES)
    with pytest.raises(LeakageError, match="vvctrl"):
        probe_deck(deck.replace("vvctrl vctrl 0 0.2\n", ""), tmp_path)


# AGAINST AMMETERS
def kit_section(corner):
    lines = LIBRARY.read_text().splitlines()
    body = lines[lines.index(f".lib {corner}") + 1:lines.index(f".endl {corner}")]
    return [f".include {LIBRARY.parent / line.split()[1]}" if line.startswith(".include") else line for line in body]


def test_terminal_currents_against_ammeters(tmp_path):
    # each terminal reaches its node through a 0 V source, so i(vNT) is the current into terminal T;
    # the devices cover both types, both modes and GIDL, and the kit's section is included file by
    # file because .lib parses its whole library and takes seconds
    devices = {"n": ("sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2", "vdd", "gneg", "0", "0"),
               "p": ("sky130_fd_pr__pfet_01v8_lvt w=8 l=1", "vdd", "vdd", "mid", "vdd"),
               "g": ("sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40", "0", "vdd", "high", "vdd")}
    deck = ["* terminal currents of three kit devices against ammeters", *kit_section("tt"), ".temp 125",
            "vdd vdd 0 1.9", "vmid mid 0 0.6", "vhigh high 0 1.4", "vgneg gneg 0 -0.2"]
    for name, (cell, *nodes) in devices.items():
        deck.append(f"x{name} {name}d {name}g {name}s {name}b {cell}")
        deck += [f"v{name}{terminal} {node} {name}{terminal} 0" for terminal, node in zip("dgsb", nodes)]
    ammeters = " ".join(f"i(v{name}{terminal})" for name in devices for terminal in "dgsb")
    deck += [".control", "set num_threads=1", "set altshow", "op", f"print {ammeters} > ammeters.txt",
             "show m : id ibd ibs isub igidl igisl igs igd igb igcs igcd vds > show.txt", ".endc", ".end"]
    run_ngspice("\n".join(deck) + "\n", tmp_path, name="ammeters")

    read = dict(re.findall(r"^i\((\w+)\) = (\S+)$", (tmp_path / "ammeters.txt").read_text(), re.M))
    elements = {element.name.split(".")[1][1:]: element
                for element in parse_show((tmp_path / "show.txt").read_text().splitlines(), "m")}
    assert sorted(elements) == sorted(devices)
    assert elements["p"].values["vds"] < 0 < elements["n"].values["vds"]
    assert elements["g"].values["igidl"] > 1e-12
    for name, element in elements.items():
        computed = mos_terminals(element.values, pmos=name != "n")
        measured = [float(read[f"v{name}{terminal}"]) for terminal in "dgsb"]
        for terminal, value, reading in zip("dgsb", computed, measured):
            assert value == pytest.approx(reading, rel=1e-4, abs=1e-16), f"{name} {terminal}"
