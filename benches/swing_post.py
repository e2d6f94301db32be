"""Post script of the swing bench: the output swing where the error first reaches 1%.

Hand-written. Run by signoff after benches/swing.sp, from the project's root, as
`python3 benches/swing_post.py [RECORD]`; RECORD defaults to $SIGNOFF_DIR/swing.txt.

Definition (the specification's swing rows; design review R7):
  ideal = v(INP) - (Rf/Rin) * (v(x) - v(INP)), with x the input resistor's outer node, past the
          1 kOhm source impedance; Rf = Rin = 100 kOhm in the deck, so ideal = 2*v(INP) - v(x).
  error = |v(OUT) - ideal|, allowed: 1% of |ideal - 0.5 V|.
  Low side: the excursion that reaches the record's lowest ideal output, from the last time it left
  0.4 V (searching outward from 0.5 - 0.1 V) to that lowest point, in time order; the first point
  where error >= 1% of |ideal - 0.5|; low_mv = v(OUT) there, in mV above VSS (node 0).
  High side: the same on the excursion to the highest ideal output, from 0.6 V upwards;
  high_mv = VDD - v(OUT) there, in mV. Between two samples the crossing is interpolated linearly.
The deck ramps outward from the centre to each side in turn, so neither side is read while the
amplifier recovers from clipping. If the search starts already in error (the amplifier fails near
0.5 V), the figure is v(OUT) at the start, which fails the row. Prints low_mv, high_mv, and the
ideal output at each point found. Any fault in the record (see benchdata.py), an excursion that
doesn't pass 0.4 V or 0.6 V, or a side where the error never reaches 1%, prints no figure and
exits 1.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from benchdata import BenchDataError, read_wrdata  # noqa: E402

CENTER = 0.5      # V, the inputs' level and the search's centre
START = 0.1       # V, the search starts this far from CENTER
FRACTION = 0.01   # error allowed, as a share of |ideal - CENTER|
RATIO = 1.0       # Rf / Rin in the deck


def ideal_output(vx, vinp, ratio=RATIO):
    """Ideal output of the inverting amplifier from the input resistor's outer node x."""
    return [p - ratio * (x - p) for x, p in zip(vx, vinp)]


def _walk(ideal, out, vdd, order):
    """First point along `order` (indices, moving away from CENTER) where the error reaches
    FRACTION of the distance; returns (v_out, v_dd, ideal) there, interpolated, or None."""
    prev = None
    for i in order:
        f = abs(out[i] - ideal[i]) - FRACTION * abs(ideal[i] - CENTER)
        if f >= 0:
            if prev is None:
                return out[i], vdd[i], ideal[i]
            j, fj = prev
            t = fj / (fj - f)          # fj < 0 <= f
            lerp = lambda a: a[j] + t * (a[i] - a[j])  # noqa: E731
            return lerp(out), lerp(vdd), lerp(ideal)
        prev = (i, f)
    return None


def _excursion(ideal, extreme, inside):
    """Indices, in time order, of the excursion that reaches the record's extreme ideal output:
    from the first sample past `inside` after the last time the ideal output was inside it."""
    n = len(ideal)
    if extreme == "low":
        k = min(range(n), key=lambda i: ideal[i])
        past = lambda v: v <= inside  # noqa: E731
    else:
        k = max(range(n), key=lambda i: ideal[i])
        past = lambda v: v >= inside  # noqa: E731
    if not past(ideal[k]):
        raise BenchDataError(
            f"swing: the ideal output ({min(ideal):.3f} to {max(ideal):.3f} V) does not pass "
            f"{inside} V on the {extreme} side")
    j = k
    while j > 0 and past(ideal[j - 1]):
        j -= 1
    if j == 0:
        raise BenchDataError(
            f"swing: the {extreme} excursion starts outside {inside} V: no search from the centre")
    return list(range(j, k + 1))


def swing_search(ideal, out, vdd):
    """Return (low_mv, high_mv, low_ideal_v, high_ideal_v); raises BenchDataError."""
    n = len(ideal)
    if not (n == len(out) == len(vdd)) or n < 2:
        raise BenchDataError("swing: columns of unequal length or too short")
    low = _walk(ideal, out, vdd, _excursion(ideal, "low", CENTER - START))
    high = _walk(ideal, out, vdd, _excursion(ideal, "high", CENTER + START))
    if low is None:
        raise BenchDataError("swing: the error never reaches 1% on the low side: ramp too short")
    if high is None:
        raise BenchDataError("swing: the error never reaches 1% on the high side: ramp too short")
    low_mv = low[0] * 1000.0
    high_mv = (high[1] - high[0]) * 1000.0
    return low_mv, high_mv, low[2], high[2]


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        d = os.environ.get("SIGNOFF_DIR")
        if not d:
            print("swing_post: no record given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 1
        path = os.path.join(d, "swing.txt")
    try:
        rec = read_wrdata(path, ["v(x)", "v(inp)", "v(out)", "v(vdd)"], min_rows=100)
        ideal = ideal_output(rec["v(x)"], rec["v(inp)"])
        low_mv, high_mv, low_ideal, high_ideal = swing_search(ideal, rec["v(out)"], rec["v(vdd)"])
    except BenchDataError as e:
        print(f"swing_post: {e}", file=sys.stderr)
        return 1
    print(f"low_mv = {low_mv:.4f}")
    print(f"high_mv = {high_mv:.4f}")
    print(f"low_ideal_v = {low_ideal:.5f}")
    print(f"high_ideal_v = {high_ideal:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
