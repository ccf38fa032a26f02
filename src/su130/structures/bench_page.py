# ----------------------------------------------------------------------------
# bench_page.py  Bench pages of the test die and its structures
# ----------------------------------------------------------------------------

import argparse
import difflib
import re
import subprocess
import sys
import textwrap
from functools import cache, partial
from pathlib import Path

from su130.char.spice import SimulationError, read_corners
from su130.structures import array, chain_bench, die, timing
from su130.structures.array import ArrayError
from su130.structures.chain import NAME as CHAIN
from su130.structures.chain import ChainError
from su130.structures.chain import read_description as read_chain
from su130.structures.die import DieError
from su130.structures.ring import (CLOCK_GATES, DIVIDER, ENABLE, INVERTER, RINGS, RingError,
                                   name, read_description)
from su130.structures.ring_bench import BenchError, by_start, read_output
from su130.structures.timing import TimingError
from su130.studies.kit_page import PageError, table

GENERATOR = "src/su130/structures/bench_page.py"
COMMAND   = "signoff run signoff/su130.toml"
RUN_LINE  = re.compile(r"at commit (\S+)\.")
STARTS    = {"start0": "set to 0", "start1": "set to 1"}


# ----------------------------------------------------------------------------
# text
# ----------------------------------------------------------------------------

def title(text, mark, over=False):
    rule = mark * len(text)
    return f"{rule}\n{text}\n{rule}" if over else f"{text}\n{rule}"


def paragraph(text):
    return textwrap.fill(text, 79, break_long_words=False, break_on_hyphens=False)


def steps(items):
    lines = []
    for number, item in enumerate(items, 1):
        filled = textwrap.fill(item, 79, initial_indent=f"{number}. ", subsequent_indent="   ",
                               break_long_words=False, break_on_hyphens=False)
        lines.append(filled)
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------

def code(structure):
    for value, selected in die.SELECT.items():
        if selected == structure:
            return value
    raise PageError(f"{structure} has no select code on {die.NAME}")


def figures(benches, ring, corners):
    """Period and divided frequency of each start state at each corner, and
    the first divider stage's frequency over the ring's where it was simulated."""
    found, ratios = {}, {}
    for corner in corners:
        try:
            output = read_output(benches, ring.name, corner.name)
        except BenchError as error:
            raise PageError(str(error)) from None
        periods = by_start(output, "period_ns")
        divided = by_start(output, "divided_mhz")
        if not periods or set(periods) != set(divided):
            raise PageError(f"{ring.name} at {corner.name}: the bench printed no period and "
                            f"divided frequency for every start state, so the ring did not run")
        found[corner.name] = {start: (periods[start], divided[start]) for start in periods}
        if "divider_ratio" in output:
            ratios[corner.name] = output["divider_ratio"]
    starts = {tuple(sorted(entry)) for entry in found.values()}
    if len(starts) != 1:
        raise PageError(f"{ring.name}: the start states differ between corners")
    if ratios and len(ratios) != len(corners):
        raise PageError(f"{ring.name}: the first divider stage was simulated at some corners "
                        f"only")
    return found, ratios


# ----------------------------------------------------------------------------
# page
# ----------------------------------------------------------------------------

def pins_section(ring, corners):
    value = code(ring.name)
    supply = f"the corner's supply ({corners[0].vdd:.2f} V at {corners[0].name})"
    rows = [("VDD", "supply", supply),
            ("VSS", "ground", "0 V"),
            (die.ENABLE, "input", "high")]
    for bit in range(die.BITS):
        level = "high" if value >> bit & 1 else "low"
        rows.append((die.select_pin(bit), "input", level))
    rows.append((die.OUTPUT, "output", f"the ring frequency over {2 ** ring.divider}"))
    return "\n\n".join([
        title("1 Pins", "="),
        paragraph(f"The pins of {die.NAME} that {ring.name} uses are listed below, with the "
                  f"level that each must hold while the ring runs. ring_select0 is the low bit "
                  f"of code {value}. The die's other pins are not used by this ring."),
        table(("pin", "direction", "level while the ring runs"), rows)])


def power_up_section(ring):
    value = code(ring.name)
    bits = list(reversed(range(die.BITS)))
    pins = ", ".join(die.select_pin(bit) for bit in bits[:-1]) + f" and {die.select_pin(bits[-1])}"
    levels = ", ".join("high" if value >> bit & 1 else "low" for bit in bits[:-1])
    levels += f" and {'high' if value >> bits[-1] & 1 else 'low'}"
    items = [
        f"Hold {die.ENABLE} low and apply VDD. While {die.ENABLE} is low, the "
        f"{ENABLE} enable stage of every ring holds its output low and no ring runs.",
        f"Set {pins} {levels} (code {value}).",
        f"Raise {die.ENABLE}. The ring starts, and {die.OUTPUT} toggles at the frequency of "
        f"section 3.",
        f"Lower {die.ENABLE} before another code is set. The ring stops, and {die.OUTPUT} "
        f"holds its last level.",
    ]
    notes = [f"The counter has no reset, so the level of {die.OUTPUT} at power-up and the "
             f"phase of its first edge are unknown. Its last stage is a toggle flip-flop, so "
             f"{die.OUTPUT} is a square wave."]
    if ring.cell in CLOCK_GATES:
        notes.append(f"While {die.ENABLE} is low, the loop holds CLK of every {ring.cell} low, "
                     f"so each clock gate's latch is open and loads its tied-high GATE. The "
                     f"ring then starts from either latch state.")
    return "\n\n".join([title("2 Power-up sequence", "="), steps(items)]
                       + [paragraph(note) for note in notes])


