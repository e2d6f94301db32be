"""The real bench decks, run under plain ngspice on a behavioral stand-in with known answers.

Hand-written. Each test copies a deck from benches/ into a temporary folder, replaces its
`.include netlist/sciburst.spice` by the stand-in tests/cases/ideal_sciburst.spice (with some of its
.param lines changed), adds `.param vdd=...` and the configuration's `reltol=1e-4`, runs
`ngspice -b`, and compares the printed figures with the answers that follow from the stand-in's
parameters. The stand-in has no kit device, so no models are needed (design review R7, R8).
"""

import math
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STANDIN = os.path.join(ROOT, "tests", "cases", "ideal_sciburst.spice")
INCLUDE = ".include netlist/sciburst.spice"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def standin(params=None, replace=None):
    """The stand-in's text with .param lines changed ({name: value}) and lines replaced."""
    with open(STANDIN) as f:
        text = f.read()
    for name, value in (params or {}).items():
        text, n = re.subn(rf"(?m)^\.param {name} = .*$", f".param {name} = {value}", text)
        assert n == 1, f"the stand-in has no single .param {name}"
    for old, new in (replace or {}).items():
        assert text.count(old) == 1, f"the stand-in has no single {old!r}"
        text = text.replace(old, new)
    return text


def run_deck(tmp_path, bench, vdd, params=None, replace=None, deck_edit=None, include=None):
    """Run benches/BENCH.sp on the stand-in; return ({name: [values]}, log text)."""
    with open(os.path.join(ROOT, "benches", bench + ".sp")) as f:
        deck = f.read()
    assert deck.count(INCLUDE) == 1, f"{bench}.sp must include {INCLUDE} once"
    if include is None:
        include = str(tmp_path / "standin.spice")
        (tmp_path / "standin.spice").write_text(standin(params, replace))
    deck = deck.replace(INCLUDE, f".include {include}")
    if bench == "burst":
        # the stand-in models the top's inter-block nets only: drop the leaves' nets (xdut.xINST.NET)
        # from the probe list here; tests/test_probe_list.py holds that list to the real netlist
        deck = re.sub(r"^(set probes_v(?:dd|ss) = .*)$",
                      lambda m: re.sub(r"\s+xdut\.x\w+\.\w+", "", m.group(1)), deck, flags=re.M)
    title, rest = deck.split("\n", 1)
    deck = f"{title}\n.param vdd={vdd}\n.options reltol=1e-4\n{rest}"
    if deck_edit:
        deck = deck_edit(deck)
    (tmp_path / "deck.sp").write_text(deck)
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                       text=True, timeout=120)
    log = p.stdout + p.stderr
    figures = {}
    for line in p.stdout.splitlines():
        m = FIGURE.match(line)
        if m:
            figures.setdefault(m.group(1), []).append(float(m.group(2)))
    return figures, log


def one(figures, name, log=""):
    """The single value printed under name (every print of it must agree)."""
    assert name in figures, f"{name} not printed\n{log[-3000:]}"
    values = figures[name]
    assert all(v == values[0] for v in values), f"{name} printed with different values {values}"
    return values[0]


# ---- analytic answers of the stand-in A(s) = A0 / ((1 + s/p1)(1 + s/p2)), p1 = gbw/A0

def unity_crossing(a0db, gbw, f2):
    a0 = 10 ** (a0db / 20)
    p1 = gbw / a0
    mag = lambda f: a0 / math.sqrt((1 + (f / p1) ** 2) * (1 + (f / f2) ** 2))  # noqa: E731
    lo, hi = 1.0, 1e10
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if mag(mid) > 1 else (lo, mid)
    fc = math.sqrt(lo * hi)
    pm = 180 - math.degrees(math.atan(fc / p1) + math.atan(fc / f2))
    return fc, pm


AC_CASES = [
    # a0db, gbw, f2
    (80, 10e6, 20e6),
    (70, 20e6, 60e6),
]


