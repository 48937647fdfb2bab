import math
import sys
from dataclasses import MISSING, dataclass, fields, replace

import numpy as np

from ldopy.measure import MeasureError, ProbeRun, loop_gain_tian, margins

# The loop bench's sweep
FREQUENCIES = np.logspace(1, 9, 161)

# Load schedules
FULL_LOAD = 20e-3
MAIN_KNEE = 2e-3        # I0, main path
FAST_KNEE = 0.3e-3      # I0d, discharge and charge paths


class LoopModelError(ValueError):
    """A parameter set, netlist or simulation from which the loop model cannot be built."""


# PARAMETERS

@dataclass(frozen=True)
class LoopParameters:
    """Small-signal parameters of the whole loop in SI units, named as in Wang et al., section 3.

    The three shares are the parts of each path's current that reach the pass gate, the rest
    being steered to a dump node. They default to 1, a path wired straight to the gate.
    """
    g_m1: float     # amplifier, vsense to ea, degenerated pair and folded mirror
    R1: float       # ea node
    C1: float
    Cc2: float      # charge path, vsense to rf
    Rf: float       # rf to ea, 0 joins Cc2 straight to ea
    g_m2: float     # Kc g_mc1,eff, ea to gate
    R2: float       # gate node, every drain on it but Mf's
    Cg: float
    C_GD: float     # pass device, gate to vout
    g_mf: float     # Mf, gate gf, source gb, drain on the pass gate or its steering pair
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
    s_g: float = 1.0    # main path, g_m1 through g_m2
    s_d: float = 1.0    # discharge path, Mf
    s_c: float = 1.0    # charge path, Cc2 through g_m2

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
        for name in ("s_g", "s_d", "s_c"):
            if getattr(self, name) > 1:
                raise LoopModelError(f"share {name} is {getattr(self, name)!r}, not from 0 to 1")

    @classmethod
    def from_mapping(cls, values):
        """Parameters from a mapping of name to number, refusing missing, unknown or garbled entries.

        The shares may be left out and are then 1.
        """
        names = [item.name for item in fields(cls)]
        required = [item.name for item in fields(cls) if item.default is MISSING]
        missing = [name for name in required if name not in values]
        unknown = sorted(set(values) - set(names))
        if missing:
            raise LoopModelError(f"missing parameter{'s' * (len(missing) > 1)}: {', '.join(missing)}")
        if unknown:
            raise LoopModelError(f"unknown parameter{'s' * (len(unknown) > 1)}: {', '.join(unknown)}")
        converted = {}
        for name in names:
            if name not in values:
                continue
            try:
                converted[name] = float(values[name])
            except (TypeError, ValueError):
                raise LoopModelError(f"parameter {name} is {values[name]!r}, not a number") from None
        return cls(**converted)


# LOAD SCHEDULES
# A replica of the pass device steers each path's share as I0 / (Ip + I0), held between a floor
# (its value at 20 mA) and a ceiling. The path's devices keep their bias, so their own poles do
# not move with the share.

def scheduled_share(pass_current, knee, floor=None, ceiling=1.0):
    """Share knee / (Ip + knee) of one path at pass current Ip, held between floor and ceiling."""
    def check(name, value):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LoopModelError(f"schedule: {name} is {value!r}, not a finite number")

    check("pass current", pass_current)
    check("knee", knee)
    if pass_current < 0:
        raise LoopModelError(f"schedule: pass current {pass_current!r} A is negative")
    if knee <= 0:
        raise LoopModelError(f"schedule: knee {knee!r} A must be above 0")
    floor = knee / (FULL_LOAD + knee) if floor is None else floor
    check("floor", floor)
    check("ceiling", ceiling)
    if not 0 <= floor <= ceiling <= 1:
        raise LoopModelError(f"schedule: floor {floor!r} and ceiling {ceiling!r} must satisfy "
                             "0 <= floor <= ceiling <= 1")
    return min(max(knee / (pass_current + knee), floor), ceiling)


