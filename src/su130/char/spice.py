# ----------------------------------------------------------------------------
# spice.py  One ngspice process per cell and corner
# ----------------------------------------------------------------------------

import os
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK      = os.environ.get("PDK", "sky130A")
MODELS   = PDK_ROOT / PDK / "libs.tech" / "combined" / "sky130.lib.spice"
KIT_INIT = PDK_ROOT / PDK / "libs.tech" / "ngspice" / "spinit"
LIMITS   = Path("signoff/su130.limits.toml")

RELTOL       = 1e-4
GMIN         = 1e-12
GROUND_PORTS = ("VGND", "VNB")
POWER_PORTS  = ("VPWR", "VPB")

# ngspice lines that void a run
FATAL = ("error", "could not find", "singular matrix", "timestep too small",
         "no such vector", "unknown subckt", "fatal")


class SimulationError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float


def read_corners(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no such file")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    corners = [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
               for entry in data.get("corner", [])]
    if not corners:
        raise SimulationError(f"{path}: no [[corner]] entries")
    return corners


def kit_settings(path=KIT_INIT):
    """The set lines of the kit's ngspice start-up file. Its ngbehavior
    changes how the models read some fet widths (pfet_01v8 at W = 1.0 um in
    the ff section draws 6 % more current with it), so no run goes without."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no ngspice start-up file in the kit")
    lines = [line.strip() for line in path.read_text().splitlines()
             if line.strip().startswith("set ")]
    if not any(line.split()[1].startswith("ngbehavior=") for line in lines):
        raise SimulationError(f"{path}: sets no ngbehavior")
    return lines


def read_ports(netlist, cell):
    """Port order of the cell's subcircuit in an extracted netlist."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SimulationError(f"{netlist}: no extracted netlist, run signoff extract first")
    lines = netlist.read_text().splitlines()
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise SimulationError(f"{netlist}: no subcircuit {cell}")


def read_devices(netlist):
    """Transistors of a flat extracted netlist: (model, drain, gate, source, width)."""
    devices = []
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words or not words[0][0] in "XxMm" or len(words) < 6:
            continue
        params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if "w" not in params:
            raise SimulationError(f"{netlist}: device without width: {line}")
        devices.append((words[5], words[1], words[2], words[3], float(params["w"])))
    return devices


# ----------------------------------------------------------------------------
# waveforms
# ----------------------------------------------------------------------------

class Waves:
    """Vectors of one transient, by name, on one time scale."""

    def __init__(self, time, vectors):
        self.time = time
        self.vectors = vectors

    def __getitem__(self, name):
        return self.vectors[name]


def read_wrdata(path, names):
    """Reads ngspice wrdata output written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: ngspice wrote no data")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"{path}: truncated data ({len(lines)} lines)")
    header = lines[0].split()
    if header != ["time"] + list(names):
        raise SimulationError(f"{path}: unexpected columns {header}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise SimulationError(f"{path}:{number}: {len(words)} columns, {len(header)} expected")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise SimulationError(f"{path}:{number}: unreadable number in {line.strip()!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: non-finite values")
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise SimulationError(f"{path}: time runs backwards")

    # breakpoints closer than the printed precision repeat a time
    data = data[np.concatenate(([True], steps > 0))]
    return Waves(data[:, 0], {name: data[:, k + 1] for k, name in enumerate(names)})


# ----------------------------------------------------------------------------
# deck
# ----------------------------------------------------------------------------

# files of a model section that the extracted cells use
FET_FILES  = ("continuous/parameters_", "continuous/models_global.", "continuous/models_fet.")
FET_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")


def netlist_models(netlist):
    """Device models of an extracted netlist's subcircuit instances."""
    models = set()
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        names = [word for word in words[1:] if "=" not in word]
        if len(names) < 2:
            raise SimulationError(f"{netlist}: instance without a model: {line}")
        models.add(names[-1])
    return models


def model_lines(process, models=MODELS, whole=False):
    """The parameters and includes of the combined models' section for a
    process, less the bipolar, diode, resistor, capacitor and legacy files.
    The extracted cells hold only 1.8 V fets and plain capacitors, and the
    full section takes about 6 s to load where these take well under 1 s.
    A netlist with other devices (the kit's special fets or poly resistors)
    takes the `whole` section."""
    models = Path(models)
    if not models.is_file():
        raise SimulationError(f"{models}: no combined model library")
    section, lines, found = None, [], False
    for line in models.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            section = words[1]
            found = found or section == process
            continue
        if keyword == ".endl":
            section = None
            continue
        if section != process:
            continue
        if keyword == ".param":
            lines.append(line.strip())
        elif keyword == ".include":
            name = words[1].strip("'\"")
            if name.startswith(FET_FILES):
                lines.append(f".include {models.parent / name}")
    if not found:
        raise SimulationError(f"{models}: no section {process}")
    if not any("models_fet." in line for line in lines):
        raise SimulationError(f"{models}: section {process} includes no fet models")
    if whole:
        return [f".lib {models} {process}"]
    return lines


