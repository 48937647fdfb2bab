"""Small-signal model of the regulator's whole loop, after Wang et al. section 3, extended.

The parameters come from one ngspice operating point of top/ldo.spice at a corner and load; the
loop gain is read with the loop bench's own probe (Tian's double injection at vsense) and its
margins with the bench's own function, so that model and bench print figures of one kind.

    python -m ldopy.loopmodel --corner typ --load 0 --load 20e-3 --bench DIR --out RUNS
    python -m ldopy.loopmodel --corner slow_hot --sweep Cc1=2p,4p,8p --sweep Rc1=0,40k,120k
"""
import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import asdict, dataclass, field, fields, replace
from pathlib import Path

import numpy as np

from ldopy.gmid import SizingError, spiceinit_text
from ldopy.measure import MeasureError, ProbeRun, loop_gain_tian, margins
from ldopy.post import LOOP_CURRENT_PREFIX, LOOP_VECTORS
from ldopy.waveform import WaveformError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "top" / "ldo.spice"
LIMITS = ROOT / "signoff" / "ldo.limits.toml"
RUNS = ROOT / "build" / "loopmodel"

# The loop bench's sweep and its five loads, in the order of its loop_v0..4 files
FREQUENCIES = np.logspace(1, 9, 161)
BENCH_LOADS = [0.0, 100e-6, 1e-3, 5e-3, 20e-3]
SIZING_LOADS = [0.0, 20e-3]

# Bench around the regulator, as in benches/loop.sp
SUPPLY_RESISTANCE = 0.5
REFERENCE_RESISTANCE = 10e3
LOAD_CAPACITANCE = 100e-12
OPTIONS = "seed=1 method=gear reltol=1e-4"     # as signoff writes them


class LoopModelError(ValueError):
    """A parameter set, netlist or simulation from which the loop model cannot be built."""


# PARAMETERS

@dataclass(frozen=True)
class LoopParameters:
    """Small-signal parameters of the whole loop in SI units, named as in Wang et al., section 3."""
    g_m1: float     # amplifier, vsense to ea, degenerated pair and folded mirror
    R1: float       # ea node
    C1: float
    Cc2: float      # charge path, vsense to rf
    Rf: float       # rf to ea, 0 joins Cc2 straight to ea
    g_m2: float     # Kc g_mc1,eff, ea to gate
    R2: float       # gate node, every drain on it but Mf's
    Cg: float
    C_GD: float     # pass device, gate to vout
    g_mf: float     # Mf, gate gf, source gb, drain on the pass gate
    g_mbf: float
    g_dsf: float
    Cc1: float      # discharge path, vsense to gb
    C_gb: float
    g_is: float     # sink Is on gb
    g_mb: float     # Mb, gate fed from gb through the follower
    R_b: float      # gf node
    C0: float       # with Mf's gate capacitance
    a_f: float      # PMOS follower gain, gb to Mb's gate
    g_mp: float     # pass device
    R_out: float    # pass g_ds, bleed and load
    C_L: float
    C_s: float      # sense node, amplifier inputs

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise LoopModelError(f"parameter {item.name} is {value!r}, not a number")
            if not math.isfinite(value) or value < 0:
                raise LoopModelError(f"parameter {item.name} is {value!r}, not a finite number of at least 0")
        for name in ("R1", "R2", "R_b", "R_out"):
            if getattr(self, name) == 0:
                raise LoopModelError(f"parameter {name} is 0, a node resistance must be positive")

    @classmethod
    def from_mapping(cls, values):
        """Parameters from a mapping of name to number, refusing missing, unknown or garbled entries."""
        names = [item.name for item in fields(cls)]
        missing = [name for name in names if name not in values]
        unknown = sorted(set(values) - set(names))
        if missing:
            raise LoopModelError(f"missing parameter{'s' * (len(missing) > 1)}: {', '.join(missing)}")
        if unknown:
            raise LoopModelError(f"unknown parameter{'s' * (len(unknown) > 1)}: {', '.join(unknown)}")
        converted = {}
        for name in names:
            try:
                converted[name] = float(values[name])
            except (TypeError, ValueError):
                raise LoopModelError(f"parameter {name} is {values[name]!r}, not a number") from None
        return cls(**converted)


# NODAL MODEL
# Wang et al. write the loop as Norton equations at the pass gate and the output, (18) and (19),
# with the two fast paths folded in as currents, (12) to (17). Here every node of those equations
# keeps its own row, so nothing is dropped: the pass device's C_GS (in Cg) and C_GD, the load
# C_L (the paper's C_INT), Mf's output conductance and the local loop's pole at gf stay in.
# Unknowns are the node voltages below. The follower from gb to Mb's gate is a gain a_f with no
# node of its own, and Mf's gate capacitance is lumped into C0 at gf.

NODES = ("ea", "rf", "gate", "gb", "gf", "vout", "sense")
EA, RF, GATE, GB, GF, VOUT, SENSE = range(len(NODES))


