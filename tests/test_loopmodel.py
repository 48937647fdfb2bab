import math
from dataclasses import replace

import numpy as np
import pytest

from ldopy.loopmodel import (BASE, EA, FREQUENCIES, GATE, GB, GF, GK, NODES, SENSE, VOUT, LoopModelError,
                             LoopParameters, closed_loop_poles, discharge_share, loop_gain, loop_margins, nodal_matrices,
                             probe_runs, scheduled_share, shares, with_schedule)

# A quiet loop: the main path alone, every capacitance but C_L at 0, the fast paths idle. The
# DC gain is g_m1 R1 g_m2 R2 g_mp R_out = 10 x 10 x 10 and the only pole is 1 / (R_out C_L).
QUIET = dict(g_m1=1e-4, R1=1e5, C1=0.0, Cc2=0.0, Rf=0.0, g_m2=1e-4, R2=1e5, Cg=0.0, C_GD=0.0,
             g_mf=1e-4, g_mbf=0.0, g_dsf=0.0, Cc1=0.0, C_gb=0.0, g_is=1e-5, g_mb=1e-5, R_b=1e6, C0=0.0,
             a_f=1.0, g_mp=1e-2, R_out=1e3, C_L=10e-9, C_s=0.0)

# Near the drawn circuit at typ and 20 mA (rounded from an extraction), every part in use
FULL = dict(g_m1=5.7e-6, R1=1.08e7, C1=2.1e-14, Cc2=2.4e-11, Rf=5.1e3, g_m2=1.3e-5, R2=1.1e6, Cg=7.3e-12,
            C_GD=6.7e-13, g_mf=2.8e-4, g_mbf=5.4e-5, g_dsf=5.7e-6, Cc1=3.6e-12, C_gb=3.5e-14, g_is=1.2e-6,
            g_mb=1.7e-5, R_b=1.1e7, C0=6.4e-13, a_f=0.999, g_mp=9.3e-2, R_out=2.3e3, C_L=1.005e-10,
            C_s=7.8e-14)


def near(expected, rel=1e-9, abs=0.0):
    """pytest.approx without its default absolute tolerance of 1e-12, which would pass any picofarad."""
    return pytest.approx(expected, rel=rel, abs=abs)


def loop(**changes):
    return LoopParameters(**dict(QUIET, **changes))


def s_of(f):
    return 2j * math.pi * np.asarray(f)


# KNOWN ANSWERS OF THE NODAL MODEL

def test_single_pole_margin_and_crossover():
    p = loop()
    gain, pole = 1000.0, 1 / (p.R_out * p.C_L)
    unity = pole * math.sqrt(gain ** 2 - 1)
    found = loop_margins(p)
    assert found.phase_margin_deg == near(180 - math.degrees(math.atan(unity / pole)), abs=0.05)
    assert found.unity_hz == near(unity / (2 * math.pi), rel=0.01)
    assert found.gain_margin_db == math.inf


def test_single_pole_loop_gain_is_positive_at_dc():
    # a sign turned round anywhere in the main path would read -1000 here
    T = loop_gain([1e-3], loop())
    assert T[0] == near(1000.0, rel=1e-6)


def test_two_pole_margin_by_hand():
    p = loop(C1=0.1e-12)
    gain, pole1, pole2 = 1000.0, 1 / (p.R_out * p.C_L), 1 / (p.R1 * p.C1)
    # (1 + x / p1^2)(1 + x / p2^2) = A^2 with x = w^2
    a, b, c = 1 / (pole1 * pole2) ** 2, 1 / pole1 ** 2 + 1 / pole2 ** 2, 1 - gain ** 2
    w = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected = 180 - math.degrees(math.atan(w / pole1) + math.atan(w / pole2))
    assert 45 < expected < 60
    assert loop_margins(p).phase_margin_deg == near(expected, abs=0.3)