@pytest.mark.parametrize("a0db,gbw,f2", AC_CASES)
def test_ac_gain_and_ugf(tmp_path, a0db, gbw, f2):
    fig, log = run_deck(tmp_path, "ac", 1.8, {"a0db": a0db, "gbw": gbw, "f2": f2})
    fc, _ = unity_crossing(a0db, gbw, f2)
    assert one(fig, "gain_db", log) == pytest.approx(a0db, abs=0.05)
    assert one(fig, "ugf_mhz", log) == pytest.approx(fc / 1e6, rel=0.005)
    # the servo holds OUT at VDD/2 (R8), not at INP's 0.5 V
    assert one(fig, "out_dc_v", log) == pytest.approx(0.9, abs=1e-3)
    assert one(fig, "servo_loop_1hz", log) <= 0.1
    assert one(fig, "op_vbp_margin_v", log) == pytest.approx(0.6, abs=1e-3)
    assert one(fig, "op_idd_ua", log) == pytest.approx(150.0, abs=0.1)


def test_ac_out_dc_follows_vdd(tmp_path):
    fig, log = run_deck(tmp_path, "ac", 1.62)
    assert one(fig, "out_dc_v", log) == pytest.approx(0.81, abs=1e-3)


@pytest.mark.parametrize("bench", ["ac", "loop"])
@pytest.mark.parametrize("params,why", [
    ({"vbp_drop": 0.1}, "bias not started"),
    ({"iq_on": "30u"}, "supply current under half of the design ratio to the reference"),
    ({"iq_on": "400u"}, "supply current over twice the design ratio to the reference"),
    ({"iref": "0"}, "no reference current"),
])
def test_ac_loop_guard_withholds_figures(tmp_path, bench, params, why):
    fig, log = run_deck(tmp_path, bench, 1.8, params)
    # the guard quantities are printed either way, the figures not
    assert "op_vbp_margin_v" in fig and "op_idd_ua" in fig, log[-2000:]
    for name in ("gain_db", "ugf_mhz", "pm_deg", "fc_mhz"):
        assert name not in fig, f"{name} printed although {why}"


@pytest.mark.parametrize("bench", ["ac", "loop"])
def test_ac_loop_guard_follows_the_reference(tmp_path, bench):
    # a slow corner: the reference and the supply current both at 0.45x, the ratio kept (20)
    fig, log = run_deck(tmp_path, bench, 1.8, {"iq_on": "67.4u", "iref": "3.37u"})
    assert one(fig, "op_ratio", log) == pytest.approx(20.0, rel=0.01)
    assert ("gain_db" in fig) if bench == "ac" else ("pm_deg" in fig), log[-2000:]


@pytest.mark.parametrize("a0db,gbw,f2", AC_CASES + [(80, 10e6, 8e6)])
def test_loop_phase_margin(tmp_path, a0db, gbw, f2):
    fig, log = run_deck(tmp_path, "loop", 1.8, {"a0db": a0db, "gbw": gbw, "f2": f2})
    fc, pm = unity_crossing(a0db, gbw, f2)
    assert one(fig, "pm_deg", log) == pytest.approx(pm, abs=0.3)
    assert one(fig, "fc_mhz", log) == pytest.approx(fc / 1e6, rel=0.005)
    # the buffer's own operating point: OUT at INP (0.5 V) less the static error
    assert one(fig, "out_dc_v", log) == pytest.approx(0.5, abs=1e-3)


def run_swing(tmp_path, params):
    fig, log = run_deck(tmp_path, "swing", 1.62, params)
    assert (tmp_path / "swing.txt").exists(), log[-2000:]
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "swing_post.py")],
                       cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    assert p.returncode == 0, p.stderr
    post = {}
    for line in p.stdout.splitlines():
        m = FIGURE.match(line)
        if m:
            post[m.group(1)] = float(m.group(2))
    return post


@pytest.mark.parametrize("clip_lo,clip_hi", [(0.04, 0.07), (0.09, 0.03)])
def test_swing_on_clipping_amplifier(tmp_path, clip_lo, clip_hi):
    # Hard clips at VSS + clip_lo and VDD - clip_hi; a gain error of 2/A0 = 0.02% inside them.
    # Past a clip the error grows from zero and reaches 1% with OUT still at the clip, so
    # low_mv = clip_lo and high_mv = clip_hi, met where ideal = clip -/+ 0.01*|ideal - 0.5|.
    post = run_swing(tmp_path, {"clip_lo": clip_lo, "clip_hi": clip_hi})
    assert post["low_mv"] == pytest.approx(clip_lo * 1000, abs=0.3)
    assert post["high_mv"] == pytest.approx(clip_hi * 1000, abs=0.3)
    low_ideal = (clip_lo - 0.01 * 0.5) / 0.99
    high_ideal = (1.62 - clip_hi - 0.01 * 0.5) / 0.99
    assert post["low_ideal_v"] == pytest.approx(low_ideal, abs=0.5e-3)
    assert post["high_ideal_v"] == pytest.approx(high_ideal, abs=0.5e-3)


