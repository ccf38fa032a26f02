# ----------------------------------------------------------------------------
# test_die_timing.py  OpenSTA timing of the routed test die
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from su130.char.liberty_read import read_liberty
from su130.structures import timing
from su130.structures.timing import (MODES, Result, TimingError, annotation, borrowed, figures,
                                     judge, judge_rows, mode_named, pending_rows, pulse_slack,
                                     read_figures, rounded, sdc, sections, time_mode, worst,
                                     worst_slack)

TYPICAL = Path("build/lib/su130__tt_025C_1v80.lib")
NETLIST = Path(timing.NETLIST)
SPEF    = Path(timing.SPEF)
CASES   = Path("tests/cases/die_timing")


def result(mode, corner, setup=1.0, hold=1.0, pulse=1.0, borrow=0.0):
    return Result(mode, corner, setup, hold, pulse, borrow)


# ----------------------------------------------------------------------------
# constraints
# ----------------------------------------------------------------------------

def test_every_mode_has_its_clock_and_windows():
    for mode in MODES:
        text = sdc(mode)
        for clock in mode.clocks:
            assert f"create_clock -name {clock.port} " in text
        for change in mode.changes:
            assert text.count(f"[get_ports {change.port}]") == 2      # -min and -max


def test_write_inputs_change_as_array_clock_rises():
    text = sdc(mode_named("write"))
    assert "set_input_delay -clock array_clock -min 0 [get_ports array_data]" in text
    assert "-clock_fall" not in text


def test_change_on_a_clock_of_another_mode_fails():
    mode = mode_named("scan")
    bad = replace(mode, changes=(timing.Change("scan_in", "array_clock", "fall", 0, 0),))
    with pytest.raises(TimingError, match="no clock of the mode"):
        sdc(bad)


def test_unknown_mode_fails():
    with pytest.raises(TimingError, match="no test mode 'nokit'"):
        mode_named("nokit")


def test_input_that_the_die_lacks_fails():
    bad = replace(mode_named("scan"), levels={"nokit_pin": 0})
    with pytest.raises(TimingError, match="nokit_pin is no input"):
        timing.free_inputs(bad, timing.input_ports(NETLIST))


# ----------------------------------------------------------------------------
# report readers
# ----------------------------------------------------------------------------

def test_worst_slack_reads_one_line():
    assert worst_slack(["worst slack min -0.337405"], "min") == pytest.approx(-0.337405)


@pytest.mark.parametrize("body, message", [
    ([], "0 worst min slacks"),
    (["worst slack min INF"], "no path was timed"),
    (["worst slack min 0.1", "worst slack min 0.2"], "2 worst min slacks"),
    (["worst slack max 0.1"], "where min was asked"),
    (["worst slack min 0.1", "garbage"], "unparsed line"),
])
def test_bad_worst_slack_fails(body, message):
    with pytest.raises(TimingError, match=message):
        worst_slack(body, "min")


PULSE = ["                                        Required      Actual",
         "Pin                                        Width       Width       Slack",
         "------------------------------------------------------------------------"]


def test_pulse_width_slack_is_the_least():
    rows = ["a/GATE (high)   0.120000   49.9   49.780000 (MET)",
            "b/GATE_N (low)  0.130000   0.1    -0.030000 (VIOLATED)"]
    assert pulse_slack(PULSE + rows) == pytest.approx(-0.03)
    assert pulse_slack(PULSE + rows[::-1]) == pytest.approx(-0.03)


def test_no_pulse_width_check_fails():
    with pytest.raises(TimingError, match="no minimum pulse width check"):
        pulse_slack(PULSE)


def test_garbled_pulse_width_line_fails():
    with pytest.raises(TimingError, match="unparsed line"):
        pulse_slack(PULSE + ["a/GATE (high) 0.12 49.9"])


def test_most_time_borrowed():
    body = ["actual time borrow                      0.0070", "x",
            "actual time borrow                      0.0850"]
    assert borrowed(body) == pytest.approx(0.085)
    assert borrowed(body[::-1]) == pytest.approx(0.085)


