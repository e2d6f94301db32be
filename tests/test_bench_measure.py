"""Tests of the benches' Python measurement code: the wrdata reader and the swing search.

Hand-written. Synthetic records with known answers; unequal low and high sides in both orders;
missing and garbled records, which must fail with a non-zero exit and no figure.
"""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from benchdata import BenchDataError, read_wrdata  # noqa: E402
import swing_post  # noqa: E402

POST = os.path.join(ROOT, "benches", "swing_post.py")
COLS = ["v(x)", "v(inp)", "v(out)", "v(vdd)"]


# ---- synthetic swing records: the deck's shape (centre, down, back, up) with a chosen amplifier

def ramp_record(amp, vdd=1.62, n_seg=2000, vinp=0.5):
    """Rows (t, x, inp, out, vdd): x sweeps the ideal output 0.5 -> -0.15 -> 0.5 -> VDD + 0.15."""
    ideals = []
    ideals += [0.5] * 50
    ideals += [0.5 - 0.65 * k / n_seg for k in range(1, n_seg + 1)]
    ideals += [-0.15 + 0.65 * k / 200 for k in range(1, 201)]
    ideals += [0.5] * 50
    top = vdd + 0.15
    ideals += [0.5 + (top - 0.5) * k / n_seg for k in range(1, n_seg + 1)]
    rows = []
    for i, ideal in enumerate(ideals):
        x = 2 * vinp - ideal
        rows.append((i * 1e-7, x, vinp, amp(ideal, vdd), vdd))
    return rows


def write_record(path, rows, header="time v(x) v(inp) v(out) v(vdd)"):
    with open(path, "w") as f:
        f.write(" " + header + "\n")
        for r in rows:
            f.write(" " + " ".join(f"{v:.10e}" for v in r) + "\n")


def clipper(lo, hi, gain_err=0.0):
    """OUT = ideal (less a relative gain error toward 0.5), hard-clipped at lo and VDD - hi."""
    def amp(ideal, vdd):
        v = 0.5 + (ideal - 0.5) * (1 - gain_err)
        return min(max(v, lo), vdd - hi)
    return amp


def search(rows):
    ideal = swing_post.ideal_output([r[1] for r in rows], [r[2] for r in rows])
    return swing_post.swing_search(ideal, [r[3] for r in rows], [r[4] for r in rows])


@pytest.mark.parametrize("lo,hi", [(0.04, 0.07), (0.07, 0.04), (0.12, 0.015)])
def test_swing_hard_clip_both_orders(lo, hi):
    low_mv, high_mv, low_ideal, high_ideal = search(ramp_record(clipper(lo, hi)))
    # past a hard clip OUT stays at the clip; 1% is reached at ideal = (clip - 0.005)/0.99 below
    assert low_mv == pytest.approx(lo * 1000, abs=1e-6)
    assert high_mv == pytest.approx(hi * 1000, abs=1e-6)
    assert low_ideal == pytest.approx((lo - 0.005) / 0.99, abs=1e-4)
    assert high_ideal == pytest.approx((1.62 - hi - 0.005) / 0.99, abs=1e-4)


def soft(ideal, vdd):
    """Error that grows as the square of the distance past 0.3 V from the centre:
    err = k*(d - 0.3)^2 for d = |ideal - 0.5| > 0.3, toward the centre. With k = 2 the error
    reaches 1% of d at 2(d - 0.3)^2 = 0.01 d: d = 0.3263, OUT = 0.5 -/+ (d - err)."""
    d = abs(ideal - 0.5)
    err = 2.0 * (d - 0.3) ** 2 if d > 0.3 else 0.0
    s = 1 if ideal > 0.5 else -1
    return 0.5 + s * (d - err)


def test_swing_interpolates_a_smooth_error():
    # solve 2(d - 0.3)^2 = 0.01 d for d > 0.3
    a, b, c = 2.0, -(1.2 + 0.01), 0.18
    d = (-b + (b * b - 4 * a * c) ** 0.5) / (2 * a)
    out_lo = 0.5 - (d - 0.01 * d)
    out_hi = 0.5 + (d - 0.01 * d)
    low_mv, high_mv, low_ideal, high_ideal = search(ramp_record(soft, n_seg=400))
    # 400 points a side: linear interpolation of a quadratic error, to a few microvolts
    assert low_mv == pytest.approx(out_lo * 1000, abs=0.05)
    assert high_mv == pytest.approx((1.62 - out_hi) * 1000, abs=0.05)
    assert low_ideal == pytest.approx(0.5 - d, abs=1e-4)
    assert high_ideal == pytest.approx(0.5 + d, abs=1e-4)


