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

    The three shares are the parts of each path's current that a steering pair passes to the pass
    gate, the rest going to a dump node. They default to 1, a path wired straight to the gate.
    The parameters after them carry the redesigned core (the mirror poles, the fast pair, the dump
    beside Mf, the diodes that set Mf's and the dump's gates, and Mf's replica) and default to a
    circuit without them.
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
    g_is: float     # sinks on gb
    g_mb: float     # Mb, gate fed from gb through the follower
    R_b: float      # Mb's drain, the base
    C0: float
    a_f: float      # PMOS follower gain, gb to Mb's gate
    g_mp: float     # pass device
    R_out: float    # pass g_ds, bleed and load
    C_L: float
    C_s: float      # sense node, amplifier inputs
    s_g: float = 1.0    # main path, g_m1 through g_m2
    s_d: float = 1.0    # discharge path, Mf
    s_c: float = 1.0    # charge path, Cc2 through g_m2
    tau_m2: float = 0.0     # Mc2's diode node, C / g
    g_fp: float = 0.0       # fast pair, vsense to gate current through its sense half and PMOS mirror
    g_fn: float = 0.0       # the same through its reference half and both mirrors
    tau_fp: float = 0.0     # fast pair's PMOS diode on the sense half
    tau_fm: float = 0.0     # PMOS diode on the reference half
    tau_fn: float = 0.0     # NMOS diode that turns it onto the gate
    tau_ft: float = 0.0     # fast pair's tail, C / g
    tau_fz: float = 0.0     # its zero, the sense input's C_GS over its g_m
    k_ft: float = 0.0       # the tail's weight in the sense half's current, g_s x / (g_m - g_s x)
    tau_zp: float = 0.0     # the sense input's C_GD into its diode over the half's current gain
    C_gsf: float = 0.0      # Mf, gf to gb
    g_md: float = 0.0       # dump Md, gate gx, source gb, drain on a supply or vout
    g_mbd: float = 0.0
    g_dsd: float = 0.0
    s_dv: float = 0.0       # 1 when the dump's drain is on vout, which then gives up its current
    C_gsd: float = 0.0      # Md, gx to gb
    g_df: float = 0.0       # diode from gf to the base, gm + g_ds; 0 puts Mf's gate on the base
    g_bdf: float = 0.0      # its body transconductance
    G_gf: float = 0.0       # gf to ground, its bias source
    C_gf: float = 0.0
    g_dx: float = 0.0       # diode from gx to the base; 0 puts the dump's gate on the base
    g_bdx: float = 0.0
    G_gx: float = 0.0
    C_gx: float = 0.0
    g_mk: float = 0.0       # sinks on gb whose gate gk is a mirror's diode, not a bias line
    g_mkb: float = 0.0      # a device on gk that sinks from the base
    G_gk: float = 0.0       # gk to ground; 0 holds gk at AC ground and C_gdk on gb
    C_gk: float = 0.0
    C_gdk: float = 0.0      # the sinks' C_GD, gk to gb
    g_mr: float = 0.0       # Mf's replica, gate gf, source on the base
    g_br: float = 0.0       # its gmb + g_ds
    K_r: float = 0.0        # mirror from the replica's drain onto the gate
    tau_r: float = 0.0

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
# C_L (the paper's C_INT), Mf's output conductance and the local loop's pole at the base stay in.
# The redesigned core adds rows for the gates of Mf and the dump, set by diodes on the base, and
# for the mirrors between a path's input and the gate. The follower from gb to Mb's gate is a gain
# a_f with no node of its own.

NODES = ("ea", "rf", "gate", "gb", "gf", "vout", "sense", "base", "gx", "gk", "mirror", "replica", "fast_t",
         "fast_p", "fast_m", "fast_n")
EA, RF, GATE, GB, GF, VOUT, SENSE, BASE, GX, GK, MIRROR, REPLICA, FAST_T, FAST_P, FAST_M, FAST_N = range(len(NODES))
AMPLIFIER = len(NODES)      # the amplifier's own part of v(ea), a row only while s_c differs from s_g


def node_count(p):
    return len(NODES) + (p.s_c != p.s_g)


def nodal_matrices(p):
    """Conductance and capacitance matrices G, C of the open loop, so that (G + s C) v = injected currents.

    The mirror and replica rows are normalised: each holds its input, a voltage or a current,
    behind a single pole C / g of the mirror's diode, and its output draws on that row.
    """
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

    def lag(row, tau, inputs):
        # v(row) (1 + s tau) = sum of weight * v(input)
        G[row, row] += 1.0
        C[row, row] += tau
        for control, weight in inputs:
            G[row, control] -= weight

    def tie(node, onto):
        # node merged into onto: its currents join onto's row and its voltage is held equal
        G[onto] += G[node]
        C[onto] += C[node]
        G[node] = 0.0
        C[node] = 0.0
        G[node, node] = 1.0
        G[node, onto] = -1.0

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

    # pass gate, (18): R2, C_GD to vout; Cg adds C_GS and the gate stage's own capacitance,
    # which (18) leaves out
    conductance(G, GATE, None, 1 / p.R2)
    conductance(C, GATE, None, p.Cg)
    conductance(C, GATE, VOUT, p.C_GD)

    # main and charge paths' shares
    # (18) writes Mc3's current as two terms, the amplifier's g_mc1 R1 Kc I_in and the charge
    # path's I_cc2. With unequal shares the amplifier's part of v(ea), g_m1 v(sense) into R1 || C1
    # alone, gets a row of its own, and the charge path's part is the rest of v(ea). Both reach the
    # gate through Mc2's diode node.
    if node_count(p) == len(NODES):
        lag(MIRROR, p.tau_m2, [(EA, p.s_g)])
    else:
        conductance(G, AMPLIFIER, None, 1 / p.R1)
        conductance(C, AMPLIFIER, None, p.C1)
        transconductance(AMPLIFIER, SENSE, p.g_m1)
        lag(MIRROR, p.tau_m2, [(EA, p.s_c), (AMPLIFIER, p.s_g - p.s_c)])
    transconductance(GATE, MIRROR, p.g_m2)

    # fast pair: both halves push the gate the same way, the reference half through two mirrors.
    # The tail row holds v(tail) / x, where x is the share of vsense the tail follows at low
    # frequency. The sense input's C_GD feeds vsense into its diode against its drain current.
    lag(FAST_T, p.tau_ft, [(SENSE, 1.0)])
    C[FAST_T, SENSE] -= p.tau_fz
    lag(FAST_P, p.tau_fp, [(SENSE, 1.0 + p.k_ft), (FAST_T, -p.k_ft)])
    C[FAST_P, SENSE] += p.tau_zp
    lag(FAST_M, p.tau_fm, [(FAST_T, 1.0)])
    lag(FAST_N, p.tau_fn, [(FAST_M, 1.0)])
    transconductance(GATE, FAST_P, p.g_fp)
    transconductance(GATE, FAST_N, p.g_fn)

    # Mf, (13) before the local loop is closed: its drain current
    # g_mf (v_gf - v_gb) - g_mbf v_gb + g_dsf (v_gate - v_gb) enters gb, and its share s_d leaves
    # the gate. Behind a steering pair the drain sits on the pair's node, but g_dsf is kept as if
    # it were on the gate because it is negligible there.
    for into, sign in ((GATE, -p.s_d), (GB, 1)):
        transconductance(into, GF, sign * p.g_mf)
        transconductance(into, GB, -sign * (p.g_mf + p.g_mbf + p.g_dsf))
        transconductance(into, GATE, sign * p.g_dsf)
    conductance(C, GF, GB, p.C_gsf)

    # dump Md beside Mf: its current g_md (v_gx - v_gb) - (g_mbd + g_dsd) v_gb comes from a supply,
    # or from vout with s_dv = 1, whose g_dsd to ground is already in R_out
    transconductance(GB, GX, p.g_md)
    transconductance(GB, GB, -(p.g_md + p.g_mbd + p.g_dsd))
    transconductance(GB, VOUT, p.s_dv * p.g_dsd)
    transconductance(VOUT, GX, -p.s_dv * p.g_md)
    transconductance(VOUT, GB, p.s_dv * (p.g_md + p.g_mbd + p.g_dsd))
    conductance(C, GX, GB, p.C_gsd)

    # discharge path, (15): Cc1 from sense to gb, with the sinks and gb's own capacitance
    conductance(C, SENSE, GB, p.Cc1)
    conductance(C, GB, None, p.C_gb)
    conductance(G, GB, None, p.g_is)

    # local loop: Mb pulls g_mb a_f v(gb) out of the base, R_b || C0, so that with C0 = 0 and
    # Mf's gate on the base G_mfb = g_mf (1 + g_mb a_f R_b) + g_mbf as in (13)
    conductance(G, BASE, None, 1 / p.R_b)
    conductance(C, BASE, None, p.C0)
    transconductance(BASE, GB, -p.g_mb * p.a_f)

    # gates of Mf and the dump: a diode from each to the base, whose current
    # g_d (v_g - v_base) - g_bd v_base leaves the gate node and enters the base
    for node, g_d, g_bd, g_ground, c_ground in ((GF, p.g_df, p.g_bdf, p.G_gf, p.C_gf),
                                                (GX, p.g_dx, p.g_bdx, p.G_gx, p.C_gx)):
        conductance(G, node, None, g_ground)
        conductance(C, node, None, c_ground)
        conductance(G, node, BASE, g_d)
        transconductance(node, BASE, g_bd)
        transconductance(BASE, BASE, -g_bd)

    # sinks' gate: their C_GD lifts it with gb against its diode, and the sinks then take more
    # of gb's current. A device on it that sinks from the base weakens the local loop with it.
    if p.G_gk > 0:
        conductance(G, GK, None, p.G_gk)
        conductance(C, GK, None, p.C_gk)
        conductance(C, GK, GB, p.C_gdk)
        transconductance(GB, GK, -p.g_mk)
        transconductance(BASE, GK, -p.g_mkb)
    else:
        G[GK, GK] = 1.0
        conductance(C, GB, None, p.C_gdk)

    # Mf's replica on gf and the base: g_mr (v_gf - v_base) - g_br v_base from its drain into the
    # base, and K_r times it into the gate through the mirror
    transconductance(BASE, GF, p.g_mr)
    transconductance(BASE, BASE, -(p.g_mr + p.g_br))
    lag(REPLICA, p.tau_r, [(GF, p.g_mr), (BASE, -(p.g_mr + p.g_br))])
    transconductance(GATE, REPLICA, p.K_r)

    # output, (19): R_out || C_L and the pass current g_mp v(gate), which leaves vout as the gate rises
    conductance(G, VOUT, None, 1 / p.R_out)
    conductance(C, VOUT, None, p.C_L)
    transconductance(VOUT, GATE, -p.g_mp)

    # sense: the amplifier inputs' gates, which the paper leaves out
    conductance(C, SENSE, None, p.C_s)

    # a gate without its diode is the base itself, as in the first circuit
    if p.g_df == 0:
        tie(GF, BASE)
    if p.g_dx == 0:
        tie(GX, BASE)
    return G, C


def discharge_share(p):
    """Mf's part of the common-gate conductance on gb, the share of Cc1's current that reaches the gate."""
    into_gate = p.g_mf + p.g_mbf
    total = into_gate + p.g_md + p.g_mbd
    return p.s_d * into_gate / total if total > 0 else 0.0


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
