# ----------------------------------------------------------------------------
# timing.py  OpenSTA timing of the routed su_testdie
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from su130.structures import array, chain
from su130.structures.die import NAME

STA        = "sta"
LIBERTY    = "build/lib/su130__{corner}.lib"
NETLIST    = "build/die/su_testdie_routed.v"
SPEF       = "build/die/su_testdie.spef"
CORNERS    = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")

# Inputs are driven with edges a little faster than the 1 ns that the su130
# Liberty tables reach, so that the slew at the first cell stays inside them
# after the wire from the pin. Outputs are timed into the largest load of
# su_clkbuf_4's tables, the cell that drives every output pin.
INPUT_SLEW_NS  = 0.9
OUTPUT_LOAD_PF = 0.48

# OpenSTA keeps times in single precision, so the zero slack of a path that
# borrows into an open latch comes back a few femtoseconds either side of
# zero. Slacks are reported to 1 ps, as its reports print them.
DIGITS     = 3
CHECKS     = ("setup", "hold", "pulse")
SECTIONS   = ("annotation", "registers", "setup", "hold", "pulse", "paths", "unconstrained",
              "inputs", "outputs", "free")

WORST_LINE = re.compile(r"^worst slack (max|min) (\S+)$")
PULSE_LINE = re.compile(r"^(\S+) \((high|low)\)\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)$")
BORROW     = re.compile(r"^actual time borrow\s+(\S+)$")
FOUND      = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")
NO_PATHS   = "No paths found."


class TimingError(Exception):
    pass


# ----------------------------------------------------------------------------
# test modes
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Clock:
    port:      str
    period_ns: float
    rise_ns:   float            # rising edge within the period
    fall_ns:   float


@dataclass(frozen=True)
class Change:
    """An input that the bench changes once a cycle, early_ns to late_ns
    after an edge of a clock."""
    port:     str
    clock:    str
    edge:     str               # "rise" or "fall"
    early_ns: float
    late_ns:  float


@dataclass(frozen=True)
class Read:
    """An output that the bench reads at an edge of a clock."""
    port:  str
    clock: str
    edge:  str


@dataclass(frozen=True)
class Mode:
    name:      str
    title:     str
    clocks:    tuple
    levels:    dict             # input held at 0 or 1
    changes:   tuple
    reads:     tuple
    registers: str              # pattern of the latch and clock-gate instances the mode clocks
    count:     int
    pinned:    dict = field(default_factory=dict)   # inner pin held at 0 or 1, with its reason


BENCH_NS = 1e3 / array.CLOCK_MHZ
HALF_NS  = BENCH_NS / 2

# A scan input is used at the rising edge of scan_clock and changes at the
# falling one. An input of a write is used at the falling edge of
# array_clock and changes here at the rising one, the earliest that a bench
# could change it, where the array page asks for a quarter cycle later.
MODES = (
    Mode("scan", "scan shift and capture",
         clocks=(Clock("scan_clock", BENCH_NS, 0.0, HALF_NS),),
         levels={"ring_enable": 0, "array_write": 0, "array_clock": 1, "array_reset_b": 1,
                 "array_sce": 0},
         changes=(Change("scan_enable", "scan_clock", "fall", 0.0, 0.0),
                  Change("scan_in", "scan_clock", "fall", 0.0, 0.0)),
         reads=(Read("scan_out", "scan_clock", "fall"),),
         registers=r"array8x8_scan\d+_(master|slave)", count=2 * array.SIZE * array.SIZE),
    Mode("write", "array write",
         clocks=(Clock("array_clock", BENCH_NS, 0.0, HALF_NS),),
         levels={"ring_enable": 0, "scan_clock": 0, "array_reset_b": 1},
         changes=tuple(Change(port, "array_clock", "rise", 0.0, 0.0)
                       for port in ("ring_select0", "ring_select1", "ring_select2",
                                    "ring_select3", "array_address4", "array_address5",
                                    "array_data", "array_write", "array_sce")),
         reads=(),
         registers=r"array8x8_cell\d+", count=array.SIZE * array.SIZE),
    Mode("chain", "chain64 shift",
         clocks=(Clock("chain_phase1", chain.STEP_NS, 0.0, chain.PULSE_NS),
                 Clock("chain_phase2", chain.STEP_NS, chain.STEP_NS / 2,
                       chain.STEP_NS / 2 + chain.PULSE_NS)),
         levels={"ring_enable": 0, "array_write": 0, "array_clock": 1, "scan_clock": 0},
         changes=(Change("chain_in", "chain_phase2", "fall", 0.0, 0.0),),
         reads=(Read("chain_out", "chain_phase1", "rise"),),
         registers=r"chain64_stage\d+", count=chain.STAGES,
         pinned={"chain64_input_select/S": (0, "every select code but the loop's holds the "
                                                  "chain's input multiplexer on chain_in")}),
)