def test_swing_small_gain_error_is_not_a_clip():
    # a 0.5% gain error is under 1% everywhere: the search runs on to the clips
    low_mv, high_mv, _, _ = search(ramp_record(clipper(0.05, 0.06, gain_err=0.005)))
    assert low_mv == pytest.approx(50, abs=1e-6)
    assert high_mv == pytest.approx(60, abs=1e-6)


def test_swing_fails_at_the_start_when_the_amplifier_is_off():
    # a 2% gain error fails at the first point past 0.4 / 0.6 V: the figure is OUT there
    low_mv, high_mv, low_ideal, high_ideal = search(ramp_record(clipper(0.05, 0.06, gain_err=0.02)))
    assert low_ideal == pytest.approx(0.4, abs=1e-3)
    assert low_mv == pytest.approx((0.5 - 0.1 * 0.98) * 1000, abs=0.5)
    assert high_mv == pytest.approx((1.62 - (0.5 + 0.1 * 0.98)) * 1000, abs=0.5)


def test_swing_sign_of_the_error_does_not_matter():
    # OUT beyond the ideal (overshooting) by 2% of the distance is an error too
    def over(ideal, vdd):
        return 0.5 + (ideal - 0.5) * 1.02
    low_mv, high_mv, low_ideal, high_ideal = search(ramp_record(over))
    assert low_ideal == pytest.approx(0.4, abs=1e-3)
    assert high_ideal == pytest.approx(0.6, abs=1e-3)


def test_swing_searches_from_the_centre_not_from_recovery():
    # Hysteresis: on the way out the amplifier clips at 40 mV; on the return leg it lags, stuck
    # at 0.3 V until the hold. The low side must be read on the way out (40 mV), never on the
    # return leg (which would read 300 mV).
    rows = ramp_record(clipper(0.04, 0.07))
    ideal = [2 * r[2] - r[1] for r in rows]
    k_min = min(range(len(rows)), key=lambda i: ideal[i])
    k_up = max(i for i in range(len(rows)) if ideal[i] <= 0.5)   # last point of the hold
    rows = [(r[0], r[1], r[2], 0.3, r[4]) if k_min < i <= k_up else r for i, r in enumerate(rows)]
    low_mv, high_mv, _, _ = search(rows)
    assert low_mv == pytest.approx(40, abs=1e-6)
    assert high_mv == pytest.approx(70, abs=1e-6)


def test_swing_record_in_reverse_order_of_sides():
    # centre, up, back, down: each excursion is still found
    amp = clipper(0.03, 0.08)
    ideals = [0.5] * 20 + [0.5 + 1.27 * k / 1500 for k in range(1, 1501)] + \
             [1.77 - 1.27 * k / 100 for k in range(1, 101)] + [0.5] * 20 + \
             [0.5 - 0.65 * k / 1500 for k in range(1, 1501)]
    rows = [(i * 1e-7, 1.0 - v, 0.5, amp(v, 1.62), 1.62) for i, v in enumerate(ideals)]
    low_mv, high_mv, _, _ = search(rows)
    assert low_mv == pytest.approx(30, abs=1e-6)
    assert high_mv == pytest.approx(80, abs=1e-6)


def test_swing_ideal_uses_measured_inp():
    # INP sits at 0.51 V: ideal = 2*0.51 - x; an ideal amplifier around it has no error at all
    # until its clips, so the figures are the clips (a wrong 0.5 V would read a 10 mV error)
    amp = clipper(0.04, 0.07)
    ideals = [0.5] * 20 + [0.5 - 0.65 * k / 1500 for k in range(1, 1501)] + [0.5] * 20 + \
             [0.5 + 1.27 * k / 1500 for k in range(1, 1501)]
    rows = [(i * 1e-7, 2 * 0.51 - v, 0.51, amp(v, 1.62), 1.62) for i, v in enumerate(ideals)]
    low_mv, high_mv, _, _ = search(rows)
    assert low_mv == pytest.approx(40, abs=1e-6)
    assert high_mv == pytest.approx(70, abs=1e-6)
    assert swing_post.ideal_output([1.0], [0.51]) == [pytest.approx(0.02)]
    assert swing_post.ideal_output([0.3], [0.5], ratio=2.0) == [pytest.approx(0.9)]


@pytest.mark.parametrize("amp,why", [
    (clipper(-1.0, -1.0), "no clip: the error never reaches 1%"),
])
def test_swing_never_reaching_one_percent_fails(amp, why):
    with pytest.raises(BenchDataError):
        search(ramp_record(amp))


