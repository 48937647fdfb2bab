"""break_at_mb on small extracted netlists of known answer."""
import pytest

from ldopy.local_loop import LocalLoopError, break_at_mb

CORE = """* extracted
.subckt ldo_core vin vss vref vsense gate vout nb pb excess
X1 xdis_vbase xdis_mbg vss vss sg13_hv_nmos w=2u l=1u
X2 vss xdis_gb xdis_mbg xdis_mbg sg13_hv_pmos w=10u l=1u
X3 vss vss vss vss sg13_hv_nmos w=2u l=1u
Cw0 xdis_mbg vss 1f
.ends ldo_core
.subckt other a b
X1 xdis_vbase xdis_mbg vss vss sg13_hv_nmos w=2u l=1u
.ends other
"""


def test_mb_gate_moves_to_the_probe_port():
    probed, gate = break_at_mb(CORE)
    assert gate == "xdis_mbg"
    lines = probed.splitlines()
    assert lines[1] == ".subckt ldo_core vin vss vref vsense gate vout nb pb excess xdis_mbg mbg_probe"
    assert lines[2].split()[:5] == ["X1", "xdis_vbase", "mbg_probe", "vss", "vss"]
    # the follower keeps its own connection to mbg, and other subcircuits are left alone
    assert lines[3].split()[3] == "xdis_mbg"
    assert "X1 xdis_vbase xdis_mbg vss vss" in probed.split(".ends ldo_core")[1]


def test_either_diffusion_may_come_first():
    probed, _ = break_at_mb(CORE.replace("X1 xdis_vbase xdis_mbg vss vss", "X1 vss xdis_mbg xdis_vbase vss", 1))
    assert probed.splitlines()[2].split()[:5] == ["X1", "vss", "mbg_probe", "xdis_vbase", "vss"]


def test_continuation_lines_are_joined():
    probed, _ = break_at_mb(CORE.replace("X1 xdis_vbase xdis_mbg vss vss sg13_hv_nmos", "X1 xdis_vbase\n+ xdis_mbg vss vss sg13_hv_nmos", 1))
    assert probed.splitlines()[2].split()[:3] == ["X1", "xdis_vbase", "mbg_probe"]


def test_nets_without_the_x_prefix():
    probed, gate = break_at_mb(CORE.replace("xdis_", "dis_"))
    assert gate == "dis_mbg"


@pytest.mark.parametrize("text, message", [
    (CORE.replace(".subckt ldo_core", ".subckt ldo_top"), "no .subckt ldo_core"),
    (CORE.replace(".ends ldo_core\n", "").replace(".subckt other a b\n", "").replace(".ends other\n", ""), "no .ends"),
    (CORE.replace("xdis_vbase", "xdis_other"), "no net"),
    (CORE.replace("X3 vss vss vss vss", "X3 xdis_vbase xdis_mbg vss vss"), "found 2 devices"),
])
def test_what_it_cannot_do_is_an_error(text, message):
    with pytest.raises(LocalLoopError, match=message):
        break_at_mb(text)
