"""The current-mirror generator (hand-written).

Song and Kwack, "A Simulation-Based Analog Cell Synthesis with Improved Simulation Efficiency"
(Journal of the Institute of Electronics Engineers of Korea, 1999), sections II-III.

Test circuit: a simple 1:1 mirror (input device diode-connected, fed by the bias current Ib; output
device with the same W, L), `copies` repeated instances a side (never m=). A voltage source between
the output and the device's own rail sets the output headroom h = |VDS| of the output device and is
swept from 0 to VDD in 5 mV steps. Iout is the current that source carries. From the sweep:

* Ro    = 0.1 V / (Iout(h_ro + 50 mV) - Iout(h_ro - 50 mV)): the slope at the stated headroom h_ro
          (MirrorSpec.v_ro_v, 0.4 V by default: the folding node of the summing stage sits about
          that far from its rail);
* Vomin = the headroom where Iout falls to 95% of the saturation line, the straight line through
          Iout(h_ro) with slope 1/Ro, extrapolated down. (For a square-law device this is at
          0.78 Vov.) It is stated as a headroom, so it reads the same for NMOS sinks and PMOS
          sources.

A sweep whose Iout at h_ro exceeds Ib by 25% raises MirrorError. One whose output is not saturated
at h_ro (Iout under 75% of Ib, or Vomin within 50 mV of h_ro) raises OutOfSaturation; the generator
stores such a point as Ro = 0, Vomin = h_ro (a W too small, to the search) and never returns it.

Search: the generator brings Vomin into its 5% band first, moving W at fixed L (Vomin falls as W
grows); then Ro, moving L with W/L held (so Vomin stays put; Ro rises with L); then it re-checks
Vomin and repeats while either has left its band. Every simulated point goes to the store; a run
starts from the stored point nearest its target, and returns at once, with no simulation, when a
stored point at the same Ib already meets both targets.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import Callable

from .ngspice import NgspiceError, build_deck, run_deck
from .search import SearchError, in_band, search, snap
from .store import Record, Store

CIRCUIT_VERSION = "simple-mirror-v1"
RESOLUTION_UM = 0.01

# Kit limits (um) and the search's upper bounds.
DEVICES = {
    #  name             polarity  L_min  W_min
    "nfet_01v8":      ("n", 0.15, 0.42),
    "nfet_01v8_lvt":  ("n", 0.15, 0.42),
    "pfet_01v8":      ("p", 0.15, 0.42),
    "pfet_01v8_lvt":  ("p", 0.35, 0.42),
}
W_MAX_UM = 200.0
L_MAX_UM = 20.0


class MirrorError(RuntimeError):
    """A test-circuit run whose figures cannot be trusted, or a target the generator cannot meet."""


class OutOfSaturation(MirrorError):
    """The output device is not saturated at the Ro read point: Ro and Vomin are not defined."""


@dataclass(frozen=True)
class MirrorSpec:
    device: str              # one of DEVICES
    ib_a: float              # bias current, also the output current (1:1)
    vdd_v: float = 1.8
    corner: str = "tt"
    temp_c: float = 27.0
    v_ro_v: float = 0.4      # headroom at which Ro is read
    copies: int = 1          # repeated instances a side, each of W

    def __post_init__(self):
        if self.device not in DEVICES:
            raise ValueError(f"device {self.device!r} is not one of {', '.join(DEVICES)}")
        if self.ib_a <= 0 or self.copies < 1:
            raise ValueError("Ib must be positive and copies at least 1")
        if not (0.1 <= self.v_ro_v <= self.vdd_v - 0.1):
            raise ValueError("the Ro read point must lie 0.1 V inside the supply")

    @property
    def polarity(self) -> str:
        return DEVICES[self.device][0]

    @property
    def l_min_um(self) -> float:
        return DEVICES[self.device][1]

    @property
    def w_min_um(self) -> float:
        return DEVICES[self.device][2]

    def circuit_key(self) -> str:
        """Everything but Ib, W and L that sets the test circuit: the store's partition."""
        return (f"{CIRCUIT_VERSION}|{self.device}|x{self.copies}|{self.corner}|{self.temp_c:g}C|"
                f"{self.vdd_v:g}V|ro@{self.v_ro_v:g}V")