def shares(pass_current, I0=MAIN_KNEE, I0d=FAST_KNEE, floor_g=None, floor_d=None, ceiling=1.0):
    """Shares (s_g, s_d) of the main path and of the fast paths at a pass current."""
    return (scheduled_share(pass_current, I0, floor_g, ceiling),
            scheduled_share(pass_current, I0d, floor_d, ceiling))


def with_schedule(p, pass_current, **schedule):
    """Parameters with the scheduled shares, the charge path taking the fast paths' share."""
    s_g, s_d = shares(pass_current, **schedule)
    return replace(p, s_g=s_g, s_d=s_d, s_c=s_d)


# NODAL MODEL
# Wang et al. write the loop as Norton equations at the pass gate and the output, (18) and (19),
# with the two fast paths folded in as currents, (12) to (17). Here every node of those equations
# keeps its own row, so nothing is dropped: the pass device's C_GS (in Cg) and C_GD, the load
# C_L (the paper's C_INT), Mf's output conductance and the local loop's pole at gf stay in.
# Unknowns are the node voltages below. The follower from gb to Mb's gate is a gain a_f with no
# node of its own, and Mf's gate capacitance is lumped into C0 at gf.

NODES = ("ea", "rf", "gate", "gb", "gf", "vout", "sense")
EA, RF, GATE, GB, GF, VOUT, SENSE = range(len(NODES))
AMPLIFIER = len(NODES)      # the amplifier's own part of v(ea), a row only while s_c differs from s_g


def node_count(p):
    return len(NODES) + (p.s_c != p.s_g)


def nodal_matrices(p):
    """Conductance and capacitance matrices G, C of the open loop, so that (G + s C) v = injected currents."""
    n = node_count(p)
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

    # main and charge paths' shares
    # (18) writes Mc3's current as two terms, the amplifier's g_mc1 R1 Kc I_in and the charge
    # path's I_cc2. With unequal shares the amplifier's part of v(ea), g_m1 v(sense) into R1 || C1
    # alone, gets a row of its own, and the charge path's part is the rest of v(ea).
    if node_count(p) == len(NODES):
        transconductance(GATE, EA, p.s_g * p.g_m2)
    else:
        conductance(G, AMPLIFIER, None, 1 / p.R1)
        conductance(C, AMPLIFIER, None, p.C1)
        transconductance(AMPLIFIER, SENSE, p.g_m1)
        transconductance(GATE, EA, p.s_c * p.g_m2)
        transconductance(GATE, AMPLIFIER, (p.s_g - p.s_c) * p.g_m2)

    # Mf, (13) before the local loop is closed: its drain current
    # g_mf (v_gf - v_gb) - g_mbf v_gb + g_dsf (v_gate - v_gb) enters gb, and its share s_d leaves
    # the gate. Behind a steering pair the drain sits on the pair's node, but g_dsf is kept as if
    # it were on the gate because it is negligible there.
    for into, sign in ((GATE, -p.s_d), (GB, 1)):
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


# LOOP GAIN AND POLES

def probe_runs(f, p):
    """The loop bench's two runs on the model: Vx from vsense to vout, then Ix into vout."""
    G, C = nodal_matrices(p)
    n = len(G)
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
    kept = [node for node in range(len(G)) if node != SENSE]
    join = np.eye(len(G))[:, kept]
    join[SENSE, kept.index(VOUT)] = 1
    G, C = join.T @ G @ join, join.T @ C @ join
    try:
        mu = np.linalg.eigvals(np.linalg.solve(G, C))
    except np.linalg.LinAlgError:
        raise LoopModelError("closed loop has a singular conductance matrix") from None

    # G^-1 C x = mu x gives s = -1 / mu, and mu = 0 is a pole at infinity
    finite = np.abs(mu) > 1e-12 * np.abs(mu).max()
    return np.sort_complex(-1 / mu[finite])


# The command line, with the extraction and sweeps behind it, is in ldopy.loopsizing.
if __name__ == "__main__":
    from ldopy.loopsizing import main
    sys.exit(main())