def test_swing_ramp_too_short_fails():
    amp = clipper(0.04, 0.07)
    ideals = [0.5] * 20 + [0.5 - 0.05 * k / 100 for k in range(1, 101)] + \
             [0.5 + 1.2 * k / 100 for k in range(1, 101)]
    rows = [(i * 1e-7, 1.0 - v, 0.5, amp(v, 1.62), 1.62) for i, v in enumerate(ideals)]
    with pytest.raises(BenchDataError):
        search(rows)


def test_swing_record_starting_outside_fails():
    # the record begins at 0.3 V, already past 0.4 V: no search from the centre is possible
    amp = clipper(0.04, 0.07)
    ideals = [0.3 - 0.45 * k / 100 for k in range(0, 101)] + \
             [-0.15 + 1.92 * k / 200 for k in range(1, 201)]
    rows = [(i * 1e-7, 1.0 - v, 0.5, amp(v, 1.62), 1.62) for i, v in enumerate(ideals)]
    with pytest.raises(BenchDataError):
        search(rows)


# ---- the reader

def test_read_wrdata_columns(tmp_path):
    p = tmp_path / "r.txt"
    write_record(p, [(0, 1, 2, 3, 4), (1e-9, 5, 6, 7, 8)] * 1 + [(2e-9, 0, 0, 0, 0)] * 9)
    rec = read_wrdata(str(p), ["V(OUT)", "v(x)"], min_rows=3)
    assert rec["time"][:2] == [0, 1e-9]
    assert rec["v(out)"][:2] == [3, 7]
    assert rec["v(x)"][:2] == [1, 5]


@pytest.mark.parametrize("content,why", [
    (None, "missing file"),
    ("", "empty file"),
    (" 0.0 1 2 3 4\n" * 20, "no header"),
    (" time v(x) v(inp) v(out)\n" + " 0 1 2 3\n" * 20, "column missing"),
    (" time v(x) v(inp) v(out) v(vdd)\n" + " 0 1 2 3 4\n" * 19 + " 0 1 2 3\n", "short row"),
    (" time v(x) v(inp) v(out) v(vdd)\n" + " 0 1 2 3 4\n" * 19 + " 0 1 2 x 4\n", "not a number"),
    (" time v(x) v(inp) v(out) v(vdd)\n" + " 0 1 2 3 4\n" * 19 + " 0 1 2 nan 4\n", "nan"),
    (" time v(x) v(inp) v(out) v(vdd)\n" + " 0 1 2 3 4\n" * 5, "too few rows"),
    (" time v(x) v(inp) v(out) v(vdd)\n" + "".join(f" {1 - k * 1e-3} 1 2 3 4\n" for k in range(20)),
     "time runs backwards"),
    (" time v(x) time v(inp) time v(out) time v(vdd)\n" + " 0 1 0 2 0 3 0 4\n" * 20,
     "scale repeated (no wr_singlescale)"),
])
def test_read_wrdata_rejects(tmp_path, content, why):
    p = tmp_path / "r.txt"
    if content is not None:
        p.write_text(content)
    with pytest.raises(BenchDataError):
        read_wrdata(str(p), COLS, min_rows=10)


# ---- the script as signoff runs it: exit code and printed figures

def run_post(tmp_path, env_dir=True, arg=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if env_dir:
        env["SIGNOFF_DIR"] = str(tmp_path)
    cmd = [sys.executable, POST] + ([arg] if arg else [])
    return subprocess.run(cmd, cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def test_post_prints_figures(tmp_path):
    write_record(tmp_path / "swing.txt", ramp_record(clipper(0.04, 0.07)))
    p = run_post(tmp_path)
    assert p.returncode == 0, p.stderr
    lines = dict(ln.split(" = ") for ln in p.stdout.splitlines())
    assert float(lines["low_mv"]) == pytest.approx(40, abs=1e-3)
    assert float(lines["high_mv"]) == pytest.approx(70, abs=1e-3)


@pytest.mark.parametrize("content", [
    None,
    "garbage\n",
    " time v(x) v(inp) v(out) v(vdd)\n 0 1 2\n",
])
def test_post_fails_without_figure(tmp_path, content):
    if content is not None:
        (tmp_path / "swing.txt").write_text(content)
    p = run_post(tmp_path)
    assert p.returncode != 0
    assert "low_mv" not in p.stdout and "high_mv" not in p.stdout


def test_post_fails_without_signoff_dir(tmp_path):
    p = run_post(tmp_path, env_dir=False)
    assert p.returncode != 0
    assert "_mv" not in p.stdout


def test_post_fails_when_a_side_never_clips(tmp_path):
    write_record(tmp_path / "swing.txt", ramp_record(clipper(0.04, -1.0)))
    p = run_post(tmp_path)
    assert p.returncode != 0
    assert "low_mv" not in p.stdout and "high_mv" not in p.stdout