def frequency_section(ring, corners, found, ratios):
    starts = sorted(next(iter(found.values())))
    heading = ["corner", "VDD (V)", "temperature (C)"]
    if starts != [""]:
        heading.append("clock gate latches")
    heading += ["ring period (ns)", "ring frequency (MHz)", f"{die.OUTPUT} (MHz)"]
    rows = []
    for corner in corners:
        for start in starts:
            period, divided = found[corner.name][start]
            row = [corner.name, f"{corner.vdd:.2f}", f"{corner.temp:g}"]
            if start:
                row.append(STARTS[start])
            rows.append(row + [f"{period:.3f}", f"{1e3 / period:.1f}", f"{divided:.3f}"])

    parts = [
        title("3 Expected frequencies", "="),
        paragraph(f"The figures below come from the ring bench {ring.name} of ``{COMMAND}``, "
                  f"which simulates the loop and the divider's buffer in ngspice on the "
                  f"extracted su130 cells, with the routed wire capacitance of {die.NAME} "
                  f"(rings/{ring.name}.toml), at each corner of the kit's models. The "
                  f"frequency of {die.OUTPUT} is the ring frequency over {2 ** ring.divider}."),
        table(heading, rows),
    ]
    if starts != [""]:
        parts.append(paragraph(f"The bench runs the ring twice, with the latches of the clock "
                               f"gates set to 0 and to 1 before the enable rises."))
    if ratios:
        shares = ", ".join(f"{ratios[corner.name]:.3f}" for corner in corners[:-1])
        names = ", ".join(corner.name for corner in corners[:-1])
        parts.append(paragraph(f"The bench of this ring also simulates the first two divider "
                               f"stages, the second as the first's load. The first stage "
                               f"toggled at {shares} and {ratios[corners[-1].name]:.3f} of the "
                               f"ring frequency at {names} and {corners[-1].name}."))
    parts.append(paragraph(f"A frequency f measured at {die.OUTPUT} gives a ring period of "
                           f"1 / ({2 ** ring.divider} f). The multiplexer tree and the "
                           f"su_clkbuf_4 between the divider and {die.OUTPUT} do not change "
                           f"the frequency and are not simulated, nor is the load outside the "
                           f"die. These are simulated figures at the kit's model corners, and "
                           f"they make no promise about silicon."))
    return "\n\n".join(parts)


def header(structure, description=None):
    description = description or f"Bench page of {structure} on {die.NAME}"
    return "\n".join([
        ".. " + "-" * 76,
        f".. {structure}.rst  {description}",
        ".. " + "-" * 76,
        f".. Generated by {GENERATOR} (make bench-pages);",
        ".. do not edit."])


def run_section(commit, number=4):
    return "\n\n".join([
        title(f"{number} Run", "="),
        paragraph(f"This page was written by ``make bench-pages`` from the output of "
                  f"``{COMMAND}`` at commit {commit}. ``make bench-check`` writes it again "
                  f"from the run of every CI build and fails where it differs from this page, "
                  f"except in the commit.")])


def page(ring, corners, found, ratios, commit):
    count = sum(stage.cell == ring.cell for stage in ring.stages[1:])
    others = [stage.cell for stage in ring.stages[1:] if stage.cell != ring.cell]
    if others not in ([], [INVERTER]):
        raise PageError(f"{ring.name}: loop cells {others} besides {ring.cell} and one {INVERTER}")
    inverter = f" and one {INVERTER}" if others else ""
    intro = paragraph(
        f"{ring.name} is the ring oscillator of {die.NAME} that measures the delay of "
        f"{ring.cell}. Its loop holds {count} {ring.cell}{inverter}, closed through an "
        f"{ENABLE} enable stage, and a ripple counter of {ring.divider} stages brings its "
        f"frequency over {2 ** ring.divider} to {die.OUTPUT} while ring_select holds code "
        f"{code(ring.name)} and {die.ENABLE} is high.")
    parts = [header(ring.name), title(f"{ring.name} on {die.NAME}", "=", over=True), intro,
             pins_section(ring, corners), power_up_section(ring),
             frequency_section(ring, corners, found, ratios),
             run_section(commit)]
    return "\n\n\n".join(parts) + "\n"


# ----------------------------------------------------------------------------
# chain64
# ----------------------------------------------------------------------------

def printed(benches, bench, corner, keys):
    """The given figures of a command bench at a corner, each of which it
    must have printed."""
    try:
        output = read_output(benches, bench, corner.name)
    except BenchError as error:
        raise PageError(str(error)) from None
    missing = [key for key in keys if key not in output]
    if missing:
        raise PageError(f"{bench} at {corner.name}: no {', '.join(missing)}, so the bench did "
                        f"not run through")
    return {key: output[key] for key in keys}


CHAIN_LOOP  = ("period_ns", "divided_mhz", "edges_least", "edges_most")
CHAIN_DELAY = ("delay_rise_ns", "delay_fall_ns", "liberty_rise_ns", "liberty_fall_ns")


def chain_figures(benches, chain, corners):
    """Loop and delay-mode figures at each corner."""
    found = {}
    for corner in corners:
        found[corner.name] = {**printed(benches, f"{chain.name}_loop", corner, CHAIN_LOOP),
                              **printed(benches, f"{chain.name}_delay", corner, CHAIN_DELAY)}
    return found