def test_no_latch_path_fails():
    with pytest.raises(TimingError, match="no latch path"):
        borrowed(["slack (MET)"])


ANNOTATION = ["Found 1 unannotated drivers.", " tie/LO", "Found 0 partially unannotated drivers."]


def test_unloaded_driver_needs_no_parasitics():
    annotation(ANNOTATION, {"tie/LO": 0})
    annotation(ANNOTATION, {})


def test_loaded_driver_without_parasitics_fails():
    with pytest.raises(TimingError, match="no parasitics for 1 driven nets"):
        annotation(ANNOTATION, {"tie/LO": 2})


def test_partly_annotated_driver_fails():
    body = ["Found 0 unannotated drivers.", "Found 1 partially unannotated drivers.",
            " buffer/X", "  flop/GATE"]
    with pytest.raises(TimingError, match="first buffer/X"):
        annotation(body, {})


@pytest.mark.parametrize("body", [
    ["Found 2 unannotated drivers.", " tie/LO", "Found 0 partially unannotated drivers."],
    ["Found 0 unannotated drivers."],
    ["Found some drivers."],
])
def test_garbled_annotation_fails(body):
    with pytest.raises(TimingError):
        annotation(body, {})


def test_missing_section_fails():
    text = "\n".join(f"== {name}" for name in timing.SECTIONS if name != "pulse")
    with pytest.raises(TimingError, match="lacks the pulse section"):
        sections(text)


# ----------------------------------------------------------------------------
# judge of a whole run, on the sections that OpenSTA would print
# ----------------------------------------------------------------------------

def found_of(mode, registers, unconstrained=(), free=("No paths found.",), inputs=None):
    path = ["Endpoint  Delay  Delay  Slack", "x/D  1.0  2.0  1.0 (MET)"]
    if inputs is None:
        inputs = [line for change in mode.changes for line in [f"-- {change.port}"] + path]
    return {
        "annotation": ["Found 0 unannotated drivers.", "Found 0 partially unannotated drivers."],
        "registers": list(registers),
        "setup": ["worst slack max 0.5"],
        "hold": ["worst slack min 0.2"],
        "pulse": PULSE + ["a/GATE (high) 0.12 49.9 49.78 (MET)"],
        "paths": ["actual time borrow 0.01"],
        "unconstrained": ["Warning: There are 1 unconstrained endpoints."]
                         + [f"  {pin}" for pin in unconstrained],
        "inputs": inputs,
        "outputs": [line for read in mode.reads for line in [f"-- {read.port}"] + path],
        "free": list(free),
    }


CHAIN_STAGES = [f"chain64_stage{index}" for index in range(1, 65)]


def test_whole_run_gives_its_figures():
    mode = mode_named("chain")
    found = judge(mode, "tt", found_of(mode, CHAIN_STAGES), {})
    assert (found.setup_ns, found.hold_ns, found.pulse_ns) == (0.5, 0.2, 49.78)


def test_register_the_mode_does_not_use_fails():
    mode = mode_named("chain")
    with pytest.raises(TimingError, match="reach array8x8_cell3, which the mode does not use"):
        judge(mode, "tt", found_of(mode, CHAIN_STAGES + ["array8x8_cell3"]), {})


def test_register_left_unclocked_fails():
    mode = mode_named("chain")
    with pytest.raises(TimingError, match="reach 63 latches"):
        judge(mode, "tt", found_of(mode, CHAIN_STAGES[1:]), {})


def test_used_endpoint_left_unconstrained_fails():
    mode = mode_named("chain")
    found = found_of(mode, CHAIN_STAGES, unconstrained=["ring_out", "chain64_stage9/D"])
    with pytest.raises(TimingError, match="chain64_stage9/D carries data"):
        judge(mode, "tt", found, {})


def test_read_output_left_unconstrained_fails():
    mode = mode_named("chain")
    with pytest.raises(TimingError, match="chain_out carries data"):
        judge(mode, "tt", found_of(mode, CHAIN_STAGES, unconstrained=["chain_out"]), {})


