import math
import os
import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from ldopy.loopmodel import (FREQUENCIES, Extraction, GainStage, LoopModelError, LoopParameters, bench_margins,
                             closed_loop_poles, extract, find_roles, flatten, loop_gain, loop_margins, lump,
                             main, number, probe_runs, read_corners, read_printed, read_subcircuits, sweep,
                             sweep_grid, sweep_option, swept_parameters)
from synthetic import write_wrdata

CASES = Path(__file__).parent / "cases"
TOP = CASES / "loop_top.spice"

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


@pytest.mark.parametrize("name, value", [("Cc1", -1e-12), ("g_mp", math.nan), ("R_out", math.inf),
                                         ("R2", 0.0), ("g_m1", True), ("C_L", None)])
def test_parameters_refuse_bad_values(name, value):
    with pytest.raises(LoopModelError, match=name):
        loop(**{name: value})


# NETLIST AND ROLES

def test_reader_flattens_includes_continuations_and_comments():
    devices = {device.path: device for device in flatten(read_subcircuits(TOP))}
    assert len(devices) == 28
    assert devices["xea.xmi2"].nets == ("xea.fr", "vref", "xea.tr", "vss")      # continued line
    assert devices["xea.xrt"].nets == ("xea.ts", "xea.tr")                      # after a $ comment
    assert devices["xpass.xmp"].kind == "pmos" and devices["xpass.xmp"].nets == ("vout", "gate", "vin", "vin")
    assert devices["xgain.xcc2"].kind == "capacitor"
    assert devices["xdis.xmf"].vector("gm") == "@n.xdut.xdis.xmf.nsg13_hv_nmos[gm]"
    assert devices["xgain.xrf"].vector("r_ac") == "@n.xdut.xgain.xrf.nr1[r_ac]"


def test_roles_by_connectivity():
    roles = find_roles(flatten(read_subcircuits(TOP)))
    assert roles.nets == {"ea": "ea", "rf": "xgain.rf", "gate": "gate", "gb": "xdis.gb", "gf": "xdis.gf",
                          "vout": "vout", "sense": "vsense", "mbg": "xdis.mbg"}
    found = {role: [str(device) for device in devices] for role, devices in roles.devices.items()}
    assert found["pass"] == ["xpass.xmp"]
    assert found["mf"] == ["xdis.xmf"]
    assert found["cc1"] == ["xdis.xcc1"] and found["cc2"] == ["xgain.xcc2"] and found["rf"] == ["xgain.xrf"]
    assert found["mc1"] == ["xgain.xmc1"] and found["rc1"] == ["xgain.xrc1"]
    assert found["mc2"] == ["xgain.xmc2"] and found["mc3"] == ["xgain.xmc3"]
    assert found["follower"] == ["xdis.xmsf"] and found["mb"] == ["xdis.xmb"] and found["c0"] == ["xdis.xc0"]
    assert found["inputs"] == ["xea.xmi1"] and found["references"] == ["xea.xmi2"] and found["rt"] == ["xea.xrt"]
    assert found["mirror"] == ["xea.xmmo"] and found["mirror_diode"] == ["xea.xmmd"]


def test_the_project_regulator_has_every_role():
    roles = find_roles(flatten(read_subcircuits()))
    assert [str(device) for device in roles.devices["pass"]] == ["xpass.xmp"]
    assert [str(device) for device in roles.devices["cc1"]] == ["xdis.xcc1"]


