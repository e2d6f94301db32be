#!/usr/bin/env python3
"""The datasheet's plots: doc/plots/*.png and doc/plots/plots.md (outside CI; `make datasheet`).

Usage: python3 doc/plots/make_plots.py [--only bode,swing,layout,wake] [--jobs N]

Hand-written. Every curve comes from Magic's extraction of build/layout/sciburst.mag (make netlist
layout first), through `signoff sim`, one run folder under build/datasheet/ per run:
  bode    benches/plots.toml plot_bode (benches/plot_bode.sp, the ac bench writing bode.txt), tt and
          ss_cold (the corner with the lowest unity-gain frequency)
  swing   signoff/sciburst.toml swing (its record swing.txt, at 1.62 V by the rows' `at`), tt and
          ss_hot
  layout  build/layout/sciburst.mag written to build/datasheet/sciburst.gds by Magic, drawn from
          KLayout's polygons
  wake    signoff/sciburst.toml model (its record wake_compare.csv: t_us,out_tr_v,out_model_v),
          tt and ss_cold
At most N (default 3) runs go at once, each `signoff sim -j 1`. Each plot's title names its runs
and the commit. A run that exits non-zero, prints no figures, leaves no record, a record without
the columns expected, or a run that is not on the extraction, fails its plot; the script then
says what failed and exits 1. plots.md keeps the lines of the plots not made in this run.
"""
import argparse
import concurrent.futures
import csv
import glob
import os
import re
import subprocess
import sys
import time

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import swing_post  # noqa: E402
from benchdata import BenchDataError, read_wrdata  # noqa: E402

HERE = os.path.join(ROOT, "doc", "plots")
WORK = os.path.join(ROOT, "build", "datasheet")
MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "$PDK_ROOT"), "sky130A/libs.tech/magic/sky130A.magicrc")
MAX_PNG = 120_000   # bytes: the house rule's "small"
FIG = dict(figsize=(6, 3.5), dpi=100)
BLOCKS = ["bias", "pdsw", "inpair", "summing", "output"]
# plot -> its simulations: (configuration, bench, corner, run name = folder under build/datasheet)
SIMS = {
    "bode": [("benches/plots.toml", "plot_bode", c, f"bode_{c}") for c in ("tt", "ss_cold")],
    "swing": [("signoff/sciburst.toml", "swing", c, f"swing_{c}") for c in ("tt", "ss_hot")],
    "wake": [("signoff/sciburst.toml", "model", c, f"model_{c}") for c in ("tt", "ss_cold")],
    "layout": [],
}
# figures each plot's bench must print (any figure line is required; the model's are the names its bench prints)
NEEDS = {"bode": ["gain_db", "ugf_mhz"], "swing": ["low_mv", "high_mv", "low_ideal_v", "high_ideal_v"],
         "wake": ["wake_tr_us", "wake_model_us", "wake_err_pct"], "layout": []}


class PlotError(Exception):
    """A run or record that can't be trusted: the plot is not made."""


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise PlotError(f"git rev-parse failed: {head.stderr.strip()}")
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True).stdout
    return head.stdout.strip() + ("+dirty" if dirty.strip() else "")