# ---- wake: the stand-in wakes tdel after PD's fall, OUT then jumps to kref*VDD + vref0 and settles
# as a single pole (f2 far away) with tau = 1/(2 pi gbw (1 + 1/A0)) toward (ref + A0*0.5)/(1 + A0).

def wake_answer(ref, gbw, a0db=80, tdel=300e-9):
    a0 = 10 ** (a0db / 20)
    tau = a0 / (2 * math.pi * gbw) / (1 + a0)
    vf = (ref + a0 * 0.5) / (1 + a0)
    edge = 0.5005 if ref > vf else 0.4995
    return (tdel + tau * math.log((ref - vf) / (edge - vf))) * 1e6


@pytest.mark.parametrize("params,ref", [
    ({}, 0.9),                                   # from above: the last exit is at 0.5005 V
    ({"kref": 0, "vref0": 0.2}, 0.2),            # from below: the last exit is at 0.4995 V
    ({"tdel": "1u"}, 0.9),                       # a later wake, from above
])
def test_wake_time(tmp_path, params, ref):
    p = {"gbw": "1.6meg", "f2": "10g"}
    p.update(params)
    fig, log = run_deck(tmp_path, "wake", 1.8, p)
    tdel = 1e-6 if p.get("tdel") == "1u" else 300e-9
    expected = wake_answer(ref, 1.6e6, tdel=tdel)
    assert one(fig, "settled", log) == 1
    # within 2%: ngspice's step control at tmax 20 ns leaves about 1% on this pole
    assert one(fig, "wake_us", log) == pytest.approx(expected, rel=0.02)


def ringing_wake_answer(gbw, f2, a0db=80, ref=0.9, tdel=300e-9, band=0.5e-3):
    """Last exit from the band of the stand-in's two-pole buffer, solved in closed form
    (eigenvectors of the 2x2 state matrix) and searched on a 10 ps grid; also the first entry."""
    np = pytest.importorskip("numpy")
    a0 = 10 ** (a0db / 20)
    r1, r2 = a0, 1e3
    c1 = a0 / (2 * math.pi * gbw * r1)
    c2 = 1 / (2 * math.pi * f2 * r2)
    # state [n1, n2], OUT = ref + n2, INN = OUT: n1' = (0.5 - ref - n2 - n1/r1)/c1, n2' = (n1 - n2)/(r2 c2)
    a = np.array([[-1 / (r1 * c1), -1 / c1], [1 / (r2 * c2), -1 / (r2 * c2)]])
    b = np.array([(0.5 - ref) / c1, 0.0])
    xf = np.linalg.solve(a, -b)
    w, v = np.linalg.eig(a)
    k = np.linalg.solve(v, -xf)            # both states start at 0 V (reset while asleep)
    t = np.linspace(0, 5e-6, 500001)
    out = ref + ((v @ (k[:, None] * np.exp(np.outer(w, t)))).real + xf[:, None])[1]
    d = out - 0.5
    outside = np.abs(d) > band
    i = np.nonzero(outside)[0][-1]
    edge = band if d[i] > 0 else -band
    last = t[i] + (edge - d[i]) * (t[i + 1] - t[i]) / (d[i + 1] - d[i])
    first = t[np.nonzero(~outside)[0][0]]
    return (tdel + last) * 1e6, (tdel + first) * 1e6


def test_wake_ringing_takes_the_last_exit(tmp_path):
    # two poles (GB 2 MHz, second pole 3 MHz): OUT rings through the band several times; the
    # figure is the last exit (0.96 us), not the first entry (0.48 us)
    last, first = ringing_wake_answer(2e6, 3e6)
    assert last > 1.5 * first
    fig, log = run_deck(tmp_path, "wake", 1.8, {"gbw": "2meg", "f2": "3meg"})
    assert one(fig, "settled", log) == 1
    assert one(fig, "wake_us", log) == pytest.approx(last, rel=0.02)