def write_deck(path, cell, netlist, corner, inputs, outputs, options="trtol=0.15"):
    """Deck with the cell, one PWL source for each input and a load on each output."""
    ports = read_ports(netlist, cell)
    whole = not netlist_models(netlist) <= set(FET_MODELS)
    connections = []
    for port in ports:
        if port in POWER_PORTS:
            connections.append("vdd")
        elif port in GROUND_PORTS:
            connections.append("0")
        elif port in inputs or port in outputs:
            connections.append(port.lower())
        else:
            raise SimulationError(f"{netlist}: port {port} of {cell} has no role")
    missing = [pin for pin in (*inputs, *outputs) if pin not in ports]
    if missing:
        raise SimulationError(f"{netlist}: {cell} has no port {', '.join(missing)}")

    lines = [
        f"* {cell} at {corner.name}",
        *model_lines(corner.process, whole=whole),
        f".include {Path(netlist).resolve()}",
        f".temp {corner.temp:g}",
        f".option {options} noinit",
        f"vvdd vdd 0 {corner.vdd:g}",
        f"xdut {' '.join(connections)} {cell}",
    ]
    for pin in inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)")
    for pin in outputs:
        lines.append(f"c{pin.lower()} {pin.lower()} 0 1f")
    lines.append(".end")
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# session
# ----------------------------------------------------------------------------

class Session:
    """ngspice in pipe mode, single thread, with the models loaded once."""

    def __init__(self, folder, deck="deck.sp", program="ngspice", init=KIT_INIT):
        self.folder = Path(folder)
        self.count = 0
        settings = kit_settings(init)
        try:
            self.process = subprocess.Popen(
                [program, "-p"], cwd=self.folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                stderr=subprocess.STDOUT, text=True, bufsize=1,
                env={**os.environ, "OMP_NUM_THREADS": "1"})
        except FileNotFoundError:
            raise SimulationError(f"{program}: not found") from None
        self.command([*settings, "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      f"source {deck}"])

    def command(self, lines):
        self.count += 1
        marker = f"@@su130_{self.count}"
        try:
            self.process.stdin.write("\n".join(lines) + f"\necho {marker}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise SimulationError(f"ngspice died before: {lines[0]}") from None
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                tail = "".join(output[-10:])
                raise SimulationError(f"ngspice died during: {lines[0]}\n{tail}")
            if line.strip() == marker:
                break
            output.append(line)
        for line in output:
            lower = line.lower()
            if any(word in lower for word in FATAL) and "echo" not in lower:
                raise SimulationError(f"ngspice: {line.strip()} (during {lines[0]})")
        return output

    def tran(self, sources, loads, step, stop, vectors, method="gear", largest=None,
             reltol=RELTOL, gmin=GMIN):
        """Sets PWL sources (pin: [(t, v), ...]) and loads (pin: farad), runs
        a transient and returns the named vectors."""
        lines = [f"option method={method}", f"option reltol={reltol:g}", f"option gmin={gmin:g}"]
        for pin, points in sources.items():
            values = " ".join(f"{time:.9e} {level:.6e}" for time, level in points)
            lines.append(f"alter @v{pin.lower()}[pwl] = [ {values} ]")
        for pin, farad in loads.items():
            lines.append(f"alter c{pin.lower()} {farad:.6e}")
        largest = step if largest is None else largest
        lines.append(f"tran {step:.6e} {stop:.9e} 0 {largest:.6e}")
        names = [vector_name(vector) for vector in vectors]
        lines.append(f"wrdata tran.txt {' '.join(names)}")

        # Each run leaves a plot in memory, and hundreds of them slow ngspice.
        lines.append("destroy all")
        (self.folder / "tran.txt").unlink(missing_ok=True)
        self.command(lines)
        waves = read_wrdata(self.folder / "tran.txt", names)
        return Waves(waves.time, {vector: waves[name] for vector, name in zip(vectors, names)})

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, OSError):
                pass
            self.process.wait()


def vector_name(vector):
    """'A' is the voltage of net a; 'i:vdd' the current of source vvdd."""
    if vector.startswith("i:"):
        return f"i(v{vector[2:].lower()})"
    return f"v({vector.lower()})"
