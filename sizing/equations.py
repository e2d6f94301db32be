"""First-cut equations of the two-stage Miller op-amp (hand-written).

Allen and Holberg, CMOS Analog Circuit Design, ch. 6, as the sizing method of Song and Kwack ("A
Simulation-Based Analog Cell Synthesis with Improved Simulation Efficiency", Journal of the
Institute of Electronics Engineers of Korea, 1999, Fig. 8) uses them, with Sciburst's changes
(Sciburst architecture, section Loop and compensation; Sciburst design review, finding R2):

* the Miller capacitance is split in two, Cc = Cc_p + Cc_n, one capacitor from each output device's
  gate (gp, gn) to OUT, each with its own series nulling resistor Rz and PD switch;
* so each capacitor is driven by its own device only (gm_side = gm_MP or gm_MN, about gm_out/2).

Units are in the names: _s siemens, _f farad, _hz hertz, _a ampere, _ohm ohm, _v_per_s V/s, _db dB.
Frequencies are in hertz; the 2*pi is inside the functions.
"""
from __future__ import annotations

import math

TWO_PI = 2.0 * math.pi


def _positive(**kw: float) -> None:
    for name, v in kw.items():
        if not (v > 0 and math.isfinite(v)):
            raise ValueError(f"{name} must be positive and finite, got {v!r}")


# ---- first stage and slew ------------------------------------------------------------------

def gm1_s(gb_hz: float, cc_f: float) -> float:
    """Input-pair transconductance for a unity-gain bandwidth GB: gm1 = 2*pi*GB*Cc (Cc total)."""
    _positive(gb_hz=gb_hz, cc_f=cc_f)
    return TWO_PI * gb_hz * cc_f


def ugf_hz(gm1_s: float, cc_f: float) -> float:
    """Unity-gain bandwidth of a Miller op-amp: GB = gm1 / (2*pi*Cc)."""
    _positive(gm1_s=gm1_s, cc_f=cc_f)
    return gm1_s / (TWO_PI * cc_f)


def slew_v_per_s(i_tail_a: float, cc_f: float) -> float:
    """Internal slew rate: SR = I_tail / Cc (Cc total)."""
    _positive(i_tail_a=i_tail_a, cc_f=cc_f)
    return i_tail_a / cc_f


def gm_square_law_s(i_d_a: float, v_ov_v: float) -> float:
    """Strong-inversion transconductance from drain current and overdrive: gm = 2 Id / Vov."""
    _positive(i_d_a=i_d_a, v_ov_v=v_ov_v)
    return 2.0 * i_d_a / v_ov_v


# ---- second stage --------------------------------------------------------------------------

def gm_out_min_s(gm1_s: float, cl_f: float, c_gates_f: float, cc_f: float) -> float:
    """Least output transconductance (gm_MP + gm_MN) for the output pole at 2.2 GB (about 60 deg
    with the zero removed): gm_out >= 2.2 * gm1 * (CL + C_gates) / Cc."""
    _positive(gm1_s=gm1_s, cl_f=cl_f, cc_f=cc_f)
    if c_gates_f < 0:
        raise ValueError("c_gates_f must not be negative")
    return 2.2 * gm1_s * (cl_f + c_gates_f) / cc_f


def output_pole_hz(gm_out_s: float, cl_f: float, c_gates_f: float) -> float:
    """Output pole of the compensated amplifier (Cc much larger than the gate capacitance):
    p2 = gm_out / (2*pi*(CL + C_gates))."""
    _positive(gm_out_s=gm_out_s, cl_f=cl_f)
    return gm_out_s / (TWO_PI * (cl_f + c_gates_f))


# ---- per-side nulling resistor (review R2) ---------------------------------------------------

def rz_zero_at_infinity_ohm(gm_side_s: float) -> float:
    """Per-side nulling resistance that moves the zero to infinity: Rz = 1/gm_side, with gm_side
    the transconductance of the one device whose gate this capacitor hangs on (about gm_out/2,
    so about 2/gm_out)."""
    _positive(gm_side_s=gm_side_s)
    return 1.0 / gm_side_s


def zero_hz(gm_side_s: float, rz_ohm: float, cc_side_f: float) -> float:
    """Zero of one side: z = 1 / (2*pi*Cc_side*(1/gm_side - Rz)). Positive: right half-plane;
    negative: left half-plane; infinite at Rz = 1/gm_side."""
    _positive(gm_side_s=gm_side_s, cc_side_f=cc_side_f)
    if rz_ohm < 0:
        raise ValueError("rz_ohm must not be negative")
    k = 1.0 / gm_side_s - rz_ohm
    return math.inf if k == 0 else 1.0 / (TWO_PI * cc_side_f * k)


def rz_for_lhp_zero_ohm(gm_side_s: float, cc_side_f: float, f_zero_hz: float) -> float:
    """Per-side Rz (total, switch included) that puts the left-half-plane zero at f_zero:
    Rz = 1/gm_side + 1/(2*pi*f_zero*Cc_side). With f_zero at the output pole this cancels it."""
    _positive(gm_side_s=gm_side_s, cc_side_f=cc_side_f, f_zero_hz=f_zero_hz)
    return 1.0 / gm_side_s + 1.0 / (TWO_PI * f_zero_hz * cc_side_f)


