# ----------------------------------------------------------------------------
# run.py  Characterisation of one cell at one corner
# ----------------------------------------------------------------------------

import itertools
import json
import time
from pathlib import Path

import numpy as np

from su130.char import measure, search, tables
from su130.char.bench import (SETUP_GAP, SETUP_SLEW, START, STEP_MAX, Bench, Event, schedule,
                              settle, sources)
from su130.char.cells import evaluate
from su130.char.measure import MeasureError, ramp
from su130.char.spice import RELTOL, SimulationError, read_devices

# grids
SLEWS         = (0.01e-9, 0.025e-9, 0.05e-9, 0.1e-9, 0.2e-9, 0.5e-9, 1.0e-9)
LOAD_MIN      = 0.5e-15
LOAD_PER_UM   = 0.15e-12
CONSTRAINT    = (0.01e-9, 0.1e-9, 1.0e-9)
PIN_SLEW      = 0.1e-9
PIN_LOAD      = 5e-15
CONSTRAINT_LOAD = 10e-15
CONSTRAINT_TAIL = 1.0e-9

# Pulse runs judge the final level only, so they take a longer step and a
# looser reltol. The setup and hold judges compare a delay with a reference
# and read small disturbances, and keep the delay runs' settings.
PULSE_STEP    = 20e-12
PULSE_RELTOL  = 1e-3

# constraint judges
PUSH_OUT      = 0.10
WARM_STEP     = 0.09
WARM_RAMP     = 0.25
FAR           = 1.5e-9
CLOCK_HIGH    = 1.0e-9
LEAK_HOLD     = 10e-6
LEAK_AVERAGE  = 1e-6
LEAK_STEP     = 0.1e-6

# ngspice's gmin of 1 pS across each junction passes a few pA at the
# supply, which is all of an hvt cell's leakage, so the leakage run takes
# a thousandth of it.
LEAK_GMIN     = 1e-15


class CharError(Exception):
    pass


def load_axis(netlist, output):
    """Seven loads from LOAD_MIN up to the output's own limit, which scales
    with the width of the p devices that drive it."""
    width = sum(w for model, drain, gate, source, w in read_devices(netlist)
                if "pfet" in model and output in (drain, source))
    if width <= 0:
        raise CharError(f"{netlist}: no pfet drives {output}")
    top = LOAD_PER_UM * width
    return tuple(float(x) for x in np.geomspace(LOAD_MIN, top, 7))


def events_of(sequence, slews):
    """Events of a cell sequence; pins in `slews` get that slew."""
    return [Event(pin, level, edge, slews.get(pin, SETUP_SLEW)) for pin, level, edge in sequence]


# ----------------------------------------------------------------------------
# delay arcs
# ----------------------------------------------------------------------------

def arc_point(bench, arc, slew, load):
    events = events_of(arc.events, {arc.pin: slew})
    loads = {pin: load for pin in bench.cell.outputs}
    placed, waves = bench.run(arc.initial, events, loads)
    figures = bench.edge_figures(placed, waves, arc.output, load)
    return {figure["edge"]: figure for figure in figures}


def arc_tables(bench, arcs, slews, loads, points=None):
    """Delay, transition and energy of one pin-to-output arc at every grid
    point not yet in `points`, the slowest side state taken at each."""
    points = {} if points is None else points
    for slew, load in itertools.product(slews, loads):
        if (slew, load) in points:
            continue
        states = [arc_point(bench, arc, slew, load) for arc in arcs]
        points[(slew, load)] = {edge: tables.slowest([state[edge] for state in states
                                                      if edge in state])
                                for edge in ("rise", "fall")}
    return points


def arc_result(bench, arcs, loads):
    slews = list(SLEWS)
    loads = list(loads)
    points = arc_tables(bench, arcs, slews, loads)

    # points where a table bends sharply
    count = {}
    for _ in range(2 * tables.MAX_ADDED):
        grid = {name: tables.grid(points, slews, loads, edge, key)
                for name, (edge, key) in tables.TABLES.items()}
        added = tables.bends(grid, slews, loads, count)
        if not added:
            break
        for axis, value in added:
            (slews if axis == 0 else loads).append(value)
        slews.sort()
        loads.sort()
        arc_tables(bench, arcs, slews, loads, points)

    return {
        "pin":         arcs[0].pin,
        "output":      arcs[0].output,
        "sense":       arcs[0].sense,
        "timing_type": arcs[0].timing_type,
        "slews":       slews,
        "loads":       loads,
        "tables":      {name: tables.grid(points, slews, loads, edge, key)
                        for name, (edge, key) in tables.TABLES.items()},
    }


