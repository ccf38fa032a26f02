# ----------------------------------------------------------------------------
# bench.py  Input sequences, their transients and edge figures
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from su130.char import measure
from su130.char.measure import MeasureError, ramp
from su130.char.spice import Session, SimulationError, write_deck

START        = 0.2e-9
SETUP_SLEW   = 0.1e-9
SETUP_GAP    = 1.0e-9
SETTLE_BASE  = 0.6e-9
SETTLE_PER_F = 40e-9 / 1e-12
SETTLED      = 0.02
LEAK_SHARE   = 0.2
STEP_MAX     = 10e-12


@dataclass
class Event:
    pin:    str
    level:  int
    edge:   str | None
    slew:   float
    t50:    float = 0.0
    start:  float = 0.0
    stop:   float = 0.0
    window: float = 0.0


def settle(load):
    """Time after an output edge for it to settle at this load."""
    return SETTLE_BASE + SETTLE_PER_F * load


def schedule(initial, events, load, gap_after=None):
    """Places events one after the other: each starts once the one before
    has settled. Returns the events with times and the run's end."""
    time = START
    placed = []
    for event in events:
        half = ramp(event.slew) / 2
        event.start = time
        event.t50 = time + half
        event.stop = time + 2 * half
        gap = settle(load) if event.edge else SETUP_GAP
        if gap_after is not None:
            gap = max(gap, gap_after)
        time = event.stop + gap
        placed.append(event)
    for event, following in zip(placed, placed[1:] + [None]):
        event.window = (following.start if following else time) - event.start
    return placed, time


def sources(inputs, initial, events, vdd, end):
    """PWL points of each input for a placed sequence."""
    waves = {}
    for pin in inputs:
        if pin not in initial:
            raise MeasureError(f"no initial level for input {pin}")
        edges = []
        level = initial[pin]
        for event in events:
            if event.pin != pin:
                continue
            if event.level == level:
                raise MeasureError(f"event {pin}={event.level} at {event.t50:.4g} s changes nothing")
            edges.append((event.t50, event.slew, bool(event.level)))
            level = event.level
        waves[pin] = measure.pwl(initial[pin], edges, vdd, end)
    return waves


class Bench:
    """A cell at one corner in one ngspice process."""

    def __init__(self, cell, corner, netlist, folder):
        self.cell = cell
        self.corner = corner
        self.vdd = corner.vdd
        self.folder = folder
        folder.mkdir(parents=True, exist_ok=True)
        write_deck(folder / "deck.sp", cell.name, netlist, corner, cell.inputs, cell.outputs)
        self.session = Session(folder)
        self.runs = 0

    def close(self):
        self.session.close()

    def run(self, initial, events, loads, gap_after=None, end=None):
        """Transient of one placed sequence, with every output loaded."""
        load = max(loads.values())
        placed, stop = schedule(initial, events, load, gap_after)
        if end is not None:
            stop = max(stop, end)
        waves = sources(self.cell.inputs, initial, placed, self.vdd, stop)
        vectors = [*self.cell.inputs, *self.cell.outputs, "i:vdd",
                   *(f"i:{pin}" for pin in self.cell.inputs)]
        self.runs += 1
        try:
            result = self.session.tran(waves, loads, STEP_MAX, stop, vectors)
        except SimulationError as error:
            edges = ", ".join(f"{event.pin}={event.level} at {event.t50:.4g} s ({event.slew:.3g} s)"
                              for event in placed)
            raise SimulationError(f"{self.cell.name} at {self.corner.name}, loads {loads}, "
                                  f"edges {edges}: {error}") from None
        return placed, result

    # ------------------------------------------------------------------------
    # figures of a run
    # ------------------------------------------------------------------------

    def check_settled(self, placed, waves, output):
        """Every output edge must have settled before the next event starts,
        or the run was too short to measure."""
        values = waves[output]
        for event in placed:
            if event.edge is None:
                continue
            level = self.vdd if event.edge == "rise" else 0.0
            end = event.start + event.window
            if abs(measure.value_at(waves.time, values, end) - level) > SETTLED * self.vdd:
                raise SimulationError(f"{self.cell.name}: {output} not settled {end:.4g} s "
                                      f"after the {event.pin} edge at {event.t50:.4g} s")

    def leak_current(self, waves, stop, length):
        """Mean supply current over the settled end of a window."""
        start = stop - LEAK_SHARE * length
        return -measure.integral(waves.time, waves["i:vdd"], start, stop) / (stop - start)

    def energy(self, waves, event, load, output_rises):
        """Supply energy of one event window, less leakage and, where the
        output rises, the load's C V^2."""
        start, stop = event.start, event.start + event.window
        charge = -measure.integral(waves.time, waves["i:vdd"], start, stop)
        leak = self.leak_current(waves, stop, stop - start) * (stop - start)
        energy = (charge - leak) * self.vdd
        if output_rises:
            energy -= load * self.vdd ** 2
        return energy

    def input_charge(self, waves, event):
        """Charge that the input source delivers over its edge window."""
        start, stop = event.start, event.start + event.window
        charge = -measure.integral(waves.time, waves[f"i:{event.pin}"], start, stop)
        return charge if event.level else -charge

    def edge_figures(self, placed, waves, output, load):
        """Delay, slew and energy of every measured output edge."""
        self.check_settled(placed, waves, output)
        figures = []
        for event in placed:
            if event.edge is None:
                continue
            rising = event.edge == "rise"
            middle, slew = measure.edge(waves.time, waves[output], self.vdd, rising, event.start)
            figures.append({
                "edge":   event.edge,
                "delay":  middle - event.t50,
                "slew":   slew,
                "energy": self.energy(waves, event, load, rising),
            })
        return figures
