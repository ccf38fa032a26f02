# ----------------------------------------------------------------------------
# ring_bench.py  Ring oscillation, period and divided frequency
# ----------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from su130.char.spice import Session, SimulationError, read_ports
from su130.structures.ring import CLOCK_GATES, RingError, module, read_description, wires

POWER  = ("VPWR", "VPB")
GROUND = ("VGND", "VNB")

ENABLE_NS         = 1.0         # enable rises after the clock gates' latches load
RAMP_NS           = 0.1
RUN_NS            = 24.0        # after the enable
WINDOW_NS         = 16.0        # judged, at the end of the run
DIVIDED_NS        = 48.0        # the same with the divider, whose period needs
DIVIDED_WINDOW_NS = 32.0        # three edges at half the ring frequency
STEP_NS           = 0.001
LARGEST_NS        = 0.01
SIMULATED         = 2           # divider stages, the second as the first's load
MEASURED          = 1           # divider stage whose toggling is printed
LEAST_EDGES       = 3           # rising crossings for a period

OUTPUT_LINE = re.compile(r"^(\w+) = (\S+)$")

# storage node and its complement in each clock gate's latch
STATE = {cell: ("mb", "m") for cell in CLOCK_GATES}


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# waveform figures
# ----------------------------------------------------------------------------

