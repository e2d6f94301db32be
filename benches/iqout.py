"""The command bench iqout: the output pair's quiescent current, read on MP itself.

Hand-written. Run by signoff once for each corner and supply, from the project's root, with
SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set; the netlist holds the five leaves (their
schematics) and the drawn cell's flat extraction, whose capacitance is added to the leaves' nets
(as the model's block decks do). Fills benches/iqout.sp, runs it with the project's ngspice runner,
and prints its figures; a failed run or a missing figure exits non-zero.
"""
from __future__ import annotations

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import runs  # noqa: E402  (deck filling, extracted capacitance, the runner)

LEAVES = ("xbias", "xin", "xsum", "xout", "xpdsw")
FIGURES = ("iqo_vbp_margin_v", "iqo_out_v", "iqo_drift_pct", "iq_out_ua")


def main() -> int:
    try:
        env = {k: os.environ[k] for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
    except KeyError as e:
        print(f"iqout: {e.args[0]} is not set: the bench runs under signoff", file=sys.stderr)
        return 2
    try:
        caps = runs.extracted_caps(Path(env["SIGNOFF_NETLIST"]).read_text())
        deck = runs.fill((ROOT / "benches" / "iqout.sp").read_text(), {
            "HEADER": f".include {env['SIGNOFF_HEADER']}",
            "CELLS": f".include {env['SIGNOFF_NETLIST']}",
            "PARASITICS": runs.parasitics_lines(caps, LEAVES),
        })
        found = runs.run(Path(env["SIGNOFF_DIR"]), "iqout", deck, FIGURES)
    except runs.RunError as e:
        print(f"iqout: {e}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
