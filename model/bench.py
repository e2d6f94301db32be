#!/usr/bin/env python3
"""Sciburst's model bench (signoff's command bench `model`). Hand-written.

Run by signoff once for each corner, from the project's root, with SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_TEMP set. The netlist holds the five leaves (their
schematics) and `sciburst` (the extraction of the drawn cell). The bench:

1. reads the Miller caps' and nulling resistors' sizes from the output leaf, and every extracted
   capacitance of the drawn cell (design review L2);
2. runs the block decks in model/decks/ at this corner: passives, output_dc, first_stage (the
   bias block's wake-up and the first stage's transfer), bias_step (the output error per unit of
   bias excess, at two bias currents), res_noise and noise;
3. runs the whole amplifier's wake-up on the extraction itself (amp_wake);
4. builds the model's parameters, prints the model's figures, the noise estimate, the 1 kHz
   distortion, and wake_err_pct: the model's wake-up time against the transistors', in percent of
   the transistors' (the row model_wake);
5. writes wake_compare.csv (OUT of both from PD's fall) for the datasheet's plot.

Any failed run, missing or garbled output, or unreadable netlist ends it with exit status 1.
"""
from __future__ import annotations

import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import equations as eq  # noqa: E402
from model import netlist, runs  # noqa: E402

LEAVES = ("xbias", "xin", "xsum", "xout", "xpdsw")
# The set-up of the bench wake (benches/wake.sp): rated load and input, the 0.5 mV band.
RL, CL_LOAD, V_INP, BAND = 10e3, 5e-12, 0.5, 0.5e-3
WAKE_END = 2.9e-6          # the record ends 3 us after PD's fall
RSH = "500k"                # the bench resistor across the bias resistor: the second bias current
THD_AMPLITUDE, THD_FREQ = 0.5, 1e3


