import math
from typing import NamedTuple

import numpy as np


class MeasureError(ValueError):
    """A record from which the asked figure cannot be measured."""


def _record(t, v, what="record"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasureError(f"{what}: time and value have shapes {t.shape} and {v.shape}")
    if len(t) < 2:
        raise MeasureError(f"{what}: {len(t)} samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError(f"{what}: samples that are not finite numbers")
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise MeasureError(f"{what}: time does not increase")
    return t, v


def _span(t, v, start, stop):
    """Samples of v from start to stop, with the two ends interpolated."""
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    return times, np.interp(times, t, v)


def _check_inside(t, when, name):
    tolerance = 1e-9 * max(abs(t[0]), abs(t[-1]), 1e-30)
    if when < t[0] - tolerance or when > t[-1] + tolerance:
        raise MeasureError(f"{name} at {when:.6g} s lies outside the record ({t[0]:.6g} to {t[-1]:.6g} s)")


def _rising(t, x, threshold):
    k = np.flatnonzero((x[:-1] < threshold) & (x[1:] >= threshold))
    return t[k] + (threshold - x[k]) / (x[k + 1] - x[k]) * (t[k + 1] - t[k])


def _falling(t, x, threshold):
    k = np.flatnonzero((x[:-1] >= threshold) & (x[1:] < threshold))
    return t[k] + (x[k] - threshold) / (x[k] - x[k + 1]) * (t[k + 1] - t[k])


# WORST CASE

def worst(values, larger_is_worse=True):
    """The worst of values: the largest, or the smallest when larger_is_worse is False."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values to pick the worst from")
    if any(math.isnan(value) for value in values):
        raise MeasureError("a value to pick the worst from is not a number")
    return max(values) if larger_is_worse else min(values)


# LOAD STEP

def load_edges(t, current):
    """Start times of the steps in a two-level load current, each paired with True where the load rises."""
    t, current = _record(t, current, "load current")
    magnitude = np.abs(current)
    low, high = magnitude.min(), magnitude.max()
    swing = high - low
    if swing <= 0:
        raise MeasureError("load current never changes")
    for name, value in (("starts", magnitude[0]), ("ends", magnitude[-1])):
        if low + 0.1 * swing < value < high - 0.1 * swing:
            raise MeasureError(f"load current {name} in the middle of a step, cut off by the record")

    # The start of each edge is its 10-90% line carried back to the old level, which is exact for
    # a linear ramp and does not hang on the last few nA of a settling current.
    levels = {name: low + share * swing for name, share in (("low", 0.1), ("middle", 0.5), ("high", 0.9))}
    rises = {name: _rising(t, magnitude, level) for name, level in levels.items()}
    falls = {name: _falling(t, magnitude, level) for name, level in levels.items()}
    edges = []
    middles = [(when, True) for when in rises["middle"]] + [(when, False) for when in falls["middle"]]
    for when, rising in sorted(middles):
        first, last = (rises["low"], rises["high"]) if rising else (falls["high"], falls["low"])
        first, last = first[first <= when], last[last >= when]
        if len(first) == 0 or len(last) == 0:
            raise MeasureError(f"load step at {when:.6g} s is cut off by the record")
        start = first[-1] - 0.125 * (last[0] - first[-1])
        if start < t[0]:
            raise MeasureError(f"load step at {when:.6g} s starts before the record")
        edges.append((float(start), rising))
    if not edges:
        raise MeasureError("load current has no step")
    return edges


def level_before(t, v, t_edge, settle_window):
    """Time-weighted mean of v over the settle_window seconds that end at t_edge."""
    t, v = _record(t, v)
    if settle_window <= 0:
        raise MeasureError("settle window must be positive")
    _check_inside(t, t_edge - settle_window, "start of the settle window")
    _check_inside(t, t_edge, "edge")
    times, values = _span(t, v, t_edge - settle_window, t_edge)
    area = np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2)
    return float(area / settle_window)


def step_deviation(t, v, t_edge, t_end, settle_window):
    """Undershoot and overshoot in mV from t_edge to t_end, against the mean level over settle_window before t_edge."""
    t, v = _record(t, v)
    if t_end <= t_edge:
        raise MeasureError(f"end {t_end:.6g} s is not after the edge {t_edge:.6g} s")
    _check_inside(t, t_end, "end of the step window")
    level = level_before(t, v, t_edge, settle_window)
    _, values = _span(t, v, t_edge, t_end)
    undershoot = max(0.0, level - float(values.min()))
    overshoot = max(0.0, float(values.max()) - level)
    return 1e3 * undershoot, 1e3 * overshoot


def settling_time(t, v, final, band, hold=0.0):
    """Time in seconds after which v stays within band of final to the end of the record."""
    t, v = _record(t, v)
    if band <= 0:
        raise MeasureError("band must be positive")
    error = v - final
    outside = np.abs(error) > band
    if outside[-1]:
        raise MeasureError(f"still {1e3 * abs(error[-1]):.4g} mV from {final:.6g} V at the end of the record, "
                           f"outside the {1e3 * band:.4g} mV band")
    if not outside.any():
        settled = float(t[0])
    else:
        k = int(np.flatnonzero(outside)[-1])
        boundary = final + math.copysign(band, error[k])
        share = (boundary - v[k]) / (v[k + 1] - v[k])
        settled = float(t[k] + share * (t[k + 1] - t[k]))
    if t[-1] - settled < hold:
        raise MeasureError(f"record ends {1e6 * (t[-1] - settled):.4g} us after entering the band, "
                           f"short of the {1e6 * hold:.4g} us needed to call it settled")
    return settled


def recovery_time(t, v, t_edge, reference, band=12e-3, hold=1e-6):
    """Microseconds from t_edge until v stays within band of reference to the end of the record."""
    t, v = _record(t, v)
    _check_inside(t, t_edge, "edge")
    if t[-1] - t_edge < hold:
        raise MeasureError(f"record ends {1e6 * (t[-1] - t_edge):.4g} us after the edge, too short to show recovery")
    times, values = _span(t, v, t_edge, t[-1])
    return 1e6 * (settling_time(times, values, reference, band, hold) - t_edge)


# DROPOUT

def dropout(vin, vout, nominal=1.2, fraction=0.02):
    """VIN - VOUT in mV where VOUT first falls to (1 - fraction) * nominal as VIN falls from its peak."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.ndim != 1 or vout.shape != vin.shape or len(vin) < 2:
        raise MeasureError(f"input and output sweeps have shapes {vin.shape} and {vout.shape}")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise MeasureError("sweep points that are not finite numbers")
    # A transient record may power up and step the load before VIN falls, so the sweep is taken
    # from the last point at which VIN is within 1% of its peak. A rising sweep is read backwards.
    near_peak = vin >= vin.max() - 0.01 * abs(vin.max())
    if near_peak[-1] and not near_peak[0]:
        vin, vout, near_peak = vin[::-1], vout[::-1], near_peak[::-1]
    start = int(np.flatnonzero(near_peak)[-1])
    vin, vout = vin[start:], vout[start:]
    if len(vin) < 2 or vin[0] <= vin[-1]:
        raise MeasureError("input does not fall from its peak")
    target = (1 - fraction) * nominal
    low = vout <= target
    if low[0]:
        raise MeasureError(f"output is {vout[0]:.6g} V, already at or below {target:.6g} V, "
                           f"at the top of the sweep (VIN = {vin[0]:.6g} V)")
    if not low.any():
        raise MeasureError(f"output never falls to {target:.6g} V down to VIN = {vin[-1]:.6g} V")
    k = int(np.argmax(low))
    share = (vout[k - 1] - target) / (vout[k - 1] - vout[k])
    vin_at = vin[k - 1] + share * (vin[k] - vin[k - 1])
    return 1e3 * (vin_at - target)


# SELF-TEST RECORD

def decode_sdo(t, clk, sdo, done, threshold):
    """Count (8 bits, MSB first) and pass bit read from sdo at the 9 falling clock edges before done rises."""
    t, clk = _record(t, clk, "clock")
    _, sdo = _record(t, sdo, "sdo")
    _, done = _record(t, done, "done")
    rises = _rising(t, done, threshold)
    if len(rises) == 0:
        raise MeasureError(f"done never rises through {threshold:.4g} V")
    edges = _falling(t, clk, threshold)
    edges = edges[edges < rises[0]]
    if len(edges) < 9:
        raise MeasureError(f"{len(edges)} falling clock edges before done rises at {rises[0]:.6g} s, 9 needed")
    bits = [int(value > threshold) for value in np.interp(edges[-9:], t, sdo)]
    count = int("".join(map(str, bits[:8])), 2)
    passed = bits[8]
    if passed != int(count == 0):
        raise MeasureError(f"inconsistent record: count {count} with pass bit {passed}")
    return count, passed


# LOOP GAIN

class ProbeRun(NamedTuple):
    """Complex voltages and currents on both sides of the loop probe in one AC run."""
    va: np.ndarray
    vb: np.ndarray
    ia: np.ndarray
    ib: np.ndarray


# The loop is broken between side a, which the loop drives (the regulator output), and side b,
# which feeds the loop (the sense input). The probe is a voltage source Vx in series from a to b and
# a current source Ix into the break. One run excites Vx alone and the other Ix alone.
# ia is the current that flows out of side a into the probe, and ib the current that flows out of
# the probe into side b, so ia = ib in the voltage run. The two runs fix the two-port seen from the
# probe, z = V I^-1, and T = (z_ba - z_ab) / (z_aa + z_bb - 2 z_ba). This is the double-injection
# loop gain of Tian, Kanamarlapudi and Pan (Striving for small-signal stability, IEEE Circuits and
# Devices Magazine, 2001), the same as Middlebrook's 1 / (1 + T) = 1 / (1 + Tv) + 1 / (1 + Ti), and it
# does not assume ideal injections. T is positive at low frequency for negative feedback, and the
# loop oscillates where T = -1.

def loop_gain_tian(voltage_run, current_run):
    """Loop gain T(f) from the voltage-injection and current-injection runs of Tian's probe."""
    runs = [ProbeRun(*(np.asarray(x, dtype=complex) for x in run)) for run in (voltage_run, current_run)]
    size = runs[0].va.shape
    if any(np.shape(x) != size for run in runs for x in run) or len(size) != 1:
        raise MeasureError("probe quantities have unequal or wrong shapes")
    if not all(np.all(np.isfinite(x)) for run in runs for x in run):
        raise MeasureError("probe quantities that are not finite numbers")
    first, second = runs
    voltages = np.stack([np.stack([first.va, second.va], -1), np.stack([first.vb, second.vb], -1)], -2)
    currents = np.stack([np.stack([-first.ia, -second.ia], -1), np.stack([first.ib, second.ib], -1)], -2)

    # Work with the admittance y = I V^-1 rather than z = V I^-1. A high-impedance side b carries
    # almost no current, which leaves the current matrix near singular but the voltages are sound.
    determinant = voltages[:, 0, 0] * voltages[:, 1, 1] - voltages[:, 0, 1] * voltages[:, 1, 0]
    scale = np.maximum(np.abs(voltages).max(axis=(1, 2)) ** 2, 1e-300)
    if np.any(np.abs(determinant) <= 1e-12 * scale):
        raise MeasureError("the two probe runs are not independent (same excitation twice, or no current)")
    y = currents @ np.linalg.inv(voltages)
    y_aa, y_ab, y_ba, y_bb = y[:, 0, 0], y[:, 0, 1], y[:, 1, 0], y[:, 1, 1]
    return (y_ab - y_ba) / (y_aa + y_bb + 2 * y_ba)


class Margins(NamedTuple):
    """Phase and gain margin with the frequencies at which they were read."""
    phase_margin_deg: float
    gain_margin_db: float
    unity_hz: float
    phase_crossing_hz: float


def _share(x0, x1, level):
    return 0.0 if x1 == x0 else (level - x0) / (x1 - x0)


def margins(f, T):
    """Worst phase margin (deg) at unity gain and worst gain margin (dB) at -180 degrees, inf where there is none."""
    f, T = _record(f, T, "loop gain")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("frequencies must be positive and rising")
    gain = 20 * np.log10(np.maximum(np.abs(T), 1e-300))
    log_f = np.log10(f)

    # Unwrap from the lowest frequency, where a negative-feedback loop sits near 0 degrees. A probe
    # turned round reads near 180 there, so that is refused rather than wrapped into a margin.
    # The phase margin is 180 less the unwrapped phase's size, so a lag past 180 degrees reads negative.
    phase = np.degrees(np.unwrap(np.angle(T)))
    if abs(phase[0]) >= 90:
        raise MeasureError(f"loop gain at {f[0]:.4g} Hz has phase {phase[0]:.1f} deg, not near 0: "
                           "the probe may be reversed, or the sweep starts above the first pole")
    if gain[0] <= 0:
        raise MeasureError(f"loop gain is {gain[0]:.3g} dB at the lowest frequency, {f[0]:.4g} Hz")
    if gain[-1] >= 0:
        raise MeasureError(f"loop gain is still {gain[-1]:.3g} dB at the highest frequency, {f[-1]:.4g} Hz")

    # UNITY-GAIN CROSSINGS
    phase_margins = []
    for k in np.flatnonzero((gain[:-1] > 0) != (gain[1:] > 0)):
        share = _share(gain[k], gain[k + 1], 0.0)
        crossing_phase = phase[k] + share * (phase[k + 1] - phase[k])
        hertz = 10 ** (log_f[k] + share * (log_f[k + 1] - log_f[k]))
        phase_margins.append((180 - abs(crossing_phase), hertz))
    phase_margin, unity_hz = min(phase_margins)

    # PHASE CROSSINGS
    # Every odd multiple of 180 degrees counts, since the unwrapped phase may pass -540.
    gain_margins = []
    turns = np.floor((phase + 180) / 360)
    for k in np.flatnonzero(turns[:-1] != turns[1:]):
        level = 360 * max(turns[k], turns[k + 1]) - 180
        share = _share(phase[k], phase[k + 1], level)
        hertz = 10 ** (log_f[k] + share * (log_f[k + 1] - log_f[k]))
        gain_margins.append((-(gain[k] + share * (gain[k + 1] - gain[k])), hertz))
    gain_margin, phase_crossing_hz = min(gain_margins) if gain_margins else (math.inf, math.nan)

    return Margins(float(phase_margin), float(gain_margin), float(unity_hz), float(phase_crossing_hz))
