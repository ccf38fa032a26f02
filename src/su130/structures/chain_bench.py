# ----------------------------------------------------------------------------
# chain_bench.py  chain64 loop and delay-mode benches
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from su130.char.liberty_read import LibertyError, read_liberty
from su130.char.spice import Session, SimulationError
from su130.structures.chain import (ChainError, module, read_description, stage_net, wires)
from su130.structures.ring_bench import BenchError, cell_lines, period, rising, swing

# loop sequence: latches hold the stored pattern, both phases rise, the
# chain settles with its input held low, then the loop enable rises
PHASE_NS   = 0.5
RAMP_NS    = 0.1
SETTLE_NS  = 25.0               # the bench page's settling time, above the ss chain delay
RUN_NS     = 64.0               # after the loop enable, two ss periods
WINDOW_NS  = 24.0               # swing, judged at the end of the run

# delay mode: chain_in rises, then falls while the rise is still in the chain
INPUT_NS   = 0.5
PULSE_NS   = 6.0
DELAY_NS   = 30.0

STEP_NS    = 0.001
LARGEST_NS = 0.02
LIBERTY    = "build/lib/su130__{corner}.lib"


# ----------------------------------------------------------------------------
# edges in flight
# ----------------------------------------------------------------------------

def edges_in_flight(waves, nets, start, supply, inverted=True):
    """Least and most edges in flight at the samples from the start on: the
    stages whose output differs from what a settled chain would give it,
    the first stage against its input (the last stage's output, inverted
    round the loop) and every other one against the stage before it."""
    keep = waves.time >= start
    if np.count_nonzero(keep) < 2:
        raise BenchError(f"fewer than two samples after {start:g} s")
    levels = np.array([waves[net][keep] > supply / 2 for net in nets])
    first_input = ~levels[-1] if inverted else levels[-1]
    counts = (levels[0] != first_input).astype(int)
    counts += np.count_nonzero(levels[1:] != levels[:-1], axis=0)
    return int(counts.min()), int(counts.max())


# ----------------------------------------------------------------------------
# decks
# ----------------------------------------------------------------------------

def ramp(start_ns, supply, rise=True):
    low, high = (0, supply) if rise else (supply, 0)
    return f"pwl(0 {low:g} {start_ns:g}n {low:g} {start_ns + RAMP_NS:g}n {high:g})"


def loop_deck(chain, header, netlist, supply, settle_ns=SETTLE_NS):
    enable_ns = PHASE_NS + settle_ns
    lines = [f"* {chain.name} loop", f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}", f"vvdd vdd 0 {supply:g}",
             f"vphase1 phase1 0 {ramp(PHASE_NS, supply)}",
             f"vphase2 phase2 0 {ramp(PHASE_NS, supply)}",
             f"vmode loop_mode 0 {supply:g}", "vin chain_in 0 0",
             f"venable loop_enable 0 {ramp(enable_ns, supply)}"]
    lines += cell_lines(module(chain, divider=0), wires(chain, divider=0), netlist)

    # alternating pattern in the latches, stage 1 high
    for index in range(1, len(chain.stages) + 1):
        level = supply if index % 2 else 0.0
        lines.append(f".ic v(xstage{index}.m)={supply - level:g} v(xstage{index}.mb)={level:g}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def delay_deck(chain, header, netlist, supply):
    fall_ns = INPUT_NS + PULSE_NS
    lines = [f"* {chain.name} delay mode", f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}", f"vvdd vdd 0 {supply:g}",
             f"vphase1 phase1 0 {supply:g}", f"vphase2 phase2 0 {supply:g}",
             "vmode loop_mode 0 0", "venable loop_enable 0 0",
             f"vin chain_in 0 pwl(0 0 {INPUT_NS:g}n 0 {INPUT_NS + RAMP_NS:g}n {supply:g} "
             f"{fall_ns:g}n {supply:g} {fall_ns + RAMP_NS:g}n 0)"]
    lines += cell_lines(module(chain, divider=0), wires(chain, divider=0), netlist)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run(deck_text, folder, stop_ns, vectors):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck_text)
    session = Session(folder)
    try:
        return session.tran({}, {}, STEP_NS * 1e-9, stop_ns * 1e-9, vectors,
                            largest=LARGEST_NS * 1e-9)
    finally:
        session.close()


# ----------------------------------------------------------------------------
# loop
# ----------------------------------------------------------------------------

