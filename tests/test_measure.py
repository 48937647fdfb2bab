import math

import numpy as np
import pytest

from ldopy.measure import (MeasureError, decode_sdo, dropout, level_before, load_edges, recovery_time,
                           settling_time, step_deviation, worst)
from synthetic import bump, cosine_exit, ramp

# RECORDS
# 20 us at 1 ns, an edge at 5 us and the output at 1.2 V before it

T = np.linspace(0, 20e-6, 20001)
EDGE = 5e-6
END = 15e-6
WINDOW = 1e-6


def dipped(depth_mv, start=EDGE, width=2e-6, level=1.2):
    return level - bump(T, start, width, 1e-3 * depth_mv)


# WORST CASE

@pytest.mark.parametrize("values", [[3.0, 7.0], [7.0, 3.0]])
def test_worst_largest_either_order(values):
    assert worst(values) == 7.0


@pytest.mark.parametrize("values", [[45.5, 52.0], [52.0, 45.5]])
def test_worst_smallest_either_order(values):
    assert worst(values, larger_is_worse=False) == 45.5


def test_worst_negative_values():
    assert worst([-3.0, -7.0], larger_is_worse=False) == -7.0
    assert worst([-7.0, -3.0]) == -3.0


def test_worst_refuses_empty_and_nan():
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([1.0, math.nan])


# STEP DEVIATION

def test_undershoot_of_37_mv():
    assert step_deviation(T, dipped(37), EDGE, END, WINDOW) == pytest.approx((37.0, 0.0), abs=1e-9)


def test_overshoot_of_37_mv_mirrors():
    assert step_deviation(T, dipped(-37), EDGE, END, WINDOW) == pytest.approx((0.0, 37.0), abs=1e-9)


def test_undershoot_and_ring_above():
    v = dipped(37) + bump(T, 7e-6, 2e-6, 11e-3)
    assert step_deviation(T, v, EDGE, END, WINDOW) == pytest.approx((37.0, 11.0), abs=1e-9)


def test_against_level_before_step_not_nominal():
    # held 1.19 V before the step and settles 3 mV lower after it
    v = dipped(37, level=1.19) - ramp(T, 7e-6, 1e-6, 0, 3e-3)
    assert step_deviation(T, v, EDGE, END, WINDOW) == pytest.approx((37.0, 0.0), abs=1e-9)


def test_disturbances_outside_the_window_are_ignored():
    v = dipped(37) + bump(T, 1e-6, 1e-6, 50e-3) - bump(T, 16e-6, 2e-6, 60e-3)
    assert step_deviation(T, v, EDGE, END, WINDOW) == pytest.approx((37.0, 0.0), abs=1e-9)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_deviation_is_never_negative(sign):
    # moves 10 mV over the settle window (mean 5 mV from the edge value), then keeps going the same way
    v = 1.2 - sign * (ramp(T, EDGE - WINDOW, WINDOW, 0, 10e-3) + bump(T, EDGE, 2e-6, 37e-3))
    deviation = step_deviation(T, v, EDGE, END, WINDOW)
    assert deviation == pytest.approx((42.0, 0.0) if sign > 0 else (0.0, 42.0), abs=1e-6)
    assert min(deviation) == 0.0


def test_level_before_is_time_weighted():
    t = np.array([0.0, 1e-6, 1.1e-6, 1.2e-6, 3e-6])
    v = 1.2 + 10e-3 * t / 3e-6
    assert level_before(t, v, 3e-6, 2e-6) == pytest.approx(1.2 + 10e-3 * 2 / 3, abs=1e-12)


def test_step_window_errors():
    v = dipped(37)
    with pytest.raises(MeasureError, match="settle window"):
        step_deviation(T, v, 0.5e-6, END, WINDOW)
    with pytest.raises(MeasureError, match="not after"):
        step_deviation(T, v, EDGE, EDGE, WINDOW)
    with pytest.raises(MeasureError, match="outside the record"):
        step_deviation(T, v, EDGE, 25e-6, WINDOW)


def test_step_garbled_records():
    with pytest.raises(MeasureError, match="shapes"):
        step_deviation(T, dipped(37)[:-1], EDGE, END, WINDOW)
    with pytest.raises(MeasureError, match="not finite"):
        step_deviation(T, np.where(T > 8e-6, np.nan, 1.2), EDGE, END, WINDOW)
    with pytest.raises(MeasureError, match="does not increase"):
        step_deviation(T[::-1], dipped(37), EDGE, END, WINDOW)
    with pytest.raises(MeasureError, match="samples"):
        step_deviation([], [], EDGE, END, WINDOW)


# RECOVERY AND SETTLING