def sim(config, bench, corner, name, needs):
    """Run one `signoff sim` into build/datasheet/NAME; return its run folder and printed figures."""
    out = os.path.join(WORK, name)
    cmd = ["signoff", "sim", config, bench, "--corner", corner, "-j", "1", "--out", os.path.relpath(out, ROOT)]
    t0 = time.time()
    p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    took = time.time() - t0
    text = p.stdout + p.stderr
    with open(out + ".log", "w") as f:
        f.write(" ".join(cmd) + "\n" + text)
    where = f"`{' '.join(cmd)}` (log build/datasheet/{name}.log)"
    if p.returncode != 0:
        first = text.strip().splitlines()[0] if text.strip() else "no output"
        raise PlotError(f"{where} exited {p.returncode}: {first}")
    # the bench line: "BENCH CORNER[ vdd=...]: name=value, name=value"
    m = re.search(rf"^{bench} {corner}( [^:]*)?: (.*)$", text, re.M)
    if not m:
        raise PlotError(f"{where} printed no figures for {bench} at {corner}")
    # signoff shortens a long line to its first figures and "and N more"
    items = re.sub(r" and \d+ more$", "", m.group(2))
    try:
        figures = {k.strip(): float(v) for k, _, v in (i.partition("=") for i in items.split(", "))}
    except ValueError:
        raise PlotError(f"{where}: can't read the figures line {m.group(0)!r}")
    folders = [d for d in glob.glob(os.path.join(out, "spec", bench, corner + "*"))
               if os.path.basename(d) == corner or os.path.basename(d).startswith(corner + "_")]
    if len(folders) != 1:
        raise PlotError(f"{where}: expected one run folder {out}/spec/{bench}/{corner}*, found {len(folders)}")
    # a command bench's own output holds every figure as "name = value"
    log = os.path.join(folders[0], "command.log")
    if os.path.exists(log):
        with open(log) as f:
            for line in f:
                mm = re.match(r"^(\w+) = (\S+)$", line.strip())
                if mm:
                    figures[mm.group(1)] = float(mm.group(2))
    missing = [f for f in needs if f not in figures]
    if missing:
        raise PlotError(f"{where}: no figure {', '.join(missing)}")
    try:
        with open(os.path.join(folders[0], "cells.spice")) as f:
            extracted = "* sciburst, extracted by Magic" in f.read().splitlines()
    except OSError as e:
        raise PlotError(f"{where}: no cells.spice in the run folder: {e}")
    if not extracted:
        raise PlotError(f"{where}: the run did not simulate the extraction (cells.spice)")
    return {"cmd": " ".join(cmd[:4]), "corner": corner, "at": (m.group(1) or "").strip(), "dir": folders[0],
            "figures": figures, "seconds": took}


def write_gds():
    """Magic writes build/layout/sciburst.mag as build/datasheet/sciburst.gds."""
    gds = os.path.join(WORK, "sciburst.gds")
    if not os.path.exists(MAGICRC):
        raise PlotError(f"no {MAGICRC}: is PDK_ROOT set?")
    if os.path.exists(gds):
        os.remove(gds)
    tcl = os.path.join(WORK, "gds.tcl")
    with open(tcl, "w") as f:
        f.write("# written by doc/plots/make_plots.py\nload sciburst\ngds write ../datasheet/sciburst.gds\nquit -noprompt\n")
    t0 = time.time()
    with open(os.path.join(WORK, "gds.log"), "w") as log:
        p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, tcl],
                           cwd=os.path.join(ROOT, "build", "layout"), stdin=subprocess.DEVNULL,
                           stdout=log, stderr=subprocess.STDOUT)
    if p.returncode != 0 or not os.path.exists(gds) or os.path.getsize(gds) == 0:
        raise PlotError(f"magic gds write exited {p.returncode} and left no {gds} (build/datasheet/gds.log)")
    return {"gds": gds, "seconds": time.time() - t0}


def title(fig, what, bench, config, runs, rev):
    """Two lines: what the plot shows; the run (bench, configuration, corners, extracted, commit)."""
    ats = sorted({r["at"] for r in runs if r["at"]})
    where = " and ".join(r["corner"] for r in runs) + (f" ({', '.join(ats)})" if ats else "")
    fig.suptitle(f"{what}\nbench {bench} ({config}), {where}, extracted, commit {rev}", fontsize=8)


def plot_bode(runs, rev):
    fig, (ax_g, ax_p) = plt.subplots(2, 1, sharex=True, **FIG)
    for r, colour in zip(runs, ("C0", "C3")):
        path = os.path.join(r["dir"], "bode.txt")
        try:
            rec = read_wrdata(path, ["gain_db_f", "phase_deg_f"], min_rows=100)
        except BenchDataError as e:
            raise PlotError(str(e))
        f = np.array(rec["frequency"])
        ugf = r["figures"]["ugf_mhz"] * 1e6
        ax_g.semilogx(f, rec["gain_db_f"], colour, label=f"{r['corner']}: {r['figures']['gain_db']:.1f} dB, "
                      f"UGF {r['figures']['ugf_mhz']:.1f} MHz")
        ax_p.semilogx(f, rec["phase_deg_f"], colour)
        ax_g.plot([ugf], [0], "o", color=colour, ms=4)
        ax_p.axvline(ugf, color=colour, ls=":", lw=0.8)
    ax_g.axhline(0, color="k", lw=0.5)
    ax_g.set_ylabel("gain (dB)")
    ax_p.set_ylabel("phase (deg)")
    ax_p.set_xlabel("frequency (Hz)")
    ax_g.legend(fontsize=7, loc="lower left")
    for ax in (ax_g, ax_p):
        ax.grid(True, which="major", lw=0.3)
        ax.tick_params(labelsize=7)
    title(fig, "Open-loop gain v(OUT)/(v(INP)-v(INN)), OUT servoed to VDD/2, 10 kOhm || 5 pF",
          "plot_bode", "benches/plots.toml", runs, rev)
    fig.tight_layout()
    return fig