def nodal_matrices(p):
    """Conductance and capacitance matrices G, C of the open loop, so that (G + s C) v = injected currents."""
    n = len(NODES)
    G = np.zeros((n, n))
    C = np.zeros((n, n))

    def conductance(matrix, a, b, value):
        matrix[a, a] += value
        if b is not None:
            matrix[b, b] += value
            matrix[a, b] -= value
            matrix[b, a] -= value

    def transconductance(into, control, value):
        # value * v(control) flows into node into, so it leaves on the left-hand side with a minus
        G[into, control] -= value

    # ea: the amplifier's output current g_m1 v(sense) into R1 || C1, the paper's I_in R1
    conductance(G, EA, None, 1 / p.R1)
    conductance(C, EA, None, p.C1)
    transconductance(EA, SENSE, p.g_m1)

    # charge path, (12) and (14): Cc2 from sense through Rf into ea; the paper has Rf = 0
    if p.Rf > 0:
        conductance(G, RF, EA, 1 / p.Rf)
        conductance(C, SENSE, RF, p.Cc2)
    else:
        conductance(C, SENSE, EA, p.Cc2)
        conductance(G, RF, None, 1.0)       # rf unused, tied down to keep the matrix regular

    # pass gate, (18): R2, C_GD to vout, and g_mc1 Kc v(ea) from Mc3; Cg adds C_GS and the
    # gate stage's own capacitance, which (18) leaves out
    conductance(G, GATE, None, 1 / p.R2)
    conductance(C, GATE, None, p.Cg)
    conductance(C, GATE, VOUT, p.C_GD)
    transconductance(GATE, EA, p.g_m2)

    # Mf, (13) before the local loop is closed: its drain current
    # g_mf (v_gf - v_gb) - g_mbf v_gb + g_dsf (v_gate - v_gb) leaves the gate and enters gb
    for into, sign in ((GATE, -1), (GB, 1)):
        transconductance(into, GF, sign * p.g_mf)
        transconductance(into, GB, -sign * (p.g_mf + p.g_mbf + p.g_dsf))
        transconductance(into, GATE, sign * p.g_dsf)

    # discharge path, (15): Cc1 from sense to gb, with the sink Is and gb's own capacitance
    conductance(C, SENSE, GB, p.Cc1)
    conductance(C, GB, None, p.C_gb)
    conductance(G, GB, None, p.g_is)

    # local loop: Mb pulls g_mb a_f v(gb) out of gf, R_b || C0, so that with C0 = 0
    # G_mfb = g_mf (1 + g_mb a_f R_b) + g_mbf as in (13)
    conductance(G, GF, None, 1 / p.R_b)
    conductance(C, GF, None, p.C0)
    transconductance(GF, GB, -p.g_mb * p.a_f)

    # output, (19): R_out || C_L and the pass current g_mp v(gate), which leaves vout as the gate rises
    conductance(G, VOUT, None, 1 / p.R_out)
    conductance(C, VOUT, None, p.C_L)
    transconductance(VOUT, GATE, -p.g_mp)

    # sense: the amplifier inputs' gates, which the paper leaves out
    conductance(C, SENSE, None, p.C_s)
    return G, C


def probe_runs(f, p):
    """The loop bench's two runs on the model: Vx from vsense to vout, then Ix into vout."""
    G, C = nodal_matrices(p)
    n = len(NODES)
    s = 2j * math.pi * np.asarray(f, dtype=float)
    matrix = np.zeros((len(s), n + 1, n + 1), complex)
    matrix[:, :n, :n] = G + s[:, None, None] * C

    # branch current of Vx, from its + node vsense to vout
    matrix[:, SENSE, n] += 1
    matrix[:, VOUT, n] -= 1
    matrix[:, n, SENSE] = 1
    matrix[:, n, VOUT] = -1
    sources = np.zeros((n + 1, 2), complex)
    sources[n, 0] = 1
    sources[VOUT, 1] = 1
    solution = np.linalg.solve(matrix, np.broadcast_to(sources, (len(s), n + 1, 2)))

    runs = []
    for run, ix in ((0, 0.0), (1, 1.0)):
        current = -solution[:, n, run]
        runs.append(ProbeRun(solution[:, VOUT, run], solution[:, SENSE, run], current - ix, current))
    return runs


def loop_gain(f, p):
    """Loop gain T(f), computed from the model's probe runs by the bench's own function."""
    try:
        return loop_gain_tian(*probe_runs(f, p))
    except MeasureError as error:
        raise LoopModelError(f"loop gain: {error}") from None


def loop_margins(p, f=FREQUENCIES):
    """Phase margin, gain margin and crossover frequencies of the model, as the bench reads them."""
    try:
        return margins(f, loop_gain(f, p))
    except MeasureError as error:
        raise LoopModelError(f"margins: {error}") from None


def closed_loop_poles(p):
    """Poles in rad/s of the regulator with vsense joined to vout, the finite eigenvalues of G + s C = 0."""
    G, C = nodal_matrices(p)
    join = np.eye(len(NODES))[:, :SENSE]
    join[SENSE, VOUT] = 1
    G, C = join.T @ G @ join, join.T @ C @ join
    try:
        mu = np.linalg.eigvals(np.linalg.solve(G, C))
    except np.linalg.LinAlgError:
        raise LoopModelError("closed loop has a singular conductance matrix") from None

    # G^-1 C x = mu x gives s = -1 / mu, and mu = 0 is a pole at infinity
    finite = np.abs(mu) > 1e-12 * np.abs(mu).max()
    return np.sort_complex(-1 / mu[finite])


# NETLIST
# The regulator is flattened from top/ldo.spice and its cells. Devices are found by what they
# connect, not by instance name, so a renamed or added part keeps its place.

KIT_DEVICES = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos", "rppd": "resistor", "rhigh": "resistor",
               "rsil": "resistor", "cap_cmim": "capacitor"}
REGULATOR = "ldo"
REGULATOR_INSTANCE = "xdut"
SUPPLIES = {"vin", "vss", "vref", "nb", "pb"}


@dataclass(frozen=True)
class Device:
    """One kit device of the flattened regulator, nets named inside the ldo subcircuit."""
    path: str       # instance path below ldo, e.g. xpass.xmp
    kind: str
    model: str
    nets: tuple     # d g s b, or the two ends of a resistor or capacitor

    @property
    def d(self):
        return self.nets[0]

    @property
    def g(self):
        return self.nets[1]

    @property
    def s(self):
        return self.nets[2]

    @property
    def b(self):
        return self.nets[3]

    def vector(self, quantity):
        """ngspice name of one operating-point quantity of the kit's inner instance."""
        path = ".".join([REGULATOR_INSTANCE] + self.path.split("."))
        if self.kind in ("nmos", "pmos"):
            return f"@n.{path}.n{self.model}[{quantity}]"
        if self.kind == "resistor":
            return f"@n.{path}.nr1[{quantity}]"
        return f"@c.{path}.c1[{quantity}]"

    def __str__(self):
        return self.path