# ----------------------------------------------------------------------------
# input pins
# ----------------------------------------------------------------------------

def pin_result(bench, pin_bench):
    """Capacitance at PIN_SLEW, and the pin's own energy over the slew axis
    where no output switches."""
    cell = bench.cell
    own = [event for event in pin_bench.events if event[0] == pin_bench.pin]
    switching = any(edge for _, _, edge in own)
    result = {"pin": pin_bench.pin, "slews": list(SLEWS)}
    energies = {"rise": [], "fall": []}
    for slew in SLEWS:
        if switching and slew != PIN_SLEW:
            continue
        events = events_of(pin_bench.events, {pin_bench.pin: slew})
        loads = {output: PIN_LOAD for output in cell.outputs}
        placed, waves = bench.run(pin_bench.initial, events, loads)
        for output in cell.outputs:
            bench.check_settled(placed, waves, output)
        for event in placed:
            if event.pin != pin_bench.pin:
                continue
            edge = "rise" if event.level else "fall"
            if slew == PIN_SLEW:
                result[f"{edge}_capacitance"] = bench.input_charge(waves, event) / bench.vdd
            if not switching:
                for output in cell.outputs:
                    steady = waves[output][waves.time >= event.start]
                    if np.ptp(steady) > measure.RAIL_BAND * bench.vdd:
                        raise CharError(f"{cell.name}: {output} moves when {pin_bench.pin} "
                                        f"toggles in its own-energy bench")
                energies[edge].append(bench.energy(waves, event, PIN_LOAD, False))
    if not switching:
        result["rise_power"] = energies["rise"]
        result["fall_power"] = energies["fall"]
    for edge in ("rise", "fall"):
        if f"{edge}_capacitance" not in result:
            raise CharError(f"{cell.name}: no {edge} edge of {pin_bench.pin} in its bench")
    return result


# ----------------------------------------------------------------------------
# leakage
# ----------------------------------------------------------------------------

def enabling(cell):
    """Levels of the clock pins that open the latch."""
    for levels in itertools.product((0, 1), repeat=len(cell.clock_pins)):
        assignment = dict(zip(cell.clock_pins, levels))
        if evaluate(cell.latch[1], assignment):
            return assignment
    raise CharError(f"{cell.name}: no clock level opens the latch")


def leakage(bench):
    """Supply leakage in every input state. A latch is loaded with the
    state's data first, so the stored value follows the data inputs."""
    cell = bench.cell
    states = [dict(zip(cell.inputs, levels))
              for levels in itertools.product((0, 1), repeat=len(cell.inputs))]
    open_levels = enabling(cell) if cell.latch else {}
    data = [pin for pin in cell.inputs if pin not in open_levels]

    # each state: open, set data, set clocks, hold
    initial = {**states[0], **open_levels}
    current = dict(initial)
    placed, ends = [], []
    moment = START + SETUP_GAP
    for state in states:
        steps = [(pin, open_levels[pin]) for pin in open_levels]
        steps += [(pin, state[pin]) for pin in data]
        steps += [(pin, state[pin]) for pin in open_levels]
        for pin, level in steps:
            if current[pin] == level:
                continue
            event = Event(pin, level, None, SETUP_SLEW)
            half = ramp(SETUP_SLEW) / 2
            event.start, event.t50, event.stop = moment, moment + half, moment + 2 * half
            placed.append(event)
            current[pin] = level
            moment = event.stop + SETUP_GAP
        moment += LEAK_HOLD
        ends.append(moment)

    loads = {output: PIN_LOAD for output in cell.outputs}
    waves = bench.session.tran(sources_for(bench, initial, placed, moment), loads,
                               STEP_MAX, moment, [*cell.inputs, *cell.outputs, "i:vdd"],
                               method="gear", largest=LEAK_STEP, gmin=LEAK_GMIN)
    bench.runs += 1

    result = []
    for state, end in zip(states, ends):
        expected = {output: evaluate(cell.functions[output],
                                     {**state, "IQ": cell.state(state) if cell.latch else 0})
                    for output in cell.outputs}
        for output, level in expected.items():
            if not measure.within_rail(waves.time, waves[output], bench.vdd, bool(level),
                                       end - LEAK_AVERAGE, end):
                raise CharError(f"{cell.name}: {output} is not {level} in leakage state {state}")
        current = -measure.integral(waves.time, waves["i:vdd"], end - LEAK_AVERAGE, end) / LEAK_AVERAGE
        result.append({"when": state, "power": current * bench.vdd})
    return result