def mirror_deck(spec: MirrorSpec, w_um: float, l_um: float) -> str:
    """The test circuit and its measurement as an ngspice deck (see the module text)."""
    model = f"sky130_fd_pr__{spec.device}"
    lines = [f"Vdd vdd 0 {spec.vdd_v:g}"]
    if spec.polarity == "n":
        lines.append(f"Iin vdd d {spec.ib_a:.6g}")
        dev = "X{name}{k} {drain} d 0 0 " + model
        lines.append(f"Vh o 0 {spec.v_ro_v:g}")
        head = "v(o)"
    else:
        lines.append(f"Iin d 0 {spec.ib_a:.6g}")
        dev = "X{name}{k} {drain} d vdd vdd " + model
        lines.append(f"Vh vdd o {spec.v_ro_v:g}")
        head = "v(vdd) - v(o)"
    # Junction areas are left at zero: they do not move a DC sweep.
    for k in range(1, spec.copies + 1):
        lines.append(dev.format(name="MIN", k=k, drain="d") + f" W={w_um:g} L={l_um:g} nf=1")
        lines.append(dev.format(name="MOUT", k=k, drain="o") + f" W={w_um:g} L={l_um:g} nf=1")
    h = spec.v_ro_v
    control = "\n".join([
        f"dc Vh 0 {spec.vdd_v:g} 0.005",
        f"let hr = {head}",
        "let iout = -i(Vh)",
        f"meas dc sz_i_lo find iout at={h - 0.05:g}",
        f"meas dc sz_i_hi find iout at={h + 0.05:g}",
        f"meas dc sz_iout_a find iout at={h:g}",
        "let sz_ro_ohm = 0.1/(sz_i_hi - sz_i_lo)",
        f"let satline = sz_iout_a + (hr - {h:g})/sz_ro_ohm",
        "let ratio = iout/satline",
        "meas dc sz_vomin_v when ratio=0.95 rise=1",
        "print sz_ro_ohm sz_vomin_v sz_iout_a",
    ])
    title = (f"sizing mirror test circuit {spec.circuit_key()} Ib={spec.ib_a:.6g} "
             f"W={w_um:g} L={l_um:g} (generated by sizing/mirror.py)")
    return build_deck(title, "\n".join(lines), control, spec.corner, spec.temp_c)


FIGURES = ("sz_ro_ohm", "sz_vomin_v", "sz_iout_a")


def simulate_mirror(spec: MirrorSpec, w_um: float, l_um: float,
                    runner: Callable[..., dict[str, float]] = run_deck) -> tuple[float, float]:
    """Run the test circuit once; return (Ro in ohm, Vomin in V)."""
    fig = runner(mirror_deck(spec, w_um, l_um), FIGURES)
    ro, vomin, iout = fig["sz_ro_ohm"], fig["sz_vomin_v"], fig["sz_iout_a"]
    if iout > 1.25 * spec.ib_a or iout <= 0.0:
        raise MirrorError(f"W={w_um:g} L={l_um:g}: Iout at {spec.v_ro_v:g} V headroom is "
                          f"{iout:.4g} A for Ib = {spec.ib_a:.4g} A: the test circuit is wrong")
    if ro <= 0:
        raise MirrorError(f"W={w_um:g} L={l_um:g}: Ro is not positive ({ro:.4g} ohm)")
    if iout < 0.75 * spec.ib_a or not (0.0 < vomin < spec.v_ro_v - 0.05):
        raise OutOfSaturation(f"W={w_um:g} L={l_um:g}: Iout {iout:.4g} A (Ib {spec.ib_a:.4g} A), "
                              f"Vomin {vomin:.4g} V: not saturated at {spec.v_ro_v:g} V headroom")
    return ro, vomin


@dataclass(frozen=True)
class MirrorTarget:
    ro_ohm: float
    vomin_v: float
    margin: float = 0.05


@dataclass(frozen=True)
class TracePoint:
    w_um: float
    l_um: float
    ro_ohm: float
    vomin_v: float
    simulated: bool      # False when the point came from the store


@dataclass
class MirrorResult:
    spec: MirrorSpec
    target: MirrorTarget
    w_um: float
    l_um: float
    ro_ohm: float
    vomin_v: float
    simulations: int
    start: tuple[float, float]
    start_from: str          # "store hit", "nearest stored point" or "cold start"
    trace: list[TracePoint] = field(default_factory=list)
    searches: list[tuple[str, object]] = field(default_factory=list)  # ("W" or "L", SearchResult)


