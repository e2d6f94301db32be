"""Tests of the model's equations (each against a signal with a known answer, tight enough to catch
a factor of 2 or a swapped sign) and of its readers (a missing or garbled block-run output fails).
Hand-written; no simulator is run here."""
import math

import numpy as np
import pytest

from model import equations as eq
from model import netlist, runs


# ---- small signal

def test_two_stage_poles_match_the_formulas():
    gm1, R1, C1, Cc, Rz, Gm2, RL, CL = 100e-6, 10e6, 1e-12, 2e-12, 1e3, 2e-3, 10e3, 5e-12
    a0, p1, p2, z = eq.two_stage_poles(gm1, R1, C1, Cc, Rz, Gm2, RL, CL)
    assert a0 == pytest.approx(100e-6 * 10e6 * 2e-3 * 10e3)            # 2e4
    assert p1 == pytest.approx(1 / (10e6 * 2e-3 * 10e3 * 2e-12))        # 2500 rad/s
    assert p2 == pytest.approx(2e-3 * 2e-12 / (1e-12 * 5e-12 + 2e-12 * 6e-12))
    assert z == pytest.approx(1 / (2e-12 * (500 - 1e3)))                 # Rz > 1/Gm2: left half plane
    assert z < 0


def test_open_loop_gain_single_pole_known_points():
    # A0 = 1000, p1 = 2 pi 1 kHz, others far away: |A| = 1000/sqrt(2) at 1 kHz, phase -45 deg
    w1 = 2 * math.pi * 1e3
    a = eq.open_loop_gain(1e3, 1000, w1, 1e15, 1e18)
    assert abs(a) == pytest.approx(1000 / math.sqrt(2), rel=1e-6)
    assert math.degrees(np.angle(a)) == pytest.approx(-45, abs=1e-3)
    # a right-half-plane zero adds phase lag, a left-half-plane zero phase lead
    rhp = eq.open_loop_gain(1e6, 1, 1e15, 1e15, 2 * math.pi * 1e6)
    lhp = eq.open_loop_gain(1e6, 1, 1e15, 1e15, -2 * math.pi * 1e6)
    assert math.degrees(np.angle(rhp)) == pytest.approx(-45, abs=1e-3)
    assert math.degrees(np.angle(lhp)) == pytest.approx(45, abs=1e-3)


def test_unity_gain_frequency_and_phase_margin_of_an_integrator():
    # A0 = 1e5 with p1 = 2 pi 10 Hz: fu = 1 MHz; a second pole at fu gives PM = 45 deg
    fu = eq.unity_gain_frequency(1e5, 2 * math.pi * 10, 1e15, 1e18)
    assert fu == pytest.approx(1e6, rel=1e-3)
    pm = eq.phase_margin_deg(1e5, 2 * math.pi * 10, 2 * math.pi * 1e6 * math.sqrt(2) * 10, 1e18)
    assert 80 < pm < 90
    # |A| = 1 where w = p2 when p2 = a0 p1 / sqrt(2): the second pole then takes 45 deg
    pm45 = eq.phase_margin_deg(1e5, 2 * math.pi * 10, 2 * math.pi * 1e6 / math.sqrt(2), 1e18)
    assert pm45 == pytest.approx(45, abs=0.01)


def test_unity_gain_frequency_without_crossing_fails():
    with pytest.raises(ValueError):
        eq.unity_gain_frequency(0.5, 1.0, 1e3, 1e9)


# ---- large signal

def test_slew_rate():
    assert eq.slew_rate(20e-6, 2e-12) == pytest.approx(10e6)     # 10 V/us


def test_clipping_limits_of_a_linear_stage():
    # the stage can source 100 uA minus 1 mA/V above 1.7 V, and sink alike below 0.1 V; load 10 kOhm
    # to 0.9 V: the high limit is where 100u - (v - 1.7)1m ... meets (v - 0.9)/10k
    vo = np.linspace(0, 1.8, 1801)
    source = np.where(vo < 1.7, 100e-6, 100e-6 - (vo - 1.7) * 1e-3)
    sink = np.where(vo > 0.1, 100e-6, 100e-6 - (0.1 - vo) * 1e-3)
    low, high = eq.clipping_limits(vo, source, sink, 0.9, 10e3)
    # high: 100u - (v-1.7)1e-3 = (v-0.9)/1e4 -> 1e-4 + 1.7e-3 + 0.9e-4 = v (1e-3 + 1e-4) -> v = 1.7182
    assert high == pytest.approx(1.89e-3 / 1.1e-3, abs=2e-3)
    # low, by symmetry about 0.9 V
    assert low == pytest.approx(1.8 - 1.89e-3 / 1.1e-3, abs=2e-3)


