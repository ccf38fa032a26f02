# ----------------------------------------------------------------------------
# liberty.py  Liberty library of one corner from characterisation
# ----------------------------------------------------------------------------

import re
from pathlib import Path

from su130.char.cells import cell as describe

DIGITS = 5

# units of the file
NS, PF, PJ, NW = 1e-9, 1e-12, 1e-12, 1e-9


class LibertyWriteError(Exception):
    pass


def number(value, digits=DIGITS):
    """Fixed significant digits, so a rebuild elsewhere prints the same."""
    if value != value or value in (float("inf"), float("-inf")):
        raise LibertyWriteError(f"not a number: {value}")
    text = f"{value:.{digits}g}"
    return "0" if float(text) == 0 else text


def row(values, scale):
    return ", ".join(number(value / scale) for value in values)


class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def open(self, head):
        self.lines.append("    " * self.depth + head + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.lines.append("    " * self.depth + "}")

    def attribute(self, name, value):
        self.lines.append("    " * self.depth + f"{name} : {value} ;")

    def complex(self, name, *values):
        self.lines.append("    " * self.depth + f"{name} ({', '.join(values)}) ;")

    def table(self, kind, template, index_1, values, index_2=None, scale_2=PF, scale=NS):
        self.open(f'{kind} ("{template}")')
        self.complex("index_1", f'"{row(index_1, NS)}"')
        if index_2 is not None:
            self.complex("index_2", f'"{row(index_2, scale_2)}"')
            indent = "    " * self.depth
            rows = [f'"{row(line, scale)}"' for line in values]
            self.lines.append(indent + "values (" + (", \\\n" + indent + "        ").join(rows) + ") ;")
        else:
            self.complex("values", f'"{row(values, scale)}"')
        self.close()


def quoted(text):
    return f'"{text}"'


def condition(levels):
    return "&".join(pin if level else f"!{pin}" for pin, level in levels.items())


def cell_area(lef):
    """Area of the cell from the SIZE of its LEF abstract."""
    lef = Path(lef)
    if not lef.is_file():
        raise LibertyWriteError(f"{lef}: no LEF abstract for the cell area")
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", lef.read_text(), re.M)
    if not match:
        raise LibertyWriteError(f"{lef}: no SIZE statement")
    return float(match.group(1)) * float(match.group(2))


# ----------------------------------------------------------------------------
# library
# ----------------------------------------------------------------------------

def templates(results):
    """Template names of every table size in use."""
    delay, power, constraint = set(), set(), set()
    for result in results:
        for arc in result["arcs"]:
            delay.add((len(arc["slews"]), len(arc["loads"])))
        for pin in result["pins"]:
            if "rise_power" in pin:
                power.add(len(pin["slews"]))
        for item in result["constraints"]:
            constraint.add((len(item["data_slews"]), len(item["clock_slews"])))
    return sorted(delay), sorted(power), sorted(constraint)


def header(out, name, corner, results):
    process, vdd, temp = corner.process, corner.vdd, corner.temp
    out.attribute("technology", "cmos")
    out.attribute("delay_model", "table_lookup")
    out.attribute("time_unit", quoted("1ns"))
    out.attribute("voltage_unit", quoted("1V"))
    out.attribute("current_unit", quoted("1mA"))
    out.attribute("pulling_resistance_unit", quoted("1kohm"))
    out.attribute("leakage_power_unit", quoted("1nW"))
    out.complex("capacitive_load_unit", "1", "pf")
    out.attribute("revision", "1")
    out.attribute("default_cell_leakage_power", "0")
    out.attribute("default_fanout_load", "1")
    out.attribute("default_inout_pin_cap", "0")
    out.attribute("default_input_pin_cap", "0")
    out.attribute("default_output_pin_cap", "0")
    out.attribute("default_max_transition", "1")
    out.attribute("default_leakage_power_density", "0")
    out.attribute("in_place_swap_mode", "match_footprint")
    for edge in ("rise", "fall"):
        out.attribute(f"input_threshold_pct_{edge}", "50")
        out.attribute(f"output_threshold_pct_{edge}", "50")
        out.attribute(f"slew_lower_threshold_pct_{edge}", "20")
        out.attribute(f"slew_upper_threshold_pct_{edge}", "80")
    out.attribute("slew_derate_from_library", "1")
    out.attribute("nom_process", "1")
    out.attribute("nom_temperature", number(temp))
    out.attribute("nom_voltage", number(vdd))
    for supply, level in (("VPWR", vdd), ("VPB", vdd), ("VGND", 0), ("VNB", 0)):
        out.complex("voltage_map", quoted(supply), number(level))
    out.open(f'operating_conditions ("{name}")')
    out.attribute("process", "1")
    out.attribute("temperature", number(temp))
    out.attribute("voltage", number(vdd))
    out.attribute("tree_type", quoted("balanced_tree"))
    out.close()
    out.attribute("default_operating_conditions", quoted(name))

    delay, power, constraint = templates(results)
    for slews, loads in delay:
        template(out, "lu_table", f"delay_{slews}x{loads}",
                 ("input_net_transition", slews), ("total_output_net_capacitance", loads))
        template(out, "power_lut", f"energy_{slews}x{loads}",
                 ("input_transition_time", slews), ("total_output_net_capacitance", loads))
    for slews in power:
        template(out, "power_lut", f"energy_{slews}", ("input_transition_time", slews))
    for data, clock in constraint:
        template(out, "lu_table", f"constraint_{data}x{clock}",
                 ("constrained_pin_transition", data), ("related_pin_transition", clock))


def template(out, kind, name, *axes):
    """A table template of numbered placeholder indices, one per axis."""
    out.open(f'{kind}_template ("{name}")')
    for axis, (variable, size) in enumerate(axes, start=1):
        out.attribute(f"variable_{axis}", variable)
    for axis, (variable, size) in enumerate(axes, start=1):
        out.complex(f"index_{axis}", quoted(", ".join(str(k + 1) for k in range(size))))
    out.close()


# ----------------------------------------------------------------------------
# cells
# ----------------------------------------------------------------------------

def input_pin(out, cell, result, name):
    pin = next(item for item in result["pins"] if item["pin"] == name)
    out.open(f'pin ("{name}")')
    if name in cell.gating_pins:
        out.attribute(cell.gating_pins[name], "true")
    rise, fall = pin["rise_capacitance"], pin["fall_capacitance"]
    out.attribute("capacitance", number((rise + fall) / 2 / PF))
    out.attribute("rise_capacitance", number(rise / PF))
    out.attribute("fall_capacitance", number(fall / PF))
    out.attribute("clock", "true" if name in cell.clock_pins else "false")
    out.attribute("direction", "input")
    out.attribute("max_transition", number(pin["slews"][-1] / NS))
    for item in result["pulse"]:
        if item["pin"] == name:
            out.attribute(f"min_pulse_width_{item['level']}", number(item["width"] / NS))
    out.attribute("related_ground_pin", quoted("VGND"))
    out.attribute("related_power_pin", quoted("VPWR"))
    if "rise_power" in pin:
        out.open("internal_power ()")
        size = len(pin["slews"])
        for edge in ("fall", "rise"):
            out.table(f"{edge}_power", f"energy_{size}", pin["slews"], pin[f"{edge}_power"],
                      scale=PJ)
        out.close()
    for item in result["constraints"]:
        if item["pin"] != name:
            continue
        edge = "rising" if item["edge"] == "rise" else "falling"
        size = f"constraint_{len(item['data_slews'])}x{len(item['clock_slews'])}"
        for kind in item.get("kinds", ("setup", "hold")):
            out.open("timing ()")
            out.attribute("related_pin", quoted(item["related"]))
            out.attribute("timing_type", f"{kind}_{edge}")
            for sense in sorted(item.get("edges", ("rise", "fall"))):
                out.table(f"{sense}_constraint", size, item["data_slews"], item[f"{kind}_{sense}"],
                          index_2=item["clock_slews"], scale_2=NS)
            out.close()
    out.close()


def output_pin(out, cell, result, name):
    out.open(f'pin ("{name}")')
    if name in cell.gating_pins:
        out.attribute(cell.gating_pins[name], "true")
    out.attribute("direction", "output")
    out.attribute("function", quoted(cell.functions[name]))
    if name in result["max_capacitance"]:
        out.attribute("max_capacitance", number(result["max_capacitance"][name] / PF))
    out.attribute("power_down_function", quoted("(!VPWR + VGND)"))
    out.attribute("related_ground_pin", quoted("VGND"))
    out.attribute("related_power_pin", quoted("VPWR"))
    for arc in result["arcs"]:
        if arc["output"] != name:
            continue
        size = f"{len(arc['slews'])}x{len(arc['loads'])}"
        out.open("internal_power ()")
        out.attribute("related_pin", quoted(arc["pin"]))
        for edge in ("fall", "rise"):
            out.table(f"{edge}_power", f"energy_{size}", arc["slews"], arc["tables"][f"{edge}_power"],
                      index_2=arc["loads"], scale=PJ)
        out.close()
    for arc in result["arcs"]:
        if arc["output"] != name:
            continue
        size = f"delay_{len(arc['slews'])}x{len(arc['loads'])}"
        out.open("timing ()")
        out.attribute("related_pin", quoted(arc["pin"]))
        out.attribute("timing_sense", arc["sense"])
        if arc["timing_type"] != "combinational":
            out.attribute("timing_type", arc["timing_type"])
        for table in ("cell_fall", "cell_rise", "fall_transition", "rise_transition"):
            out.table(table, size, arc["slews"], arc["tables"][table], index_2=arc["loads"])
        out.close()
    out.close()


def cell_group(out, result, lef):
    cell = describe(result["cell"])
    out.open(f'cell ("{cell.name}")')
    out.attribute("area", number(cell_area(lef)))
    if cell.gating:
        out.attribute("clock_gating_integrated_cell", quoted(cell.gating))
    powers = [item["power"] for item in result["leakage"]]
    if not powers:
        raise LibertyWriteError(f"{cell.name}: no leakage states")
    out.attribute("cell_leakage_power", number(sum(powers) / len(powers) / NW))
    for item in result["leakage"]:
        out.open("leakage_power ()")
        out.attribute("value", number(item["power"] / NW))
        if item["when"]:
            out.attribute("when", quoted(condition(item["when"])))
        out.close()
    if cell.latch:
        out.open('latch ("IQ", "IQ_N")')
        if cell.clear:
            out.attribute("clear", quoted(cell.clear))
        out.attribute("data_in", quoted(cell.latch[0]))
        out.attribute("enable", quoted(cell.latch[1]))
        out.close()
    for supply, kind in (("VGND", "primary_ground"), ("VNB", "primary_ground"),
                         ("VPB", "primary_power"), ("VPWR", "primary_power")):
        out.open(f'pg_pin ("{supply}")')
        out.attribute("pg_type", kind)
        out.attribute("voltage_name", quoted(supply))
        out.close()
    for name in cell.inputs:
        input_pin(out, cell, result, name)
    for name in cell.outputs:
        output_pin(out, cell, result, name)
    out.close()


def write_library(path, corner, results, lef_dir, name_prefix="su130__"):
    """One whole library of every characterised cell at one corner."""
    if not results:
        raise LibertyWriteError(f"no characterised cells for {corner.name}")
    for result in results:
        if result["corner"] != corner.name:
            raise LibertyWriteError(f"{result['cell']} was characterised at {result['corner']}, "
                                    f"not {corner.name}")
    name = f"{name_prefix}{corner.name}"
    out = Writer()
    out.lines.append(f"/* Generated by su130.char from build/extracted netlists; do not edit. */")
    out.open(f'library ("{name}")')
    header(out, name, corner, results)
    for result in results:
        cell_group(out, result, Path(lef_dir) / f"{result['cell']}.lef")
    out.close()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(out.lines) + "\n")