def test_pass_stage_with_c_gd_and_sense_load_matches_kcl():
    # Gate: v_g (1/R2 + s (Cg + C_GD)) - s C_GD v_o = i. Output: v_o (1/R_out + s (C_L + C_GD + C_s))
    # = (s C_GD - g_mp) v_g, with C_s of the sense side hanging on the output through the probe.
    # A right-half-plane zero at g_mp / C_GD; turned into a left-half-plane one it would differ.
    p = loop(C1=0.2e-12, Cg=5e-12, C_GD=2e-12, C_L=200e-12, C_s=3e-12, g_mp=2e-3)
    f = np.logspace(2, 9, 29)
    s = s_of(f)
    gate = 1 / p.R2 + s * (p.Cg + p.C_GD)
    out = 1 / p.R_out + s * (p.C_L + p.C_GD + p.C_s)
    vo_per_i = (s * p.C_GD - p.g_mp) / (gate * out - s * p.C_GD * (s * p.C_GD - p.g_mp))
    expected = p.g_m1 * p.R1 / (1 + s * p.R1 * p.C1) * p.g_m2 * -vo_per_i
    assert np.allclose(loop_gain(f, p), expected, rtol=1e-6, atol=0)


def test_mf_output_conductance_and_local_loop_at_dc():
    # Seen from the pass gate, Mf is a cascode over Is: g = g_is g_dsf / (g_is + G_mfb + g_dsf),
    # G_mfb = g_mf (1 + g_mb a_f R_b) + g_mbf as in Wang et al. (13). A local loop of the wrong
    # sign would make G_mfb = g_mf (1 - g_mb a_f R_b) + g_mbf.
    p = loop(g_mf=1e-4, g_mbf=2e-5, g_dsf=1e-5, g_is=1e-4, g_mb=2e-6, R_b=1e6, a_f=0.9, R2=1e6)
    g_mfb = p.g_mf * (1 + p.g_mb * p.a_f * p.R_b) + p.g_mbf
    g_out = p.g_is * p.g_dsf / (p.g_is + g_mfb + p.g_dsf)
    r_gate = 1 / (1 / p.R2 + g_out)
    assert r_gate < 0.5 * p.R2
    expected = p.g_m1 * p.R1 * p.g_m2 * r_gate * p.g_mp * p.R_out
    assert loop_gain([1e-3], p)[0] == near(expected, rel=1e-6)


def test_discharge_path_closed_loop_poles_by_hand():
    # Main path off, Cc1 and Mf alone. With vsense on vout, Y1 = s Cc1 G / (G + s Cc1) is drawn
    # from vout and G v_gb = Y1 v is pulled out of the gate, so (times G + s Cc1)
    # [(1/R_out + s C_L)(G + s Cc1) + s Cc1 G](1/R2 + s Cg) + g_mp R2 s Cc1 G / R2 = 0.
    p = loop(g_m1=0.0, Cc1=4e-12, Cg=5e-12, C_L=100e-12, g_mf=3e-4, g_mb=2e-6, R_b=5e5, a_f=0.95,
             g_is=0.0, R2=1e6, g_mp=2e-2, R_out=5e3)
    G = p.g_mf * (1 + p.g_mb * p.a_f * p.R_b)
    P = np.polynomial.Polynomial
    output, source, gate = P([1 / p.R_out, p.C_L]), P([G, p.Cc1]), P([1 / p.R2, p.Cg])
    characteristic = (output * source + P([0, p.Cc1 * G])) * gate + P([0, p.g_mp * p.Cc1 * G])
    expected = np.sort_complex(characteristic.roots())
    found = closed_loop_poles(p)
    assert len(found) == 3
    assert np.allclose(found, expected, rtol=1e-6)


def test_charge_path_closed_loop_poles_by_hand():
    # Main path with Cc2 in series with Rf, Y = N / D = s Cc2 / (1 + s Cc2 Rf). With vsense on
    # vout and E = (1/R1 + s C1) D + N, times E (1/R2 + s Cg):
    # (1/R_out + s C_L) E G2 + g_mp g_m2 (g_m1 D + N) + N (1/R1 + s C1 - g_m1) G2 = 0.
    p = loop(Cc2=20e-12, Rf=5e3, C1=0.05e-12, Cg=5e-12, C_L=100e-12, R1=1e7, g_m1=5e-6, R2=1e6,
             g_m2=1e-5, g_mp=5e-3, R_out=1e4)
    P = np.polynomial.Polynomial
    N, D = P([0, p.Cc2]), P([1, p.Cc2 * p.Rf])
    ea, G2, output = P([1 / p.R1, p.C1]), P([1 / p.R2, p.Cg]), P([1 / p.R_out, p.C_L])
    E = ea * D + N
    characteristic = output * E * G2 + p.g_mp * p.g_m2 * (p.g_m1 * D + N) + N * (ea - p.g_m1) * G2
    expected = np.sort_complex(characteristic.roots())
    found = closed_loop_poles(p)
    assert len(found) == 4
    assert np.allclose(found, expected, rtol=1e-6)