def chain_pins_section(chain):
    loop_code = code(chain.name)
    rows = [
        ("VDD, VSS", "supply", "on", "on", "on"),
        (die.ENABLE, "input", "low", "low", "low to settle, then high"),
        ("ring_select3 to 0", "input", "any code but " + str(loop_code),
         "any code but " + str(loop_code), f"code {loop_code}"),
        (die.CHAIN_IN, "input", "the edge to pass", "the data bit", "not used"),
        (die.PHASES[0], "input", "high", "pulsed, then low", "high"),
        (die.PHASES[1], "input", "high", "pulsed after phase 1", "high"),
        (die.CHAIN_OUT, "output", f"{die.CHAIN_IN} after the chain delay",
         "the bit set 31 steps before the last", "the loop"),
        (die.OUTPUT, "output", "as the code gives", "as the code gives",
         f"the loop frequency over {2 ** chain.divider}"),
    ]
    return "\n\n".join([
        title("1 Pins", "="),
        paragraph(f"The pins of {die.NAME} that {chain.name} uses are listed below, with the "
                  f"level of each in the three modes. With a code other than {loop_code}, the "
                  f"chain takes {die.CHAIN_IN} at its input, and with code {loop_code} it takes "
                  f"its own output, inverted, while {die.ENABLE} is high, and a low level "
                  f"while {die.ENABLE} is low."),
        table(("pin", "direction", "delay mode", "shift mode", "loop mode"), rows)])


def moment(event):
    """When a bench changes or reads a pin, against an edge of a clock."""
    if event.edge not in ("rise", "fall"):
        raise PageError(f"{event.port} is timed at edge {event.edge!r} of {event.clock}, "
                        f"neither rise nor fall")
    edge = f"{event.clock} {'rises' if event.edge == 'rise' else 'falls'}"
    early, late = getattr(event, "early_ns", 0.0), getattr(event, "late_ns", 0.0)
    if early == late == 0:
        return f"as {edge}"
    if early == late:
        return f"{early:g} ns after {edge}"
    return f"{early:g} to {late:g} ns after {edge}"


def shift_step():
    """Phase pulses of a shift step, the change of chain_in and the read of
    chain_out, from the chain mode of the die's timing run, with the time
    from the change to the rise of phase 1."""
    try:
        mode = timing.mode_named("chain")
    except TimingError as error:
        raise PageError(str(error)) from None
    clocks = {clock.port: clock for clock in mode.clocks}
    changes = {change.port: change for change in mode.changes}
    reads = {read.port: read for read in mode.reads}
    missing = [port for port, found in ((die.PHASES[0], clocks), (die.PHASES[1], clocks),
                                        (die.CHAIN_IN, changes), (die.CHAIN_OUT, reads))
               if port not in found]
    if missing:
        raise PageError(f"the timing run's chain mode does not time {', '.join(missing)}")
    first, second = clocks[die.PHASES[0]], clocks[die.PHASES[1]]
    if first.period_ns != second.period_ns:
        raise PageError(f"the timing run's chain mode gives {first.port} and {second.port} "
                        f"periods of {first.period_ns:g} and {second.period_ns:g} ns")

    change = changes[die.CHAIN_IN]
    clock = clocks[change.clock]
    edge_ns = clock.rise_ns if change.edge == "rise" else clock.fall_ns
    lead = (first.rise_ns - edge_ns - change.late_ns) % first.period_ns
    return first, second, change, reads[die.CHAIN_OUT], lead


def chain_power_up_section(chain):
    loop_code = code(chain.name)
    settle = f"{chain_bench.SETTLE_NS:g} ns"
    first, second, change, read, lead = shift_step()
    step = first.period_ns
    return "\n\n".join([
        title("2 Power-up sequence", "="),
        paragraph(f"Every mode starts with VDD applied, {die.ENABLE} low and both phase lines "
                  f"low. The latches power up in an unknown state, so each mode begins by "
                  f"clearing or filling the chain."),
        paragraph("In delay mode:"),
        steps([f"Set a code other than {loop_code} and raise {die.PHASES[0]} and "
               f"{die.PHASES[1]}. Every latch is then transparent.",
               f"Hold {die.CHAIN_IN} low for at least {settle}, until {die.CHAIN_OUT} is low.",
               f"Raise or lower {die.CHAIN_IN}. {die.CHAIN_OUT} follows after the chain delay "
               f"of section 3."]),
        paragraph("In shift mode:"),
        steps([f"Set a code other than {loop_code} and hold both phase lines low.",
               f"Shift one bit in each step of {step:g} ns. {first.port} is high from "
               f"{first.rise_ns:g} to {first.fall_ns:g} ns of the step and {second.port} from "
               f"{second.rise_ns:g} to {second.fall_ns:g} ns. The two pulses must not overlap.",
               f"Change {die.CHAIN_IN} {moment(change)}, {lead:g} ns before {first.port} "
               f"rises, and read {die.CHAIN_OUT} {moment(read)}.",
               f"After the 32nd step, {die.CHAIN_OUT} shows the first bit set, and each "
               f"further step brings out the next one."]),
        paragraph(f"The die's timing run times these steps in its chain mode (section 5 of "
                  f"`{die.NAME} <{die.NAME}.rst>`_)."),
        paragraph("In loop mode:"),
        steps([f"Set code {loop_code} with {die.ENABLE} low. The chain's input is held low.",
               f"Raise {die.PHASES[0]} and {die.PHASES[1]} and hold them high for at least "
               f"{settle}, longer than the chain delay at the slow corner, so that every "
               f"stored level has left the chain.",
               f"Raise {die.ENABLE}. Exactly one edge then travels round the loop, "
               f"{die.CHAIN_OUT} toggles at the loop frequency and {die.OUTPUT} at that "
               f"frequency over {2 ** chain.divider}.",
               f"Lower {die.ENABLE} to stop the loop. {die.OUTPUT} holds its last level."]),
        paragraph(f"Raising {die.ENABLE} before the chain has settled launches every level "
                  f"still stored in it, and a loop that carries three edges still swings fully "
                  f"and shows a third of the true period. The counter has no reset, so the "
                  f"level of {die.OUTPUT} at power-up and the phase of its first edge are "
                  f"unknown.")])