class MirrorGenerator:
    """Sizes one mirror to Ro and Vomin targets by simulation, through a store.

    simulate(w_um, l_um) -> (ro_ohm, vomin_v) defaults to the ngspice test circuit; tests give it
    a known function.
    """

    def __init__(self, spec: MirrorSpec, store: Store,
                 simulate: Callable[[float, float], tuple[float, float]] | None = None,
                 cold_start: tuple[float, float] = (1.0, 1.0),
                 w_steps: tuple[float, float] = (0.5, 0.5),
                 l_steps: tuple[float, float] = (0.25, 0.25),
                 max_rounds: int = 6):
        self.spec = spec
        self.store = store
        self.simulate = simulate or (lambda w, l: simulate_mirror(spec, w, l))
        self.cold_start = cold_start
        self.w_steps = w_steps       # (coarse first step, fine first step), um
        self.l_steps = l_steps
        self.max_rounds = max_rounds
        self.simulations = 0
        self.trace: list[TracePoint] = []

    # One point, from the store when it holds it, else simulated and stored.
    def measure(self, w_um: float, l_um: float) -> tuple[float, float]:
        w_um, l_um = snap(w_um, RESOLUTION_UM), snap(l_um, RESOLUTION_UM)
        key = self.spec.circuit_key()
        rec = self.store.get(key, self.spec.ib_a, w_um, l_um)
        if rec is not None:
            self.trace.append(TracePoint(w_um, l_um, rec.ro_ohm, rec.vomin_v, False))
            return rec.ro_ohm, rec.vomin_v
        try:
            ro, vomin = self.simulate(w_um, l_um)
        except OutOfSaturation:
            # Stored as Ro = 0 and Vomin = the read point: "too small a W" to the search, and
            # never a store hit or a nearest point.
            ro, vomin = 0.0, self.spec.v_ro_v
        self.simulations += 1
        self.store.add(Record(key, self.spec.ib_a, w_um, l_um, ro, vomin))
        self.trace.append(TracePoint(w_um, l_um, ro, vomin, True))
        return ro, vomin

    def _met(self, ro: float, vomin: float, t: MirrorTarget) -> bool:
        return in_band(ro, t.ro_ohm, t.margin) and in_band(vomin, t.vomin_v, t.margin)

    def _start(self, t: MirrorTarget) -> tuple[tuple[float, float], str, Record | None]:
        key = self.spec.circuit_key()
        hits = [r for r in self.store.records(key)
                if abs(r.ib_a / self.spec.ib_a - 1.0) < 1e-6 and self._met(r.ro_ohm, r.vomin_v, t)]
        if hits:
            best = min(hits, key=lambda r: abs(r.ro_ohm / t.ro_ohm - 1)
                       + abs(r.vomin_v / t.vomin_v - 1))
            return (best.w_um, best.l_um), "store hit", best
        near = self.store.nearest(key, self.spec.ib_a, t.ro_ohm, t.vomin_v)
        if near is not None:
            # Same current density at another Ib: scale W with the current.
            w = snap(max(self.spec.w_min_um, near.w_um * self.spec.ib_a / near.ib_a), RESOLUTION_UM)
            return (w, near.l_um), "nearest stored point", None
        return self.cold_start, "cold start", None

    def generate(self, target: MirrorTarget) -> MirrorResult:
        if not (0.0 < target.vomin_v < self.spec.v_ro_v - 0.05):
            raise ValueError(f"the Vomin target must lie below the Ro read point less 50 mV "
                             f"({self.spec.v_ro_v - 0.05:g} V)")
        self.simulations = 0
        self.trace = []
        (w, l), start_from, hit = self._start(target)
        result = MirrorResult(self.spec, target, w, l, 0.0, 0.0, 0, (w, l), start_from)
        if hit is not None:
            result.ro_ohm, result.vomin_v = hit.ro_ohm, hit.vomin_v
            return result
        sp = self.spec
        for _ in range(self.max_rounds):
            ro, vomin = self.measure(w, l)
            if self._met(ro, vomin, target):
                break
            if not in_band(vomin, target.vomin_v, target.margin):
                l_fixed = l
                res = self._search("W", lambda x: self.measure(x, l_fixed)[1], target.vomin_v,
                                   w, rising=False, steps=self.w_steps,
                                   lo=sp.w_min_um, hi=W_MAX_UM, margin=target.margin)
                result.searches.append(("W", res))
                w = res.x
                ro, vomin = self.measure(w, l)
            if not in_band(ro, target.ro_ohm, target.margin):
                ratio = w / l
                l_lo = max(sp.l_min_um, sp.w_min_um / ratio)
                l_hi = min(L_MAX_UM, W_MAX_UM / ratio)
                res = self._search("L", lambda x: self.measure(ratio * x, x)[0], target.ro_ohm,
                                   l, rising=True, steps=self.l_steps, lo=l_lo, hi=l_hi,
                                   margin=target.margin)
                result.searches.append(("L", res))
                l = res.x
                w = snap(ratio * l, RESOLUTION_UM)
        else:
            ro, vomin = self.measure(w, l)
            if not self._met(ro, vomin, target):
                raise MirrorError(f"{sp.device} at {sp.ib_a:.3g} A: no size meets Ro "
                                  f"{target.ro_ohm:.4g} ohm and Vomin {target.vomin_v:.4g} V "
                                  f"within {self.max_rounds} rounds (last W={w:g} L={l:g}: "
                                  f"Ro {ro:.4g}, Vomin {vomin:.4g})")
        result.w_um, result.l_um, result.ro_ohm, result.vomin_v = w, l, ro, vomin
        result.simulations = self.simulations
        result.trace = list(self.trace)
        return result

    def _search(self, var, f, target, x0, *, rising, steps, lo, hi, margin):
        try:
            return search(f, target, x0, rising=rising, margin=margin, coarse_step=steps[0],
                          fine_step=steps[1], resolution=RESOLUTION_UM, x_min=lo, x_max=hi)
        except SearchError as exc:
            raise MirrorError(f"{self.spec.device} at {self.spec.ib_a:.3g} A, search on {var}: "
                              f"{exc}") from exc


def size_mirror(spec: MirrorSpec, target: MirrorTarget, store: Store, **kw) -> MirrorResult:
    """Convenience: one generator run."""
    return MirrorGenerator(spec, store, **kw).generate(target)


__all__ = ["MirrorSpec", "MirrorTarget", "MirrorResult", "MirrorGenerator", "MirrorError",
           "OutOfSaturation", "mirror_deck", "simulate_mirror", "size_mirror", "NgspiceError"]
