"""Local loop of Mf and Mb, broken at Mb's gate in the extracted core (design review AR3).

A command bench: signoff gives the corner's header and the extracted ldo_core in $SIGNOFF_NETLIST.
The loop runs gb -> follower MSF -> mbg -> Mb -> vbase -> diode MA -> ca -> Mf -> gb. This script
finds Mb in the extracted core by its nets (drain on the discharge path's vbase, gate on mbg,
source and body on vss), moves its gate onto a new port, and brings mbg out as a port too, so that
Tian's probe sits between them at the top level while the regulator's own loop stays closed. It
runs the probe's two AC runs at no load and 20 mA and prints the local loop's phase margin, gain
margin and unity-gain frequency at each. Any step that cannot be done exits non-zero.

    python3 -m ldopy.local_loop            (from the project's root, under signoff)
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from ldopy.measure import MeasureError, ProbeRun, loop_gain_tian, margins
from ldopy.waveform import read_wrdata

VECTORS = ["va", "vb", "ia", "ib"]
LOADS = [("0a", "0"), ("20ma", "20m")]
MB_NETS = ("dis_vbase", "dis_mbg", "vss", "vss")   # drain, gate, source, body in the drawn core


class LocalLoopError(Exception):
    pass


def break_at_mb(netlist):
    """The netlist with ldo_core's Mb gate moved to port mbg_probe and mbg brought out as a port."""
    lines = netlist.splitlines()
    start = next((i for i, line in enumerate(lines) if re.match(r"\.subckt\s+ldo_core\s", line, re.I)), None)
    if start is None:
        raise LocalLoopError("no .subckt ldo_core in the netlist")
    end = next((i for i in range(start, len(lines)) if re.match(r"\.ends", lines[i], re.I)), None)
    if end is None:
        raise LocalLoopError("ldo_core has no .ends")
    # continuation lines are joined first, so that a device's nets are on one line
    body = []
    for line in lines[start + 1:end]:
        if line.startswith("+") and body:
            body[-1] += " " + line[1:].strip()
        else:
            body.append(line)
    names = {n.lower() for line in body for n in line.split()[1:5]}
    prefix = next((p for p in ("x", "") if f"{p}{MB_NETS[0]}" in names), None)
    if prefix is None:
        raise LocalLoopError(f"the extracted core has no net {MB_NETS[0]} (nor x{MB_NETS[0]})")
    drain, gate, source, body_net = (n if n == "vss" else prefix + n for n in MB_NETS)
    # the extraction may name either diffusion first
    wanted = ([drain, gate, source, body_net], [source, gate, drain, body_net])
    hits = [i for i, line in enumerate(body)
            if line[:1].lower() in "xm" and [n.lower() for n in line.split()[1:5]] in wanted]
    if len(hits) != 1:
        raise LocalLoopError(f"found {len(hits)} devices with nets {drain} {gate} {source} {body_net}, not one")
    tokens = body[hits[0]].split()
    tokens[2] = "mbg_probe"
    body[hits[0]] = " ".join(tokens)
    header = f"{lines[start]} {gate} mbg_probe"
    return "\n".join(lines[:start] + [header] + body + lines[end:]) + "\n", gate


def deck(header, netlist, root):
    cells = Path(root) / "cells"
    return f"""* local loop of Mf and Mb, probe at Mb's gate
.include {header}
.include {netlist}
.include {cells / 'ldo_pass.spice'}
.include {cells / 'ldo_assist.spice'}
.param iload=0
Vsup sup 0 {{vdd}}
Rsup sup vin 0.5
Vr ref 0 {{vref}}
Rref ref vref 10k
* the regulator as top/ldo.spice joins it, with its own loop closed and Mb's gate on the probe
Xcore vin 0 vref vout gate vout nb pb excess mbg mbg_probe ldo_core
Xpass vin 0 gate vout ldo_pass
Xassist vin 0 nb pb excess vout ldo_assist
Cl vout 0 100p
Iload vout 0 {{iload}}
.nodeset v(vout)=1.2 v(gate)={{vdd-0.7}} v(nb)=0.85 v(pb)={{vdd-0.95}}
Vx mbg_probe mbg dc 0 ac 0
Ix 0 mbg dc 0 ac 0
.control
optran 1 1 1 100n 60u 0
save mbg mbg_probe i(vx)
foreach load {' '.join(value for _, value in LOADS)}
  alter iload dc = $load
  alter @vx[acmag] = 1
  alter @ix[acmag] = 0
  ac dec 20 10 1g
  let va = v(mbg)
  let vb = v(mbg_probe)
  let ia = -i(vx)
  let ib = -i(vx)
  wrdata local_v_{{$load}}a.txt va vb ia ib
  alter @vx[acmag] = 0
  alter @ix[acmag] = 1
  ac dec 20 10 1g
  let va = v(mbg)
  let vb = v(mbg_probe)
  let ia = -i(vx) - 1
  let ib = -i(vx)
  wrdata local_i_{{$load}}a.txt va vb ia ib
end
.endc
.end
"""


def main():
    try:
        header, netlist, folder = (Path(os.environ[k]) for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        print(f"local_loop: {missing} is not set; run under signoff", file=sys.stderr)
        return 2
    try:
        probed, gate = break_at_mb(netlist.read_text())
        (folder / "local_cells.spice").write_text(probed)
        (folder / "local.sp").write_text(deck(header, folder / "local_cells.spice", os.getcwd()))
        run = subprocess.run(["ngspice", "-b", "local.sp"], cwd=folder, capture_output=True, text=True)
        (folder / "local.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0 or re.search(r"^\s*Error", run.stdout + run.stderr, re.M):
            raise LocalLoopError(f"ngspice failed; see {folder / 'local.log'}")
        for name, value in LOADS:
            suffix = f"{value}a"
            v = read_wrdata(folder / f"local_v_{suffix}.txt", VECTORS, is_complex=True)
            c = read_wrdata(folder / f"local_i_{suffix}.txt", VECTORS, is_complex=True)
            T = loop_gain_tian(*(ProbeRun(*(r[n] for n in VECTORS)) for r in (v, c)))
            m = margins(v.scale, T)
            if not np.isfinite(m.phase_margin_deg):
                raise LocalLoopError(f"the local loop at {value}A never crosses unity gain between 10 Hz and 1 GHz")
            print(f"phase_margin_deg_{name} = {m.phase_margin_deg:.3f}")
            print(f"unity_mhz_{name} = {m.unity_hz / 1e6:.4g}")
            print(f"low_gain_db_{name} = {20 * np.log10(abs(T[0])):.3f}")
            if np.isfinite(m.gain_margin_db):
                print(f"gain_margin_db_{name} = {m.gain_margin_db:.3f}")
        print(f"local_loop: probe between {gate} and Mb's gate", file=sys.stderr)
    except (LocalLoopError, MeasureError, OSError) as error:
        print(f"local_loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
