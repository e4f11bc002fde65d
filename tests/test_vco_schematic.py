import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field, fields
from pathlib import Path

import pytest

from becket_coil.cells import vco
from becket_coil.cells.vco import CELLS, OPTIONAL, VcoParams
from becket_coil.spice import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
PORTS = next(cell["ports"] for cell in tomllib.loads((ROOT / "signoff" / "vco.toml").read_text())["cell"]
             if cell["name"] == "vco_core")
COIL = "ind_diff"
KIT = "sky130_fd_pr__"
MIM = "sky130_fd_pr__cap_mim_m3_1"
SWITCH = "sky130_fd_pr__nfet_01v8"
INT_FIELDS = [item.name for item in fields(VcoParams) if item.type is int]
FLOAT_FIELDS = [item.name for item in fields(VcoParams) if item.type is float]
MULTIPLIER = re.compile(r"(?<![\w.])m\s*=", re.I)


# SETUP
@pytest.fixture(scope="module")
def coil(tmp_path_factory):
    root = tmp_path_factory.mktemp("coil")
    done = subprocess.run([sys.executable, "-m", "becket_coil.inductor.generate", "--build", str(root)], cwd=ROOT,
                          env=dict(os.environ, PYTHONPATH=str(ROOT), OMP_NUM_THREADS="1"),
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    return (root / "spice" / "ind_diff.spice").read_text()


@pytest.fixture
def build(tmp_path, coil):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "ind_diff.spice").write_text(coil)
    return tmp_path


def run(build, *defines):
    argv = ["--build", str(build)]
    for define in defines:
        argv += ["-D", define]
    return vco.main(argv)


def written(build):
    return build / "spice" / "vco_core.spice"


def refused(build, capsys, *defines):
    code = run(build, *defines)
    error = capsys.readouterr().err
    assert code == 2, error
    assert error.startswith("vco_core: ")
    assert not written(build).exists()
    return error


def netlist(build, *defines):
    assert run(build, *defines) == 0
    return written(build).read_text()


# NETLIST READER
@dataclass
class Subcircuit:
    ports: list
    instances: list = field(default_factory=list)  # one list of words a line


def instance_master(words):
    return [word for word in words if "=" not in word][-1]


