"""What the model reads from the netlist that signoff gives: device sizes of the output leaf, and
the translinear diodes' lines for the first-stage deck.

Hand-written. The Miller caps and nulling resistors are taken as netlisted (architecture, Model
and sizing): W and L of XCCP/XCCN and L of XRZP/XRZN in `.subckt output`. A missing device or
parameter raises ValueError.
"""
from __future__ import annotations

import re


def subckt(text: str, name: str) -> str:
    m = re.search(rf"^\.subckt {name}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise ValueError(f"no .subckt {name} in the netlist")
    # join continuation lines
    return re.sub(r"\n\+", " ", m.group(0))


def device_tokens(text: str, cell: str, device: str) -> list[str]:
    """The tokens of a device's line in .subckt CELL (name, pins, model, parameters)."""
    for line in subckt(text, cell).splitlines():
        tok = line.split()
        if tok and tok[0].upper() == device.upper():
            return tok
    raise ValueError(f"no device {device} in .subckt {cell}")


def device_params(text: str, cell: str, device: str, keys: tuple[str, ...]) -> dict[str, float]:
    found = {}
    for t in device_tokens(text, cell, device)[1:]:
        k, sep, v = t.partition("=")
        if sep and k.upper() in (x.upper() for x in keys):
            found[k.upper()] = float(v)
    missing = [k for k in keys if k.upper() not in found]
    if missing:
        raise ValueError(f"{device} in {cell}: no {', '.join(missing)}")
    return {k: found[k.upper()] for k in keys}


def compensation_sizes(text: str) -> dict[str, float]:
    """{RZP_L, RZN_L, CCP_W, CCP_L, CCN_W, CCN_L} in um, from the output leaf."""
    rzp = device_params(text, "output", "XRZP", ("L",))
    rzn = device_params(text, "output", "XRZN", ("L",))
    ccp = device_params(text, "output", "XCCP", ("W", "L"))
    ccn = device_params(text, "output", "XCCN", ("W", "L"))
    return {"RZP_L": rzp["L"], "RZN_L": rzn["L"], "CCP_W": ccp["W"], "CCP_L": ccp["L"],
            "CCN_W": ccn["W"], "CCN_L": ccn["L"]}


def leaf_device_lines(text: str, cell: str, devices: tuple[str, ...], rename: dict[str, str]) -> str:
    """The netlist lines of some devices of a leaf, for a deck that runs without the leaf: each
    device's four pins renamed through `rename` (a leaf's port to the deck's node; other names
    kept), its model and parameters as netlisted. A missing device raises ValueError."""
    out = []
    for dev in devices:
        tok = device_tokens(text, cell, dev)
        out.append(" ".join([tok[0]] + [rename.get(p, p) for p in tok[1:5]] + tok[5:]))
    return "\n".join(out)
