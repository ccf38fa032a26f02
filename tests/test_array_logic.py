# ----------------------------------------------------------------------------
# test_array_logic.py  Gate-level test of array8x8 on the die
# ----------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from su130.structures import array

ROOT    = Path(__file__).resolve().parent.parent
BENCH   = ROOT / "tests/cases/die/array_tb.v"
MODELS  = sorted((ROOT / "verilog").glob("su_*.v"))
FAULTS  = ROOT / "tests/faults"
NETLIST = "su_testdie.v"
MAP     = "array_cells.vh"
CASES   = ["scan", "checkerboard", "inverse", "walking", "rewrite", "reset", "sce"]


def run(*command, cwd, env=None):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, env=env)
    assert result.returncode == 0, f"{command[0]} failed:\n{result.stdout}\n{result.stderr}"
    return result.stdout


def cell_map(cells):
    """The testbench's include, an address mask for each cell type."""
    lines = [f"// {MAP}  Cell map of array8x8, one address mask per cell type"]
    for cell in array.LATCHES + array.GATES:
        mask = sum(1 << address for address, found in cells.items() if found == cell)
        lines.append(f"localparam [63:0] {f'{cell.upper()}_CELLS':<18} = 64'h{mask:016x};")
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def die(tmp_path_factory):
    """Folder with the die netlist and the cell map."""
    folder = tmp_path_factory.mktemp("die")
    run(sys.executable, "-m", "su130.structures.die", str(folder / NETLIST), cwd=folder,
        env={"PYTHONPATH": str(ROOT / "src"), "PATH": "/usr/bin:/bin:/usr/local/bin"})
    (folder / MAP).write_text(cell_map(array.read_description()))
    return folder


def simulate(die, folder, fault=None):
    """Runs the array test on a copy of the die, patched with `fault` if
    given; returns the test's PASS, FAIL and DONE lines."""
    folder.mkdir(exist_ok=True)
    for name in (NETLIST, MAP):
        shutil.copy(die / name, folder / name)
    if fault:
        run("patch", "-p1", "--quiet", "-i", str(FAULTS / fault), cwd=folder)
    run("iverilog", "-g2012", "-gspecify", "-I", str(folder), "-o", "array.vvp", str(BENCH),
        NETLIST, *map(str, MODELS), cwd=folder)
    output = run("vvp", "-n", "array.vvp", cwd=folder)
    lines = [line for line in output.splitlines() if line.startswith(("PASS", "FAIL", "DONE"))]
    assert lines and lines[-1].startswith("DONE"), f"the test did not finish:\n{output}"
    return lines


def verdicts(lines):
    return {line.split()[1].rstrip(":"): line.split()[0] for line in lines[:-1]}


def test_cell_map_covers_every_address():
    text = cell_map(array.read_description())
    masks = [int(line.split("'h")[1].rstrip(";"), 16) for line in text.splitlines()[1:]]
    assert len(masks) == 6
    assert sum(masks) == 2 ** 64 - 1
    assert all(not first & second for index, first in enumerate(masks)
               for second in masks[index + 1:])


def test_array_writes_and_scans_on_the_die(die, tmp_path):
    lines = simulate(die, tmp_path / "clean")
    assert lines == [f"PASS {case}" for case in CASES] + ["DONE 0 errors"], "\n".join(lines)


def test_swapped_rows_fail_the_patterns(die, tmp_path):
    lines = simulate(die, tmp_path / "fault", "array_row_swap.patch")
    assert verdicts(lines) == {"scan": "PASS", "checkerboard": "FAIL", "inverse": "FAIL",
                               "walking": "FAIL", "rewrite": "FAIL", "reset": "PASS",
                               "sce": "PASS"}, "\n".join(lines)


def test_tied_scan_select_fails_the_capture(die, tmp_path):
    lines = simulate(die, tmp_path / "fault", "scan_select_tied.patch")
    assert verdicts(lines) == {"scan": "PASS", "checkerboard": "FAIL", "inverse": "PASS",
                               "walking": "FAIL", "rewrite": "FAIL", "reset": "FAIL",
                               "sce": "FAIL"}, "\n".join(lines)
