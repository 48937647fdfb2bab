import re
from dataclasses import dataclass, field
from pathlib import Path

from ldopy.loopmodel import LoopModelError

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "top" / "ldo.spice"

# NETLIST
# The regulator is flattened from top/ldo.spice and its cells. Devices are found by what they
# connect, not by instance name, so a renamed or added part keeps its place.

KIT_DEVICES = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos", "rppd": "resistor", "rhigh": "resistor",
               "rsil": "resistor", "cap_cmim": "capacitor"}
REGULATOR = "ldo"
REGULATOR_INSTANCE = "xdut"
# The drawn core only groups blocks, so its inner nets keep the names that they have in ldo, and
# NET_PATHS holds where ngspice finds them.
TRANSPARENT = {"ldo_core"}
NET_PATHS = {}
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

    def expand(cell, prefix, mapping, net_prefix):
        ports, instances = subcircuits[cell]
        for words in instances:
            nodes = [word for word in words[1:] if "=" not in word]
            model, nodes = nodes[-1], nodes[:-1]
            nets = tuple(mapping.get(node, net_prefix + node) for node in nodes)
            for node in nodes:
                if node not in mapping and net_prefix != prefix:
                    NET_PATHS[net_prefix + node] = prefix + node
            path = prefix + words[0]
            if model in KIT_DEVICES:
                kind = KIT_DEVICES[model]
                devices.append(Device(path, kind, model, nets if kind in ("nmos", "pmos") else nets[:2]))
            elif model in subcircuits:
                inner_ports = subcircuits[model][0]
                if len(inner_ports) != len(nets):
                    raise LoopModelError(f"{path}: {len(nets)} nodes for {model}'s {len(inner_ports)} ports")
                inner_prefix = net_prefix if model in TRANSPARENT else net_prefix + words[0] + "."
                expand(model, path + ".", dict(zip(inner_ports, nets)), inner_prefix)
            else:
                raise LoopModelError(f"{path}: unknown subcircuit or device {model}")

    ports = subcircuits[name][0]
    NET_PATHS.clear()
    expand(name, "", {port: port for port in ports}, "")
    return devices


# ROLES
# Each entry names a part of the model and how it is found. The extraction stops with the
# entry's description when the circuit no longer has it.

@dataclass(frozen=True)
class Steering:
    """A pair that splits a path's current between the pass gate and a dump net."""
    node: str               # the sources of both branches and the path device's drain
    gate_branch: tuple
    dump_branch: tuple


@dataclass
class Roles:
    """Devices and nets of the regulator that the model's parameters are taken from."""
    nets: dict = field(default_factory=dict)          # model node to net
    devices: dict = field(default_factory=dict)       # role to list of devices
    steering: dict = field(default_factory=dict)      # main or discharge path to its Steering, if steered


def is_mos(device):
    return device.kind in ("nmos", "pmos")


def sense_capacitor_ends(devices):
    """Nets that a capacitor from vsense reaches, other than vsense itself."""
    ends = set()
    for device in devices:
        if device.kind == "capacitor" and "vsense" in device.nets:
            ends.update(net for net in device.nets if net != "vsense")
    return ends


def steering_pairs(devices, target="gate"):
    """Steering pairs into target by the net whose current they split."""
    # MOS of one kind with their sources on one internal net, some draining to target and the
    # rest elsewhere, and a drain of the same kind feeding that net. A net that a capacitor from
    # vsense reaches is the discharge path's own capture node, where Mf and a dump share Cc1's
    # current, and is left to the discharge path's roles.
    captured = sense_capacitor_ends(devices)
    groups = {}
    for device in devices:
        if is_mos(device) and device.s not in SUPPLIES and device.s != target and device.s not in captured:
            groups.setdefault((device.kind, device.s), []).append(device)
    pairs = {}
    for (kind, node), group in groups.items():
        gate_branch = tuple(device for device in group if device.d == target)
        dump_branch = tuple(device for device in group if device.d not in (target, node))
        fed = any(device.kind == kind and device.d == node and device.s != node for device in devices)
        if gate_branch and dump_branch and fed:
            pairs[node] = Steering(node, gate_branch, dump_branch)
    return pairs