def chain_figures_section(chain, corners, found):
    loop_rows, delay_rows = [], []
    for corner in corners:
        entry = found[corner.name]
        loop_rows.append((corner.name, f"{corner.vdd:.2f}", f"{corner.temp:g}",
                          f"{entry['period_ns']:.2f}", f"{1e3 / entry['period_ns']:.2f}",
                          f"{entry['divided_mhz']:.4f}",
                          f"{entry['edges_least']:g} to {entry['edges_most']:g}"))
        delay_rows.append((corner.name, f"{entry['delay_rise_ns']:.2f}",
                           f"{entry['liberty_rise_ns']:.2f}", f"{entry['delay_fall_ns']:.2f}",
                           f"{entry['liberty_fall_ns']:.2f}"))
    return "\n\n".join([
        title("3 Expected figures", "="),
        paragraph(f"The figures come from the benches {chain.name}_loop and {chain.name}_delay "
                  f"of ``{COMMAND}``, which simulate the chain in ngspice on the extracted "
                  f"su130 cells, with the routed wire capacitance of {die.NAME} "
                  f"(chains/{chain.name}.toml), at each corner of the kit's models. The loop "
                  f"bench starts from an alternating pattern stored in the latches, applies the "
                  f"loop-mode sequence of section 2 with {chain_bench.SETTLE_NS:g} ns of "
                  f"settling, and counts the edges in flight at every sample after "
                  f"{die.ENABLE} rises. The loop figures are listed below."),
        table(("corner", "VDD (V)", "temperature (C)", "loop period (ns)",
               "loop frequency (MHz)", f"{die.OUTPUT} (MHz)", "edges in flight"), loop_rows),
        paragraph(f"In delay mode the bench passes a rising and then a falling edge from stage "
                  f"1's D to stage 64's Q. Beside each delay stands the sum of the 64 D to Q "
                  f"delays of the su130 Liberty at the same corner, each stage at its own load "
                  f"and at the slew of the stage before it. The delay-mode figures are listed "
                  f"below in ns."),
        table(("corner", "rise", "rise, Liberty sum", "fall", "fall, Liberty sum"),
              delay_rows),
        paragraph(f"The input multiplexer and the su_clkbuf_4 on {die.CHAIN_OUT} add their own "
                  f"delays between the pins, which the delay figures leave out. These are "
                  f"simulated figures at the kit's model corners, and they make no promise "
                  f"about silicon.")])


def chain_page(chains, benches, corners, commit):
    try:
        chain = read_chain(Path(chains) / f"{CHAIN}.toml")
    except ChainError as error:
        raise PageError(str(error)) from None
    found = chain_figures(benches, chain, corners)
    intro = paragraph(
        f"{chain.name} is a chain of {len(chain.stages)} {chain.cell} latches on {die.NAME}. "
        f"The odd stages take phase line 1 and the even stages phase line 2, so the chain is "
        f"a transparent delay line with both lines high and a 32-bit shift register with two "
        f"non-overlapping phases. In loop mode its input is its own output through one "
        f"inversion, and a ripple counter of {chain.divider} stages brings the loop frequency "
        f"over {2 ** chain.divider} to {die.OUTPUT}.")
    parts = [header(chain.name), title(f"{chain.name} on {die.NAME}", "=", over=True), intro,
             chain_pins_section(chain), chain_power_up_section(chain),
             chain_figures_section(chain, corners, found), run_section(commit)]
    return "\n\n\n".join(parts) + "\n"


# ----------------------------------------------------------------------------
# array8x8
# ----------------------------------------------------------------------------

# The array's inputs change in the middle of the clock phase before the edge
# that uses them, clear of the decode delay after the edge before it.
HALF_NS     = timing.HALF_NS
WINDOW_NS   = HALF_NS / 2

SCAN_BENCH  = "scan_flop"
SCAN_FLOP   = ("errors", "clk_q_rise_ns", "clk_q_fall_ns", "hold_margin_ns")


def pin(name):
    return die.ARRAY_PINS[name]


def scan_figures(benches, corners):
    """Figures of the scan flip-flop bench at each corner."""
    return {corner.name: printed(benches, SCAN_BENCH, corner, SCAN_FLOP) for corner in corners}


def array_pins_section():
    address = ", ".join(pin(f"address{bit}") for bit in range(5)) + f" and {pin('address5')}"
    rows = [
        ("VDD, VSS", "supply", "on", "on", "on"),
        (die.ENABLE, "input", "low", "low", "low"),
        ("ring_select0 to 3", "input", "address bits 0 to 3", "any", "any"),
        ("array_address4, 5", "input", "address bits 4 and 5", "any", "any"),
        (pin("data"), "input", "the bit to write", "any", "any"),
        (pin("write"), "input", "high", "low", "low"),
        (pin("clock"), "input", "low while writing", "high", "high"),
        (pin("reset_b"), "input", "high", "high", "high"),
        (pin("sce"), "input", "low", "low", "low"),
        (pin("scan_enable"), "input", "any", "low", "high"),
        (pin("scan_clock"), "input", "low", "one rising edge", "a rising edge a bit"),
        (pin("scan_in"), "input", "any", "any", "the bits to shift in"),
        (pin("scan_out"), "output", "not used", "address 0 after the edge",
         "the next address after each edge"),
    ]
    return "\n\n".join([
        title("1 Pins", "="),
        paragraph(f"The pins of {die.NAME} that {array.NAME} uses are listed below, with the "
                  f"level of each while a cell is written, while every cell is captured into "
                  f"the scan chain, and while the chain shifts. The address of a cell is 8 times "
                  f"its row plus its column, with {address} as address bits 0 to 5. The rings "
                  f"share the first four, and no ring runs while {die.ENABLE} is low."),
        table(("pin", "direction", "write", "capture", "shift"), rows)])


