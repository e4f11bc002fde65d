import os
import re
import shutil
import subprocess
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"

_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(TEMPLATES)),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)


def render(template, **context):
    return _environment.get_template(template).render(**context)


def cards(text, comments=True):
    """The netlist's lines with every continuation line joined to its card; without comments, blank
    lines and comment lines are dropped too."""
    joined = []
    for line in text.splitlines():
        if not comments and (not line.strip() or line.lstrip().startswith("*")):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:].strip()
        else:
            joined.append(line if comments else line.strip())
    return joined


# NGSPICE
class SpiceError(RuntimeError):
    pass


_THREADS = re.compile(r"^\s*set\s+num_threads\s*=\s*(\S+)", re.I | re.M)
_LOG_ERROR = re.compile(
    r"\berror\b|could not find|singular matrix|timestep too small|no such vector|aborted|fatal", re.I)
QUOTED_LINES = 12


def _quote(lines):
    shown = [f"    {line.rstrip()}" for line in lines[:QUOTED_LINES]]
    if len(lines) > QUOTED_LINES:
        shown.append(f"    ... and {len(lines) - QUOTED_LINES} more")
    return "\n".join(shown)


_RECOVERED = re.compile(r"stepping completed", re.I)
_NEXT_ANALYSIS = re.compile(r"^Doing analysis at|^Initial Transient Solution|^No\. of Data Rows", re.I)


def log_errors(log, allowed=None):
    """Lines of the log that report an error, each with its indented continuation lines.

    An error that matches `allowed`, with its continuation lines, is left out. A deck passes one
    only for an iterate that ngspice rejects and retries, never for a result.

    A singular matrix met while gmin or source stepping searches for the operating point is not an
    error when that stepping then completes, because the point it finds is a true solution. The
    transient op that ngspice falls back to is no such recovery: it ends on a ramp whose capacitors
    may still be charging.
    """
    lines = log.splitlines()
    found = []
    quoting = skipping = False
    for index, line in enumerate(lines):
        if quoting and line[:1].isspace() and line.strip():
            found.append(line)
            continue
        # the title echo is skipped because a deck title may well contain the word "error"
        quoting = bool(_LOG_ERROR.search(line)) and not line.startswith("Circuit:")
        if quoting and allowed is not None and allowed.search(line):
            quoting = False
            skipping = True
            continue
        if not quoting and skipping and line[:1].isspace() and line.strip():
            continue
        skipping = False
        if quoting and "singular matrix" in line.lower():
            for later in lines[index + 1:]:
                if _RECOVERED.search(later):
                    quoting = False
                    break
                if _NEXT_ANALYSIS.search(later) or _LOG_ERROR.search(later):
                    break
        if quoting:
            found.append(line)
    return found


def run_ngspice(deck_text, workdir, name="run", timeout_s=900, allowed=None):
    """Run one deck in batch mode in workdir and return its log (also kept as NAME.log).

    allowed is a pattern of error lines that the deck may report (see log_errors)."""
    threads = _THREADS.findall(deck_text)
    if not threads:
        raise SpiceError(f"deck {name} does not set num_threads; its control block must hold "
                         "'set num_threads=1'")
    if any(value != "1" for value in threads):
        raise SpiceError(f"deck {name} sets num_threads={','.join(threads)}; runs are single-threaded")

    executable = shutil.which("ngspice")
    if executable is None:
        raise SpiceError("ngspice is not on PATH")

    folder = Path(workdir)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.spice"
    deck.write_text(deck_text)
    log_path = folder / f"{name}.log"

    # OpenMP builds of ngspice also read OMP_NUM_THREADS, so it is pinned as well
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([executable, "-b", deck.name], cwd=folder, env=environment,
                                stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, timeout=timeout_s)
    except subprocess.TimeoutExpired as expired:
        log = (expired.output or b"").decode(errors="replace")
        log_path.write_text(log)
        tail = log.splitlines()[-QUOTED_LINES:]
        raise SpiceError(f"ngspice on {deck} did not finish within {timeout_s} s (guard time-out)"
                         + ("\n" + _quote(tail) if tail else "")) from None
    log = result.stdout.decode(errors="replace")
    log_path.write_text(log)

    errors = log_errors(log, allowed)
    if result.returncode != 0:
        quoted = errors or log.splitlines()[-QUOTED_LINES:]
        raise SpiceError(f"ngspice on {deck} exited with {result.returncode}"
                         + ("\n" + _quote(quoted) if quoted else " and wrote no log"))
    if errors:
        raise SpiceError(f"ngspice on {deck} reported errors\n{_quote(errors)}")
    return log