def _statements(path, seen=None):
    """Logical lines of a SPICE file and the files it includes, comments and continuations removed."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    if not path.is_file():
        raise LoopModelError(f"{path}: no such file")
    lines = []
    for raw in path.read_text().splitlines():
        text = re.split(r"\$|;", raw, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text)
    statements = []
    for line in lines:
        if line.lower().startswith(".include"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            statements += _statements(path.parent / name, seen)
        else:
            statements.append(line)
    return statements


def read_subcircuits(path=TOP):
    """Subcircuits of a SPICE file and its includes, as name to (ports, instance lines)."""
    subcircuits, current = {}, None
    for line in _statements(path):
        words = line.lower().split()
        if words[0] == ".subckt":
            current = words[1]
            subcircuits[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = None
        elif current and words[0].startswith("x"):
            subcircuits[current][1].append(words)
    if not subcircuits:
        raise LoopModelError(f"{path}: no subcircuit in the netlist")
    return subcircuits


def flatten(subcircuits, name=REGULATOR):
    """Kit devices of one subcircuit, hierarchy expanded, nets named as seen from it."""
    if name not in subcircuits:
        raise LoopModelError(f"no subcircuit {name} in the netlist")
    devices = []

    def expand(cell, prefix, mapping):
        ports, instances = subcircuits[cell]
        for words in instances:
            nodes = [word for word in words[1:] if "=" not in word]
            model, nodes = nodes[-1], nodes[:-1]
            nets = tuple(mapping.get(node, prefix + node) for node in nodes)
            path = prefix + words[0]
            if model in KIT_DEVICES:
                kind = KIT_DEVICES[model]
                devices.append(Device(path, kind, model, nets if kind in ("nmos", "pmos") else nets[:2]))
            elif model in subcircuits:
                inner_ports = subcircuits[model][0]
                if len(inner_ports) != len(nets):
                    raise LoopModelError(f"{path}: {len(nets)} nodes for {model}'s {len(inner_ports)} ports")
                expand(model, path + ".", dict(zip(inner_ports, nets)))
            else:
                raise LoopModelError(f"{path}: unknown subcircuit or device {model}")

    ports = subcircuits[name][0]
    expand(name, "", {port: port for port in ports})
    return devices


# ROLES
# Each entry names a part of the model and how it is found. The extraction stops with the
# entry's description when the circuit no longer has it.

@dataclass
class Roles:
    """Devices and nets of the regulator that the model's parameters are taken from."""
    nets: dict = field(default_factory=dict)          # model node to net
    devices: dict = field(default_factory=dict)       # role to list of devices


def _is_mos(device):
    return device.kind in ("nmos", "pmos")


def find_roles(devices):
    """Nets and devices of every part of the model, found by connectivity."""
    roles = Roles()

    def pick(role, description, test, many=False, optional=False):
        found = [device for device in devices if test(device)]
        if not found and not optional:
            raise LoopModelError(f"no {description} in the regulator, so the loop model cannot be built")
        if len(found) > 1 and not many:
            raise LoopModelError(f"{len(found)} devices fit {description}: {', '.join(map(str, found))}")
        roles.devices[role] = found
        return found

    def between(device, a, b):
        return set(device.nets) == {a, b} or (a == b and device.nets == (a, a))

    # PASS DEVICE AND OUTPUT
    pick("pass", "PMOS pass device (gate on gate, drain on vout)",
         lambda d: d.kind == "pmos" and d.g == "gate" and d.d == "vout")

    # DISCHARGE PATH
    mf = pick("mf", "Mf (NMOS, drain on the pass gate, source off vss)",
              lambda d: d.kind == "nmos" and d.d == "gate" and d.s != "vss")[0]
    gb, gf = mf.s, mf.g
    pick("cc1", f"Cc1 (capacitor from vsense to Mf's source {gb})",
         lambda d: d.kind == "capacitor" and between(d, "vsense", gb), many=True)
    pick("is", f"sink Is (drain on {gb}, source on vss)",
         lambda d: _is_mos(d) and d.d == gb and d.s == "vss", many=True)
    follower = pick("follower", f"PMOS follower (gate on {gb})",
                    lambda d: d.kind == "pmos" and d.g == gb and d.s not in SUPPLIES)[0]
    mbg = follower.s
    pick("follower_load", f"follower bias (drain on {mbg})",
         lambda d: _is_mos(d) and d.d == mbg and d is not follower, many=True)
    pick("mb", f"Mb (NMOS, drain on Mf's gate {gf}, gate on the follower output {mbg})",
         lambda d: d.kind == "nmos" and d.d == gf and d.g == mbg and d.s == "vss")
    pick("ib", f"load Ib of Mb (PMOS, drain on {gf})",
         lambda d: d.kind == "pmos" and d.d == gf and d.s == "vin", many=True)
    pick("c0", f"C0 (capacitor from {gf} to vss)",
         lambda d: d.kind == "capacitor" and between(d, gf, "vss"), many=True)

    # CHARGE PATH
    # Other capacitors on vsense (a rate detector, say) end on nets outside the model and count
    # as sense-node capacitance.
    def far_end(device):
        return device.nets[1] if device.nets[0] == "vsense" else device.nets[0]

    def reaches_ea(net):
        return net == "ea" or any(d.kind == "resistor" and between(d, net, "ea") for d in devices)

    cc2 = pick("cc2", "Cc2 (capacitor from vsense to ea, or to Rf and through it to ea)",
               lambda d: d.kind == "capacitor" and "vsense" in d.nets and reaches_ea(far_end(d)), many=True)
    rf_nets = {far_end(device) for device in cc2}
    if len(rf_nets) != 1:
        raise LoopModelError(f"Cc2 capacitors end on several nets: {', '.join(sorted(rf_nets))}")
    rf = rf_nets.pop()
    if rf != "ea":
        pick("rf", f"Rf (resistor from {rf} to ea)", lambda d: d.kind == "resistor" and between(d, rf, "ea"),
             many=True)
    else:
        roles.devices["rf"] = []

    # GAIN STAGE
    mc1 = pick("mc1", "Mc1 (NMOS, gate on ea)", lambda d: d.kind == "nmos" and d.g == "ea")[0]
    pick("rc1", f"Mc1's degeneration (resistor from {mc1.s} to vss)",
         lambda d: d.kind == "resistor" and between(d, mc1.s, "vss"), many=True, optional=mc1.s == "vss")
    pick("mc2", f"Mc2 (PMOS diode on {mc1.d})",
         lambda d: d.kind == "pmos" and d.d == mc1.d and d.g == mc1.d, many=True)
    pick("mc3", f"Mc3 (PMOS, gate on {mc1.d}, drain on the pass gate)",
         lambda d: d.kind == "pmos" and d.g == mc1.d and d.d == "gate", many=True)

    # AMPLIFIER
    inputs = pick("inputs", "amplifier input (NMOS, gate on vsense)",
                  lambda d: d.kind == "nmos" and d.g == "vsense", many=True)
    references = pick("references", "amplifier reference input (NMOS, gate on vref)",
                      lambda d: d.kind == "nmos" and d.g == "vref", many=True)
    tails = {device.s for device in inputs} | {device.s for device in references}
    if len({device.s for device in inputs}) != 1 or len({device.s for device in references}) != 1:
        raise LoopModelError("amplifier inputs do not share one source net a side")
    pick("rt", "tail resistor between the input pair's sources",
         lambda d: d.kind == "resistor" and set(d.nets) == tails, many=True, optional=len(tails) == 1)
    mirror = pick("mirror", "mirror output (NMOS, drain on ea)", lambda d: d.kind == "nmos" and d.d == "ea")
    # A cascoded output hands its current through, so the mirror is the device under the cascode.
    if mirror[0].s != "vss" and any(d.kind == "nmos" and d.d == mirror[0].s for d in devices):
        roles.devices["mirror_cascode"] = mirror
        mirror = pick("mirror", f"mirror output under the cascode (NMOS, drain on {mirror[0].s})",
                      lambda d: d.kind == "nmos" and d.d == roles.devices["mirror_cascode"][0].s)
    pick("mirror_diode", f"mirror diode (NMOS, gate and drain on {mirror[0].g})",
         lambda d: d.kind == "nmos" and d.d == mirror[0].g and d.g == mirror[0].g, many=True)
    cascodes = pick("cascode", "folded cascode (PMOS, drain on ea)", lambda d: d.kind == "pmos" and d.d == "ea",
                    many=True)
    # The reference side's fold may also feed other outputs, which take their share of its signal.
    pick("fold_cascodes", f"cascodes on the fold node {cascodes[0].s}",
         lambda d: d.kind == "pmos" and d.s == cascodes[0].s and d.g == cascodes[0].g, many=True)

    roles.nets = {"ea": "ea", "rf": rf, "gate": "gate", "gb": gb, "gf": gf, "vout": "vout", "sense": "vsense",
                  "mbg": mbg}
    return roles


