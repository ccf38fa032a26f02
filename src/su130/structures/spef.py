# ----------------------------------------------------------------------------
# spef.py  Total capacitance of each net in a SPEF file
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

UNITS = {"FF": 1.0, "PF": 1e3, "NF": 1e6}     # to fF

UNIT_LINE = re.compile(r"^\*C_UNIT\s+(\S+)\s+(\S+)$")
MAP_LINE  = re.compile(r"^(\*\d+)\s+(\S+)$")
PORT_LINE = re.compile(r"^\S+\s+[IOB](\s.*)?$")
DNET_LINE = re.compile(r"^\*D_NET\s+(\S+)\s+(\S+)$")
CONN_LINE = re.compile(r"^\*[IPN]\s+\S+")
CAP_LINE  = re.compile(r"^\d+\s+\S+(\s+\S+)?\s+(\S+)$")
RES_LINE  = re.compile(r"^\d+\s+\S+\s+\S+\s+(\S+)$")

# header keywords, each on a line of its own with its values
HEADER = {"*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW",
          "*DIVIDER", "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*C_UNIT", "*R_UNIT",
          "*L_UNIT"}


class SpefError(Exception):
    pass


def _number(path, number, text):
    try:
        value = float(text)
    except ValueError:
        raise SpefError(f"{path}:{number}: {text!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise SpefError(f"{path}:{number}: {text!r} is not a capacitance")
    return value


def read_spef(path):
    """Net name to its total capacitance in fF, from each *D_NET line. Every
    line must be one that the format allows where it stands."""
    path = Path(path)
    if not path.is_file():
        raise SpefError(f"{path}: no SPEF file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or not lines[0].startswith("*SPEF"):
        raise SpefError(f"{path}: not a SPEF file, its first line is not *SPEF")

    scale, names, result = None, {}, {}
    section, net = "header", None
    for number, raw in enumerate(lines, 1):
        line = raw.split("//")[0].strip()
        if not line:
            continue
        word = line.split()[0]

        # inside a net
        if net is not None:
            if line == "*END":
                net = None
            elif word in ("*CONN", "*CAP", "*RES", "*INDUC"):
                section = word
            elif section == "*CONN" and CONN_LINE.match(line):
                pass
            elif section == "*CAP" and CAP_LINE.match(line):
                _number(path, number, CAP_LINE.match(line).group(2))
            elif section == "*RES" and RES_LINE.match(line):
                _number(path, number, RES_LINE.match(line).group(1))
            else:
                raise SpefError(f"{path}:{number}: {line!r} is out of place in *D_NET {net}")
            continue

        if word == "*D_NET":
            match = DNET_LINE.match(line)
            if not match:
                raise SpefError(f"{path}:{number}: garbled *D_NET line {line!r}")
            if scale is None:
                raise SpefError(f"{path}:{number}: *D_NET before *C_UNIT")
            key = match.group(1)
            if key.startswith("*"):
                if key not in names:
                    raise SpefError(f"{path}:{number}: {key} is not in the name map")
                key = names[key]
            key = key.replace("\\", "")
            if key in result:
                raise SpefError(f"{path}:{number}: net {key} has two *D_NET entries")
            result[key] = _number(path, number, match.group(2)) * scale
            net, section = key, None
        elif word == "*C_UNIT":
            match = UNIT_LINE.match(line)
            unit = match.group(2).upper() if match else None
            if unit not in UNITS:
                raise SpefError(f"{path}:{number}: unknown capacitance unit in {line!r}")
            scale = _number(path, number, match.group(1)) * UNITS[unit]
        elif word in HEADER and section == "header":
            pass
        elif word in ("*NAME_MAP", "*PORTS"):
            section = word
        elif section == "*NAME_MAP" and MAP_LINE.match(line):
            names[MAP_LINE.match(line).group(1)] = MAP_LINE.match(line).group(2)
        elif section == "*PORTS" and PORT_LINE.match(line):
            pass
        else:
            raise SpefError(f"{path}:{number}: unparsed line {line!r}")

    if net is not None:
        raise SpefError(f"{path}: *D_NET {net} has no *END")
    if not result:
        raise SpefError(f"{path}: no *D_NET entry")
    return result
