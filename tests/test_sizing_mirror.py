"""Tests of the sizing tool's mirror generator and store. All but the last use a known square-law
stand-in for the test circuit; the last runs ngspice once on a small mirror and says so."""
import json
import math
import time
import warnings

import pytest

from sizing.mirror import (MirrorError, MirrorGenerator, MirrorSpec, MirrorTarget,
                           OutOfSaturation, mirror_deck, simulate_mirror)
from sizing.ngspice import NgspiceError
from sizing.search import in_band
from sizing.store import Record, Store

K_PRIME = 200e-6      # A/V^2, stand-in process
VA_PER_UM = 5.0       # V of Early voltage per um of L


def square_law(ib):
    """(W, L) -> (Ro, Vomin) of a square-law mirror with L-dependent Early voltage; Vomin has a
    small L term and Ro a small overdrive term, so moving one variable nudges both figures."""
    def f(w, l):
        vov = math.sqrt(2.0 * ib / (K_PRIME * w / l))
        ro = VA_PER_UM * l / ib * (1.0 + 0.5 * vov)
        vomin = 0.78 * vov * (1.0 + 0.05 / l)
        return ro, vomin
    return f


class Counting:
    def __init__(self, f):
        self.f, self.calls = f, []

    def __call__(self, w, l):
        self.calls.append((w, l))
        return self.f(w, l)


def distance(rec, target, ib):
    """The store's nearness, written out: logs of Ro and Ib, relative Vomin."""
    if rec.ro_ohm <= 0:
        return math.inf
    return math.sqrt(math.log(rec.ro_ohm / target.ro_ohm) ** 2
                     + ((rec.vomin_v - target.vomin_v) / target.vomin_v) ** 2
                     + math.log(rec.ib_a / ib) ** 2)


SPEC = MirrorSpec("nfet_01v8", 30e-6)
TARGET = MirrorTarget(ro_ohm=400e3, vomin_v=0.2)


def test_generator_meets_both_targets(tmp_path):
    sim = Counting(square_law(SPEC.ib_a))
    res = MirrorGenerator(SPEC, Store(tmp_path), simulate=sim).generate(TARGET)
    assert in_band(res.ro_ohm, 400e3, 0.05) and in_band(res.vomin_v, 0.2, 0.05)
    assert (res.ro_ohm, res.vomin_v) == square_law(SPEC.ib_a)(res.w_um, res.l_um)
    assert res.simulations == len(sim.calls) == len(set(sim.calls))   # no point simulated twice
    assert res.start_from == "cold start"
    assert {v for v, _ in res.searches} == {"W", "L"}
    assert res.w_um == round(res.w_um, 2) and res.l_um == round(res.l_um, 2)


def test_repeat_run_is_a_store_hit_with_no_simulation(tmp_path):
    first = MirrorGenerator(SPEC, Store(tmp_path), simulate=Counting(square_law(SPEC.ib_a)))
    a = first.generate(TARGET)
    sim = Counting(square_law(SPEC.ib_a))
    b = MirrorGenerator(SPEC, Store(tmp_path), simulate=sim).generate(TARGET)   # reloaded
    assert b.simulations == 0 and sim.calls == []
    assert b.start_from == "store hit"
    assert (b.w_um, b.l_um, b.ro_ohm, b.vomin_v) == (a.w_um, a.l_um, a.ro_ohm, a.vomin_v)


def test_nearby_target_starts_from_nearest_stored_point(tmp_path):
    cold = MirrorGenerator(SPEC, Store(tmp_path), simulate=Counting(square_law(SPEC.ib_a)))
    a = cold.generate(TARGET)
    near = MirrorTarget(ro_ohm=470e3, vomin_v=0.2)      # outside the first run's band
    sim = Counting(square_law(SPEC.ib_a))
    gen = MirrorGenerator(SPEC, Store(tmp_path), simulate=sim)
    b = gen.generate(near)
    assert b.start_from == "nearest stored point"
    nearest = min(cold.store.records(), key=lambda r: distance(r, near, SPEC.ib_a))
    assert b.start == (nearest.w_um, nearest.l_um)
    assert (b.trace[0].w_um, b.trace[0].l_um) == b.start
    assert b.trace[0].simulated is False                  # the start point itself is stored
    assert in_band(b.ro_ohm, 470e3, 0.05) and in_band(b.vomin_v, 0.2, 0.05)
    # reuse pays: fewer simulations than the same target from a cold start in an empty store
    fresh = MirrorGenerator(SPEC, Store(tmp_path / "empty"),
                            simulate=Counting(square_law(SPEC.ib_a))).generate(near)
    assert 0 < b.simulations < fresh.simulations


def test_other_current_starts_from_scaled_width(tmp_path):
    store = Store(tmp_path)
    a = MirrorGenerator(SPEC, store, simulate=square_law(SPEC.ib_a)).generate(TARGET)
    spec2 = MirrorSpec("nfet_01v8", 15e-6)
    nearest = min(store.records(SPEC.circuit_key()),
                  key=lambda r: distance(r, MirrorTarget(800e3, 0.2), 15e-6))
    assert nearest.ib_a == 30e-6 and len(store.records()) == a.simulations
    gen = MirrorGenerator(spec2, store, simulate=square_law(15e-6))
    b = gen.generate(MirrorTarget(ro_ohm=800e3, vomin_v=0.2))
    assert b.start_from == "nearest stored point"
    assert b.start == (round(nearest.w_um / 2, 2), nearest.l_um)   # same current density