# OPERATING POINT

MOS_QUANTITIES = ["ids", "gm", "gmb", "gds", "cgg", "cgs", "cgd", "cgb", "cgsol", "cgdol", "cjs", "cjd",
                  "vds", "vdss"]
QUANTITIES = {"nmos": MOS_QUANTITIES, "pmos": MOS_QUANTITIES, "resistor": ["r_ac"], "capacitor": ["capacitance"]}

# Start-up for the transient fallback: VIN and then the load ramp up, and the point is read once
# the output has stood still for the last SETTLE_WINDOW.
RAMP = 10e-6
STOP = 80e-6
STEP = 20e-9
SETTLE_WINDOW = 10e-6
SETTLED_OUTPUT = 0.5e-3     # V over the window
SETTLED_GATE = 5e-3
REGULATION_BAND = 0.1       # V from vref, else the point is not a regulating one


@dataclass(frozen=True)
class Corner:
    """Process, supply, temperature and passive corners of one signoff corner."""
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"
    vref: float = 1.2


def read_corners(path=LIMITS):
    """Corners by name from the signoff limits file."""
    path = Path(path)
    if not path.is_file():
        raise LoopModelError(f"{path}: no such file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LoopModelError(f"{path}: {error}") from None
    corners = {}
    for entry in data.get("corner", []):
        try:
            corners[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                            float(entry["temp"]), entry.get("res", "typ"), entry.get("cap", "typ"),
                                            entry.get("hbt", "typ"),
                                            float(entry.get("params", {}).get("vref", 1.2)))
        except (KeyError, TypeError, ValueError) as error:
            raise LoopModelError(f"{path}: corner {entry.get('name', '?')} is incomplete ({error})") from None
    if not corners:
        raise LoopModelError(f"{path}: no corners")
    return corners


def corner_header(corner, pdk_root):
    """Model sections, options, temperature and parameters of a corner, as signoff writes them."""
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    return [f".lib {models / 'cornerMOSlv.lib'} mos_{corner.process}",
            f".lib {models / 'cornerMOShv.lib'} mos_{corner.process}",
            f".lib {models / 'cornerRES.lib'} res_{corner.res}",
            f".lib {models / 'cornerCAP.lib'} cap_{corner.cap}",
            f".lib {models / 'cornerHBT.lib'} hbt_{corner.hbt}",
            f".lib {models / 'cornerDIO.lib'} dio_{corner.process}",
            f".include {models / 'sg13g2_bondpad.lib'}",
            f".option {OPTIONS}",
            f".temp {corner.temp:g}",
            f".param vdd={corner.vdd:g}",
            f".param vref={corner.vref:g}"]


def spice_net(net):
    """Net of the ldo subcircuit as named in the deck around it."""
    if net == "vss":
        return "0"
    if net in ("vin", "vref", "vout", "vsense", "nb"):
        return net
    return f"{REGULATOR_INSTANCE}.{net}"


def operating_point_deck(corner, load, devices, nets, pdk_root, transient=False):
    """Deck that prints every device quantity the model needs at one corner and load."""
    title = "transient start-up" if transient else "operating point"
    lines = [f"* loop model {title} at {corner.name}, {load * 1e3:g} mA"]
    lines += corner_header(corner, pdk_root)
    lines += [f".include {TOP}",
              f"Vsup sup 0 pwl(0 0 {RAMP:g} {{vdd}})" if transient else "Vsup sup 0 {vdd}",
              f"Rsup sup vin {SUPPLY_RESISTANCE:g}",
              "Vr ref 0 {vref}",
              f"Rref ref vref {REFERENCE_RESISTANCE:g}",
              f"Xdut vin 0 vref vout vsense nb {REGULATOR}",
              f"Cl vout 0 {LOAD_CAPACITANCE:g}",
              f"Iload vout 0 pwl(0 0 {RAMP:g} 0 {2 * RAMP:g} {load:g})" if transient else f"Iload vout 0 {load:g}",
              "Vx vsense vout 0",
              "Ix 0 vout 0"]
    if not transient:
        lines.append(".nodeset v(vout)=1.2 v(vsense)=1.2 v(xdut.gate)={vdd-0.7} v(xdut.ea)=1.1 v(nb)=0.85 "
                     "v(xdut.pb)={vdd-0.95}")

    vectors = [device.vector(quantity) for device in devices for quantity in QUANTITIES[device.kind]]
    voltages = [f"v({spice_net(net)})" for net in nets]
    lines.append(".control")
    if transient:
        # ngspice refuses a save with too many arguments, so it is given in parts
        saved = voltages + vectors
        lines += ["save " + " ".join(saved[start:start + 40]) for start in range(0, len(saved), 40)]
        lines += [f"tran {STEP:g} {STOP:g}",
                  "let last = length(time) - 1"]
        for name, net in (("vout_early", "vout"), ("gate_early", "gate")):
            lines.append(f"meas tran {name} find v({spice_net(net)}) at={STOP - SETTLE_WINDOW:g}")
        lines += [f"print {vector}[last]" for vector in voltages + vectors]
    else:
        lines += ["op"] + [f"print {vector}" for vector in voltages + vectors]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


PRINTED = re.compile(r"^\s*(\S+?)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def read_printed(text):
    """Values printed as 'name = number' lines, an index such as [last] dropped from the name."""
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            name = re.sub(r"\[last\]$", "", match.group(1).lower())
            values[name] = float(match.group(2))
    return values


def _run_ngspice(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()), OMP_NUM_THREADS="1")
    log = folder / f"{name}.log"
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                                    stdout=handle, stderr=subprocess.STDOUT, timeout=600)
    except FileNotFoundError:
        raise LoopModelError("ngspice is not on the path") from None
    except subprocess.TimeoutExpired:
        raise LoopModelError(f"ngspice ran past 600 s on {folder / name}.sp") from None
    output = log.read_text(errors="replace")
    errors = [line.strip() for line in output.splitlines()
              if line.strip().lower().startswith("error") or "timestep too small" in line.lower()]
    if result.returncode != 0 or errors:
        raise LoopModelError(f"ngspice failed on {folder / name}.sp (see {log}): "
                             + ("; ".join(errors[:3]) or f"exit {result.returncode}"))
    return output