def test_recovery_after_undershoot():
    expected = 2 * cosine_exit(37, 12)       # us, the bump is 2 us wide
    assert recovery_time(T, dipped(37), EDGE, 1.2) == pytest.approx(expected, abs=2e-3)
    assert expected == pytest.approx(1.6143, abs=1e-3)


def test_recovery_after_overshoot_mirrors():
    assert recovery_time(T, dipped(-37), EDGE, 1.2) == pytest.approx(2 * cosine_exit(37, 12), abs=2e-3)


def test_recovery_waits_for_the_last_excursion():
    v = dipped(37) + bump(T, 9e-6, 1e-6, 15e-3)
    expected = 4 + cosine_exit(15, 12)       # the ring starts 4 us after the edge, 1 us wide
    assert recovery_time(T, v, EDGE, 1.2) == pytest.approx(expected, abs=2e-3)


def test_recovery_band_is_used():
    assert recovery_time(T, dipped(37), EDGE, 1.2, band=20e-3) == pytest.approx(2 * cosine_exit(37, 20), abs=2e-3)
    assert recovery_time(T, dipped(37), EDGE, 1.2) == recovery_time(T, dipped(37), EDGE, 1.2, band=12e-3)


def test_recovery_with_no_excursion_is_zero():
    assert recovery_time(T, dipped(5), EDGE, 1.2) == 0.0


def test_recovery_never_enters_band():
    v = dipped(37) - ramp(T, 6e-6, 1e-6, 0, 15e-3)
    with pytest.raises(MeasureError, match="end of the record"):
        recovery_time(T, v, EDGE, 1.2)


def test_recovery_record_too_short():
    short = T <= 6.9e-6                      # back in band at 6.61 us, only 0.29 us before the end
    with pytest.raises(MeasureError, match="short"):
        recovery_time(T[short], dipped(37)[short], EDGE, 1.2)
    with pytest.raises(MeasureError, match="too short"):
        recovery_time(T, dipped(37), 19.5e-6, 1.2)


def test_settling_time_of_an_exponential():
    t = np.linspace(0, 10e-6, 10001)
    v = 1 - np.exp(-t / 1e-6)
    assert settling_time(t, v, 1.0, 0.01) == pytest.approx(1e-6 * math.log(100), rel=1e-4)


def test_settling_time_from_above():
    t = np.linspace(0, 10e-6, 10001)
    v = 1 + 0.5 * np.exp(-t / 2e-6)
    assert settling_time(t, v, 1.0, 0.01) == pytest.approx(2e-6 * math.log(50), rel=1e-4)


def test_settling_time_already_settled():
    t = np.linspace(1e-6, 2e-6, 11)
    assert settling_time(t, np.full_like(t, 1.0), 1.0, 0.01) == 1e-6


def test_settling_time_never():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        settling_time(t, 1 - 0.5 * t / 1e-6, 1.0, 0.01)


# DROPOUT

SWEEP = np.arange(3.3, 0.999, -0.013)


def test_dropout_of_a_fixed_drop():
    vout = np.minimum(1.2, SWEEP - 0.25)
    assert dropout(SWEEP, vout) == pytest.approx(250.0, abs=1e-9)


def test_dropout_is_vin_minus_vout_at_the_point():
    # the output falls along vout = 0.5 vin + 0.4, reaching 1.176 V at vin = 1.552 V
    vout = np.minimum(1.2, 0.5 * SWEEP + 0.4)
    assert dropout(SWEEP, vout) == pytest.approx(376.0, abs=1e-9)


def test_dropout_rising_sweep_reads_the_same():
    vout = np.minimum(1.2, 0.5 * SWEEP + 0.4)
    assert dropout(SWEEP[::-1], vout[::-1]) == pytest.approx(376.0, abs=1e-9)


def test_dropout_nominal_and_fraction():
    vout = np.minimum(1.0, SWEEP - 0.2)
    assert dropout(SWEEP, vout, nominal=1.0, fraction=0.05) == pytest.approx(200.0, abs=1e-9)


def test_dropout_takes_the_first_fall():
    vout = np.minimum(1.2, SWEEP - 0.25)
    vout[np.argmin(np.abs(SWEEP - 3.0))] = 1.17
    assert dropout(SWEEP, vout) > 1700


def test_dropout_from_a_transient_record():
    # power-up to 1.65 V, a load step that dips the output below 1.176 V, then VIN falls at 1.6 mV/us
    t = np.arange(0, 430e-6, 0.43e-6)
    vin = ramp(t, 0, 5e-6, 0, 1.65) - ramp(t, 10e-6, 5e-6, 0, 0.01) - ramp(t, 30e-6, 400e-6, 0, 0.64)
    vout = np.minimum(1.2, vin - 0.25) - bump(t, 10e-6, 4e-6, 0.05)
    assert dropout(vin, vout) == pytest.approx(250.0, abs=1e-6)