def test_input_that_reaches_nothing_fails():
    mode = mode_named("chain")
    found = found_of(mode, CHAIN_STAGES, inputs=["-- chain_in", "No paths found."])
    with pytest.raises(TimingError, match="no timed path leaves it"):
        judge(mode, "tt", found, {})


def test_free_input_that_reaches_a_used_latch_fails():
    mode = mode_named("chain")
    free = ["Endpoint  Delay  Delay  Slack", "chain64_stage1/D  1.0  2.0  1.0 (MET)"]
    with pytest.raises(TimingError, match="reaches chain64_stage1/D"):
        judge(mode, "tt", found_of(mode, CHAIN_STAGES, free=free), {})


def test_opensta_warning_fails():
    mode = mode_named("chain")
    found = found_of(mode, CHAIN_STAGES)
    found["setup"].insert(0, "Warning 366: scan.sdc line 9, port 'nokit' not found.")
    with pytest.raises(TimingError, match="port 'nokit' not found"):
        judge(mode, "tt", found, {})


# ----------------------------------------------------------------------------
# worst slacks and rows
# ----------------------------------------------------------------------------

def test_rounding_to_a_picosecond():
    assert rounded(-0.0004) == 0.0 and str(rounded(-0.0004)) == "0.0"
    assert rounded(-0.0006) == -0.001


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_modes_in_either_order(order):
    results = [result("scan", "ff", hold=0.151), result("write", "ff", hold=-0.281),
               result("chain", "ff", hold=25.065)][::order]
    assert worst(results, "hold").mode == "write"
    assert "hold_slack_ns = -0.281" in figures(results)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_corners_in_either_order(order):
    results = [result("scan", "tt", pulse=49.849), result("scan", "ss", pulse=49.665),
               result("scan", "ff", pulse=49.817)][::order]
    assert worst(results, "pulse").corner == "ss"


def test_no_results_have_no_worst():
    with pytest.raises(TimingError):
        worst([], "setup")


def test_slack_just_below_zero_needs_its_row():
    results = [result("scan", "ff", hold=-0.001)]
    (message,) = judge_rows(results, set())
    assert "die_scan_hold is -0.001 ns at ff" in message
    assert judge_rows(results, {"su130:spec:die_scan_hold"}) == []


def test_zero_slack_holds():
    assert judge_rows([result("scan", "tt", setup=0.0), result("scan", "ss", setup=-0.0004)],
                      set()) == []


def test_row_without_a_miss_is_reported():
    (message,) = judge_rows([result("write", "tt")], {"su130:spec:die_write_hold"})
    assert "every corner holds it" in message


def test_pending_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# key reason\nsu130:spec:die_*  tool: the bench\n"
                    "su130:spec:die_write_hold  a miss\nother:row  x\n")
    assert pending_rows(path) == {"su130:spec:die_write_hold"}


def test_pending_row_of_a_timing_not_built_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("timing:die  not built\n")
    with pytest.raises(TimingError, match="listed as not built"):
        pending_rows(path)


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(TimingError, match="no pending list"):
        pending_rows(tmp_path / "pending")


def test_committed_pending_list_matches_the_rows():
    rows = pending_rows("signoff/pending")
    assert rows <= {timing.row(mode.name, check) for mode in MODES for check in timing.CHECKS}


def test_figures_read_back(tmp_path):
    path = tmp_path / "figures.log"
    path.write_text("\n".join(figures([result("scan", "tt", hold=0.217)])) + "\n")
    assert read_figures(path)["scan_hold_slack_ns"] == 0.217


@pytest.mark.parametrize("text, message", [
    ("scan_hold_slack_ns = 0.2\nscan_hold_slack_ns = 0.3\n", "printed twice"),
    ("scan_hold_slack_ns 0.2\n", "unparsed line"),
    ("scan_hold_slack_ns = nan\n", "no path was timed"),
])
def test_bad_figures_fail(tmp_path, text, message):
    path = tmp_path / "figures.log"
    path.write_text(text)
    with pytest.raises(TimingError, match=message):
        read_figures(path)