def rising(time, volts, level):
    """Times at which the waveform rises through the level."""
    below = volts[:-1] < level
    above = volts[1:] >= level
    index = np.nonzero(below & above)[0]
    share = (level - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + share * (time[index + 1] - time[index])


def swing(time, volts, start, supply):
    """Peak-to-peak from the start time on, in percent of the supply."""
    window = volts[time >= start]
    if window.size < 2:
        raise BenchError(f"fewer than two points after {start:g} s")
    return float(100.0 * (window.max() - window.min()) / supply)


def period(time, volts, start, supply, least=LEAST_EDGES):
    """Mean time between rising mid-rail crossings from the start time on,
    or None where there are fewer than `least` of them."""
    edges = rising(time, volts, supply / 2)
    edges = edges[edges >= start]
    if edges.size < least:
        return None
    return float(np.mean(np.diff(edges)))


def figures(waves, loop_nets, divider_net, start, supply, division):
    """Swing of the least-swinging loop net, and the ring's period, the
    frequency divided by `division` and the first divider stage toggling
    where the ring runs (the last only where a divider net is given)."""
    result = {"swing_pct": min(swing(waves.time, waves[net], start, supply) for net in loop_nets)}
    ring_period = period(waves.time, waves[loop_nets[0]], start, supply)
    if ring_period is None:
        return result
    result["period_ns"] = ring_period * 1e9
    result["divided_mhz"] = 1e-6 / (ring_period * division)
    if divider_net is None:
        return result
    divided_period = period(waves.time, waves[divider_net], start, supply)
    if divided_period is not None:
        result["divider_ratio"] = ring_period / divided_period
    return result


# ----------------------------------------------------------------------------
# deck
# ----------------------------------------------------------------------------

def cell_lines(cells, loads, netlist):
    """An instance line for each cell of the module, on the extracted
    netlist's port order, and a wire capacitor (fF) on each loaded net."""
    ports = {cell: read_ports(netlist, cell) for cell in {item.cell for item in cells.instances}}
    lines = []
    for instance in cells.instances:
        nets = []
        for port in ports[instance.cell]:
            if port in POWER:
                nets.append("vdd")
            elif port in GROUND:
                nets.append("0")
            elif port in instance.pins:
                nets.append(instance.pins[port] or f"open_{instance.name}_{port.lower()}")
            else:
                raise BenchError(f"{netlist}: port {port} of {instance.cell} has no net "
                                 f"in {instance.name}")
        lines.append(f"x{instance.name} {' '.join(nets)} {instance.cell}")
    for net, farad in loads.items():
        lines.append(f"cw_{net} {net} 0 {farad:g}f")
    return lines


def deck(ring, header, netlist, supply, start=None, divider=0):
    """Deck of the ring, its buffer and the first `divider` counter stages;
    start sets the clock gates' latches to 0 or 1 before the enable."""
    cells = module(ring, divider=divider)
    lines = [f"* {ring.name}", f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}", f"vvdd vdd 0 {supply:g}",
             f"venable enable 0 pwl(0 0 {ENABLE_NS:g}n 0 {ENABLE_NS + RAMP_NS:g}n {supply:g})"]
    lines += cell_lines(cells, wires(ring, divider=divider), netlist)

    # clock gate latches
    if start is not None:
        level = {0: (0, supply), 1: (supply, 0)}[start]
        for instance in cells.instances:
            if instance.cell in STATE:
                node, complement = STATE[instance.cell]
                lines.append(f".ic v(x{instance.name}.{node})={level[0]:g} "
                             f"v(x{instance.name}.{complement})={level[1]:g}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def starts(ring):
    """Initial latch states to run from: both where the loop holds a clock gate."""
    if any(stage.cell in CLOCK_GATES for stage in ring.stages):
        return [0, 1]
    return [None]


def simulate(ring, header, netlist, supply, folder, divider=False):
    """Figures of each start, named with the start's prefix. With the
    divider, its first stages are simulated as well."""
    loop_nets = [f"ring{index}" for index in range(len(ring.stages))]
    divider_net = f"div{MEASURED}" if divider else None
    stages = SIMULATED if divider else 0
    run_ns, window_ns = (DIVIDED_NS, DIVIDED_WINDOW_NS) if divider else (RUN_NS, WINDOW_NS)
    stop = (ENABLE_NS + run_ns) * 1e-9
    result = {}
    for start in starts(ring):
        prefix = "" if start is None else f"start{start}_"
        run = Path(folder) / f"{prefix or 'run'}".rstrip("_")
        run.mkdir(parents=True, exist_ok=True)
        (run / "deck.sp").write_text(deck(ring, header, netlist, supply, start, stages))
        session = Session(run)
        vectors = loop_nets + ([divider_net] if divider else [])
        try:
            waves = session.tran({}, {}, STEP_NS * 1e-9, stop, vectors, largest=LARGEST_NS * 1e-9)
        finally:
            session.close()
        for key, value in figures(waves, loop_nets, divider_net, stop - window_ns * 1e-9,
                                  supply, 2 ** ring.divider).items():
            result[prefix + key] = value
    return result


# ----------------------------------------------------------------------------
# output
# ----------------------------------------------------------------------------

def read_output(folder, ring, corner):
    """Figures that the ring's bench printed at the corner, in the run
    folders that sign-off leaves (FOLDER/RING/CORNER/command.log)."""
    log = Path(folder) / ring / corner / "command.log"
    if not log.is_file():
        raise BenchError(f"{log}: no bench output of {ring} at {corner}; run signoff run "
                         f"signoff/su130.toml first")
    figures = {}
    for number, line in enumerate(log.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = OUTPUT_LINE.match(line.strip())
        if not match:
            raise BenchError(f"{log}:{number}: unparsed line {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"{log}:{number}: {match.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{log}:{number}: {match.group(1)} is {match.group(2)}")
        if match.group(1) in figures:
            raise BenchError(f"{log}:{number}: {match.group(1)} printed twice")
        figures[match.group(1)] = value
    return figures


def by_start(figures, name):
    """A figure by start state ("" for a ring run once)."""
    found = {}
    for key, value in figures.items():
        if key == name:
            found[""] = value
        elif key.endswith("_" + name) and key.startswith("start"):
            found[key[:-len(name) - 1]] = value
    return found


def main(argv, environ=os.environ):
    divider = argv[2:] == ["--divider"]
    if len(argv) != 2 and not divider:
        print("usage: python -m su130.structures.ring_bench RING.toml [--divider]",
              file=sys.stderr)
        return 2
    try:
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR")
        missing = [key for key in names if not environ.get(key)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set")
        ring = read_description(argv[1])
        result = simulate(ring, environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"],
                          float(environ["SIGNOFF_VDD"]), Path(environ["SIGNOFF_DIR"]) / ring.name,
                          divider)
    except (BenchError, RingError, SimulationError, ValueError) as error:
        print(f"ring_bench: {error}", file=sys.stderr)
        return 1
    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
