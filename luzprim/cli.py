"""Command line: build the primitive cells and their views."""

import argparse
import sys

from . import catalog


def build(arguments):
    table = catalog.builders()
    names = arguments.cells or sorted(table)
    unknown = [name for name in names if name not in table]
    if unknown:
        print(f"luzprim: no cell named {', '.join(unknown)}", file=sys.stderr)
        return 2
    for name in names:
        cell = table[name]()
        for path in cell.write(arguments.gds, arguments.views):
            print(path)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="luzprim")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="draw cells into GDS and write their views")
    command.add_argument("cells", nargs="*", help="cell names (default: every cell)")
    command.add_argument("--gds", default="build/gds")
    command.add_argument("--views", default="build/views")
    command.set_defaults(run=build)
    arguments = parser.parse_args(argv)
    return arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