def test_missing_figures_fail(tmp_path):
    with pytest.raises(TimingError, match="run make die-timing"):
        read_figures(tmp_path / "figures.log")


# ----------------------------------------------------------------------------
# OpenSTA on the routed die
# ----------------------------------------------------------------------------

def run_scan(tmp_path, **changes):
    paths = {"liberty": TYPICAL, "netlist": NETLIST, "spef": SPEF, **changes}
    return time_mode(mode_named("scan"), "tt_025C_1v80", paths["liberty"], paths["netlist"],
                     paths["spef"], tmp_path)


def test_routed_die_times_in_scan_mode(tmp_path):
    found = run_scan(tmp_path)
    assert found.hold_ns > 0 and found.pulse_ns > 0
    assert (tmp_path / "scan.paths.rpt").is_file()


def test_missing_spef_fails(tmp_path):
    with pytest.raises(TimingError, match="no SPEF"):
        run_scan(tmp_path, spef=tmp_path / "su_testdie.spef")


def test_missing_liberty_corner_fails(tmp_path):
    code = timing.main(["--corner", "tt_025C_1v80", "--liberty", str(tmp_path / "{corner}.lib"),
                        "--work", str(tmp_path)])
    assert code == 1


def test_unknown_corner_fails(tmp_path):
    assert timing.main(["--corner", "nokit", "--work", str(tmp_path)]) == 1


def test_spef_net_that_the_netlist_lacks_fails(tmp_path):
    text = SPEF.read_text()
    bad = re.sub(r"^(\*\d+) array8x8_scan_clock3$", r"\1 array8x8_scan_clock33", text, count=1,
                 flags=re.M)
    assert bad != text
    (tmp_path / "bad.spef").write_text(bad)
    with pytest.raises(TimingError, match="array8x8_scan_clock33 not found"):
        run_scan(tmp_path, spef=tmp_path / "bad.spef")


def test_spef_without_a_routed_net_fails(tmp_path):
    # a SPEF of an older route, which lacks a net that the netlist drives
    text = SPEF.read_text()
    number = re.search(r"^(\*\d+) array8x8_scan_clock3$", text, re.M).group(1)
    bad = re.sub(rf"^\*D_NET {re.escape(number)} .*?^\*END\n", "", text, count=1,
                 flags=re.M | re.S)
    assert bad != text
    (tmp_path / "old.spef").write_text(bad)
    with pytest.raises(TimingError, match="no parasitics for 1 driven nets"):
        run_scan(tmp_path, spef=tmp_path / "old.spef")


def test_sdc_with_an_unknown_port_fails(tmp_path):
    mode = replace(mode_named("scan"), reads=(timing.Read("nokit_out", "scan_clock", "fall"),))
    with pytest.raises(TimingError, match="port 'nokit_out' not found"):
        time_mode(mode, "tt_025C_1v80", TYPICAL, NETLIST, SPEF, tmp_path)


def test_free_select_pin_reaches_the_chain_without_its_pin(tmp_path):
    # chain64's input multiplexer is held on chain_in for every code but the
    # loop's; without that, the free select pins reach stage 1
    mode = replace(mode_named("chain"), pinned={})
    with pytest.raises(TimingError, match="reaches chain64_stage1/D"):
        time_mode(mode, "tt_025C_1v80", TYPICAL, NETLIST, SPEF, tmp_path)


def test_missing_opensta_fails(tmp_path):
    with pytest.raises(TimingError, match="not installed"):
        time_mode(mode_named("scan"), "tt_025C_1v80", TYPICAL, NETLIST, SPEF, tmp_path,
                  sta=str(tmp_path / "nokit_sta"))


# ----------------------------------------------------------------------------
# hand sum of the worst scan hold path at tt
# ----------------------------------------------------------------------------

ROW = re.compile(r"^\s*(?:(\S+)\s+)?(\S+)\s+(\S+)\s+(\S+)\s+([\^v])\s+(\S+)\s+\((\S+)\)$")
PORT = re.compile(r"^\s*(?:(\S+)\s+)?(\S+)\s+(\S+)\s+(\S+)\s+([\^v])\s+(\S+)\s+\((in)\)$")