def test_sense_side_draws_cc1_cc2_and_c_s():
    # The current into the sense side in the voltage run, with the main path's g_m1 off so that ea
    # and gb are driven only through the capacitors: Cc1 into gb, where Mf and Is load it with
    # G_mfb + g_is + s C_gb (Wang et al. (16)), Cc2 in series with Rf into ea, and C_s to ground.
    # Any of the three ended on vout instead of vsense would drop out of this current.
    p = loop(g_m1=0.0, Cc1=4e-12, C_gb=0.1e-12, g_mf=3e-4, g_mbf=5e-5, g_mb=2e-6, R_b=5e5, a_f=0.95,
             g_is=2e-6, Cc2=20e-12, Rf=5e3, R1=1e7, C1=0.05e-12, C_s=0.3e-12, Cg=5e-12, C_GD=1e-12)
    f = np.logspace(2, 9, 29)
    s = s_of(f)
    g_mfb = p.g_mf * (1 + p.g_mb * p.a_f * p.R_b) + p.g_mbf
    gb = g_mfb + p.g_is + s * p.C_gb
    cc1 = s * p.Cc1 * gb / (gb + s * p.Cc1)
    series = s * p.Cc2 / (1 + s * p.Cc2 * p.Rf)
    ea = 1 / p.R1 + s * p.C1
    cc2 = series * ea / (ea + series)
    voltage_run, _ = probe_runs(f, p)
    assert np.allclose(voltage_run.ib / voltage_run.vb, s * p.C_s + cc1 + cc2, rtol=1e-6, atol=0)


def test_rf_of_zero_joins_cc2_to_ea():
    # Rf to 0 and Rf of a milliohm are the same circuit
    short = loop_gain(FREQUENCIES, loop(Cc2=20e-12, Rf=0.0))
    tiny = loop_gain(FREQUENCIES, loop(Cc2=20e-12, Rf=1e-3))
    assert np.allclose(short, tiny, rtol=1e-6)


def test_probe_runs_satisfy_the_probe():
    voltage_run, current_run = probe_runs(FREQUENCIES, LoopParameters(**FULL))
    assert np.allclose(voltage_run.vb - voltage_run.va, 1.0)
    assert np.allclose(voltage_run.ia, voltage_run.ib)
    assert np.allclose(current_run.vb, current_run.va)
    assert np.allclose(current_run.ib - current_run.ia, 1.0)


def test_full_loop_is_stable_and_agrees_with_its_poles():
    p = LoopParameters(**FULL)
    found = loop_margins(p)
    assert 30 < found.phase_margin_deg < 60
    assert np.all(closed_loop_poles(p).real < 0)
    # Cc1 large enough and the 20 mA loop rings: the margin falls and stays consistent with the poles
    bigger = loop_margins(replace(p, Cc1=30e-12)).phase_margin_deg
    assert bigger < found.phase_margin_deg


# PARAMETERS

def test_parameters_refuse_missing_unknown_and_garbled():
    with pytest.raises(LoopModelError, match="missing parameter: C_s"):
        LoopParameters.from_mapping({k: v for k, v in QUIET.items() if k != "C_s"})
    with pytest.raises(LoopModelError, match="unknown parameter: Cx"):
        LoopParameters.from_mapping(dict(QUIET, Cx=1.0))
    with pytest.raises(LoopModelError, match="g_mp is 'fast'"):
        LoopParameters.from_mapping(dict(QUIET, g_mp="fast"))
    assert LoopParameters.from_mapping(dict(QUIET, g_mp="2e-2")).g_mp == 2e-2


