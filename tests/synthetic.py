import math

import numpy as np

from ldopy.measure import ProbeRun


def bump(t, start, width, height):
    """Raised-cosine pulse that peaks at exactly height at start + width / 2."""
    phase = (t - start) / width
    inside = (phase >= 0) & (phase <= 1)
    return np.where(inside, height * 0.5 * (1 - np.cos(2 * math.pi * phase)), 0.0)


def cosine_exit(height, band):
    """Fraction of a bump's width at which it falls back below band for good."""
    return 1 - math.acos(1 - 2 * band / height) / (2 * math.pi)


def ramp(t, start, duration, low, high):
    """Linear ramp from low to high over duration from start."""
    return low + (high - low) * np.clip((t - start) / duration, 0, 1)


def write_wrdata(path, scale, vectors, names=None, single_scale=False):
    """Write vectors as ngspice's wrdata does, complex ones as real and imaginary columns."""
    columns, header = [], []
    for position, vector in enumerate(vectors):
        vector = np.asarray(vector)
        name = names[position] if names else None
        if position == 0 or not single_scale:
            columns.append(np.asarray(scale, dtype=float))
            header.append("time")
        if np.iscomplexobj(vector):
            columns += [vector.real, vector.imag]
            header += [name, name]
        else:
            columns.append(vector.astype(float))
            header.append(name)
    lines = []
    if names:
        lines.append(" " + "".join(f"{name:<16}" for name in header))
    for row in np.column_stack(columns):
        lines.append(" " + "".join(f"{value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")


# TWO-STAGE LOOP FOR THE PROBE
# Side b is the amplifier input (R_in || C_in to ground). A first stage gm1 inverts into R1 || C1,
# and a second stage gm2 sources into side a (R_out || C_load). With the loop closed, a and b
# share one node, so T(s) = gm1 gm2 Z1(s) (Z_load(s) || Z_in(s)), two real poles. The optional
# C_back joins side b to the first-stage node, a bilateral path that the closed form leaves out.

LOOP = dict(gm1=1e-3, r1=1e5, c1=20e-12, gm2=5e-3, r_out=1e3, c_load=6e-12, r_in=2e3, c_in=1e-12, c_back=0.0)


def two_stage_loop_gain(f, gm1, r1, c1, gm2, r_out, c_load, r_in, c_in, c_back=0.0):
    """Closed-form loop gain of the two-stage loop (unilateral, c_back ignored)."""
    s = 2j * math.pi * np.asarray(f)
    z1 = r1 / (1 + s * r1 * c1)
    z_out = 1 / (1 / r_out + s * c_load + 1 / r_in + s * c_in)
    return gm1 * gm2 * z1 * z_out


def two_stage_probe(f, vx, ix, inject_at="b", gm1=1e-3, r1=1e5, c1=20e-12, gm2=5e-3,
                    r_out=1e3, c_load=3e-12, r_in=2e3, c_in=1e-12, c_back=0.0):
    """Probe quantities of one AC run, solved by nodal analysis with Vx from a to b and Ix into one side."""
    runs = []
    for frequency in np.atleast_1d(f):
        s = 2j * math.pi * frequency
        # unknowns: v_a, v_b, v_1, probe current from a to b
        matrix = np.zeros((4, 4), complex)
        source = np.zeros(4, complex)
        matrix[0, 0] += 1 / r_out + s * c_load
        matrix[1, 1] += 1 / r_in + s * c_in
        matrix[2, 2] += 1 / r1 + s * c1
        matrix[1, 1] += s * c_back
        matrix[2, 2] += s * c_back
        matrix[1, 2] -= s * c_back
        matrix[2, 1] -= s * c_back
        matrix[2, 1] += gm1          # gm1 v_b drawn out of node 1
        matrix[0, 2] -= gm2          # gm2 v_1 pushed into side a
        matrix[0, 3] += 1            # probe current leaves a
        matrix[1, 3] -= 1            # and enters b
        matrix[3, 1], matrix[3, 0] = 1, -1
        source[3] = vx
        source[0 if inject_at == "a" else 1] += ix
        va, vb, _, current = np.linalg.solve(matrix, source)
        # ia flows out of side a into the probe, ib out of the probe into side b
        ia = current - (ix if inject_at == "a" else 0)
        ib = current + (ix if inject_at == "b" else 0)
        runs.append((va, vb, ia, ib))
    return ProbeRun(*(np.array(column) for column in zip(*runs)))


def two_pole_margin(gm1, r1, c1, gm2, r_out, c_load, r_in, c_in, c_back=0.0):
    """Phase margin in degrees of the closed-form loop, from the quadratic for the crossover."""
    r_par = 1 / (1 / r_out + 1 / r_in)
    gain = gm1 * gm2 * r1 * r_par
    pole1 = 1 / (r1 * c1)
    pole2 = 1 / (r_par * (c_load + c_in))
    # (1 + x / p1^2)(1 + x / p2^2) = A^2 with x = w^2
    a = 1 / (pole1 ** 2 * pole2 ** 2)
    b = 1 / pole1 ** 2 + 1 / pole2 ** 2
    c = 1 - gain ** 2
    x = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    w = math.sqrt(x)
    return 180 - math.degrees(math.atan(w / pole1) + math.atan(w / pole2))
