"""Tests of the sizing tool's coarse/fine search on functions with known crossings (no ngspice)."""
import math

import pytest

from sizing.search import SearchError, in_band, search, snap


def test_known_crossing_square_root_of_two():
    calls = []

    def f(x):
        calls.append(x)
        return x * x

    res = search(f, 2.0, 0.2, rising=True)
    assert in_band(res.fx, 2.0, 0.05)
    assert 1.9 <= res.fx <= 2.1
    # A 5% band on x^2 is about 2.5% on x around sqrt(2).
    assert abs(res.x / math.sqrt(2.0) - 1.0) < 0.026
    assert len(calls) == len(res.probes)           # every evaluation recorded once


def test_steps_upward_when_target_is_above_start():
    res = search(lambda x: x * x, 2.0, 0.2, rising=True)
    coarse = [p for p in res.probes if p.phase == "coarse"]
    assert coarse and all(p.step > 0 for p in coarse)
    assert res.x > 0.2


def test_steps_downward_when_target_is_below_start():
    res = search(lambda x: x * x, 2.0, 4.0, rising=True)
    coarse = [p for p in res.probes if p.phase == "coarse"]
    assert coarse and all(p.step < 0 for p in coarse)
    assert in_band(res.fx, 2.0, 0.05) and res.x < 4.0


def test_falling_function_moves_the_other_way():
    # f falls with x: a target below f(x0) needs a larger x.
    res = search(lambda x: 10.0 - x, 3.0, 0.0, rising=False)
    assert res.probes[1].step > 0
    assert in_band(res.fx, 3.0, 0.05)
    assert 6.85 <= res.x <= 7.15


def test_coarse_step_grows_and_fine_step_shrinks():
    # x^3 = 2 with a tight band and a fine grid forces several reversals in the fine phase.
    res = search(lambda x: x ** 3, 2.0, 0.0, rising=True, margin=1e-4, resolution=1e-5,
                 coarse_step=0.1, fine_step=0.4)
    coarse = res.steps("coarse")
    fine = res.steps("fine")
    assert [round(s, 6) for s in coarse] == [0.1, 0.2, 0.4, 0.8]     # doubles while the sign holds
    assert fine and fine[0] < 1.0                                    # fine steps start under 1 um
    assert all(b <= a + 1e-12 for a, b in zip(fine, fine[1:]))       # never grow
    assert fine[-1] < fine[0] / 8                                    # and have shrunk
    assert in_band(res.fx, 2.0, 1e-4)
    assert abs(res.x - 2.0 ** (1 / 3)) < 1e-4
    # the phases come in order: start, coarse..., fine...
    phases = [p.phase for p in res.probes]
    assert phases[0] == "start" and phases.index("fine") > phases.index("coarse")
    assert "coarse" not in phases[phases.index("fine"):]


def test_fine_phase_starts_after_the_sign_change():
    res = search(lambda x: x, 5.0, 0.0, rising=True, coarse_step=1.0)
    # coarse: 1, 3, 7 (passed 5 between 3 and 7); then fine from 7 downward
    xs = [p.x for p in res.probes]
    assert xs[:4] == [0.0, 1.0, 3.0, 7.0]
    assert res.probes[4].phase == "fine" and res.probes[4].step < 0
    assert in_band(res.fx, 5.0, 0.05)


def test_start_inside_band_costs_one_evaluation():
    res = search(lambda x: x * x, 2.0, 1.41, rising=True)
    assert len(res.probes) == 1 and res.probes[0].phase == "start"


def test_resolution_grid():
    res = search(lambda x: x * x, 2.0, 0.2, rising=True)
    assert all(abs(p.x - snap(p.x, 0.01)) < 1e-9 for p in res.probes)
    assert all(abs(p.step) >= 0.01 - 1e-9 for p in res.probes[1:])


def test_target_beyond_bound_raises():
    with pytest.raises(SearchError, match="out of reach"):
        search(lambda x: x, 100.0, 1.0, rising=True, x_max=10.0)


def test_band_finer_than_grid_raises():
    # x^2 = 2 within 0.01% needs x to 1e-4: the 0.01 grid cannot hold it.
    with pytest.raises(SearchError, match="bracket"):
        search(lambda x: x * x, 2.0, 0.2, rising=True, margin=1e-4)


def test_non_finite_value_raises():
    with pytest.raises(SearchError, match="not finite"):
        search(lambda x: float("nan"), 2.0, 1.0, rising=True)


def test_probe_budget_raises():
    with pytest.raises(SearchError, match="evaluations"):
        search(lambda x: x, 1e6, 0.0, rising=True, max_probes=5)


def test_bad_arguments_rejected():
    with pytest.raises(ValueError):
        search(lambda x: x, 1.0, 0.0, rising=True, fine_step=1.0)   # fine step must be < 1 um
    with pytest.raises(ValueError):
        search(lambda x: x, 1.0, 0.0, rising=True, growth=1.0)      # coarse step must grow


def test_in_band_edges_and_negative_target():
    assert in_band(1.05, 1.0, 0.05) and in_band(0.95, 1.0, 0.05)
    assert not in_band(1.06, 1.0, 0.05) and not in_band(0.94, 1.0, 0.05)
    assert in_band(-1.04, -1.0, 0.05) and not in_band(-1.1, -1.0, 0.05)
