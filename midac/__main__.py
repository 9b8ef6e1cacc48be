"""midac command line."""

import argparse
import json
import re
import sys
import time
from pathlib import Path

from midac import cap_array, datasheet, filter_netlist, library, placer, study
from midac.checks import layout, obligations
from midac.mimcap import UNIT_SIDE, Unit
from midac.shapes import LayoutError, check_output, write_file


def array(arguments):
    sources = [arguments.matrix, arguments.study, arguments.placement]
    if sum(source is not None for source in sources) != 1:
        raise LayoutError("give one of --matrix, --study with --pick, or --placement with --arrangement")
    pairs = (("--study", arguments.study, "--pick", arguments.pick),
             ("--placement", arguments.placement, "--arrangement", arguments.arrangement))
    for source, given, option, chosen in pairs:
        if given is not None and chosen is None:
            raise LayoutError(f"{source} needs {option}")
        if given is None and chosen is not None:
            raise LayoutError(f"{option} goes with {source}")
    if arguments.study is not None:
        rows = study.pick(arguments.study, arguments.pick)
    elif arguments.placement is not None:
        rows = placer.read_placement(arguments.placement, arguments.arrangement)
    else:
        rows = arguments.matrix.split(",") if arguments.matrix.strip() else []
    print(f"midac: drawing {arguments.name} from {len(rows)} rows")
    unit = Unit(arguments.side, arguments.side)
    ports = cap_array.write(rows, arguments.name, arguments.out, arguments.schematic, unit)
    print(f"midac: wrote {arguments.out} with ports {' '.join(ports)}")


def whole(what, text):
    """A whole number from the command line, or a message that names it."""
    if text is None:
        return None
    if not re.fullmatch(r"[+-]?[0-9]+", text.strip()):
        raise LayoutError(f"{what} must be a whole number, not {text!r}")
    return int(text)


def place(arguments):
    count_a, count_b = whole("N_A", arguments.count_a), whole("N_B", arguments.count_b)
    rows, columns = whole("--rows", arguments.rows), whole("--cols", arguments.cols)
    # Refuse a folder before the search, which can take a minute
    if arguments.out:
        check_output(arguments.out)
    started = time.perf_counter()
    result = placer.place(count_a, count_b, rows, columns)
    elapsed = time.perf_counter() - started
    rows, columns = result["grid"]
    if arguments.out:
        text = placer.format_placement(result, count_a, count_b)
        write_file(arguments.out, lambda file: file.write_text(text))
    if arguments.json:
        shown = {"grid": result["grid"], "arrangements": result["arrangements"]}
        print(json.dumps(shown, indent=2))
        for note in result["notes"]:
            print(f"midac: note: {note}", file=sys.stderr)
        return
    print(f"midac: {count_a} A and {count_b} B units on a {rows}x{columns} grid, {result['search']} search, "
          f"{elapsed:.2f} s")
    for name, arrangement in result["arrangements"].items():
        print(f"\n{name}: correlation {arrangement['correlation']:.4f}, centroid distance "
              f"{arrangement['centroid_distance']:.4f} pitches, ratio error per gradient "
              f"{arrangement['ratio_error_per_gradient']:.4f}")
        for row in arrangement["matrix"]:
            print("    " + " ".join(row))
    for note in result["notes"]:
        print(f"\nmidac: note: {note}")
    if arguments.out:
        print(f"\nmidac: wrote {arguments.out}")


def cell(arguments):
    if arguments.list:
        for name, about in library.CELLS.items():
            print(f"{name:36s} {about[0]}")
        return
    if arguments.name is None or arguments.out is None:
        raise LayoutError("give a cell and --out, or --list")
    print(f"midac: drawing {arguments.name}")
    ports = library.write(arguments.name, arguments.out)
    print(f"midac: wrote {arguments.out} with ports {' '.join(ports)}")


def sheet(arguments):
    print(f"midac: writing {arguments.out} from {arguments.source} and {arguments.run_folder}")
    check_output(arguments.out)
    try:
        datasheet.write_page(arguments.source, arguments.run_folder, arguments.out)
    except (datasheet.DatasheetError, OSError) as error:
        print(f"midac: {arguments.out} not written: {error}", file=sys.stderr)
        return 1
    print(f"midac: wrote {arguments.out}")