def path_points(text):
    """(pin, cell, edge, slew, delay, load) of each point of the launch and
    capture paths, with the hold time and the slack."""
    launch, capture, hold, slack = [], [], None, None
    current = launch
    for line in text.splitlines():
        match = PORT.match(line) or ROW.match(line)
        if match:
            load, slew, delay, _, edge, pin, cell = match.groups()
            current.append((pin, cell, "rise" if edge == "^" else "fall", float(slew),
                            float(delay), None if load is None else float(load)))
        elif "data arrival time" in line:
            current = capture
        elif "library hold time" in line:
            hold = float(line.split()[0])
        elif "slack (" in line:
            slack = float(line.split()[0])
    return launch, capture, hold, slack


def spef_nets(path):
    """Each net's resistors and node capacitors, nodes named by instance and
    pin, with coupling capacitors grounded at this net's node as OpenSTA
    grounds them."""
    names, nets, net, section, lines = {}, {}, None, None, []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "*NAME_MAP":
            section = "map"
        elif section == "map" and re.match(r"^\*\d+$", words[0]) and len(words) == 2:
            names[words[0]] = words[1]
        elif words[0] == "*D_NET":
            net = names.get(words[1], words[1])
            nets[net] = {"res": [], "cap": {}, "nodes": set()}
        elif words[0] in ("*CONN", "*CAP", "*RES"):
            section = words[0]
        elif words[0] == "*END":
            net = None
        elif net is not None:
            lines.append((net, section, [spef_node(names, word) for word in words[1:-1]],
                          words))

    for net, section, nodes, words in lines:
        if section == "*CONN":
            nets[net]["nodes"].add(spef_node(names, words[1]))
        elif section == "*RES":
            nets[net]["res"].append((nodes[0], nodes[1], float(words[-1])))
            nets[net]["nodes"].update(nodes)
    for net, section, nodes, words in lines:
        if section == "*CAP":
            (own,) = [name for name in nodes if name in nets[net]["nodes"]
                      or name.startswith(f"{net}:")]
            nets[net]["cap"][own] = nets[net]["cap"].get(own, 0.0) + float(words[-1])
    return names, nets


def spef_node(names, word):
    prefix, _, rest = word.partition(":")
    return f"{names.get(prefix, prefix)}:{rest}" if rest else names.get(prefix, prefix)


def node(pin):
    """SPEF node name of a pin (instance/pin) or port."""
    return pin.replace("/", ":")


def elmore(net, source, sink, pin_caps):
    """Elmore delay in ns from the source node to the sink node."""
    edges = {}
    for first, second, ohms in net["res"]:
        edges.setdefault(first, []).append((second, ohms))
        edges.setdefault(second, []).append((first, ohms))
    caps = dict(net["cap"])
    for name, value in pin_caps.items():
        caps[name] = caps.get(name, 0.0) + value
    parent, order, stack = {source: (None, 0.0)}, [], [source]
    while stack:
        here = stack.pop()
        order.append(here)
        for there, ohms in edges.get(here, []):
            if there not in parent:
                parent[there] = (here, ohms)
                stack.append(there)
    downstream = {name: caps.get(name, 0.0) for name in order}
    for name in reversed(order[1:]):
        downstream[parent[name][0]] += downstream[name]
    delay, here = 0.0, sink
    while parent[here][0] is not None:
        delay += parent[here][1] * downstream[here]
        here = parent[here][0]
    return delay * 1e-3                                 # ohm pF to ns