def plot_swing(runs, rev):
    fig, (ax_o, ax_e) = plt.subplots(1, 2, **FIG)
    vdd = None
    for r, colour in zip(runs, ("C0", "C3")):
        path = os.path.join(r["dir"], "swing.txt")
        try:
            rec = read_wrdata(path, ["v(x)", "v(inp)", "v(out)", "v(vdd)"], min_rows=100)
            ideal = np.array(swing_post.ideal_output(rec["v(x)"], rec["v(inp)"]))
            # the two outward ramps, from 10 mV about the centre to each extreme, as swing_post reads them
            idx = swing_post._excursion(list(ideal), "low", swing_post.CENTER - 0.01)[::-1] + \
                swing_post._excursion(list(ideal), "high", swing_post.CENTER + 0.01)
        except BenchDataError as e:
            raise PlotError(str(e))
        out = np.array(rec["v(out)"])[idx]
        x = ideal[idx]
        vdd = rec["v(vdd)"][0]
        fg = r["figures"]
        ax_o.plot(x, out, colour, lw=1, label=f"{r['corner']}: {fg['low_mv']:.0f} mV / {fg['high_mv']:.0f} mV")
        ax_e.plot(x, (out - x) * 1e3, colour, lw=1)
        for xi in (fg["low_ideal_v"], fg["high_ideal_v"]):    # where the error reaches 1%
            k = np.argmin(abs(x - xi))
            ax_e.plot([x[k]], [(out[k] - x[k]) * 1e3], "o", color=colour, ms=3)
    band = np.linspace(-0.2, vdd + 0.2, 200)
    ax_o.plot(band, band, "k:", lw=0.7, label="ideal")
    ax_e.plot(band, 10 * abs(band - swing_post.CENTER), "k:", lw=0.7, label="1% of |ideal - 0.5 V|")
    ax_e.plot(band, -10 * abs(band - swing_post.CENTER), "k:", lw=0.7)
    for ax in (ax_o, ax_e):
        for v in (0.15, vdd - 0.15):
            ax.axvline(v, color="0.4", ls="--", lw=0.7, label="150 mV from a rail" if v == 0.15 else None)
        ax.set_xlim(-0.2, vdd + 0.2)
        ax.set_xlabel("ideal output (V)", fontsize=8)
        ax.tick_params(labelsize=7)
        ax.grid(True, lw=0.3)
    for v in (0.15, vdd - 0.15):
        ax_o.axhline(v, color="0.4", ls="--", lw=0.7)
    ax_o.set_ylim(-0.1, vdd + 0.1)
    ax_o.set_ylabel("v(OUT) (V)", fontsize=8)
    ax_o.legend(fontsize=6, loc="lower right", title="swing low / high", title_fontsize=6)
    ax_e.set_ylim(-15, 15)
    ax_e.set_ylabel("v(OUT) - ideal (mV)", fontsize=8)
    ax_e.legend(fontsize=6, loc="lower right")
    title(fig, f"Output swing, inverting gain -1, 10 kOhm || 5 pF, VDD = {vdd:.2f} V",
          "swing", "signoff/sciburst.toml", runs, rev)
    fig.tight_layout()
    return fig


