import csv
import re
import shutil
from pathlib import Path

import pytest

from ldopy import stress
from ldopy.netlist import flatten_deck, read_deck
from ldopy.waveform import Waveform

CASES = Path(__file__).parent / "cases"

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None or not Path("/opt/pdk/ihp-sg13g2").is_dir(),
                                   reason="ngspice and the kit are needed")


def run_folder(tmp_path, deck, cells):
    folder = tmp_path / "signoff" / "case" / "typ"
    folder.mkdir(parents=True)
    shutil.copy(CASES / deck, folder / "run.sp")
    shutil.copy(CASES / cells, folder / "cells.spice")
    return folder


def read_csv(path):
    with open(path) as handle:
        return {(row["device"], row["quantity"]): row for row in csv.DictReader(handle)}


# DECK READING AND REWRITE

def test_the_pair_deck_flattens_to_kit_devices_and_sources(tmp_path):
    folder = run_folder(tmp_path, "stress_pair.sp", "stress_cells.spice")
    elements = {element.path: element for element in flatten_deck(*read_deck(folder / "run.sp"))}
    assert elements["xdut.xmn"].kind == "sg13_hv_nmos" and elements["xdut.xmn"].nets == ("a", "g", "0", "0")
    assert elements["xdut.xmp"].nets == ("a", "g", "vin", "vin")
    assert elements["xdut.xr1"].kind == "rppd" and elements["xdut.xr1"].nets == ("vin", "a")
    assert elements["xdut.xc1"].kind == "cap_cmim" and elements["xdut.xc1"].nets == ("g", "0")
    assert elements["vg"].kind == "v"
    assert len(elements) == 9


def test_an_unknown_device_line_is_an_error(tmp_path):
    folder = run_folder(tmp_path, "stress_pair.sp", "stress_cells.spice")
    with open(folder / "cells.spice", "a") as cells:
        cells.write("Q1 a g 0 npn_made_up\n")
    assert stress.main([str(folder), "--out", str(tmp_path / "out")]) == 1


def test_rewrite_keeps_each_transient_and_saves_after_a_reset():
    deck = "\n".join(["title", "R1 a 0 1k", ".meas tran x max v(a)", ".control", "save v(a)",
                      "tran 50n 1.5m 0 50n", "meas tran y avg v(a) from=1u to=2u", "echo $&y",
                      "alterparam ramp=1m", "reset", "save v(a)", "tran 0.5u 1.2m", ".endc", ".end"])
    text, ends = stress.rewrite(deck, ["a", "b"])
    assert ends == [pytest.approx(1.5e-3), pytest.approx(1.2e-3)]
    control = text.split(".control")[1].splitlines()
    assert control[1:] == ["set filetype=binary", "save a b", "destroy all", "tran 50n 1.5m 0 50n",
                           "write stress_1.raw", "alterparam ramp=1m", "reset", "save a b", "destroy all",
                           "tran 0.5u 1.2m", "write stress_2.raw", ".endc", ".end"]
    assert ".meas" not in text


def test_rewrite_writes_a_stopped_transient_after_its_last_resume():
    deck = "\n".join(["title", ".tran 10n 1m", ".control", "save v(a)", "stop when time > 20u", "run",
                      "set nostepsizelimit", "delete all", "stop when time > 0.9m", "resume",
                      "unset nostepsizelimit", "delete all", "resume", "meas tran y avg v(a)", ".endc"])
    text, ends = stress.rewrite(deck, ["a"])
    assert ends == [pytest.approx(1e-3)]
    control = text.split(".control")[1].splitlines()
    assert control[1:] == ["set filetype=binary", "save a", "stop when time > 20u", "destroy all", "run",
                           "set nostepsizelimit", "delete all", "stop when time > 0.9m", "resume",
                           "unset nostepsizelimit", "delete all", "resume", "write stress_1.raw", ".endc",
                           ".end"]


def test_rewrite_refuses_control_flow():
    deck = "\n".join(["title", ".tran 1n 1u", ".control", "if 1", "run", "end", ".endc"])
    with pytest.raises(stress.StressError):
        stress.rewrite(deck, ["a"])


def test_a_missing_node_is_an_error():
    wave = Waveform("run.raw", [0.0, 1.0], {"a": [0.0, 1.0]})
    with pytest.raises(stress.StressError, match="node b not found"):
        stress.voltage(wave, "b")


# KNOWN ANSWERS

@needs_ngspice
def test_known_answers_of_the_pair(tmp_path, capsys):
    folder = run_folder(tmp_path, "stress_pair.sp", "stress_cells.spice")
    out = tmp_path / "out"
    assert stress.main([str(folder), "--out", str(out)]) == 0
    rows = read_csv(out / "stress.csv")

    def figure(device, quantity):
        row = rows[(device, quantity)]
        return float(row["worst_v"]), float(row["time_s"])

    # NMOS drain a, gate g, source ground; PMOS source on VIN
    assert figure("xdut.xmn", "vgs") == pytest.approx((3.3, 1e-6), abs=1e-9)
    assert figure("xdut.xmn", "vgd") == pytest.approx((3.5, 3e-6), abs=1e-9)
    assert figure("xdut.xmn", "vds")[0] == pytest.approx(1.0, abs=1e-9)
    assert figure("xdut.xmp", "vgs") == pytest.approx((3.6, 0.0), abs=1e-9)
    assert figure("xdut.xmp", "vds") == pytest.approx((3.8, 3e-6), abs=1e-9)
    assert figure("xdut.xr1", "v") == pytest.approx((3.8, 3e-6), abs=1e-9)
    assert figure("xdut.xr2", "v") == pytest.approx((0.3, 5e-6), abs=1e-9)
    assert figure("xdut.xc1", "v") == pytest.approx((3.3, 1e-6), abs=1e-9)
    assert ("vg", "v") not in rows
    assert {row["run"] for row in rows.values()} == {"complete"}

    printed = capsys.readouterr().out
    assert "complete, 1 transient(s) to 6 us" in printed
    assert "largest excursion above VIN, powered: 300.0 mV on h at 5 us" in printed
    assert "largest excursion below ground, powered: 200.0 mV on a at 3 us" in printed
    assert "MOS over 3.3 V in |V_GD|: 2 (xdut 2)" in printed


@needs_ngspice
def test_a_run_that_stops_early_fails_and_says_where(tmp_path, capsys):
    folder = run_folder(tmp_path, "stress_stop.sp", "stress_inverter.spice")
    out = tmp_path / "out"
    assert stress.main([str(folder), "--out", str(out)]) == 1
    printed = capsys.readouterr().out
    assert re.search(r"STOPPED EARLY, transient 1 reached 100\.\d ns of 1 us", printed)
    assert "Timestep too small" in printed
    rows = read_csv(out / "stress.csv")
    assert all(re.fullmatch(r"stopped at 1\.00\d+e-07 s of 1e-06 s", row["run"]) for row in rows.values())