def hand_path(points, library, names, nets, netlist):
    """Each cell arc from the Liberty tables at the reported slew and the
    net's own load, each wire by Elmore, with the slew out of each cell."""
    connections = {}
    for instance, body in re.findall(r"^\s*\w+\s+(\S+)\s*\((.*?)\);", netlist, re.M | re.S):
        for pin, net in re.findall(r"\.(\w+)\(([^()]*)\)", body):
            connections.setdefault(net.strip(), []).append(f"{instance}/{pin}")
    cells = {instance: cell for cell, instance in
             re.findall(r"^\s*(\w+)\s+(\S+)\s*\(", netlist, re.M)}

    def net_of(pin):
        return next(net for net, pins in connections.items() if pin in pins)

    def load(net, edge):
        pins = {}
        for pin in connections[net]:
            instance, port = pin.split("/")
            item = library.cell(cells[instance]).pin(port)
            if item.attribute("direction") == "input":
                pins[node(pin)] = item.number(f"{edge}_capacitance")
        return pins

    delays = []
    for (pin, cell, edge, slew, _, _), (next_pin, next_cell, next_edge, _, _, load_pf) in zip(
            points, points[1:]):
        if cell == "in" or "/" in pin and pin.split("/")[0] != next_pin.split("/")[0]:
            net = pin if cell == "in" else net_of(pin)
            pins = load(net, next_edge)
            delays.append(("wire", elmore(nets[net], node(pin), node(next_pin),
                                          pins)))
            continue
        instance, related = pin.split("/")
        output = next_pin.split("/")[1]
        (arc,) = [item for item in library.cell(next_cell).pin(output).timing(
            related_pin=related)]
        if arc.attribute("timing_sense") == "positive_unate":
            assert next_edge == edge, f"{next_pin} does not follow {pin}"
        net = net_of(next_pin)
        cap = sum(nets[net]["cap"].values()) + sum(load(net, next_edge).values())
        assert cap == pytest.approx(load_pf, rel=0.01), f"load of {next_pin}"
        delays.append(("cell", arc.table(f"cell_{next_edge}").at(slew, cap),
                       arc.table(f"{next_edge}_transition").at(slew, cap)))
    return delays


def test_worst_scan_hold_path_matches_a_hand_sum(tmp_path):
    mode = mode_named("scan")
    constraints = tmp_path / "scan.sdc"
    constraints.write_text(sdc(mode))
    script = tmp_path / "path.tcl"
    script.write_text("\n".join([
        f"read_liberty {TYPICAL.resolve()}", f"read_verilog {NETLIST.resolve()}",
        "link_design su_testdie", f"read_spef {SPEF.resolve()}",
        "sta::set_gated_clk_checks_enabled 1", f"read_sdc {constraints}",
        "report_checks -path_delay min -format full_clock_expanded "
        "-fields {slew cap input_pins} -digits 6", ""]))
    text = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, check=True).stdout
    launch, capture, hold, slack = path_points(text)
    assert launch and capture and hold is not None and slack is not None

    library = read_liberty(TYPICAL)
    names, nets = spef_nets(SPEF)
    netlist = NETLIST.read_text()
    sums = {}
    for name, points in (("launch", launch), ("capture", capture)):
        steps = hand_path(points, library, names, nets, netlist)
        reported = [delay for _, _, _, _, delay, _ in points[1:]]
        for step, value, (pin, _, _, slew, _, _) in zip(steps, reported, points[1:]):
            if step[0] == "cell":
                # each arc within 2 %, which a swapped rise and fall table or a
                # missing arc of any cell on this path exceeds
                assert step[1] == pytest.approx(value, rel=0.02), pin
            else:
                assert step[1] == pytest.approx(value, abs=0.002), pin
        sums[name] = sum(step[1] for step in steps)

    # hold of D rising or falling against the closing GATE edge of the slave
    (data_pin, data_cell, data_edge, data_slew, _, _) = launch[-1]
    (gate_pin, gate_cell, gate_edge, gate_slew, _, _) = capture[-1]
    instance, pin = data_pin.split("/")
    (check,) = library.cell(data_cell).pin(pin).timing(
        related_pin=gate_pin.split("/")[1],
        timing_type={"rise": "hold_rising", "fall": "hold_falling"}[gate_edge])
    hold_hand = check.table(f"{data_edge}_constraint").at(data_slew, gate_slew)
    assert hold_hand == pytest.approx(hold, abs=0.001)

    slack_hand = sums["launch"] - sums["capture"] - hold_hand
    assert slack_hand == pytest.approx(slack, abs=0.003)