def mode_named(name):
    for mode in MODES:
        if mode.name == name:
            return mode
    raise TimingError(f"no test mode {name!r}, the die has {', '.join(m.name for m in MODES)}")


# ----------------------------------------------------------------------------
# constraints
# ----------------------------------------------------------------------------

def edge_flag(edge):
    if edge not in ("rise", "fall"):
        raise TimingError(f"edge {edge!r} is neither rise nor fall")
    return " -clock_fall" if edge == "fall" else ""


def sdc(mode):
    """One SDC of a test mode at the bench clock."""
    clocks = {clock.port for clock in mode.clocks}
    lines = [f"# {NAME} in {mode.title}, written by src/su130/structures/timing.py", "",
             "# bench clocks"]
    for clock in mode.clocks:
        lines.append(f"create_clock -name {clock.port} -period {clock.period_ns:g} "
                     f"-waveform {{{clock.rise_ns:g} {clock.fall_ns:g}}} "
                     f"[get_ports {clock.port}]")
    lines += ["set_propagated_clock [all_clocks]", "", "# inputs held by the mode"]
    for port, level in sorted(mode.levels.items()):
        lines.append(f"set_case_analysis {level} [get_ports {port}]")
    for pin, (level, _) in sorted(mode.pinned.items()):
        lines.append(f"set_case_analysis {level} [get_pins {pin}]")
    lines += ["", "# inputs the bench changes, and outputs it reads"]
    for change in mode.changes:
        if change.clock not in clocks:
            raise TimingError(f"{mode.name}: {change.port} changes on {change.clock}, which is "
                              f"no clock of the mode")
        flag = edge_flag(change.edge)
        lines.append(f"set_input_delay -clock {change.clock}{flag} -min {change.early_ns:g} "
                     f"[get_ports {change.port}]")
        lines.append(f"set_input_delay -clock {change.clock}{flag} -max {change.late_ns:g} "
                     f"[get_ports {change.port}]")
    for read in mode.reads:
        if read.clock not in clocks:
            raise TimingError(f"{mode.name}: {read.port} is read on {read.clock}, which is no "
                              f"clock of the mode")
        lines.append(f"set_output_delay -clock {read.clock}{edge_flag(read.edge)} 0 "
                     f"[get_ports {read.port}]")
    lines += ["", "# bench edges and loads",
              f"set_input_transition {INPUT_SLEW_NS:g} [all_inputs]",
              f"set_load {OUTPUT_LOAD_PF:g} [all_outputs]", ""]
    return "\n".join(lines)


def free_inputs(mode, ports):
    """Die inputs that the mode neither clocks, holds nor changes."""
    used = {clock.port for clock in mode.clocks} | set(mode.levels)
    used |= {change.port for change in mode.changes}
    unknown = sorted(used - set(ports))
    if unknown:
        raise TimingError(f"{mode.name}: {', '.join(unknown)} is no input of {NAME}")
    return [port for port in ports if port not in used]


# ----------------------------------------------------------------------------
# OpenSTA
# ----------------------------------------------------------------------------

