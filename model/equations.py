"""Sciburst's behavioural model: the equations (numpy). Hand-written.

Every parameter comes from block runs at one corner (model/bench.py); this file holds no number of
the circuit. Symbols:

  gm1   first stage's transconductance (A/V)        R1   drive node's resistance (Ohm)
  C1    drive node's own capacitance (F)             Cc   Miller capacitance, both caps (F)
  Rz    nulling resistance, both sides in parallel   Gm2  output stage's transconductance (A/V)
  RL    load resistance (Ohm)                        CL   load and OUT's own capacitance (F)
  x(t)  bias current over its final value            K    output error per unit of bias excess (V)

The drive node is the mean of the output gates, vg = (gp + gn)/2: the class-AB control moves both
together, and the first stage's current charges them and, through Rz, the Miller caps.
"""
from __future__ import annotations

import numpy as np

BOLTZMANN = 1.380649e-23


# ---- small signal -------------------------------------------------------------------------------

def two_stage_poles(gm1, R1, C1, Cc, Rz, Gm2, RL, CL):
    """A0, p1, p2 (rad/s) and z (rad/s) of the Miller two-stage with a nulling resistor:

        A0 = gm1 R1 Gm2 RL
        p1 = 1 / (R1 Gm2 RL Cc)                       (Miller pole)
        p2 = Gm2 Cc / (C1 CL + Cc (C1 + CL))          (output pole)
        z  = 1 / (Cc (1/Gm2 - Rz))                    (right half plane while Rz < 1/Gm2)
    """
    a0 = gm1 * R1 * Gm2 * RL
    p1 = 1.0 / (R1 * Gm2 * RL * Cc)
    p2 = Gm2 * Cc / (C1 * CL + Cc * (C1 + CL))
    z = 1.0 / (Cc * (1.0 / Gm2 - Rz))
    return a0, p1, p2, z


