"""Batch netlisting of xschem schematics with the kit's xschemrc."""

import os
import shutil
import subprocess
from pathlib import Path

TIMEOUT = 60        # seconds for one netlist


class NetlistError(Exception):
    pass


def netlist(schematic, library, scratch):
    """SPICE netlist of a schematic, with the symbols in library ahead of the kit's.

    Symbols beside the schematic are found after those in library. The netlist is written
    into scratch/netlist/ and its text returned.
    """
    schematic, library, scratch = Path(schematic).resolve(), Path(library).resolve(), Path(scratch).resolve()
    if not schematic.is_file():
        raise NetlistError(f"no schematic at {schematic}")
    xschem = shutil.which("xschem")
    if xschem is None:
        raise NetlistError("xschem is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise NetlistError("PDK_ROOT is not set")
    rcfile = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"
    if not rcfile.is_file():
        raise NetlistError(f"no xschemrc at {rcfile}")

    # Batch xschem can exit 1 without a netlist when HOME has no .xschem, and CI runs
    # with an empty HOME. The kit's xschemrc sources files from $PDK_ROOT/$PDK, so PDK
    # is pinned in case the shell names another kit.
    home = scratch / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, HOME=str(home), PDK="ihp-sg13g2")

    output = scratch / "netlist"
    output.mkdir(parents=True, exist_ok=True)
    log = scratch / "xschem.log"
    target = output / f"{schematic.stem}.spice"
    target.unlink(missing_ok=True)
    # undo_type memory keeps many xschem runs started in the same second from failing
    tcl = f"set undo_type memory; append XSCHEM_LIBRARY_PATH {{:{library}:{schematic.parent}}}"
    command = [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
               "-o", str(output), "-N", target.name, "-l", str(log),
               "--tcl", tcl, str(schematic)]
    try:
        result = subprocess.run(command, cwd=scratch, env=environment, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise NetlistError(f"xschem took over {TIMEOUT} s on {schematic}") from error
    log_text = log.read_text(errors="replace") if log.exists() else ""
    report = f"{' '.join(command)}\nexit {result.returncode}\n{result.stdout}{result.stderr}{log_text}"

    # exit 10 can come with a usable netlist, so the netlist and the log decide
    if result.returncode not in (0, 10):
        raise NetlistError(f"xschem failed\n{report}")
    if not target.is_file():
        raise NetlistError(f"xschem wrote no netlist\n{report}")
    text = target.read_text()
    missing = [line.strip() for line in text.splitlines() if "IS MISSING" in line]
    missing += [line.strip() for line in log_text.splitlines() if "Symbol not found" in line]
    if missing:
        raise NetlistError("missing symbols:\n" + "\n".join(missing) + f"\n{report}")
    if "Tcl_AppInit() error" in log_text:
        raise NetlistError(f"the xschemrc did not run to its end\n{report}")
    return text