def run_operating_point(corner, load, devices, nets, folder, pdk_root, settle=True):
    """Device quantities at one corner and load, from an operating point or else a start-up transient.

    With settle False, ngspice's operating point is taken as it comes, a transient op included,
    which is the point that the loop bench's AC runs linearise at.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        (folder / ".spiceinit").write_text(spiceinit_text(pdk_root))
    except SizingError as error:
        raise LoopModelError(str(error)) from None

    # ngspice turns a failed operating point into a transient one without saying so in its result,
    # and that point can be far from settled, so it is thrown away and a real start-up is run.
    output = _run_ngspice(folder, "op", operating_point_deck(corner, load, devices, nets, pdk_root))
    method = "op"
    if "transient op" in output.lower() and not settle:
        method = "transient op"
    elif "transient op" in output.lower():
        output = _run_ngspice(folder, "startup",
                              operating_point_deck(corner, load, devices, nets, pdk_root, transient=True))
        method = "transient"
    values = read_printed(output)

    names = [device.vector(quantity) for device in devices for quantity in QUANTITIES[device.kind]]
    missing = [name for name in names + [f"v({spice_net(net)})" for net in nets] if name not in values]
    if missing:
        raise LoopModelError(f"{folder}: ngspice printed no {', '.join(missing[:4])}"
                             + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
    vout = values["v(vout)"]
    if abs(vout - corner.vref) > REGULATION_BAND:
        raise LoopModelError(f"{folder}: output at {vout:.4g} V, not regulating at {corner.name}, "
                             f"{load * 1e3:g} mA ({method})")
    if method == "transient":
        drift = {"output": (abs(vout - values.get("vout_early", math.inf)), SETTLED_OUTPUT),
                 "gate": (abs(values[f"v({spice_net('gate')})"] - values.get("gate_early", math.inf)),
                          SETTLED_GATE)}
        for what, (moved, limit) in drift.items():
            if not moved <= limit:
                raise LoopModelError(f"{folder}: neither the operating point nor the start-up converged; "
                                     f"the {what} still moved {moved * 1e3:.3g} mV in the last "
                                     f"{SETTLE_WINDOW * 1e6:g} us")
    point = {"method": method, "voltages": {net: values[f"v({spice_net(net)})"] for net in nets}, "devices": {}}
    for device in devices:
        point["devices"][device.path] = {quantity: values[device.vector(quantity)]
                                         for quantity in QUANTITIES[device.kind]}
    return point


# LUMPING
# Nets outside the model are AC ground, with two exceptions: a source that follows its gate
# (Mc1 over its degeneration, the follower) carries part of the gate swing, so the gate-source
# capacitance is scaled by what is left, and a source on an internal net degenerates the
# device's output conductance.

def _quantity(point, device, name):
    return point["devices"][device.path][name]


def _conductance_to(point, devices, net, exclude=()):
    """Small-signal conductance from net to AC ground through every device but the excluded ones."""
    total = 0.0
    for device in devices:
        if device in exclude:
            continue
        if device.kind == "resistor" and net in device.nets and device.nets[0] != device.nets[1]:
            total += 1 / _quantity(point, device, "r_ac")
        elif _is_mos(device) and device.d == net and device.s != net:
            total += _quantity(point, device, "gds")
        elif _is_mos(device) and device.s == net and device.d != net:
            total += _source_conductance(point, device)
    return total


def _source_conductance(point, device):
    body = _quantity(point, device, "gmb") if device.b != device.s else 0.0
    return _quantity(point, device, "gm") + body + _quantity(point, device, "gds")


def _degenerated(point, devices, device, value):
    """A conductance of a MOS scaled by load / (load + g_source), the load being what else hangs on its source."""
    if device.s in SUPPLIES:
        return value
    load = _conductance_to(point, devices, device.s, exclude=(device,))
    return value * load / (load + _source_conductance(point, device))


def output_conductance(point, devices, device):
    """Conductance into a MOS drain, with its source degenerated by what else hangs on that net."""
    return _degenerated(point, devices, device, _quantity(point, device, "gds"))


def source_input_conductance(point, devices, device):
    """Conductance into a MOS source, with its drain loaded by what else hangs on that net."""
    gds = _quantity(point, device, "gds")
    if device.d in SUPPLIES:
        return _source_conductance(point, device)
    load = _conductance_to(point, devices, device.d, exclude=(device,))
    return _source_conductance(point, device) * load / (load + gds)


def effective_transconductance(point, devices, device):
    """Transconductance of a MOS whose source is degenerated by what else hangs on that net."""
    return _degenerated(point, devices, device, _quantity(point, device, "gm"))


def follow_factor(point, devices, device):
    """Share of its gate swing that a MOS source on an internal net follows."""
    if device.s in SUPPLIES:
        return 0.0
    load = _conductance_to(point, devices, device.s, exclude=(device,))
    return _quantity(point, device, "gm") / (load + _source_conductance(point, device))


def capacitances(point, devices, device, model_nets=()):
    """Two-terminal capacitances of one device as (net, net, farad), the gate-source one scaled for a following source."""
    if device.kind == "capacitor":
        return [(device.nets[0], device.nets[1], _quantity(point, device, "capacitance"))]
    if device.kind == "resistor":
        return []
    q = point["devices"][device.path]
    follow = 0.0 if device.s in model_nets else follow_factor(point, devices, device)
    return [(device.g, device.s, (q["cgs"] + q["cgsol"]) * (1 - follow)),
            (device.g, device.d, q["cgd"] + q["cgdol"]),
            (device.g, device.b, q["cgb"]),
            (device.d, device.b, q["cjd"]),
            (device.s, device.b, q["cjs"])]


def lump(point, devices, roles, load_capacitance=LOAD_CAPACITANCE):
    """Model parameters from the device quantities at one operating point."""
    role = roles.devices
    nets = roles.nets
    node_of = {net: node for node, net in nets.items() if node in NODES and not (node == "rf" and net == "ea")}

    def single(name):
        return role[name][0]

    def total(name, quantity):
        return sum(_quantity(point, device, quantity) for device in role[name])

    def parallel(name):
        resistors = role[name]
        return 1 / sum(1 / _quantity(point, device, "r_ac") for device in resistors) if resistors else 0.0

    # CAPACITANCES
    # Couplings between two model nodes are the pass device's C_GD, the sensing and charge
    # capacitors, and Mf's gate capacitance, lumped to ground at gf. Anything else is not modelled.
    ground = dict.fromkeys(NODES, 0.0)
    coupling = {"C_GD": 0.0, "Cc1": 0.0, "Cc2": 0.0}
    mf = single("mf")
    for device in devices:
        for a, b, value in capacitances(point, devices, device, node_of):
            first, second = node_of.get(a), node_of.get(b)
            if first is None and second is None or a == b:
                continue
            if first is None or second is None:
                ground[first or second] += value
            elif {first, second} == {"gate", "vout"}:
                coupling["C_GD"] += value
            elif {first, second} == {"sense", "gb"} and device.kind == "capacitor":
                coupling["Cc1"] += value
            elif {first, second} == {"sense", "rf"} and device.kind == "capacitor":
                coupling["Cc2"] += value
            elif {first, second} == {"sense", "ea"} and device.kind == "capacitor" and nets["rf"] == "ea":
                coupling["Cc2"] += value
            elif device is mf and {first, second} in ({"gf", "gb"}, {"gf", "gate"}):
                ground["gf"] += value
                if "gate" in (first, second):
                    ground["gate"] += value
            elif device.kind in ("nmos", "pmos"):
                ground[first] += value
                ground[second] += value
            else:
                raise LoopModelError(f"{device} couples {a} to {b}, which the loop model leaves out")

    # CONDUCTANCES
    for device in devices:
        if device.kind == "resistor" and all(net in node_of for net in device.nets) \
                and device not in role["rf"] and device.nets[0] != device.nets[1]:
            raise LoopModelError(f"resistor {device} joins {device.nets[0]} to {device.nets[1]}, "
                                 "which the loop model leaves out")

    def node_conductance(net, exclude=()):
        conductance = 0.0
        for device in devices:
            if device in exclude:
                continue
            if device.kind == "resistor" and net in device.nets and device not in role["rf"]:
                conductance += 1 / _quantity(point, device, "r_ac")
            elif _is_mos(device) and device.d == net:
                conductance += output_conductance(point, devices, device)
            elif _is_mos(device) and device.s == net and device.d not in node_of:
                conductance += source_input_conductance(point, devices, device)
        return conductance

    # AMPLIFIER
    # A split tail with R_T between the two sources gives g_m = g_m,in / (1 + g_s,in R_T / 2). Half
    # of it reaches ea through the reference side's fold, less the share of that fold's other
    # cascodes, and half through the mirror.
    g_in = total("inputs", "gm")
    g_source = sum(_source_conductance(point, device) for device in role["inputs"])
    r_tail = parallel("rt")
    mirror_gain = (effective_transconductance(point, devices, single("mirror"))
                   / sum(effective_transconductance(point, devices, device) + _quantity(point, device, "gds")
                         for device in role["mirror_diode"]))
    fold_share = total("cascode", "gm") / total("fold_cascodes", "gm")
    g_m1 = g_in / (1 + g_source * r_tail / 2) * (fold_share + mirror_gain) / 2

    # GAIN STAGE
    mc1 = single("mc1")
    g_mc1 = effective_transconductance(point, devices, mc1)
    diode = sum(_quantity(point, device, "gm") + _quantity(point, device, "gds") for device in role["mc2"])
    kc = total("mc3", "gm") / (diode + output_conductance(point, devices, mc1))

    # DISCHARGE PATH
    follower = single("follower")
    a_f = follow_factor(point, devices, follower)

    # PASS DEVICE
    # VIN is fed through 0.5 Ohm, which degenerates the pass device at full load.
    pass_device = single("pass")
    g_mp = _quantity(point, pass_device, "gm")
    g_mp /= 1 + (g_mp + _quantity(point, pass_device, "gds")) * SUPPLY_RESISTANCE

    parameters = LoopParameters(
        g_m1=g_m1,
        R1=1 / node_conductance("ea"),
        C1=ground["ea"],
        Cc2=coupling["Cc2"],
        Rf=parallel("rf"),
        g_m2=kc * g_mc1,
        R2=1 / node_conductance("gate", exclude=(mf,)),
        Cg=ground["gate"],
        C_GD=coupling["C_GD"],
        g_mf=_quantity(point, mf, "gm"),
        g_mbf=_quantity(point, mf, "gmb"),
        g_dsf=_quantity(point, mf, "gds"),
        Cc1=coupling["Cc1"],
        C_gb=ground["gb"],
        g_is=node_conductance(nets["gb"], exclude=(mf,)),
        g_mb=_quantity(point, single("mb"), "gm"),
        R_b=1 / node_conductance(nets["gf"]),
        C0=ground["gf"],
        a_f=a_f,
        g_mp=g_mp,
        R_out=1 / node_conductance("vout"),
        C_L=ground["vout"] + load_capacitance,
        C_s=ground["sense"])
    gain_stage = GainStage(g_mc1=_quantity(point, mc1, "gm"), g_sc1=_source_conductance(point, mc1),
                           R_c1=parallel("rc1"), Kc=kc)
    drawn = {"Cc1": coupling["Cc1"], "Cc2": coupling["Cc2"], "Rf": parallel("rf"),
             "C0": total("c0", "capacitance")}
    return parameters, gain_stage, drawn


@dataclass(frozen=True)
class GainStage:
    """Mc1 and its mirror, from which g_m2 = Kc g_mc1 / (1 + g_s R_c1) is rebuilt when either is swept."""
    g_mc1: float
    g_sc1: float    # gm + gmb + gds of Mc1, seen from its source
    R_c1: float
    Kc: float

    def g_m2(self, Kc=None, R_c1=None):
        Kc = self.Kc if Kc is None else Kc
        R_c1 = self.R_c1 if R_c1 is None else R_c1
        return Kc * self.g_mc1 / (1 + self.g_sc1 * R_c1)


@dataclass(frozen=True)
class Extraction:
    """Model parameters at one corner and load with what they came from."""
    corner: str
    load: float
    parameters: LoopParameters
    gain_stage: GainStage
    drawn: dict         # drawn Cc1, Cc2, Rf and C0, the sweep's starting point
    method: str         # op; transient, a start-up run when the op failed; transient op, ngspice's own
    voltages: dict
    devices: dict       # role to device paths


def load_label(load):
    """Load in a figure name: 0ma, 0p1ma, 20ma."""
    return f"{load * 1e3:g}".replace(".", "p") + "ma"


def extract(corner_name, load, folder=None, pdk_root=None, top=TOP, limits=LIMITS, settle=True):
    """Model parameters from one ngspice run of the regulator at a corner and load."""
    if not (math.isfinite(load) and 0 <= load <= 0.1):
        raise LoopModelError(f"load {load!r} A is not a current from 0 to 100 mA")
    corners = read_corners(limits)
    if corner_name not in corners:
        raise LoopModelError(f"no corner {corner_name} (corners: {', '.join(corners)})")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise LoopModelError("PDK_ROOT is not set")
    devices = flatten(read_subcircuits(top))
    roles = find_roles(devices)
    folder = Path(folder) if folder else RUNS / f"{corner_name}_{load_label(load)}"
    point = run_operating_point(corners[corner_name], load, devices, sorted(set(roles.nets.values())), folder,
                                pdk_root, settle)
    parameters, gain_stage, drawn = lump(point, devices, roles)
    return Extraction(corner_name, load, parameters, gain_stage, drawn, point["method"], point["voltages"],
                      {name: [device.path for device in found] for name, found in roles.devices.items()})


# BENCH

def bench_margins(folder, load):
    """Margins of the loop bench's run at one load, from its loop_v and loop_i files."""
    matches = [index for index, value in enumerate(BENCH_LOADS) if math.isclose(value, load, abs_tol=1e-9)]
    if not matches:
        raise LoopModelError(f"the loop bench has no run at {load * 1e3:g} mA "
                             f"(loads {', '.join(f'{value * 1e3:g}' for value in BENCH_LOADS)} mA)")
    folder = Path(folder)
    if not folder.is_dir():
        raise LoopModelError(f"bench folder {folder}: no such folder")
    voltage_file = folder / f"loop_v{matches[0]}.txt"
    current_file = folder / f"{LOOP_CURRENT_PREFIX}{matches[0]}.txt"
    try:
        runs = [read_wrdata(path, LOOP_VECTORS, is_complex=True) for path in (voltage_file, current_file)]
        if len(runs[0]) != len(runs[1]) or not np.allclose(runs[0].scale, runs[1].scale):
            raise LoopModelError(f"{voltage_file.name} and {current_file.name} have different frequencies")
        T = loop_gain_tian(*(ProbeRun(*(run[name] for name in LOOP_VECTORS)) for run in runs))
        return margins(runs[0].scale, T)
    except (WaveformError, MeasureError) as error:
        raise LoopModelError(f"bench at {load * 1e3:g} mA: {error}") from None


