import os
import subprocess
import sys
from pathlib import Path

import pytest

from luzprim import kit

ROOT = Path(__file__).parent.parent


def test_kit_loads_beside_a_blocked_temp_folder(tmp_path):
    # a folder in the way of the kit's preprocessed module: the load must not write there,
    # as it would when two builds load the kit at once
    (tmp_path / "bondpad_code_pre.py").mkdir()
    code = ("import tempfile\nfrom luzprim import kit\nkit.load()\n"
            "assert tempfile.gettempdir() == tempfile.gettempdir()\nprint(tempfile.gettempdir())")
    run = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, timeout=120,
                         env={**os.environ, "TMPDIR": str(tmp_path)})
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.strip() == str(tmp_path)
    assert [path.name for path in tmp_path.iterdir()] == ["bondpad_code_pre.py"]


def test_a_kit_not_on_this_machine_is_refused():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.kit_root("nokit")