def rz_plan_ohm(gm_out_s: float, k: float = 3.5) -> float:
    """The plan's rule of thumb for the per-side Rz (total): k / gm_out with k in 3..4."""
    _positive(gm_out_s=gm_out_s, k=k)
    return k / gm_out_s


def rz_resistor_ohm(rz_total_ohm: float, ron_ohm: float) -> float:
    """The res_high_po part of Rz once the series PD switch's on-resistance is counted:
    Rz_resistor = Rz_total - Ron. Raises when the switch alone exceeds the total."""
    _positive(rz_total_ohm=rz_total_ohm)
    if ron_ohm < 0:
        raise ValueError("ron_ohm must not be negative")
    if ron_ohm >= rz_total_ohm:
        raise ValueError(f"switch Ron {ron_ohm:g} ohm leaves no room in Rz {rz_total_ohm:g} ohm")
    return rz_total_ohm - ron_ohm


def ron_max_ohm(rz_total_ohm: float, fraction: float = 0.10) -> float:
    """Largest switch on-resistance the plan allows: a fraction (10%) of the side's Rz."""
    _positive(rz_total_ohm=rz_total_ohm, fraction=fraction)
    return fraction * rz_total_ohm


# ---- gain budget and the mirrors' output resistance -------------------------------------------

def db(ratio: float) -> float:
    """A voltage ratio in dB."""
    _positive(ratio=ratio)
    return 20.0 * math.log10(ratio)


def from_db(gain_db: float) -> float:
    return 10.0 ** (gain_db / 20.0)


def first_stage_rout_ohm(a1: float, gm1_s: float) -> float:
    """Output resistance the summing stage needs for a first-stage gain a1: R1 = a1 / gm1."""
    _positive(a1=a1, gm1_s=gm1_s)
    return a1 / gm1_s


def sink_ro_needed_ohm(r_side_ohm: float, cascode_gain: float, ro_pair_ohm: float) -> float:
    """Output resistance the NMOS sink needs so that its cascoded side reaches r_side:
    r_side = A_casc * (ro_sink || ro_pair), so ro_sink = 1 / (A_casc / r_side - 1 / ro_pair).
    The pair's drain lands on the folding node, in parallel with the sink."""
    _positive(r_side_ohm=r_side_ohm, cascode_gain=cascode_gain, ro_pair_ohm=ro_pair_ohm)
    g = cascode_gain / r_side_ohm - 1.0 / ro_pair_ohm
    if g <= 0:
        raise ValueError("the pair's own output resistance already limits this side below "
                         "the target: no sink can reach it")
    return 1.0 / g


def source_ro_needed_ohm(r_side_ohm: float, cascode_gain: float) -> float:
    """Output resistance the PMOS source needs under its cascode: ro_src = r_side / A_casc."""
    _positive(r_side_ohm=r_side_ohm, cascode_gain=cascode_gain)
    return r_side_ohm / cascode_gain


def cascode_gain(gm_s: float, gmb_s: float, gds_s: float) -> float:
    """Gain of a cascode device, (gm + gmb) / gds: the factor by which it multiplies the
    resistance below it."""
    _positive(gm_s=gm_s, gds_s=gds_s)
    if gmb_s < 0:
        raise ValueError("gmb_s must not be negative")
    return (gm_s + gmb_s) / gds_s


def side_ro_targets_ohm(r1_ohm: float, cascode_gain_n: float, cascode_gain_p: float,
                        ro_pair_ohm: float, i_sink_a: float, i_source_a: float
                        ) -> tuple[float, float, float]:
    """Ro targets of the NMOS sink and the PMOS source that give the summing stage R1 in total.

    The two cascoded sides are in parallel: R1 = R_N || R_P with R_N = k R1 and
    R_P = k/(k - 1) R1. The split k is chosen so that both mirrors need the same Early voltage,
    Ro_sink * I_sink = Ro_source * I_source, so neither alone sets the gain. Returns
    (k, Ro_sink, Ro_source). Raises when the pair's own ro leaves no k that works.
    """
    _positive(r1_ohm=r1_ohm, cascode_gain_n=cascode_gain_n, cascode_gain_p=cascode_gain_p,
              ro_pair_ohm=ro_pair_ohm, i_sink_a=i_sink_a, i_source_a=i_source_a)
    k_max = cascode_gain_n * ro_pair_ohm / r1_ohm       # the sink would need infinite Ro there
    if k_max <= 1.0:
        raise ValueError("the pair's ro and the NMOS cascode cannot reach R1 on the N side")

    def excess(k: float) -> float:   # rises from -inf at k -> 1 to +inf at k -> k_max
        try:
            ro_n = sink_ro_needed_ohm(k * r1_ohm, cascode_gain_n, ro_pair_ohm)
        except ValueError:           # rounding at k -> k_max
            return math.inf
        ro_p = source_ro_needed_ohm(k / (k - 1.0) * r1_ohm, cascode_gain_p)
        return i_sink_a * ro_n - i_source_a * ro_p

    lo, hi = 1.0, k_max
    for _ in range(200):             # bisection to machine precision of k
        mid = 0.5 * (lo + hi)
        if mid in (lo, hi):
            break
        if excess(mid) < 0:
            lo = mid
        else:
            hi = mid
    k = 0.5 * (lo + hi)
    return (k, sink_ro_needed_ohm(k * r1_ohm, cascode_gain_n, ro_pair_ohm),
            source_ro_needed_ohm(k / (k - 1.0) * r1_ohm, cascode_gain_p))
