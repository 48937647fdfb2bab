import argparse
import csv
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from ldopy.waveform import read_wrdata

# SWEEP SETTINGS
DEVICES = ["sg13_hv_nmos", "sg13_hv_pmos"]
CORNERS = {"typ": ("mos_tt", 27), "slow_cold": ("mos_ss", -40), "fast_hot": ("mos_ff", 125)}
LENGTHS_UM = [0.45, 0.6, 1.0, 2.0, 4.0]
WIDTH_UM = 10.0
VDS = 0.6
SWEEP_STEP = 0.01                   # V, simulated
TABLE_VGS = (0.2, 1.8, 0.05)        # V, first, last and step written to the tables
OPTIONS = "reltol=1e-4"

# The kit's hv devices are subcircuits around one PSP instance, whose operating point is read
# as @n.xK.nsg13_hv_nmos[...]. Its cgg, cgs and cgd leave out the overlap capacitances cgsol and
# cgdol, which are added back here. The model's own fug equals gm / (2 pi (cgg + cgsol + cgdol)).
QUANTITIES = ["ids", "gm", "gds", "cgg", "cgs", "cgsol", "cgdol", "vth", "vdss"]

COLUMNS = ["corner", "l_um", "vgs_v", "id_ua_per_um", "gm_id", "gm_gds",
           "cgs_ff_per_um", "cgg_ff_per_um", "ft_ghz", "vth_v", "vdsat_v"]


class SizingError(ValueError):
    """A sweep that did not run, or a table or lookup that cannot serve."""


def spiceinit_text(pdk_root):
    """Start-up file for the run folder: the kit's osdi lines with variables expanded, one thread."""
    kit = Path(pdk_root) / "ihp-sg13g2"
    source = kit / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise SizingError(f"{source}: no such file")
    lines = []
    for line in source.read_text().splitlines():
        if line.strip().lower().startswith("osdi"):
            lines.append(line.strip().replace("$PDK_ROOT", str(pdk_root)).replace("$PDK", "ihp-sg13g2"))
    if not lines:
        raise SizingError(f"{source}: no osdi line")
    return "\n".join(lines + ["set num_threads=1"]) + "\n"


def _instance(device, index):
    return f"@n.x{index}.n{device}"