def script(mode, liberty, netlist, spef, sdc_path, reports, free):
    """The OpenSTA run of one mode at one corner."""
    gates = " || ".join(f"ref_name == {cell}" for cell in array.GATES)
    lines = [
        f"read_liberty {liberty}",
        f"read_verilog {netlist}",
        f"link_design {NAME}",
        f"read_spef {spef}",
        "sta::set_gated_clk_checks_enabled 1",
        f"read_sdc {sdc_path}",
        "",
        'puts "== annotation"',
        "report_parasitic_annotation -report_unannotated",
        'puts "== registers"',
        "foreach cell [all_registers -cells -clock [all_clocks]] {",
        "    puts [get_full_name $cell]",
        "}",
        "# all_registers leaves out the clock gates",
        f"foreach cell [get_cells -filter {{{gates}}}] {{",
        "    if {[llength [get_property [get_pins [get_full_name $cell]/CLK] clocks]]} {",
        "        puts [get_full_name $cell]",
        "    }",
        "}",
        'puts "== setup"',
        f"report_worst_slack -max -digits {DIGITS + 3}",
        'puts "== hold"',
        f"report_worst_slack -min -digits {DIGITS + 3}",
        'puts "== pulse"',
        f"report_check_types -min_pulse_width -digits {DIGITS + 3}",
        "",
        "# every path, for the run folder",
        f"report_checks -path_delay min_max -group_path_count 100000 -endpoint_path_count 1 "
        f"-fields {{slew cap input_pins}} -digits 4 > {reports}/{mode.name}.paths.rpt",
        f"report_check_types -min_pulse_width -verbose -digits 4 > {reports}/{mode.name}.pulse.rpt",
        'puts "== paths"',
        f"report_checks -path_delay max -group_path_count 100000 -endpoint_path_count 1 "
        f"-digits {DIGITS + 3}",
        'puts "== unconstrained"',
        "check_setup -verbose -unconstrained_endpoints",
        'puts "== inputs"',
    ]
    for change in mode.changes:
        lines += [f'puts "-- {change.port}"',
                  f"report_checks -from [get_ports {change.port}] -path_delay min_max "
                  f"-format end"]
    lines.append('puts "== outputs"')
    for read in mode.reads:
        lines += [f'puts "-- {read.port}"',
                  f"report_checks -to [get_ports {read.port}] -path_delay min_max -format end"]
    lines.append('puts "== free"')
    if free:
        # after every figure, so that these paths never reach them
        period = max(clock.period_ns for clock in mode.clocks)
        lines += [f"create_clock -name free -period {period:g}",
                  f"set_input_delay -clock free 0 [get_ports {{{' '.join(free)}}}]",
                  "report_checks -from [get_clocks free] -path_delay min_max -format end "
                  "-group_path_count 100"]
    lines.append("")
    return "\n".join(lines)


def sections(text):
    """The run's output split at its markers, each of which must be there."""
    found, current = {"prelude": []}, "prelude"
    for line in text.splitlines():
        if line.startswith("== ") and line[3:] in SECTIONS:
            current = line[3:]
            if current in found:
                raise TimingError(f"OpenSTA output holds the {current} section twice")
            found[current] = []
        else:
            found[current].append(line)
    missing = [name for name in SECTIONS if name not in found]
    if missing:
        raise TimingError(f"OpenSTA output lacks the {', '.join(missing)} section")
    return found


