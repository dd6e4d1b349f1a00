"""Pattern bench figures from pattern.txt"""

import argparse
import os
import sys
from pathlib import Path

from make_pattern import HUB16X8, for_tile
from tile_netlist import TileError
from waveform import Unmeasurable, read_table, supply_and_edges, value_at

SAMPLE_BEFORE_EDGE = 0.5e-9
ONE_ABOVE, ZERO_BELOW = 0.8, 0.2


def energy(time, power, start, stop):
    """Trapezoidal integral of power from start to stop."""
    points = [(start, value_at(time, power, start))]
    points += [(moment, power[index]) for index, moment in enumerate(time) if start < moment < stop]
    points.append((stop, value_at(time, power, stop)))
    return sum((t1 - t0) * (p0 + p1) / 2 for (t0, p0), (t1, p1) in zip(points, points[1:]))


def figures(table, pattern=HUB16X8):
    time = table["time"]
    supply, edges = supply_and_edges(table)
    if len(edges) < len(pattern.cycles):
        raise Unmeasurable(f"only {len(edges)} rising CLK edges, and the pattern needs {len(pattern.cycles)}")

    # Judge each bit of every read
    errors = 0
    for number, word in pattern.reads():
        at = edges[number + 1] - SAMPLE_BEFORE_EDGE
        for bit in range(8):
            level = value_at(time, table[f"q{bit}"], at) / supply
            read = 1 if level > ONE_ABOVE else 0 if level < ZERO_BELOW else None
            errors += read != (pattern.data[word] >> bit & 1)
    print(f"judged {len(pattern.reads())} reads of 8 bits of {pattern.tile}")

    # Supply energy over the pattern
    last = pattern.reads()[-1][0] + 2
    power = [-voltage * current for voltage, current in zip(table["vdd"], table["vdd#branch"])]
    total = energy(time, power, edges[0], edges[last - 1])
    return {"bit_errors": errors, "energy_pj": total / pattern.words_moved * 1e12}


def main():
    parser = argparse.ArgumentParser(description="Figures of a pattern bench run, for hub16x8's committed deck "
                                                 "or for the deck generated in a tile's build folder")
    parser.add_argument("--tile", help="build folder of the tile whose generated deck ran, such as build/hub8x8")
    arguments = parser.parse_args()
    if "SIGNOFF_DIR" not in os.environ:
        sys.exit("pattern_post: SIGNOFF_DIR does not name the run folder")
    folder = Path(os.environ["SIGNOFF_DIR"])
    wanted = ["clk", "vdd", "vdd#branch"] + [f"q{bit}" for bit in range(8)]
    try:
        pattern = HUB16X8 if arguments.tile is None else for_tile(arguments.tile)
        results = figures(read_table(folder / "pattern.txt", wanted), pattern)
    except (Unmeasurable, TileError, ValueError) as problem:
        sys.exit(f"pattern_post: {problem}")
    print(f"bit_errors = {results['bit_errors']}")
    print(f"energy_pj = {results['energy_pj']:.4f}")


if __name__ == "__main__":
    main()
