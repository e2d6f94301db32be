"""The command bench iqout (benches/iqout.py with its deck benches/iqout.sp) on behavioural stand-ins.

Hand-written. Runs the script as signoff would (SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST set)
with plain ngspice on tests/cases/iqout_leaves.spice, whose output block's device XMP is a level-1
PMOS stand-in with gate gp at 0.5 V: the printed iq_out_ua must be its drain current,
kp_q/2 (VDD - 0.5 - 0.5)^2. A run without the environment, on a netlist that is
not the extraction, or with a guard that fails, must exit non-zero.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ROOT / "tests" / "cases" / "iqout_leaves.spice"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def run_bench(tmp_path, vdd, params=None, drop_caps=False):
    text = LEAVES.read_text()
    for name, value in (params or {}).items():
        text, n = re.subn(rf"(?m)^\.param {name} = .*$", f".param {name} = {value}", text)
        assert n == 1
    if drop_caps:
        text = re.sub(r"(?m)^C\d .*$", "", text)
    (tmp_path / "cells.spice").write_text(text)
    (tmp_path / "header.spice").write_text(f".param vdd={vdd}\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"),
               SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    p = subprocess.run([sys.executable, "benches/iqout.py"], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=120)
    figures = dict((m.group(1), float(m.group(2))) for m in
                   re.finditer(r"(?m)^(\w+) = (\S+)$", p.stdout))
    return p.returncode, figures, p.stdout + p.stderr


@pytest.mark.parametrize("vdd,kp_q,expected", [
    (1.8, "100u", 32.0),     # 100u/2 x 0.8^2
    (1.62, "200u", 38.44),   # 200u/2 x 0.62^2
    (1.98, "50u", 24.01),    # 50u/2 x 0.98^2
])
def test_output_device_current(tmp_path, vdd, kp_q, expected):
    rc, fig, log = run_bench(tmp_path, vdd, {"kp_q": kp_q})
    assert rc == 0, log
    assert fig["iq_out_ua"] == pytest.approx(expected, rel=1e-3)
    assert fig["iqo_out_v"] == pytest.approx(0.5, abs=1e-3)


def test_no_figure_unless_bias_started(tmp_path):
    # vbp only 0.1 V under VDD: the bias counts as dead, no iq_out_ua, the bench fails
    rc, fig, log = run_bench(tmp_path, 1.8, {"vbp_drop": 0.1})
    assert rc != 0
    assert "iq_out_ua" not in fig


def test_netlist_without_extraction_fails(tmp_path):
    rc, fig, log = run_bench(tmp_path, 1.8, drop_caps=True)
    assert rc != 0
    assert "no extracted capacitance" in log


def test_outside_signoff_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    p = subprocess.run([sys.executable, "benches/iqout.py"], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=60)
    assert p.returncode != 0
    assert "runs under signoff" in p.stderr
