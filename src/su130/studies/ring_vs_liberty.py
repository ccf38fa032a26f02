# ----------------------------------------------------------------------------
# ring_vs_liberty.py  Ring periods beside their Liberty arc sums
# ----------------------------------------------------------------------------

import argparse
import json
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from su130.structures.ring import (ENABLE, RINGS, ROLES, RingError, module, name,
                                   read_description, verilog, wires)
from su130.structures.ring_bench import BenchError, by_start, read_output

CORNERS   = ("tt_025C_1v80", "ss_100C_1v60")
LIMIT_PCT = 10.0
STA       = "sta"
PENDING   = "study:ring_vs_liberty"

# The loop is opened at D to Q of the enable stage. Its two delays come from
# OpenSTA's delay calculator, and the rest of the loop is one path from the
# enable stage's Q back to its D.
OPENED    = ROLES[ENABLE][:2]
SECTIONS  = ("rise", "fall", "dcalc")

CELL_GROUP = re.compile(r'^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)', re.M)
DCALC_ARC  = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$")
DCALC_TIME = re.compile(r"^Delay = (\S+)$")


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class LoopSum:
    rise_ns:        float       # path from the enable stage's Q rising
    fall_ns:        float       # the same, Q falling
    opened_rise_ns: float       # enable stage D to Q, both rising
    opened_fall_ns: float

    @property
    def total_ns(self):
        return self.rise_ns + self.fall_ns + self.opened_rise_ns + self.opened_fall_ns


@dataclass(frozen=True)
class Result:
    ring:      str
    corner:    str
    period_ns: float
    start:     str              # the bench's start state, or "" for a single run
    liberty:   LoopSum

    @property
    def difference_pct(self):
        return difference(self.period_ns, self.liberty.total_ns)

    @property
    def met(self):
        return within(self.period_ns, self.liberty.total_ns)


# ----------------------------------------------------------------------------
# judge
# ----------------------------------------------------------------------------

def difference(period_ns, sum_ns):
    """Liberty sum less the extracted period, in percent of the period."""
    if not all(math.isfinite(value) and value > 0 for value in (period_ns, sum_ns)):
        raise StudyError(f"no comparison of a {period_ns!r} ns period with a {sum_ns!r} ns sum")
    return 100.0 * (sum_ns - period_ns) / period_ns


def within(period_ns, sum_ns):
    return abs(difference(period_ns, sum_ns)) <= LIMIT_PCT


def worst(periods, sum_ns):
    """The bench period, of those of each start state, that lies furthest
    from the Liberty sum, as (start, period)."""
    if not periods:
        raise StudyError("no bench period to compare")
    return max(sorted(periods.items()), key=lambda item: abs(difference(item[1], sum_ns)))


# ----------------------------------------------------------------------------
# bench periods
# ----------------------------------------------------------------------------

def bench_periods(folder, ring, corner):
    """Periods printed by the ring's sign-off bench at the corner, by start
    state ("" for a ring run once)."""
    try:
        periods = by_start(read_output(folder, ring, corner), "period_ns")
    except BenchError as error:
        raise StudyError(str(error)) from None
    if not periods:
        raise StudyError(f"{Path(folder) / ring / corner}: no period, so {ring} did not "
                         f"oscillate at {corner}")
    for start, value in periods.items():
        if not value > 0:
            raise StudyError(f"{ring} at {corner}: {start or 'the'} period {value!r} ns is not "
                             f"positive")
    return periods


# ----------------------------------------------------------------------------
# OpenSTA
# ----------------------------------------------------------------------------

def liberty_cells(liberty):
    path = Path(liberty)
    if not path.is_file():
        raise StudyError(f"{path}: no Liberty")
    return set(CELL_GROUP.findall(path.read_text()))


def loop_pins(ring):
    """Pins of the path from the enable stage's Q round to its D."""
    count = len(ring.stages)
    pins = [f"stage0/{OPENED[1]}"]
    for index in range(1, count):
        through, output, _ = ROLES[ring.stages[index].cell]
        pins += [f"stage{index}/{through}", f"stage{index}/{output}"]
    pins.append(f"stage0/{OPENED[0]}")
    return pins