def test_wake_never_settles_prints_remaining_length(tmp_path):
    # gbw 1 kHz: tau 160 us, OUT is far outside the band when the run ends 6 us after the fall
    fig, log = run_deck(tmp_path, "wake", 1.8, {"gbw": "1k"})
    assert one(fig, "settled", log) == 0
    assert one(fig, "wake_us", log) == pytest.approx(116 - 110.0005, abs=1e-3)


# ---- wake_self_us (design review M4): the same settling against the sample's own output at 9.99 us.
# With an input offset vos the buffer settles at vf = (ref + A0 (0.5 + vos)) / (1 + A0), outside the
# 0.5 mV band about 0.5 V once |vos| > 0.5 mV: wake_us then reads the run's remaining length, while
# wake_self_us reads the settling into vf +- 0.5 mV.

def wake_self_answer(ref, gbw, vos, a0db=80, tdel=300e-9, band=0.5e-3):
    a0 = 10 ** (a0db / 20)
    tau = a0 / (2 * math.pi * gbw) / (1 + a0)
    vf = (ref + a0 * (0.5 + vos)) / (1 + a0)
    return (tdel + tau * math.log(abs(ref - vf) / band)) * 1e6, (vf - 0.5) * 1e3


@pytest.mark.parametrize("params,ref,vos", [
    ({"vos": "3m"}, 0.9, 3e-3),                                  # offset up, wake from above
    ({"vos": "-3m", "kref": 0, "vref0": 0.2}, 0.2, -3e-3),       # offset down, wake from below
    ({"vos": "-6m"}, 0.9, -6e-3),                                # a larger offset, the other sign
])
def test_wake_self_reference(tmp_path, params, ref, vos):
    p = {"gbw": "1.6meg", "f2": "10g"}
    p.update(params)
    fig, log = run_deck(tmp_path, "wake", 1.8, p)
    expected, ref_mv = wake_self_answer(ref, 1.6e6, vos)
    assert one(fig, "self_ref_mv", log) == pytest.approx(ref_mv, abs=0.01)
    assert one(fig, "wake_self_us", log) == pytest.approx(expected, rel=0.02)
    # against 0.5 V itself the sample never settles: the run's remaining length
    assert one(fig, "settled", log) == 0
    assert one(fig, "wake_us", log) == pytest.approx(116 - 110.0005, abs=1e-3)


def test_wake_cut_short_prints_no_figure(tmp_path):
    # a transient that ends before 116 us (as when the solver gives up) must give no figure at all,
    # not an amplifier read as settled from a truncated record
    fig, log = run_deck(tmp_path, "wake", 1.8, {"gbw": "1.6meg", "f2": "10g"},
                        deck_edit=lambda d: d.replace("tran 1n 116u 0 250n", "tran 1n 60u 0 250n"))
    assert "before the run's end" in log
    for name in ("wake_us", "wake_self_us", "settled", "hold_err_mv", "inrush_ratio", "iout_ua"):
        assert name not in fig


def test_wake_self_reference_off_level_prints_remaining_length(tmp_path):
    # an output that settles 20 mV from 0.5 V (beyond the 15 mV the bench allows) wakes into its
    # own level quickly, but the figure is the run's remaining length
    fig, log = run_deck(tmp_path, "wake", 1.8, {"gbw": "1.6meg", "f2": "10g", "vos": "20m"})
    assert one(fig, "self_ref_mv", log) == pytest.approx(20, abs=0.05)
    assert one(fig, "wake_self_us", log) == pytest.approx(116 - 110.0005, abs=1e-3)


@pytest.mark.parametrize("ilk_p,ilk_n,cc", [
    (20e-12, -30e-12, 1e-12),
    (-30e-12, 20e-12, 1e-12),
    (20e-12, -30e-12, 2e-12),
])
def test_wake_hold_error(tmp_path, ilk_p, ilk_n, cc):
    # each plate floats from tdel after PD rises (10 us) to 109.99 us, charged by its leak current
    fig, log = run_deck(tmp_path, "wake", 1.8, {"ilk_p": ilk_p, "ilk_n": ilk_n, "cc": cc})
    t_float = 109.99e-6 - (10.0005e-6 + 300e-9)
    dp = ilk_p * t_float / cc * 1000
    dn = ilk_n * t_float / cc * 1000
    assert one(fig, "hold_cp_mv", log) == pytest.approx(dp, rel=0.01)
    assert one(fig, "hold_cn_mv", log) == pytest.approx(dn, rel=0.01)
    assert one(fig, "hold_err_mv", log) == pytest.approx(max(abs(dp), abs(dn)), rel=0.01)


