# ----------------------------------------------------------------------------
# kit_comparison.py  su130 cells beside the nearest hs and hd cells
# ----------------------------------------------------------------------------

import argparse
import json
import os
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

from su130.char import search, tables
from su130.char.bench import Bench
from su130.char.cells import cell as describe
from su130.char.measure import ramp
from su130.char.run import (FAR, PIN_LOAD, ConstraintBench, arc_point, events_of, leakage)
from su130.char.spice import SimulationError, read_corners
from su130.studies import kit
from su130.studies.kit_page import write_page

PDK_ROOT  = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK       = os.environ.get("PDK", "sky130A")
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
HD_REF    = PDK_ROOT / PDK / "libs.ref" / "sky130_fd_sc_hd"
HS_REF    = FLOW_HOME / "platforms" / "sky130hs"

# the comparison point
SLEW      = 0.1e-9
LOAD      = 10e-15
TYPICAL   = "tt_025C_1v80"

# constraint search: start, first step and width
GUESS     = 50e-12
STEP      = 4.5e-12
RELATIVE  = 0.02

KITS = {
    "hs": {"prefix":   "sky130_fd_sc_hs__",
           "lef":      HS_REF / "lef" / "sky130_fd_sc_hs_merged.lef",
           "tech_lef": HS_REF / "lef" / "sky130_fd_sc_hs.tlef",
           "liberty":  str(HS_REF / "lib" / "sky130_fd_sc_hs__{corner}.lib"),
           "corners":  (TYPICAL,)},
    "hd": {"prefix":   "sky130_fd_sc_hd__",
           "lef":      HD_REF / "lef" / "sky130_fd_sc_hd.lef",
           "tech_lef": HD_REF / "techlef" / "sky130_fd_sc_hd__nom.tlef",
           "liberty":  str(HD_REF / "lib" / "sky130_fd_sc_hd__{corner}.lib"),
           "corners":  None},
}


class StudyError(Exception):
    pass


# ----------------------------------------------------------------------------
# one cell on the characteriser's benches
# ----------------------------------------------------------------------------

def capacitance(bench, pin_bench):
    """Mean of the rise and fall input capacitance at SLEW, as the Liberty
    gives it."""
    events = events_of(pin_bench.events, {pin_bench.pin: SLEW})
    placed, waves = bench.run(pin_bench.initial, events,
                              {output: PIN_LOAD for output in bench.cell.outputs})
    found = {}
    for event in placed:
        if event.pin == pin_bench.pin:
            found["rise" if event.level else "fall"] = bench.input_charge(waves, event) / bench.vdd
    if set(found) != {"rise", "fall"}:
        raise StudyError(f"{bench.cell.name}: no rise and fall of {pin_bench.pin} in its bench")
    return (found["rise"] + found["fall"]) / 2


def checks(cell):
    """Each constrained pin's kinds and edges: (constraint, kind, data edge)."""
    for item in cell.constraints:
        for kind in item.kinds:
            for data_edge in item.edges:
                yield item, kind, data_edge


def constraint_entry(item, kind, data_edge, value):
    return {"pin": item.pin, "related": item.related, "clock_edge": item.edge, "kind": kind,
            "data_edge": data_edge, "value": value}


def constraint_value(bench, item, kind, data_edge):
    judge = ConstraintBench(bench, item)
    works = judge.works(kind, 1 if data_edge == "rise" else 0, SLEW, SLEW)
    value, _ = search.boundary(works, GUESS, STEP, FAR + 2 * ramp(SLEW), RELATIVE)
    return value


def input_edge(item, edge):
    """Edge of the arc's pin that gives the output `edge` in one side state."""
    for pin, level, output_edge in item.events:
        if output_edge == edge:
            if pin != item.pin:
                raise StudyError(f"{item.pin} to {item.output}: the {edge} follows {pin}")
            return "rise" if level else "fall"
    raise StudyError(f"{item.pin} to {item.output}: no {edge} in the arc's sequence")


