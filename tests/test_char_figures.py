# ----------------------------------------------------------------------------
# test_char_figures.py  Liberty figures against hand values and ngspice
# ----------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from su130.char.liberty_read import bilinear, read_liberty
from su130.char.run import ConstraintBench
from su130.char.bench import Bench
from su130.char.cells import cell
from su130.char.spice import MODELS, Corner, read_devices

TYPICAL   = Path("lib/su130__tt_025C_1v80.lib")
EXTRACTED = Path("build/extracted")
TT        = Corner("tt_025C_1v80", "tt", 1.8, 25)
VDD       = 1.8

SLEW_NS   = 0.1
LOAD_INVS = 4

# every second deck runs with the kit's ngspice start-up lines
pytestmark = pytest.mark.usefixtures("kit_start")


@pytest.fixture(scope="module")
def library():
    return read_liberty(TYPICAL)


def netlist(name):
    path = EXTRACTED / f"{name}.spice"
    assert path.is_file(), f"{path} is missing: run make extract first"
    return path


def timing(library, cell_name, output, related):
    groups = library.cell(cell_name).pin(output).timing(related_pin=related)
    assert len(groups) == 1
    return groups[0]


# ----------------------------------------------------------------------------
# Verilog delay at the stated point
# ----------------------------------------------------------------------------

def test_specify_delay_is_the_table_at_the_stated_point(library):
    load = LOAD_INVS * library.cell("su_inv_1").pin("A").number("capacitance")
    arc = timing(library, "su_inv_1", "Y", "A")
    rise = bilinear(arc.table("cell_rise"), SLEW_NS, load)
    fall = bilinear(arc.table("cell_fall"), SLEW_NS, load)
    assert abs(rise - fall) > 0.1 * max(rise, fall), "case cannot tell rise from fall"

    text = Path("verilog/su_inv_1.v").read_text()
    match = re.search(r"\(A -=> Y\)\s*=\s*\(([-\d.]+),\s*([-\d.]+)\)", text)
    assert match, "no A to Y path in the model"
    assert float(match.group(1)) == pytest.approx(rise, rel=2e-3)
    assert float(match.group(2)) == pytest.approx(fall, rel=2e-3)


# ----------------------------------------------------------------------------
# off-grid table point against a second ngspice run
# ----------------------------------------------------------------------------

OFF_SLEW_NS = 0.07
OFF_LOAD_PF = 0.006

SECOND_RUN = """* su_inv_1 off-grid delay, second run
.lib {models} tt
.include {netlist}
.temp 25
.option method=gear reltol=1e-4
vdd vdd 0 1.8
va a 0 pwl(0 0 {rise0} 0 {rise1} 1.8 {fall0} 1.8 {fall1} 0)
x1 a 0 0 vdd vdd y su_inv_1
cy y 0 {load}
.tran 0.5p 6n
.meas tran fall_delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
.meas tran rise_delay trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
.end
"""