def sweep_deck(device, corner, pdk_root, output):
    """ngspice deck that sweeps V_GS of every length of one device at one corner into a wrdata file."""
    library, temperature = CORNERS[corner]
    sign = -1 if device.endswith("pmos") else 1
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerMOShv.lib"
    lines = [f"* gm/ID sweep of {device} at {corner}",
             f".lib {models} {library}",
             f".temp {temperature}",
             f".options {OPTIONS}",
             f"Vds d 0 {sign * VDS}",
             "Vgs g 0 0"]
    for index, length in enumerate(LENGTHS_UM, 1):
        lines.append(f"X{index} d g 0 0 {device} w={WIDTH_UM}u l={length}u ng=1")
    vectors = [f"{_instance(device, index)}[{name}]"
               for index in range(1, len(LENGTHS_UM) + 1) for name in QUANTITIES]
    stop = TABLE_VGS[1] * sign
    lines += [".control",
              "save " + " ".join(vectors),
              f"dc Vgs 0 {stop} {sign * SWEEP_STEP}",
              "set wr_singlescale",
              f"wrdata {output} " + " ".join(vectors),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def run_sweep(folder, device, corner, pdk_root):
    """Run one sweep in folder with one thread and return the path of its wrdata file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text(pdk_root))
    name = f"{device}_{corner}"
    output = folder / f"{name}.txt"
    output.unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(sweep_deck(device, corner, pdk_root, output.name))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()), OMP_NUM_THREADS="1")
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT, timeout=600)
    text = (folder / f"{name}.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors or not output.is_file():
        raise SizingError(f"ngspice failed on {name} (see {folder / (name + '.log')}): "
                          + ("; ".join(errors[:3]) or f"exit {result.returncode}"))
    return output


def vector_names():
    """Names under which the sweep's vectors are read, quantity and length index."""
    return [f"{name}_{index}" for index in range(1, len(LENGTHS_UM) + 1) for name in QUANTITIES]


def table_rows(wave, corner):
    """Table rows of one corner from the raw operating-point vectors of a sweep."""
    raw = {name: wave[name] for name in vector_names()}
    vgs = np.abs(wave.scale)
    first, last, step = TABLE_VGS
    targets = np.round(np.arange(first, last + step / 2, step), 6)
    rows = []
    for index, length in enumerate(LENGTHS_UM, 1):
        value = {name: np.abs(raw[f"{name}_{index}"]) for name in QUANTITIES}
        for target in targets:
            k = int(np.argmin(np.abs(vgs - target)))
            if abs(vgs[k] - target) > SWEEP_STEP / 10:
                raise SizingError(f"{wave.path}: no sweep point at V_GS = {target} V")
            ids, gm = value["ids"][k], value["gm"][k]
            cgg = value["cgg"][k] + value["cgsol"][k] + value["cgdol"][k]
            cgs = value["cgs"][k] + value["cgsol"][k]
            rows.append({"corner": corner, "l_um": length, "vgs_v": float(target),
                         "id_ua_per_um": 1e6 * ids / WIDTH_UM,
                         "gm_id": gm / ids,
                         "gm_gds": gm / value["gds"][k],
                         "cgs_ff_per_um": 1e15 * cgs / WIDTH_UM,
                         "cgg_ff_per_um": 1e15 * cgg / WIDTH_UM,
                         "ft_ghz": 1e-9 * gm / (2 * math.pi * cgg),
                         "vth_v": value["vth"][k],
                         "vdsat_v": value["vdss"][k]})
    return rows


def write_table(path, rows, device):
    """Write rows as CSV under a first line that names the script and the sweep conditions."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# made by sizing/gmid_sweep.py: {device}, |V_DS| = {VDS} V, V_SB = 0, "
                     f"W = {WIDTH_UM:g} um, ng = 1, magnitudes for pmos\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row[name] if isinstance(row[name], str) else f"{row[name]:.4g}"
                             for name in COLUMNS])


def read_table(path):
    """Columns of a gm/ID table as arrays, the corner column as strings."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    rows = list(csv.reader(lines))
    if not rows or rows[0] != COLUMNS:
        raise SizingError(f"{path}: header is not {','.join(COLUMNS)}")
    if len(rows) < 2:
        raise SizingError(f"{path}: no data")
    table = {}
    for position, name in enumerate(COLUMNS):
        try:
            values = [row[position] for row in rows[1:]]
            table[name] = np.array(values) if name == "corner" else np.array(values, dtype=float)
        except (IndexError, ValueError) as error:
            raise SizingError(f"{path}: bad {name} column ({error})") from None
    return table


def lookup(table, gm_id, length_um, corner="typ"):
    """V_GS, current density and the other columns at one gm/ID, for a swept length at one corner."""
    chosen = (table["corner"] == corner) & np.isclose(table["l_um"], length_um, rtol=0, atol=1e-3)
    if not chosen.any():
        lengths = sorted(set(table["l_um"][table["corner"] == corner]))
        raise SizingError(f"no rows for L = {length_um} um at {corner} (lengths {lengths})")
    order = np.argsort(table["vgs_v"][chosen])
    rows = {name: table[name][chosen][order] for name in COLUMNS if name != "corner"}

    # Use the branch above the gm/ID peak, on which gm/ID falls steadily with V_GS.
    peak = int(np.argmax(rows["gm_id"]))
    branch = {name: values[peak:][::-1] for name, values in rows.items()}
    low, high = branch["gm_id"][0], branch["gm_id"][-1]
    if np.any(np.diff(branch["gm_id"]) <= 0):
        raise SizingError(f"gm/ID is not monotonic above its peak for L = {length_um} um at {corner}")
    if not low <= gm_id <= high:
        raise SizingError(f"gm/ID of {gm_id} is outside {low:.4g} to {high:.4g} for L = {length_um} um at {corner}")

    # Current density is interpolated on a log scale, since it changes by decades per step in weak inversion.
    found = {}
    for name, values in branch.items():
        if name == "gm_id":
            continue
        if name == "id_ua_per_um":
            found[name] = float(np.exp(np.interp(gm_id, branch["gm_id"], np.log(values))))
        else:
            found[name] = float(np.interp(gm_id, branch["gm_id"], values))
    found["gm_id"] = float(gm_id)
    return found


def main(root, argv=None):
    """Sweep every device and corner and write one table for each device."""
    parser = argparse.ArgumentParser(description="gm/ID tables of the kit's hv MOS devices from ngspice sweeps.")
    parser.add_argument("--run", type=Path, default=Path(root) / "build" / "sizing" / "gmid")
    parser.add_argument("--tables", type=Path, default=Path(root) / "sizing" / "tables")
    arguments = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("gmid_sweep: PDK_ROOT is not set", file=sys.stderr)
        return 1
    try:
        for device in DEVICES:
            rows = []
            for corner in CORNERS:
                output = run_sweep(arguments.run, device, corner, pdk_root)
                rows += table_rows(read_wrdata(output, vector_names()), corner)
            write_table(arguments.tables / f"{device}.csv", rows, device)
            print(f"wrote {arguments.tables / (device + '.csv')}")
    except (SizingError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"gmid_sweep: {error}", file=sys.stderr)
        return 1
    return 0
