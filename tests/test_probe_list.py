"""Every internal net of the flattened amplifier is probed by the burst bench, or is an isolated plate.

Hand-written (design review R4). Flattens netlist/sciburst.spice with the leaves' netlists
build/netlist/CELL.spice (made by `make netlist`; this test requires them and fails if they are
missing or older than their schematics), lists every internal net of the top (xdut.NET) and of each
leaf instance (xdut.xINST.NET), and compares that list with the probe list in benches/burst.sp:
a net in neither the probe lists nor the isolated plates fails, as does a listed net that does not
exist or one listed twice. The flattening and the list parser have their own tests below, on small
netlists with known answers, and fail on missing or garbled input.
"""

import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = os.path.join(ROOT, "netlist", "sciburst.spice")
BURST = os.path.join(ROOT, "benches", "burst.sp")
CELLS = ["bias", "inpair", "summing", "output", "pdsw"]
GLOBAL_NETS = {"0", "gnd"}
KIT_PREFIX = "sky130_fd_pr__"
# nodes a line has before its value or model, by element letter (X is handled apart)
NODE_COUNT = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "d": 2, "f": 2, "h": 2, "w": 2,
              "e": 4, "g": 4, "s": 4, "m": 4, "q": 3}


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Join '+' continuation lines; drop blank lines and comments, but keep xschem's
    commented '**.subckt' and '**.ends' markers as '.subckt' and '.ends'."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        low = line.lower()
        if low.startswith("**.subckt") or low.startswith("**.ends"):
            line = line[2:]
        elif not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise NetlistError(f"continuation line with nothing before it: {raw!r}")
            out[-1] += " " + line[1:].strip()
            continue
        out.append(line)
    return out


def read_subckts(path):
    """{name: (ports, [element lines])} for every subcircuit in the file."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise NetlistError(f"{path}: can't be read ({e})")
    subckts = {}
    current = None
    for line in logical_lines(text):
        tok = line.split()
        key = tok[0].lower()
        if key == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}: .subckt {tok[1]} inside .subckt {current}")
            if len(tok) < 2:
                raise NetlistError(f"{path}: .subckt without a name")
            current = tok[1].lower()
            ports = [t.lower() for t in tok[2:] if "=" not in t]
            subckts[current] = (ports, [])
        elif key == ".ends":
            if current is None:
                raise NetlistError(f"{path}: .ends without .subckt")
            current = None
        elif current is not None and not key.startswith("."):
            subckts[current][1].append(line)
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current} has no .ends")
    if not subckts:
        raise NetlistError(f"{path}: no subcircuit")
    return subckts


def element_nodes(line):
    """(instance name, nodes, subckt name or None) of one element line."""
    tok = line.split()
    name = tok[0].lower()
    letter = name[0]
    if letter == "x":
        # name, nodes..., subckt, then parameters (the first token holding '=')
        head = []
        for t in tok[1:]:
            if "=" in t:
                break
            head.append(t.lower())
        if len(head) < 2:
            raise NetlistError(f"can't read the instance {line!r}")
        return name, head[:-1], head[-1]
    if letter not in NODE_COUNT:
        raise NetlistError(f"unknown element {line!r}")
    n = NODE_COUNT[letter]
    nodes = [t.lower() for t in tok[1:1 + n]]
    if len(nodes) < n or any("=" in t or "(" in t for t in nodes):
        raise NetlistError(f"can't read the nodes of {line!r}")
    return name, nodes, None


def internal_nets(subckts, cell, prefix):
    """Every net inside `cell` that is not one of its ports, named as ngspice flattens it."""
    if cell not in subckts:
        raise NetlistError(f"no netlist for the subcircuit {cell}")
    ports, lines = subckts[cell]
    nets = set()
    for line in lines:
        name, nodes, sub = element_nodes(line)
        nets.update(prefix + n for n in nodes if n not in ports and n not in GLOBAL_NETS)
        if sub is None or sub.startswith(KIT_PREFIX):
            continue
        if sub not in subckts:
            raise NetlistError(f"{cell}: instance {name} of an unknown subcircuit {sub}")
        sub_ports = subckts[sub][0]
        if len(sub_ports) != len(nodes):
            raise NetlistError(f"{cell}: {name} has {len(nodes)} nodes, {sub} has {len(sub_ports)} ports")
        nets |= internal_nets(subckts, sub, f"{prefix}{name}.")
    return nets


def flat_nets(top_path, leaf_paths, top="sciburst", prefix="xdut."):
    subckts = read_subckts(top_path)
    for p in leaf_paths:
        for name, body in read_subckts(p).items():
            if name in subckts:
                raise NetlistError(f"subcircuit {name} defined twice")
            subckts[name] = body
    return internal_nets(subckts, top, prefix)


def probe_lists(deck_text):
    """{'probes_vdd': [...], 'probes_vss': [...], 'isolated': [...]} from the deck's probe block."""
    m = re.search(r"^\* ==== PROBE LIST.*?$(.*?)^\* ==== END PROBE LIST", deck_text, re.S | re.M)
    if not m:
        raise NetlistError("burst.sp has no '* ==== PROBE LIST ... * ==== END PROBE LIST' block")
    lists = {}
    for line in logical_lines(m.group(1)):
        sm = re.fullmatch(r"set\s+(\w+)\s*=\s*\((.*)\)", line.strip(), re.I)
        if not sm:
            raise NetlistError(f"probe block: can't read {line!r}")
        name = sm.group(1).lower()
        items = []
        for t in sm.group(2).split():
            if t.startswith("$"):
                ref = t[1:].lower()
                if ref not in lists:
                    raise NetlistError(f"probe block: ${ref} used before it is set")
                items += lists[ref]
            else:
                items.append(t.lower())
        lists[name] = items
    for key in ("probes_vdd", "probes_vss", "isolated"):
        if key not in lists:
            raise NetlistError(f"probe block: no list {key}")
    return lists


