"""Block runs of the model bench: fill a deck template, run ngspice in its own folder, read its output.

Hand-written. Every deck in model/decks/ is a plain ngspice deck with placeholders: @HEADER@ (the
corner's models, temperature and supply, from signoff's $SIGNOFF_HEADER), @CELLS@ (the cells that
signoff gives in $SIGNOFF_NETLIST), @PARASITICS@ (the extracted capacitance of gp, gn, cp, cn and
OUT, design review L2) and @NAME@ values. A run that fails, a figure that is missing or garbled and
a record that is missing, short or not numeric all raise RunError: nothing is turned into a number.
"""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from sizing.ngspice import NgspiceError, parse_figures, _error_lines

DECKS = Path(__file__).resolve().parent / "decks"

# The leaves' instance names in the top, which the block decks keep: Magic's flat name x<inst>_<net>
# is the net <net> inside instance x<inst> (x<inst>.<net> in a deck).
INSTANCES = ("xbias", "xin", "xsum", "xout", "xpdsw")
# The five nets whose extracted capacitance every block deck must find (design review L2).
REQUIRED_NETS = ("gp", "gn", "xout_cp", "xout_cn", "OUT")


class RunError(RuntimeError):
    """A block run that did not give every output it must."""


def fill(template: str, values: dict[str, str]) -> str:
    """The deck with each @NAME@ replaced; a placeholder left unfilled raises RunError."""
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@([A-Z0-9_]+)@", text)))
    if left:
        raise RunError(f"deck placeholders not filled: {', '.join(left)}")
    return text


def deck_node(magic_name: str) -> str:
    """The block decks' name of a net of the flat extraction: VSS is 0, a top net keeps its name
    (lower case), and x<inst>_<net> becomes x<inst>.<net>."""
    if magic_name.upper() == "VSS":
        return "0"
    for inst in INSTANCES:
        if magic_name.startswith(inst + "_"):
            return inst + "." + magic_name[len(inst) + 1:]
    return magic_name.lower()


def extracted_caps(netlist_text: str) -> list[tuple[str, str, float]]:
    """Every capacitor of the flat cell `sciburst` as (node, node, F) in the block decks' names.
    Raises RunError when the cell, a number, or the capacitance of gp, gn, cp, cn or OUT is missing
    (the netlist is then not the extraction)."""
    m = re.search(r"^\.subckt sciburst\b.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not m:
        raise RunError("no .subckt sciburst in the netlist")
    caps, seen = [], set()
    for line in m.group(0).splitlines():
        tok = line.split()
        if len(tok) < 4 or not tok[0].upper().startswith("C"):
            continue
        try:
            value = float(tok[3])
        except ValueError as e:
            raise RunError(f"garbled capacitor line in the netlist: {line.strip()!r}") from e
        seen.update((tok[1], tok[2]))
        caps.append((deck_node(tok[1]), deck_node(tok[2]), value))
    missing = [n for n in REQUIRED_NETS if n not in seen]
    if missing:
        raise RunError("no extracted capacitance for " + ", ".join(missing)
                       + " in the netlist (is it the extraction?)")
    return caps


def parasitics_lines(caps: list[tuple[str, str, float]], instances: tuple[str, ...],
                     absent: tuple[str, ...] = ()) -> str:
    """Capacitor lines for a deck that holds the leaves `instances` and lacks the top nets
    `absent`: an end on a net that the deck lacks goes to ground; a capacitor with both ends
    there, or both on one node, is left out."""
    def node(n: str) -> str | None:
        if "." in n and n.split(".", 1)[0] not in instances:
            return None
        if n in absent:
            return None
        return n
    lines = []
    for a, b, c in caps:
        na, nb = node(a), node(b)
        if na is None and nb is None:
            continue
        na, nb = na or "0", nb or "0"
        if na != nb:
            lines.append(f"Cx{len(lines)} {na} {nb} {c:.6g}")
    return "\n".join(lines)


def run(folder: Path, name: str, deck: str, figures: tuple[str, ...] = (),
        records: tuple[str, ...] = ()) -> dict[str, float]:
    """Run `deck` as folder/name/name.sp; return its printed figures. Each file in `records` must
    exist in that folder afterwards."""
    where = Path(folder) / name
    where.mkdir(parents=True, exist_ok=True)
    for r in records:
        (where / r).unlink(missing_ok=True)
    (where / f"{name}.sp").write_text(deck)
    proc = subprocess.run(["ngspice", "-b", "-o", f"{name}.log", f"{name}.sp"], cwd=where,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log_path = where / f"{name}.log"
    log = log_path.read_text(errors="replace") if log_path.is_file() else ""
    if proc.returncode != 0:
        tail = "\n".join((log + proc.stderr).strip().splitlines()[-6:])
        raise RunError(f"{name}: ngspice exited with {proc.returncode}:\n{tail}")
    errors = _error_lines(log) + _error_lines(proc.stderr)
    if errors:
        raise RunError(f"{name}: ngspice reported an error: " + " | ".join(errors[:4]))
    for r in records:
        if not (where / r).is_file():
            raise RunError(f"{name}: no record {r} written")
    if not figures:
        return {}
    try:
        return parse_figures(log, figures)
    except NgspiceError as e:
        raise RunError(f"{name}: {e}") from e


def read_record(path: Path, columns: tuple[str, ...], min_rows: int = 3) -> dict[str, np.ndarray]:
    """A wrdata record (wr_singlescale, wr_vecnames): a header line of names, then rows of numbers.
    Returns {column: array} for the requested columns, each matched by its name in the header.
    A missing file, a missing column, a non-numeric or non-finite entry, or too few rows raise
    RunError."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"record {path.name} is missing")
    lines = [ln for ln in path.read_text(errors="replace").splitlines() if ln.strip()]
    if len(lines) < min_rows + 1:
        raise RunError(f"record {path.name} has {max(len(lines) - 1, 0)} rows, fewer than {min_rows}")
    header = lines[0].split()
    idx = {}
    for c in columns:
        if c not in header:
            raise RunError(f"record {path.name} has no column {c!r} (header: {' '.join(header)})")
        idx[c] = header.index(c)
    rows = []
    for k, ln in enumerate(lines[1:], start=2):
        tok = ln.split()
        if len(tok) != len(header):
            raise RunError(f"record {path.name}, line {k}: {len(tok)} fields, expected {len(header)}")
        try:
            rows.append([float(t) for t in tok])
        except ValueError as e:
            raise RunError(f"record {path.name}, line {k}: not a number: {ln.strip()!r}") from e
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RunError(f"record {path.name} holds a non-finite value")
    return {c: data[:, idx[c]] for c in columns}
