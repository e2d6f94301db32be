"""The typed-out schematics equal what their generator makes of the hand-written device lists,
and the generator refuses a malformed list."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GEN = os.path.join(ROOT, "xschem", "src", "make_sch.py")
CELLS = ["inpair", "summing", "output"]


def generate(path):
    return subprocess.run([sys.executable, GEN, path], capture_output=True, text=True)


@pytest.mark.parametrize("cell", CELLS)
def test_committed_schematic_is_the_generators_output(cell):
    p = generate(os.path.join(ROOT, "xschem", "src", cell + ".devices"))
    assert p.returncode == 0, p.stderr
    with open(os.path.join(ROOT, "xschem", cell + ".sch")) as f:
        assert f.read() == p.stdout, f"xschem/{cell}.sch is stale: run make_sch.py on its .devices"


def test_pins_sit_on_the_symbol_points(tmp_path):
    src = tmp_path / "t.devices"
    src.write_text("cell t\nport io VDD\nM1 pfet_01v8_lvt d g s b W=1 L=1 nf=1 ; reason\n")
    p = generate(str(src))
    assert p.returncode == 0, p.stderr
    labs = {l.split("lab=")[1].rstrip("}"): tuple(l.split()[2:4])
            for l in p.stdout.splitlines() if l.startswith("C {lab_pin.sym}")}
    dev = [l for l in p.stdout.splitlines() if "pfet_01v8_lvt.sym" in l][0].split()
    x, y = int(dev[2]), int(dev[3])
    # pfet: S at (20,-30), G at (-20,0), D at (20,30), B at (20,0)
    assert labs == {"d": (str(x + 20), str(y + 30)), "g": (str(x - 20), str(y)),
                    "s": (str(x + 20), str(y - 30)), "b": (str(x + 20), str(y))}


@pytest.mark.parametrize("text,why", [
    ("cell t\nport io VDD\nM1 nfet_01v8 d g s b W=1 L=1 nf=1\n", "no reason"),
    ("cell t\nport io VDD\nM1 nfet_01v8 d g s W=1 L=1 nf=1 ; r\n", "a pin missing"),
    ("cell t\nport io VDD\nM1 nfet_09v9 d g s b W=1 L=1 ; r\n", "unknown device"),
    ("cell t\nport xx VDD\nM1 nfet_01v8 d g s b W=1 L=1 ; r\n", "unknown port kind"),
    ("port io VDD\nM1 nfet_01v8 d g s b W=1 L=1 ; r\n", "no cell line"),
])
def test_malformed_list_fails(tmp_path, text, why):
    src = tmp_path / "bad.devices"
    src.write_text(text)
    p = generate(str(src))
    assert p.returncode != 0, f"accepted a list with {why}"