def test_systematic_offset_is_the_zero_of_the_transfer():
    vin = np.linspace(-0.1, 0.1, 201)
    i1 = 20e-6 * np.tanh((vin - 0.003) / 0.05)
    assert eq.systematic_offset(vin, i1) == pytest.approx(0.003, abs=2e-4)


# ---- noise

def test_thermal_noise_density():
    # 1 kOhm at 27 C: 4.07 nV/sqrt(Hz)
    assert eq.thermal_noise_density(1e3, 27) == pytest.approx(4.07e-9, rel=2e-3)


def test_integrated_noise_of_a_flat_density_through_a_single_pole_buffer():
    # en flat at 10 nV/sqrt(Hz); the buffer of an integrator A = wu/s is a single pole at fu = 1 MHz,
    # whose noise bandwidth is pi/2 fu
    f = np.logspace(0, 10, 20001)
    en = np.full_like(f, 10e-9)
    a0, p1 = 1e6, 2 * math.pi * 1.0        # fu = a0 p1 / 2 pi = 1 MHz
    vn = eq.integrated_noise(f, en, a0, p1, 1e18, 1e20)
    assert vn == pytest.approx(10e-9 * math.sqrt(math.pi / 2 * 1e6), rel=0.02)


# ---- distortion

def test_buffer_thd_of_a_linear_stage_is_nil_and_of_a_square_law_known():
    vg = np.linspace(0, 1.8, 1801)
    linear = -(vg - 0.9) * 2e-3
    thd_lin = eq.buffer_thd(0.5, 0.9, 1e3, 10e3, 0, vg, linear, 100e-6, 1e6, 1e-12, 2e-12)
    assert thd_lin < 1e-9
    # F = -(vg - 0.9) 2m - (vg - 0.9)^2 4m (one-to-one above vg = 0.65 V): a small second harmonic in vg
    vg = np.linspace(0.7, 1.1, 4001)
    square = -(vg - 0.9) * 2e-3 - (vg - 0.9) ** 2 * 4e-3
    thd_sq = eq.buffer_thd(0.1, 0.9, 1e3, 10e3, 0, vg, square, 100e-6, 1e6, 0.0, 0.0)
    # i = 10 uA sin: vg ~ -i/2m - (4m/2m)(i/2m)^2 ... second harmonic of vg: (4m/2m^3)(10u)^2/2 = 2.5e-5 V
    # error at 2 kHz: 2.5e-5 / (R1 gm1) = 2.5e-5/100 = 2.5e-7; over 0.1 V: 2.5e-6
    assert thd_sq == pytest.approx(2.5e-6, rel=0.1)


def test_buffer_thd_fails_on_a_curve_that_folds_back():
    vg = np.linspace(0, 1.8, 1801)
    folded = -(vg - 0.9) * 2e-3 - (vg - 0.9) ** 2 * 4e-3      # turns at vg = 0.65 V
    with pytest.raises(ValueError, match="monotonic"):
        eq.buffer_thd(0.5, 0.9, 1e3, 10e3, 0, vg, folded, 100e-6, 1e6, 0, 0)


def test_buffer_thd_fails_beyond_the_curve():
    vg = np.linspace(0, 1.8, 11)
    small = -(vg - 0.9) * 1e-6
    with pytest.raises(ValueError):
        eq.buffer_thd(0.5, 0.9, 1e3, 10e3, 0, vg, small, 100e-6, 1e6, 0, 0)


# ---- wake-up

def test_bias_excess_counts_only_after_the_first_reach():
    t = np.arange(6.0)
    x = np.array([0.0, 0.5, 1.2, 1.1, 1.05, 1.0])
    assert list(eq.bias_excess(t, x)) == pytest.approx([0, 0, 0.2, 0.1, 0.05, 0.0])