def test_shares_default_to_one_and_are_read_from_a_mapping():
    p = LoopParameters.from_mapping(QUIET)
    assert (p.s_g, p.s_d, p.s_c) == (1.0, 1.0, 1.0)
    assert LoopParameters.from_mapping(dict(QUIET, s_d="0.25")).s_d == 0.25
    with pytest.raises(LoopModelError, match="s_g is 'half'"):
        LoopParameters.from_mapping(dict(QUIET, s_g="half"))


@pytest.mark.parametrize("name, value", [("Cc1", -1e-12), ("g_mp", math.nan), ("R_out", math.inf),
                                         ("R2", 0.0), ("g_m1", True), ("C_L", None), ("s_d", 1.5),
                                         ("s_g", -0.1), ("s_c", math.nan), ("K_r", -7.6), ("tau_fp", math.inf),
                                         ("g_md", "2m")])
def test_parameters_refuse_bad_values(name, value):
    with pytest.raises(LoopModelError, match=name):
        loop(**{name: value})


# LOAD SCHEDULES

def test_schedule_by_hand():
    assert scheduled_share(0.0, 2e-3) == 1.0
    assert scheduled_share(2e-3, 2e-3) == near(0.5)
    assert scheduled_share(20e-3, 2e-3) == near(2 / 22)
    # above 20 mA the share stays at its 20 mA value instead of following 2 / 52
    assert scheduled_share(50e-3, 2e-3) == near(2 / 22)
    assert scheduled_share(10e-3, 2e-3, floor=0.5) == 0.5
    assert scheduled_share(0.0, 2e-3, ceiling=0.8) == 0.8
    assert scheduled_share(1e-3, 2e-3, floor=0.0) == near(2 / 3)


def test_main_path_turns_down_later_than_the_fast_paths():
    # at 1 mA the main path keeps 2/3 and the fast paths 0.3/1.3; knees swapped would give the reverse
    s_g, s_d = shares(1e-3)
    assert s_g == near(2 / 3) and s_d == near(0.3 / 1.3)
    assert shares(1e-3, I0=0.3e-3, I0d=2e-3) == (near(0.3 / 1.3), near(2 / 3))
    assert shares(30e-3) == (near(2 / 22), near(0.3 / 20.3))
    assert shares(0.0) == (1.0, 1.0)
    q = with_schedule(loop(), 1e-3)
    assert (q.s_g, q.s_d, q.s_c) == (near(2 / 3), near(0.3 / 1.3), near(0.3 / 1.3))
    assert q.g_m2 == loop().g_m2


@pytest.mark.parametrize("arguments, message", [
    ((-1e-3, 2e-3), "negative"), ((math.nan, 2e-3), "not a finite number"), (("1m", 2e-3), "not a finite number"),
    ((1e-3, 0.0), "above 0"), ((1e-3, 2e-3, 0.9, 0.8), "floor"), ((1e-3, 2e-3, None, 1.2), "ceiling"),
    ((1e-3, 2e-3, -0.1), "floor"), ((1e-3, 2e-3, "low"), "floor is 'low'"), ((1e-3, None), "knee is None")])
def test_schedule_refuses_bad_inputs(arguments, message):
    with pytest.raises(LoopModelError, match=message):
        scheduled_share(*arguments)


# SHARES OF THE PATHS

def test_main_path_share_halves_its_gain():
    # QUIET is the main path alone, so a share of 0.5 on it halves the loop gain at every frequency
    # and a share on either fast path changes nothing
    p = loop(C1=0.1e-12, Cg=2e-12)
    f = np.logspace(2, 8, 25)
    full = loop_gain(f, p)
    assert loop_gain([1e-3], replace(p, s_g=0.5, s_c=0.5))[0] == near(500.0, rel=1e-6)
    assert np.allclose(loop_gain(f, replace(p, s_g=0.5)), 0.5 * full, rtol=1e-9, atol=0)
    assert np.allclose(loop_gain(f, replace(p, s_d=0.5, s_c=0.5)), full, rtol=1e-9, atol=0)


def test_discharge_path_share_halves_its_gain():
    # Cc1 and Mf alone: the share scales what Mf passes to the gate, not the current Cc1 draws
    p = loop(g_m1=0.0, Cc1=4e-12, Cg=5e-12, C_L=100e-12, g_mf=3e-4, g_mb=2e-6, R_b=5e5, a_f=0.95,
             g_is=1e-6, R2=1e6, g_mp=2e-2, R_out=5e3)
    f = np.logspace(3, 8, 21)
    full = loop_gain(f, p)
    assert np.allclose(loop_gain(f, replace(p, s_d=0.5)), 0.5 * full, rtol=1e-9, atol=0)
    assert np.allclose(loop_gain(f, replace(p, s_g=0.5, s_c=0.5)), full, rtol=1e-9, atol=0)


