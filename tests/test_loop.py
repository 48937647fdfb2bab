import math

import numpy as np
import pytest
from scipy.optimize import brentq

from ldopy.measure import MeasureError, ProbeRun, loop_gain_tian, margins
from synthetic import LOOP, two_pole_margin, two_stage_loop_gain, two_stage_probe

# 20 points a decade, as an AC bench would sweep
F = np.logspace(2, 11, 181)


def tian(f, inject_at="b", vx=1.0, ix=1.0, **loop):
    parameters = dict(LOOP, **loop)
    return loop_gain_tian(two_stage_probe(f, vx, 0.0, inject_at, **parameters),
                          two_stage_probe(f, 0.0, ix, inject_at, **parameters))


# TIAN'S PROBE

def test_tian_matches_closed_form_loop_gain():
    assert np.allclose(tian(F), two_stage_loop_gain(F, **LOOP), rtol=1e-6, atol=0)


def test_tian_phase_margin_within_half_a_degree():
    expected = two_pole_margin(**LOOP)
    assert 50 < expected < 65
    assert margins(F, tian(F)).phase_margin_deg == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("c_load", [2e-12, 12e-12, 40e-12])
def test_tian_phase_margin_over_load(c_load):
    expected = two_pole_margin(**dict(LOOP, c_load=c_load))
    assert margins(F, tian(F, c_load=c_load)).phase_margin_deg == pytest.approx(expected, abs=0.5)


def test_voltage_injection_alone_would_miss():
    # The finite source and load impedances at the break make the single-injection figure wrong,
    # which shows that the case above depends on both runs.
    run = two_stage_probe(F, 1.0, 0.0, **LOOP)
    alone = margins(F, -run.va / run.vb).phase_margin_deg
    assert abs(alone - two_pole_margin(**LOOP)) > 5


def test_tian_does_not_depend_on_injection_side_or_size():
    reference = tian(F)
    assert np.allclose(tian(F, inject_at="a"), reference, rtol=1e-9)
    assert np.allclose(tian(F, vx=0.3, ix=2e-3), reference, rtol=1e-9)


def test_tian_with_bilateral_path_equals_middlebrook():
    loop = dict(LOOP, c_back=0.5e-12)
    voltage_run = two_stage_probe(F, 1.0, 0.0, **loop)
    current_run = two_stage_probe(F, 0.0, 1.0, **loop)
    tv = -voltage_run.va / voltage_run.vb
    ti = -current_run.ia / current_run.ib
    middlebrook = (tv * ti - 1) / (tv + ti + 2)
    assert np.allclose(loop_gain_tian(voltage_run, current_run), middlebrook, rtol=1e-9)
    assert np.allclose(tian(F, inject_at="a", c_back=0.5e-12), middlebrook, rtol=1e-9)


def test_tian_sides_swapped_reads_wrong():
    voltage_run = two_stage_probe(F, 1.0, 0.0, **LOOP)
    current_run = two_stage_probe(F, 0.0, 1.0, **LOOP)
    swapped = [ProbeRun(run.vb, run.va, run.ib, run.ia) for run in (voltage_run, current_run)]
    assert not np.allclose(loop_gain_tian(*swapped), two_stage_loop_gain(F, **LOOP), rtol=1e-2)


def test_tian_refuses_dependent_runs():
    run = two_stage_probe(F, 1.0, 0.0, **LOOP)
    with pytest.raises(MeasureError, match="not independent"):
        loop_gain_tian(run, run)


def test_tian_refuses_garbled_runs():
    run = two_stage_probe(F, 1.0, 0.0, **LOOP)
    other = two_stage_probe(F, 0.0, 1.0, **LOOP)
    with pytest.raises(MeasureError, match="shapes"):
        loop_gain_tian(run, ProbeRun(other.va[:-1], other.vb, other.ia, other.ib))
    with pytest.raises(MeasureError, match="not finite"):
        loop_gain_tian(run, ProbeRun(other.va * np.nan, other.vb, other.ia, other.ib))


# MARGINS OF KNOWN LOOPS

POLES = (1e4, 5e6, 2e7)


def three_pole(f, gain=1000.0):
    s = 2j * math.pi * np.asarray(f)
    return gain / np.prod([1 + s / (2 * math.pi * pole) for pole in POLES], axis=0)


def three_pole_lag(f):
    return sum(math.atan(f / pole) for pole in POLES)


def test_three_pole_margins():
    unity = brentq(lambda f: abs(three_pole(f)) - 1, 1e5, 1e8)
    crossing = brentq(lambda f: three_pole_lag(f) - math.pi, 1e6, 1e9)
    expected_phase_margin = 180 - math.degrees(three_pole_lag(unity))
    expected_gain_margin = -20 * math.log10(abs(three_pole(crossing)))
    assert 5 < expected_phase_margin < 60 and 3 < expected_gain_margin < 30
    # angle() jumps from -180 to +180 degrees at the crossing, which unwrapping must bridge
    assert np.any(np.diff(np.degrees(np.angle(three_pole(F)))) > 300)
    found = margins(F, three_pole(F))
    assert found.phase_margin_deg == pytest.approx(expected_phase_margin, abs=0.2)
    assert found.gain_margin_db == pytest.approx(expected_gain_margin, abs=0.1)
    assert found.unity_hz == pytest.approx(unity, rel=0.02)
    assert found.phase_crossing_hz == pytest.approx(crossing, rel=0.02)