def open_loop_gain(f, a0, p1, p2, z):
    """A(s) = A0 (1 - s/z) / ((1 + s/p1)(1 + s/p2)), s = j 2 pi f."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return a0 * (1 - s / z) / ((1 + s / p1) * (1 + s / p2))


def unity_gain_frequency(a0, p1, p2, z, f_lo=1.0, f_hi=1e10):
    """The first frequency where |A| = 1, by bisection on log f. Raises ValueError when |A| does
    not cross 1 between f_lo and f_hi."""
    mag = lambda f: abs(open_loop_gain(f, a0, p1, p2, z)) - 1.0
    lo, hi = np.log10(f_lo), np.log10(f_hi)
    if mag(10 ** lo) <= 0 or mag(10 ** hi) >= 0:
        raise ValueError("|A| does not cross 1 in the range")
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        if mag(10 ** mid) > 0:
            lo = mid
        else:
            hi = mid
    return 10 ** (0.5 * (lo + hi))


def phase_margin_deg(a0, p1, p2, z):
    """180 deg + the phase of A at its unity-gain frequency (the buffer's loop gain is A)."""
    fu = unity_gain_frequency(a0, p1, p2, z)
    s = 2j * np.pi * fu
    phase = -np.degrees(np.arctan(fu * 2 * np.pi / p1) + np.arctan(fu * 2 * np.pi / p2)) \
        + np.degrees(np.angle(1 - s / z))
    return 180.0 + phase


# ---- large signal -------------------------------------------------------------------------------

def slew_rate(i_max, Cc):
    """SR = I_max / Cc (V/s): the first stage's largest output current, the tail's, into the
    Miller caps."""
    return i_max / Cc


def clipping_limits(vo, i_source_max, i_sink_max, vmid, RL):
    """The output's swing limits at the rated load: the lowest and highest OUT where the output
    stage, driven fully, still carries the load's current (vo - vmid)/RL. i_source_max(vo) >= 0 is
    the most it can source and i_sink_max(vo) >= 0 the most it can sink, both read from its DC
    curve with OUT held. Scanning outward from vmid, the limit is where the spare current
    (capability less the load's need) first turns negative; the end of the sweep if it never does.
    Returns (v_low, v_high)."""
    vo = np.asarray(vo, float)
    load = (vo - vmid) / RL
    up, down = vo > vmid, vo < vmid
    v_high = crossing(vo[up], np.asarray(i_source_max)[up] - load[up])
    v_low = crossing(vo[down][::-1], (np.asarray(i_sink_max)[down] + load[down])[::-1])
    return (vo[down][0] if v_low is None else v_low), (vo[up][-1] if v_high is None else v_high)


def crossing(x, y, level=0.0, after=None):
    """The first x (in the order given, from `after` on) where y crosses level, interpolated
    between samples; None if it never does."""
    x, y = np.asarray(x, float), np.asarray(y, float) - level
    k0 = 0 if after is None else int(np.searchsorted(x, after))
    s = np.sign(y[k0:])
    idx = np.nonzero(s[1:] != s[:-1])[0]
    if len(idx) == 0:
        return None
    k = k0 + idx[0]
    return float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def systematic_offset(vin, i1):
    """The input (INN - INP) where the first stage's output current is zero, interpolated."""
    k = np.argmin(np.abs(i1))
    lo, hi = max(k - 1, 0), min(k + 1, len(i1) - 1)
    return float(np.interp(0.0, i1[[lo, k, hi]][np.argsort(i1[[lo, k, hi]])],
                           vin[[lo, k, hi]][np.argsort(i1[[lo, k, hi]])]))


# ---- noise --------------------------------------------------------------------------------------

def integrated_noise(f, en, a0, p1, p2, z):
    """RMS output noise of the unity-gain buffer: sqrt( integral en(f)^2 |A/(1+A)|^2 df ), with en
    the input-referred density (V/sqrt(Hz)) from .noise, integrated by trapezoids over f."""
    f = np.asarray(f, float)
    a = open_loop_gain(f, a0, p1, p2, z)
    h2 = np.abs(a / (1 + a)) ** 2
    return float(np.sqrt(np.trapezoid(np.asarray(en) ** 2 * h2, f)))


def thermal_noise_density(R, temp_c):
    """(4 k T R)^0.5, V/sqrt(Hz)."""
    return np.sqrt(4 * BOLTZMANN * (temp_c + 273.15) * R)


# ---- distortion ---------------------------------------------------------------------------------

def buffer_thd(amplitude, vmid, freq, RL, CL, vg_table, iout_table, gm1, R1, C1, Cc,
               g_out=0.0, v_curve=None, n_harm=7, n=1024):
    """THD of the unity-gain buffer at `freq` for a sine of `amplitude` about vmid at OUT.

    The output stage must deliver i(t) = (vo - vmid)/RL + CL dvo/dt; its DC curve F, taken at OUT =
    v_curve and less its output conductance g_out (vo - v_curve), inverted, gives the drive vg(t)
    that this takes. The first stage supplies the drive node's current
    (1/R1 + j k w (C1 + Cc)) Vg_k at each harmonic k, which takes an input error
    e_k = Vg_k |1/R1 + j k w (C1 + Cc)| / gm1. In the buffer that error is the output's distortion:
    THD = sqrt(sum_k>=2 e_k^2) / amplitude."""
    t = np.arange(n) / n / freq
    w = 2 * np.pi * freq
    vo = vmid + amplitude * np.sin(w * t)
    i_needed = (vo - vmid) / RL + CL * amplitude * w * np.cos(w * t)
    if v_curve is not None:
        i_needed = i_needed + g_out * (vo - v_curve)
    vg_table, iout_table = np.asarray(vg_table, float), np.asarray(iout_table, float)
    if i_needed.min() < iout_table.min() or i_needed.max() > iout_table.max():
        raise ValueError("the output stage's DC curve does not reach the current the sine needs")
    # the part of the curve that the sine uses must be one-to-one to be inverted
    use = (iout_table >= i_needed.min()) & (iout_table <= i_needed.max())
    seg = np.nonzero(use)[0]
    lo, hi = max(seg[0] - 1, 0), min(seg[-1] + 2, len(vg_table))
    order = np.argsort(vg_table[lo:hi])
    steps = np.diff(iout_table[lo:hi][order])
    if not (np.all(steps < 0) or np.all(steps > 0)):
        raise ValueError("the output stage's DC curve is not monotonic over the sine's currents")
    inv = np.argsort(iout_table[lo:hi])
    vg = np.interp(i_needed, iout_table[lo:hi][inv], vg_table[lo:hi][inv])
    spectrum = np.fft.rfft(vg) / n * 2
    e = np.array([abs(spectrum[k]) * abs(1 / R1 + 1j * k * w * (C1 + Cc)) / gm1
                  for k in range(2, n_harm + 1)])
    return float(np.sqrt(np.sum(e ** 2)) / amplitude)


# ---- wake-up ------------------------------------------------------------------------------------

def bias_excess(t, x):
    """eps(t) = x(t) - 1 once the bias current has first reached its final value, 0 before: the
    excess whose tail the output follows (K volts of output error per unit of excess)."""
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    reached = np.nonzero(x >= 1.0)[0]
    eps = np.zeros_like(x)
    if len(reached):
        k = reached[0]
        eps[k:] = x[k:] - 1.0
    return eps


def first_stage_current(vin, c_pos, c_neg, vin_table, i1_table):
    """The first stage's output current through the wake-up:

        i1 = T(vin) / max|T| * (c_pos(t) if T(vin) > 0 else c_neg(t))

    T is its DC transfer at rest (vin = INN - INP); c_pos(t) and c_neg(t) are the largest current
    it gives each way at that moment of the wake-up (each >= 0)."""
    t_n = np.interp(vin, vin_table, i1_table) / np.max(np.abs(i1_table))
    return t_n * (c_pos if t_n > 0 else c_neg)


def wake_transient(p, t_end, dt=0.05e-9):
    """OUT of the unity-gain buffer from the release of the Miller caps to t_end (s after PD's
    fall), integrated large-signal (4th-order Runge-Kutta, fixed step dt).

    p holds the block runs' waveforms against time from PD's fall: t_bias with x_bias (the bias
    current over its final value), c_pos and c_neg (the first stage, first_stage_current); t_rel
    (the caps' release); vin_table and i1_table (the first stage's DC transfer); vg_table and
    iout_table (the output stage's DC curve F, at OUT = v_curve), g_out (its output conductance); C1, R1, vg_q (drive at rest), Cc, Rz, CL, RL, vmid,
    v_inp, K (output error per unit of bias excess), vo0 and v_held (OUT, and the caps' mean
    held voltage, each isolated plate over its bottom plate, at the release) and vg0 (the drive before the release).

        i1  = first_stage_current(vo - v_inp - K eps(t)) + i_rest(t)
        C1 dvg/dt = i1 - (vg - vx)/Rz - (vg - vg_q)/R1
        Cc d(vx - vo)/dt = (vg - vx)/Rz
        CL dvo/dt = s(t) [F(vg) - g_out (vo - v_curve)] + (vg - vx)/Rz - (vo - vmid)/RL

    the stage's current held within the most it can source and sink at that OUT (clip_vo,
    clip_source, clip_sink, from its DC curve with the drive at either end), when p gives them.

    s(t) is ab_on: how far the class-AB control's own bias (the gates of its floating pair) has
    come towards its final value, since that control puts the gates on the drive's curve.
    i_rest(t), when p gives it, is the stage's own current at zero input through the same wake-up
    (INN = INP, gates held) less its final value: what the stage puts out while its biases (the
    cascode gates vbpc, vbnc among them) are still settling, whatever its input.
    Returns (t, vo)."""
    tb, xb = np.asarray(p["t_bias"], float), np.asarray(p["x_bias"], float)
    irest_b = np.asarray(p["i_rest"], float) if "i_rest" in p else np.zeros_like(tb)
    eps_b = bias_excess(tb, xb)
    cpos_b, cneg_b = np.asarray(p["c_pos"], float), np.asarray(p["c_neg"], float)
    ab_b = np.asarray(p["ab_on"], float)
    vin_t, i1_t = np.asarray(p["vin_table"], float), np.asarray(p["i1_table"], float)
    order = np.argsort(p["vg_table"])
    vg_t = np.asarray(p["vg_table"], float)[order]
    io_t = np.asarray(p["iout_table"], float)[order]
    C1, R1, Cc, Rz, CL, RL = p["C1"], p["R1"], p["Cc"], p["Rz"], p["CL"], p["RL"]
    vmid, v_inp, K, vg_q = p["vmid"], p["v_inp"], p["K"], p["vg_q"]
    g_out, v_curve = p.get("g_out", 0.0), p.get("v_curve", 0.0)
    clip = p.get("clip_vo")
    if clip is not None:
        clip_vo = np.asarray(p["clip_vo"], float)
        clip_source, clip_sink = np.asarray(p["clip_source"], float), np.asarray(p["clip_sink"], float)

    def deriv(t, y):
        vg, vx, vo = y
        eps = np.interp(t, tb, eps_b)
        i1 = first_stage_current(vo - v_inp - K * eps, np.interp(t, tb, cpos_b),
                                 np.interp(t, tb, cneg_b), vin_t, i1_t) + np.interp(t, tb, irest_b)
        iz = (vg - vx) / Rz
        s = np.interp(t, tb, ab_b)
        i_stage = np.interp(vg, vg_t, io_t) - g_out * (vo - v_curve)
        if clip is not None:
            # no more than the fully driven stage gives at this OUT (it runs out of headroom at a rail)
            i_stage = min(max(i_stage, -np.interp(vo, clip_vo, clip_sink)), np.interp(vo, clip_vo, clip_source))
        dvo = (s * i_stage + iz - (vo - vmid) / RL) / CL
        dvg = (i1 - iz - (vg - vg_q) / R1) / C1
        dvx = iz / Cc + dvo
        return np.array([dvg, dvx, dvo])

    t0 = p["t_rel"]
    n = int(np.ceil((t_end - t0) / dt))
    ts = t0 + dt * np.arange(n + 1)
    y = np.array([p["vg0"], p["vo0"] + p["v_held"], p["vo0"]], float)
    out = np.empty(n + 1)
    out[0] = y[2]
    for k in range(n):
        t = ts[k]
        k1 = deriv(t, y)
        k2 = deriv(t + dt / 2, y + dt / 2 * k1)
        k3 = deriv(t + dt / 2, y + dt / 2 * k2)
        k4 = deriv(t + dt, y + dt * k3)
        y = y + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        out[k + 1] = y[2]
    return ts, out


def settling_time(t, v, target, band, t_from=0.0):
    """The last exit of v from target +- band after t_from, interpolated between samples (the
    bench wake's rule); t_from when v never leaves; None when v ends outside the band."""
    t = np.asarray(t, float)
    dev = np.asarray(v, float) - target
    sel = t >= t_from
    t, dev = t[sel], dev[sel]
    outside = np.abs(dev) > band
    if outside[-1]:
        return None
    idx = np.nonzero(outside)[0]
    if len(idx) == 0:
        return t_from
    k = idx[-1]
    edge = band if dev[k] > 0 else -band
    return float(t[k] + (edge - dev[k]) * (t[k + 1] - t[k]) / (dev[k + 1] - dev[k]))
