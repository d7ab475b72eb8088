# Command line

import argparse
import sys

from . import library
from .function import FunctionError
from .template import WF_DEFAULT, TemplateError


def _build(arguments):
    name = arguments.name or f"{arguments.function}_{arguments.drive}"
    raw = {"name": name, "function": arguments.function, "drive": arguments.drive,
           "wf": arguments.wf, "strap": arguments.strap, "kit": "none"}
    entry = library.read_entry(raw, 1, "the command line")
    built = library.build(entry, f"{arguments.out}/gds", f"{arguments.out}/views")
    print(f"{built.name}: {built.width:.2f} x {built.height:.2f} um, {built.area:.2f} um2, "
          f"{built.breaks} breaks, {built.tracks} tracks ({built.metal2} of horizontal Metal2), {built.seconds:.2f} s")


def _library(arguments):
    library.build_all(arguments.cells, arguments.gds, arguments.views, arguments.only or ())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="amplegate", description="High-drive static CMOS cells for IHP SG13G2")
    commands = parser.add_subparsers(dest="command", required=True)

    one = commands.add_parser("build", help="build one cell from a function string")
    one.add_argument("function", help="INV, BUF, NAND2 to NAND4, NOR2 to NOR4, AOI21, OAI21, ... or TIE")
    one.add_argument("--drive", type=int, required=True, help="drive in kit unit inverters")
    one.add_argument("--wf", type=float, default=WF_DEFAULT, help="NMOS finger width in um (0.40 to 1.20)")
    one.add_argument("--strap", default="m1", help="drain and source strap metal")
    one.add_argument("--name", help="cell name (default FUNCTION_DRIVE)")
    one.add_argument("--out", default="build/one", help="folder for the layout and views")
    one.set_defaults(run=_build)

    every = commands.add_parser("library", help="build every cell of library/cells.toml")
    every.add_argument("--cells", default="library/cells.toml")
    every.add_argument("--gds", default="build/gds")
    every.add_argument("--views", default="views")
    every.add_argument("--only", nargs="+", metavar="CELL", help="build these cells of the list and no other")
    every.set_defaults(run=_library)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (library.LibraryError, FunctionError, TemplateError, ValueError) as error:
        print(f"amplegate: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