def find_roles(devices):
    """Nets and devices of every part of the model, found by connectivity."""
    roles = Roles()
    pairs = steering_pairs(devices)
    steering_devices = {device for pair in pairs.values() for device in pair.gate_branch + pair.dump_branch}

    def feeds_gate(device):
        """True for a drain on the pass gate or on a pair of its own kind that steers into it."""
        if device in steering_devices:
            return False
        return device.d == "gate" or (device.d in pairs and pairs[device.d].gate_branch[0].kind == device.kind)

    def steer(path, drain):
        if drain in pairs:
            roles.steering[path] = pairs[drain]
            roles.devices[f"{path}_pair"] = list(pairs[drain].gate_branch + pairs[drain].dump_branch)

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

    def diode(device, net, kind):
        return device.kind == kind and device.d == net and device.g == net

    def mirror_output(diode_net, kind, target):
        return lambda d: d.kind == kind and d.g == diode_net and d.d == target

    nets = {"ea": "ea", "gate": "gate", "vout": "vout", "sense": "vsense"}

    # PASS DEVICE AND OUTPUT
    pick("pass", "PMOS pass device (gate on gate, drain on vout)",
         lambda d: d.kind == "pmos" and d.g == "gate" and d.d == "vout")

    # DISCHARGE PATH
    # Mf is common-gate from Cc1's end gb, straight onto the gate or onto a pair that steers
    # into it. A dump beside it on gb takes a share of Cc1's current to a supply or from vout.
    mf = pick("mf", "Mf (NMOS, drain on the pass gate or on a pair steering into it, source off vss)",
              lambda d: d.kind == "nmos" and feeds_gate(d) and d.s != "vss")[0]
    steer("discharge", mf.d)
    gb, gf = mf.s, mf.g
    pick("cc1", f"Cc1 (capacitor from vsense to Mf's source {gb})",
         lambda d: d.kind == "capacitor" and between(d, "vsense", gb), many=True)
    sinks = pick("is", f"sink Is (drain on {gb}, source on vss)",
                 lambda d: is_mos(d) and d.d == gb and d.s == "vss", many=True)
    gk = {device.g for device in sinks if device.kind == "nmos"} - SUPPLIES
    if len(gk) > 1:
        raise LoopModelError(f"sinks on {gb} take their gates from several nets: {', '.join(sorted(gk))}")
    gk = gk.pop() if gk else None
    dump = pick("dump", f"dump Md (NMOS, source on {gb}, drain on a supply or vout)",
                lambda d: d.kind == "nmos" and d.s == gb and d is not mf and d.d in SUPPLIES | {"vout"},
                many=True,
                optional=True)
    if len({device.g for device in dump}) > 1:
        raise LoopModelError("dump devices have their gates on several nets: "
                             + ", ".join(sorted({device.g for device in dump})))
    follower = pick("follower", f"PMOS follower (gate on {gb})",
                    lambda d: d.kind == "pmos" and d.g == gb and d.s not in SUPPLIES)[0]
    mbg = follower.s
    pick("follower_load", f"follower bias (drain on {mbg})",
         lambda d: is_mos(d) and d.d == mbg and d is not follower, many=True)

    # Mb drives Mf's gate itself, or the common source of diodes that set Mf's and the dump's gates
    mb = pick("mb", f"Mb (NMOS, gate on the follower output {mbg}, source on vss)",
              lambda d: d.kind == "nmos" and d.g == mbg and d.s == "vss")[0]
    base = mb.d
    if base != gf:
        pick("gate_diode", f"diode setting Mf's gate (NMOS, gate and drain on {gf}, source on Mb's drain {base})",
             lambda d: diode(d, gf, "nmos") and d.s == base, many=True)
        pick("replica", f"replica of Mf (NMOS, gate on {gf}, source on {base})",
             lambda d: d.kind == "nmos" and d.g == gf and d.s == base and d.d != gf, many=True, optional=True)
    else:
        roles.devices["gate_diode"] = roles.devices["replica"] = []
    gx = None
    if dump:
        gx = dump[0].g
        if gx in (gf, base):
            raise LoopModelError(f"the dump's gate {gx} is Mf's gate or Mb's drain, which the loop model leaves out")
        pick("dump_diode", f"diode setting the dump's gate (NMOS, gate and drain on {gx}, source on {base})",
             lambda d: diode(d, gx, "nmos") and d.s == base, many=True)
    else:
        roles.devices["dump_diode"] = []

    # A sink whose gate is a mirror's diode and not a bias line moves with gb through its C_GD
    if gk is not None:
        pick("sink_diode", f"diode on the sinks' gate {gk} (NMOS, gate and drain on it)",
             lambda d: diode(d, gk, "nmos"), many=True)
        pick("sink_base", f"sink from the base on the sinks' gate (NMOS, gate on {gk}, drain on {base})",
             lambda d: d.kind == "nmos" and d.g == gk and d.d == base, many=True, optional=True)
    else:
        roles.devices["sink_diode"] = roles.devices["sink_base"] = []
    pick("ib", f"bias of Mf's gate (PMOS, drain on {gf})",
         lambda d: d.kind == "pmos" and d.d == gf and d.s == "vin", many=True)
    pick("c0", f"C0 (capacitor from {base} to vss)",
         lambda d: d.kind == "capacitor" and between(d, base, "vss"), many=True)

    # Mf's DC current can come back to the gate through a mirror of its replica
    replica = roles.devices["replica"]
    if len({device.d for device in replica}) > 1:
        raise LoopModelError(f"replicas of Mf end on several nets: {', '.join(sorted({d.d for d in replica}))}")
    if replica:
        fp = replica[0].d
        pick("replica_diode", f"diode of the replica's mirror (PMOS, gate and drain on {fp})",
             lambda d: diode(d, fp, "pmos"), many=True)
        pick("replica_out", f"replica's mirror output (PMOS, gate on {fp}, drain on gate)",
             mirror_output(fp, "pmos", "gate"), many=True)
        nets["replica"] = fp
    else:
        roles.devices["replica_diode"] = roles.devices["replica_out"] = []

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
    pick("mc2", f"Mc2 (PMOS diode on {mc1.d})", lambda d: diode(d, mc1.d, "pmos"), many=True)
    mc3 = pick("mc3", f"Mc3 (PMOS, gate on {mc1.d}, drain on the pass gate or on a pair steering into it)",
               lambda d: d.kind == "pmos" and d.g == mc1.d and feeds_gate(d), many=True)
    if len({device.d for device in mc3}) != 1:
        raise LoopModelError(f"Mc3 devices end on several nets: {', '.join(sorted({d.d for d in mc3}))}")
    steer("main", mc3[0].d)
    nets["mirror"] = mc1.d

    # FAST PAIR
    # A second pair on vsense and vref whose sense half is mirrored onto the gate by a PMOS
    # mirror, and whose reference half comes back through a PMOS and then an NMOS mirror.
    def fast_sense_input(device):
        return (device.kind == "nmos" and device.g == "vsense"
                and any(diode(other, device.d, "pmos") for other in devices)
                and any(mirror_output(device.d, "pmos", "gate")(other) for other in devices))

    fast_plus = pick("fast_plus", "fast pair's sense input (NMOS, gate on vsense, drain on a PMOS diode mirrored "
                     "onto the gate)", fast_sense_input, many=True, optional=True)
    if fast_plus:
        if len({device.s for device in fast_plus} | {device.d for device in fast_plus}) != 2:
            raise LoopModelError("fast pair's sense inputs do not share one source and one drain")
        tail, plus = fast_plus[0].s, fast_plus[0].d
        minus_inputs = pick("fast_minus", f"fast pair's reference input (NMOS, gate on vref, source on {tail})",
                            lambda d: d.kind == "nmos" and d.g == "vref" and d.s == tail, many=True)
        if len({device.d for device in minus_inputs}) != 1:
            raise LoopModelError("fast pair's reference inputs end on several nets")
        minus = minus_inputs[0].d
        pick("fast_plus_diode", f"fast pair's PMOS diode on {plus}", lambda d: diode(d, plus, "pmos"), many=True)
        pick("fast_plus_out", f"fast pair's PMOS mirror output (gate on {plus}, drain on gate)",
             mirror_output(plus, "pmos", "gate"), many=True)
        pick("fast_minus_diode", f"fast pair's PMOS diode on {minus}", lambda d: diode(d, minus, "pmos"), many=True)
        turn = pick("fast_minus_turn", f"fast pair's PMOS mirror output (gate on {minus})",
                    lambda d: d.kind == "pmos" and d.g == minus and d.d not in (minus, "gate"), many=True)
        if len({device.d for device in turn}) != 1:
            raise LoopModelError(f"fast pair's mirror outputs from {minus} end on several nets")
        down = turn[0].d
        pick("fast_minus_nmos_diode", f"fast pair's NMOS diode on {down}", lambda d: diode(d, down, "nmos"),
             many=True)
        pick("fast_minus_out", f"fast pair's NMOS mirror output (gate on {down}, drain on gate)",
             mirror_output(down, "nmos", "gate"), many=True)
        pick("fast_tail", f"fast pair's tail (drain on {tail})",
             lambda d: is_mos(d) and d.d == tail and d.s == "vss", many=True)
        nets.update(fast_tail=tail, fast_plus=plus, fast_minus=minus, fast_down=down)
    else:
        for role in ("fast_minus", "fast_plus_diode", "fast_plus_out", "fast_minus_diode", "fast_minus_turn",
                     "fast_minus_nmos_diode", "fast_minus_out", "fast_tail"):
            roles.devices[role] = []
    fast = set(fast_plus) | set(roles.devices["fast_minus"])

    # AMPLIFIER
    inputs = pick("inputs", "amplifier input (NMOS, gate on vsense)",
                  lambda d: d.kind == "nmos" and d.g == "vsense" and d not in fast, many=True)
    references = pick("references", "amplifier reference input (NMOS, gate on vref)",
                      lambda d: d.kind == "nmos" and d.g == "vref" and d not in fast, many=True)
    tails = {device.s for device in inputs} | {device.s for device in references}
    if len({device.s for device in inputs}) != 1 or len({device.s for device in references}) != 1:
        raise LoopModelError("amplifier inputs do not share one source net a side")
    pick("rt", "tail resistor between the input pair's sources",
         lambda d: d.kind == "resistor" and set(d.nets) == tails, many=True, optional=len(tails) == 1)

    # The mirror output on ea may sit under a cascode
    top = pick("mirror", "mirror output (NMOS, drain on ea)", lambda d: d.kind == "nmos" and d.d == "ea")[0]
    if top.s == "vss":
        mirror = [top]
        roles.devices["mirror_cascode"] = []
    else:
        roles.devices["mirror_cascode"] = [top]
        mirror = pick("mirror", f"mirror output under the cascode (NMOS, drain on {top.s})",
                      lambda d: d.kind == "nmos" and d.d == top.s and d.g != d.d)
    pick("mirror_diode", f"mirror diode (NMOS, gate and drain on {mirror[0].g})",
         lambda d: diode(d, mirror[0].g, "nmos"), many=True)
    cascode = pick("cascode", "folded cascode (PMOS, drain on ea)", lambda d: d.kind == "pmos" and d.d == "ea",
                   many=True)
    fold = {device.s for device in cascode}
    if len(fold) != 1:
        raise LoopModelError(f"folded cascodes on ea come from several nets: {', '.join(sorted(fold))}")
    pick("fold", f"cascodes sharing the fold {next(iter(fold))} (PMOS, source on it)",
         lambda d: d.kind == "pmos" and d.s in fold, many=True)

    nets.update(rf=rf, gb=gb, gf=gf, base=base, mbg=mbg)
    if gx is not None:
        nets["gx"] = gx
    if gk is not None:
        nets["gk"] = gk
    roles.nets = nets
    return roles