def env(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise runs.RunError(f"{name} is not set: the model bench runs under signoff")
    return value


def block_runs(folder: Path, header: Path, cells: Path, vdd: float) -> dict:
    text = cells.read_text()
    sizes = netlist.compensation_sizes(text)
    caps = runs.extracted_caps(text)
    base = {"HEADER": f".include {header}", "CELLS": f".include {cells}", "VDD": f"{vdd:g}"}
    deck = lambda name: (runs.DECKS / f"{name}.sp").read_text()
    p = {}

    f = runs.run(folder, "passives", runs.fill(deck("passives"), {**base, **sizes}),
                 ("rzp_ohm", "rzn_ohm", "ccp_f", "ccn_f"))
    p.update(f)

    # output stage: DC curve against the drive, the drive node's admittance, the clipping
    i_q = (V_INP - vdd / 2) / RL      # at OUT = 0.5 V the stage sinks the rated load's current
    f = runs.run(folder, "output_dc", runs.fill(deck("output_dc"), {
        **base, "PARASITICS": runs.parasitics_lines(caps, LEAVES), "VGN": f"{vdd / 3:.4f}",
        "IQ": f"{i_q:.6e}"}), ("vgn_q",),
        records=("output_dc.txt", "output_ac.txt", "output_source.txt", "output_sink.txt", "output_go.txt"))
    r = runs.read_record(folder / "output_dc" / "output_dc.txt", ("v-sweep", "vg", "v(gp)", "iout"),
                         min_rows=100)
    p["vgn_table"], p["vg_table"], p["vgp_table"], p["iout_table"] = (
        r["v-sweep"], r["vg"], r["v(gp)"], r["iout"])
    ac = runs.read_record(folder / "output_dc" / "output_ac.txt", ("frequency", "yr", "yi"), 20)
    p["ac_f"], p["ac_yr"], p["ac_yi"] = ac["frequency"], ac["yr"], ac["yi"]
    src = runs.read_record(folder / "output_dc" / "output_source.txt", ("v-sweep", "iout"), 20)
    snk = runs.read_record(folder / "output_dc" / "output_sink.txt", ("v-sweep", "iout"), 20)
    if not np.array_equal(src["v-sweep"], snk["v-sweep"]):
        raise runs.RunError("output_dc: the two sweeps of OUT do not match")
    p["clip_vo"] = src["v-sweep"]
    p["clip_source"] = src["iout"]       # gn at 0: sourcing fully
    p["clip_sink"] = -snk["iout"]        # gn at VDD: sinking fully
    go = runs.read_record(folder / "output_dc" / "output_go.txt", ("v-sweep", "iout"), 20)
    # output conductance: the current into OUT falls as OUT rises
    p["g_out"] = -float(np.polyfit(go["v-sweep"], go["iout"], 1)[0])
    if p["g_out"] <= 0:
        raise runs.RunError(f"output_dc: output conductance {p['g_out']:.3g} S is not positive")
    # the quiescent drive of the buffer at 0.5 V with the rated load (the deck's vgn_q)
    p["vgn_q"] = f["vgn_q"]
    p["vgp_q"] = float(np.interp(p["vgn_q"], p["vgn_table"], p["vgp_table"]))
    p["vg_q"] = float(np.interp(p["vgn_q"], p["vgn_table"], p["vg_table"]))

    # first stage and bias block: wake-up with the gates held, then the DC transfer
    runs.run(folder, "first_stage", runs.fill(deck("first_stage"), {
        **base, "PARASITICS": runs.parasitics_lines(caps, ("xbias", "xin", "xsum", "xpdsw"), ("out",)),
        "RSH": "1e12", "VGP": f"{p['vgp_q']:.6f}", "VGN": f"{p['vgn_q']:.6f}",
        "DIODES": netlist.leaf_device_lines(text, "output", ("XMD1", "XMD3"), {"VDD": "vdd", "VSS": "0"})}),
        records=("first_stage_tran.txt", "first_stage_pos.txt", "first_stage_neg.txt", "first_stage_dc.txt"))
    tr = runs.read_record(folder / "first_stage" / "first_stage_tran.txt",
                          ("time", "ib", "i1", "v(pdl)", "v(xsum.vsp)", "v(xsum.vsn)", "ia"), 100)
    t_fall = 5.0005e-6
    if abs(tr["ib"][-1]) < 1e-6:
        raise runs.RunError("first_stage: the bias did not start (no voltage across its resistor)")
    p["t_bias"] = tr["time"] - t_fall
    # the amplifier's own bias current (its vbp diodes), over its final value: since the bias cell
    # feeds vbp through copies of its core, this lags the core's current across R1 by up to 0.15 us
    if abs(tr["ia"][-1]) < 1e-7:
        raise runs.RunError("first_stage: no current in the vbp diodes at the end")
    p["x_bias"] = tr["ia"] / tr["ia"][-1]
    # the class-AB control's own bias (its floating pair's gates vsp and vsn, released from the
    # rails by PD): how far each has come towards its final value
    e_p = (vdd - tr["v(xsum.vsp)"]) / (vdd - tr["v(xsum.vsp)"][-1])
    e_n = tr["v(xsum.vsn)"] / tr["v(xsum.vsn)"][-1]
    p["ab_on"] = np.clip(np.minimum(e_p, e_n), 0.0, 1.0)
    # the stage's own current at zero input (INN = INP) as its bias comes up, over its final value:
    # the slow part of the cascode biases' settling (vbpc, vbnc) reaches OUT through it
    # (taken once that bias has first reached its final value, as the bias excess is: before it the
    # stage is still slewing within c_pos and c_neg)
    reached = np.nonzero(p["x_bias"] >= 1.0)[0]
    p["i_rest"] = np.zeros_like(tr["i1"])
    if len(reached):
        p["i_rest"][reached[0]:] = tr["i1"][reached[0]:] - tr["i1"][-1]
    p["t_rel"] = eq.crossing(p["t_bias"], tr["v(pdl)"], vdd / 2, after=0.0)
    if p["t_rel"] is None:
        raise runs.RunError("first_stage: pdl never falls after PD's fall")
    # the stage's largest current each way through the same wake-up, on the same time base
    ipos = runs.read_record(folder / "first_stage" / "first_stage_pos.txt", ("time", "i1"), 100)
    ineg = runs.read_record(folder / "first_stage" / "first_stage_neg.txt", ("time", "i1"), 100)
    pos = np.interp(p["t_bias"], ipos["time"] - t_fall, ipos["i1"])
    neg = np.interp(p["t_bias"], ineg["time"] - t_fall, ineg["i1"])
    if pos[-1] <= 0 or neg[-1] >= 0:
        raise runs.RunError("first_stage: at full input the stage's current has the wrong sign")
    p["c_pos"], p["c_neg"] = np.maximum(pos, 0.0), np.maximum(-neg, 0.0)
    dc = runs.read_record(folder / "first_stage" / "first_stage_dc.txt", ("v-sweep", "i1"), 100)
    # vin = INN - INP, INN at 0.5 V; ascending vin
    vin = 0.5 - dc["v-sweep"]
    order = np.argsort(vin)
    p["vin_table"], p["i1_table"] = vin[order], dc["i1"][order]

    # output error per unit of bias excess: the bias current stepped up and back down
    runs.run(folder, "bias_step", runs.fill(deck("bias_step"), {
        **base, "PARASITICS": runs.parasitics_lines(caps, LEAVES), "RSH": RSH}),
        records=("bias_step.txt",))
    bs = runs.read_record(folder / "bias_step" / "bias_step.txt", ("time", "v(out)", "ib", "ia"), 1000)
    ks = []
    for t0, t1 in ((3.0e-6, 6.0e-6), (6.0e-6, 9.0e-6)):
        m = (bs["time"] >= t0) & (bs["time"] < t1)
        eps = bs["ia"][m] / bs["ia"][m][-1] - 1
        err = bs["v(out)"][m] - bs["v(out)"][m][-1]
        # the tail: once the step's first 50 ns are over, while the excess is above 0.05%
        sel = (bs["time"][m] > t0 + 50e-9) & (np.abs(eps) > 5e-4)
        if sel.sum() < 10:
            raise runs.RunError("bias_step: too few points in the tail to read the error per unit of excess")
        ks.append(float(np.sum(err[sel] * eps[sel]) / np.sum(eps[sel] ** 2)))
    p["K_up"], p["K_down"] = ks
    p["K"] = 0.5 * (ks[0] + ks[1])

    # noise: res_high_po's own noise first, then the amplifier's input-referred spectrum
    rn = runs.run(folder, "res_noise", runs.fill(deck("res_noise"), {**base, **sizes}), ("onoise_nv",))
    p["res_noise_nv"] = rn["onoise_nv"]
    runs.run(folder, "noise", runs.fill(deck("noise"), base), ("noise_out_dc_v",), ("noise.txt",))
    nz = runs.read_record(folder / "noise" / "noise.txt", ("frequency", "inoise_spectrum"), 50)
    p["noise_f"], p["noise_en"] = nz["frequency"], nz["inoise_spectrum"]

    # the transistors' wake-up, on the extraction
    flat = "xout_cp" in netlist.subckt(text, "sciburst")
    cp, cn, co = (("xdut.xout_cp", "xdut.xout_cn", "xdut.xout_co") if flat
                  else ("xdut.xout.cp", "xdut.xout.cn", "xdut.xout.co"))
    runs.run(folder, "amp_wake", runs.fill(deck("amp_wake"), {**base, "CP": cp, "CN": cn, "CO": co}),
             records=("amp_wake.txt",))
    aw = runs.read_record(folder / "amp_wake" / "amp_wake.txt",
                          ("t_us", "v(out)", f"v({cp})", f"v({cn})", f"v({co})"), 1000)
    p["tr_t"], p["tr_out"] = aw["t_us"] * 1e-6, aw["v(out)"]
    p["tr_cp"], p["tr_cn"], p["tr_co"] = aw[f"v({cp})"], aw[f"v({cn})"], aw[f"v({co})"]

    # the extracted capacitance on OUT, apart from the plates (those add to Cc). The caps' bottom
    # plates co join OUT through the OUT-side gate while the amplifier runs, so co counts as OUT.
    out_side, plates = {"out", "xout.co"}, {"xout.cp", "xout.cn"}
    p["c_out_ext"] = sum(c for a, b, c in caps if out_side & {a, b} and not plates & {a, b}
                         and not {a, b} <= out_side)
    p["c_plate_ext"] = sum(c for a, b, c in caps if out_side & {a, b} and plates & {a, b})
    return p


def model_parameters(p: dict) -> dict:
    """The model's parameters from the block runs."""
    q = {}
    q["Cc"] = p["ccp_f"] + p["ccn_f"] + p["c_plate_ext"]
    q["Rz"] = p["rzp_ohm"] * p["rzn_ohm"] / (p["rzp_ohm"] + p["rzn_ohm"])
    # drive node: Y = 1/R1 + j w (C1 + Cc) where w Rz Cc << 1 (read at 10 kHz)
    k = int(np.argmin(np.abs(p["ac_f"] - 1e4)))
    q["R1"] = 1.0 / p["ac_yr"][k]
    q["C1"] = p["ac_yi"][k] / (2 * np.pi * p["ac_f"][k]) - q["Cc"]
    if q["C1"] <= 0 or q["R1"] <= 0:
        raise runs.RunError(f"output_dc: drive node R1={q['R1']:.3g}, C1={q['C1']:.3g}: not physical")
    vin, i1 = p["vin_table"], p["i1_table"]
    k0 = int(np.argmin(np.abs(vin)))
    q["gm1"] = float(np.gradient(i1, vin)[k0])
    order = np.argsort(p["vg_table"])
    q["Gm2"] = -float(np.interp(p["vg_q"], p["vg_table"][order], np.gradient(p["iout_table"], p["vg_table"])[order]))
    q["CL"] = CL_LOAD + p["c_out_ext"]
    q["RLo"] = 1.0 / (1.0 / RL + p["g_out"])     # the load in parallel with the stage's own output
    q["i_max_pos"], q["i_max_neg"] = float(i1.max()), float(-i1.min())
    return q


def main() -> int:
    start = time.time()
    folder = Path(env("SIGNOFF_DIR"))
    header, cells = Path(env("SIGNOFF_HEADER")), Path(env("SIGNOFF_NETLIST"))
    vdd, temp = float(env("SIGNOFF_VDD")), float(env("SIGNOFF_TEMP"))
    p = block_runs(folder, header, cells, vdd)
    q = model_parameters(p)
    vmid = vdd / 2

    a0, p1, p2, z = eq.two_stage_poles(q["gm1"], q["R1"], q["C1"], q["Cc"], q["Rz"], q["Gm2"], q["RLo"], q["CL"])
    fu = eq.unity_gain_frequency(a0, p1, p2, z)
    pm = eq.phase_margin_deg(a0, p1, p2, z)
    sr = eq.slew_rate(min(q["i_max_pos"], q["i_max_neg"]), q["Cc"])
    v_low, v_high = eq.clipping_limits(p["clip_vo"], p["clip_source"], p["clip_sink"], vmid, RL)
    vos = eq.systematic_offset(p["vin_table"], p["i1_table"])

    # noise: the resistor check, then the estimate
    r_expected = eq.thermal_noise_density(p["rzn_ohm"], temp) * 1e9
    res_ratio = p["res_noise_nv"] / r_expected
    en = p["noise_en"]
    f = p["noise_f"]
    en_1k = float(np.interp(1e3, f, en))
    en_100k = float(np.interp(1e5, f, en))
    vn_rms = eq.integrated_noise(f, en, a0, p1, p2, z)

    thd = eq.buffer_thd(THD_AMPLITUDE, vmid, THD_FREQ, RL, q["CL"], p["vg_table"], p["iout_table"],
                        q["gm1"], q["R1"], q["C1"], q["Cc"], g_out=p["g_out"], v_curve=V_INP)

    # the wake-up: each cap's held voltage (its isolated plate over its bottom plate co) at the
    # release, from the transistors' run
    k_rel = int(np.searchsorted(p["tr_t"], -10e-9))
    v_held = 0.5 * ((p["tr_cp"][k_rel] - p["tr_co"][k_rel]) + (p["tr_cn"][k_rel] - p["tr_co"][k_rel]))
    wp = dict(t_bias=p["t_bias"], x_bias=p["x_bias"], c_pos=p["c_pos"], c_neg=p["c_neg"], ab_on=p["ab_on"],
              i_rest=p["i_rest"],
              t_rel=p["t_rel"], vin_table=p["vin_table"],
              i1_table=p["i1_table"], vg_table=p["vg_table"], iout_table=p["iout_table"],
              C1=q["C1"], R1=q["R1"], vg_q=p["vg_q"], Cc=q["Cc"], Rz=q["Rz"], CL=q["CL"], RL=RL,
              g_out=p["g_out"], v_curve=V_INP, clip_vo=p["clip_vo"], clip_source=p["clip_source"],
              clip_sink=p["clip_sink"],
              vmid=vmid, v_inp=V_INP, K=p["K"], vo0=float(p["tr_out"][k_rel]), v_held=v_held,
              vg0=vmid)
    tm, vm = eq.wake_transient(wp, WAKE_END)
    t_model = eq.settling_time(tm, vm, V_INP, BAND, 0.0)
    t_tr = eq.settling_time(p["tr_t"], p["tr_out"], V_INP, BAND, 0.0)
    if t_tr is None:
        raise runs.RunError("amp_wake: the transistors' OUT ends outside the 0.5 mV band")
    if t_model is None:
        raise runs.RunError("the model's OUT ends outside the 0.5 mV band")

    sel = p["tr_t"] >= -0.05e-6
    with open(folder / "wake_compare.csv", "w") as fh:
        fh.write("t_us,out_tr_v,out_model_v\n")
        for t, v in zip(p["tr_t"][sel][::5], p["tr_out"][sel][::5]):
            vmod = float(np.interp(t, tm, vm, left=float(p["tr_out"][k_rel])))
            fh.write(f"{t * 1e6:.5f},{v:.6f},{vmod:.6f}\n")

    figures = {
        "model_a0_db": 20 * np.log10(a0), "model_ugf_mhz": fu / 1e6, "model_pm_deg": pm,
        "model_p1_khz": p1 / 2 / np.pi / 1e3, "model_p2_mhz": p2 / 2 / np.pi / 1e6,
        "model_z_mhz": z / 2 / np.pi / 1e6,
        "model_gm1_us": q["gm1"] * 1e6, "model_r1_mohm": q["R1"] / 1e6, "model_c1_pf": q["C1"] * 1e12,
        "model_cc_pf": q["Cc"] * 1e12, "model_rz_kohm": q["Rz"] / 1e3, "model_gm2_ms": q["Gm2"] * 1e3,
        "model_cl_pf": q["CL"] * 1e12, "model_rout_kohm": 1e-3 / p["g_out"],
        "model_slew_v_per_us": sr / 1e6, "model_itail_ua": min(q["i_max_pos"], q["i_max_neg"]) * 1e6,
        "model_clip_low_mv": v_low * 1e3, "model_clip_high_mv": (vdd - v_high) * 1e3,
        "model_vos_sys_uv": vos * 1e6,
        "model_k_mv_per_pct": p["K"] * 10, "model_k_up_mv_per_pct": p["K_up"] * 10,
        "model_k_down_mv_per_pct": p["K_down"] * 10,
        "model_t_rel_ns": p["t_rel"] * 1e9, "model_v_held_v": v_held,
        "res_noise_ratio": res_ratio,
        "noise_en_1khz_nv": en_1k * 1e9, "noise_en_100khz_nv": en_100k * 1e9,
        "noise_buffer_uv_rms": vn_rms * 1e6,
        "thd_1khz_db": 20 * np.log10(thd),
        "wake_tr_us": t_tr * 1e6, "wake_model_us": t_model * 1e6,
        "wake_err_signed_pct": 100 * (t_model - t_tr) / t_tr,
        "wake_err_pct": 100 * abs(t_model - t_tr) / t_tr,
    }
    print("model: the noise figures are estimates from .noise (res_high_po noise checked: "
          f"{res_ratio:.3f} of (4kTR)^0.5); thd_1khz_db is the buffer at {THD_AMPLITUDE:g} V peak, "
          "from the output stage's DC curve and the loop gain, and gates nothing")
    for name, value in figures.items():
        if not np.isfinite(value):
            raise runs.RunError(f"figure {name} is not finite")
        print(f"{name} = {value:.6g}")
    print(f"model: block runs and model took {time.time() - start:.1f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (runs.RunError, ValueError) as e:
        print(f"model: {e}", file=sys.stderr)
        print(f"model: {e}")
        sys.exit(1)
