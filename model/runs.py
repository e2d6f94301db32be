"""Block runs of the model bench: fill a deck template, run ngspice in its own folder, read its output.

Hand-written. Every deck in model/decks/ is a plain ngspice deck with placeholders: @HEADER@ (the
corner's models, temperature and supply, from signoff's $SIGNOFF_HEADER), @CELLS@ (the cells that
signoff gives in $SIGNOFF_NETLIST), @PARASITICS@ (the extracted capacitance of gp, gn, cp, cn, co
and OUT, design review L2) and @NAME@ values. A run that fails, a figure that is missing or garbled and
a record that is missing, short or not numeric all raise RunError: nothing is turned into a number.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

import numpy as np

from model.netlist import subckt
from sizing.ngspice import NgspiceError, run_in

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from benchdata import BenchDataError, read_wrdata  # noqa: E402  (the benches' strict wrdata reader)

DECKS = Path(__file__).resolve().parent / "decks"

# The leaves' instance names in the top, which the block decks keep: Magic's flat name x<inst>_<net>
# is the net <net> inside instance x<inst> (x<inst>.<net> in a deck).
INSTANCES = ("xbias", "xin", "xsum", "xout", "xpdsw")
# The six nets whose extracted capacitance every block deck must find (design review L2).
REQUIRED_NETS = ("gp", "gn", "xout_cp", "xout_cn", "xout_co", "OUT")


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
    Raises RunError when the cell, a number, or the capacitance of gp, gn, cp, cn, co or OUT is missing
    (the netlist is then not the extraction)."""
    try:
        body = subckt(netlist_text, "sciburst")
    except ValueError as e:
        raise RunError(str(e)) from e
    caps, seen = [], set()
    for line in body.splitlines():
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
    """Run `deck` in folder/name/ (sizing's runner, run_in); return its printed figures. Each file
    in `records` must be written anew by this run."""
    where = Path(folder) / name
    for r in records:
        (where / r).unlink(missing_ok=True)
    try:
        found = run_in(where, name, deck, figures)
    except NgspiceError as e:
        raise RunError(f"{name}: {e}") from e
    for r in records:
        if not (where / r).is_file():
            raise RunError(f"{name}: no record {r} written")
    return found


def read_record(path: Path, columns: tuple[str, ...], min_rows: int = 3) -> dict[str, np.ndarray]:
    """A wrdata record, read by the benches' reader (benches/benchdata.py: a missing file or column,
    a short, non-numeric or non-finite row, too few rows or a scale that runs backwards fail).
    Returns {column: array} for the requested columns, the scale among them by its name."""
    try:
        data = read_wrdata(path, columns, min_rows=min_rows)
    except BenchDataError as e:
        raise RunError(str(e)) from e
    return {c: np.asarray(data[c.lower()], float) for c in columns}