# WHOLE DECKS
# A simulated deck is read whole, every element at every level, for the stress report. Kit
# devices are leaves, and every other element letter must be one the report knows.

KIT_MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
KIT_PASSIVES = {"cap_cmim": "capacitor", "cap_rfcmim": "capacitor", "rppd": "resistor", "rhigh": "resistor",
                "rsil": "resistor"}
SOURCE_LETTERS = set("rclvibefgh")     # first two nodes are nets; ideal parts of the bench
GROUNDS = {"0", "gnd"}


@dataclass(frozen=True)
class Element:
    """One device of a flattened deck, with its nets as ngspice names them."""
    path: str       # instance path from the top, e.g. xdut.xldo.xpass.xmp
    kind: str       # kit model name, or the element letter of an ideal part
    nets: tuple     # d g s b for MOS, the two ends of a passive or an ideal part

    def __str__(self):
        return self.path


def read_deck(path):
    """Subcircuits and top-level element lines of a deck, its title and control block left out."""
    path = Path(path)
    statements = _statements(path)
    title = path.read_text().splitlines()[0].strip() if path.is_file() else ""
    if statements and title and not title.startswith("*"):
        statements = statements[1:]
    subcircuits, top, current, control = {}, [], None, False
    for line in statements:
        words = line.lower().split()
        if words[0] == ".control":
            control = True
        elif words[0] == ".endc":
            control = False
        elif control or words[0].startswith("."):
            if words[0] == ".subckt":
                current = words[1]
                subcircuits[current] = ([word for word in words[2:] if "=" not in word and word != "params:"], [])
            elif words[0] == ".ends":
                current = None
        elif current:
            subcircuits[current][1].append(words)
        else:
            top.append(words)
    return subcircuits, top