def plot_layout(gds, rev):
    import klayout.db as db
    ly = db.Layout()
    ly.read(gds["gds"])
    top = ly.cell("sciburst")
    if top is None:
        raise PlotError(f"{gds['gds']}: no cell sciburst")
    layers = [("nwell", 64, 20, "none", "0.5"), ("diff/tap", 65, 20, "#2ca02c", None),
              ("diff/tap", 65, 44, "#2ca02c", None), ("poly", 66, 20, "#d62728", None),
              ("met1", 68, 20, "#1f77b4", None), ("met2", 69, 20, "#e377c2", None),
              ("met3", 70, 20, "#17becf", None), ("mimcap", 89, 44, "#8c564b", None)]
    from matplotlib.collections import PolyCollection
    box = top.dbbox()
    fig, ax = plt.subplots(figsize=(6, 2.9), dpi=100)
    seen = set()
    for name, l, d, fill, edge in layers:
        li = ly.find_layer(l, d)
        if li is None:
            continue
        polys = [[(p.x, p.y) for p in q.resolved_holes().each_point_hull()]
                 for q in db.Region(top.begin_shapes_rec(li)).merged().each()]
        polys = [[(x * ly.dbu, y * ly.dbu) for x, y in pts] for pts in polys]
        ax.add_collection(PolyCollection(polys, facecolors=fill, edgecolors=edge or "none",
                                         alpha=0.45 if fill != "none" else 1, lw=0.4,
                                         label=None if name in seen else name))
        seen.add(name)
    found = {i.cell.name: i.dbbox() for i in top.each_inst() if i.cell.name.startswith("sciburst_")}
    missing = [b for b in BLOCKS if "sciburst_" + b not in found]
    if missing:
        raise PlotError(f"{gds['gds']}: no instance of sciburst_{', sciburst_'.join(missing)} in sciburst")
    for b in BLOCKS:
        bb = found["sciburst_" + b]
        ax.add_patch(plt.Rectangle((bb.left, bb.bottom), bb.width(), bb.height(), fill=False, ls="--", lw=0.8))
        ax.text(bb.left + 1, bb.top + 1.5, b, fontsize=7, va="bottom")
    ax.set_xlim(box.left - 5, box.right + 5)
    ax.set_ylim(box.bottom - 5, box.top + 12)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)", fontsize=7)
    ax.set_ylabel("y (um)", fontsize=7)
    ax.tick_params(labelsize=7)
    fig.legend(fontsize=6, loc="lower center", ncol=7, frameon=False)
    fig.suptitle(f"Layout of sciburst, {box.width():.1f} x {box.height():.1f} um: build/layout/sciburst.mag "
                 f"(make layout), commit {rev}", fontsize=8)
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    return fig


def plot_wake(runs, rev):
    fig, (ax_o, ax_z) = plt.subplots(1, 2, **FIG)
    for r, colour in zip(runs, ("C0", "C3")):
        path = os.path.join(r["dir"], "wake_compare.csv")
        if not os.path.exists(path):
            raise PlotError(f"{path}: no such file; the model bench (`{r['cmd']}`) wrote no wake_compare.csv")
        with open(path, newline="") as f:
            rows = list(csv.reader(f))
        want = ["t_us", "out_tr_v", "out_model_v"]
        if not rows or [c.strip() for c in rows[0]] != want:
            raise PlotError(f"{path}: header {rows[0] if rows else 'none'}, expected {','.join(want)}")
        try:
            data = np.array([[float(v) for v in row] for row in rows[1:] if row], dtype=float)
        except ValueError as e:
            raise PlotError(f"{path}: not a number: {e}")
        if data.ndim != 2 or data.shape[1] != 3 or len(data) < 10 or not np.isfinite(data).all():
            raise PlotError(f"{path}: expected at least 10 finite rows of 3 values")
        if np.any(np.diff(data[:, 0]) < 0):
            raise PlotError(f"{path}: t_us runs backwards")
        t, tr, mo = data.T
        fg = r["figures"]
        ax_o.plot(t, tr, colour, lw=1, label=f"{r['corner']} transistors, {fg['wake_tr_us']:.3f} us")
        ax_o.plot(t, mo, colour, ls="--", lw=1,
                  label=f"{r['corner']} model, {fg['wake_model_us']:.3f} us ({fg['wake_err_pct']:.1f}%)")
        ax_z.plot(t, (tr - 0.5) * 1e3, colour, lw=1)
        ax_z.plot(t, (mo - 0.5) * 1e3, colour, ls="--", lw=1)
    ax_z.axhspan(-0.5, 0.5, color="0.85", label="0.5 mV band")
    ax_z.set_ylim(-5, 5)
    ax_o.set_xlim(-0.05, 1.0)
    ax_z.set_xlim(0.1, 1.0)
    ax_o.set_ylabel("v(OUT) (V)", fontsize=8)
    ax_z.set_ylabel("v(OUT) - 0.5 V (mV)", fontsize=8)
    for ax in (ax_o, ax_z):
        ax.set_xlabel("time from PD's fall (us)", fontsize=8)
        ax.tick_params(labelsize=7)
        ax.grid(True, lw=0.3)
    ax_o.legend(fontsize=6)
    ax_z.legend(fontsize=6, loc="lower right")
    title(fig, "Wake-up after 100 us in power-down, buffer at 0.5 V, 10 kOhm || 5 pF: transistors and model",
          "model", "signoff/sciburst.toml", runs, rev)
    fig.tight_layout()
    return fig


