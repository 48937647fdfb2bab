import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ldopy.gmid import SizingError, spiceinit_text
from ldopy.loopmodel import LoopModelError, LoopParameters
from ldopy.measure import MeasureError, ProbeRun, loop_gain_tian, margins
from ldopy.netlist import (NET_PATHS, REGULATOR, REGULATOR_INSTANCE, ROOT, SUPPLIES, TOP, find_roles, flatten, is_mos,
                           read_subcircuits)
from ldopy.post import LOOP_CURRENT_PREFIX, LOOP_VECTORS
from ldopy.waveform import WaveformError, read_wrdata

LIMITS = ROOT / "signoff" / "ldo.limits.toml"
RUNS = ROOT / "build" / "loopmodel"

# The loop bench's five loads, in the order of its loop_v0..4 files
BENCH_LOADS = [0.0, 100e-6, 1e-3, 5e-3, 20e-3]
BENCH_SUFFIXES = ["_0a", "_100ua", "_1ma", "_5ma", "_20ma"]   # as benches/loop.sp names its files

# Bench around the regulator, as in benches/loop.sp
SUPPLY_RESISTANCE = 0.5
REFERENCE_RESISTANCE = 10e3
LOAD_CAPACITANCE = 100e-12
OPTIONS = "seed=1 method=gear reltol=1e-4"     # as signoff writes them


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
    return f"{REGULATOR_INSTANCE}.{NET_PATHS.get(net, net)}"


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
        lines.append(".nodeset v(vout)=1.2 v(vsense)=1.2 v(xdut.gate)={vdd-0.7} v(xdut.xcore.ea)=1.1 v(nb)=0.85 "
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
        elif is_mos(device) and device.d == net and device.s != net:
            total += _drain_conductance(point, device)
        elif is_mos(device) and device.s == net and device.d != net:
            total += _source_conductance(point, device)
    return total


def _drain_conductance(point, device):
    """g_ds, with gm added for a diode, whose gate moves with its drain."""
    diode = _quantity(point, device, "gm") if device.g == device.d else 0.0
    return _quantity(point, device, "gds") + diode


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
    return _degenerated(point, devices, device, _drain_conductance(point, device))


def source_input_conductance(point, devices, device):
    """Conductance into a MOS source, with its drain loaded by what else hangs on that net."""
    if device.d in SUPPLIES:
        return _source_conductance(point, device)
    load = _conductance_to(point, devices, device.d, exclude=(device,))
    return _source_conductance(point, device) * load / (load + _drain_conductance(point, device))


def effective_transconductance(point, devices, device):
    """Transconductance of a MOS whose source is degenerated by what else hangs on that net."""
    return _degenerated(point, devices, device, _quantity(point, device, "gm"))


def follow_factor(point, devices, device):
    """Share of its gate swing that a MOS source on an internal net follows."""
    if device.s in SUPPLIES:
        return 0.0
    load = _conductance_to(point, devices, device.s, exclude=(device,))
    return _quantity(point, device, "gm") / (load + _source_conductance(point, device))


def steered_share(point, devices, steering):
    """Share of a path's small-signal current that its steering pair passes to the gate.

    The path's current divides at the pair's node by conductance, the gate branch's source
    conductance against everything else there. In weak inversion it equals the pair's current
    share, and in strong inversion it can differ from it.
    """
    into_gate = sum(_source_conductance(point, device) for device in steering.gate_branch)
    elsewhere = _conductance_to(point, devices, steering.node, exclude=steering.gate_branch)
    if not into_gate + elsewhere > 0:
        raise LoopModelError(f"steering pair at {steering.node} has no conductance at its sources")
    return into_gate / (into_gate + elsewhere)


def current_share(point, steering):
    """Share of the pair's current in its gate branch at the operating point."""
    into_gate = sum(abs(_quantity(point, device, "ids")) for device in steering.gate_branch)
    dumped = sum(abs(_quantity(point, device, "ids")) for device in steering.dump_branch)
    if not into_gate + dumped > 0:
        raise LoopModelError(f"steering pair at {steering.node} carries no current")
    return into_gate / (into_gate + dumped)


def capacitances(point, devices, device, model_nets=()):
    """Two-terminal capacitances of one device as (net, net, farad), the gate-source one scaled for a following source."""
    if device.kind == "capacitor":
        return [(device.nets[0], device.nets[1], _quantity(point, device, "capacitance"))]
    if device.kind == "resistor":
        return []
    q = point["devices"][device.path]
    follow = 0.0 if device.s in model_nets else follow_factor(point, devices, device)
    body_follow = follow if device.b == device.s else 0.0
    return [(device.g, device.s, (q["cgs"] + q["cgsol"]) * (1 - follow)),
            (device.g, device.d, q["cgd"] + q["cgdol"]),
            (device.g, device.b, q["cgb"] * (1 - body_follow)),
            (device.d, device.b, q["cjd"]),
            (device.s, device.b, q["cjs"])]


# Nets of the model's rows, and the mirror nets whose single pole the model keeps
MODEL_NETS = ("ea", "rf", "gate", "gb", "gf", "gx", "gk", "base", "vout", "sense")
MIRROR_NETS = ("mirror", "replica", "fast_tail", "fast_plus", "fast_minus", "fast_down")


def lump(point, devices, roles, load_capacitance=LOAD_CAPACITANCE):
    """Model parameters from the device quantities at one operating point."""
    role = roles.devices
    nets = roles.nets

    # A gate set straight by Mb (the first circuit) is the base row itself
    node_of = {}
    for node in MODEL_NETS:
        net = nets.get(node)
        if net is None or (node == "rf" and net == "ea") or (node == "gf" and net == nets["base"]):
            continue
        node_of[net] = node
    mirror_of = {nets[node]: node for node in MIRROR_NETS if node in nets}

    def single(name):
        return role[name][0]

    def total(name, quantity):
        return sum(_quantity(point, device, quantity) for device in role[name])

    def parallel(name):
        resistors = role[name]
        return 1 / sum(1 / _quantity(point, device, "r_ac") for device in resistors) if resistors else 0.0

    def mirror_gain(outputs, net):
        load = _conductance_to(point, devices, net)
        return sum(_quantity(point, device, "gm") for device in outputs) / load, load

    # SHARES
    # Cc2 ends on ea, so the charge path reaches the gate through Mc3 and takes the main path's share.
    shares = {path: steered_share(point, devices, steering) for path, steering in roles.steering.items()}
    s_g = shares.get("main", 1.0)

    # CAPACITANCES
    # Couplings between two model nodes are the pass device's C_GD, the sensing and charge
    # capacitors, and the gate-source capacitances of Mf and the dump. Any other MOS capacitance
    # between two model nodes is lumped to ground at both, and the rest is not modelled. A mirror
    # net collects every capacitance on it for its pole.
    ground = dict.fromkeys(MODEL_NETS, 0.0)
    coupling = {"C_GD": 0.0, "Cc1": 0.0, "Cc2": 0.0, "C_gsf": 0.0, "C_gsd": 0.0, "C_gdk": 0.0}
    at_mirror = dict.fromkeys(mirror_of.values(), 0.0)
    mf = single("mf")
    for device in devices:
        for a, b, value in capacitances(point, devices, device, node_of):
            if a == b:
                continue
            for net in (a, b):
                if net in mirror_of:
                    at_mirror[mirror_of[net]] += value
            first, second = node_of.get(a), node_of.get(b)
            if first is None and second is None:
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
            elif device is mf and {a, b} == {mf.g, mf.s}:
                coupling["C_gsf"] += value
            elif device in role["dump"] and {a, b} == {device.g, device.s}:
                coupling["C_gsd"] += value
            elif device in role["is"] and {first, second} == {"gb", "gk"}:
                coupling["C_gdk"] += value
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
            elif is_mos(device) and device.d == net:
                conductance += output_conductance(point, devices, device)
            elif is_mos(device) and device.s == net and device.d not in node_of:
                conductance += source_input_conductance(point, devices, device)
        return conductance

    # AMPLIFIER
    # A split tail with R_T between the two sources gives g_m = g_m,in / (1 + g_s,in R_T / 2), half
    # of it a side. Each fold passes its cascodes' part of its node's conductance, because the
    # folding sources run with about 0.2 V across them and their g_ds takes a few percent. The
    # reference side's fold reaches ea, and the sense side's through the mirror.
    g_in = total("inputs", "gm")
    g_source = sum(_source_conductance(point, device) for device in role["inputs"])
    r_tail = parallel("rt")

    def fold_share(net, cascodes):
        return sum(_source_conductance(point, device) for device in cascodes) / _conductance_to(point, devices, net)

    reference_fold = fold_share(role["cascode"][0].s, role["cascode"])
    sense_fold = fold_share(role["inputs"][0].d,
                            [device for device in devices if device.kind == "pmos" and device.s == role["inputs"][0].d
                             and device.d == role["mirror_diode"][0].d])
    mirror = (effective_transconductance(point, devices, single("mirror"))
              / sum(effective_transconductance(point, devices, device) + _quantity(point, device, "gds")
                    for device in role["mirror_diode"]))
    g_m1 = g_in / (1 + g_source * r_tail / 2) * (reference_fold + sense_fold * mirror) / 2

    # GAIN STAGE
    mc1 = single("mc1")
    g_mc1 = effective_transconductance(point, devices, mc1)
    diode = sum(_quantity(point, device, "gm") + _quantity(point, device, "gds") for device in role["mc2"])
    mirror_load = diode + output_conductance(point, devices, mc1)
    kc = total("mc3", "gm") / mirror_load

    # FAST PAIR
    # The tail follows vsense by x, so the sense half's current moves by g_m - g_s x and the
    # reference half's by -g_s x, each scaled by its mirrors' gains. The tail's capacitance takes
    # the inputs' C_GS whole, where the lumping scaled it for a following source, because the
    # sense input's is in the tail's zero and the reference input's gate is AC ground.
    fast = {}
    if role["fast_plus"]:
        g_plus = total("fast_plus", "gm")
        g_tail = _conductance_to(point, devices, nets["fast_tail"])
        follow = g_plus / g_tail
        source_plus = sum(_source_conductance(point, device) for device in role["fast_plus"])
        source_minus = sum(_source_conductance(point, device) for device in role["fast_minus"])
        half_plus = g_plus - source_plus * follow
        k_plus, g_plus_node = mirror_gain(role["fast_plus_out"], nets["fast_plus"])
        k_turn, g_minus_node = mirror_gain(role["fast_minus_turn"], nets["fast_minus"])
        k_down, g_down_node = mirror_gain(role["fast_minus_out"], nets["fast_down"])

        def c_gs(device):
            return _quantity(point, device, "cgs") + _quantity(point, device, "cgsol")

        c_gs_plus = sum(c_gs(device) for device in role["fast_plus"])
        c_gd_plus = sum(_quantity(point, device, "cgd") + _quantity(point, device, "cgdol")
                        for device in role["fast_plus"])
        c_tail = at_mirror["fast_tail"] + sum(c_gs(device) * follow_factor(point, devices, device)
                                              for device in role["fast_plus"] + role["fast_minus"])
        fast = {"g_fp": k_plus * half_plus,
                "g_fn": k_turn * k_down * source_minus * follow,
                "tau_fp": at_mirror["fast_plus"] / g_plus_node,
                "tau_fm": at_mirror["fast_minus"] / g_minus_node,
                "tau_fn": at_mirror["fast_down"] / g_down_node,
                "tau_ft": c_tail / g_tail,
                "tau_fz": c_gs_plus / g_plus,
                "k_ft": source_plus * follow / half_plus,
                "tau_zp": c_gd_plus / half_plus}

    # DISCHARGE PATH
    # Mf and the dump are stamped whole, their gates through the diodes to the base, and a
    # replica of Mf on the same gate and base returns its current to the gate through a mirror.
    follower = single("follower")
    a_f = follow_factor(point, devices, follower)
    dump = role["dump"]
    gate_diodes = role["gate_diode"] + role["dump_diode"]

    def diode_terms(name):
        found = role[name]
        return (sum(_quantity(point, device, "gm") + _quantity(point, device, "gds") for device in found),
                sum(_quantity(point, device, "gmb") for device in found if device.b != device.s))

    g_df, g_bdf = diode_terms("gate_diode")
    g_dx, g_bdx = diode_terms("dump_diode")
    replica = {}
    if role["replica"]:
        k_r, g_replica_node = mirror_gain(role["replica_out"], nets["replica"])
        replica = {"g_mr": total("replica", "gm"),
                   "g_br": sum(_quantity(point, device, "gmb") + _quantity(point, device, "gds")
                               for device in role["replica"]),
                   "K_r": k_r, "tau_r": at_mirror["replica"] / g_replica_node}

    sinks_on_gk = [device for device in role["is"] if device.g == nets.get("gk")]
    sink = {}
    if sinks_on_gk:
        sink = {"g_mk": sum(_quantity(point, device, "gm") for device in sinks_on_gk),
                "g_mkb": total("sink_base", "gm"),
                "G_gk": node_conductance(nets["gk"]),
                "C_gk": ground["gk"]}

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
        g_is=node_conductance(nets["gb"], exclude=(mf, *dump)),
        g_mb=_quantity(point, single("mb"), "gm"),
        R_b=1 / node_conductance(nets["base"], exclude=(*gate_diodes, *role["replica"])),
        C0=ground["base"],
        a_f=a_f,
        g_mp=g_mp,
        R_out=1 / node_conductance("vout"),
        C_L=ground["vout"] + load_capacitance,
        C_s=ground["sense"],
        s_g=s_g,
        s_d=shares.get("discharge", 1.0),
        s_c=s_g,
        tau_m2=at_mirror["mirror"] / mirror_load,
        C_gsf=coupling["C_gsf"],
        g_md=sum(_quantity(point, device, "gm") for device in dump),
        g_mbd=sum(_quantity(point, device, "gmb") for device in dump),
        g_dsd=sum(_quantity(point, device, "gds") for device in dump),
        s_dv=1.0 if dump and all(device.d == "vout" for device in dump) else 0.0,
        C_gsd=coupling["C_gsd"],
        g_df=g_df,
        g_bdf=g_bdf,
        G_gf=node_conductance(nets["gf"], exclude=gate_diodes) if "gf" in node_of.values() else 0.0,
        C_gf=ground["gf"],
        g_dx=g_dx,
        g_bdx=g_bdx,
        G_gx=node_conductance(nets["gx"], exclude=gate_diodes) if dump else 0.0,
        C_gx=ground["gx"],
        C_gdk=coupling["C_gdk"],
        **sink,
        **fast,
        **replica)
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
    current_shares: dict = field(default_factory=dict)      # steered path to its pair's current share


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
                      {name: [device.path for device in found] for name, found in roles.devices.items()},
                      {path: current_share(point, steering) for path, steering in roles.steering.items()})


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
    suffix = BENCH_SUFFIXES[matches[0]]
    voltage_file = folder / f"loop_v{suffix}.txt"
    current_file = folder / f"{LOOP_CURRENT_PREFIX}{suffix}.txt"
    try:
        runs = [read_wrdata(path, LOOP_VECTORS, is_complex=True) for path in (voltage_file, current_file)]
        if len(runs[0]) != len(runs[1]) or not np.allclose(runs[0].scale, runs[1].scale):
            raise LoopModelError(f"{voltage_file.name} and {current_file.name} have different frequencies")
        T = loop_gain_tian(*(ProbeRun(*(run[name] for name in LOOP_VECTORS)) for run in runs))
        return margins(runs[0].scale, T)
    except (WaveformError, MeasureError) as error:
        raise LoopModelError(f"bench at {load * 1e3:g} mA: {error}") from None