def test_charge_path_share_halves_its_gain():
    # Cc2 into ea alone, so that all of v(ea) is the charge path's part
    p = loop(g_m1=0.0, Cc2=20e-12, Rf=5e3, C1=0.05e-12, Cg=5e-12, C_L=100e-12, R1=1e7, R2=1e6,
             g_m2=1e-5, g_mp=5e-3, R_out=1e4)
    f = np.logspace(3, 8, 21)
    full = loop_gain(f, p)
    assert np.allclose(loop_gain(f, replace(p, s_c=0.5)), 0.5 * full, rtol=1e-9, atol=0)
    assert np.allclose(loop_gain(f, replace(p, s_g=0.5)), full, rtol=1e-9, atol=0)


def test_discharge_share_closed_loop_poles_by_hand():
    # as the discharge path's case above, with s_d G v_gb pulled out of the gate:
    # [(1/R_out + s C_L)(G + s Cc1) + s Cc1 G](1/R2 + s Cg) + s_d g_mp s Cc1 G = 0
    p = loop(g_m1=0.0, Cc1=4e-12, Cg=5e-12, C_L=100e-12, g_mf=3e-4, g_mb=2e-6, R_b=5e5, a_f=0.95,
             g_is=0.0, R2=1e6, g_mp=2e-2, R_out=5e3, s_d=0.5)
    G = p.g_mf * (1 + p.g_mb * p.a_f * p.R_b)
    P = np.polynomial.Polynomial
    output, source, gate = P([1 / p.R_out, p.C_L]), P([G, p.Cc1]), P([1 / p.R2, p.Cg])
    characteristic = (output * source + P([0, p.Cc1 * G])) * gate + P([0, p.s_d * p.g_mp * p.Cc1 * G])
    found = closed_loop_poles(p)
    assert len(found) == 3
    assert np.allclose(found, np.sort_complex(characteristic.roots()), rtol=1e-6)
    assert not np.allclose(found, closed_loop_poles(replace(p, s_d=1.0)), rtol=1e-3)


@pytest.mark.parametrize("s_g, s_c", [(1.0, 0.5), (0.5, 1.0), (0.5, 0.5)])
def test_main_and_charge_shares_closed_loop_poles_by_hand(s_g, s_c):
    # As the charge path's case above. Mc3's current is g_m2 times the amplifier's part of v(ea),
    # a = g_m1 v / (1/R1 + s C1), at s_g and the rest at s_c, so that times (1/R1 + s C1):
    # out E ea G2 + g_mp g_m2 [s_g g_m1 E + s_c N (ea - g_m1)] + N (ea - g_m1) G2 ea = 0.
    # With equal shares ea divides out and one pole fewer is left.
    p = loop(Cc2=20e-12, Rf=5e3, C1=0.05e-12, Cg=5e-12, C_L=100e-12, R1=1e7, g_m1=5e-6, R2=1e6,
             g_m2=1e-5, g_mp=5e-3, R_out=1e4, s_g=s_g, s_c=s_c)
    P = np.polynomial.Polynomial
    N, D = P([0, p.Cc2]), P([1, p.Cc2 * p.Rf])
    ea, G2, output = P([1 / p.R1, p.C1]), P([1 / p.R2, p.Cg]), P([1 / p.R_out, p.C_L])
    E = ea * D + N
    characteristic = (output * E * ea * G2 + p.g_mp * p.g_m2 * (s_g * p.g_m1 * E + s_c * N * (ea - p.g_m1))
                      + N * (ea - p.g_m1) * G2 * ea)
    expected = np.sort_complex(characteristic.roots())
    if s_g == s_c:
        expected = np.sort_complex(expected[np.abs(expected + 1 / (p.R1 * p.C1)) > 1e-6 / (p.R1 * p.C1)])
    found = closed_loop_poles(p)
    assert len(found) == (4 if s_g == s_c else 5)
    assert len(nodal_matrices(p)[0]) == len(NODES) + (s_g != s_c)
    assert np.allclose(found, expected, rtol=1e-6)