# ----------------------------------------------------------------------------
# constraints
# ----------------------------------------------------------------------------

LIKE = {"recovery": "setup", "removal": "hold"}


class ConstraintBench:
    """Setup and hold of a data pin to a clock edge, judged on the output
    waveform."""

    def __init__(self, bench, constraint):
        self.bench = bench
        self.constraint = constraint
        self.cell = bench.cell
        self.output = self.cell.outputs[0]
        self.vdd = bench.vdd
        self.references = {}
        self.step = STEP_MAX
        self.reltol = RELTOL

    def clock_levels(self):
        related = self.constraint.related
        before = 0 if self.constraint.edge == "rise" else 1
        return related, before

    def sequence(self, kind, new, offset, data_slew, clock_slew):
        """Initial levels and events: the data pin goes to `new` `offset`
        before (setup) or after (hold) the related edge."""
        related, before = self.clock_levels()
        pin = self.constraint.pin
        initial = {**self.constraint.side, related: before, pin: 1 - new}
        for other in self.cell.inputs:
            initial.setdefault(other, 0)
        clock_half, data_half = ramp(clock_slew) / 2, ramp(data_slew) / 2
        data_offset = -offset if kind == "setup" else offset
        lead = max(0.0, -data_offset + data_half - clock_half)
        t_clock = 0.3e-9 + clock_half + lead
        t_data = t_clock + data_offset
        events = [(t_clock, related, 1 - before, clock_slew), (t_data, pin, new, data_slew)]
        if self.constraint.style == "clock_gate":
            events.append((t_clock + CLOCK_HIGH + ramp(clock_slew), related, before, clock_slew))
        return initial, sorted(events), t_clock

    def simulate(self, kind, new, offset, data_slew, clock_slew):
        initial, events, t_clock = self.sequence(kind, new, offset, data_slew, clock_slew)
        bench = self.bench
        placed = []
        for t50, pin, level, slew in events:
            event = Event(pin, level, None, slew)
            half = ramp(slew) / 2
            event.t50, event.start, event.stop = t50, t50 - half, t50 + half
            placed.append(event)
        end = max(event.stop for event in placed) + CONSTRAINT_TAIL
        waves_in = sources_for(bench, initial, placed, end)
        vectors = [*self.cell.inputs, *self.cell.outputs, "i:vdd"]
        bench.runs += 1
        waves = bench.session.tran(waves_in, {o: CONSTRAINT_LOAD for o in self.cell.outputs},
                                   self.step, end, vectors, reltol=self.reltol)
        return waves, placed, t_clock, end

    # judges
    def latch_setup(self, new, offset, data_slew, clock_slew, reference=None):
        waves, placed, t_clock, end = self.simulate("setup", new, offset, data_slew, clock_slew)
        values = waves[self.output]
        data = next(event for event in placed if event.pin == self.constraint.pin)
        level_ok = measure.within_rail(waves.time, values, self.vdd, bool(new), end - 0.1e-9, end)
        if not level_ok:
            return False, None
        try:
            middle = measure.crossing(waves.time, values, measure.DELAY_LEVEL * self.vdd,
                                      bool(new), data.start)
        except MeasureError:
            return False, None
        delay = middle - data.t50
        if reference is None:
            return True, delay
        return delay <= (1 + PUSH_OUT) * reference, delay

    def latch_hold(self, new, offset, data_slew, clock_slew):
        waves, placed, t_clock, end = self.simulate("hold", new, offset, data_slew, clock_slew)
        return measure.within_rail(waves.time, waves[self.output], self.vdd, not bool(new),
                                   placed[0].start, end)

    def gate_pulse(self, kind, new, offset, data_slew, clock_slew, reference=None):
        """Clock gate: the GCLK pulse must be whole when the stored enable is
        1 and absent when it is 0."""
        waves, placed, t_clock, end = self.simulate(kind, new, offset, data_slew, clock_slew)
        values = waves[self.output]
        clock_events = [event for event in placed if event.pin == self.constraint.related]
        rise, fall = clock_events[0], clock_events[1]
        stored = new if kind == "setup" else 1 - new
        if stored:
            if reference is None:
                try:
                    high = measure.crossing(waves.time, values, (1 - measure.RAIL_BAND) * self.vdd,
                                            True, rise.start)
                except MeasureError:
                    return False, None
                return True, high - rise.t50
            start = rise.t50 + (1 + PUSH_OUT) * reference
            return measure.within_rail(waves.time, values, self.vdd, True, start, fall.t50), None
        return measure.within_rail(waves.time, values, self.vdd, False, rise.start,
                                   fall.stop + 0.2e-9), None

    def works(self, kind, new, data_slew, clock_slew):
        """Pass/fail function of the offset for one table point. Recovery is
        judged as a setup of the clear's release, removal as its hold."""
        kind = LIKE.get(kind, kind)
        style = self.constraint.style
        key = (kind, new, data_slew, clock_slew)
        if style == "latch" and kind == "setup":
            if key not in self.references:
                ok, delay = self.latch_setup(new, FAR + ramp(data_slew), data_slew, clock_slew)
                if not ok:
                    raise CharError(f"{self.cell.name}: {self.constraint.pin} not captured "
                                    f"at a far setup")
                self.references[key] = delay
            return lambda offset: self.latch_setup(new, offset, data_slew, clock_slew,
                                                   self.references[key])[0]
        if style == "latch":
            return lambda offset: self.latch_hold(new, offset, data_slew, clock_slew)
        stored = new if kind == "setup" else 1 - new
        if stored and key not in self.references:
            far = FAR + ramp(data_slew)
            ok, delay = self.gate_pulse(kind, new, far, data_slew, clock_slew)
            if not ok:
                raise CharError(f"{self.cell.name}: no {self.output} pulse at a far {kind}")
            self.references[key] = delay
        reference = self.references.get(key)
        return lambda offset: self.gate_pulse(kind, new, offset, data_slew, clock_slew,
                                              reference if stored else None)[0]