def warnings(found):
    """OpenSTA warnings and errors outside the check_setup section, where
    they are its findings."""
    lines = []
    for name, body in found.items():
        if name != "unconstrained":
            lines += [line for line in body if line.startswith(("Warning", "Error"))]
    return lines


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise TimingError(f"{what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TimingError(f"{what} is {text!r}, so no path was timed")
    return value


def worst_slack(body, kind):
    """The one worst slack that report_worst_slack printed."""
    values = []
    for line in body:
        match = WORST_LINE.match(line.strip())
        if match:
            if match.group(1) != kind:
                raise TimingError(f"worst slack {match.group(1)} where {kind} was asked")
            values.append(number(match.group(2), f"worst {kind} slack"))
        elif line.strip():
            raise TimingError(f"unparsed line in the worst {kind} slack: {line!r}")
    if len(values) != 1:
        raise TimingError(f"{len(values)} worst {kind} slacks reported, not one")
    return values[0]


def pulse_slack(body):
    """Worst minimum pulse width slack, from report_check_types."""
    values = []
    for line in body:
        text = line.strip()
        if not text or text.startswith(("Required", "Pin", "---")):
            continue
        match = PULSE_LINE.match(text)
        if not match:
            raise TimingError(f"unparsed line in the pulse width report: {line!r}")
        values.append(number(match.group(5), "pulse width slack"))
    if not values:
        raise TimingError("no minimum pulse width check was reported")
    return min(values)


def borrowed(body):
    """Most time borrowed at any latch, from every setup path."""
    values = [number(match.group(1), "time borrowed") for match in
              (BORROW.match(line.strip()) for line in body) if match]
    if not values:
        raise TimingError("no latch path reported its time borrowing")
    return max(values)


def annotation(body, loads):
    """Drivers without parasitics. A driver whose net has no load has no
    wire to extract, and every other one is an error."""
    counts, pins, current = {}, {"unannotated": [], "partially unannotated": []}, None
    for line in body:
        match = FOUND.match(line.strip())
        if match:
            current = match.group(2)
            counts[current] = int(match.group(1))
        elif line.startswith("  ") and current == "partially unannotated":
            continue                                    # a load of the driver above
        elif line.startswith(" ") and current is not None and line.strip():
            pins[current].append(line.strip())
        elif line.strip():
            raise TimingError(f"unparsed line in the parasitic annotation: {line!r}")
    if set(counts) != set(pins):
        raise TimingError("OpenSTA reported no parasitic annotation counts")
    for kind, count in counts.items():
        if count != len(pins[kind]):
            raise TimingError(f"{count} {kind} drivers counted but {len(pins[kind])} listed")
    bad = [pin for pin in pins["unannotated"] if loads.get(pin, 0) > 0]
    bad += pins["partially unannotated"]
    if bad:
        raise TimingError(f"the SPEF holds no parasitics for {len(bad)} driven nets (first "
                          f"{bad[0]}), so it is not the routed die's own")


def listed(body):
    return [line.strip() for line in body if line.strip()]


def unconstrained(body):
    """Pins that check_setup lists as unconstrained endpoints."""
    pins = []
    for line in body:
        if line.startswith("Warning") and "unconstrained endpoints" in line:
            continue
        if line.startswith("  ") and line.strip():
            pins.append(line.strip())
        elif line.strip():
            raise TimingError(f"unparsed line from check_setup: {line!r}")
    return pins


def path_blocks(body):
    """Reports of -format end split at each port's marker."""
    blocks, current = {}, None
    for line in body:
        if line.startswith("-- "):
            current = line[3:].strip()
            blocks[current] = []
        elif current is not None:
            blocks[current].append(line)
    return blocks


def has_paths(lines):
    text = "\n".join(lines)
    if NO_PATHS in text:
        return False
    if not re.search(r"\(MET\)|\(VIOLATED\)", text):
        raise TimingError(f"unreadable path report: {text.strip()[:120]!r}")
    return True


@dataclass(frozen=True)
class Result:
    mode:      str
    corner:    str
    setup_ns:  float
    hold_ns:   float
    pulse_ns:  float
    borrow_ns: float

    def slack(self, check):
        return {"setup": self.setup_ns, "hold": self.hold_ns, "pulse": self.pulse_ns}[check]


def judge(mode, corner, found, loads):
    """Figures of one run, after every check that the run is whole."""
    messages = warnings(found)
    if messages:
        raise TimingError(f"OpenSTA: {messages[0]}")
    annotation(found["annotation"], loads)

    clocked = listed(found["registers"])
    pattern = re.compile(mode.registers + r"$")
    strays = [name for name in clocked if not pattern.match(name)]
    if strays:
        raise TimingError(f"{mode.name}: the bench clocks reach {strays[0]}, which the mode "
                          f"does not use")
    if len(clocked) != mode.count:
        raise TimingError(f"{mode.name}: the bench clocks reach {len(clocked)} latches and "
                          f"clock gates, not the mode's {mode.count}")

    used = set(clocked) | {read.port for read in mode.reads}
    open_ends = [pin for pin in unconstrained(found["unconstrained"])
                 if pin.split("/")[0] in used]
    if open_ends:
        raise TimingError(f"{mode.name}: {open_ends[0]} carries data in this mode but OpenSTA "
                          f"left it unconstrained")

    for name, ports in (("inputs", [change.port for change in mode.changes]),
                        ("outputs", [read.port for read in mode.reads])):
        blocks = path_blocks(found[name])
        for port in ports:
            if port not in blocks:
                raise TimingError(f"{mode.name}: no path report for {port}")
            if not has_paths(blocks[port]):
                raise TimingError(f"{mode.name}: {port} changes or is read in this mode, but "
                                  f"no timed path {'leaves' if name == 'inputs' else 'reaches'} "
                                  f"it")
    free = [line for line in found["free"] if line.strip()]
    if free and has_paths(free):
        rows = [line.split()[0] for line in free if re.search(r"\((MET|VIOLATED)\)", line)]
        raise TimingError(f"{mode.name}: an input that the mode leaves free reaches {rows[0]}, "
                          f"so the mode must hold or time it")

    return Result(mode.name, corner,
                  worst_slack(found["setup"], "max"), worst_slack(found["hold"], "min"),
                  pulse_slack(found["pulse"]), borrowed(found["paths"]))


def input_ports(netlist):
    """Input ports of the die, in netlist order."""
    text = Path(netlist).read_text()
    ports = re.findall(r"^\s*input\s+(\w+)\s*;", text, re.M)
    if not ports:
        raise TimingError(f"{netlist}: no input port of {NAME}")
    return ports


def fanout(netlist):
    """Load pins of each driver pin, from the netlist's connections."""
    text = Path(netlist).read_text()
    nets = {}
    for instance, body in re.findall(r"^\s*\w+\s+(\S+)\s*\((.*?)\);", text, re.M | re.S):
        for pin, net in re.findall(r"\.(\w+)\(([^()]*)\)", body):
            nets.setdefault(net.strip(), []).append(f"{instance}/{pin}")
    loads = {}
    for pins in nets.values():
        for pin in pins:
            loads[pin] = len(pins) - 1
    return loads


def time_mode(mode, corner, liberty, netlist, spef, folder, sta=STA):
    """One mode at one corner, timed by OpenSTA in the folder."""
    for path, what in ((liberty, f"Liberty of {corner}"), (netlist, "routed netlist"),
                       (spef, "SPEF")):
        if not Path(path).is_file():
            raise TimingError(f"{path}: no {what}, so {NAME} cannot be timed at {corner}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    constraints = folder / f"{mode.name}.sdc"
    constraints.write_text(sdc(mode))
    tcl = folder / f"{mode.name}.tcl"
    tcl.write_text(script(mode, Path(liberty).resolve(), Path(netlist).resolve(),
                          Path(spef).resolve(), constraints.resolve(), folder.resolve(),
                          free_inputs(mode, input_ports(netlist))))
    try:
        run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(tcl.resolve())],
                             cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise TimingError(f"OpenSTA ({sta}) is not installed or not on PATH") from None
    log = folder / f"{mode.name}.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        said = [line for line in (run.stdout + run.stderr).splitlines()
                if line.startswith(("Warning", "Error"))]
        detail = f" ({said[0]})" if said else ""
        raise TimingError(f"{mode.name} at {corner}: OpenSTA exited {run.returncode}{detail}, "
                          f"see {log}")
    errors = [line for line in run.stderr.splitlines() if line.strip()]
    if errors:
        raise TimingError(f"{mode.name} at {corner}: OpenSTA: {errors[0]}, see {log}")
    try:
        return judge(mode, corner, sections(run.stdout), fanout(netlist))
    except TimingError as error:
        raise TimingError(f"{mode.name} at {corner}: {error}, see {log}") from None