def test_off_grid_point_against_second_run(library, tmp_path):
    ramp = OFF_SLEW_NS / 0.6
    deck = SECOND_RUN.format(models=MODELS, netlist=netlist("su_inv_1").resolve(),
                             rise0="1n", rise1=f"{1 + ramp}n", fall0="3n", fall1=f"{3 + ramp}n",
                             load=f"{OFF_LOAD_PF}p")
    (tmp_path / "second.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "second.sp"], cwd=tmp_path, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    measured = {}
    for name in ("rise_delay", "fall_delay"):
        match = re.search(rf"^{name}\s*=\s*([-\d.e+]+)", result.stdout, re.M)
        assert match, f"ngspice printed no {name}"
        measured[name] = float(match.group(1)) * 1e9

    arc = timing(library, "su_inv_1", "Y", "A")
    table = {"rise_delay": bilinear(arc.table("cell_rise"), OFF_SLEW_NS, OFF_LOAD_PF),
             "fall_delay": bilinear(arc.table("cell_fall"), OFF_SLEW_NS, OFF_LOAD_PF)}
    assert abs(measured["rise_delay"] - measured["fall_delay"]) > 0.15 * measured["rise_delay"]
    for name in measured:
        assert table[name] == pytest.approx(measured[name], rel=0.05), name


# ----------------------------------------------------------------------------
# leakage against an operating point
# ----------------------------------------------------------------------------

LEAK_RUN = """* su_inv_1 leakage, operating point
.lib {models} tt
.include {netlist}
.temp 25
.option gmin=1e-15
vdd vdd 0 1.8
va a 0 {level}
x1 a 0 0 vdd vdd y su_inv_1
.control
op
print i(vdd)
.endc
.end
"""


def test_leakage_against_operating_point(library, tmp_path):
    states = {group.attribute("when"): group.number("value")
              for group in library.cell("su_inv_1").children("leakage_power")}
    for when, level in (("!A", 0), ("A", 1.8)):
        (tmp_path / "leak.sp").write_text(LEAK_RUN.format(
            models=MODELS, netlist=netlist("su_inv_1").resolve(), level=level))
        result = subprocess.run(["ngspice", "-b", "leak.sp"], cwd=tmp_path, capture_output=True,
                                text=True)
        assert result.returncode == 0, result.stdout[-2000:]
        match = re.search(r"^i\(vdd\)\s*=\s*([-\d.e+]+)", result.stdout, re.M)
        assert match, "ngspice printed no supply current"
        watts = -float(match.group(1)) * VDD
        assert states[when] * 1e-9 == pytest.approx(watts, rel=0.02), when
    assert states["A"] > 10 * states["!A"], "case cannot tell the two states apart"


# ----------------------------------------------------------------------------
# switching energy against a hand C V^2
# ----------------------------------------------------------------------------

# Junction and overlap capacitance of the kit's combined models at tt, from
# the nfet_01v8 and pfet_01v8 cards and the tt parameters (zero bias).
JUNCTION = {
    "nfet": {"area": 1.35e-3, "side": 3.6735e-11, "gate_side": 2.3823e-10, "overlap": 2.4491e-10},
    "pfet": {"area": 7.408e-4 * (7.408e-4 / 7.3802e-4), "side": 9.8889e-11 * (7.408e-4 / 7.3802e-4),
             "gate_side": 2.3916e-10 * (7.408e-4 / 7.3802e-4), "overlap": 5.2489e-11},
}


def hand_output_capacitance(path, output, data):
    """Wiring, drain junction and twice the gate overlap on the output."""
    wiring = miller = 0.0
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("C") and output in words[1:3]:
            value = float(words[3])
            if data in words[1:3]:
                miller += value
            else:
                wiring += value
    junction = overlap = 0.0
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not words[0].startswith("X") or words[1] != output:
            continue
        params = dict(word.split("=") for word in words[6:])
        kind = "pfet" if "pfet" in words[5] else "nfet"
        card = JUNCTION[kind]
        width = float(params["w"]) * 1e-6
        area = float(params["ad"]) * 1e-12
        perimeter = float(params["pd"]) * 1e-6
        junction += area * card["area"] + (perimeter - width) * card["side"] + width * card["gate_side"]
        overlap += width * card["overlap"]
    return wiring + junction + 2 * (miller + overlap)


def test_switching_energy_against_hand_value(library):
    capacitance = hand_output_capacitance(netlist("su_inv_1"), "Y", "A")
    assert 1e-15 < capacitance < 5e-15
    hand = capacitance * VDD ** 2 / 1e-12

    power = library.cell("su_inv_1").pin("Y").children("internal_power")[0]
    slew, load = 0.01, 0.0005
    energy = (bilinear(power.table("rise_power"), slew, load)
              + bilinear(power.table("fall_power"), slew, load))
    assert 0.65 * hand < energy < 1.5 * hand


# ----------------------------------------------------------------------------
# halved setup of su_dlclkp_1 at tt
# ----------------------------------------------------------------------------

def gclk_peak(library, tmp_path, sense, new, share):
    """Highest GCLK over the CLK high phase, with GATE moving to `new` a
    share of its Liberty setup (slews 0.1 ns) before the rising CLK edge."""
    gate = library.cell("su_dlclkp_1").pin("GATE")
    setup = gate.timing(related_pin="CLK", timing_type="setup_rising")[0]
    value = bilinear(setup.table(sense), SLEW_NS, SLEW_NS) * 1e-9

    bench = Bench(cell("su_dlclkp_1"), TT, netlist("su_dlclkp_1"), tmp_path)
    try:
        judge = ConstraintBench(bench, cell("su_dlclkp_1").constraints[0])
        waves, placed, clock, end = judge.simulate("setup", new, share * value,
                                                   SLEW_NS * 1e-9, SLEW_NS * 1e-9)
    finally:
        bench.close()
    rise, fall = [event for event in placed if event.pin == "CLK"]
    phase = (waves.time >= rise.t50) & (waves.time <= fall.t50 + 0.1e-9)
    return float(np.max(waves["GCLK"][phase]))


@pytest.mark.xfail(strict=True, reason="listed miss: at half the GATE rise setup, GCLK is whole "
                   "but about 80 ps late at tt, so it is neither lost nor a runt")
def test_halved_enable_setup_loses_the_pulse(library, tmp_path):
    assert gclk_peak(library, tmp_path, "rise_constraint", 1, 1.0) > 0.9 * VDD
    assert gclk_peak(library, tmp_path, "rise_constraint", 1, 0.5) < 0.9 * VDD


def test_halved_disable_setup_lets_the_pulse_through(library, tmp_path):
    assert gclk_peak(library, tmp_path, "fall_constraint", 0, 1.0) < 0.1 * VDD
    assert gclk_peak(library, tmp_path, "fall_constraint", 0, 0.5) > 0.9 * VDD


# ----------------------------------------------------------------------------
# GATE to Q at ff and the largest load, against a second run
# ----------------------------------------------------------------------------

FAST_RUN = """* su_dlxtp_1 GATE to Q at ff, second run
.lib {models} ff
.include {netlist}
.temp -40
.option method=gear reltol=1e-4
vdd vdd 0 1.95
vd d 0 pwl(0 0 2n 0 2.0833n 1.95)
vg gate 0 pwl(0 1.95 1n 1.95 1.0833n 0 4n 0 4.0833n 1.95)
x1 d gate 0 0 vdd vdd q su_dlxtp_1
cq q 0 150f
.tran 1p 12n
.meas tran delay trig v(gate) val=0.975 rise=1 targ v(q) val=0.975 rise=1
.end
"""


def test_gate_to_q_at_ff_against_second_run(tmp_path):
    """Own check of the table point that sign-off's arcs item
    su_dlxtp_1/ff_n40C_1v95/delay/GATE-Q/rise reports differently."""
    deck = FAST_RUN.format(models=MODELS, netlist=netlist("su_dlxtp_1").resolve())
    (tmp_path / "second.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "second.sp"], cwd=tmp_path, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    match = re.search(r"^delay\s*=\s*([-\d.e+]+)", result.stdout, re.M)
    assert match, "ngspice printed no delay"
    measured = float(match.group(1)) * 1e9

    arc = timing(read_liberty(Path("lib/su130__ff_n40C_1v95.lib")), "su_dlxtp_1", "Q", "GATE")
    table = bilinear(arc.table("cell_rise"), 0.05, 0.15)
    assert table == pytest.approx(measured, rel=0.02)


# ----------------------------------------------------------------------------
# least GATE pulse of su_dlxtp_1 against a second run
# ----------------------------------------------------------------------------

PULSE_RUN = """* su_dlxtp_1 GATE pulse, second run
.lib {models} tt
.include {netlist}
.temp 25
.option method=gear reltol=1e-4
vdd vdd 0 1.8
vup dup 0 pwl(0 0 2n 0 2.1667n 1.8)
vdown ddown 0 pwl(0 1.8 2n 1.8 2.1667n 0)
vfull gfull 0 pwl(0 1.8 1n 1.8 1.1667n 0 {full})
vhalf ghalf 0 pwl(0 1.8 1n 1.8 1.1667n 0 {half})
x1 dup gfull 0 0 vdd vdd q1 su_dlxtp_1
x2 dup ghalf 0 0 vdd vdd q2 su_dlxtp_1
x3 ddown gfull 0 0 vdd vdd q3 su_dlxtp_1
x4 ddown ghalf 0 0 vdd vdd q4 su_dlxtp_1
c1 q1 0 10f
c2 q2 0 10f
c3 q3 0 10f
c4 q4 0 10f
.tran 1p 6n
.meas tran rise_full find v(q1) at=6n
.meas tran rise_half find v(q2) at=6n
.meas tran fall_full find v(q3) at=6n
.meas tran fall_half find v(q4) at=6n
.end
"""


def pulse(width_ns, edge_ns=0.01):
    """PWL points of a GATE high pulse at 3 ns, `width_ns` from 50 % to 50 %."""
    ramp = edge_ns / 0.6
    start = 3 - ramp / 2
    points = [(start, 0), (start + ramp, 1.8), (start + width_ns, 1.8),
              (start + width_ns + ramp, 0)]
    return " ".join(f"{time:.5f}n {level}" for time, level in points)


def test_gate_pulse_width_against_second_run(library, tmp_path):
    width = library.cell("su_dlxtp_1").pin("GATE").number("min_pulse_width_high")
    deck = PULSE_RUN.format(models=MODELS, netlist=netlist("su_dlxtp_1").resolve(),
                            full=pulse(width), half=pulse(width / 2))
    (tmp_path / "second.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "second.sp"], cwd=tmp_path, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    level = {}
    for name in ("rise_full", "rise_half", "fall_full", "fall_half"):
        match = re.search(rf"^{name}\s*=\s*([-\d.e+]+)", result.stdout, re.M)
        assert match, f"ngspice printed no {name}"
        level[name] = float(match.group(1))

    # the Liberty width loads both values, half of it misses at least one
    assert level["rise_full"] > 0.9 * VDD
    assert level["fall_full"] < 0.1 * VDD
    assert level["rise_half"] < 0.9 * VDD or level["fall_half"] > 0.1 * VDD


# ----------------------------------------------------------------------------
# speed benches against the Liberty at the same point
# ----------------------------------------------------------------------------

BENCHES = {
    "su_inv_1":     ("benches/su_inv_1_speed.sp",
                     {"a_y_rise_ps": ("Y", "A", "cell_rise"), "a_y_fall_ps": ("Y", "A", "cell_fall")}),
    "su_dlxtp_1":   ("benches/su_dlxtp_1_speed.sp",
                     {"d_q_rise_ps": ("Q", "D", "cell_rise"), "d_q_fall_ps": ("Q", "D", "cell_fall"),
                      "gate_q_rise_ps": ("Q", "GATE", "cell_rise"),
                      "gate_q_fall_ps": ("Q", "GATE", "cell_fall")}),
    "su_dlclkp_1":  ("benches/su_dlclkp_1_speed.sp",
                     {"clk_gclk_rise_ps": ("GCLK", "CLK", "cell_rise"),
                      "clk_gclk_fall_ps": ("GCLK", "CLK", "cell_fall")}),
    "su_sdlclkp_1": ("benches/su_sdlclkp_1_speed.sp",
                     {"clk_gclk_rise_ps": ("GCLK", "CLK", "cell_rise"),
                      "clk_gclk_fall_ps": ("GCLK", "CLK", "cell_fall")}),
    "su_dlxtn_1":   ("benches/su_dlxtn_1_speed.sp",
                     {"d_q_rise_ps": ("Q", "D", "cell_rise"), "d_q_fall_ps": ("Q", "D", "cell_fall"),
                      "gate_n_q_rise_ps": ("Q", "GATE_N", "cell_rise"),
                      "gate_n_q_fall_ps": ("Q", "GATE_N", "cell_fall")}),
    "su_dlrtp_1":   ("benches/su_dlrtp_1_speed.sp",
                     {"d_q_rise_ps": ("Q", "D", "cell_rise"), "d_q_fall_ps": ("Q", "D", "cell_fall")}),
    "su_dlclkp_2":  ("benches/su_dlclkp_2_speed.sp",
                     {"clk_gclk_rise_ps": ("GCLK", "CLK", "cell_rise"),
                      "clk_gclk_fall_ps": ("GCLK", "CLK", "cell_fall")}),
    "su_inv_2":     ("benches/su_inv_2_speed.sp",
                     {"a_y_rise_ps": ("Y", "A", "cell_rise"), "a_y_fall_ps": ("Y", "A", "cell_fall")}),
    "su_nand2_1":   ("benches/su_nand2_1_speed.sp",
                     {"a_y_rise_ps": ("Y", "A", "cell_rise"), "a_y_fall_ps": ("Y", "A", "cell_fall"),
                      "b_y_rise_ps": ("Y", "B", "cell_rise"), "b_y_fall_ps": ("Y", "B", "cell_fall")}),
    "su_nor2_1":    ("benches/su_nor2_1_speed.sp",
                     {"a_y_rise_ps": ("Y", "A", "cell_rise"), "a_y_fall_ps": ("Y", "A", "cell_fall"),
                      "b_y_rise_ps": ("Y", "B", "cell_rise"), "b_y_fall_ps": ("Y", "B", "cell_fall")}),
    "su_mux2_1":    ("benches/su_mux2_1_speed.sp",
                     {"a0_x_rise_ps": ("X", "A0", "cell_rise"), "a0_x_fall_ps": ("X", "A0", "cell_fall"),
                      "a1_x_rise_ps": ("X", "A1", "cell_rise"), "a1_x_fall_ps": ("X", "A1", "cell_fall"),
                      "s_x_rise_ps": ("X", "S", "cell_rise"), "s_x_fall_ps": ("X", "S", "cell_fall")}),
    "su_clkbuf_4":  ("benches/su_clkbuf_4_speed.sp",
                     {"a_x_rise_ps": ("X", "A", "cell_rise"), "a_x_fall_ps": ("X", "A", "cell_fall")}),
}


def run_bench(deck, cell_name, folder):
    """A speed bench as sign-off runs it, with the models, the extracted
    netlist and the supply put in front."""
    text = Path(deck).read_text().replace("{vdd}", "1.8")
    head = (f".lib {MODELS} tt\n.include {netlist(cell_name).resolve()}\n"
            f".temp 25\n.option method=gear reltol=1e-4\n")
    lines = text.splitlines(keepends=True)
    (folder / "bench.sp").write_text(lines[0] + head + "".join(lines[1:]))
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    return {name: float(value) for name, value in
            re.findall(r"^(\w+_ps)\s*=\s*([-\d.e+]+)", result.stdout, re.M)}


# The tt table of su_inv_2 has load points at 4.5 and 13.7 fF, and its
# delay bends between them more than the bend rule catches, so the table
# reads 2.3 % fast at 10 fF. The su_mux2_1 bench lowers S 2 ns after
# raising it, where the table takes each S edge from a settled S, which is
# slower.
MISSES = {"su_inv_2": "tt Y fall is 43.4 ps in the Liberty at 10 fF, 44.4 ps in the bench",
          "su_mux2_1": "tt X rise from S is 205.0 ps in the Liberty at 10 fF, from S settled "
                       "high, and 199.6 ps in the bench, whose S falls 2 ns after it rose"}


@pytest.mark.parametrize("cell_name", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=MISSES[name]))
    if name in MISSES else name for name in BENCHES])
def test_speed_bench_against_liberty(library, cell_name, tmp_path):
    deck, figures = BENCHES[cell_name]
    printed = run_bench(deck, cell_name, tmp_path)
    for name, (output, related, table) in figures.items():
        assert name in printed, f"the bench printed no {name}"
        arc = timing(library, cell_name, output, related)
        expected = bilinear(arc.table(table), SLEW_NS, 0.01) * 1000
        assert printed[name] == pytest.approx(expected, rel=0.02), name


def test_speed_bench_tells_rise_from_fall(tmp_path):
    printed = run_bench(BENCHES["su_inv_1"][0], "su_inv_1", tmp_path)
    assert printed["a_y_rise_ps"] > 1.2 * printed["a_y_fall_ps"]