def test_two_pole_has_no_gain_margin():
    found = margins(F, two_stage_loop_gain(F, **LOOP))
    assert found.gain_margin_db == math.inf
    assert math.isnan(found.phase_crossing_hz)


def test_phase_margin_past_180_is_negative():
    # one pole and a delay: a lag of exactly 190 degrees at the crossover
    gain, pole = 100.0, 1e4
    unity = pole * math.sqrt(gain ** 2 - 1)
    delay = math.radians(190 - math.degrees(math.atan(unity / pole))) / (2 * math.pi * unity)
    s = 2j * math.pi * F
    loop = gain / (1 + s / (2 * math.pi * pole)) * np.exp(-s * delay)
    found = margins(F, loop)
    assert found.phase_margin_deg == pytest.approx(-10.0, abs=0.3)
    assert found.unity_hz == pytest.approx(unity, rel=0.01)
    # the -180 degree crossing lies below the crossover, where the gain is still above one
    assert found.gain_margin_db < 0


def shaped(log_f, gain_points, phase_points):
    """Loop gain whose dB and degrees are straight lines in log f between the given points."""
    gain_db = np.interp(log_f, *zip(*gain_points))
    phase = np.interp(log_f, *zip(*phase_points))
    return 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("phase_margins", [(40.0, 70.0, 65.0), (65.0, 70.0, 40.0), (70.0, 40.0, 65.0)])
def test_worst_of_several_unity_crossings(phase_margins):
    # 0 dB at 1, 3 and 10 MHz, the phase held flat around each crossing
    decades = np.log10([1e6, 3e6, 1e7])
    gain = [(2, 60), (decades[0], 0), (6.24, -6), (decades[1], 0), (6.74, 6), (decades[2], 0), (11, -80)]
    phase = [(2, 0)]
    for decade, margin in zip(decades, phase_margins):
        phase += [(decade - 0.08, margin - 180), (decade + 0.08, margin - 180)]
    phase += [(11, -170)]
    found = margins(F, shaped(np.log10(F), gain, phase))
    assert found.phase_margin_deg == pytest.approx(40.0, abs=1e-6)
    assert found.unity_hz == pytest.approx([1e6, 3e6, 1e7][phase_margins.index(40.0)], rel=0.01)


@pytest.mark.parametrize("phase, expected", [(-130.0, 50.0), (-200.0, -20.0), (20.0, 160.0)])
def test_phase_margin_is_the_distance_to_minus_one(phase, expected):
    # a lead at the crossover is as far from -1 as the same lag
    gain = [(2, 40), (7, 0), (11, -40)]
    phases = [(2, 0), (6.9, phase), (7.1, phase), (11, phase)]
    assert margins(F, shaped(np.log10(F), gain, phases)).phase_margin_deg == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("first, second", [(-10.0, -25.0), (-25.0, -10.0)])
def test_worst_of_several_phase_crossings(first, second):
    # the phase falls through -180 degrees at 10^8.2 Hz and comes back at 10^8.6 Hz
    gain = [(2, 40), (7, 0), (7.9, first), (8.3, first), (8.5, second), (8.7, second), (11, -60)]
    phase = [(2, 0), (7, -150), (8, -170), (8.4, -190), (8.8, -170), (11, -170)]
    found = margins(F, shaped(np.log10(F), gain, phase))
    assert found.gain_margin_db == pytest.approx(10.0, abs=1e-6)
    assert found.phase_crossing_hz == pytest.approx(10 ** (8.2 if first == -10.0 else 8.6), rel=0.01)
    assert found.phase_margin_deg == pytest.approx(30.0, abs=1e-6)


def test_gain_margin_at_minus_540_degrees():
    # a resonance past a long delay can make the -540 degree crossing the worst one
    gain = [(2, 40), (7, 0), (8, -30), (8.4, -8), (8.6, -8), (8.8, -30), (11, -60)]
    phase = [(2, 0), (7, -120), (7.95, -175), (8.05, -185), (8.45, -535), (8.55, -545), (11, -545)]
    found = margins(F, shaped(np.log10(F), gain, phase))
    assert found.gain_margin_db == pytest.approx(8.0, abs=1e-6)
    assert found.phase_crossing_hz == pytest.approx(10 ** 8.5, rel=0.01)


def test_reversed_probe_is_refused():
    with pytest.raises(MeasureError, match="reversed"):
        margins(F, -three_pole(F))


def test_sweep_must_bracket_the_crossover():
    with pytest.raises(MeasureError, match="highest frequency"):
        margins(F[F < 1e6], three_pole(F[F < 1e6]))
    with pytest.raises(MeasureError, match="lowest frequency"):
        margins(F, three_pole(F) / 1e4)


def test_margins_garbled():
    with pytest.raises(MeasureError):
        margins(F[::-1], three_pole(F))
    with pytest.raises(MeasureError):
        margins(F, three_pole(F)[:-1])
    with pytest.raises(MeasureError):
        margins(F, np.where(F > 1e7, np.nan, three_pole(F)))