# ----------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------

def rounded(value):
    """A slack to 1 ps, with no negative zero."""
    value = round(value, DIGITS)
    return 0.0 if value == 0 else value


def worst(results, check):
    """The result with the least slack of a check."""
    if not results:
        raise TimingError(f"no result to take the worst {check} slack of")
    return min(results, key=lambda result: result.slack(check))


def figures(results):
    """The lines that the bench prints at one corner: each mode's slacks and
    time borrowed, then the worst of each check over the modes."""
    lines = []
    for result in results:
        for check in CHECKS:
            lines.append(f"{result.mode}_{check}_slack_ns = {rounded(result.slack(check)):.3f}")
        lines.append(f"{result.mode}_borrow_ns = {rounded(result.borrow_ns):.3f}")
    for check in CHECKS:
        lines.append(f"{check}_slack_ns = {rounded(worst(results, check).slack(check)):.3f}")
    return lines


def read_figures(path):
    """Figures that one corner's run printed, as the bench page reads them."""
    path = Path(path)
    if not path.is_file():
        raise TimingError(f"{path}: no timing figures; run make die-timing first")
    found = {}
    for index, line in enumerate(path.read_text().splitlines(), 1):
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if not match:
            raise TimingError(f"{path}:{index}: unparsed line {line.strip()!r}")
        if match.group(1) in found:
            raise TimingError(f"{path}:{index}: {match.group(1)} printed twice")
        found[match.group(1)] = number(match.group(2), f"{path}:{index}: {match.group(1)}")
    return found