# SIZING
# A swept value replaces the drawn one and keeps every parasitic found around it. Kc and Mc1's
# degeneration R_c1 move only g_m2 = Kc g_mc1 / (1 + g_s R_c1); the bias point, Mc3's capacitance
# on the gate and its share of R2 stay as extracted.

SWEPT = ("Cc1", "Cc2", "Rf", "C0", "Kc", "Rc1")
SWEPT_UNITS = {"Cc1": "F", "Cc2": "F", "Rf": "Ohm", "C0": "F", "Kc": "", "Rc1": "Ohm"}


def swept_parameters(extraction, settings):
    """The extraction's parameters with drawn values, Kc or Mc1's degeneration R_c1 replaced."""
    unknown = sorted(set(settings) - set(SWEPT))
    if unknown:
        raise LoopModelError(f"cannot sweep {', '.join(unknown)} (choose from {', '.join(SWEPT)})")
    for name, value in settings.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value < 0 or (name == "Kc" and value == 0):
            raise LoopModelError(f"sweep {name} = {value!r}: not a finite value of at least 0"
                                 + (" (Kc above 0)" if name == "Kc" else ""))
    p = extraction.parameters
    changes = {}
    for name in ("Cc1", "Cc2", "Rf", "C0"):
        if name in settings:
            changes[name] = getattr(p, name) - extraction.drawn[name] + settings[name]
    if "Kc" in settings or "Rc1" in settings:
        changes["g_m2"] = extraction.gain_stage.g_m2(settings.get("Kc"), settings.get("Rc1"))
    return replace(p, **changes)