def array_power_up_section():
    return "\n\n".join([
        title("2 Power-up sequence", "="),
        steps([f"Hold {die.ENABLE}, {pin('write')}, {pin('sce')}, {pin('scan_clock')} and "
               f"{pin('reset_b')} low and {pin('clock')} high, and apply VDD.",
               f"Raise {pin('reset_b')}. Every su_dlrtp_1 of the array then holds 0, and every "
               f"other cell and every scan flip-flop holds an unknown level.",
               "Write every cell that a test reads, as section 3 gives."]),
        paragraph(f"A clock gate's CLK is {pin('clock')} ORed with its own inverted write "
                  f"select, so it stays high, and the clock gate holds its enable, while any "
                  f"other cell is written.")])


def write_hold(found, corners):
    """Least write-mode hold slack of the die's timing run, with its corner."""
    corner = min(corners, key=lambda item: found[item.name]["write_hold_slack_ns"])
    return found[corner.name]["write_hold_slack_ns"], corner


def array_sequence_section(hold, corner):
    half = HALF_NS
    if hold < 0:
        hazard = (f"A change as {pin('clock')} rises fails hold by up to {-hold:.3f} ns "
                  f"({corner.process}), so the cell just written can take the new level.")
    else:
        hazard = (f"A change as {pin('clock')} rises meets hold by {hold:.3f} ns at the least "
                  f"({corner.process}).")
    return "\n\n".join([
        title("3 Write, capture and scan-out", "="),
        paragraph(f"The sequences assume a bench clock of {array.CLOCK_MHZ:g} MHz on "
                  f"{pin('clock')} and {pin('scan_clock')}, each high and low for "
                  f"{half:g} ns, and every other input changed at least {WINDOW_NS:g} ns "
                  f"before the clock edge that uses it. To write a cell:"),
        steps([f"With {pin('clock')} high, set the address and {pin('data')}, and raise "
               f"{pin('write')}.",
               f"Lower {pin('clock')} for {half:g} ns. The addressed cell alone is open and "
               f"takes {pin('data')}. A latch stores it, and a clock gate latches it as its "
               f"enable.",
               f"Raise {pin('clock')}, and change {pin('write')}, {pin('sce')}, the address "
               f"and {pin('data')} only {WINDOW_NS:g} ns after it rises, in the middle of its "
               f"high phase. {hazard}"]),
        paragraph("To capture every cell and read the array out:"),
        steps([f"With {pin('write')} low and {pin('clock')} high, lower {pin('scan_enable')} "
               f"and give one rising edge on {pin('scan_clock')}. Each scan flip-flop takes its "
               f"own cell's output, the Q of a latch or the GCLK of a clock gate, which equals "
               f"the gate's enable while its CLK is high.",
               f"Read {pin('scan_out')}, which is then the level of address 0.",
               f"Raise {pin('scan_enable')}. Each of 63 more rising edges on "
               f"{pin('scan_clock')} brings the next address to {pin('scan_out')}, and "
               f"{pin('scan_in')} enters behind address 63."]),
        paragraph(f"The chain alone is checked by shifting a pattern in at {pin('scan_in')} and "
                  f"reading it back 64 edges later. {pin('reset_b')} low clears every "
                  f"su_dlrtp_1 of the array whatever its GATE does, which a capture after a "
                  f"write of ones shows. While {pin('sce')} is high, every su_sdlclkp_1 that "
                  f"is written latches 1 whatever {pin('data')} holds, which a write of zeros "
                  f"shows.")])


def array_map_section(cells):
    rows = []
    for row in range(array.SIZE):
        rows.append([str(row)] + [cells[row * array.SIZE + column]
                                  for column in range(array.SIZE)])
    return "\n\n".join([
        title("4 Cell map", "="),
        paragraph(f"The cell at each row and column is listed below, from "
                  f"src/su130/structures/array8x8.toml. Latches sit where row and column add "
                  f"to an even number, clock gates where they add to an odd one."),
        table(["row"] + [f"column {column}" for column in range(array.SIZE)], rows)])


def array_figures_section(corners, found):
    rows = []
    for corner in corners:
        entry = found[corner.name]
        rows.append((corner.name, f"{corner.vdd:.2f}", f"{corner.temp:g}",
                     f"{entry['errors']:g}", f"{entry['clk_q_rise_ns']:.3f}",
                     f"{entry['clk_q_fall_ns']:.3f}", f"{entry['hold_margin_ns']:.3f}"))
    return "\n\n".join([
        title("5 Scan flip-flop", "="),
        paragraph(f"Each scan flip-flop is an su_mux2_1, which takes the cell's output while "
                  f"{pin('scan_enable')} is low and the flip-flop before it while it is high, "
                  f"and an su_dlxtn_1 and su_dlxtp_1 pair that takes data on the rising edge of "
                  f"{pin('scan_clock')}. The figures below come from the bench {SCAN_BENCH} of "
                  f"``{COMMAND}``, which simulates two flip-flops in series in ngspice on the "
                  f"extracted su130 cells at each corner of the kit's models. It counts the "
                  f"wrong or undecided levels after a capture and a shift of each level, and "
                  f"the hold margin is the largest delay of the second flip-flop's clock behind "
                  f"the first's at which a shift still works."),
        table(("corner", "VDD (V)", "temperature (C)", "errors", "CLK to Q rise (ns)",
               "CLK to Q fall (ns)", "hold margin (ns)"), rows),
        paragraph("These are simulated figures at the kit's model corners, and they make no "
                  "promise about silicon.")])


