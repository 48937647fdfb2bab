import argparse
import math
import re
import sys
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np

from ldopy.extract import RUNS, bench_margins, extract, load_label
from ldopy.loopmodel import LoopModelError, closed_loop_poles, discharge_share, loop_margins

# SIZING
# A swept value replaces the drawn one and keeps every parasitic found around it. Kc and Mc1's
# degeneration R_c1 move only g_m2 = Kc g_mc1 / (1 + g_s R_c1); the bias point, Mc3's capacitance
# on the gate and its part of R2 stay as extracted, and so do the paths' shares.

SWEPT = ("Cc1", "Cc2", "Rf", "C0", "Kc", "Rc1")
SIZING_LOADS = [0.0, 20e-3]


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
                for path, share in extraction.current_shares.items():
                    print(f"current_share_{path}_{label} = {share:.6g}")
            found = loop_margins(extraction.parameters)
            poles = closed_loop_poles(extraction.parameters)
            print(f"model_vout_v_{label} = {extraction.voltages['vout']:.6g}")
            print(f"model_pm_deg_{label} = {_figure(found.phase_margin_deg)}")
            print(f"model_gm_db_{label} = {_figure(found.gain_margin_db)}")
            print(f"model_ugf_hz_{label} = {_figure(found.unity_hz)}")
            print(f"model_rhp_poles_{label} = {int(np.sum(poles.real > 0))}")
            print(f"model_discharge_share_{label} = {discharge_share(extraction.parameters):.6g}")
            print(f"model_fast_gm_s_{label} = {extraction.parameters.g_fp + extraction.parameters.g_fn:.6g}")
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