def sweep(extractions, grid):
    """Worst phase margin over the extractions (0 and 20 mA) at every combination of one or two swept values.

    grid maps one or two names of SWEPT to lists of values. The result is a list of
    (settings, worst margin, margins by load); a point whose loop gain the margins cannot be
    read from (above 0 dB at the top of the sweep, say) counts as -inf, and its reason is kept.
    """
    if not 1 <= len(grid) <= 2:
        raise LoopModelError(f"sweep one or two parameters, not {len(grid)}")
    if not extractions:
        raise LoopModelError("sweep needs at least one extraction")
    for name, values in grid.items():
        if len(values) == 0:
            raise LoopModelError(f"sweep {name}: no values")
    names = list(grid)
    combinations = [{names[0]: value} for value in grid[names[0]]]
    if len(names) == 2:
        combinations = [dict(first, **{names[1]: value}) for first in combinations for value in grid[names[1]]]
    results = []
    for settings in combinations:
        by_load, reasons = {}, {}
        for extraction in extractions:
            parameters = swept_parameters(extraction, settings)
            try:
                by_load[extraction.load] = loop_margins(parameters).phase_margin_deg
            except LoopModelError as error:
                by_load[extraction.load] = -math.inf
                reasons[extraction.load] = str(error)
        results.append((settings, min(by_load.values()), by_load, reasons))
    return results


