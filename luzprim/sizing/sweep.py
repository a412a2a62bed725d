"""Sweep the kit's high-voltage MOS devices in ngspice and write their gm/ID tables."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import kit
from .gmid import header_line, table_name

LENGTHS = {
    "sg13_hv_nmos": (0.45, 0.7, 1, 2, 4),
    "sg13_hv_pmos": (0.5, 0.7, 1, 2, 4),
}
CORNERS = ("tt", "ss", "ff")
TEMPS = (-20, 27, 85)
VDS = (0.3, 0.6, 1.2)
VGS_FIRST = 0.30
VGS_STEP = 0.01
VGS_POINTS = 151
WIDTH_UM = 10
RAIL = 3.3              # source and body of the PMOS
AC_FREQUENCY = 1e6      # admittances for gm, gds and the capacitances
TIMEOUT = 300           # seconds for one curve
GENERATOR = "# written by luzprim.sizing.sweep (make tables) from the kit's PSP models; do not edit"

# ngspice -b exits 0 after many failed analyses, so its output is searched as well
FAILURE = re.compile(r"error|abort|singular|iteration limit|timestep too small|cannot|unknown", re.IGNORECASE)


class SweepError(RuntimeError):
    pass


def deck(device, corner, temp, l, vds):
    """Deck that sweeps VGS on two copies of one device and echoes op, ac and noise lines."""
    if device not in LENGTHS:
        raise SweepError(f"device {device!r} is not one of {', '.join(LENGTHS)}")
    if corner not in CORNERS:
        raise SweepError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    if device == "sg13_hv_pmos":
        source, drain, gate, first = "top", f"{RAIL - vds:.6g}", f"{RAIL} - vgs", f"{RAIL - VGS_FIRST:.6g}"
        rail = f"vtop top 0 {RAIL}\n"
    else:
        source, drain, gate, first = "0", f"{vds:.6g}", "vgs", f"{VGS_FIRST:.6g}"
        rail = ""
    size = f"w={WIDTH_UM}u l={l}u ng=1 m=1"
    return (
        f"* {device} gm/ID curve at L {l} um, VDS {vds} V, mos_{corner}, {temp} C\n"
        f".lib cornerMOShv.lib mos_{corner}\n"
        f".temp {temp}\n"
        f"{rail}"
        "\n"
        "* gate-driven copy for gm, cgg and the drain noise\n"
        f"xa da ga {source} {source} {device} {size}\n"
        f"vda da 0 dc {drain} ac 0\n"
        f"vga ga 0 dc {first} ac 1\n"
        "hmeas out 0 vda 1\n"
        "\n"
        "* drain-driven copy for gds, cgd and cdd\n"
        f"xb db gb {source} {source} {device} {size}\n"
        f"vdb db 0 dc {drain} ac 1\n"
        f"vgb gb 0 dc {first} ac 0\n"
        "\n"
        ".control\n"
        "set num_threads=1\n"
        "let k = 0\n"
        f"while k < {VGS_POINTS}\n"
        f"  let vgs = {VGS_FIRST} + k * {VGS_STEP}\n"
        f"  let vg = {gate}\n"
        "  alter vga dc = $&vg\n"
        "  alter vgb dc = $&vg\n"
        "  op\n"
        "  let id = abs(i(vda))\n"
        '  echo "op $&vgs $&id"\n'
        f"  ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}\n"
        f"  let omega = 2 * pi * {AC_FREQUENCY:g}\n"
        "  let gm = -real(i(vda))\n"
        "  let gds = -real(i(vdb))\n"
        "  let cgg = -imag(i(vga)) / omega\n"
        "  let cgd = imag(i(vgb)) / omega\n"
        "  let cdd = -imag(i(vdb)) / omega\n"
        '  echo "ac $&gm $&gds $&cgg $&cgd $&cdd"\n'
        "  noise v(out) vga lin 2 100k 1Meg\n"
        "  setplot noise1\n"
        "  let s0 = onoise_spectrum[0]\n"
        "  let s1 = onoise_spectrum[1]\n"
        '  echo "noise $&s0 $&s1"\n'
        "  setplot const\n"
        "  destroy all\n"
        "  let k = k + 1\n"
        "end\n"
        ".endc\n"
        ".end\n")


def ngspice(text, folder, timeout=TIMEOUT):
    """Run one deck in batch mode in folder with the kit's OSDI models; return its output."""
    binary = shutil.which("ngspice")
    if binary is None:
        raise SweepError("ngspice is not on the PATH")
    spiceinit = kit.kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SweepError(f"the kit has no {spiceinit}")
    folder = Path(folder)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "deck.sp").write_text(text)
    try:
        result = subprocess.run([binary, "-b", "deck.sp"], cwd=folder, env={**os.environ, "PDK": kit.KIT},
                                stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SweepError(f"ngspice took over {timeout} s on\n{text}") from error
    output = result.stdout + result.stderr
    failures = [line for line in output.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or failures:
        raise SweepError(f"ngspice failed (exit {result.returncode}) on\n{text}\n{output}")
    return result.stdout


def parse(output, l, vds):
    """Rows of one curve from the echoed op, ac and noise lines, per metre of width."""
    lines = [line.split() for line in output.splitlines() if line.split()[:1] in (["op"], ["ac"], ["noise"])]
    expected = ["op", "ac", "noise"] * VGS_POINTS
    if [fields[0] for fields in lines] != expected:
        raise SweepError(f"expected {VGS_POINTS} op, ac and noise lines in turn, got {len(lines)} lines:\n{output}")
    width = WIDTH_UM * 1e-6
    rows = []
    for index in range(VGS_POINTS):
        op, ac, noise = lines[3 * index:3 * index + 3]
        try:
            values = [float(text) for text in op[1:] + ac[1:] + noise[1:]]
        except ValueError:
            values = []
        if len(values) != 9 or not all(map(math.isfinite, values)):
            raise SweepError(f"garbled point {index} at L {l} um, VDS {vds} V: {op} {ac} {noise}")
        vgs, current, gm, gds, cgg, cgd, cdd, s100k, s1m = values
        if abs(vgs - (VGS_FIRST + index * VGS_STEP)) > 1e-6:
            raise SweepError(f"point {index} at L {l} um, VDS {vds} V sits at VGS {vgs} V")
        row = (l, vds, round(vgs, 4), current / width, gm / current, gds / current,
               cgg / width, cgd / width, cdd / width, s100k ** 2 / width, s1m ** 2 / width)
        if min(row) <= 0:
            raise SweepError(f"a value at L {l} um, VDS {vds} V, VGS {vgs:.2f} V is not positive: {row}")
        rows.append(row)
    return rows


def curve(device, corner, temp, l, vds):
    with tempfile.TemporaryDirectory(prefix="luzprim-sweep-") as folder:
        output = ngspice(deck(device, corner, temp, l, vds), folder)
    return device, corner, temp, parse(output, l, vds)


def table_text(device, corner, temp, rows):
    lines = [GENERATOR, f"# device {device} corner {corner} temp {temp}", header_line()]
    for row in rows:
        lines.append(" ".join(f"{value:.4g}" for value in row))
    return "\n".join(lines) + "\n"


def jobs():
    return [(device, corner, temp, l, vds)
            for device, lengths in LENGTHS.items() for corner in CORNERS for temp in TEMPS
            for l in lengths for vds in VDS]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m luzprim.sizing.sweep",
                                     description="write the gm/ID tables of the kit's HV MOS devices")
    parser.add_argument("--out", default="tables", help="folder of the tables (default: tables)")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1,
                        help="ngspice runs at once (default: one per core)")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("-j must be at least 1")

    start = time.monotonic()
    work = jobs()
    tables = {}
    with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = [pool.submit(curve, *job) for job in work]
        try:
            for future in futures:
                device, corner, temp, rows = future.result()
                tables.setdefault((device, corner, temp), []).extend(rows)
        except (SweepError, kit.KitError) as error:
            for future in futures:
                future.cancel()
            print(f"luzprim sweep: {error}", file=sys.stderr)
            return 1

    # tables are written only once every curve has run
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for (device, corner, temp), rows in tables.items():
        path = out / table_name(device, corner, temp)
        path.write_text(table_text(device, corner, temp, rows))
        print(path)
    print(f"{len(tables)} tables from {len(work)} curves in {time.monotonic() - start:.1f} s "
          f"on {arguments.jobs} processes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
