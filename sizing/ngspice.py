"""Run one ngspice deck in batch mode and return the figures it prints (hand-written).

A deck prints its results as `name = number` lines (ngspice's `print` and `meas` both do). The
parser is strict: an empty or missing output, a simulation error line, a requested name that is
absent, or a requested name whose value does not parse as a finite number all raise NgspiceError.
A failed run is never turned into a number.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

# Corners of the kit's combined library that the tool accepts (process corners only; supply and
# temperature are separate arguments of the test circuits).
CORNERS = ("tt", "ss", "ff", "sf", "fs")

# Lines that mean the simulation or a measurement failed. ngspice often exits 0 after these, so
# the output itself is checked. Matched case-insensitively.
ERROR_PATTERNS = (
    re.compile(r"^\s*error\b", re.I),             # "Error: ...", "Error on line ..."
    re.compile(r"^\s*fatal\b", re.I),
    re.compile(r"\bfailed!", re.I),                # "meas dc x when ... failed!"
    re.compile(r"simulation\(s\) aborted", re.I),
    re.compile(r"simulation interrupted", re.I),
    re.compile(r"timestep too small", re.I),
    re.compile(r"\bsingular matrix\b", re.I),
    re.compile(r"vector \S+ is not available", re.I),  # print of an undefined vector
    re.compile(r"^\s*doanalyses:", re.I),
)

_NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


class NgspiceError(RuntimeError):
    """A simulation that did not produce every requested figure as a finite number."""


def model_lib_line(corner: str, pdk_root: str | None = None) -> str:
    """The `.lib` line of the kit's combined SKY130 library at a process corner."""
    if corner not in CORNERS:
        raise ValueError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise NgspiceError("PDK_ROOT is not set: cannot find the SKY130 models")
    lib = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise NgspiceError(f"SKY130 combined model library not found: {lib}")
    return f".lib {lib} {corner}"


def build_deck(title: str, body: str, control: str, corner: str, temp_c: float,
               pdk_root: str | None = None) -> str:
    """A complete deck: title, models at the corner, temperature, netlist body and a control
    block that starts with `set num_threads=1` (one thread a run)."""
    title_line = "* " + " ".join(title.split())
    return "\n".join([
        title_line,
        model_lib_line(corner, pdk_root),
        f".temp {temp_c:g}",
        body.strip(),
        ".control",
        "set num_threads=1",
        control.strip(),
        ".endc",
        ".end",
        "",
    ])


def _error_lines(text: str) -> list[str]:
    return [ln.strip() for ln in text.splitlines() if any(p.search(ln) for p in ERROR_PATTERNS)]


def parse_figures(text: str, names: list[str] | tuple[str, ...]) -> dict[str, float]:
    """Return {name: value} for every requested name printed as `name = number` in `text`.

    Raises NgspiceError on an empty text, on any simulation error line, on a line that starts with
    a requested name but does not read `name = <finite number>`, or on a requested name that is
    absent. Where a name is printed more than once (a `meas` echo and a `print`), the values must
    agree to 6 significant digits.
    """
    if not names:
        raise ValueError("no figure names requested")
    if text is None or not text.strip():
        raise NgspiceError("ngspice output is empty")
    errors = _error_lines(text)
    if errors:
        raise NgspiceError("ngspice reported an error: " + " | ".join(errors[:5]))
    found: dict[str, float] = {}
    for line in text.splitlines():
        tokens = line.split()
        if not tokens:
            continue
        head = tokens[0].split("=", 1)[0]
        if head not in names:
            continue
        m = re.match(r"^\s*(\S+?)\s*=\s*(\S+)", line)
        if not m or m.group(1) != head:
            raise NgspiceError(f"garbled figure line for {head!r}: {line.strip()!r}")
        raw = m.group(2)
        if not _NUMBER.match(raw):
            raise NgspiceError(f"figure {head!r} is not a number: {line.strip()!r}")
        value = float(raw)
        if not math.isfinite(value):
            raise NgspiceError(f"figure {head!r} is not finite: {line.strip()!r}")
        if head in found and not math.isclose(found[head], value, rel_tol=1e-6, abs_tol=0.0):
            raise NgspiceError(f"figure {head!r} printed twice with different values: "
                               f"{found[head]!r} and {value!r}")
        found[head] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise NgspiceError("figures missing from ngspice output: " + ", ".join(missing))
    return {n: found[n] for n in names}


def run_in(folder: str | os.PathLike, name: str, deck: str, names: list[str] | tuple[str, ...] = (),
           *, ngspice: str = "ngspice") -> dict[str, float]:
    """Write `deck` as folder/NAME.sp, run `ngspice -b -o NAME.log NAME.sp` there and return the
    requested figures (see parse_figures); with no names, {} once the run has ended cleanly. The
    folder keeps the deck, the log and whatever the deck writes.

    The deck must hold `set num_threads=1` in its control block. No wall-clock limit is set. Raises
    NgspiceError on a missing executable, a non-zero exit, a missing log or an error line in it."""
    if "set num_threads=1" not in deck:
        raise ValueError("deck lacks `set num_threads=1` in its control block")
    exe = shutil.which(ngspice)
    if exe is None:
        raise NgspiceError(f"ngspice executable not found: {ngspice!r}")
    where = Path(folder)
    where.mkdir(parents=True, exist_ok=True)
    (where / f"{name}.sp").write_text(deck)
    log_path = where / f"{name}.log"
    log_path.unlink(missing_ok=True)
    proc = subprocess.run([exe, "-b", "-o", f"{name}.log", f"{name}.sp"], cwd=where,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = log_path.read_text(errors="replace") if log_path.is_file() else None
    if proc.returncode != 0:
        tail = "\n".join(((log or "") + proc.stdout + proc.stderr).strip().splitlines()[-8:])
        raise NgspiceError(f"ngspice exited with status {proc.returncode}:\n{tail}")
    if log is None:
        raise NgspiceError(f"ngspice wrote no output file ({name}.log)")
    errors = _error_lines(proc.stderr) + ([] if names else _error_lines(log))
    if errors:
        raise NgspiceError("ngspice reported an error: " + " | ".join(errors[:5]))
    return parse_figures(log, names) if names else {}


def run_deck(deck: str, names: list[str] | tuple[str, ...], *, ngspice: str = "ngspice",
             keep_dir: str | os.PathLike | None = None) -> dict[str, float]:
    """Run `deck` in a fresh temporary folder (run_in) and return the requested figures.

    The decks this tool writes are DC sweeps and operating points, bounded by ngspice's iteration
    counts. keep_dir, if given, receives a copy of the deck and log (for debugging)."""
    if not names:
        raise ValueError("no figure names requested")
    with tempfile.TemporaryDirectory(prefix="sizing_ngspice_") as tmp:
        try:
            return run_in(tmp, "deck", deck, names, ngspice=ngspice)
        finally:
            if keep_dir is not None:
                keep = Path(keep_dir)
                keep.mkdir(parents=True, exist_ok=True)
                for f in ("deck.sp", "deck.log"):
                    if (Path(tmp) / f).is_file():
                        shutil.copy(Path(tmp) / f, keep / ("out.log" if f == "deck.log" else f))
