import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import gdstk
import jinja2

from becket_coil import kit, spice

TIMEOUT_S = 300
DONE = "becket-magic: done"
FAILED = "becket-magic: failed:"
QUOTED_LINES = 12

# Magic reports most faults as plain lines and goes on, so the log is read for them.
# The device generators clamp a size with a "must be" line and return normally.
_FAULT = re.compile(r"\berror\b|not found|no import routine|invalid command name|couldn't|can't|cannot|"
                    r"must be (?:>|<|an integer|numeric|at least)|no such|doesn't exist|does not exist", re.I)


class MagicError(RuntimeError):
    pass


@dataclass(frozen=True)
class MagicRun:
    folder: Path
    gds: Path
    log: str


def _environment(extra=None):
    folders = [str(spice.TEMPLATES)] if extra is None else [str(extra), str(spice.TEMPLATES)]
    return jinja2.Environment(loader=jinja2.FileSystemLoader(folders), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def render(template, **context):
    """Tcl from a template named under templates/, or from a template file given as a Path."""
    if isinstance(template, Path):
        return _environment(template.resolve().parent).get_template(template.name).render(**context)
    return _environment().get_template(template).render(**context)


def rcfile(kit_name=kit.DEFAULT_KIT):
    return kit.kit_file(kit_name, "magic", f"{kit_name}.magicrc")


def _quote(lines):
    shown = [f"    {line.rstrip()}" for line in lines[:QUOTED_LINES]]
    if len(lines) > QUOTED_LINES:
        shown.append(f"    ... and {len(lines) - QUOTED_LINES} more")
    return "\n".join(shown)


def faults(log):
    """Lines of a Magic log that report a fault."""
    found = []
    for line in log.splitlines():
        text = line.strip()
        if not text or text == DONE:
            continue
        if text.startswith(FAILED) or _FAULT.search(text):
            found.append(text)
    return found


def _gds_shapes(path, cell):
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:  # gdstk raises plain RuntimeError and others on a broken file
        raise MagicError(f"{path} can't be read as GDS: {error}") from None
    top = {item.name: item for item in library.cells}.get(cell)
    if top is None:
        names = ", ".join(sorted(item.name for item in library.cells)) or "none"
        raise MagicError(f"{path} holds no cell {cell} (it holds {names})")
    return len(top.polygons) + len(top.paths) + len(top.references)


def run(template, gds, cell, folder, context=None, timeout_s=TIMEOUT_S, kit_name=kit.DEFAULT_KIT):
    """Render a Tcl template and run it in Magic, in batch, in a folder of its own.

    The template draws cell and writes it with `gds write {{ gds }}`. The GDS reaches its target
    only when Magic reported no fault, so a failed run leaves no GDS there at all.
    """
    target = Path(gds)
    folder = Path(folder)
    target.unlink(missing_ok=True)
    executable = shutil.which("magic")
    if executable is None:
        raise MagicError("magic is not on PATH")

    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    partial = f"{cell}.partial.gds"
    body = render(template, cell=cell, gds=partial, **(context or {}))
    (folder / "body.tcl").write_text(body)
    # Magic reads a script as the console would and keeps going past a Tcl error, so the body
    # is sourced under catch and any error ends the process with a status of its own
    (folder / "run.tcl").write_text("\n".join([
        "if {[catch {source body.tcl} message]} {",
        f'    puts stderr "{FAILED} $message"',
        "    puts stderr $::errorInfo",
        "    exit 1",
        "}",
        f'puts "{DONE}"',
        "quit -noprompt",
        ""]))

    command = [executable, "-dnull", "-noconsole", "-rcfile", str(rcfile(kit_name)), "run.tcl"]
    (folder / "command.txt").write_text(" ".join(command) + "\n")
    try:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, timeout=timeout_s)
    except subprocess.TimeoutExpired as expired:
        log = (expired.output or b"").decode(errors="replace")
        (folder / "magic.log").write_text(log)
        raise MagicError(f"Magic on {folder / 'body.tcl'} did not finish within {timeout_s} s") from None
    log = result.stdout.decode(errors="replace")
    (folder / "magic.log").write_text(log)

    found = faults(log)
    where = f"Magic on {folder / 'body.tcl'}"
    if result.returncode != 0:
        quoted = found or log.splitlines()[-QUOTED_LINES:]
        raise MagicError(f"{where} exited with {result.returncode}" + ("\n" + _quote(quoted) if quoted else ""))
    if found:
        raise MagicError(f"{where} reported faults\n{_quote(found)}")
    if DONE not in log.splitlines():
        raise MagicError(f"{where} stopped before the end of its script\n{_quote(log.splitlines()[-QUOTED_LINES:])}")
    written = folder / partial
    if not written.is_file():
        raise MagicError(f"{where} wrote no GDS ({partial})")
    if written.stat().st_size == 0 or _gds_shapes(written, cell) == 0:
        raise MagicError(f"{where} wrote an empty GDS for {cell}")

    target.parent.mkdir(parents=True, exist_ok=True)
    os.replace(written, target)
    return MagicRun(folder=folder, gds=target, log=log)


# DEVICE GENERATORS
PROBE_PITCH_UM = 100


@dataclass(frozen=True)
class Device:
    name: str  # the Tcl variable that holds the generated cell's name
    generator: str  # e.g. sky130_fd_pr__nfet_01v8
    parameters: tuple  # (key, value) pairs as the generator takes them


def probe(devices, folder, kit_name=kit.DEFAULT_KIT):
    """Each device as Magic's generator draws it, read back from GDS: {name: gdstk cell}."""
    devices = list(devices)
    instances = [{"name": f"probe_{item.name}", "cell": item.name, "magic_orientation": "0",
                  "x": f"{index * PROBE_PITCH_UM}um", "y": "0um"} for index, item in enumerate(devices)]
    folder = Path(folder)
    done = run("magic/probe.tcl.j2", folder / "probe.gds", "probe", folder / "run", kit_name=kit_name,
               context={"devices": devices, "instances": instances})
    cells = {cell.name: cell for cell in gdstk.read_gds(str(done.gds)).cells}
    found = {}
    for reference in cells["probe"].references:
        index = round(reference.origin[0] / PROBE_PITCH_UM)
        if reference.origin[1] != 0 or abs(reference.origin[0] - index * PROBE_PITCH_UM) > 1e-6:
            raise MagicError(f"the probe placed a device at {reference.origin}, not on its pitch")
        found[devices[index].name] = reference.cell
    missing = [item.name for item in devices if item.name not in found]
    if missing:
        raise MagicError(f"the probe drew no {', '.join(missing)}")
    return found