def test_split_fold_and_cascoded_mirror():
    devices = flatten(read_subcircuits(CASES / "loop_split_fold.spice"))
    roles = find_roles(devices)
    found = {role: [str(device) for device in devices] for role, devices in roles.devices.items()}
    assert found["mirror"] == ["xea.xmmo"] and found["mirror_cascode"] == ["xea.xnmo"]
    assert found["mirror_diode"] == ["xea.xmmd"] and found["cascode"] == ["xea.xmcr"]
    assert found["fold_cascodes"] == ["xea.xmcr", "xea.xmce"] and found["rt"] == []

    # A third of the fold reaches ea, and the mirror passes its share of the other half.
    point = operating_point(devices, {"xea.xmi1": dict(gm=6e-5), "xea.xmcr": dict(gm=1e-5),
                                      "xea.xmce": dict(gm=2e-5), "xea.xmmo": dict(gm=2e-5, gds=1e-8),
                                      "xea.xmmd": dict(gm=6e-5, gds=1e-7)})
    p, _, _ = lump(point, devices, roles)
    mirror = 2e-5 / (6e-5 + 1e-7)
    assert p.g_m1 == near(6e-5 * (1 / 3 + mirror) / 2, rel=1e-9)
    unsplit = 6e-5 * (1 + mirror) / 2
    assert p.g_m1 < unsplit / 2


def test_cc1_to_ground_is_refused():
    with pytest.raises(LoopModelError, match="no Cc1"):
        find_roles(flatten(read_subcircuits(CASES / "loop_no_cc1.spice")))


def test_two_pass_devices_are_refused():
    with pytest.raises(LoopModelError, match="2 devices fit PMOS pass device"):
        find_roles(flatten(read_subcircuits(CASES / "loop_two_pass.spice")))


def test_missing_empty_and_garbled_netlists(tmp_path):
    with pytest.raises(LoopModelError, match="no such file"):
        read_subcircuits(tmp_path / "none.spice")
    with pytest.raises(LoopModelError, match="no subcircuit"):
        read_subcircuits(CASES / "empty.txt")
    with pytest.raises(LoopModelError, match="unknown subcircuit or device mini_gainz"):
        flatten(read_subcircuits(CASES / "loop_garbled.spice"))
    short = tmp_path / "short.spice"
    short.write_text(f".include {CASES / 'loop_cells.spice'}\n.subckt ldo vin vss gate vout\n"
                     "Xpass vin vss gate mini_pass\n.ends\n")
    with pytest.raises(LoopModelError, match="3 nodes for mini_pass's 4 ports"):
        flatten(read_subcircuits(short))
    missing = tmp_path / "missing_include.spice"
    missing.write_text(".include nowhere.spice\n.subckt ldo a b\n.ends\n")
    with pytest.raises(LoopModelError, match="nowhere.spice: no such file"):
        read_subcircuits(missing)


# LUMPING FROM AN OPERATING POINT

def operating_point(devices, overrides):
    """A made-up point: every MOS at gm 100 uS, gds 1 uS and no capacitance, unless overridden."""
    point = {"method": "op", "voltages": {}, "devices": {}}
    for device in devices:
        if device.kind in ("nmos", "pmos"):
            values = dict.fromkeys(["ids", "gmb", "cgg", "cgs", "cgd", "cgb", "cgsol", "cgdol", "cjs", "cjd",
                                    "vds", "vdss"], 0.0)
            values.update(gm=1e-4, gds=1e-6)
        elif device.kind == "resistor":
            values = {"r_ac": 1e4}
        else:
            values = {"capacitance": 1e-12}
        values.update(overrides.get(device.path, {}))
        point["devices"][device.path] = values
    return point