def sources_for(bench, initial, placed, end):
    return sources(bench.cell.inputs, initial, placed, bench.vdd, end)


def warm_guess(values, i, j, axis=CONSTRAINT, start=50e-12):
    """Start of a bisection, the plane through the neighbours found so far,
    and a first step that grows with the ramp change from the neighbour
    where there is only one."""
    left = values[i][j - 1] if j > 0 else None
    up = values[i - 1][j] if i > 0 else None
    if left is not None and up is not None:
        return left + up - values[i - 1][j - 1], 0.0
    if left is not None:
        return left, WARM_RAMP * (ramp(axis[j]) - ramp(axis[j - 1])) / 2
    if up is not None:
        return up, WARM_RAMP * (ramp(axis[i]) - ramp(axis[i - 1])) / 2
    return start, 0.0


def constraint_result(bench, constraint, before=None):
    """Setup and hold tables of one constrained pin. `before` is the result
    of another pin of the same cell and style, whose tables start each
    bisection where it has them."""
    judge = ConstraintBench(bench, constraint)
    limit = FAR + ramp(max(CONSTRAINT)) * 2
    result = {"pin": constraint.pin, "related": constraint.related, "edge": constraint.edge,
              "kinds": list(constraint.kinds), "edges": list(constraint.edges),
              "data_slews": list(CONSTRAINT), "clock_slews": list(CONSTRAINT), "trials": 0}
    for kind in constraint.kinds:
        for name in constraint.edges:
            new = 1 if name == "rise" else 0
            values = [[None] * len(CONSTRAINT) for _ in CONSTRAINT]
            for i, data_slew in enumerate(CONSTRAINT):
                for j, clock_slew in enumerate(CONSTRAINT):
                    if before is not None and f"{kind}_{name}" in before:
                        guess, moved = before[f"{kind}_{name}"][i][j], 0.0
                    else:
                        guess, moved = warm_guess(values, i, j)
                    works = judge.works(kind, new, data_slew, clock_slew)
                    step = max(abs(guess) * WARM_STEP, 1e-12, moved)
                    values[i][j], trials = search.boundary(works, guess, step, limit)
                    result["trials"] += trials
            result[f"{kind}_{name}"] = values
    return result


