# ----------------------------------------------------------------------------
# scan_flop_bench.py  Capture, shift and hold of two scan flops
# ----------------------------------------------------------------------------

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from su130.char.spice import Session, SimulationError, read_ports
from su130.directions import DIRECTIONS
from su130.structures import scan_flop
from su130.structures.netlist import Module, NetlistError
from su130.structures.ring_bench import BenchError, cell_lines, rising
from su130.structures.scan_flop import ScanFlopError

# Clocks and inputs are ideal 0.1 ns ramps, the slew of the speed benches.
# The die's clock buffers and their skew are judged by the die's timing run.
FIRST_NS  = 2.0                 # first rising edge of flop 1's clock
PERIOD_NS = 4.0
RAMP_NS   = 0.1
SETUP_NS  = 1.5                 # inputs change this long before flop 1's edge
READ_NS   = 1.5                 # outcomes read this long after each flop's own edge
SETTLE_NS = 0.5

STEP_NS    = 0.001
LARGEST_NS = 0.01

HIGH = 0.9                      # of VDD, a 1 at or above
LOW  = 0.1                      # a 0 at or below

# Every net that a flop cell drives carries 2 fF, more than nine in ten of the
# routed chain64 stage wires. A fixed figure keeps the bench independent of the
# die's extraction.
WIRE_FF = 2.0

# The hold search delays flop 2's clock by up to 2 ns. Flop 2 takes the new
# value once flop 1's clock-to-Q and the select mux's delay have passed, well
# under 1 ns at ss, and a hold at the bound counts as an error. The bound can
# go no higher because the inputs change 0.5 ns after flop 2's edge there.
SKEW_NS = 2.0
RUNS    = 10


@dataclass(frozen=True)
class Edge:
    name: str
    sce:  int
    d1:   int
    d2:   int
    scd:  int
    q1:   int                   # expected after the edge
    q2:   int


# clock edges in order
# From the second edge on, the input that each flop must ignore is set against
# its expected outcome, so taking the wrong input reads as an error.
EDGES = (
    Edge("load",     0, 0, 0, 1, 0, 0),
    Edge("capture1", 0, 1, 1, 0, 1, 1),
    Edge("capture0", 0, 0, 0, 1, 0, 0),
    Edge("shift1",   1, 0, 1, 1, 1, 0),
    Edge("shift0",   1, 1, 0, 0, 0, 1),
)
NAMES  = [edge.name for edge in EDGES]
SHIFTS = [index for index, edge in enumerate(EDGES) if edge.sce]

INPUTS  = ["d1", "d2", "scd", "sce", "clk1", "clk2", "low"]
VECTORS = ["clk1", "q1", "q2"]
STOP_NS = FIRST_NS + (len(EDGES) - 1) * PERIOD_NS + SKEW_NS + READ_NS + SETTLE_NS


# ----------------------------------------------------------------------------
# reading
# ----------------------------------------------------------------------------

def edge_ns(index):
    return FIRST_NS + index * PERIOD_NS


def level(volts, supply):
    """1, 0, or None for a node between the two levels."""
    if volts >= HIGH * supply:
        return 1
    if volts <= LOW * supply:
        return 0
    return None


def level_at(waves, net, time_ns, supply):
    if not waves.time[0] <= time_ns * 1e-9 <= waves.time[-1]:
        raise BenchError(f"{net} is not simulated at {time_ns:g} ns")
    return level(float(np.interp(time_ns * 1e-9, waves.time, waves[net])), supply)


def outcomes(waves, supply, skew_ns=0.0):
    """Levels of Q1 and Q2 after each edge."""
    return [(level_at(waves, "q1", edge_ns(index) + READ_NS, supply),
             level_at(waves, "q2", edge_ns(index) + skew_ns + READ_NS, supply))
            for index in range(len(EDGES))]


def errors(levels):
    return sum((q1 != edge.q1) + (q2 != edge.q2) for edge, (q1, q2) in zip(EDGES, levels))


def holds(levels):
    """Flop 2 took flop 1's old value at every shift."""
    return all(levels[index][1] == EDGES[index].q2 for index in SHIFTS)


def crossing(time, volts, level, start, stop, rise):
    sense = 1.0 if rise else -1.0
    times = rising(time, sense * volts, sense * level)
    times = times[(times >= start) & (times <= stop)]
    if times.size == 0:
        raise BenchError(f"no {'rising' if rise else 'falling'} crossing of {level:g} V "
                         f"between {start * 1e9:g} and {stop * 1e9:g} ns")
    return float(times[0])