def test_lump_by_hand():
    devices = flatten(read_subcircuits(TOP))
    roles = find_roles(devices)
    point = operating_point(devices, {
        "xpass.xmp": dict(gm=0.05, gds=4e-4, cgs=5e-12, cgsol=1e-12, cgd=0.1e-12, cgdol=0.5e-12, cgb=1e-12,
                          cjd=0.3e-12),
        "xpass.xrb": dict(r_ac=120e3),
        "xgain.xmc1": dict(gm=1e-4, gmb=2e-5, gds=1e-6),
        "xgain.xrc1": dict(r_ac=40e3),
        "xgain.xmc2": dict(gm=8e-5, gds=2e-6),
        "xgain.xmc3": dict(gm=1.6e-4, gds=3e-6),
        "xgain.xmi2": dict(gds=5e-7),
        "xgain.xcc2": dict(capacitance=24e-12),
        "xgain.xrf": dict(r_ac=5e3),
        "xdis.xcc1": dict(capacitance=3.6e-12),
        "xdis.xc0": dict(capacitance=0.6e-12),
        "xdis.xmf": dict(gm=3e-4, gmb=5e-5, gds=6e-6, cgs=20e-15),
        "xdis.xmis": dict(gds=1.5e-6),
        "xdis.xmsf": dict(gm=2e-4, gds=1e-6, cgs=50e-15),
        "xdis.xmsb": dict(gds=4e-6),
        "xdis.xmb": dict(gm=1.7e-5, gds=5e-8),
        "xdis.xmib": dict(gds=4e-8),
        "xea.xmi1": dict(gm=6e-5, gmb=1e-5, gds=1e-7, cgs=40e-15),
        "xea.xrt": dict(r_ac=120e3),
        "xea.xmmo": dict(gm=5e-5, gds=1e-7),
        "xea.xmmd": dict(gm=5e-5, gds=1e-7),
    })
    p, gain_stage, drawn = lump(point, devices, roles)

    # pass device, degenerated by the supply's 0.5 Ohm, and the output with the bleed and 100 pF
    assert p.g_mp == near(0.05 / (1 + (0.05 + 4e-4) * 0.5), rel=1e-9)
    assert p.R_out == near(1 / (4e-4 + 1 / 120e3), rel=1e-9)
    assert p.C_L == near(100.3e-12, rel=1e-9)
    assert p.C_GD == near(0.6e-12, rel=1e-9)
    assert p.Cg == near(7e-12, rel=1e-9)           # C_GS, its overlap and C_GB of the pass device

    # gain stage: Kc = g_mc3 / (g_mc2 + g_dsc2 + Mc1's degenerated g_ds), g_m2 = Kc g_mc1 / (1 + g_s R_c1)
    g_s = 1e-4 + 2e-5 + 1e-6
    kc = 1.6e-4 / (8e-5 + 2e-6 + 1e-6 / (1 + g_s * 40e3))
    assert gain_stage.Kc == near(kc, rel=1e-9)
    assert p.g_m2 == near(kc * 1e-4 / (1 + g_s * 40e3), rel=1e-9)
    assert gain_stage.g_m2() == near(p.g_m2, rel=1e-9)
    assert p.R2 == near(1 / (3e-6 + 5e-7), rel=1e-9)

    # amplifier: split tail over R_T, the fold and the mirror each passing half
    mirror = 5e-5 / (5e-5 + 1e-7)
    assert p.g_m1 == near(6e-5 / (1 + (6e-5 + 1e-5 + 1e-7) * 120e3 / 2) * (1 + mirror) / 2, rel=1e-9)

    # discharge path
    assert p.Cc1 == near(3.6e-12) and p.Cc2 == near(24e-12) and p.Rf == near(5e3)
    assert p.C0 == near(0.62e-12, rel=1e-9)        # C0 and Mf's C_GS
    assert p.g_mf == 3e-4 and p.g_mbf == 5e-5 and p.g_dsf == 6e-6
    assert p.g_is == near(1.5e-6, rel=1e-9)
    assert p.a_f == near(2e-4 / (4e-6 + 2e-4 + 1e-6), rel=1e-9)
    assert p.R_b == near(1 / (5e-8 + 4e-8), rel=1e-9)
    # a gate-source capacitance whose source follows counts by the share that does not follow
    assert p.C_gb == near(50e-15 * (1 - p.a_f), rel=1e-9)
    follow = 6e-5 / (1 / 120e3 + 1e-6 + 6e-5 + 1e-5 + 1e-7)
    assert p.C_s == near(40e-15 * (1 - follow), rel=1e-9)
    assert drawn == {"Cc1": near(3.6e-12), "Cc2": near(24e-12), "Rf": near(5e3),
                     "C0": near(0.6e-12)}