def array_page(timing_folder, benches, corners, commit):
    try:
        cells = array.read_description()
    except ArrayError as error:
        raise PageError(str(error)) from None
    found = scan_figures(benches, corners)
    hold, corner = write_hold(timing_figures(timing_folder, corners), corners)
    latches = sum(cell in array.LATCHES for cell in cells.values())
    intro = paragraph(
        f"{array.NAME} holds {latches} latches and {len(cells) - latches} clock gates of "
        f"su130 in {array.SIZE} rows and {array.SIZE} columns, each type at least "
        f"{array.LEAST} times. A row and a column decoder open one cell at a time to the "
        f"shared data line, and a scan flip-flop beside each cell captures its output and "
        f"shifts it to {pin('scan_out')}.")
    parts = [header(array.NAME), title(f"{array.NAME} on {die.NAME}", "=", over=True), intro,
             array_pins_section(), array_power_up_section(),
             array_sequence_section(hold, corner),
             array_map_section(cells), array_figures_section(corners, found),
             run_section(commit, 6)]
    return "\n\n\n".join(parts) + "\n"


# ----------------------------------------------------------------------------
# su_testdie
# ----------------------------------------------------------------------------

DIE_MODES = ("ring running", "chain delay", "chain shift", "chain loop", "array write",
             "array capture", "array shift")
CHECK_NAMES = {"setup": "setup slack", "hold": "hold slack", "pulse": "pulse width slack"}


def link(structure):
    return f"`{structure} on {die.NAME} <{structure}.rst>`_"


@cache
def die_module():
    try:
        return die.die()
    except DieError as error:
        raise PageError(str(error)) from None


def die_levels():
    """Level or use of every signal pin of the die in each mode."""
    loop_code = code(CHAIN)
    unused = "not used"
    levels = {
        die.ENABLE:          ("high", "low", "low", "low to settle, then high", "low", "low",
                              "low"),
        die.CHAIN_IN:        ("low", "the edge to pass", "the data bit", "low", "low", "low",
                              "low"),
        die.PHASES[0]:       ("low", "high", "pulsed first", "high", "low", "low", "low"),
        die.PHASES[1]:       ("low", "high", "pulsed second", "high", "low", "low", "low"),
        pin("data"):         ("low", "low", "low", "low", "the bit to write", "low", "low"),
        pin("write"):        ("low", "low", "low", "low", "high to write", "low", "low"),
        pin("clock"):        ("high", "high", "high", "high", "low to write", "high", "high"),
        pin("reset_b"):      ("high",) * 7,
        pin("sce"):          ("low",) * 7,
        pin("scan_enable"):  ("low",) * 6 + ("high",),
        pin("scan_clock"):   ("low",) * 5 + ("one rising edge", "a rising edge a bit"),
        pin("scan_in"):      ("low",) * 6 + ("the bits to shift in",),
        die.OUTPUT:          (f"the ring frequency over {2 ** DIVIDER}", unused, unused,
                              f"the loop frequency over {2 ** DIVIDER}", unused, unused, unused),
        die.CHAIN_OUT:       (unused, f"{die.CHAIN_IN} after the chain delay",
                              "the bit set 31 steps before the last", "the loop", unused, unused,
                              unused),
        pin("scan_out"):     (unused,) * 5 + ("address 0 after the edge",
                                              "the next address after each edge"),
    }
    for bit in range(die.BITS):
        loop_level = "high" if loop_code >> bit & 1 else "low"
        levels[die.select_pin(bit)] = (f"bit {bit} of the code", "low", "low", loop_level,
                                       f"address bit {bit}", "low", "low")
    for bit in range(die.BITS, 2 * array.BITS):
        levels[pin(array.address_pin(bit))] = ("low",) * 4 + (f"address bit {bit}", "low",
                                                              "low")
    return levels


def die_pins_section(module):
    levels = die_levels()
    pins = module.inputs + module.outputs
    missing = [name for name in pins if name not in levels]
    if missing:
        raise PageError(f"{die.NAME}: no level of {', '.join(missing)} in each mode")
    strays = sorted(set(levels) - set(pins))
    if strays:
        raise PageError(f"{die.NAME} has no pin {', '.join(strays)}")
    rows = [(name, "input" if name in module.inputs else "output", *levels[name])
            for name in pins]
    return "\n\n".join([
        title("1 Pins", "="),
        paragraph(f"The signal pins of {die.NAME} are listed below with their level or use in "
                  f"each mode. Every input is held at a level in every mode, including the "
                  f"modes that do not use it, because a floating input draws current. "
                  f"{die.select_pin(0)} is the low bit of a select code. The select pins are "
                  f"also address bits 0 to {die.BITS - 1} of {array.NAME}, and they enable "
                  f"nothing while {die.ENABLE} is low."),
        table(("pin", "direction") + DIE_MODES, rows)])


def supplies_section(corners):
    rows = [(corner.name, f"{corner.vdd:.2f}", f"{corner.temp:g}") for corner in corners]
    return "\n\n".join([
        title("2 Supplies", "="),
        paragraph(f"VDD and VSS reach {die.NAME} on the met5 straps of the platform's power "
                  f"grid. VSS is 0 V, and VDD at each corner of the kit's models is listed "
                  f"below."),
        table(("corner", "VDD (V)", "temperature (C)"), rows)])


