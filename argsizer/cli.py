"""argsizer command line"""

import argparse
import sys

from .cells.rowcell import CellError
from .sizing import SizesError
from .tech import KitError
from .tile import TileError, compile_tile


def main(argv=None):
    parser = argparse.ArgumentParser(prog="argsizer", description="Burst-buffer compiler for SG13G2")
    commands = parser.add_subparsers(dest="command", required=True)

    compile_parser = commands.add_parser("compile", help="write the netlists, layout scripts and Makefile of a tile")
    compile_parser.add_argument("--words", type=int, required=True)
    compile_parser.add_argument("--bits", type=int, required=True)
    compile_parser.add_argument("--sizes", required=True, help="sizes file (JSON)")
    compile_parser.add_argument("--out", required=True, help="build folder; its name is the tile's")
    compile_parser.add_argument("--kit", default="ihp-sg13g2")

    arguments = parser.parse_args(argv)
    if arguments.command == "compile":
        try:
            tile = compile_tile(arguments.words, arguments.bits, arguments.sizes,
                                arguments.out, kit=arguments.kit)
        except (SizesError, KitError, TileError, CellError) as error:
            print(f"argsizer: error: {error}", file=sys.stderr)
            return 2
        print(f"argsizer: wrote {arguments.out} ({tile.words} words x {tile.bits} bits)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