def describe(plot, runs, rev):
    if plot == "layout":
        return (f"build/layout/sciburst.mag (make layout) written as GDS by `magic -dnull -noconsole` "
                f"(gds write), drawn from KLayout's polygons; commit {rev}")
    figs = "; ".join(f"{r['corner']}" + (f" {r['at']}" if r["at"] else "") + ": " +
                     ", ".join(f"{k}={r['figures'][k]:g}" for k in NEEDS[plot]) for r in runs)
    cmds = " and ".join(f"`{r['cmd']} --corner {r['corner']}`" for r in runs)
    return f"{cmds}, extracted (Magic's extraction of build/layout/sciburst.mag); commit {rev}" + \
        (f"; figures {figs}" if NEEDS[plot] else "")


def write_index(made):
    """plots.md: this run's lines, and the earlier lines of the plots not made now."""
    path = os.path.join(HERE, "plots.md")
    old = {}
    if os.path.exists(path):
        for line in open(path):
            m = re.match(r"^- `(\w+)\.png`", line)
            if m and os.path.exists(os.path.join(HERE, m.group(1) + ".png")):
                old[m.group(1)] = line.rstrip("\n")
    for plot, text in made.items():
        old[plot] = f"- `{plot}.png`: {text}"
    with open(path, "w") as f:
        f.write("<!-- Generated by doc/plots/make_plots.py (make datasheet); do not edit. -->\n"
                "# Datasheet plots and the runs that made them\n\n")
        for plot in ("bode", "swing", "wake", "layout"):
            if plot in old:
                f.write(old[plot] + "\n")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--only", default="bode,swing,layout,wake", help="plots, with commas between them")
    ap.add_argument("--jobs", type=int, default=3, help="runs at once (at most 3)")
    args = ap.parse_args()
    plots = [p.strip() for p in args.only.split(",") if p.strip()]
    unknown = [p for p in plots if p not in SIMS]
    if unknown or not plots:
        ap.error(f"unknown plot {unknown}; choose from {', '.join(SIMS)}")
    os.makedirs(WORK, exist_ok=True)
    rev = commit()
    errors, results = {}, {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(3, args.jobs))) as pool:
        jobs = {pool.submit(sim, *s, NEEDS[p]): (p, s[3]) for p in plots for s in SIMS[p]}
        if "layout" in plots:
            jobs[pool.submit(write_gds)] = ("layout", "gds")
        for fut in concurrent.futures.as_completed(jobs):
            plot, name = jobs[fut]
            try:
                results[(plot, name)] = res = fut.result()
                print(f"{name}: done in {res['seconds']:.0f} s")
            except (PlotError, OSError) as e:
                errors.setdefault(plot, []).append(str(e))
                print(f"{name}: FAILED: {e}")
    made = {}
    for plot in plots:
        if plot in errors:
            continue
        runs = [results[(plot, s[3])] for s in SIMS[plot]]
        gds = results.get(("layout", "gds"))
        try:
            fig = {"bode": lambda: plot_bode(runs, rev), "swing": lambda: plot_swing(runs, rev),
                   "wake": lambda: plot_wake(runs, rev), "layout": lambda: plot_layout(gds, rev)}[plot]()
            png = os.path.join(HERE, plot + ".png")
            fig.savefig(png, dpi=100)
            plt.close(fig)
            size = os.path.getsize(png)
            if size > MAX_PNG:
                raise PlotError(f"{png}: {size} bytes, more than {MAX_PNG}")
            made[plot] = describe(plot, runs, rev)
            print(f"{plot}.png: {size // 1000} kB")
        except (PlotError, OSError) as e:
            errors.setdefault(plot, []).append(str(e))
    write_index(made)
    if errors:
        print("\nmake_plots: FAILED", file=sys.stderr)
        for plot, msgs in errors.items():
            for m in msgs:
                print(f"  {plot}: {m}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
