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


def batch(text, folder, name, error=SimulationError):
    """Run a deck in folder and return ngspice's output, also kept as NAME.log.

    The kit's .spiceinit is copied beside the deck unless SPICE_USERINIT_DIR already names one,
    as it does inside a signoff run. A missing tool or kit file, an error or failed measure in
    the output and a time-out raise error.
    """
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise error("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if "SPICE_USERINIT_DIR" not in environment:
        pdk_root = environment.get("PDK_ROOT")
        if not pdk_root:
            raise error("PDK_ROOT is not set")
        spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        if not spiceinit.is_file():
            raise error(f"no .spiceinit at {spiceinit}")
        shutil.copy(spiceinit, folder / ".spiceinit")
        environment["PDK"] = "ihp-sg13g2"
    path = folder / f"{name}.sp"
    path.write_text(text)
    try:
        result = subprocess.run([ngspice, "-b", path.name], cwd=folder, env=environment, capture_output=True,
                                text=True, timeout=TIMEOUT, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as timeout:
        raise error(f"{path}: ngspice took over {TIMEOUT} s") from timeout
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    errors = [line for line in output.splitlines() if re.search(r"\berror\b|failed", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise error(f"{path}: ngspice failed (exit {result.returncode})\n" + "\n".join(errors or [output[-2000:]]))
    return output


def run(text, folder, name, figures):
    """Simulate a deck in folder; returns the named figures it printed as name = number.

    A missing tool or kit file, an error or failed measure in the log, and a figure that
    was not printed or is not finite all raise SimulationError.
    """
    output = batch(text, folder, name)
    path = Path(folder) / f"{name}.sp"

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
