"""Known answers of the sizing tool's first-cut equations, tight enough to catch a factor of 2, a
lost 2*pi or a swapped argument (no ngspice)."""
import math

import pytest

from sizing import equations as eq


def rel(a, b):
    return abs(a / b - 1.0)


def test_gm1_from_gb_and_cc():
    # GB 12 MHz, Cc 2 pF -> 2*pi*12e6*2e-12 = 150.80 uS
    assert rel(eq.gm1_s(gb_hz=12e6, cc_f=2e-12), 150.796e-6) < 1e-4
    assert rel(eq.ugf_hz(gm1_s=150.796e-6, cc_f=2e-12), 12e6) < 1e-4


def test_slew_rate():
    # 20 uA into 2 pF: 10 V/us; swapped arguments would give 1e-7
    assert rel(eq.slew_v_per_s(20e-6, 2e-12), 10e6) < 1e-12


def test_gm_out_minimum():
    # 2.2 * 150.8 uS * (5 pF + 0.5 pF) / 2 pF = 912.3 uS
    gm1 = eq.gm1_s(12e6, 2e-12)
    assert rel(eq.gm_out_min_s(gm1, 5e-12, 0.5e-12, 2e-12), 912.3e-6) < 1e-3
    # CL and Cc swapped would give 2.2 * gm1 * 2.5 / 5 = 0.5x: caught by the line above
    assert rel(eq.gm_out_min_s(gm1, 5e-12, 0.0, 2e-12), 829.4e-6) < 1e-3


def test_output_pole():
    # 1 mS into 5 pF: 1e-3 / (2 pi 5e-12) = 31.83 MHz
    assert rel(eq.output_pole_hz(1e-3, 5e-12, 0.0), 31.831e6) < 1e-4


def test_rz_zero_at_infinity_is_one_over_the_sides_gm():
    # gm = 1 mS -> 1 kOhm
    assert eq.rz_zero_at_infinity_ohm(1e-3) == pytest.approx(1000.0, rel=1e-12)
    # R2: each cap is driven by its own device: with gm_out = 1 mS split evenly the side's gm is
    # 0.5 mS and Rz is 2 kOhm, not the 1 kOhm that 1/gm_out would give.
    assert eq.rz_zero_at_infinity_ohm(1e-3 / 2) == pytest.approx(2000.0, rel=1e-12)


def test_zero_position_and_sign():
    gm, cc = 0.5e-3, 1e-12
    # Rz = 0: RHP zero at gm / (2 pi Cc) = 79.58 MHz (positive)
    assert rel(eq.zero_hz(gm, 0.0, cc), 79.577e6) < 1e-4
    # Rz = 1/gm: at infinity
    assert math.isinf(eq.zero_hz(gm, 2000.0, cc))
    # Rz = 3/gm: LHP (negative), at gm / (2 pi Cc * 2) = 39.79 MHz
    assert rel(eq.zero_hz(gm, 6000.0, cc), -39.789e6) < 1e-4


def test_rz_for_lhp_zero_round_trip():
    gm, cc, f = 0.5125e-3, 1e-12, 29.66e6
    rz = eq.rz_for_lhp_zero_ohm(gm, cc, f)
    # 1/gm + 1/(2 pi f Cc) = 1951.2 + 5366.0 = 7317 ohm
    assert rel(rz, 7317.2) < 1e-3
    assert rel(eq.zero_hz(gm, rz, cc), -f) < 1e-9


def test_plan_rule_and_resistor_less_switch():
    assert eq.rz_plan_ohm(1e-3) == pytest.approx(3500.0)
    assert eq.rz_plan_ohm(1e-3, k=4.0) == pytest.approx(4000.0)
    assert eq.ron_max_ohm(3500.0) == pytest.approx(350.0)
    # Rz_resistor = Rz_total - Ron (not plus; not swapped)
    assert eq.rz_resistor_ohm(3500.0, 350.0) == pytest.approx(3150.0)
    with pytest.raises(ValueError):
        eq.rz_resistor_ohm(350.0, 3500.0)


def test_gain_and_output_resistance():
    assert eq.db(10.0) == pytest.approx(20.0)
    assert eq.from_db(59.0) == pytest.approx(891.25, rel=1e-4)
    assert eq.first_stage_rout_ohm(1000.0, 100e-6) == pytest.approx(10e6)
    # A_casc / r_side = 50 / 10M = 5 uS, less 1 uS of the pair: 1/(4 uS) = 250 kOhm
    assert eq.sink_ro_needed_ohm(10e6, 50.0, 1e6) == pytest.approx(250e3)
    assert eq.source_ro_needed_ohm(10e6, 25.0) == pytest.approx(400e3)
    with pytest.raises(ValueError):
        eq.sink_ro_needed_ohm(10e6, 5.0, 1e6)   # the pair alone is below 10M / 5
    # (gm + gmb) / gds
    assert eq.cascode_gain(1e-3, 2e-4, 1e-5) == pytest.approx(120.0)


def test_side_split_symmetric_case_is_even():
    k, ro_n, ro_p = eq.side_ro_targets_ohm(1e6, 50.0, 50.0, 1e15, 10e-6, 10e-6)
    assert k == pytest.approx(2.0, rel=1e-6)
    assert ro_n == pytest.approx(40e3, rel=1e-6) and ro_p == pytest.approx(40e3, rel=1e-6)


@pytest.mark.parametrize("a_n,a_p,i_n,i_p", [(100.0, 25.0, 30e-6, 20e-6),
                                             (25.0, 100.0, 20e-6, 30e-6)])
def test_side_split_meets_r1_with_equal_early_voltage(a_n, a_p, i_n, i_p):
    r1, ro_pair = 5.9e6, 4.7e6
    k, ro_n, ro_p = eq.side_ro_targets_ohm(r1, a_n, a_p, ro_pair, i_n, i_p)
    r_n = a_n * (ro_n * ro_pair / (ro_n + ro_pair))
    r_p = a_p * ro_p
    assert rel(r_n * r_p / (r_n + r_p), r1) < 1e-6
    assert rel(ro_n * i_n, ro_p * i_p) < 1e-6
    # the side with the stronger cascode carries more of the resistance
    assert (r_n > r_p) == (a_n > a_p)


@pytest.mark.parametrize("fn,args", [(eq.gm1_s, (0.0, 2e-12)), (eq.slew_v_per_s, (20e-6, -1.0)),
                                     (eq.rz_zero_at_infinity_ohm, (0.0,)),
                                     (eq.gm_out_min_s, (1e-4, 5e-12, -1e-12, 2e-12))])
def test_bad_inputs_raise(fn, args):
    with pytest.raises(ValueError):
        fn(*args)
