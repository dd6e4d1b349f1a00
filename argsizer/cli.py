"""argsizer command line"""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from . import bench as benches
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

    bench_parser = commands.add_parser(
        "bench", help="run the project's benches on a design at corners and in mismatch samples",
        description="Run the benches of signoff/NAME.toml on the netlist of the design folder NAME, at the named "
                    "corners of its limits file, in a nominal run and the named number of mismatch samples. It "
                    "prints a table of the figures and writes them to a CSV. It reads no limit and judges "
                    "nothing: only signoff run judges the specification.")
    bench_parser.add_argument("folder", metavar="DESIGN_FOLDER", help="build folder holding NAME.spice, such as build/hub16x8")
    bench_parser.add_argument("--benches", help="benches of the configuration to run (default: all)")
    bench_parser.add_argument("--corners", help="corners of the limits file to run (default: all)")
    bench_parser.add_argument("--mc", type=int, default=0, help="mismatch samples at each corner (default: 0)")
    bench_parser.add_argument("--seed", type=int, default=1,
                              help="sample N runs with ngspice seed SEED + N, 1 or more; the nominal run is "
                                   "sample 0 (default: 1)")
    bench_parser.add_argument("--short", action="store_true",
                              help="run the short forms that sign-off runs; without it a deck with a "
                                   "'* long: NAME=VALUE' line runs with those parameters. No deck has one today, "
                                   "so --short changes nothing yet")
    bench_parser.add_argument("--extracted", action="store_true",
                              help="run the netlist that sign-off extracted, build/signoff/NAME/netlists/NAME.spice")
    bench_parser.add_argument("--csv", help="CSV to write (default: build/bench/NAME.csv under the project)")
    bench_parser.add_argument("--work", help="folder for the run folders (default: build/bench/NAME under the project)")
    bench_parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1,
                              help="ngspice runs at a time (default: one per core)")

    signoff_parser = commands.add_parser(
        "signoff", help="run signoff run on the design's configuration and pass its verdict through",
        description="Run signoff run signoff/NAME.toml from the project's root, with its output, last line and "
                    "exit status unchanged.")
    signoff_parser.add_argument("folder", metavar="DESIGN_FOLDER", help="build folder of the design, such as build/hub16x8")

    arguments = parser.parse_args(argv)
    if arguments.command == "size":
        return run_size(arguments)
    if arguments.command == "characterise":
        return run_characterise(arguments)
    if arguments.command == "bench":
        return run_bench(arguments)
    if arguments.command == "signoff":
        return run_signoff(arguments)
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


def run_bench(arguments):
    """Run the benches, then print the tables and write the CSV; a message and exit 2 on any failure."""
    try:
        if arguments.mc < 0:
            raise benches.BenchError(f"--mc must be 0 or more, found {arguments.mc}")
        if arguments.jobs < 1:
            raise benches.BenchError(f"--jobs must be at least 1, found {arguments.jobs}")
        if arguments.seed < 1:
            raise benches.BenchError(f"--seed must be at least 1, found {arguments.seed}")
        design = benches.open_design(arguments.folder, arguments.extracted)
        corners = (benches.pick(arguments.corners, design.corners, "corner") if arguments.corners is not None
                   else list(design.corners.values()))
        chosen = (benches.pick(arguments.benches, design.benches, "bench") if arguments.benches is not None
                  else list(design.benches.values()))
        decks = {bench.name: benches.read_deck(bench, design) for bench in chosen}
        runs = benches.plan(chosen, decks, corners, arguments.mc, arguments.seed, arguments.short)
        work = Path(arguments.work) if arguments.work else design.root / "build" / "bench" / design.name
        csv = Path(arguments.csv) if arguments.csv else design.root / "build" / "bench" / f"{design.name}.csv"
        netlist = "extracted" if design.extracted else "schematic"
        print(f"bench: {len(runs)} run{'s' * (len(runs) != 1)} of {design.name} ({netlist}), "
              f"{', '.join(bench.name for bench in chosen)} at {', '.join(corner.name for corner in corners)}, "
              f"{arguments.mc} mismatch sample{'s' * (arguments.mc != 1)} from seed {arguments.seed}, "
              f"{arguments.jobs} at a time")
        csv.unlink(missing_ok=True)
        rows, notes = benches.run_all(design, runs, decks, work, arguments.jobs,
                                      report=lambda line: print(line, flush=True))
        benches.write_csv(rows, csv)
    except (benches.BenchError, OSError) as error:
        print(f"argsizer: error: {error}", file=sys.stderr)
        return 2
    print()
    print(benches.tables(rows))
    for note in notes:
        print(f"note: {note}")
    print(f"argsizer: wrote {csv}")
    return 0


def run_signoff(arguments):
    """signoff run on the design's configuration, from the project's root, with its output and status unchanged."""
    name = Path(arguments.folder).resolve().name
    try:
        root = benches.find_root(arguments.folder, name)
    except benches.BenchError as error:
        print(f"argsizer: error: {error}", file=sys.stderr)
        return 2
    if shutil.which("signoff") is None:
        print("argsizer: error: the signoff command was not found", file=sys.stderr)
        return 2
    sys.stdout.flush()
    return subprocess.run(["signoff", "run", f"signoff/{name}.toml"], cwd=root).returncode


if __name__ == "__main__":
    sys.exit(main())
