"""midac command line."""

import argparse
import sys

from midac import cap_array, study
from midac.checks import centroid
from midac.mimcap import UNIT_SIDE, Unit
from midac.shapes import LayoutError


def array(arguments):
    if bool(arguments.study) == bool(arguments.matrix):
        raise LayoutError("give either --matrix or --study with --pick")
    rows = study.pick(arguments.study, arguments.pick or "") if arguments.study else arguments.matrix.split(",")
    print(f"midac: drawing {arguments.name} from {len(rows)} rows")
    unit = Unit(arguments.side, arguments.side)
    ports = cap_array.write(rows, arguments.name, arguments.out, arguments.schematic, unit)
    print(f"midac: wrote {arguments.out} with ports {' '.join(ports)}")


def check_layout(arguments):
    return centroid.run(arguments.obligations, arguments.layout)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="midac", description="Matched layout primitives for SKY130")
    commands = parser.add_subparsers(dest="command", required=True)
    drawn = commands.add_parser("array", help="draw a unit-capacitor array")
    drawn.add_argument("--matrix", help="rows of A and B, top row first, separated by commas")
    drawn.add_argument("--study", help="a study_matrices file")
    drawn.add_argument("--pick", help="the study's matrix, such as 6/14:d")
    drawn.add_argument("--name", required=True, help="top cell name")
    drawn.add_argument("--side", type=float, default=UNIT_SIDE, help=f"unit capm side in um (default {UNIT_SIDE})")
    drawn.add_argument("--schematic", help="schematic whose unit counts the matrix must match")
    drawn.add_argument("--out", required=True, help="GDS to write")
    drawn.set_defaults(run=array)
    checked = commands.add_parser("check-layout", help="check the arrays of the obligations list in their GDS")
    checked.add_argument("--obligations", default=centroid.OBLIGATIONS,
                         help="the obligations list (default %(default)s)")
    checked.add_argument("--layout", default=centroid.LAYOUT,
                         help="GDS of an array without a layout key, {cell} standing for its cell (default %(default)s)")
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
