"""Batch ngspice runs with the kit's models, reading back the figures a deck prints."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

TIMEOUT = 300       # seconds for one run
LINE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


class SimulationError(RuntimeError):
    pass


def run(text, folder, name, figures):
    """Simulate a deck in folder; returns the named figures it printed as name = number.

    A missing tool or kit file, an error or failed measure in the log, and a figure that
    was not printed or is not finite all raise SimulationError.
    """
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimulationError("ngspice is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SimulationError(f"no .spiceinit at {spiceinit}")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    path = folder / f"{name}.sp"
    path.write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([ngspice, "-b", path.name], cwd=folder, env=environment, capture_output=True,
                                text=True, timeout=TIMEOUT, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{path}: ngspice took over {TIMEOUT} s") from error
    output = result.stdout + result.stderr
    errors = [line for line in output.splitlines() if re.search(r"\berror\b|failed", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise SimulationError(f"{path}: ngspice failed (exit {result.returncode})\n"
                              + "\n".join(errors or [output[-2000:]]))

    found = {}
    for line in output.splitlines():
        match = LINE.match(line.strip())
        if match and match.group(1) in figures:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise SimulationError(f"{path}: {match.group(1)} is not finite")
            found[match.group(1)] = value
    missing = [figure for figure in figures if figure not in found]
    if missing:
        raise SimulationError(f"{path}: ngspice printed no {', '.join(missing)}")
    return found
