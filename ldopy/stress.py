import argparse
import csv
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from ldopy.loopmodel import LoopModelError
from ldopy.loopsizing import number
from ldopy.netlist import GROUNDS, KIT_PASSIVES, flatten_deck, read_deck
from ldopy.waveform import WaveformError, read_raw

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "stress"
DECK = "stress.sp"
LOG = "stress.log"
CSV_FILE = "stress.csv"
NETS_FILE = "nets.csv"
RAIL = "vin"
LIMITS = (3.0, 3.3)                 # V, the models' SOA flag and the process rating of V_GS
POWERED = 0.99                      # fraction of the rail's final value that counts as powered up
SAVE_CHUNK = 20                     # nets a save line

# DECK REWRITE
# Netlist cards that print or measure are dropped, and the control block keeps only what sets up
# and runs a transient, stops and resumes included. Control flow can't be replayed without the
# lines it depends on.
DROPPED_CARDS = {".save", ".meas", ".measure", ".print", ".plot", ".probe", ".four", ".end"}
KEPT_COMMANDS = {"tran", "run", "reset", "alterparam", "alter", "altermod", "option", "options", "set",
                 "unset", "stop", "delete", "resume"}
FLOW_COMMANDS = {"if", "else", "end", "while", "repeat", "dowhile", "foreach", "label", "goto", "break",
                 "continue"}


class StressError(ValueError):
    """A run that can't be read, or that ngspice did not finish."""


def rewrite(text, nets):
    """The deck with every net saved and each transient written to a raw file of its own, and
    the end time that each transient must reach."""
    netlist, commands, tran_card = [], [], None
    control = dropping = False
    for line in text.splitlines():
        words = line.split()
        word = words[0].lower() if words else ""
        if control:
            if word == ".endc":
                control = False
            elif words and not word.startswith("*"):
                commands.append(line.strip())
            continue
        if word == ".control":
            control = True
            continue
        if word.startswith("+") and dropping:
            continue
        dropping = word in DROPPED_CARDS
        if dropping:
            continue
        if word == ".tran":
            tran_card = line.strip()
        netlist.append(line)

    saves = [f"save {' '.join(nets[k:k + SAVE_CHUNK])}" for k in range(0, len(nets), SAVE_CHUNK)]
    control_lines, ends = ["set filetype=binary"] + saves, []
    if not any(command.split()[0].lower() in ("tran", "run") for command in commands):
        commands.append("run")
    for command in commands:
        word = command.split()[0].lower()
        if word in FLOW_COMMANDS:
            raise StressError(f"control flow in the deck's control block: {command}")
        if word not in KEPT_COMMANDS:
            continue
        if "$" in command:
            raise StressError(f"control line depends on a variable: {command}")
        if word in ("tran", "run"):
            source = command if word == "tran" else tran_card
            if source is None:
                raise StressError("'run' with no .tran card in the deck")
            ends.append(number(source.split()[2]))
            control_lines += ["destroy all", command, f"write stress_{len(ends)}.raw"]
        elif word == "resume":
            # The resumed transient is the last one run: its file is written after the resume.
            if not ends:
                raise StressError("'resume' with no transient before it")
            write = f"write stress_{len(ends)}.raw"
            control_lines.remove(write)
            control_lines += [command, write]
        else:
            control_lines.append(command)
            if word == "reset":
                control_lines += saves
    return "\n".join(netlist + [".control"] + control_lines + [".endc", ".end", ""]), ends


def plan(run_folder):
    """Devices of the run's deck, its rewritten text and the end time of each transient."""
    elements = flatten_deck(*read_deck(run_folder / "run.sp"))
    nets = sorted({net for element in elements for net in element.nets} - GROUNDS)
    text, ends = rewrite((run_folder / "run.sp").read_text(), nets)
    return elements, text, ends


def prepare(run_folder, out, text):
    """A copy of the run's folder with the rewritten deck and a one-thread start-up file."""
    if out.exists():
        shutil.rmtree(out)
    shutil.copytree(run_folder, out, symlinks=True, ignore=shutil.ignore_patterns("run.sp", "run.log*", "*.raw"))
    (out / DECK).write_text(text)
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    (out / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")


def simulate(out):
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"),
                       OMP_NUM_THREADS="1")
    with open(out / LOG, "w") as log:
        return subprocess.run(["ngspice", "-b", DECK], cwd=out, stdout=log, stderr=subprocess.STDOUT,
                              env=environment).returncode