def flatten_deck(subcircuits, top):
    """Kit devices and ideal parts of a whole deck, hierarchy expanded."""
    elements = []

    def expand(lines, prefix, mapping):
        for words in lines:
            path = prefix + words[0]
            letter = words[0][0]
            nodes = [word for word in words[1:] if "=" not in word]
            if "params:" in nodes:
                nodes = nodes[:nodes.index("params:")]

            def net(node):
                return node if node in GROUNDS else mapping.get(node, prefix + node)

            if letter == "x":
                model, nodes = nodes[-1], nodes[:-1]
                nets = tuple(map(net, nodes))
                if model in KIT_MOS and len(nets) == 4:
                    elements.append(Element(path, model, nets))
                elif model in KIT_PASSIVES and len(nets) >= 2:
                    elements.append(Element(path, model, nets[:2]))
                elif model in subcircuits:
                    ports = subcircuits[model][0]
                    if len(ports) != len(nets):
                        raise LoopModelError(f"{path}: {len(nets)} nodes for {model}'s {len(ports)} ports")
                    expand(subcircuits[model][1], path + ".", dict(zip(ports, nets)))
                else:
                    raise LoopModelError(f"{path}: unknown subcircuit or device {model}: {' '.join(words)}")
            elif letter == "m" and len(nodes) >= 5:
                elements.append(Element(path, nodes[4], tuple(map(net, nodes[:4]))))
            elif letter in SOURCE_LETTERS and len(nodes) >= 2:
                elements.append(Element(path, letter, tuple(map(net, nodes[:2]))))
            elif letter not in "ak":
                raise LoopModelError(f"{path}: device line not understood: {' '.join(words)}")

    expand(top, "", {})
    return elements