def die_power_up_section():
    return "\n\n".join([
        title("3 Power-up sequence", "="),
        steps([f"Hold every input low and apply VDD. {die.ENABLE} low keeps every ring at "
               f"rest, and {pin('reset_b')} low clears every su_dlrtp_1 of the array.",
               f"Raise {pin('reset_b')} and {pin('clock')} before the array is used. With "
               f"{pin('write')} low, no cell of the array is written whatever {pin('clock')} "
               f"does.",
               "Set the inputs of a mode as section 1 gives."]),
        paragraph(f"The latches of {CHAIN} and {array.NAME}, the scan flip-flops and the "
                  f"counters power up in unknown states. Each structure's page gives the "
                  f"sequence that clears or fills them.")])


def bring_up_section():
    rows = [(str(value), structure, link(structure))
            for value, structure in sorted(die.SELECT.items()) if structure != CHAIN]
    return "\n\n".join([
        title("4 Bring-up", "="),
        paragraph("The structures are brought up in the order below, each by the sequences of "
                  "its own page."),
        steps([f"Run each ring at its code with {die.ENABLE} high, and measure the frequency "
               f"at {die.OUTPUT} against the figures of the ring's page. Lower {die.ENABLE} "
               f"before the next code is set.",
               f"Pass an edge through {CHAIN} in delay mode, shift a pattern through it in "
               f"shift mode, then run its loop ({link(CHAIN)}).",
               f"Write cells of {array.NAME}, capture them and scan them out "
               f"({link(array.NAME)})."]),
        paragraph("The rings, their select codes and their pages are listed below."),
        table(("code", "ring", "page"), rows)])


def use(mode, port, free):
    """What a timing mode does with a die pin."""
    for clock in mode.clocks:
        if clock.port == port:
            return (f"clock, high {clock.rise_ns:g} to {clock.fall_ns:g} ns of "
                    f"{clock.period_ns:g} ns")
    if port in mode.levels:
        return f"held {'high' if mode.levels[port] else 'low'}"
    for change in mode.changes:
        if change.port == port:
            return f"changed {moment(change)}"
    for read in mode.reads:
        if read.port == port:
            return f"read {moment(read)}"
    return "free" if port in free else "not read"


def timing_figures(folder, corners):
    """Figures of the die's timing run at each corner, each of which it
    must have printed."""
    keys = [f"{mode.name}_{check}_slack_ns" for mode in timing.MODES for check in timing.CHECKS]
    keys += [f"{mode.name}_borrow_ns" for mode in timing.MODES]
    keys += [f"{check}_slack_ns" for check in timing.CHECKS]
    found = {}
    for corner in corners:
        path = Path(folder) / corner.name / "figures.log"
        try:
            values = timing.read_figures(path)
        except TimingError as error:
            raise PageError(str(error)) from None
        missing = [key for key in keys if key not in values]
        if missing:
            raise PageError(f"{path}: no {', '.join(missing)}, so the timing run did not "
                            f"finish")
        found[corner.name] = values
    return found


def misses(corners, found):
    """Negative slacks of each mode and check, with the corners where they occur."""
    result = {}
    for mode in timing.MODES:
        for check in timing.CHECKS:
            names = [corner.name for corner in corners
                     if found[corner.name][f"{mode.name}_{check}_slack_ns"] < 0]
            if names:
                result[mode.name, check] = names
    return result


def where(names, corners):
    if len(names) == len(corners):
        return "every corner"
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + f" and {names[-1]}"


def timing_section(module, corners, found):
    try:
        free = {mode.name: timing.free_inputs(mode, module.inputs) for mode in timing.MODES}
    except TimingError as error:
        raise PageError(str(error)) from None
    pins = module.inputs + module.outputs
    rows = [[port] + [use(mode, port, free[mode.name]) for mode in timing.MODES]
            for port in pins]
    modes = ", ".join(f"{mode.name} ({mode.title})" for mode in timing.MODES[:-1])
    modes += f" and {timing.MODES[-1].name} ({timing.MODES[-1].title})"
    pinned = [f"In {mode.name} mode the run also holds {inner} {'high' if level else 'low'}, "
              f"because {reason}." for mode in timing.MODES
              for inner, (level, reason) in sorted(mode.pinned.items())]

    figure_rows = []
    for mode in timing.MODES:
        for check in timing.CHECKS:
            figure_rows.append([mode.name, CHECK_NAMES[check]]
                               + [f"{found[corner.name][f'{mode.name}_{check}_slack_ns']:.3f}"
                                  for corner in corners])
        figure_rows.append([mode.name, "time borrowed"]
                           + [f"{found[corner.name][f'{mode.name}_borrow_ns']:.3f}"
                              for corner in corners])
    for check in timing.CHECKS:
        figure_rows.append(["every mode", f"worst {CHECK_NAMES[check]}"]
                           + [f"{found[corner.name][f'{check}_slack_ns']:.3f}"
                              for corner in corners])

    missed = misses(corners, found)
    if missed:
        notes = ["A negative slack is a miss. "
                 + " ".join(f"The {CHECK_NAMES[check]} of {mode} mode is negative at "
                            f"{where(names, corners)}."
                            for (mode, check), names in missed.items())]
    else:
        notes = ["No slack is negative at any corner."]
    if ("write", "hold") in missed:
        write = timing.mode_named("write")
        changed = [change.port for change in write.changes]
        clock = write.clocks[0].port
        notes.append(
            f"The write mode changes {', '.join(changed[:-1])} and {changed[-1]} as {clock} "
            f"rises. {clock} reaches the latches and clock gates of the array through the "
            f"write decode, so they close later than {clock} rises at its pin. Section 3 of "
            f"{array.NAME} on {die.NAME} therefore asks a bench to change these inputs only "
            f"{WINDOW_NS:g} ns after {clock} rises.")

    return "\n\n".join([
        title("5 Test modes and timing", "="),
        paragraph(f"The die's timing run times the synchronous test modes {modes}. OpenSTA "
                  f"times the routed die with its SPEF, which OpenROAD extracts with the "
                  f"platform's rules, on the su130 Liberty of each corner. Every input is "
                  f"driven with a {timing.INPUT_SLEW_NS:g} ns transition and every output "
                  f"carries {timing.OUTPUT_LOAD_PF:g} pF."),
        paragraph("The use of each pin in each mode is listed below. A free input is one that "
                  "the mode neither clocks, holds nor changes, and the run fails where a free "
                  "input reaches a timed path."),
        table(["pin"] + [mode.name for mode in timing.MODES], rows),
        *[paragraph(text) for text in pinned],
        paragraph("The figures of the run are listed below in ns. Setup includes recovery and "
                  "clock-gating setup, and hold includes removal and clock-gating hold. A path "
                  "into an open latch borrows time and shows a setup slack of zero, and the "
                  "time borrowed is given for each mode."),
        table(["mode", "figure"] + [corner.name for corner in corners], figure_rows),
        *[paragraph(text) for text in notes],
        paragraph("These are figures of a static timing run at the kit's model corners, and "
                  "they make no promise about silicon.")])