# ---- the held plates with OUT idle, driven or floating (design review M5, D2). The stand-in sleeps
# 50 ns after PD rises, so the bench's window (10.1-109.99 us) is all power-down: there each isolated
# plate sits at its drive level less OUT's level before power-down (its bottom plate co goes from OUT
# to VSS), plus its leak current's drift.
def pdcase_edit(case):
    def edit(deck):
        assert deck.count(".param pdcase=0\n") == 1
        return deck.replace(".param pdcase=0\n", f".param pdcase={case}\n")
    return edit


@pytest.mark.parametrize("vdp,vdn,pdcase", [
    (1.2, 0.3, 0),     # cn below VSS
    (2.6, 1.0, 1),     # cp over VDD, OUT driven to VDD
    (1.5, 0.8, 2),     # both inside, OUT driven to VSS
    (1.5, 0.8, 3),     # both inside, 5 pF alone
])
def test_wake_plates(tmp_path, vdp, vdn, pdcase):
    fig, log = run_deck(tmp_path, "wake", 1.8, {"vdp": vdp, "vdn": vdn, "tdel": "50n"},
                        deck_edit=pdcase_edit(pdcase))
    vout0 = (0.9 + 1e4 * 0.5) / (1 + 1e4)
    t_float = 109.99e-6 - (10.0005e-6 + 50e-9)
    cp = vdp - vout0 + 20e-12 * t_float / 1e-12          # ilk_p = 20 pA: rises
    cn0 = vdn - vout0                                      # ilk_n = -30 pA: falls from here
    cn = cn0 - 30e-12 * t_float / 1e-12
    assert one(fig, "plate_max_v", log) == pytest.approx(max(cp, cn0), abs=2e-3)
    assert one(fig, "plate_min_v", log) == pytest.approx(min(cp, cn), abs=2e-3)
    over = max(0.0, max(cp, cn0) - 1.8, -min(cp, cn)) * 1000
    assert one(fig, "plate_over_mv", log) == pytest.approx(over, abs=2)
    # the held voltages are the plates over co: OUT's level and the drive do not enter them
    assert one(fig, "hold_cp_mv", log) == pytest.approx(20e-12 * (109.99e-6 - 10.0505e-6) / 1e-12 * 1000, rel=0.01)


@pytest.mark.parametrize("pdcase,kref,expected_ua", [
    # driven to VDD, then to VSS, through 100 ohm that also feeds the load's 10 kOhm to 0.9 V,
    # against the stand-in's 1 MOhm to its reset level 0.9 V
    (1, 0.5, (1.8 - 0.9 * 100 / 10100 - 0.9)),
    (2, 0.5, (0.9 - 0.9 * 100 / 10100)),
    (0, 0.4, (0.9 - 0.72) / (1e6 + 1e4) * 1e6),  # idle on the rated load, reset level 0.72 V
    (3, 0.4, 0.0),                              # 5 pF alone: OUT drifts to the reset level
])
def test_wake_out_pin_current(tmp_path, pdcase, kref, expected_ua):
    fig, log = run_deck(tmp_path, "wake", 1.8, {"gpd": "1u", "kref": kref},
                        deck_edit=pdcase_edit(pdcase))
    assert one(fig, "iout_ua", log) == pytest.approx(expected_ua, abs=0.002)


def test_iq_average(tmp_path):
    fig, log = run_deck(tmp_path, "iq", 1.8, {"iq_on": "120u", "ipd_i": "1u"})
    assert one(fig, "idd_ua", log) == pytest.approx(121.0, abs=0.05)
    assert one(fig, "iq_vbp_margin_v", log) == pytest.approx(0.6, abs=1e-3)


