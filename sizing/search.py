"""The one-variable search of the sizing method (hand-written).

Song and Kwack, "A Simulation-Based Analog Cell Synthesis with Improved Simulation Efficiency"
(Journal of the Institute of Electronics Engineers of Korea, 1999), section III: with
distance = f_target - f(x),

* coarse search: x moves by a step that grows after every evaluation (x `growth`) while the sign of
  the distance stays the same;
* fine search: once the sign changes the target is bracketed; x moves toward it by a fine step
  under 1 um that never grows: it is halved at each further reversal of the sign (and cut to half
  the bracket when the bracket is narrower), down to the resolution of 0.01 um;
* the search stops as soon as f(x) is inside the band f_target (1 - margin) .. f_target (1 + margin).

`f` is any callable of one float; the search knows only whether f rises or falls with x. Every
evaluation is recorded as a Probe, so the step sequence can be checked.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import Callable


class SearchError(RuntimeError):
    """The target cannot be reached: x hit a bound, or the probe count ran out."""


@dataclass(frozen=True)
class Probe:
    x: float
    fx: float
    distance: float  # target - fx
    phase: str       # "start", "coarse" or "fine"
    step: float      # signed step from the previous probe; 0.0 at the start


@dataclass
class SearchResult:
    x: float
    fx: float
    probes: list[Probe] = field(default_factory=list)

    def steps(self, phase: str) -> list[float]:
        """The unsigned steps taken in one phase, in order."""
        return [abs(p.step) for p in self.probes if p.phase == phase]


def in_band(fx: float, target: float, margin: float) -> bool:
    """True when fx lies inside target (1 - margin) .. target (1 + margin) (either sign of target)."""
    lo, hi = sorted((target * (1.0 - margin), target * (1.0 + margin)))
    return lo <= fx <= hi


def snap(x: float, resolution: float) -> float:
    """x rounded to the resolution grid (0.01 um by default in the callers)."""
    return round(round(x / resolution) * resolution, 9)


def _sign(v: float) -> int:
    return 1 if v > 0 else (-1 if v < 0 else 0)


def search(f: Callable[[float], float], target: float, x0: float, *, rising: bool,
           margin: float = 0.05, coarse_step: float = 0.5, growth: float = 2.0,
           fine_step: float = 0.5, shrink: float = 0.5, resolution: float = 0.01,
           x_min: float = -math.inf, x_max: float = math.inf,
           max_probes: int = 60) -> SearchResult:
    """Find x with f(x) inside the band around `target`, starting from x0.

    rising: True when f increases with x (so a positive distance moves x up).
    Raises SearchError when x reaches a bound with the target still beyond it, when the bracket
    closes to the resolution without a point inside the band, or after max_probes evaluations.
    """
    if not (0.0 < margin < 1.0):
        raise ValueError("margin must be in (0, 1)")
    if coarse_step <= 0 or growth <= 1.0:
        raise ValueError("the coarse step must be positive and grow (growth > 1)")
    if not (resolution <= fine_step < 1.0):
        raise ValueError("the fine step must be under 1 um and at least the resolution")
    if not (0.0 < shrink < 1.0):
        raise ValueError("shrink must be in (0, 1)")
    slope = 1 if rising else -1
    probes: list[Probe] = []

    def evaluate(x: float, phase: str, step: float) -> tuple[float, float]:
        if len(probes) >= max_probes:
            raise SearchError(f"no point inside the band after {max_probes} evaluations; "
                              f"last x = {probes[-1].x:g}, f = {probes[-1].fx:g}, "
                              f"target = {target:g}")
        fx = float(f(x))
        if not math.isfinite(fx):
            raise SearchError(f"f({x:g}) is not finite: {fx!r}")
        probes.append(Probe(x, fx, target - fx, phase, step))
        return fx, target - fx

    def clip(x: float) -> float:
        return snap(min(max(x, x_min), x_max), resolution)

    x = clip(x0)
    fx, d = evaluate(x, "start", 0.0)
    if in_band(fx, target, margin):
        return SearchResult(x, fx, probes)

    # Coarse search: growing steps while the distance keeps its sign.
    sign0 = _sign(d)
    h = coarse_step
    while True:
        direction = sign0 * slope
        xn = clip(x + direction * h)
        if xn == x:
            raise SearchError(f"target {target:g} out of reach: x at its bound {x:g} "
                              f"with f = {fx:g}")
        fxn, dn = evaluate(xn, "coarse", xn - x)
        if in_band(fxn, target, margin):
            return SearchResult(xn, fxn, probes)
        if _sign(dn) != sign0:
            break
        x, fx, d = xn, fxn, dn
        h *= growth

    # Fine search inside the bracket [x_same, x_opposite] of opposite distance signs.
    bracket = {sign0: x, _sign(dn): xn}
    x, fx, d = xn, fxn, dn
    h = max(resolution, snap(min(fine_step, abs(bracket[1] - bracket[-1]) / 2.0), resolution))
    while True:
        lo, hi = sorted((bracket[1], bracket[-1]))
        direction = _sign(d) * slope
        xn = snap(x + direction * h, resolution)
        if not (lo < xn < hi):
            # The step would leave the bracket: go to its middle instead (a smaller step).
            xn = snap((lo + hi) / 2.0, resolution)
            h = max(resolution, snap(abs(xn - x), resolution))
        if xn <= lo or xn >= hi or xn == x:
            raise SearchError(f"bracket [{lo:g}, {hi:g}] closed to the resolution {resolution:g} "
                              f"with no point inside the band around {target:g} "
                              f"(f = {fx:g} at x = {x:g})")
        fxn, dn = evaluate(xn, "fine", xn - x)
        if in_band(fxn, target, margin):
            return SearchResult(xn, fxn, probes)
        if _sign(dn) != _sign(d):
            h = max(resolution, snap(h * shrink, resolution))
        bracket[_sign(dn)] = xn
        x, fx, d = xn, fxn, dn