def die_run_section(commit):
    return "\n\n".join([
        title("6 Run", "="),
        paragraph(f"This page was written by ``make bench-pages`` at commit {commit}. Its "
                  f"timing figures come from ``make die-timing`` (``python -m "
                  f"su130.structures.timing --all``) of the same build. ``make bench-check`` "
                  f"writes it again in every CI build and fails where it differs from this "
                  f"page, except in the commit.")])


def die_page(timing_folder, benches, corners, commit):
    module = die_module()
    found = timing_figures(timing_folder, corners)
    rings = [structure for structure in die.SELECT.values() if structure != CHAIN]
    intro = paragraph(
        f"{die.NAME} is the test die of su130. It holds {len(rings)} ring oscillators, "
        f"{CHAIN} and {array.NAME}, with {die.OUTPUT}, {die.CHAIN_OUT} and {pin('scan_out')} "
        f"as its outputs. {die.ENABLE} and the select code enable one ring or the loop of "
        f"{CHAIN} at a time and bring its divided output to {die.OUTPUT}. Every transistor "
        f"on the die is in an su130 cell.")
    parts = [header(die.NAME, f"Bench page of {die.NAME}"), title(die.NAME, "=", over=True),
             intro, die_pins_section(module), supplies_section(corners),
             die_power_up_section(), bring_up_section(),
             timing_section(module, corners, found), die_run_section(commit)]
    return "\n\n\n".join(parts) + "\n"


# ----------------------------------------------------------------------------
# pages
# ----------------------------------------------------------------------------

def corners_of(limits):
    try:
        return read_corners(limits)
    except SimulationError as error:
        raise PageError(str(error)) from None


def ring_page(cell, rings, benches, corners, commit):
    """The bench page of one ring."""
    try:
        ring = read_description(Path(rings) / f"{name(cell)}.toml")
    except RingError as error:
        raise PageError(str(error)) from None
    found, ratios = figures(benches, ring, corners)
    return page(ring, corners, found, ratios, commit)


def committed_commit(path):
    path = Path(path)
    if not path.is_file():
        raise PageError(f"{path}: no committed bench page, run make bench-pages")
    found = RUN_LINE.findall(" ".join(path.read_text().split()))
    if len(found) != 1:
        raise PageError(f"{path}: no single commit in its run section")
    return found[0]


def head():
    run = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if run.returncode != 0:
        raise PageError("git names no commit for the run section")
    return run.stdout.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m su130.structures.bench_page")
    parser.add_argument("folder", help="folder of the pages to write, or to check with --check")
    parser.add_argument("--check", action="store_true",
                        help="hold the committed pages to pages written from this run")
    parser.add_argument("--rings", default="rings")
    parser.add_argument("--chains", default="chains")
    parser.add_argument("--benches", default="build/signoff/su130/spec",
                        help="folder of the sign-off run's ring and chain bench output")
    parser.add_argument("--limits", default="signoff/su130.limits.toml")
    parser.add_argument("--timing", default="build/timing",
                        help="folder of the die's timing run, CORNER/figures.log")
    args = parser.parse_args(argv)
    folder = Path(args.folder)

    try:
        corners = corners_of(args.limits)
        builders = {f"{name(cell)}.rst": partial(ring_page, cell, args.rings)
                    for cell in RINGS}
        builders[f"{CHAIN}.rst"] = partial(chain_page, args.chains)
        builders[f"{array.NAME}.rst"] = partial(array_page, args.timing)
        builders[f"{die.NAME}.rst"] = partial(die_page, args.timing)
        if not args.check:
            commit = head()
            folder.mkdir(parents=True, exist_ok=True)
            for file_name, build in builders.items():
                (folder / file_name).write_text(build(args.benches, corners, commit))
            print(f"{len(builders)} bench pages written to {folder}")
            return 0

        differences = 0
        for file_name, build in builders.items():
            path = folder / file_name
            text = build(args.benches, corners, committed_commit(path))
            if text != path.read_text():
                differences += 1
                sys.stdout.writelines(difflib.unified_diff(
                    path.read_text().splitlines(True), text.splitlines(True),
                    str(path), "rebuilt"))
    except PageError as error:
        print(f"bench_page: {error}", file=sys.stderr)
        return 1
    if differences:
        print(f"{differences} bench pages differ from this run: run make bench-pages and "
              f"commit them")
        return 1
    print(f"{len(builders)} bench pages agree with this run")
    return 0


if __name__ == "__main__":
    sys.exit(main())