def script(ring, liberty, netlist):
    start, end = loop_pins(ring)[0], loop_pins(ring)[-1]
    lines = [
        f"read_liberty {liberty}",
        f"read_verilog {netlist}",
        f"link_design {ring.name}",
        "set_case_analysis 1 [get_ports enable]",
        "",
        "# routed wire of every net, in pF",
    ]
    for net, wire_ff in wires(ring).items():
        lines.append(f"set_load {wire_ff / 1000:.6f} [get_nets {net}]")
    lines += [
        "",
        "# loop opened at the enable stage, its Q a clocked startpoint",
        f"set_disable_timing -from {OPENED[0]} -to {OPENED[1]} [get_cells stage0]",
        "create_clock -name loop -period 1000",
        f"set_input_delay -clock loop 0 [get_pins {start}]",
        "",
    ]
    for edge in ("rise", "fall"):
        lines += [
            f'puts "== {edge}"',
            f"report_checks -unconstrained -{edge}_from [get_pins {start}] "
            f"-to [get_pins {end}] -format json -digits 6",
        ]
    lines += [
        'puts "== dcalc"',
        f"report_dcalc -from stage0/{OPENED[0]} -to stage0/{OPENED[1]} -digits 6",
        "",
    ]
    return "\n".join(lines)


def sections(text):
    """Output of the script split at its markers."""
    found, current = {}, None
    for line in text.splitlines():
        if line.startswith("== ") and line[3:] in SECTIONS:
            current = line[3:]
            found[current] = []
        elif current is not None:
            found[current].append(line)
    missing = [key for key in SECTIONS if key not in found]
    if missing:
        raise StudyError(f"OpenSTA output lacks the {', '.join(missing)} section")
    return {key: "\n".join(lines) for key, lines in found.items()}