def test_dropout_input_must_fall():
    with pytest.raises(MeasureError, match="does not fall"):
        dropout(np.full(10, 3.3), np.full(10, 1.2))


def test_dropout_never_falls():
    with pytest.raises(MeasureError, match="never falls"):
        dropout(SWEEP, np.full_like(SWEEP, 1.2))


def test_dropout_starts_low():
    with pytest.raises(MeasureError, match="already"):
        dropout(SWEEP, np.full_like(SWEEP, 1.1))


def test_dropout_garbled():
    with pytest.raises(MeasureError):
        dropout(SWEEP, SWEEP[:-1])
    with pytest.raises(MeasureError):
        dropout(SWEEP, np.where(SWEEP < 2, np.nan, 1.2))


# LOAD EDGES

def load_record(sign=1.0):
    return sign * (ramp(T, 5e-6, 1e-6, 0, 20e-3) - ramp(T, 12e-6, 1e-6, 0, 20e-3))


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_load_edges(sign):
    edges = load_edges(T, load_record(sign))
    assert [rising for _, rising in edges] == [True, False]
    assert edges[0][0] == pytest.approx(5e-6, abs=1e-12)
    assert edges[1][0] == pytest.approx(12e-6, abs=1e-12)


def test_load_edges_flat():
    with pytest.raises(MeasureError, match="never changes"):
        load_edges(T, np.full_like(T, 1e-3))


# SELF-TEST RECORD
# 10 MHz clock with 2 ns edges, sdo shifted 1 ns after each rising edge, done raised after the pass bit

PERIOD = 100e-9
RAIL = 1.2


def logic(t, changes, initial, rise=2e-9):
    """1.2 V logic signal from (time, level) changes, each with a linear edge."""
    v = np.full_like(t, RAIL * initial)
    level = initial
    for when, new in changes:
        v = np.where(t >= when, v + RAIL * (new - level) * np.clip((t - when) / rise, 0, 1), v)
        level = new
    return v


def selftest_record(bits, before=20, done_after=0):
    """Clock, sdo and done with junk bits first, then the nine given bits, then done."""
    cycles = before + len(bits) + 3
    t = np.arange(0, cycles * PERIOD, 0.5e-9)
    clock_changes = []
    for k in range(cycles):
        clock_changes += [(k * PERIOD, 1), (k * PERIOD + PERIOD / 2, 0)]
    junk = [(k * 7 + 3) % 2 for k in range(before)]
    stream = junk + list(bits)
    sdo_changes = [(k * PERIOD + 1e-9, bit) for k, bit in enumerate(stream)]
    done_changes = [((len(stream) + done_after) * PERIOD + 1e-9, 1)]
    return t, logic(t, clock_changes, 0), logic(t, sdo_changes, 0), logic(t, done_changes, 0)


def bits_of(count, passed):
    return [int(bit) for bit in f"{count:08b}"] + [passed]


@pytest.mark.parametrize("count, passed", [(0, 1), (197, 0), (1, 0), (128, 0), (255, 0)])
def test_decode_sdo(count, passed):
    t, clk, sdo, done = selftest_record(bits_of(count, passed))
    assert decode_sdo(t, clk, sdo, done, 0.6) == (count, passed)


def test_decode_sdo_inconsistent_pass():
    t, clk, sdo, done = selftest_record(bits_of(3, 1))
    with pytest.raises(MeasureError, match="inconsistent record: count 3 with pass bit 1"):
        decode_sdo(t, clk, sdo, done, 0.6)
    t, clk, sdo, done = selftest_record(bits_of(0, 0))
    with pytest.raises(MeasureError, match="inconsistent"):
        decode_sdo(t, clk, sdo, done, 0.6)


def test_decode_sdo_done_never_rises():
    t, clk, sdo, done = selftest_record(bits_of(0, 1))
    with pytest.raises(MeasureError, match="done never rises"):
        decode_sdo(t, clk, sdo, np.zeros_like(t), 0.6)
    with pytest.raises(MeasureError, match="done never rises"):
        decode_sdo(t, clk, sdo, np.full_like(t, RAIL), 0.6)


def test_decode_sdo_too_few_edges():
    t, clk, sdo, done = selftest_record(bits_of(0, 1)[:5], before=0)
    with pytest.raises(MeasureError, match="5 falling clock edges"):
        decode_sdo(t, clk, sdo, done, 0.6)


@pytest.mark.parametrize("kept", [T >= 5.5e-6, T <= 12.5e-6])
def test_load_edges_cut_off_by_the_record(kept):
    with pytest.raises(MeasureError, match="cut off"):
        load_edges(T[kept], load_record()[kept])


def test_load_edges_may_start_loaded():
    kept = T >= 8e-6
    assert load_edges(T[kept], load_record()[kept]) == [(pytest.approx(12e-6, abs=1e-12), False)]
