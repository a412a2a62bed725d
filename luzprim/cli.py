"""Command line: build the cells and their views, netlist the benches, compare the couplings of extracted pairs."""

import argparse
import os
import sys
from pathlib import Path

from . import catalog, couplings, rings, xschem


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


def coupling_twins(arguments):
    pairs = {params.name: params for params in catalog.DIFF_PAIRS}
    names = arguments.cells or list(pairs)
    unknown = [name for name in names if name not in pairs]
    if unknown:
        print(f"luzprim couplings: no differential pair named {', '.join(unknown)}", file=sys.stderr)
        return 2

    results = []
    try:
        for name in names:
            netlist = couplings.read_netlist(Path(arguments.netlists) / f"{name}.spice")
            if netlist.name != name:
                raise couplings.CouplingError(f"the netlist of {name} holds .subckt {netlist.name}")
            results.append((name, couplings.compare(netlist, pairs[name].sources)))
        document = couplings.report(results, arguments.run_text, catalog.COUPLING_MISSES)
    except couplings.CouplingError as error:
        print(f"luzprim couplings: {error}", file=sys.stderr)
        return 1

    # A twin that misses is listed in the document and does not fail the command.
    if not arguments.output:
        print(document, end="")
        return 0
    output = Path(arguments.output)
    try:
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text(document)
    except OSError as error:
        print(f"luzprim couplings: cannot write {output} ({error})", file=sys.stderr)
        return 1
    print(output)
    print(couplings.summary(results))
    return 0


def benches(arguments):
    """Netlist each testbench into a plain deck for signoff."""
    out = Path(arguments.out)
    for schematic in map(Path, arguments.schematics):
        scratch = out / "xschem" / schematic.stem
        try:
            text = xschem.netlist(schematic, arguments.views, scratch)
        except xschem.NetlistError as error:
            print(f"luzprim bench: {schematic}: {error}", file=sys.stderr)
            return 1
        deck = out / f"{schematic.stem}.spice"
        deck.write_text(text)
        print(deck)
    return 0


def ring_check(arguments):
    try:
        entries = rings.read_list(arguments.list)
    except rings.RingError as error:
        print(f"luzprim rings: {error}", file=sys.stderr)
        return 1

    failed = 0
    for ring in entries:
        try:
            verdict = rings.judge(ring, arguments.gds)
        except rings.RingError as error:
            print(f"luzprim rings: {error}", file=sys.stderr)
            failed += 1
            continue
        print(verdict.text)
        failed += not verdict.passed
    return 1 if failed else 0


def sizing_report(arguments):
    from .sizing import bench, gmid, lna, report
    try:
        spec = lna.read_spec(arguments.limits)
        tables = lna.table_source(arguments.tables)
        sized = lna.size(spec, tables)
        Path(arguments.params).write_text(lna.parameter_set(sized[0]))
        path = report.write(Path(arguments.output), spec, tables, sized, Path(arguments.scratch), arguments.run_text)
    except (lna.SizingError, gmid.TableError, bench.BenchError, OSError) as error:
        print(f"luzprim sizing: {error}", file=sys.stderr)
        return 1
    print(arguments.params)
    print(path)
    return 0


def results_page(arguments):
    from . import results
    try:
        text = results.render_corners(results.read_table(arguments.table), results.read_values(arguments.values),
                                      arguments.run_text)
        Path(arguments.output).write_text(text)
    except (results.ResultsError, OSError) as error:
        print(f"luzprim results: {error}", file=sys.stderr)
        return 1
    print(arguments.output)
    return 0


def offset_spread(arguments):
    from . import offset
    try:
        schematic, schematic_samples = offset.sigma(arguments.schematic, "schematic", arguments.corner)
        extracted, extracted_samples = offset.sigma(arguments.extracted, arguments.netlist, arguments.corner)
        if schematic_samples != extracted_samples:
            raise offset.OffsetError(f"{schematic_samples} samples on the schematic against "
                                     f"{extracted_samples} after extraction")
        agree, factor = offset.compare(schematic, extracted)
    except offset.OffsetError as error:
        print(f"luzprim offset: {error}", file=sys.stderr)
        return 1
    verdict = "agree" if agree else "do not agree"
    print(f"offset sigma at {arguments.corner} over {schematic_samples} samples: {schematic:.4g} mV on the schematic, "
          f"{extracted:.4g} mV after extraction, a factor of {factor:.3f} (at most {offset.LIMIT}): {verdict}")
    return 0 if agree else 1


def crossing_study(arguments):
    import time
    from . import crossings
    start = time.monotonic()
    try:
        plan = crossings.plan(".", arguments.block)
        out = arguments.out or plan.block.folder
        output = arguments.output or plan.block.report
        if not arguments.report_only:
            crossings.run(".", plan, out)
        study = crossings.study_from_runs(".", plan, logs=out)
        config = Path(out) / f"{plan.block.study}.toml"
        text = crossings.render(study, arguments.run_text, config.as_posix(), plan.config["include"],
                                plan.block, plan.extraction)
        Path(output).write_text(text)
    except (crossings.CrossingError, KeyError, OSError) as error:
        print(f"luzprim crossings: {error}", file=sys.stderr)
        return 1
    print(output)
    print(crossings.summary(study))
    if not arguments.report_only:
        print(f"the study took {(time.monotonic() - start) / 60:.1f} min")

    # A missed row is listed in the report. A voided run is listed too, and fails the command.
    if study.voided:
        print(f"luzprim crossings: {len(study.voided)} crossings have voided runs", file=sys.stderr)
        return 1
    return 0


