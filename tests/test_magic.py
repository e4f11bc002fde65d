from pathlib import Path

import pytest

from becket_coil import magic

CASES = Path(__file__).resolve().parent / "cases" / "magic"


def run_case(tmp_path, case):
    target = tmp_path / "gds" / "t.gds"
    target.parent.mkdir()
    target.write_text("a GDS left by an earlier run")
    with pytest.raises(magic.MagicError) as failure:
        magic.run(CASES / f"{case}.tcl.j2", target, "t", tmp_path / "magic" / "t")
    assert not target.exists(), "a failed run left a GDS behind"
    return str(failure.value)


@pytest.mark.parametrize("case, says", [
    ("tcl_error", 'invalid command name "no_such_command"'),
    ("no_gencell", "no device generator sky130::sky130_fd_pr__nfet_nonesuch"),
    ("no_gds", "wrote no GDS"),
    ("clamped", "would draw w = 0.42, not 0.200"),
])
def test_failed_run_is_refused_and_leaves_no_gds(tmp_path, case, says):
    assert says in run_case(tmp_path, case)


@pytest.mark.parametrize("line", [
    "Error while reading cell \"t\"",
    "Mos width must be >= 0.42 um",
    "File sky130_fd_pr__nfet_01v8 not found",
    "becket-magic: failed: something",
])
def test_fault_lines_are_found(line):
    assert magic.faults(f"Loading \"run.tcl\" from command line.\n{line}\nbecket-magic: done\n") == [line]


def test_ordinary_log_has_no_faults():
    log = "\n".join([
        "Magic 8.3 revision 629 - Compiled on Thu Jan  1 00:00:01 UTC 1970.",
        "Warning:  snap setting is also changing units.  This usage is deprecated",
        "Diagnostic: Device bounding box e -0.38 -2.94 0.38 2.94 (um)",
        "Box tool must be present",
        "   Generating output for cell t",
        magic.DONE])
    assert magic.faults(log) == []