def clock_to_q(waves, index, supply):
    """Flop 1's CLK to Q delay at an edge, both at 50 %."""
    start, stop = edge_ns(index) * 1e-9, (edge_ns(index) + READ_NS) * 1e-9
    half = supply / 2
    clock = crossing(waves.time, waves["clk1"], half, start, stop, True)
    rise = EDGES[index].q1 > EDGES[index - 1].q1
    return crossing(waves.time, waves["q1"], half, clock, stop, rise) - clock


def bisect(passes, low, high, runs=RUNS):
    """Largest value that passes, to within (high - low) / 2**runs, and 1
    where the bounds do not bracket it: low where it fails already, high
    where it still passes."""
    if not passes(low):
        return low, 1
    if passes(high):
        return high, 1
    for _ in range(runs):
        middle = (low + high) / 2
        if passes(middle):
            low = middle
        else:
            high = middle
    return low, 0


# ----------------------------------------------------------------------------
# deck
# ----------------------------------------------------------------------------

def bench_module(flop):
    """Flop 1 shifting into flop 2, whose Q feeds the select mux of a third
    flop, as in the array's chain."""
    result = Module("scan_flop_pair", DIRECTIONS, inputs=list(INPUTS))
    scan_flop.place(result, flop, "flop1", {"D": "d1", "SCD": "scd", "SCE": "sce",
                                            "CLK": "clk1", "Q": "q1"})
    scan_flop.place(result, flop, "flop2", {"D": "d2", "SCD": "q1", "SCE": "sce",
                                            "CLK": "clk2", "Q": "q2"})
    result.add("load", "su_mux2_1", A0="low", A1="q2", S="sce", X=None)
    result.check()
    return result


def wires(cells):
    """Wire capacitance in fF of every net that a flop drives."""
    return {net: WIRE_FF for instance in cells.instances if instance.name.startswith("flop")
            for pin, net in instance.pins.items() if DIRECTIONS[instance.cell][pin] == "OUTPUT"}


def input_points(name, supply):
    """PWL points of an input, set before each edge."""
    values = [getattr(edge, name) * supply for edge in EDGES]
    points = [(0.0, values[0])]
    for index in range(1, len(EDGES)):
        if values[index] != values[index - 1]:
            start = edge_ns(index) - SETUP_NS
            points += [(start, values[index - 1]), (start + RAMP_NS, values[index])]
    return points


def clock_points(supply, delay_ns=0.0):
    points = [(0.0, 0.0)]
    for index in range(len(EDGES)):
        rise = edge_ns(index) + delay_ns
        fall = rise + PERIOD_NS / 2
        points += [(rise, 0.0), (rise + RAMP_NS, supply),
                   (fall, supply), (fall + RAMP_NS, 0.0)]
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{time:g}n {volts:g}" for time, volts in points) + ")"


def sources(supply):
    """Supply, the load's low input, both clocks and the flops' inputs."""
    lines = [f"vvdd vdd 0 {supply:g}", "vlow low 0 0",
             f"vclk1 clk1 0 {pwl(clock_points(supply))}",
             f"vclk2 clk2 0 {pwl(clock_points(supply))}"]
    for name in ("d1", "d2", "scd", "sce"):
        lines.append(f"v{name} {name} 0 {pwl(input_points(name, supply))}")
    return lines


def deck(cells, header, netlist, supply, corner):
    lines = [f"* scan flop pair at {corner}", f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}", *sources(supply)]
    lines += cell_lines(cells, wires(cells), netlist)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def file_deck(header, netlist, supply, corner, schematic=scan_flop.SCHEMATIC):
    """The same pair and load from the schematic file itself, included as
    ngspice reads it, without wires on the flops' inner nets."""
    schematic = Path(schematic)
    if not schematic.is_file():
        raise BenchError(f"{schematic}: no schematic")
    order = read_ports(schematic, scan_flop.NAME)
    supplies = {"VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd"}
    lines = [f"* scan flop schematic pair at {corner}", f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}", f".include {schematic.resolve()}",
             *sources(supply)]
    for flop, nets in (("flop1", {"D": "d1", "SCD": "scd", "SCE": "sce", "CLK": "clk1", "Q": "q1"}),
                       ("flop2", {"D": "d2", "SCD": "q1", "SCE": "sce", "CLK": "clk2", "Q": "q2"})):
        nets = {**supplies, **nets}
        missing = [port for port in order if port not in nets]
        if missing:
            raise BenchError(f"{schematic}: port {', '.join(missing)} of {scan_flop.NAME} "
                             f"has no net in the pair")
        lines.append(f"x{flop} {' '.join(nets[port] for port in order)} {scan_flop.NAME}")
    load = Module("scan_flop_load", DIRECTIONS, inputs=["low", "q2", "sce"])
    load.add("load", "su_mux2_1", A0="low", A1="q2", S="sce", X=None)
    lines += cell_lines(load, {}, netlist)
    lines.append(".end")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------