# COMMAND LINE

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    """A SPICE-style number such as 4p, 5k or 20e-3."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?\s*", str(text).lower())
    if not match:
        raise LoopModelError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def sweep_option(text):
    """NAME=v1,v2,... from the command line, as (name, [(text, value), ...])."""
    name, equals, values = text.partition("=")
    name = name.strip()
    if name not in SWEPT or not equals or not values.strip():
        raise LoopModelError(f"--sweep {text!r}: expected NAME=v1,v2,... with NAME one of {', '.join(SWEPT)}")
    entries = []
    for value in values.split(","):
        if not value.strip():
            raise LoopModelError(f"--sweep {text!r}: empty value")
        entries.append((value.strip(), number(value)))
        if entries[-1][1] < 0 or (name == "Kc" and entries[-1][1] == 0):
            raise LoopModelError(f"--sweep {text!r}: {name} = {value.strip()} is out of range")
    return name, entries


def sweep_grid(texts):
    """The --sweep options as name to [(text, value), ...], one or two names, each once."""
    grid = {}
    for text in texts:
        name, entries = sweep_option(text)
        if name in grid:
            raise LoopModelError(f"--sweep {name} given twice")
        grid[name] = entries
    if len(grid) > 2:
        raise LoopModelError(f"--sweep at most two parameters at once, not {len(grid)}")
    return grid


def _figure(value):
    return f"{value:.6g}" if math.isfinite(value) else ("inf" if value > 0 else "-inf" if value < 0 else "nan")


def main(argv=None):
    """Print the model's margins, beside the bench's where given, as 'name = number' lines."""
    parser = argparse.ArgumentParser(prog="python3 -m ldopy.loopmodel",
                                     description="Small-signal model of the regulator's whole loop.")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--load", action="append", type=str, help="load current in A, repeatable (default 0)")
    parser.add_argument("--bench", type=Path, help="folder where benches/loop.sp wrote loop_v*.txt and loop_i*.txt")
    parser.add_argument("--sweep", action="append", default=[],
                        help=f"NAME=v1,v2,... with NAME one of {', '.join(SWEPT)}, at 0 and 20 mA, up to two")
    parser.add_argument("--out", type=Path, default=RUNS, help=f"folder for the ngspice runs (default {RUNS})")
    parser.add_argument("--point", choices=("settled", "bench"), default="settled",
                        help="settled: a start-up transient where the op fails; bench: ngspice's op as it "
                             "comes, a transient op included, as the loop bench takes it")
    parser.add_argument("--parameters", action="store_true", help="print the extracted parameters too")
    arguments = parser.parse_args(argv)

    try:
        loads = [number(text) for text in arguments.load or ["0"]]
        grid = sweep_grid(arguments.sweep)
        # the bench is read first, so a wrong folder fails before any simulation
        bench = {load: bench_margins(arguments.bench, load) for load in loads} if arguments.bench else {}
        extractions = {}
        for load in loads + (SIZING_LOADS if grid else []):
            if load not in extractions:
                folder = arguments.out / f"{arguments.corner}_{load_label(load)}"
                extractions[load] = extract(arguments.corner, load, folder, settle=arguments.point == "settled")
                if extractions[load].method == "transient":
                    print(f"ldopy.loopmodel: {arguments.corner} at {load * 1e3:g} mA taken from a start-up "
                          "transient, the operating point did not converge", file=sys.stderr)
                elif extractions[load].method == "transient op":
                    print(f"ldopy.loopmodel: {arguments.corner} at {load * 1e3:g} mA taken from ngspice's "
                          "transient op, which may not have settled", file=sys.stderr)

        for load in loads:
            extraction = extractions[load]
            label = load_label(load)
            if arguments.parameters:
                for name, value in asdict(extraction.parameters).items():
                    print(f"param_{name.lower()}_{label} = {value:.6g}")
            found = loop_margins(extraction.parameters)
            poles = closed_loop_poles(extraction.parameters)
            print(f"model_vout_v_{label} = {extraction.voltages['vout']:.6g}")
            print(f"model_pm_deg_{label} = {_figure(found.phase_margin_deg)}")
            print(f"model_gm_db_{label} = {_figure(found.gain_margin_db)}")
            print(f"model_ugf_hz_{label} = {_figure(found.unity_hz)}")
            print(f"model_rhp_poles_{label} = {int(np.sum(poles.real > 0))}")
            if load in bench:
                print(f"bench_pm_deg_{label} = {_figure(bench[load].phase_margin_deg)}")
                print(f"bench_gm_db_{label} = {_figure(bench[load].gain_margin_db)}")
                print(f"bench_ugf_hz_{label} = {_figure(bench[load].unity_hz)}")
                print(f"model_minus_bench_pm_deg_{label} = "
                      f"{_figure(found.phase_margin_deg - bench[load].phase_margin_deg)}")

        if grid:
            values = {name: [value for _, value in entries] for name, entries in grid.items()}
            texts = {name: {value: text for text, value in entries} for name, entries in grid.items()}
            results = sweep([extractions[load] for load in SIZING_LOADS], values)
            for settings, worst_margin, by_load, reasons in results:
                label = "_".join(f"{name.lower()}_{texts[name][value]}" for name, value in settings.items())
                for load, margin in by_load.items():
                    print(f"sweep_pm_deg_{label}_{load_label(load)} = {_figure(margin)}")
                print(f"sweep_worst_pm_deg_{label} = {_figure(worst_margin)}")
                for load, reason in reasons.items():
                    print(f"ldopy.loopmodel: sweep {label} at {load * 1e3:g} mA: {reason}", file=sys.stderr)
    except LoopModelError as error:
        print(f"ldopy.loopmodel: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