# ----------------------------------------------------------------------------
# rows of the specification
# ----------------------------------------------------------------------------

def row(mode, check):
    """Key of a specification row in signoff/pending."""
    return f"su130:spec:die_{mode}_{check}"


def pending_rows(path):
    """Rows of the die's timing that signoff/pending lists one by one, as a
    miss of the design. A row with a wildcard stands for the tool and
    excuses no slack."""
    path = Path(path)
    if not path.is_file():
        raise TimingError(f"{path}: no pending list")
    listed = set()
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key = line.split()[0]
        if key.startswith("su130:spec:die_") and "*" not in key:
            listed.add(key)
        elif key == "timing:die":
            raise TimingError(f"{path}: timing:die is listed as not built, but the timing runs")
    return listed


def judge_rows(results, listed):
    """Messages for a negative slack without a row of its own in the pending
    list, and for such a row under which every slack holds."""
    missed = {}
    for result in results:
        for check in CHECKS:
            value = rounded(result.slack(check))
            if value < 0:
                missed.setdefault(row(result.mode, check), []).append(
                    f"{value:.3f} ns at {result.corner}")
    messages = [f"{key[len('su130:spec:'):]} is {', '.join(found)}, below 0, and "
                f"signoff/pending has no {key} row" for key, found in sorted(missed.items())
                if key not in listed]
    messages += [f"signoff/pending lists {key}, but every corner holds it"
                 for key in sorted(listed - set(missed))]
    return messages


def table(results):
    """Worst slack of each mode and check at each corner, in ns."""
    corners = list(dict.fromkeys(result.corner for result in results))
    lines = ["| mode | check | " + " | ".join(corners) + " |",
             "|---|---|" + "---|" * len(corners)]
    for mode in dict.fromkeys(result.mode for result in results):
        for check in CHECKS + ("borrow",):
            cells = []
            for corner in corners:
                (result,) = [item for item in results
                             if item.mode == mode and item.corner == corner]
                value = result.borrow_ns if check == "borrow" else result.slack(check)
                cells.append(f"{rounded(value):.3f}")
            name = "time borrowed" if check == "borrow" else f"{check} slack"
            lines.append(f"| {mode} | {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# command
# ----------------------------------------------------------------------------

def run_corner(corner, modes, args, work):
    liberty = args.liberty.format(corner=corner)
    return [time_mode(mode_named(name), corner, liberty, args.netlist, args.spef, work,
                      args.sta) for name in modes]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m su130.structures.timing")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"),
                        help="corner of the Liberty, by default $SIGNOFF_CORNER")
    parser.add_argument("--all", action="store_true",
                        help="every corner, judged against the pending list")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--modes", default=",".join(mode.name for mode in MODES))
    parser.add_argument("--liberty", default=LIBERTY, help="Liberty path with {corner}")
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--spef", default=SPEF)
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder, by default $SIGNOFF_DIR or build/timing")
    parser.add_argument("--sta", default=STA)
    parser.add_argument("--sdc", metavar="MODE", help="print the SDC of one mode and stop")
    args = parser.parse_args(argv)
    modes = args.modes.split(",")

    try:
        if args.sdc:
            print(sdc(mode_named(args.sdc)), end="")
            return 0
        if not args.all:
            if not args.corner:
                raise TimingError("no corner given, and SIGNOFF_CORNER is not set")
            if args.corner not in CORNERS:
                raise TimingError(f"corner {args.corner!r} is none of {', '.join(CORNERS)}")
            work = Path(args.work or Path("build/timing") / args.corner)
            print("\n".join(figures(run_corner(args.corner, modes, args, work))))
            return 0

        listed = pending_rows(args.pending)
        work = Path(args.work or "build/timing")
        results = []
        for corner in CORNERS:
            found = run_corner(corner, modes, args, work / corner)
            (work / corner / "figures.log").write_text("\n".join(figures(found)) + "\n")
            results += found
    except TimingError as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1

    text = table(results)
    (work / "table.md").write_text(text)
    print(text, end="")
    messages = judge_rows(results, listed)
    for message in messages:
        print(f"timing: {message}", file=sys.stderr)
    return 1 if messages else 0


if __name__ == "__main__":
    sys.exit(main())