def simulate(header, netlist, supply, folder, corner):
    """Figures of the pair: the outcomes and clock-to-Q at equal clocks,
    then the hold search on flop 2's clock delay."""
    if not Path(header).is_file():
        raise BenchError(f"{header}: no model header")
    cells = bench_module(scan_flop.read())
    pair = Path(folder) / "pair"
    pair.mkdir(parents=True, exist_ok=True)
    (pair / "deck.sp").write_text(deck(cells, header, netlist, supply, corner))

    session = Session(pair)
    found = {}

    def run(delay_ns):
        # The search starts from the run at equal clocks, which is not repeated.
        if delay_ns not in found:
            points = [(time * 1e-9, volts) for time, volts in clock_points(supply, delay_ns)]
            waves = session.tran({"clk2": points}, {}, STEP_NS * 1e-9, STOP_NS * 1e-9, VECTORS,
                                 largest=LARGEST_NS * 1e-9)
            (pair / "tran.txt").replace(pair / f"run{len(found):02d}.txt")
            found[delay_ns] = (waves, outcomes(waves, supply, delay_ns))
        return found[delay_ns]

    try:
        waves, levels = run(0.0)
        result = {"errors": errors(levels)}
        for key, name in (("clk_q_rise_ns", "capture1"), ("clk_q_fall_ns", "capture0")):
            try:
                result[key] = clock_to_q(waves, NAMES.index(name), supply) * 1e9
            except BenchError as error:
                raise BenchError(f"flop 1 at {name}: {error}, with {result['errors']} "
                                 f"wrong outcomes") from None
        margin, unbracketed = bisect(lambda delay: holds(run(delay)[1]), 0.0, SKEW_NS)
    finally:
        session.close()
    result["errors"] += unbracketed
    result["hold_margin_ns"] = margin
    result["file_errors"] = file_errors(header, netlist, supply, folder, corner)
    return result


def file_errors(header, netlist, supply, folder, corner, schematic=scan_flop.SCHEMATIC):
    """Wrong or undecided outcomes of the pair built from the schematic
    file, at equal clocks."""
    folder = Path(folder) / "file"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(file_deck(header, netlist, supply, corner, schematic))
    session = Session(folder)
    try:
        waves = session.tran({}, {}, STEP_NS * 1e-9, STOP_NS * 1e-9, VECTORS,
                             largest=LARGEST_NS * 1e-9)
    finally:
        session.close()
    return errors(outcomes(waves, supply))


def main(argv, environ=os.environ):
    if len(argv) != 1:
        print("usage: python -m su130.structures.scan_flop_bench", file=sys.stderr)
        return 2
    try:
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR",
                 "SIGNOFF_CORNER")
        missing = [key for key in names if not environ.get(key)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set")
        try:
            supply = float(environ["SIGNOFF_VDD"])
        except ValueError:
            raise BenchError(f"SIGNOFF_VDD {environ['SIGNOFF_VDD']!r} is not a "
                             f"voltage") from None
        if not math.isfinite(supply) or supply <= 0:
            raise BenchError(f"SIGNOFF_VDD {environ['SIGNOFF_VDD']!r} is not a positive voltage")
        result = simulate(environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"], supply,
                          environ["SIGNOFF_DIR"], environ["SIGNOFF_CORNER"])
    except (BenchError, ScanFlopError, NetlistError, SimulationError, ValueError) as error:
        print(f"scan_flop_bench: {error}", file=sys.stderr)
        return 1
    for key, value in result.items():
        print(f"{key} = {value:d}" if key.endswith("errors") else f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
