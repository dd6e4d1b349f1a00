"""argsizer command line"""

import argparse
import os
import sys

from . import characterise as characterisation
from .cells.rowcell import CellError
from .sizer import SizerError, Sizer, tables, write_sizes
from .sizing import SizesError
from .spec import SpecError, load_spec
from .tech import KitError
from .tile import TileError, compile_tile


def main(argv=None):
    parser = argparse.ArgumentParser(prog="argsizer", description="Burst-buffer compiler for SG13G2")
    commands = parser.add_subparsers(dest="command", required=True)

    size_parser = commands.add_parser("size", help="size the periphery from a specification file")
    size_parser.add_argument("--spec", required=True, help="specification file (TOML), such as specs/hub16x8.toml")
    size_parser.add_argument("--out", default="sizes.json", help="sizes file to write (JSON)")

    compile_parser = commands.add_parser("compile", help="write the netlists, layout scripts and Makefile of a tile")
    compile_parser.add_argument("--words", type=int, required=True)
    compile_parser.add_argument("--bits", type=int, required=True)
    compile_parser.add_argument("--sizes", required=True, help="sizes file (JSON)")
    compile_parser.add_argument("--out", required=True, help="build folder; its name is the tile's")
    compile_parser.add_argument("--kit", default="ihp-sg13g2")

    characterise_parser = commands.add_parser(
        "characterise", help="measure the device constants in ngspice and read the wire capacitance",
        description="Measure the device constants at each corner and read the wire capacitance from the kit's "
                    "extraction rules. The chain needs both devices' capacitance, so both devices are run at "
                    "every corner; --devices chooses which are written.")
    characterise_parser.add_argument("--out", default="argsizer/data/device_constants.json", help="constants file (JSON)")
    characterise_parser.add_argument("--corners", default="tt,ss,ff")
    characterise_parser.add_argument("--devices", default=",".join(characterisation.DEVICES))
    characterise_parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1,
                                     help="ngspice runs at a time (default: one per core)")
    characterise_parser.add_argument("--work", default="build/characterise", help="folder for the run folders")
    characterise_parser.add_argument("--kit", default="ihp-sg13g2")

    arguments = parser.parse_args(argv)
    if arguments.command == "size":
        return run_size(arguments)
    if arguments.command == "characterise":
        return run_characterise(arguments)
    if arguments.command == "compile":
        try:
            tile = compile_tile(arguments.words, arguments.bits, arguments.sizes,
                                arguments.out, kit=arguments.kit)
        except (SizesError, KitError, TileError, CellError) as error:
            print(f"argsizer: error: {error}", file=sys.stderr)
            return 2
        print(f"argsizer: wrote {arguments.out} ({tile.words} words x {tile.bits} bits)")
    return 0


def run_size(arguments):
    """Size, then write the sizes file whole; a one-line error and exit 2 on any failure."""
    try:
        spec = load_spec(arguments.spec)
        document = Sizer(spec, report=lambda line: print(f"argsizer: {line}")).run()
        write_sizes(document, arguments.out)
    except (SpecError, SizerError, SizesError, OSError) as error:
        print(f"argsizer: error: {error}", file=sys.stderr)
        return 2
    print(tables(document))
    print(f"argsizer: wrote {arguments.out} in {document['passes']} passes")
    return 0


def run_characterise(arguments):
    """Measure, then write the constants file whole; a one-line error and exit 2 on any failure."""
    command = ["argsizer", "characterise"]
    for option, default in (("corners", "tt,ss,ff"), ("devices", ",".join(characterisation.DEVICES)),
                            ("kit", "ihp-sg13g2")):
        if getattr(arguments, option) != default:
            command += [f"--{option}", getattr(arguments, option)]
    command += ["--out", arguments.out]
    try:
        if arguments.jobs < 1:
            raise characterisation.CharacteriseError(f"--jobs must be at least 1, found {arguments.jobs}")
        corners = characterisation.parse_corners(arguments.corners)
        devices = characterisation.parse_devices(arguments.devices)
        kit = characterisation.open_kit(arguments.kit)
        document = characterisation.characterise(kit, corners, devices, arguments.work, arguments.jobs,
                                                 " ".join(command))
        characterisation.write_constants(document, arguments.out)
    except (characterisation.CharacteriseError, KitError, OSError) as error:
        print(f"argsizer: error: {error}", file=sys.stderr)
        return 2
    print(f"argsizer: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