def datasheet_page(arguments):
    from . import datasheet
    try:
        judged, page = datasheet.write(".", arguments.block, arguments.run_text, arguments.jobs, arguments.extracted)
    except (datasheet.DatasheetError, OSError) as error:
        print(f"luzprim datasheet: {error}", file=sys.stderr)
        return 1
    for entry in judged:
        print(f"{entry['row']['name']}: {entry['status']}")
    print(page)
    return 0


def picture(arguments):
    import klayout.lay as lay
    from . import kit
    source = Path(arguments.gds)
    if not source.is_file():
        print(f"luzprim picture: no GDS {source}", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(str(source), 0)
    view.load_layer_props(str(kit.kit_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(arguments.png, arguments.width, arguments.height)
    print(arguments.png)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="luzprim")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="draw cells into GDS and write their views")
    command.add_argument("cells", nargs="*", help="cell names (default: every cell)")
    command.add_argument("--gds", default="build/gds")
    command.add_argument("--views", default="build/views")
    command.set_defaults(run=build)
    command = commands.add_parser("couplings", help="compare the twin couplings of extracted differential pairs")
    command.add_argument("cells", nargs="*", help="pair names (default: every pair in the catalog)")
    command.add_argument("--netlists", metavar="DIR", default="build/signoff/primitives/netlists")
    command.add_argument("--run", dest="run_text", metavar="TEXT", required=True,
                         help="the run that made the netlists, named in the document")
    command.add_argument("--output", metavar="FILE", help="Markdown file (default: standard output)")
    command.set_defaults(run=coupling_twins)
    command = commands.add_parser("bench", help="netlist xschem testbenches into decks")
    command.add_argument("schematics", nargs="+")
    command.add_argument("--views", default="views", help="folder of the generated symbols")
    command.add_argument("--out", default="build/benches")
    command.set_defaults(run=benches)
    command = commands.add_parser("rings", help="check that each listed guard ring is closed, tied and contacted")
    command.add_argument("list", help="TOML file of [[ring]] entries")
    command.add_argument("--gds", metavar="DIR", default="build/gds", help="folder of the GDS files, one per ring cell")
    command.set_defaults(run=ring_check)
    command = commands.add_parser("sizing", help="size the LNA, write its parameter set, and the result with its half-circuit check")
    command.add_argument("--limits", default="signoff/lna.limits.toml")
    command.add_argument("--tables", default="tables")
    command.add_argument("--output", default="doc/sizing_result.rst")
    command.add_argument("--params", default="blocks/lna/params.toml", help="the LNA parameter set to write")
    command.add_argument("--scratch", default="build/sizing")
    command.add_argument("--run", dest="run_text", metavar="TEXT", required=True,
                         help="the run that makes the figures, named in the page")
    command.set_defaults(run=sizing_report)
    command = commands.add_parser("results", help="write the specification table of a signoff run as rst")
    command.add_argument("--table", default="build/signoff/lna/spec/table.md")
    command.add_argument("--values", default="build/signoff/lna/spec/values.csv")
    command.add_argument("--output", default="doc/lna_results.rst")
    command.add_argument("--run", dest="run_text", metavar="TEXT", required=True)
    command.set_defaults(run=results_page)
    command = commands.add_parser("offset", help="compare the offset sigma on the schematic and after extraction")
    command.add_argument("--schematic", required=True, help="spec/values.csv of a signoff sim run with --schematic")
    command.add_argument("--extracted", required=True, help="spec/values.csv of a signoff run on the layout")
    command.add_argument("--netlist", default="layout", help="the netlist column of the extracted values")
    command.add_argument("--corner", default="tt")
    command.set_defaults(run=offset_spread)
    command = commands.add_parser("crossings", help="run a block's benches at every crossing of its corners, outside CI")
    command.add_argument("--block", default="signoff/lna.toml",
                         help="the block's sign-off configuration, signoff/NAME.toml (default: the LNA's)")
    command.add_argument("--out", help="folder of the study configuration and run logs "
                                       "(default: build/crossings for the LNA, build/NAME_crossings for the others)")
    command.add_argument("--output", help="the report (default: doc/crossings.rst for the LNA, doc/NAME_crossings.rst for the others)")
    command.add_argument("--run", dest="run_text", metavar="TEXT", required=True,
                         help="the run that makes the figures, named in the report")
    command.add_argument("--report-only", action="store_true", help="write the report from the last study's runs")
    command.set_defaults(run=crossing_study)
    command = commands.add_parser("datasheet", help="run a block's CACE datasheet and write its page and plots")
    command.add_argument("--block", default="lna", metavar="NAME",
                         help="the block: its sheet datasheets/NAME.yaml on views/NAME.spice, judged against "
                              "signoff/NAME.toml, into datasheets/NAME.md (default: lna)")
    command.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                         help="ngspice runs at once (default: the cores this process may use)")
    command.add_argument("--run", dest="run_text", metavar="TEXT", required=True,
                         help="the run that makes the figures, named in the page")
    command.add_argument("--extracted", metavar="FILE",
                         help="the saved output of `signoff sim` for the reported figures on the extracted layout, "
                              "for a block that has them (make datasheet-extracted)")
    command.set_defaults(run=datasheet_page)
    command = commands.add_parser("picture", help="draw a GDS into a PNG with the kit's layer colours")
    command.add_argument("gds")
    command.add_argument("png")
    command.add_argument("--width", type=int, default=760)
    command.add_argument("--height", type=int, default=960)
    command.set_defaults(run=picture)
    arguments = parser.parse_args(argv)
    return arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