def loop(chain, header, netlist, supply, folder, settle_ns=SETTLE_NS, run_ns=RUN_NS):
    """Figures of the loop, started from the stored pattern after the given
    settling time with both phases high."""
    nets = [stage_net(index) for index in range(1, len(chain.stages) + 1)]
    enable_ns = PHASE_NS + settle_ns
    stop_ns = enable_ns + RAMP_NS + run_ns
    waves = run(loop_deck(chain, header, netlist, supply, settle_ns), Path(folder) / "loop",
                stop_ns, nets)

    start = (enable_ns + RAMP_NS) * 1e-9
    least, most = edges_in_flight(waves, nets, start, supply)
    window = min(WINDOW_NS, run_ns)
    result = {"swing_pct": min(swing(waves.time, waves[net], (stop_ns - window) * 1e-9,
                                     supply) for net in nets),
              "edges_least": least, "edges_most": most}
    loop_period = period(waves.time, waves[nets[-1]], start, supply, least=2)
    if loop_period is not None:
        result["period_ns"] = loop_period * 1e9
        result["divided_mhz"] = 1e-6 / (loop_period * 2 ** chain.divider)
    return result


# ----------------------------------------------------------------------------
# delay mode
# ----------------------------------------------------------------------------

def crossing(time, volts, level, rise):
    """First time that the waveform passes the level in the given sense."""
    if rise:
        times = rising(time, volts, level)
    else:
        times = rising(time, -volts, -level)
    if times.size == 0:
        raise BenchError(f"no {'rising' if rise else 'falling'} crossing of {level:g} V")
    return float(times[0])


def liberty_delays(chain, library, input_slew):
    """Sums of the 64 D to Q delays of the Liberty, rise and fall, each
    stage at its own load (its wire and the input pins on its output) and
    at the slew that the stage before it gives."""
    latch = library.cell(chain.cell)
    arcs = latch.pin("Q").timing(related_pin="D", timing_type="combinational")
    if len(arcs) != 1:
        raise BenchError(f"{chain.cell} has {len(arcs)} D to Q arcs in the Liberty, not one")
    arc = arcs[0]

    # input pins on each stage's output, from the chain's own netlist
    readers = {}
    for instance in module(chain, divider=0).instances:
        for pin, net in instance.pins.items():
            if library.cell(instance.cell).pin(pin).attribute("direction") == "input":
                readers.setdefault(net, []).append(library.cell(instance.cell).pin(pin))

    result = {}
    for edge in ("rise", "fall"):
        delay_ns, slew = 0.0, input_slew
        for index, (_, wire_ff) in enumerate(chain.stages, 1):
            pins = readers.get(stage_net(index), [])
            cap = wire_ff * 1e-3 + sum(pin.number(f"{edge}_capacitance") for pin in pins)
            delay_ns += arc.table(f"cell_{edge}").at(slew, cap)
            slew = arc.table(f"{edge}_transition").at(slew, cap)
        result[edge] = delay_ns
    return result


def delay(chain, header, netlist, supply, folder, library):
    first, last = stage_net(0), stage_net(len(chain.stages))
    waves = run(delay_deck(chain, header, netlist, supply), Path(folder) / "delay", DELAY_NS,
                [first, last])
    half = supply / 2
    rise = crossing(waves.time, waves[last], half, True) \
        - crossing(waves.time, waves[first], half, True)
    fall = crossing(waves.time, waves[last], half, False) \
        - crossing(waves.time, waves[first], half, False)

    # stage 1's input slew, 20 to 80 %, from the simulated input
    low, high = 0.2 * supply, 0.8 * supply
    slew = crossing(waves.time, waves[first], high, True) \
        - crossing(waves.time, waves[first], low, True)
    sums = liberty_delays(chain, library, slew * 1e9)
    return {"delay_rise_ns": rise * 1e9, "delay_fall_ns": fall * 1e9,
            "liberty_rise_ns": sums["rise"], "liberty_fall_ns": sums["fall"]}


def main(argv, environ=os.environ):
    mode = argv[2:]
    if len(argv) < 2 or mode not in ([], ["--delay"]):
        print("usage: python -m su130.structures.chain_bench CHAIN.toml [--delay]",
              file=sys.stderr)
        return 2
    try:
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR")
        if mode:
            names += ("SIGNOFF_CORNER",)
        missing = [key for key in names if not environ.get(key)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set")
        chain = read_description(argv[1])
        header, netlist = environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"]
        supply, folder = float(environ["SIGNOFF_VDD"]), Path(environ["SIGNOFF_DIR"])
        if mode:
            liberty = Path(LIBERTY.format(corner=environ["SIGNOFF_CORNER"]))
            if not liberty.is_file():
                raise BenchError(f"{liberty}: no Liberty at this corner, run make char first")
            result = delay(chain, header, netlist, supply, folder, read_liberty(liberty))
        else:
            result = loop(chain, header, netlist, supply, folder)
    except (BenchError, ChainError, SimulationError, LibertyError, ValueError) as error:
        print(f"chain_bench: {error}", file=sys.stderr)
        return 1
    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
