import argparse
import re
import sys
from pathlib import Path

import numpy as np

from ldopy.measure import (MeasureError, ProbeRun, decode_sdo, dropout, level_before, load_edges,
                           loop_gain_tian, margins, recovery_time, step_deviation, worst)
from ldopy.waveform import WaveformError, read_wrdata

# FILES AND COLUMNS
# Each file is written by wrdata, with or without 'set wr_vecnames' and 'set wr_singlescale'.
# Vectors are taken by position in the order below, whatever the deck calls them.
STEP_FILE = "step.txt"              # time, v(vout), load current
STEP_VECTORS = ["vout", "load"]
LOOP_VOLTAGE_FILES = "loop_v*.txt"  # frequency, va, vb, ia, ib (complex), Vx excited
LOOP_CURRENT_PREFIX = "loop_i"      # the same columns with Ix excited, same suffix
LOOP_VECTORS = ["va", "vb", "ia", "ib"]
DROPOUT_FILE = "dropout.txt"        # sweep, v(vin), v(vout), VIN falling
DROPOUT_VECTORS = ["vin", "vout"]
SELFTEST_FILE = "selftest.txt"      # time, v(clk), v(sdo), v(done)
SELFTEST_VECTORS = ["clk", "sdo", "done"]

SETTLE_WINDOW = 1e-6                # s before each load edge
RECOVERY_BAND = 12e-3               # V
NOMINAL_OUTPUT = 1.2                # V
DROPOUT_FRACTION = 0.02
LOGIC_THRESHOLD = 0.6               # V, half the 1.2 V rail


def step(folder):
    """Worst undershoot and overshoot in mV and recovery time in us over every load edge."""
    wave = read_wrdata(folder / STEP_FILE, STEP_VECTORS)
    t, vout = wave.scale, wave["vout"]
    edges = [start for start, _ in load_edges(t, wave["load"])]
    undershoots, overshoots, recoveries, unsettled = [], [], [], []
    for start, end in zip(edges, edges[1:] + [float(t[-1])]):
        undershoot, overshoot = step_deviation(t, vout, start, end, SETTLE_WINDOW)
        undershoots.append(undershoot)
        overshoots.append(overshoot)
        reference = level_before(t, vout, start, SETTLE_WINDOW)
        upto = t <= end
        try:
            recoveries.append(recovery_time(t[upto], vout[upto], start, reference, RECOVERY_BAND))
        except MeasureError as error:
            unsettled.append(f"edge at {start * 1e6:.3g} us: {error}")
    figures = {"undershoot_mv": worst(undershoots), "overshoot_mv": worst(overshoots)}

    # An edge that never comes back leaves recovery unmeasured rather than hiding the deviations.
    if unsettled:
        print("recovery_us not measured: " + "; ".join(unsettled), file=sys.stderr)
    else:
        figures["recovery_us"] = worst(recoveries)
    return figures


def loop(folder):
    """Worst phase margin in degrees and gain margin in dB over every pair of probe runs, and the
    phase margin of each run whose files carry a suffix (loop_v<suffix>.txt), by that suffix."""
    voltage_files = sorted(folder.glob(LOOP_VOLTAGE_FILES))
    if not voltage_files:
        raise WaveformError(f"{folder}: no {LOOP_VOLTAGE_FILES}")
    phase_margins, gain_margins, each = [], [], {}
    for voltage_file in voltage_files:
        suffix = voltage_file.stem[len("loop_v"):]
        current_file = voltage_file.with_name(LOOP_CURRENT_PREFIX + voltage_file.name[len("loop_v"):])
        voltage_run = read_wrdata(voltage_file, LOOP_VECTORS, is_complex=True)
        current_run = read_wrdata(current_file, LOOP_VECTORS, is_complex=True)
        if len(voltage_run) != len(current_run) or not np.allclose(voltage_run.scale, current_run.scale):
            raise WaveformError(f"{voltage_file.name} and {current_file.name} have different frequencies")
        T = loop_gain_tian(*(ProbeRun(*(run[name] for name in LOOP_VECTORS))
                             for run in (voltage_run, current_run)))
        found = margins(voltage_run.scale, T)
        phase_margins.append(found.phase_margin_deg)
        gain_margins.append(found.gain_margin_db)
        label = re.sub(r"[^0-9A-Za-z]+", "_", suffix).strip("_")
        if label:
            each[f"phase_margin_deg_{label}"] = found.phase_margin_deg
    figures = {"phase_margin_deg": worst(phase_margins, larger_is_worse=False),
               "gain_margin_db": worst(gain_margins, larger_is_worse=False)}
    figures.update(each)
    return figures


def dropout_figure(folder):
    """Dropout in mV from a falling VIN sweep."""
    wave = read_wrdata(folder / DROPOUT_FILE, DROPOUT_VECTORS)
    return {"dropout_mv": dropout(wave["vin"], wave["vout"], NOMINAL_OUTPUT, DROPOUT_FRACTION)}


def selftest(folder):
    """Count and pass bit shifted out on sdo."""
    wave = read_wrdata(folder / SELFTEST_FILE, SELFTEST_VECTORS)
    count, passed = decode_sdo(wave.scale, wave["clk"], wave["sdo"], wave["done"], LOGIC_THRESHOLD)
    return {"count": count, "pass": passed}


FIGURES = {"step": step, "loop": loop, "dropout": dropout_figure, "selftest": selftest}


def main(argv=None):
    """Print one bench's figures as 'name = number' lines, or exit with 1 and a message."""
    parser = argparse.ArgumentParser(prog="python3 -m ldopy.post",
                                     description="Figures from the wrdata files that a bench wrote.")
    parser.add_argument("bench", choices=sorted(FIGURES))
    parser.add_argument("folder", type=Path)
    arguments = parser.parse_args(argv)
    try:
        figures = FIGURES[arguments.bench](arguments.folder)
    except (WaveformError, MeasureError) as error:
        print(f"ldopy.post {arguments.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