def path_time(ring, text, edge):
    """Arrival in ns at the enable stage's D of the path that leaves its Q
    on the edge, held to the loop's pins in order."""
    no_loop = StudyError(f"{ring.name}: no {edge} path from stage0/Q round to stage0/D, so "
                         f"its netlist holds no loop through the enable stage")
    if "No paths found" in text:
        raise no_loop
    try:
        checks = json.loads(text)["checks"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise StudyError(f"{ring.name}: unreadable OpenSTA path report ({error})") from None
    if not isinstance(checks, list):
        raise StudyError(f"{ring.name}: unreadable OpenSTA path report (checks is not a list)")
    if not checks:
        raise no_loop
    if len(checks) != 1:
        raise StudyError(f"{ring.name}: {len(checks)} paths reported for the {edge} edge, not one")
    points = checks[0].get("source_path")
    if not isinstance(points, list) or not points:
        raise StudyError(f"{ring.name}: the {edge} path has no points")
    pins = [point.get("pin") for point in points]
    expected = loop_pins(ring)
    if pins != expected:
        skipped = [pin for pin in expected if pin not in pins]
        raise StudyError(f"{ring.name}: the {edge} path passes {pins}, not every loop pin in "
                         f"order (missing {skipped})")
    arrival = points[-1].get("arrival")
    if isinstance(arrival, bool) or not isinstance(arrival, (int, float)) \
            or not math.isfinite(arrival) or arrival <= 0:
        raise StudyError(f"{ring.name}: the {edge} path has no arrival at {pins[-1]}")
    return arrival * 1e9


def opened_delays(ring, text):
    """Delays of the opened arc, by output edge, from report_dcalc."""
    delays, arc = {}, None
    for line in text.splitlines():
        line = line.strip()
        match = DCALC_ARC.match(line)
        if match:
            arc = (match.group(1), match.group(2), match.group(3), match.group(4))
            continue
        match = DCALC_TIME.match(line)
        if match and arc is not None:
            if arc[0] != OPENED[0] or arc[2] != OPENED[1] or arc[1] != arc[3]:
                raise StudyError(f"{ring.name}: unexpected opened arc {arc}")
            try:
                value = float(match.group(1))
            except ValueError:
                raise StudyError(f"{ring.name}: delay {match.group(1)!r} is not a number") \
                    from None
            edge = "rise" if arc[3] == "^" else "fall"
            if edge in delays:
                raise StudyError(f"{ring.name}: two {edge} delays for the opened arc")
            delays[edge] = value
            arc = None
    missing = [edge for edge in ("rise", "fall") if edge not in delays]
    if missing:
        raise StudyError(f"{ring.name}: no {' or '.join(missing)} delay of stage0 "
                         f"{OPENED[0]} to {OPENED[1]} in report_dcalc")
    return delays


def time_loop(ring, liberty, folder, sta=STA, netlist=None):
    """Liberty arc sum around the ring's loop, timed by OpenSTA on the
    ring's own netlist (or the one given) in the folder."""
    cells = liberty_cells(liberty)
    missing = sorted({instance.cell for instance in module(ring).instances} - cells)
    if missing:
        raise StudyError(f"{liberty}: no cell {', '.join(missing)}, so {ring.name} cannot be "
                         f"timed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist_path = folder / f"{ring.name}.v"
    try:
        netlist_path.write_text(verilog(ring) if netlist is None else netlist)
    except RingError as error:
        raise StudyError(str(error)) from None
    tcl = folder / "loop.tcl"
    tcl.write_text(script(ring, Path(liberty).resolve(), netlist_path.resolve()))
    try:
        run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(tcl.resolve())],
                             cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise StudyError(f"OpenSTA ({sta}) is not installed or not on PATH") from None
    (folder / "sta.log").write_text(run.stdout + run.stderr)
    errors = [line for line in (run.stdout + run.stderr).splitlines()
              if line.startswith(("Error", "Warning"))]
    if run.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit {run.returncode}"
        raise StudyError(f"{ring.name}: OpenSTA failed ({detail}), see {folder / 'sta.log'}")

    found = sections(run.stdout)
    opened = opened_delays(ring, found["dcalc"])
    return LoopSum(path_time(ring, found["rise"], "rise"), path_time(ring, found["fall"], "fall"),
                   opened["rise"], opened["fall"])


# ----------------------------------------------------------------------------
# pending list
# ----------------------------------------------------------------------------

def pending_rings(path):
    """Rings that signoff/pending lists as missing the 10 % agreement."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no pending list")
    listed = set()
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key = line.split()[0]
        if key.startswith(PENDING + ":"):
            listed.add(key[len(PENDING) + 1:])
        elif key == PENDING:
            raise StudyError(f"{path}: {PENDING} is listed as not built, but the study runs")
    return listed


def check_pending(results, listed):
    """Messages for a miss without a pending row and a row without a miss."""
    missed = {result.ring for result in results if not result.met}
    messages = [f"{ring} misses {LIMIT_PCT:g} % but signoff/pending has no {PENDING}:{ring} row"
                for ring in sorted(missed - listed)]
    messages += [f"signoff/pending lists {PENDING}:{ring}, but {ring} agrees within "
                 f"{LIMIT_PCT:g} % at every corner" for ring in sorted(listed - missed)]
    return messages


# ----------------------------------------------------------------------------
# report
# ----------------------------------------------------------------------------

def table(results):
    lines = ["| ring | corner | extracted period (ns) | Liberty sum (ns) | difference | "
             f"within {LIMIT_PCT:g} % |", "|---|---|---|---|---|---|"]
    for result in results:
        start = f" ({result.start})" if result.start else ""
        lines.append(f"| {result.ring} | {result.corner} | {result.period_ns:.3f}{start} | "
                     f"{result.liberty.total_ns:.3f} | {result.difference_pct:+.1f} % | "
                     f"{'yes' if result.met else 'no'} |")
    return "\n".join(lines) + "\n"


def study(rings, liberties, benches, work, sta=STA):
    results = []
    for cell in RINGS:
        ring = read_description(Path(rings) / f"{name(cell)}.toml")
        for corner in CORNERS:
            liberty = Path(liberties) / f"su130__{corner}.lib"
            loop = time_loop(ring, liberty, Path(work) / ring.name / corner, sta)
            start, period = worst(bench_periods(benches, ring.name, corner), loop.total_ns)
            results.append(Result(ring.name, corner, period, start, loop))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m su130.studies.ring_vs_liberty")
    parser.add_argument("--rings", default="rings")
    parser.add_argument("--liberty", default="build/lib")
    parser.add_argument("--benches", default="build/signoff/su130/spec",
                        help="folder of the sign-off run's ring bench output")
    parser.add_argument("--work", default="build/studies/ring_vs_liberty")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--sta", default=STA)
    args = parser.parse_args(argv)

    try:
        listed = pending_rings(args.pending)
        results = study(args.rings, args.liberty, args.benches, args.work, args.sta)
    except (StudyError, RingError) as error:
        print(f"ring_vs_liberty: {error}", file=sys.stderr)
        return 1

    text = table(results)
    Path(args.work).mkdir(parents=True, exist_ok=True)
    (Path(args.work) / "table.md").write_text(text)
    print(text, end="")
    misses = sum(not result.met for result in results)
    print(f"{misses} of {len(results)} ring and corner pairs differ by more than {LIMIT_PCT:g} %")

    messages = check_pending(results, listed)
    for message in messages:
        print(f"ring_vs_liberty: {message}", file=sys.stderr)
    return 1 if messages else 0


if __name__ == "__main__":
    sys.exit(main())
