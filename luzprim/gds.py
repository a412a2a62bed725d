"""Writing a drawn layout to GDS, and reading a GDS file that a check was handed."""

import argparse
from pathlib import Path

import klayout.db as db

# GDS stream header record: length 6, type HEADER, two-byte integer data
HEADER = b"\x00\x06\x00\x02"


class GdsError(ValueError):
    pass


def read(gds_path):
    """The layout of a GDS file, refusing a missing, foreign or truncated file."""
    path = Path(gds_path)
    if not path.is_file():
        raise GdsError(f"{path}: no such GDS file")
    try:
        with path.open("rb") as stream:
            head = stream.read(len(HEADER))
    except OSError as error:
        raise GdsError(f"{path}: unreadable GDS ({error})") from error
    if head != HEADER:
        raise GdsError(f"{path}: not a GDS file (no GDS header record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GdsError(f"{path}: unreadable GDS ({error})") from error
    return layout


def write(layout, path):
    """Write the layout to path without KLayout's context records, which the kit's deck does not read."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)
    return path


def command(prog, name, write, argv=None):
    """The command line of a block's layout writer: write(gds folder) and print the file."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("--gds", default="build/gds", help=f"folder for {name}.gds")
    arguments = parser.parse_args(argv)
    print(write(arguments.gds))
    return 0
