import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ldopy import post
from synthetic import LOOP, bump, cosine_exit, ramp, two_pole_margin, two_stage_probe, write_wrdata
from test_measure import bits_of, selftest_record

ROOT = Path(__file__).resolve().parents[1]


def run(bench, folder):
    """Run the post entry as a bench's post script would, from the project root."""
    result = subprocess.run([sys.executable, "-m", "ldopy.post", bench, str(folder)], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


# STEP
# load up at 5 us and down at 25 us, 1 us ramps, 45 us in all

T = np.linspace(0, 45e-6, 45001)


def step_record(folder, undershoot_mv, overshoot_mv, widths=(2e-6, 2e-6), header=False, regulation=3e-3,
                rings_mv=(0, 0)):
    # the output settles lower under load, well after the undershoot has passed
    load = ramp(T, 5e-6, 1e-6, 0, 20e-3) - ramp(T, 25e-6, 1e-6, 0, 20e-3)
    vout = (1.2 - ramp(T, 12e-6, 2e-6, 0, regulation)
            - bump(T, 5e-6, widths[0], 1e-3 * undershoot_mv)
            + bump(T, 5e-6 + widths[0], 2e-6, 1e-3 * rings_mv[0])
            + bump(T, 25e-6, widths[1], 1e-3 * overshoot_mv)
            - bump(T, 25e-6 + widths[1], 2e-6, 1e-3 * rings_mv[1]))
    names = ["v(vout)", "i(vload)"] if header else None
    write_wrdata(folder / post.STEP_FILE, T, [vout, -load], names)


def test_step_figures(tmp_path):
    step_record(tmp_path, 37, 23)
    code, figures, _ = run("step", tmp_path)
    assert code == 0
    assert list(figures) == ["undershoot_mv", "overshoot_mv", "recovery_us"]
    assert figures["undershoot_mv"] == pytest.approx(37, abs=0.01)
    # the release starts from the loaded level, 3 mV below 1.2 V
    assert figures["overshoot_mv"] == pytest.approx(23, abs=0.01)
    assert figures["recovery_us"] == pytest.approx(2 * cosine_exit(37, 12), abs=0.01)


def test_step_figures_mirror(tmp_path):
    step_record(tmp_path, 23, 37, header=True)
    code, figures, _ = run("step", tmp_path)
    assert code == 0
    assert figures["undershoot_mv"] == pytest.approx(23, abs=0.01)
    assert figures["overshoot_mv"] == pytest.approx(37, abs=0.01)


@pytest.mark.parametrize("undershoot_mv, rings_mv, expected", [(37, (0, 15), (37, 20)), (10, (30, 15), (15, 30))])
def test_step_worst_of_both_edges(tmp_path, undershoot_mv, rings_mv, expected):
    # each edge rings past the level it started from, so either edge can hold the worst figure
    step_record(tmp_path, undershoot_mv, 20, rings_mv=rings_mv)
    code, figures, _ = run("step", tmp_path)
    assert code == 0
    assert (figures["undershoot_mv"], figures["overshoot_mv"]) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("widths", [(2e-6, 6e-6), (6e-6, 2e-6)])
def test_step_recovery_worst_of_both_edges(tmp_path, widths):
    step_record(tmp_path, 30, 30, widths, regulation=0)
    code, figures, _ = run("step", tmp_path)
    assert code == 0
    assert figures["recovery_us"] == pytest.approx(6 * cosine_exit(30, 12), abs=0.01)


@pytest.mark.parametrize("regulation", [30e-3, -30e-3])
def test_step_unrecovered_edge_keeps_deviations(tmp_path, regulation):
    # the loaded level sits 30 mV from the no-load level, so the release never returns to 12 mV
    step_record(tmp_path, 37, 23, regulation=regulation)
    code, figures, message = run("step", tmp_path)
    assert code == 0
    assert list(figures) == ["undershoot_mv", "overshoot_mv"]
    assert figures["undershoot_mv"] == pytest.approx(37, abs=0.01)
    assert "recovery_us not measured" in message


# LOOP

F = np.logspace(2, 11, 181)
LOOP_NAMES = ["va", "vb", "ia", "ib"]


def loop_record(folder, suffix="", **loop):
    parameters = dict(LOOP, **loop)
    for prefix, vx, ix in (("loop_v", 1.0, 0.0), ("loop_i", 0.0, 1.0)):
        run_ = two_stage_probe(F, vx, ix, **parameters)
        write_wrdata(folder / f"{prefix}{suffix}.txt", F, list(run_), LOOP_NAMES, single_scale=True)
    return two_pole_margin(**parameters)


def test_loop_figures(tmp_path):
    expected = loop_record(tmp_path)
    code, figures, _ = run("loop", tmp_path)
    assert code == 0
    assert list(figures) == ["phase_margin_deg", "gain_margin_db"]
    assert figures["phase_margin_deg"] == pytest.approx(expected, abs=0.5)
    assert figures["gain_margin_db"] == float("inf")


@pytest.mark.parametrize("loads", [(12e-12, 3e-12), (3e-12, 12e-12)])
def test_loop_worst_of_several_loads(tmp_path, loads):
    expected = [loop_record(tmp_path, suffix, c_load=c_load) for suffix, c_load in zip(("_0ma", "_20ma"), loads)]
    code, figures, _ = run("loop", tmp_path)
    assert code == 0
    assert abs(expected[0] - expected[1]) > 10
    assert figures["phase_margin_deg"] == pytest.approx(min(expected), abs=0.5)
    assert figures["phase_margin_deg_0ma"] == pytest.approx(expected[0], abs=0.5)
    assert figures["phase_margin_deg_20ma"] == pytest.approx(expected[1], abs=0.5)


def test_loop_from_ngspice(tmp_path):
    # the probe as a bench would write it: ia = -i(vx), ib through a 0 V source into side b
    shutil.copy(ROOT / "tests" / "cases" / "tian_probe.sp", tmp_path)
    simulation = subprocess.run(["ngspice", "-b", "tian_probe.sp"], cwd=tmp_path, capture_output=True,
                                text=True, timeout=60)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr
    code, figures, message = run("loop", tmp_path)
    assert code == 0, message
    assert figures["phase_margin_deg"] == pytest.approx(two_pole_margin(**LOOP), abs=0.5)


def test_loop_without_current_run(tmp_path):
    loop_record(tmp_path)
    (tmp_path / "loop_i.txt").unlink()
    code, figures, message = run("loop", tmp_path)
    assert code == 1 and not figures
    assert "loop_i.txt: no such file" in message


# DROPOUT

def test_dropout_figure(tmp_path):
    vin = np.arange(3.3, 0.999, -0.01)
    vout = np.minimum(1.2, 0.5 * vin + 0.4)
    write_wrdata(tmp_path / post.DROPOUT_FILE, vin, [vin, vout])
    code, figures, _ = run("dropout", tmp_path)
    assert code == 0
    assert figures == {"dropout_mv": pytest.approx(376.0, abs=1e-3)}


# SELF-TEST

@pytest.mark.parametrize("count, passed", [(0, 1), (197, 0)])
def test_selftest_figures(tmp_path, count, passed):
    t, clk, sdo, done = selftest_record(bits_of(count, passed))
    write_wrdata(tmp_path / post.SELFTEST_FILE, t, [clk, sdo, done])
    code, figures, _ = run("selftest", tmp_path)
    assert code == 0
    assert figures == {"count": count, "pass": passed}


def test_selftest_inconsistent(tmp_path):
    t, clk, sdo, done = selftest_record(bits_of(4, 1))
    write_wrdata(tmp_path / post.SELFTEST_FILE, t, [clk, sdo, done])
    code, figures, message = run("selftest", tmp_path)
    assert code == 1 and not figures
    assert "inconsistent record" in message


# MISSING AND GARBLED INPUT

@pytest.mark.parametrize("bench", ["step", "loop", "dropout", "selftest"])
def test_missing_input(tmp_path, bench):
    code, figures, message = run(bench, tmp_path)
    assert code == 1 and not figures
    assert f"ldopy.post {bench}:" in message


@pytest.mark.parametrize("bench, file", [("step", post.STEP_FILE), ("dropout", post.DROPOUT_FILE),
                                         ("selftest", post.SELFTEST_FILE), ("loop", "loop_v.txt")])
def test_empty_input(tmp_path, bench, file):
    loop_record(tmp_path)
    (tmp_path / file).write_text("")
    code, figures, message = run(bench, tmp_path)
    assert code == 1 and not figures
    assert "empty file" in message


def test_garbled_input(tmp_path):
    step_record(tmp_path, 37, 23)
    lines = (tmp_path / post.STEP_FILE).read_text().splitlines()
    lines[20000] = lines[20000].replace("e-05", "e-0S", 1)
    (tmp_path / post.STEP_FILE).write_text("\n".join(lines) + "\n")
    code, figures, message = run("step", tmp_path)
    assert code == 1 and not figures
    assert "non-numeric field" in message


def test_wrong_columns(tmp_path):
    write_wrdata(tmp_path / post.STEP_FILE, T, [np.full_like(T, 1.2)])
    code, figures, message = run("step", tmp_path)
    assert code == 1 and not figures
    assert "do not hold 2 real vectors" in message


def test_unknown_bench(tmp_path):
    code, figures, _ = run("psrr", tmp_path)
    assert code != 0 and not figures
