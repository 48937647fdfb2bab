from pathlib import Path

import pytest

from ldopy.loopmodel import LoopModelError
from ldopy.netlist import find_roles, flatten, read_subcircuits, steering_pairs

CASES = Path(__file__).parent / "cases"
TOP = CASES / "loop_top.spice"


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
    # Mb drives Mf's gate itself, so the gate is the base
    assert roles.nets == {"ea": "ea", "rf": "xgain.rf", "gate": "gate", "gb": "xdis.gb", "gf": "xdis.gf",
                          "base": "xdis.gf", "vout": "vout", "sense": "vsense", "mbg": "xdis.mbg",
                          "mirror": "xgain.c2"}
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
    devices = flatten(read_subcircuits())
    roles = find_roles(devices)
    found = {role: [str(device) for device in devices] for role, devices in roles.devices.items()}
    assert found["pass"] == ["xpass.xmp"]
    assert found["cc1"] == ["xcore.xdis.xcc1"]
    assert found["mf"] == ["xcore.xdis.xmf"] and found["dump"] == ["xcore.xdis.xmd"]
    assert found["gate_diode"] == ["xcore.xdis.xma"] and found["dump_diode"] == ["xcore.xdis.xmx"]
    assert found["replica"] == ["xcore.xdis.xmfr"] and found["replica_out"] == ["xcore.xdis.xmpfo"]
    assert found["fast_plus"] == ["xcore.xgain.xmgp"] and found["fast_minus"] == ["xcore.xgain.xmgm"]
    assert found["inputs"] == ["xcore.xea.xmis1", "xcore.xea.xmis2"] and found["mirror"] == ["xcore.xea.xmmo"]
    assert len(found["mc3"]) == 4
    assert {roles.nets[node] for node in ("gf", "gx", "base", "gk")} == {"xdis.ca", "xdis.cx", "xdis.vbase",
                                                                          "xdis.kx"}
    # every path is wired straight to the gate; Mf and the dump share gb, which is no steering pair
    assert steering_pairs(devices) == {} and roles.steering == {}


def test_roles_of_the_redesigned_core():
    roles = find_roles(flatten(read_subcircuits(CASES / "loop_core.spice")))
    assert roles.nets == {"ea": "ea", "rf": "xgain.rf", "gate": "gate", "vout": "vout", "sense": "vsense",
                          "gb": "xdis.gb", "gf": "xdis.ca", "gx": "xdis.cx", "gk": "xdis.kx", "base": "xdis.vbase",
                          "mbg": "xdis.mbg", "mirror": "xgain.c2", "replica": "xdis.fp", "fast_tail": "xgain.tg",
                          "fast_plus": "xgain.gp", "fast_minus": "xgain.gm", "fast_down": "xgain.gn"}
    found = {role: [str(device) for device in devices] for role, devices in roles.devices.items()}
    assert found["mf"] == ["xdis.xmf"] and found["dump"] == ["xdis.xmd"]
    assert found["is"] == ["xdis.xmis", "xdis.xmk"] and found["sink_diode"] == ["xdis.xmkd"]
    assert found["sink_base"] == ["xdis.xmxs"] and found["mb"] == ["xdis.xmb"] and found["ib"] == ["xdis.xmab"]
    assert found["gate_diode"] == ["xdis.xma"] and found["dump_diode"] == ["xdis.xmx"]
    assert found["replica"] == ["xdis.xmfr"] and found["replica_diode"] == ["xdis.xmpf"]
    assert found["replica_out"] == ["xdis.xmpfo"]
    assert found["fast_plus"] == ["xgain.xmgp"] and found["fast_minus"] == ["xgain.xmgm"]
    assert found["fast_plus_diode"] == ["xgain.xmpg"] and found["fast_plus_out"] == ["xgain.xmpgo"]
    assert found["fast_minus_diode"] == ["xgain.xmpm"] and found["fast_minus_turn"] == ["xgain.xmpmo"]
    assert found["fast_minus_nmos_diode"] == ["xgain.xmnm"] and found["fast_minus_out"] == ["xgain.xmnmo"]
    assert found["fast_tail"] == ["xgain.xmtg"]
    # the fast pair's sense input is not an amplifier input, and the mirror sits under its cascode
    assert found["inputs"] == ["xea.xmis"] and found["references"] == ["xea.xmir"]
    assert found["mirror_cascode"] == ["xea.xnmo"] and found["mirror"] == ["xea.xmmo"]
    assert found["cascode"] == ["xea.xmcr"] and found["fold"] == ["xea.xmcr", "xea.xmce"]
    assert roles.steering == {}


def test_dump_gate_off_the_base_is_refused():
    with pytest.raises(LoopModelError, match="no diode setting the dump's gate"):
        find_roles(flatten(read_subcircuits(CASES / "loop_core_dump_diode.spice")))


def test_roles_behind_steering_pairs():
    roles = find_roles(flatten(read_subcircuits(CASES / "loop_steered.spice")))
    found = {role: [str(device) for device in devices] for role, devices in roles.devices.items()}
    assert found["mf"] == ["xdis.xmf"] and found["mc3"] == ["xgain.xmc3"]
    assert roles.nets["gb"] == "xdis.gb" and roles.nets["gf"] == "xdis.gf"
    discharge, main = roles.steering["discharge"], roles.steering["main"]
    assert discharge.node == "xdis.sd" and main.node == "xgain.sm"
    assert [str(device) for device in discharge.gate_branch] == ["xdis.xmsg"]
    assert [str(device) for device in discharge.dump_branch] == ["xdis.xmsd"]
    assert [str(device) for device in main.gate_branch] == ["xgain.xmgg1", "xgain.xmgg2"]
    assert [str(device) for device in main.dump_branch] == ["xgain.xmgd"]
    assert found["discharge_pair"] == ["xdis.xmsg", "xdis.xmsd"]


def test_a_pair_of_the_other_kind_carries_no_path():
    # Mf's drain on the sources of a PMOS pair: no path into the gate, so no Mf
    with pytest.raises(LoopModelError, match="no Mf"):
        find_roles(flatten(read_subcircuits(CASES / "loop_wrong_pair.spice")))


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


def test_mc3_split_between_the_gate_and_a_pair_is_refused():
    with pytest.raises(LoopModelError, match="Mc3 devices end on several nets: gate, xgain.sm"):
        find_roles(flatten(read_subcircuits(CASES / "loop_split_mc3.spice")))