def measure(cell, corner, netlist, folder):
    """Figures of one cell at the comparison point, on the extracted netlist."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise StudyError(f"{netlist}: no extracted netlist of {cell.name}, "
                         f"run signoff extract first")
    started = time.perf_counter()
    bench = Bench(cell, corner, netlist, Path(folder))
    try:
        groups = {}
        for item in cell.arcs:
            groups.setdefault((item.pin, item.output), []).append(item)
        arcs = []
        for (pin, output), group in groups.items():
            states = [(arc_point(bench, item, SLEW, LOAD), item) for item in group]
            edges = {}
            for edge in ("rise", "fall"):
                found = [(state[edge], item) for state, item in states if edge in state]
                if not found:
                    continue
                pick = tables.slowest([figure for figure, _ in found])
                item = next(item for figure, item in found if figure is pick)
                edges[edge] = {key: pick[key] for key in ("delay", "slew", "energy")}
                edges[edge]["input_edge"] = input_edge(item, edge)
            arcs.append({"pin": pin, "output": output, "edges": edges})
        capacitances = {pin_bench.pin: capacitance(bench, pin_bench) for pin_bench in cell.pins}
        states = leakage(bench)
        constraints = [constraint_entry(item, kind, data_edge,
                                        constraint_value(bench, item, kind, data_edge))
                       for item, kind, data_edge in checks(cell)]
        return {"cell": cell.name, "corner": corner.name, "source": "bench",
                "arcs": arcs, "capacitance": capacitances,
                "leakage": sum(state["power"] for state in states) / len(states),
                "constraints": constraints, "runs": bench.runs,
                "seconds": round(time.perf_counter() - started, 1)}
    finally:
        bench.close()


def read_library_figures(library, cell, kit_cell, bench, vdd):
    """The same figures read from a Liberty, for the kit cell of `kit_cell`
    name; `cell` is the su130 description that gives pins and arcs, and
    `bench` the bench figures whose input edges set the energy of each
    output edge."""
    arcs = []
    for measured in bench["arcs"]:
        pin, output = measured["pin"], measured["output"]
        edges = {edge: figure["input_edge"] for edge, figure in measured["edges"].items()}
        arcs.append({"pin": pin, "output": output,
                     "edges": kit.arc(library, kit_cell, pin, output, SLEW, LOAD, vdd, edges)})
    constraints = [constraint_entry(item, kind, data_edge,
                                    kit.constraint(library, kit_cell, item.pin, item.related,
                                                   kind, item.edge, data_edge, SLEW))
                   for item, kind, data_edge in checks(cell)]
    return {"cell": kit_cell, "source": "liberty", "arcs": arcs,
            "capacitance": {pin: kit.capacitance(library, kit_cell, pin) for pin in cell.inputs},
            "leakage": kit.leakage(library, kit_cell), "constraints": constraints}


# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------

def job(arguments):
    name, side_name, corner, netlist, work = arguments
    cell = replace(describe(name), name=side_name)
    folder = Path(work) / corner.name / side_name
    result = measure(cell, corner, netlist, folder)
    (Path(work) / corner.name / f"{side_name}.json").write_text(json.dumps(result, indent=1))
    return side_name, corner.name, result["runs"], result["seconds"]


def weight(cell):
    """Rough run count of a cell: each constraint takes about four
    searches, each input a few runs."""
    return 4 * len(list(checks(cell))) + len(cell.inputs)


def kit_cells(names):
    """Nearest hs and hd cell of each su130 cell, picked from the tt
    Liberty of each kit."""
    picks = {}
    for side, entry in KITS.items():
        available = kit.liberty_cells(entry["liberty"].format(corner=TYPICAL))
        picks[side] = {name: kit.nearest(name, available, entry["prefix"]) for name in names}
    return picks


def commit(page):
    """Commit of the sources, marked where files other than the page
    differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--",
                                  ".", f":!{page}"], capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no git commit"
    return f"{head} with uncommitted changes" if changed else head


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m su130.studies.kit_comparison")
    parser.add_argument("page", help="reStructuredText page to write")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--kit-netlists", default="build/extracted/hd")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--tech-lef", default=str(KITS["hs"]["tech_lef"]))
    parser.add_argument("--work", default="build/kit_comparison")
    parser.add_argument("--limits", default="signoff/su130.limits.toml")
    parser.add_argument("--command", default="make kit-comparison",
                        help="command named on the page as the one that wrote it")
    args = parser.parse_args(argv)

    picks = kit_cells(args.cells)

    started = time.perf_counter()
    corners = read_corners(args.limits)
    cores = len(os.sched_getaffinity(0))
    jobs = []
    for corner in corners:
        (Path(args.work) / corner.name).mkdir(parents=True, exist_ok=True)
        for name in args.cells:
            jobs.append((name, name, corner, Path(args.netlists) / f"{name}.spice", args.work))
            hd = picks["hd"][name]
            jobs.append((name, hd, corner, Path(args.kit_netlists) / f"{hd}.spice", args.work))
    for _, side_name, corner, netlist, _ in jobs:
        if not netlist.is_file():
            raise StudyError(f"{netlist}: no extracted netlist of {side_name}, "
                             f"run make kit-comparison, which extracts it")

    # the longest cells first, so that the pool ends together
    jobs.sort(key=lambda item: weight(describe(item[0])), reverse=True)
    with ProcessPoolExecutor(max_workers=cores) as pool:
        for side_name, corner, runs, seconds in pool.map(job, jobs):
            print(f"{side_name:26s} {corner:14s} {runs:5d} runs {seconds:7.1f} s", flush=True)

    # figures of every column
    columns = {}
    for corner in corners:
        bench = {}
        for name in args.cells:
            for side_name in (name, picks["hd"][name]):
                path = Path(args.work) / corner.name / f"{side_name}.json"
                bench[side_name] = json.loads(path.read_text())
        libraries = {}
        for side, entry in KITS.items():
            if entry["corners"] is not None and corner.name not in entry["corners"]:
                continue
            chosen = [picks[side][name] for name in args.cells]
            library = kit.read_cells(entry["liberty"].format(corner=corner.name), chosen)
            reference = {name: bench[name if side == "hs" else picks["hd"][name]]
                         for name in args.cells}
            libraries[side] = {
                name: read_library_figures(library, describe(name), picks[side][name],
                                           reference[name], corner.vdd)
                for name in args.cells}
        columns[corner.name] = {
            "su130": {name: bench[name] for name in args.cells},
            "hd": {name: bench[picks["hd"][name]] for name in args.cells},
            **{f"{side} Liberty": figures for side, figures in libraries.items()}}

    footprints = {}
    for name in args.cells:
        lef = Path(args.lef) / f"{name}.lef"
        footprints[name] = {"su130": kit.footprint(lef, args.tech_lef, name)}
        for side, entry in KITS.items():
            footprints[name][side] = kit.footprint(entry["lef"], entry["tech_lef"],
                                                   picks[side][name])

    seconds = time.perf_counter() - started
    run = {"command": args.command, "commit": commit(args.page),
           "date": time.strftime("%Y-%m-%d", time.gmtime()), "cores": cores,
           "seconds": round(seconds)}
    write_page(args.page, args.cells, picks, footprints, columns, run)
    print(f"wrote {args.page}: {len(jobs)} cell corners on {cores} cores in {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, kit.KitError, SimulationError) as error:
        sys.exit(f"kit comparison: {error}")
