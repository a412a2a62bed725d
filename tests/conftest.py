import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def extracted_lna(tmp_path_factory):
    """The LNA's flat extracted netlist from signoff extract, in this worker's own folder.

    signoff keeps its logs in the folder given by --out and refuses a folder that another run is using,
    so each pytest worker gives one of its own: with the default, two workers collide.
    """
    for tool in ("signoff", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on the PATH"
    assert (ROOT / "build" / "gds" / "lna.gds").is_file(), "build/gds/lna.gds is missing; run make first"
    folder = tmp_path_factory.mktemp("lna_extracted")
    run = subprocess.run(["signoff", "extract", "signoff/lna.toml", "lna", "--to", str(folder),
                          "--out", str(folder / "signoff")], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    netlist = folder / "lna.spice"
    assert netlist.is_file(), f"signoff extract wrote no {netlist}"
    return netlist