def stop_message(log):
    """The line where ngspice gave up, from its log."""
    if log.is_file():
        for line in log.read_text(errors="replace").splitlines():
            if "Timestep too small" in line or "aborted" in line:
                return line.strip()
    return f"no reason found in {log}"


# RESULTS

def read_runs(out, ends):
    """Waveforms of each transient, and the time where each stopped short of its end, if any."""
    waves, stops = [], []
    for index, end in enumerate(ends, 1):
        path = out / f"stress_{index}.raw"
        if not path.is_file():
            stops.append((index, 0.0, end))
            break
        wave = read_raw(path)
        if wave.scale_name != "time" or len(wave) == 0:
            raise StressError(f"{path}: no transient in it")
        waves.append(wave)
        if wave.scale[-1] < end * (1 - 1e-6):
            stops.append((index, wave.scale[-1], end))
            break
    return waves, stops


def worst(waves, difference):
    """Largest magnitude of difference(wave) over every transient: value, time, transient."""
    best = (-1.0, 0.0, 0)
    for index, wave in enumerate(waves, 1):
        values = np.abs(difference(wave))
        at = int(np.argmax(values))
        if values[at] > best[0]:
            best = (float(values[at]), float(wave.scale[at]), index)
    return best


def voltage(wave, net):
    if net in GROUNDS:
        return np.zeros(len(wave))
    if net not in wave:
        raise StressError(f"{wave.path}: node {net} not found")
    return wave[net]


def device_stress(elements, waves):
    """Rows of device, kind, quantity, value, time and transient for every MOS and passive."""
    rows = []
    for element in elements:
        if len(element.nets) == 4:
            d, g, s, _ = element.nets
            pairs = {"vgs": (g, s), "vgd": (g, d), "vds": (d, s)}
        elif element.kind in KIT_PASSIVES:
            pairs = {"v": element.nets}
        else:
            continue
        for quantity, (plus, minus) in pairs.items():
            value, time, index = worst(waves, lambda wave: voltage(wave, plus) - voltage(wave, minus))
            rows.append((element.path, element.kind, quantity, value, time, index))
    return rows


def excursions(elements, waves, rail=RAIL):
    """Largest excursion of each net of a kit device above the rail and below ground, over the
    whole run and once the rail is up, as net to {(span, side): (volts, time, transient)}."""
    kit = [element for element in elements if len(element.nets) == 4 or element.kind in KIT_PASSIVES]
    nets = sorted({net for element in kit for net in element.nets} - GROUNDS - {rail})
    results = {net: {} for net in nets}
    for index, wave in enumerate(waves, 1):
        supply = voltage(wave, rail)
        spans = {"whole run": np.full(len(wave), True), "powered": supply >= POWERED * supply.max()}
        for net in nets:
            values = voltage(wave, net)
            for span, mask in spans.items():
                for side, excess in (("above VIN", values - supply), ("below ground", -values)):
                    excess = np.where(mask, excess, -np.inf)
                    at = int(np.argmax(excess))
                    if excess[at] > results[net].get((span, side), (-np.inf,))[0]:
                        results[net][(span, side)] = (float(excess[at]), float(wave.scale[at]), index)
    return results


# REPORT

def si_time(seconds):
    for scale, unit in ((1e-3, "ms"), (1e-6, "us"), (1e-9, "ns")):
        if abs(seconds) >= scale:
            return f"{seconds / scale:.4g} {unit}"
    return f"{seconds:.3g} s"


LABELS = {"vgs": "|V_GS|", "vgd": "|V_GD|", "vds": "|V_DS|", "v": "|V|"}


def over_limit(rows, limit, quantity):
    """MOS whose largest quantity exceeds limit, counted by the block that holds them."""
    devices = sorted({row[0] for row in rows if row[2] == quantity and row[3] > limit})
    blocks = {}
    for device in devices:
        block = device.rpartition(".")[0] or "top"
        blocks[block] = blocks.get(block, 0) + 1
    return devices, blocks