# THE REDESIGNED CORE
# Each case holds some nodes with a fixture and reads the current it injects, (G + s C) v at a
# held node, against the same circuit solved by hand.

def held(p, f, fixed):
    """Node voltages with the nodes in fixed held, and the current the fixture injects into every node."""
    G, C = nodal_matrices(p)
    matrix = G + s_of(f) * C
    system = matrix.astype(complex)
    sources = np.zeros(len(G), complex)
    for node, value in fixed.items():
        system[node] = 0
        system[node, node] = 1
        sources[node] = value
    v = np.linalg.solve(system, sources)
    return v, matrix @ v


def into_gate(p, f, fixed):
    """Current that the paths push into the pass gate, held at 0 with vout."""
    _, injected = held(p, f, {**fixed, GATE: 0.0, VOUT: 0.0})
    return -injected[GATE]


FAST = dict(g_m1=0.0, g_fp=3e-5, g_fn=4e-5, tau_fp=2e-9, tau_fm=3e-9, tau_fn=1e-9, tau_ft=0.5e-9, tau_fz=0.3e-9,
            k_ft=0.9, tau_zp=0.4e-9)


def test_fast_pair_into_the_gate_by_hand():
    # the tail row y = v(tail) / x = (1 + s tau_fz) / (1 + s tau_ft) v(sense); the sense half
    # g_fp [(1 + k) - k y - s tau_zp] / (1 + s tau_fp), the reference half g_fn y / (1 + s tau_fm)(1 + s tau_fn)
    p = loop(**FAST)
    for f in (1e3, 3e7, 1e8, 4e8):
        s = s_of(f)
        y = (1 + s * p.tau_fz) / (1 + s * p.tau_ft)
        plus = p.g_fp * ((1 + p.k_ft) - p.k_ft * y - s * p.tau_zp) / (1 + s * p.tau_fp)
        minus = p.g_fn * y / ((1 + s * p.tau_fm) * (1 + s * p.tau_fn))
        assert into_gate(p, f, {SENSE: 1.0}) == near(plus + minus, rel=1e-9)
    # both halves add at low frequency, as a swapped mirror would not
    assert into_gate(p, 1e-3, {SENSE: 1.0}).real == near(7e-5, rel=1e-9)


def test_fast_pair_adds_its_gain_to_the_loop():
    # the main path off: T(0) = (g_fp + g_fn) R2 g_mp R_out
    p = loop(**FAST)
    assert loop_gain([1e-3], p)[0] == near(7e-5 * p.R2 * p.g_mp * p.R_out, rel=1e-6)


def test_gain_stage_mirror_pole():
    # Mc3's current is g_m2 s_g v(ea) / (1 + s tau_m2): down 3 dB and 45 degrees at 1 / (2 pi tau_m2)
    p = loop(tau_m2=5e-9, s_g=0.5, s_c=0.5)
    current = into_gate(p, 1 / (2 * math.pi * p.tau_m2), {EA: 1.0, SENSE: 0.0})
    assert abs(current) == near(0.5 * p.g_m2 / math.sqrt(2), rel=1e-9)
    assert math.degrees(np.angle(current)) == near(-45.0, rel=1e-9)


CORE = dict(g_m1=0.0, g_mf=3e-4, g_mbf=6e-5, g_dsf=0.0, g_md=6e-4, g_mbd=1.2e-4, g_dsd=5e-6, g_df=5e-5, g_bdf=1.3e-5,
            g_dx=9e-5, g_bdx=2.4e-5, g_mb=5e-5, a_f=0.95, R_b=1e5, g_is=2e-5)