def compare(nets, lists):
    """The list of problems (empty when every net is covered exactly once)."""
    problems = []
    listed = lists["probes_vdd"] + lists["probes_vss"] + lists["isolated"]
    seen = set()
    for n in listed:
        if n in seen:
            problems.append(f"{n} is listed twice")
        seen.add(n)
    for n in sorted(nets - seen):
        problems.append(f"{n} is neither probed nor an isolated plate")
    for n in sorted(seen - nets):
        problems.append(f"{n} is listed but is no internal net")
    return problems


# ---- the real amplifier

def test_every_internal_net_is_probed_or_isolated():
    leaves = [os.path.join(ROOT, "build", "netlist", f"{c}.spice") for c in CELLS]
    missing = [p for p in leaves + [TOP] if not os.path.exists(p)]
    assert not missing, f"missing netlists (run `make netlist`): {missing}"
    targets = [os.path.relpath(p, ROOT) for p in leaves]
    q = subprocess.run(["make", "-q"] + targets, cwd=ROOT, capture_output=True, text=True)
    assert q.returncode == 0, f"leaf netlists older than their schematics (run `make netlist`): {q.stderr}"
    nets = flat_nets(TOP, leaves)
    with open(BURST) as f:
        lists = probe_lists(f.read())
    problems = compare(nets, lists)
    assert not problems, "\n".join(problems)


# ---- the flattening and the parser, on small netlists with known answers

SMALL_TOP = """* small top
.subckt sciburst VDD VSS INP INN OUT PD
xa VDD VSS PD pde n1 cella
xb VDD VSS n1 OUT cellb
cw n1 VSS 2f
.ends sciburst
"""
SMALL_A = """** sch_path: a.sch
**.subckt cella VDD VSS PD pde n1
*.ipin PD
XM1 pde PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 ad='int((nf+1)/2) * W/nf * 0.29' as='x'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' mult=1 m=1
XM2 pde PD mid VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1
XR1 mid n1 VSS sky130_fd_pr__res_high_po_0p35 L=4 mult=1 m=1
**.ends
.end
"""
SMALL_B = """** sch_path: b.sch
**.subckt cellb VDD VSS n1 OUT
XC1 cp OUT sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XS cp n1 GND VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1
**.ends
.end
"""
SMALL_NETS = {"xdut.pde", "xdut.n1", "xdut.xa.mid", "xdut.xb.cp"}


def write_small(tmp_path, top=SMALL_TOP, a=SMALL_A, b=SMALL_B):
    paths = []
    for name, text in (("top.spice", top), ("a.spice", a), ("b.spice", b)):
        p = tmp_path / name
        if text is not None:
            p.write_text(text)
        paths.append(str(p))
    return paths