def test_first_stage_current_takes_each_side_its_own_capability():
    vin = np.linspace(-0.2, 0.2, 41)
    i1 = 20e-6 * np.tanh(vin / 0.05)
    assert eq.first_stage_current(0.2, 10e-6, 3e-6, vin, i1) == pytest.approx(10e-6, rel=1e-3)
    assert eq.first_stage_current(-0.2, 10e-6, 3e-6, vin, i1) == pytest.approx(-3e-6, rel=1e-3)
    assert eq.first_stage_current(0.0, 10e-6, 3e-6, vin, i1) == pytest.approx(0.0, abs=1e-12)


def test_settling_time_is_the_last_exit_from_the_band():
    t = np.linspace(0, 10, 1001)
    v = 0.5 + 0.01 * np.exp(-t)            # leaves 0.5 +- 1 mV for good at ln(10) = 2.3026
    assert eq.settling_time(t, v, 0.5, 1e-3) == pytest.approx(math.log(10), abs=0.01)
    v2 = 0.5 - 0.01 * np.exp(-t)           # the same from below
    assert eq.settling_time(t, v2, 0.5, 1e-3) == pytest.approx(math.log(10), abs=0.01)
    assert eq.settling_time(t, 0.5 + 0.01 + 0 * t, 0.5, 1e-3) is None


def _wake_params(**over):
    vin = np.linspace(-0.3, 0.3, 601)
    tb = np.linspace(0, 5e-6, 5001)
    vg = np.linspace(0, 1.8, 1801)
    p = dict(t_bias=tb, x_bias=np.ones_like(tb), c_pos=np.full_like(tb, 20e-6),
             c_neg=np.full_like(tb, 20e-6), ab_on=np.ones_like(tb), t_rel=0.0,
             vin_table=vin, i1_table=20e-6 * np.tanh(vin / 0.05), vg_table=vg,
             iout_table=-(vg - 0.9) * 2e-3, C1=0.5e-12, R1=10e6, vg_q=0.9, Cc=2e-12, Rz=1e3,
             CL=5e-12, RL=1e12, vmid=0.9, v_inp=0.5, K=0.0, vo0=0.9, v_held=0.0, vg0=0.9)
    p.update(over)
    return p


def test_wake_transient_slews_at_the_first_stage_current_over_cc():
    # OUT starts 0.4 V above INP: the first stage is saturated at 20 uA, so OUT falls at
    # I/Cc = 10 V/us (not 20, not 5) until it nears 0.5 V, then settles there
    t, vo = eq.wake_transient(_wake_params(), 0.2e-6, dt=0.05e-9)
    k1, k2 = np.searchsorted(t, 10e-9), np.searchsorted(t, 20e-9)
    rate = (vo[k1] - vo[k2]) / (t[k2] - t[k1])
    assert rate == pytest.approx(10e6, rel=0.1)
    assert vo[-1] == pytest.approx(0.5, abs=2e-4)


def test_wake_transient_follows_the_bias_excess_with_its_sign():
    tb = np.linspace(0, 5e-6, 5001)
    x = 1 + 0.02 * np.exp(-tb / 0.2e-6)
    x[0] = 1.0
    t, vo = eq.wake_transient(_wake_params(x_bias=x, K=0.05, vo0=0.5), 1e-6, dt=0.1e-9)
    k = np.searchsorted(t, 0.4e-6)
    excess = 0.02 * math.exp(-2)
    assert vo[k] - 0.5 == pytest.approx(0.05 * excess, rel=0.1)     # + K eps, not - K eps


# ---- readers

def test_read_record_reads_named_columns(tmp_path):
    f = tmp_path / "r.txt"
    f.write_text(" time  ib  i1\n 0 1 2\n 1 3 4\n 2 5 6\n 3 7 8\n")
    r = runs.read_record(f, ("time", "i1"))
    assert list(r["i1"]) == [2, 4, 6, 8]