def test_gb_conductance_with_the_dump_and_gate_diodes_at_low_frequency():
    # The base falls by B = g_mb a_f R_b per volt on gb, and each diode at a fixed current lifts
    # its gate by (1 + g_bd / g_d) times the base: G = g_is + g_mf (1 + (1 + eta_f) B) + g_mbf
    # + g_md (1 + (1 + eta_x) B) + g_mbd + g_dsd. A body term of the wrong sign gives (1 - eta).
    p = loop(**CORE)
    boost = p.g_mb * p.a_f * p.R_b
    mf = p.g_mf * (1 + (1 + p.g_bdf / p.g_df) * boost) + p.g_mbf
    dump = p.g_md * (1 + (1 + p.g_bdx / p.g_dx) * boost) + p.g_mbd + p.g_dsd
    fixed = {GB: 1.0, SENSE: 0.0, GATE: 0.0, VOUT: 0.0}
    v, injected = held(p, 1e-3, fixed)
    assert injected[GB].real == near(p.g_is + mf + dump, rel=1e-9)
    assert v[BASE].real == near(-boost, rel=1e-9)
    # only Mf's part reaches the gate
    assert into_gate(p, 1e-3, {GB: 1.0, SENSE: 0.0}).real == near(mf, rel=1e-9)


def test_discharge_share_by_hand_and_swapped():
    p = loop(**CORE)
    share = (3e-4 + 6e-5) / (3e-4 + 6e-5 + 6e-4 + 1.2e-4)
    assert discharge_share(p) == near(share)
    swapped = replace(p, g_mf=p.g_md, g_mbf=p.g_mbd, g_md=p.g_mf, g_mbd=p.g_mbf)
    assert discharge_share(swapped) == near(1 - share)
    assert discharge_share(replace(p, s_d=0.5)) == near(share / 2)
    assert discharge_share(loop(g_mf=0.0)) == 0.0


def test_replica_returns_its_current_through_the_mirror():
    # With gf at 1 V and the base at 0.3 V, the replica carries g_mr (1 - 0.3) - g_br 0.3, which
    # reaches the gate K_r times behind the pole tau_r, beside Mf's own g_mf from the gate.
    p = loop(g_m1=0.0, g_df=5e-5, g_mr=5.6e-5, g_br=1.5e-5, K_r=7.6, tau_r=4e-9)
    f = 1 / (2 * math.pi * p.tau_r)
    replica = p.K_r * (p.g_mr * 0.7 - p.g_br * 0.3) / (1 + 1j)
    current = into_gate(p, f, {GF: 1.0, BASE: 0.3, GB: 0.0, SENSE: 0.0})
    assert current == near(replica - p.g_mf, rel=1e-9)
    # the replica's current enters the base
    _, injected = held(p, 1e-3, {GF: 1.0, BASE: 0.3, GB: 0.0, SENSE: 0.0, GATE: 0.0, VOUT: 0.0})
    diode = p.g_df * 0.7
    assert injected[BASE].real == near(0.3 / p.R_b - diode - (p.g_mr * 0.7 - p.g_br * 0.3), rel=1e-9)


def test_sinks_gate_follows_gb_through_c_gd():
    # v(gk) = s C_gdk / (G_gk + s (C_gk + C_gdk)) per volt on gb, so the sinks add
    # g_mk v(gk) + s C_gdk (1 - v(gk)) to gb, and the sink from the base draws g_mkb v(gk) from it
    p = loop(g_m1=0.0, g_mk=2e-3, g_mkb=8e-5, G_gk=9e-5, C_gk=3e-13, C_gdk=4e-14)
    for f in (1e6, 5e7, 3e8):
        s = s_of(f)
        gk = s * p.C_gdk / (p.G_gk + s * (p.C_gk + p.C_gdk))
        v, injected = held(p, f, {GB: 1.0, BASE: 0.0, SENSE: 0.0, GATE: 0.0, VOUT: 0.0})
        assert v[GK] == near(gk, rel=1e-9)
        mf = p.g_mf + p.g_mbf + p.g_dsf
        assert injected[GB] == near(p.g_is + mf + p.g_mk * gk + s * p.C_gdk * (1 - gk), rel=1e-9)
        assert injected[BASE] == near(p.g_mb * p.a_f + p.g_mkb * gk, rel=1e-9)
    # with G_gk at 0 the gate is AC ground, as for a sink on a bias line
    _, injected = held(replace(p, G_gk=0.0), 5e7, {GB: 1.0, BASE: 0.0, SENSE: 0.0, GATE: 0.0, VOUT: 0.0})
    assert injected[GB] == near(p.g_is + p.g_mf + s_of(5e7) * p.C_gdk, rel=1e-9)
