import math
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

RUNS = Path("build") / "ngspice"
TIMEOUT_S = 600

# ngspice reads .spiceinit from its working folder before the deck. The kit's
# models need the hsa mode set there, and num_threads is read when the circuit
# loads, so neither can wait for the .control block.
SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

ERROR_LINES = re.compile(
    r"^\s*error\b|could not find a valid modelname|simulation interrupted|simulation\(s\) aborted"
    r"|no simulations run|fatal error|is not available or has zero length",
    re.IGNORECASE | re.MULTILINE,
)


class NgspiceError(RuntimeError):
    pass


def binary():
    path = shutil.which("ngspice")
    if path is None:
        raise NgspiceError("ngspice is not on PATH")
    return path


def version():
    result = subprocess.run([binary(), "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=60)
    found = re.search(r"\bngspice-(\S+)", result.stdout)
    if result.returncode or not found:
        raise NgspiceError(f"cannot read the ngspice version from 'ngspice -v' (exit {result.returncode})")
    return found.group(0)


def parse(text, names):
    values = {}
    for line in text.splitlines():
        found = re.match(r"\s*([\w.@\[\]]+)\s*=\s*(.*?)\s*$", line)
        if not found or found.group(1).lower() not in names:
            continue
        name, value = found.group(1).lower(), found.group(2)
        if name in values:
            raise NgspiceError(f"figure '{name}' is printed twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise NgspiceError(f"figure '{name}' has no number: {line.strip()!r}") from None
        if not math.isfinite(values[name]):
            raise NgspiceError(f"figure '{name}' is not finite: {line.strip()!r}")

    missing = [name for name in names if name not in values]
    if missing:
        raise NgspiceError(f"ngspice printed no {', '.join(missing)}")
    return values


def execute(deck, runs=RUNS, timeout=TIMEOUT_S, name=None):
    """Run `deck` in a fresh folder under `runs` and return that folder and what ngspice printed.

    A `name` gives the folder a fixed name, emptied first, for results that record where they were made.
    """
    command = binary()
    Path(runs).mkdir(parents=True, exist_ok=True)
    if name is None:
        folder = Path(tempfile.mkdtemp(prefix="run-", dir=runs))
    else:
        folder = Path(runs) / name
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir()
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.spice").write_text(deck)

    try:
        result = subprocess.run(
            [command, "-b", "deck.spice"],
            cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=timeout,
        )
    except subprocess.TimeoutExpired:
        raise NgspiceError(f"{folder}: ngspice ran past {timeout} s") from None
    (folder / "ngspice.out").write_text(result.stdout)
    (folder / "ngspice.err").write_text(result.stderr)

    errors = [line.strip() for line in (result.stdout + "\n" + result.stderr).splitlines() if ERROR_LINES.search(line)]
    if result.returncode or errors:
        detail = "; ".join(errors[:4]) or "no error line"
        raise NgspiceError(f"{folder}: ngspice failed (exit {result.returncode}): {detail}")
    return folder, result.stdout


def run(deck, names, runs=RUNS, timeout=TIMEOUT_S):
    """Run `deck` in a fresh folder under `runs` and return the printed figures in `names`."""
    names = [name.lower() for name in names]
    folder, printed = execute(deck, runs, timeout)
    try:
        return parse(printed, names)
    except NgspiceError as err:
        raise NgspiceError(f"{folder}: {err}") from None
