import math
import subprocess
import sys
from pathlib import Path

import pytest

from ldopy.extract import Extraction, GainStage
from ldopy.loopmodel import LoopModelError, loop_margins
from ldopy.loopsizing import main, number, sweep, sweep_grid, sweep_option, swept_parameters
from test_loopmodel import loop, near

CASES = Path(__file__).parent / "cases"


# SIZING SWEEP

def extraction(load, p, drawn=None):
    drawn = drawn or {"Cc1": p.Cc1, "Cc2": p.Cc2, "Rf": p.Rf, "C0": p.C0}
    return Extraction("typ", load, p, GainStage(g_mc1=5e-5, g_sc1=6e-5, R_c1=40e3, Kc=1.0), drawn, "op", {}, {})


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_sweep_takes_the_worst_load_in_either_order(order):
    steady, ringing = extraction(0.0, loop()), extraction(20e-3, loop(C1=0.1e-12))
    expected = {0.0: loop_margins(steady.parameters).phase_margin_deg,
                20e-3: loop_margins(ringing.parameters).phase_margin_deg}
    assert expected[0.0] - expected[20e-3] > 30
    extractions = [(steady, ringing)[k] for k in order]
    (settings, worst_margin, by_load, reasons), = sweep(extractions, {"C0": [0.0]})
    assert settings == {"C0": 0.0}
    assert worst_margin == near(expected[20e-3], abs=1e-9)
    assert by_load == near(expected, abs=1e-9)
    assert reasons == {}


def test_sweep_grid_of_two_names_and_unreadable_points():
    # C_L down to 10 pF puts the crossover above the 1 GHz sweep, which is unreadable and counts as worst
    results = sweep([extraction(0.0, loop())], {"C0": [0.0, 1e-12], "Rf": [0.0]})
    assert [settings for settings, *_ in results] == [{"C0": 0.0, "Rf": 0.0}, {"C0": 1e-12, "Rf": 0.0}]
    (_, worst_margin, _, reasons), = sweep([extraction(0.0, loop(C_L=10e-12))], {"C0": [0.0]})
    assert worst_margin == -math.inf
    assert "highest frequency" in reasons[0.0]


def test_swept_values_keep_parasitics():
    p = loop(Cc1=3.7e-12, C0=0.65e-12, Rf=5e3, Cc2=24e-12)
    e = extraction(0.0, p, drawn={"Cc1": 3.6e-12, "Cc2": 24e-12, "Rf": 5e3, "C0": 0.6e-12})
    q = swept_parameters(e, {"Cc1": 10e-12, "C0": 1e-12, "Rf": 0.0})
    assert q.Cc1 == near(10.1e-12) and q.C0 == near(1.05e-12) and q.Rf == 0.0
    assert swept_parameters(e, {"Kc": 2.0}).g_m2 == near(2 * 5e-5 / (1 + 6e-5 * 40e3))
    assert swept_parameters(e, {"Rc1": 0.0}).g_m2 == near(5e-5)
    with pytest.raises(LoopModelError, match="cannot sweep Cx"):
        swept_parameters(e, {"Cx": 1.0})
    with pytest.raises(LoopModelError, match="Cc1"):
        swept_parameters(e, {"Cc1": -1e-12})


def test_sweep_refuses_empty_and_too_many():
    e = extraction(0.0, loop())
    with pytest.raises(LoopModelError, match="one or two"):
        sweep([e], {})
    with pytest.raises(LoopModelError, match="one or two"):
        sweep([e], {"C0": [0.0], "Rf": [0.0], "Cc1": [0.0]})
    with pytest.raises(LoopModelError, match="no values"):
        sweep([e], {"C0": []})


def test_sweep_options():
    assert number("4p") == near(4e-12) and number("5k") == 5e3 and number("1meg") == 1e6
    assert number("20e-3") == near(20e-3)
    assert sweep_option("Cc1=4p,10p") == ("Cc1", [("4p", near(4e-12)), ("10p", near(1e-11))])
    assert list(sweep_grid(["Cc1=4p", "Kc=1,2"])) == ["Cc1", "Kc"]


@pytest.mark.parametrize("text", ["Cc1", "Cc1=", "Cc1=4p,,5p", "Cc9=1p", "Kc=0", "Cc1=-1p", "Cc1=abc", "=4p"])
def test_garbled_sweep_options(text):
    with pytest.raises(LoopModelError):
        sweep_option(text)


def test_sweep_grid_refuses_repeats_and_three():
    with pytest.raises(LoopModelError, match="twice"):
        sweep_grid(["Cc1=4p", "Cc1=5p"])
    with pytest.raises(LoopModelError, match="at most two"):
        sweep_grid(["Cc1=4p", "Cc2=5p", "Rf=1k"])


# COMMAND LINE, failing before any simulation

@pytest.mark.parametrize("arguments, message", [
    (["--sweep", "Cc1=x"], "'x' is not a number"),
    (["--load", "twenty"], "'twenty' is not a number"),
    (["--bench", "/nonexistent/loop"], "no such folder"),
    (["--load", "3e-3", "--bench", str(CASES)], "no run at 3 mA"),
])
def test_main_fails_plainly(arguments, message, capsys):
    assert main(arguments) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_the_model_module_runs_the_command_line():
    result = subprocess.run([sys.executable, "-m", "ldopy.loopmodel", "--load", "twenty"], capture_output=True,
                            text=True, cwd=Path(__file__).parents[1], timeout=60)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "ldopy.loopmodel: 'twenty' is not a number" in result.stderr