def test_store_keeps_conditions_apart(tmp_path):
    store = Store(tmp_path)
    MirrorGenerator(SPEC, store, simulate=square_law(SPEC.ib_a)).generate(TARGET)
    hot = MirrorSpec("nfet_01v8", 30e-6, temp_c=85.0)
    res = MirrorGenerator(hot, store, simulate=square_law(SPEC.ib_a)).generate(TARGET)
    assert res.start_from == "cold start" and res.simulations > 0


def test_store_file_round_trip_and_bad_file(tmp_path):
    store = Store(tmp_path)
    store.add(Record("c", 1e-5, 2.0, 1.0, 1e5, 0.2))
    data = json.loads((tmp_path / "mirrors.json").read_text())
    assert data["format"] == 1 and len(data["records"]) == 1
    again = Store(tmp_path)
    assert again.get("c", 1e-5, 2.0, 1.0) == Record("c", 1e-5, 2.0, 1.0, 1e5, 0.2)
    assert again.get("c", 1e-5, 2.0, 1.01) is None
    (tmp_path / "mirrors.json").write_text("{not json")
    with pytest.raises(ValueError, match="not valid JSON"):
        Store(tmp_path)


def test_out_of_saturation_points_steer_the_search(tmp_path):
    base = square_law(SPEC.ib_a)

    def sim(w, l):
        ro, vomin = base(w, l)
        if vomin >= SPEC.v_ro_v - 0.05:
            raise OutOfSaturation("stand-in: not saturated")
        return ro, vomin

    res = MirrorGenerator(SPEC, Store(tmp_path), simulate=sim,
                          cold_start=(0.5, 2.0)).generate(TARGET)
    assert in_band(res.ro_ohm, 400e3, 0.05) and in_band(res.vomin_v, 0.2, 0.05)
    assert res.trace[0].ro_ohm == 0.0 and res.trace[0].vomin_v == SPEC.v_ro_v


def test_unreachable_target_raises(tmp_path):
    gen = MirrorGenerator(SPEC, Store(tmp_path), simulate=square_law(SPEC.ib_a))
    with pytest.raises(MirrorError):
        gen.generate(MirrorTarget(ro_ohm=1e12, vomin_v=0.2))   # needs L far beyond 20 um


def test_vomin_target_above_read_point_rejected(tmp_path):
    gen = MirrorGenerator(SPEC, Store(tmp_path), simulate=square_law(SPEC.ib_a))
    with pytest.raises(ValueError):
        gen.generate(MirrorTarget(ro_ohm=4e5, vomin_v=0.38))


def test_deck_repeats_instances_and_runs_one_thread():
    deck = mirror_deck(MirrorSpec("pfet_01v8_lvt", 20e-6, copies=4), 4.0, 2.0)
    lines = deck.splitlines()
    assert sum(ln.startswith("XMOUT") for ln in lines) == 4
    assert sum(ln.startswith("XMIN") for ln in lines) == 4
    assert all(" m=" not in ln.lower() for ln in lines)
    assert "set num_threads=1" in lines
    assert "Vh vdd o 0.4" in lines             # PMOS: headroom measured from VDD
    assert "sky130_fd_pr__pfet_01v8_lvt" in deck and "W=4 L=2" in deck
    nd = mirror_deck(SPEC, 12.0, 2.0)
    assert "Vh o 0 0.4" in nd.splitlines()     # NMOS: headroom measured from VSS


def fake_runner(figures):
    def run(deck, names):
        assert "set num_threads=1" in deck
        return {n: figures[n] for n in names}
    return run


def test_simulate_mirror_checks_its_figures():
    ok = dict(sz_ro_ohm=3e5, sz_vomin_v=0.18, sz_iout_a=30e-6)
    assert simulate_mirror(SPEC, 12, 2, runner=fake_runner(ok)) == (3e5, 0.18)
    with pytest.raises(OutOfSaturation):
        simulate_mirror(SPEC, 1, 1, runner=fake_runner(dict(ok, sz_iout_a=15e-6)))
    with pytest.raises(OutOfSaturation):
        simulate_mirror(SPEC, 1, 1, runner=fake_runner(dict(ok, sz_vomin_v=0.38)))
    with pytest.raises(MirrorError, match="test circuit"):
        simulate_mirror(SPEC, 1, 1, runner=fake_runner(dict(ok, sz_iout_a=60e-6)))
    with pytest.raises(MirrorError, match="not positive"):
        simulate_mirror(SPEC, 1, 1, runner=fake_runner(dict(ok, sz_ro_ohm=-1.0)))

    def failing(deck, names):
        raise NgspiceError("stand-in failure")
    with pytest.raises(NgspiceError):
        simulate_mirror(SPEC, 12, 2, runner=failing)


def test_real_ngspice_simple_mirror_once():
    """Runs ngspice once (about 4 s): nfet_01v8 W=12 L=2 at 30 uA, tt, 1.8 V, 27 C. Expected from
    a run of this same test circuit while writing it: Ro ~314 kOhm, Vomin ~0.179 V."""
    t0 = time.monotonic()
    ro, vomin = simulate_mirror(MirrorSpec("nfet_01v8", 30e-6), 12.0, 2.0)
    dt = time.monotonic() - t0
    warnings.warn(UserWarning(f"sizing: ran ngspice once on a simple mirror ({dt:.1f} s): "
                              f"Ro {ro / 1e3:.1f} kOhm, Vomin {vomin:.3f} V"))
    assert 250e3 < ro < 400e3
    assert 0.15 < vomin < 0.21