def instance_values(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def subcircuits(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())

    found = {}
    defined = []
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            assert current is None, f"{words[1]} opens inside {current}"
            current = words[1]
            defined.append(current)
            found[current] = Subcircuit(words[2:])
        elif keyword == ".ends":
            assert current is not None, f"{line!r} closes nothing"
            assert words[1:] in ([], [current]), f"{line!r} closes {current}"
            current = None
        else:
            assert current is not None, f"{line!r} lies outside every subcircuit"
            found[current].instances.append(words)
    assert current is None, f"{current} is never ended"
    return defined, found


# BAD INPUT
def test_unknown_name_is_refused(build, capsys):
    error = refused(build, capsys, "pair_width=40")
    assert "'pair_width=40'" in error and "pair_w" in error


def test_define_without_a_value_is_refused(build, capsys):
    assert "'pair_w'" in refused(build, capsys, "pair_w")


@pytest.mark.parametrize("text", ["forty", "", "nan", "inf", "-inf"])
def test_non_number_is_refused(build, capsys, text):
    error = refused(build, capsys, f"pair_w={text}")
    assert "pair_w" in error and "number" in error


@pytest.mark.parametrize("name", INT_FIELDS)
def test_fraction_for_a_whole_number_is_refused(build, capsys, name):
    error = refused(build, capsys, f"{name}=2.5")
    assert name in error and "whole number" in error


@pytest.mark.parametrize("name", [item.name for item in fields(VcoParams) if item.name not in OPTIONAL])
def test_zero_is_refused(build, capsys, name):
    error = refused(build, capsys, f"{name}=0")
    assert f"{name} must be" in error


@pytest.mark.parametrize("name", INT_FIELDS + FLOAT_FIELDS)
def test_negative_is_refused(build, capsys, name):
    error = refused(build, capsys, f"{name}={-1 if name in INT_FIELDS else -0.01}")
    assert f"{name} must be" in error


def test_seven_bits_are_refused(build, capsys):
    error = refused(build, capsys, "bits=7")
    assert "bits = 7" in error and "6 bits" in error


def test_switch_width_must_hold_whole_fingers(build, capsys):
    # 64 um / 3 um = 21.3 fingers, which would round down to 21 fingers of 3.05 um
    error = refused(build, capsys, "switch_finger=3")
    assert "switch_finger" in error


@pytest.mark.parametrize("run_w", [202.0, 4.0])
def test_run_switch_must_hold_whole_fingers(build, capsys, run_w):
    # 202 um / 5 um = 40.4 fingers, and 4 um is less than one finger
    error = refused(build, capsys, f"run_w={run_w}")
    assert f"run_w = {run_w} um is not a whole number of 5 um fingers" in error


def test_negative_loop_ptat_names_zero_as_allowed(build, capsys):
    assert "loop_ptat must be zero or more" in refused(build, capsys, "loop_ptat=-1")


def test_missing_coil_is_refused(tmp_path, capsys):
    error = refused(tmp_path, capsys)
    assert "ind_diff.spice is missing" in error


@pytest.mark.parametrize("damage", ["empty", "cut", "ports"])
def test_garbled_coil_is_refused(build, capsys, coil, damage):
    lines = coil.splitlines()
    text = {"empty": "",
            "cut": "\n".join(lines[:len(lines) // 2]),
            "ports": coil.replace(".subckt ind_diff p ct n vss", ".subckt ind_diff p n ct vss")}[damage]
    (build / "spice" / "ind_diff.spice").write_text(text)
    error = refused(build, capsys)
    assert "ind_diff" in error


@pytest.mark.parametrize("bits", [3, 5])
def test_bits_that_change_the_ports_are_refused(build, capsys, bits):
    error = refused(build, capsys, f"bits={bits}")
    assert f"code0 to code{bits - 1}" in error and "signoff/vco.toml" in error


def test_repeated_define_is_refused(build, capsys):
    error = refused(build, capsys, "pair_w=40", "pair_w=50")
    assert "pair_w is given more than once" in error


def test_refused_size_removes_the_last_netlist(build, capsys):
    assert run(build) == 0 and written(build).exists()
    refused(build, capsys, "pair_w=-1")


def test_schematic_refuses_a_netlist_without_the_coil():
    with pytest.raises(vco.VcoError, match="ind_diff p ct n vss"):
        vco.schematic("* no coil here\n")


@pytest.mark.parametrize("bits", [1, 6])
def test_bits_inside_the_limits_are_built(coil, bits):
    _, found = subcircuits(vco.schematic(coil, VcoParams(bits=bits)))
    codes = [f"code{k}" for k in range(bits)]
    assert found["vco_core"].ports == ["vdd", "vss", "en_bias", "en_osc", *codes, "vctrl", "outp", "outn"]
    assert [port for port in found["cap_bank"].ports if port.startswith("code")] == codes


def test_loop_ptat_of_zero_is_built(build):
    text = netlist(build, "loop_ptat=0")
    assert not any(words[0] == "xo2a" for words in subcircuits(text)[1]["ptat_bias"].instances)


# NETLIST
def test_every_cell_is_defined_once_and_ended(build):
    defined, found = subcircuits(netlist(build))
    for name in (*CELLS, COIL):
        assert defined.count(name) == 1, name
    assert sorted(defined) == sorted((*CELLS, COIL))
    for name in CELLS:
        for words in found[name].instances:
            master = instance_master(words)
            assert master.startswith(KIT) or master in found, f"{name}: {words[0]} uses undefined {master}"


def test_vco_core_ports_follow_signoff(build):
    _, found = subcircuits(netlist(build))
    assert " ".join(found["vco_core"].ports) == PORTS


def test_no_multiplier_on_our_cells(build):
    _, found = subcircuits(netlist(build))
    for name in CELLS:
        for words in found[name].instances:
            if instance_master(words) in CELLS:
                assert not MULTIPLIER.search(" ".join(words)), f"{name}: {' '.join(words)}"


def test_our_cells_hold_only_kit_devices(build):
    _, found = subcircuits(netlist(build))
    allowed = (*CELLS, COIL)
    for name in CELLS:
        for words in found[name].instances:
            master = instance_master(words)
            assert words[0][0].lower() == "x", f"{name}: {words[0]} is an ideal element"
            assert master.startswith(KIT) or master in allowed, f"{name}: {words[0]} is a {master}"


@pytest.mark.parametrize("changes", [{}, {"bits": 6, "switch_w": 32.0, "switch_finger": 8.0, "fixed_units": 2}])
def test_bank_units_and_switches_follow_the_bit_weight(coil, changes):
    params = VcoParams(**changes)
    _, found = subcircuits(vco.schematic(coil, params))
    bank = found["cap_bank"].instances

    for k in range(params.bits):
        for side in ("p", "n"):
            plate = f"b{k}{side}"
            units = [words for words in bank if instance_master(words) == MIM and words[1:3] == [f"out{side}", plate]]
            assert len(units) == 2 ** k, plate
            assert all({key: float(value) for key, value in instance_values(words).items()}
                       == {"w": params.unit_w, "l": params.unit_w} for words in units)

            switches = [words for words in bank if instance_master(words) == SWITCH and words[1:3] == [plate, f"code{k}"]]
            assert len(switches) == 1, plate
            width = params.switch_w * 2 ** k
            values = instance_values(switches[0])
            assert float(values["w"]) == width
            assert int(values["nf"]) == width / params.switch_finger

    # the fixed MIMs beside 2^bits - 1 units a side
    fixed = [words for words in bank if words[0].startswith("xf")]
    assert sorted(words[1] for words in fixed) == ["outn"] * params.fixed_units + ["outp"] * params.fixed_units
    assert all(instance_master(words) == MIM and float(instance_values(words)["w"]) == params.fixed_w
               for words in fixed)
    assert sum(instance_master(words) == MIM for words in bank) == 2 * params.fixed_units + 2 * (2 ** params.bits - 1)


# DEFINES IN THE NETLIST
def test_pair_width_reaches_both_devices(build):
    pair = subcircuits(netlist(build, "pair_w=40"))[1]["nmos_xpair"].instances
    assert [words[0] for words in pair] == ["xa", "xb"]
    assert all(float(instance_values(words)["w"]) == 40.0 for words in pair)


def test_tail_ratio_reaches_the_tail_device(build):
    mirror = subcircuits(netlist(build, "tail_ratio=50"))[1]["pmos_mirror"].instances
    tail = [words for words in mirror if words[0] == "xt"]
    assert len(tail) == 1
    # 50 fingers of tail_w = 4 um
    assert instance_values(tail[0])["nf"] == "50"
    assert float(instance_values(tail[0])["w"]) == 200.0


def test_loop_ptat_adds_its_device(build):
    bias = subcircuits(netlist(build))[1]["ptat_bias"].instances
    assert "xo2a" not in [words[0] for words in bias]

    bias = subcircuits(netlist(build, "loop_ptat=1"))[1]["ptat_bias"].instances
    added = [words for words in bias if words[0] == "xo2a"]
    assert len(added) == 1
    assert added[0][1:3] == ["dn", "pg"]
    # one PTAT unit of core_p_w = 8 um
    assert float(instance_values(added[0])["w"]) == 8.0


# KIT
def test_netlist_loads_with_the_kit(build, tmp_path):
    cells = netlist(build, "loop_ptat=1")
    library = f"{os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice"
    deck = "\n".join([
        "* vco_core operating point", f".lib {library} tt", f".include {written(build)}",
        "vvdd vdd 0 1.8", "vvss vss 0 0", "ven_bias en_bias 0 1.8", "ven_osc en_osc 0 1.8", "vvctrl vctrl 0 0.9",
        *(f"vcode{k} code{k} 0 0" for k in range(4)),
        f"xvco {PORTS} vco_core",
        # a first guess near the running tank's level (0.83 V here) keeps Newton out of the
        # varactor's cosh overflow, which a guess of 0.3 V no longer does
        ".nodeset v(outp)=0.8 v(outn)=0.8",
        ".control", "set num_threads=1", "op", "print v(outp) v(outn)", ".endc", ".end", ""])
    assert "xo2a" in cells
    log = run_ngspice(deck, tmp_path / "op", name="op")
    levels = dict(re.findall(r"^v\((outp|outn)\)\s*=\s*(\S+)", log, re.M))
    assert set(levels) == {"outp", "outn"}, log[-2000:]
    assert all(0 < float(value) < 1.8 for value in levels.values())