@pytest.mark.parametrize("text, what", [
    (" time  ib\n 0 1\n 1 2\n 2 3\n 3 4\n", "no column"),
    (" time  i1\n 0 1\n 1 x\n 2 3\n 3 4\n", "not a number"),
    (" time  i1\n 0 1\n 1\n 2 3\n 3 4\n", "fields"),
    (" time  i1\n 0 1\n", "rows"),
    (" time  i1\n 0 1\n 1 nan\n 2 3\n 3 4\n", "not finite"),
    (" time  i1\n 0 1\n 2 2\n 1 3\n 3 4\n", "backwards"),
])
def test_read_record_fails_on_garbled_output(tmp_path, text, what):
    f = tmp_path / "r.txt"
    f.write_text(text)
    with pytest.raises(runs.RunError, match=what):
        runs.read_record(f, ("time", "i1"))


def test_read_record_fails_when_missing(tmp_path):
    with pytest.raises(runs.RunError, match="no such file"):
        runs.read_record(tmp_path / "none.txt", ("time",))


FLAT = """.subckt sciburst VDD VSS INP INN OUT PD
X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1
Cw0 gp VSS 1e-15
Cw1 gn xsum_mb 2e-15
Cw2 OUT xout_cp 3e-15
Cw3 xout_cn VDD 4e-15
Cw4 xout_co VSS 5e-15
.ends
"""


def test_extracted_caps_maps_magic_names_to_the_decks():
    caps = runs.extracted_caps(FLAT)
    assert ("gp", "0", 1e-15) in caps
    assert ("gn", "xsum.mb", 2e-15) in caps
    assert ("out", "xout.cp", 3e-15) in caps
    lines = runs.parasitics_lines(caps, ("xbias", "xin", "xpdsw"), ("out",))
    # the summing leaf is absent: its end goes to ground; OUT is absent too
    assert "gn 0 2e-15" in lines and "xout" not in lines


@pytest.mark.parametrize("text", [FLAT.replace("Cw0 gp VSS 1e-15\n", ""),
                                  FLAT.replace("1e-15", "1e-1x"), "no cell here"])
def test_extracted_caps_fails_without_the_extraction(text):
    with pytest.raises(runs.RunError):
        runs.extracted_caps(text)


def test_fill_fails_on_a_placeholder_left():
    with pytest.raises(runs.RunError, match="RSH"):
        runs.fill("a @HEADER@ b @RSH@", {"HEADER": "h"})


def test_crossing_interpolates_and_reports_none():
    x = np.linspace(0, 1, 11)
    assert eq.crossing(x, x, 0.55) == pytest.approx(0.55)
    assert eq.crossing(x, 1 - x, 0.25, after=0.3) == pytest.approx(0.75)
    assert eq.crossing(x, x, 2.0) is None


def test_compensation_sizes_from_the_output_leaf():
    text = (".subckt output VDD VSS gp gn OUT pdl pdlb\nXRZP rp gp VSS sky130_fd_pr__res_high_po_0p69 L=11\n"
            "XRZN rn gn VSS sky130_fd_pr__res_high_po_0p69 L=27\n"
            "XCCP cp OUT sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1\n"
            "XCCN cn OUT sky130_fd_pr__cap_mim_m3_1 W=20\n+ L=19 MF=1\n.ends\n")
    s = netlist.compensation_sizes(text)
    assert s == {"RZP_L": 11, "RZN_L": 27, "CCP_W": 20, "CCP_L": 20, "CCN_W": 20, "CCN_L": 19}
    with pytest.raises(ValueError):
        netlist.compensation_sizes(text.replace("XRZN", "XRZQ"))


def test_wake_transient_holds_the_stage_within_its_clipping():
    # the drive starts far up its curve (a large sink); the stage can sink nothing below 0.6 V, so
    # OUT stops there; free, it falls below 0.3 V
    vo = np.linspace(0, 1.8, 181)
    p = _wake_params(vg0=1.4, v_held=0.5, c_pos=np.zeros(5001), c_neg=np.zeros(5001),
                     clip_vo=vo, clip_source=np.full_like(vo, 1e-3),
                     clip_sink=np.where(vo > 0.6, 1e-3, 0.0))
    t, out = eq.wake_transient(p, 0.3e-6, dt=0.05e-9)
    assert out.min() > 0.58
    p_free = _wake_params(vg0=1.4, v_held=0.5, c_pos=np.zeros(5001), c_neg=np.zeros(5001))
    t, out_free = eq.wake_transient(p_free, 0.3e-6, dt=0.05e-9)
    assert out_free.min() < 0.3
