# ----------------------------------------------------------------------------
# conftest.py  Fixtures shared by the test modules
# ----------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

import pytest

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK      = os.environ.get("PDK", "sky130A")
KIT_INIT = PDK_ROOT / PDK / "libs.tech" / "ngspice" / "spinit"


@pytest.fixture
def kit_start(tmp_path, monkeypatch):
    """ngspice started from the kit's own start-up lines, as sign-off starts
    it, whatever the characteriser sends."""
    assert KIT_INIT.is_file(), f"{KIT_INIT}: no start-up file in the kit"
    lines = [line for line in KIT_INIT.read_text().splitlines() if line.startswith("set ")]
    assert any(line.startswith("set ngbehavior=") for line in lines), "kit sets no ngbehavior"
    folder = tmp_path / "init"
    folder.mkdir()
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder))

    # the setting must reach a session
    (folder / "probe.sp").write_text("* probe\n.control\necho behaviour=$ngbehavior\n.endc\n.end\n")
    shown = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=folder, capture_output=True,
                           text=True)
    assert "behaviour=hsa" in shown.stdout, shown.stdout[-1000:]
    return folder