def report(name, rows, ends, stops, swings, limits=LIMITS):
    lines = []
    if stops:
        index, reached, end = stops[0]
        lines.append(f"{name}: STOPPED EARLY, transient {index} reached {si_time(reached)} of {si_time(end)}; "
                     "the figures cover only what was simulated")
    else:
        lines.append(f"{name}: complete, {len(ends)} transient(s) to {', '.join(map(si_time, ends))}")

    # WORST DEVICE OF EACH KIND
    lines.append(f"{'kind':14s} {'quantity':8s} {'worst':>8s}  {'time':>10s}  tran  device")
    for kind in sorted({row[1] for row in rows}):
        for quantity in LABELS:
            picked = [row for row in rows if row[1] == kind and row[2] == quantity]
            if picked:
                path, _, _, value, time, index = max(picked, key=lambda row: row[3])
                lines.append(f"{kind:14s} {LABELS[quantity]:8s} {value:7.3f} V  {si_time(time):>10s}  {index:4d}  "
                             f"{path}")

    # NETS BEYOND THE RAILS
    for span in ("whole run", "powered"):
        for side in ("above VIN", "below ground"):
            net, (value, time, index) = max(((net, found[(span, side)]) for net, found in swings.items()),
                                            key=lambda item: item[1][0])
            where = f"on {net} at {si_time(time)} (transient {index})"
            if value > 0:
                beyond = sum(found[(span, side)][0] > 0.1 for found in swings.values())
                lines.append(f"largest excursion {side}, {span}: {value * 1e3:.1f} mV {where}; "
                             f"{beyond} nets beyond by more than 100 mV")
            else:
                lines.append(f"no excursion {side}, {span}: the closest net stays {-value * 1e3:.1f} mV inside, "
                             f"{where}")

    # MOS OVER THE LIMITS
    for limit in limits:
        for quantity in ("vgs", "vgd"):
            devices, blocks = over_limit(rows, limit, quantity)
            counts = ", ".join(f"{block} {count}" for block, count in sorted(blocks.items()))
            lines.append(f"MOS over {limit} V in {LABELS[quantity]}: {len(devices)}" + (f" ({counts})" if counts else ""))
    return "\n".join(lines)


def write_csv(path, rows, status):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "kind", "quantity", "worst_v", "time_s", "transient", "run"])
        for path_name, kind, quantity, value, time, index in rows:
            writer.writerow([path_name, kind, quantity, f"{value:.6g}", f"{time:.6g}", index, status])


def write_nets_csv(path, swings, status):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["net", "span", "side", "worst_v", "time_s", "transient", "run"])
        for net, found in swings.items():
            for (span, side), (value, time, index) in found.items():
                writer.writerow([net, span, side, f"{value:.6g}", f"{time:.6g}", index, status])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ldopy.stress",
                                     description="largest terminal voltages of every device of a signoff run")
    parser.add_argument("run_folder", type=Path, help="build/signoff/ldo.sim.BENCH/spec/BENCH/CORNER")
    parser.add_argument("--out", type=Path, help="default build/stress/BENCH/CORNER")
    parser.add_argument("--reuse", action="store_true", help="read the raw files already in the output folder")
    parser.add_argument("--list", type=float, metavar="VOLTS",
                        help="also name every MOS whose |V_GS| or |V_GD| exceeds VOLTS")
    args = parser.parse_args(argv)
    run_folder = args.run_folder.resolve()
    name = f"{run_folder.parent.name} {run_folder.name}"
    out = args.out or OUT / run_folder.parent.name / run_folder.name

    try:
        for needed in ("run.sp", "cells.spice"):
            if not (run_folder / needed).is_file():
                raise StressError(f"{run_folder / needed}: no such file")
        elements, text, ends = plan(run_folder)
        code = 0
        if not args.reuse:
            prepare(run_folder, out, text)
            code = simulate(out)
        waves, stops = read_runs(out, ends)
        if not waves:
            raise StressError(f"no transient finished or wrote a raw file, see {out / LOG}")
        if code != 0 and not stops:
            raise StressError(f"ngspice exited with {code}, see {out / LOG}")
        rows = device_stress(elements, waves)
        swings = excursions(elements, waves)
    except (StressError, LoopModelError, WaveformError) as error:
        print(f"stress: {name}: {error}", file=sys.stderr)
        return 1

    status = "complete" if not stops else f"stopped at {stops[0][1]:.6g} s of {stops[0][2]:.6g} s"
    write_csv(out / CSV_FILE, rows, status)
    write_nets_csv(out / NETS_FILE, swings, status)
    print(report(name, rows, ends, stops, swings))
    if stops:
        print(f"ngspice: {stop_message(out / LOG)}")
    if args.list is not None:
        for path_name in sorted({row[0] for row in rows if row[2] in ("vgs", "vgd") and row[3] > args.list}):
            values = {row[2]: row[3] for row in rows if row[0] == path_name}
            print(f"  {path_name}: |V_GS| {values['vgs']:.3f} V, |V_GD| {values['vgd']:.3f} V, "
                  f"|V_DS| {values['vds']:.3f} V")
    print(f"every device: {out / CSV_FILE}, every net: {out / NETS_FILE}")
    return 1 if stops else 0


if __name__ == "__main__":
    sys.exit(main())
