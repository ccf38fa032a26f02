# ----------------------------------------------------------------------------
# test_die_logic.py  Gate-level test of the die on the Verilog models
# ----------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
BENCH   = ROOT / "tests/cases/die/chain_tb.v"
MODELS  = sorted((ROOT / "verilog").glob("su_*.v"))
FAULT   = ROOT / "tests/faults/chain_phase_swap.patch"


def run(*command, cwd, env=None):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, env=env)
    assert result.returncode == 0, f"{command[0]} failed:\n{result.stdout}\n{result.stderr}"
    return result.stdout


def simulate(source, folder):
    """Writes the die from the sources under `source` and runs the chain
    test on it; returns the test's PASS, FAIL and DONE lines."""
    netlist = folder / "su_testdie.v"
    run(sys.executable, "-m", "su130.structures.die", str(netlist), cwd=folder,
        env={"PYTHONPATH": str(source / "src"), "PATH": "/usr/bin:/bin:/usr/local/bin"})
    run("iverilog", "-g2012", "-gspecify", "-o", "chain.vvp", str(BENCH), str(netlist),
        *map(str, MODELS), cwd=folder)
    output = run("vvp", "-n", "chain.vvp", cwd=folder)
    lines = [line for line in output.splitlines() if line.startswith(("PASS", "FAIL", "DONE"))]
    assert lines and lines[-1].startswith("DONE"), f"the test did not finish:\n{output}"
    return lines


def test_models_are_there():
    assert len(MODELS) == 13


def test_chain_shifts_delays_and_loops_on_the_die(tmp_path):
    lines = simulate(ROOT, tmp_path)
    assert lines[-1] == "DONE 0 errors", "\n".join(lines)
    assert [line.split()[1].rstrip(":") for line in lines[:-1]] == ["shift", "delay", "loop",
                                                                    "divided"]
    ratio = float(lines[3].split()[-1])
    assert ratio == pytest.approx(256, rel=0.01)


def test_swapped_phase_lines_fail_the_shift(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "src", copy / "src")
    shutil.copytree(ROOT / "cells", copy / "cells")
    run("patch", "-p1", "--quiet", "-i", str(FAULT), cwd=copy)
    work = tmp_path / "work"
    work.mkdir()
    lines = simulate(copy, work)
    assert any(line.startswith("FAIL shift") for line in lines), "\n".join(lines)
    assert "PASS delay" in lines