@pytest.mark.parametrize("bench,figure", [("iq", "idd_ua"), ("offset", "vos_mv")])
def test_no_figure_unless_bias_started(tmp_path, bench, figure):
    fig, log = run_deck(tmp_path, bench, 1.8, {"vbp_drop": 0.2})
    assert figure not in fig
    margin = "iq_vbp_margin_v" if bench == "iq" else "os_vbp_margin_v"
    assert one(fig, margin, log) == pytest.approx(0.2, abs=1e-3)


def test_ipd_average(tmp_path):
    # asleep, the stand-in draws ipd_i plus iq_on times its residual enable (1 MOhm / 1 TOhm)
    fig, log = run_deck(tmp_path, "ipd", 1.98, {"ipd_i": "0.35u"})
    assert one(fig, "idd_ua", log) == pytest.approx(0.35 + 149.8e-6, abs=1e-4)
    assert one(fig, "ipd_out_v", log) == pytest.approx(0.99, abs=1e-3)


@pytest.mark.parametrize("vos", [1e-3, -2e-3])
def test_offset(tmp_path, vos):
    # buffer: OUT - INP = (ref - 0.5 + A0*vos)/(1 + A0), ref = VDD/2
    fig, log = run_deck(tmp_path, "offset", 1.8, {"vos": vos})
    a0 = 1e4
    expected = (0.9 - 0.5 + a0 * vos) / (1 + a0) * 1000
    assert one(fig, "vos_mv", log) == pytest.approx(expected, abs=2e-3)


def test_burst_passes_on_standin(tmp_path):
    fig, log = run_deck(tmp_path, "burst", 1.8)
    assert one(fig, "fails", log) == 0
    assert one(fig, "d_nets_failed", log) == 0
    # static error of the stand-in (A0 = 1e4, reference VDD/2): (0.9 - target)/A0
    assert one(fig, "a_err_mv", log) == pytest.approx(0.04, abs=0.005)
    assert one(fig, "b_err_mv", log) == pytest.approx(0.065, abs=0.005)
    assert one(fig, "e_err_mv", log) == pytest.approx(0.04, abs=0.005)


def test_burst_counts_a_net_left_untied(tmp_path):
    fig, log = run_deck(tmp_path, "burst", 1.8,
                        replace={"Bgn gn VSS V = 0.6*v(en)": "Bgn gn VSS V = 0.6"})
    assert one(fig, "d_nets_failed", log) == 1
    assert one(fig, "fails", log) == 1
    assert one(fig, "d_worst_mv", log) == pytest.approx(600, abs=1)
    assert "burst: D fails xdut.gn" in log


def test_burst_counts_late_wakes(tmp_path):
    # acting 3 us after each PD edge: A and E fail (OUT still at VDD/2), and at D the cell is still
    # awake: OUT driven (one failure) and all 15 probes off their rails; B and C pass: 18 in all
    fig, log = run_deck(tmp_path, "burst", 1.8, {"tdel": "3u"})
    assert one(fig, "fails", log) == 18
    assert one(fig, "d_nets_failed", log) == 15
    assert one(fig, "a_err_mv", log) == pytest.approx(400, abs=1)
    assert one(fig, "e_err_mv", log) == pytest.approx(400, abs=1)
    assert one(fig, "b_err_mv", log) < 0.5


def test_burst_counts_output_not_released(tmp_path):
    # OUT still driven in power-down (1 Ohm to the reset level 0.4*VDD = 0.72 V, against the
    # load's 10 kOhm to 0.9 V): D's output check fails, one failure
    fig, log = run_deck(tmp_path, "burst", 1.8, {"kref": 0.4, "gpd": 1})
    assert one(fig, "d_out_err_mv", log) == pytest.approx(180 * 10000 / 10001, abs=0.5)
    assert one(fig, "fails", log) == 1


@pytest.mark.parametrize("bench,figures", [
    ("ac", ["gain_db", "ugf_mhz"]), ("loop", ["pm_deg"]), ("wake", ["wake_us", "hold_err_mv", "plate_over_mv", "iout_ua"]),
    ("iq", ["idd_ua"]), ("ipd", ["idd_ua"]), ("offset", ["vos_mv"]), ("burst", ["fails"]),
])
def test_missing_netlist_gives_no_figure(tmp_path, bench, figures):
    fig, log = run_deck(tmp_path, bench, 1.8, include=str(tmp_path / "no_such_netlist.spice"))
    for name in figures:
        assert name not in fig, f"{bench} printed {name} without a circuit"