def test_flatten_small_netlist(tmp_path):
    top, a, b = write_small(tmp_path)
    assert flat_nets(top, [a, b]) == SMALL_NETS


def test_flatten_nested_cell(tmp_path):
    # a project cell inside a leaf: its nets get the leaf's instance in their name
    b = SMALL_B.replace("**.ends", "xin n1 cp inner\n**.ends") + \
        ".subckt inner p q\nR1 p k 1k\nR2 k q 1k\n.ends\n"
    top, a, b = write_small(tmp_path, b=b)
    assert flat_nets(top, [a, b]) == SMALL_NETS | {"xdut.xb.xin.k"}


@pytest.mark.parametrize("top,a,b,why", [
    (SMALL_TOP, None, SMALL_B, "a leaf netlist missing"),
    (SMALL_TOP.replace(".ends sciburst", ""), SMALL_A, SMALL_B, "no .ends"),
    (SMALL_TOP.replace("cella", "cellz"), SMALL_A, SMALL_B, "unknown subcircuit"),
    (SMALL_TOP.replace("xb VDD VSS n1 OUT", "xb VDD VSS OUT"), SMALL_A, SMALL_B, "port count"),
    (SMALL_TOP, SMALL_A.replace("XR1", "ZR1"), SMALL_B, "unknown element"),
    (SMALL_TOP, SMALL_A, "+ garbage first\n", "continuation with nothing before"),
    ("", SMALL_A, SMALL_B, "empty top"),
])
def test_flatten_fails_on_bad_input(tmp_path, top, a, b, why):
    paths = write_small(tmp_path, top=top, a=a, b=b)
    with pytest.raises(NetlistError):
        flat_nets(paths[0], paths[1:])


DECK = """* deck
.control
* ==== PROBE LIST (check D) ====
set probes_vdd = ( xdut.pde )
set probes_vss = ( xdut.n1
+ xdut.xa.mid )
set probes_vss = ( $probes_vss xdut.XA.other )
set isolated = ( xdut.xb.cp )
* ==== END PROBE LIST ====
.endc
"""


def test_probe_block_parse():
    lists = probe_lists(DECK)
    assert lists["probes_vdd"] == ["xdut.pde"]
    assert lists["probes_vss"] == ["xdut.n1", "xdut.xa.mid", "xdut.xa.other"]
    assert lists["isolated"] == ["xdut.xb.cp"]


def test_compare_finds_each_kind_of_problem():
    lists = probe_lists(DECK)
    problems = compare(SMALL_NETS | {"xdut.xb.new"}, lists)
    assert "xdut.xb.new is neither probed nor an isolated plate" in problems
    assert "xdut.xa.other is listed but is no internal net" in problems
    assert len(problems) == 2
    lists["isolated"].append("xdut.pde")
    assert "xdut.pde is listed twice" in compare(SMALL_NETS, lists)
    lists = probe_lists(DECK.replace(" xdut.XA.other", ""))
    assert compare(SMALL_NETS, lists) == []


@pytest.mark.parametrize("deck,why", [
    (DECK.replace("* ==== END PROBE LIST ====", ""), "no end marker"),
    (DECK.replace("set isolated = ( xdut.xb.cp )", ""), "no isolated list"),
    (DECK.replace("set probes_vdd = ( xdut.pde )", "set probes_vdd = xdut.pde"), "garbled line"),
    (DECK.replace("$probes_vss", "$probes_other"), "unknown list"),
])
def test_probe_block_parse_fails(deck, why):
    with pytest.raises(NetlistError):
        probe_lists(deck)


def test_burst_deck_probe_block_reads():
    with open(BURST) as f:
        lists = probe_lists(f.read())
    # the inter-block nets are there, each at its rail
    for n in ("xdut.pde", "xdut.pdl", "xdut.vbp", "xdut.vbnc", "xdut.gp"):
        assert n in lists["probes_vdd"]
    for n in ("xdut.pdeb", "xdut.pdlb", "xdut.vbn", "xdut.vbpc", "xdut.tail", "xdut.dp",
              "xdut.dn", "xdut.gn"):
        assert n in lists["probes_vss"]
    assert lists["isolated"] == ["xdut.xout.cp", "xdut.xout.cn"]