def constraint_results(bench, constraints):
    """Each constraint of a cell, later pins of a style started from the
    first one's tables."""
    results, first = [], {}
    for constraint in constraints:
        result = constraint_result(bench, constraint, first.get(constraint.style))
        first.setdefault(constraint.style, result)
        results.append(result)
    return results


# ----------------------------------------------------------------------------
# pulse width
# ----------------------------------------------------------------------------

def pulse_result(bench, pulse):
    """Least width of a pulse, worst of both data values for an enable
    pulse. An enable pulse must load new data into the latch, a clear
    pulse must clear a stored 1."""
    cell = bench.cell
    slew = SLEWS[0]
    loads = {output: CONSTRAINT_LOAD for output in cell.outputs}
    output = cell.outputs[0]
    pin = pulse.pin
    idle = 0 if pulse.level == "high" else 1
    enable = enabling(cell)
    clock = cell.clock_pins[0]
    if pulse.style == "enable":
        cases = [(new, {**pulse.side, pin: 1 - idle, cell.latch[0]: 1 - new},
                  [Event(pin, idle, None, SETUP_SLEW), Event(cell.latch[0], new, None, SETUP_SLEW)])
                 for new in (1, 0)]
    elif pulse.style == "clear":
        cases = [(0, {**pulse.side, **enable, pin: idle},
                  [Event(clock, 1 - enable[clock], None, SETUP_SLEW)])]
    else:
        raise CharError(f"{cell.name}: unknown pulse style {pulse.style}")

    widths = []
    for new, initial, setup in cases:
        for other in cell.inputs:
            initial.setdefault(other, 0)

        def works(width):
            if width <= ramp(slew):
                return False
            events = setup + [Event(pin, 1 - idle, None, slew), Event(pin, idle, None, slew)]
            placed, _ = schedule(initial, [Event(e.pin, e.level, e.edge, e.slew) for e in events],
                                 CONSTRAINT_LOAD)
            # the pulse's second edge follows its first by the width
            second, first = placed[-1], placed[-2]
            half = ramp(slew) / 2
            second.t50 = first.t50 + width
            second.start, second.stop = second.t50 - half, second.t50 + half
            end = second.stop + CONSTRAINT_TAIL
            waves = bench.session.tran(sources_for(bench, initial, placed, end), loads,
                                       PULSE_STEP, end,
                                       [*cell.inputs, *cell.outputs, "i:vdd"],
                                       reltol=PULSE_RELTOL)
            bench.runs += 1
            return measure.within_rail(waves.time, waves[output], bench.vdd, bool(new),
                                       end - 0.1e-9, end)

        width, _ = search.boundary(works, 0.1e-9, 0.02e-9, 2e-9)
        widths.append(width)
    return {"pin": pin, "level": pulse.level, "width": tables.worst(widths)}


# ----------------------------------------------------------------------------
# one cell at one corner
# ----------------------------------------------------------------------------

def characterise(cell, corner, netlist, folder):
    started = time.perf_counter()
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SimulationError(f"{netlist}: no extracted netlist, run signoff extract first")
    bench = Bench(cell, corner, netlist, Path(folder))
    try:
        timed = {arc.output for arc in cell.arcs}
        outputs = {output: load_axis(netlist, output) for output in cell.outputs if output in timed}
        arcs = {}
        for arc in cell.arcs:
            arcs.setdefault((arc.pin, arc.output), []).append(arc)
        result = {
            "cell":        cell.name,
            "corner":      corner.name,
            "vdd":         corner.vdd,
            "temp":        corner.temp,
            "max_capacitance": {output: loads[-1] for output, loads in outputs.items()},
            "arcs":        [arc_result(bench, group, outputs[group[0].output])
                            for group in arcs.values()],
            "pins":        [pin_result(bench, pin_bench) for pin_bench in cell.pins],
            "leakage":     leakage(bench),
            "constraints": constraint_results(bench, cell.constraints),
            "pulse":       [pulse_result(bench, pulse) for pulse in cell.pulse],
        }
        result["runs"] = bench.runs
        result["seconds"] = round(time.perf_counter() - started, 1)
    finally:
        bench.close()
    return result


def save(result, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(result, indent=1))