def filter_schematic(arguments):
    held = ", top plates held" if arguments.held_top_plates else ""
    print(f"midac: writing the 6/14 filter with {arguments.arrangement} arrays{held}")
    check_output(arguments.out)
    text = filter_netlist.write(arguments.arrangement, arguments.held_top_plates, arguments.out)
    write_file(arguments.out, lambda file: file.write_text(text))
    print(f"midac: wrote {arguments.out}")


def check_layout(arguments):
    listed = Path(arguments.obligations)
    if not listed.is_file():
        hint = ("; run check-layout from the repository's root, or give --obligations"
                if arguments.obligations == obligations.OBLIGATIONS else "")
        raise LayoutError(f"no obligations list at {listed.resolve()}{hint}")
    return layout.run(arguments.obligations, arguments.layout)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="midac", description="Matched layout primitives for SKY130")
    commands = parser.add_subparsers(dest="command", required=True)
    drawn = commands.add_parser("array", help="draw a unit-capacitor array")
    drawn.add_argument("--matrix", help="rows of A and B, top row first, separated by commas")
    drawn.add_argument("--study", help="a study_matrices file")
    drawn.add_argument("--pick", help="the study's matrix, such as 6/14:d")
    drawn.add_argument("--placement", help="a placement file written by midac place --out")
    drawn.add_argument("--arrangement", choices=placer.ARRANGEMENTS, help="the placement's arrangement")
    drawn.add_argument("--name", required=True, help="top cell name")
    drawn.add_argument("--side", type=float, default=UNIT_SIDE, help=f"unit capm side in um (default {UNIT_SIDE})")
    drawn.add_argument("--schematic", help="schematic whose unit counts the matrix must match")
    drawn.add_argument("--out", required=True, help="GDS to write")
    drawn.set_defaults(run=array)
    placing = commands.add_parser("place", help="write the four arrangements of N_A and N_B units")
    placing.add_argument("count_a", metavar="NA", help="units of C_A")
    placing.add_argument("count_b", metavar="NB", help="units of C_B")
    placing.add_argument("--rows", help="grid rows (with --cols); default the most nearly square grid")
    placing.add_argument("--cols", help="grid columns (with --rows)")
    placing.add_argument("--json", action="store_true", help="print one JSON object")
    placing.add_argument("--out", help="also write a placement file for midac array --placement")
    placing.set_defaults(run=place)
    drawn_cell = commands.add_parser("cell", help="draw a cell of the library")
    drawn_cell.add_argument("name", nargs="?", help="the cell; --list names them")
    drawn_cell.add_argument("--out", help="GDS to write")
    drawn_cell.add_argument("--list", action="store_true", help="list the cells and stop")
    drawn_cell.set_defaults(run=cell)
    written = commands.add_parser("datasheet", help="write a datasheet page from its source and a signoff run")
    written.add_argument("source", help="the page's source, such as doc/source/switch.rst")
    written.add_argument("--run", dest="run_folder", required=True, help="signoff's run folder, such as build/signoff/primitives")
    written.add_argument("--out", required=True, help="the page to write")
    written.set_defaults(run=sheet)
    filtered = commands.add_parser("filter", help="write the schematic of the 6/14 filter")
    filtered.add_argument("--arrangement", choices=placer.ARRANGEMENTS, default="centroid_correlated",
                          help="the arrays' arrangement (default %(default)s)")
    filtered.add_argument("--held-top-plates", action="store_true",
                          help="bench variant: hold C_A's top plate in P1 and C_B's in P2 at VCMI")
    filtered.add_argument("--out", required=True, help="the netlist to write")
    filtered.set_defaults(run=filter_schematic)
    checked = commands.add_parser("check-layout", help="check the arrays and guard rings of the obligations list")
    checked.add_argument("--obligations", default=obligations.OBLIGATIONS,
                         help="the obligations list (default %(default)s)")
    checked.add_argument("--layout", default=obligations.LAYOUT,
                         help="GDS of an obligation without a layout key, {cell} standing for its cell "
                              "(default %(default)s)")
    checked.set_defaults(run=check_layout)
    arguments = parser.parse_args(argv)
    try:
        code = arguments.run(arguments)
    except LayoutError as error:
        print(f"midac: {error}", file=sys.stderr)
        return 2
    return code or 0


if __name__ == "__main__":
    sys.exit(main())