def test_read_printed():
    text = "Note: something\nv(vout) = 1.199e+00\n@n.xdut.x.n1[gm] = 2.5e-04\nv(gate)[last] = 2.2\nx = y\n"
    assert read_printed(text) == {"v(vout)": 1.199, "@n.xdut.x.n1[gm]": 2.5e-4, "v(gate)": 2.2}


def test_corners_missing_empty_and_garbled(tmp_path):
    with pytest.raises(LoopModelError, match="no such file"):
        read_corners(tmp_path / "none.toml")
    empty = tmp_path / "empty.toml"
    empty.write_text("")
    with pytest.raises(LoopModelError, match="no corners"):
        read_corners(empty)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = typ\n")
    with pytest.raises(LoopModelError, match="garbled.toml"):
        read_corners(garbled)
    incomplete = tmp_path / "incomplete.toml"
    incomplete.write_text('[[corner]]\nname = "typ"\nprocess = "tt"\n')
    with pytest.raises(LoopModelError, match="corner typ is incomplete"):
        read_corners(incomplete)
    assert read_corners()["typ"].vdd == near(3.3)


# BENCH FILES

def write_bench(folder, index, p):
    for prefix, run in zip(("loop_v", "loop_i"), probe_runs(FREQUENCIES, p)):
        write_wrdata(folder / f"{prefix}{index}.txt", FREQUENCIES, list(run))


def test_bench_margins_read_the_right_load(tmp_path):
    no_load, full_load = loop(C1=0.1e-12), loop(C1=0.3e-12)
    write_bench(tmp_path, 0, no_load)
    write_bench(tmp_path, 4, full_load)
    assert loop_margins(no_load).phase_margin_deg - loop_margins(full_load).phase_margin_deg > 10
    assert bench_margins(tmp_path, 0.0).phase_margin_deg == near(loop_margins(no_load).phase_margin_deg,
                                                                         abs=1e-6)
    assert bench_margins(tmp_path, 20e-3).phase_margin_deg == near(
        loop_margins(full_load).phase_margin_deg, abs=1e-6)


def test_bench_missing_empty_and_garbled(tmp_path):
    with pytest.raises(LoopModelError, match="no such folder"):
        bench_margins(tmp_path / "none", 0.0)
    with pytest.raises(LoopModelError, match="no such file"):
        bench_margins(tmp_path, 0.0)
    with pytest.raises(LoopModelError, match="no run at 2 mA"):
        bench_margins(tmp_path, 2e-3)
    write_bench(tmp_path, 0, loop(C1=0.1e-12))
    shutil.copy(CASES / "empty.txt", tmp_path / "loop_i0.txt")
    with pytest.raises(LoopModelError, match="empty file"):
        bench_margins(tmp_path, 0.0)
    shutil.copy(CASES / "wrdata_garbled.txt", tmp_path / "loop_i0.txt")
    with pytest.raises(LoopModelError, match="bench at 0 mA"):
        bench_margins(tmp_path, 0.0)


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


def test_extract_refuses_bad_corner_and_load(tmp_path):
    with pytest.raises(LoopModelError, match="no corner tpy"):
        extract("tpy", 0.0, tmp_path, pdk_root="/nonexistent")
    with pytest.raises(LoopModelError, match="not a current"):
        extract("typ", -1e-3, tmp_path, pdk_root="/nonexistent")


# ONE OPERATING POINT ON THE REGULATOR (ngspice, about 2 s)

@pytest.mark.skipif(shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"),
                    reason="needs ngspice and PDK_ROOT")
def test_extraction_at_typ_no_load(tmp_path):
    found = extract("typ", 0.0, tmp_path)
    assert found.method == "op"
    assert found.voltages["vout"] == near(1.2, abs=0.02)
    assert found.parameters.C_L > 100e-12
    assert found.drawn["Cc1"] == near(found.parameters.Cc1)
    margin = loop_margins(found.parameters).phase_margin_deg
    assert 30 < margin < 70
