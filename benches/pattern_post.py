"""Pattern bench figures from pattern.txt"""

import os
import sys
from pathlib import Path

from make_pattern import CYCLES, WORDS, WORDS_MOVED, reads
from waveform import Unmeasurable, read_table, supply_and_edges, value_at

SAMPLE_BEFORE_EDGE = 0.5e-9
ONE_ABOVE, ZERO_BELOW = 0.8, 0.2


def energy(time, power, start, stop):
    """Trapezoidal integral of power from start to stop."""
    points = [(start, value_at(time, power, start))]
    points += [(moment, power[index]) for index, moment in enumerate(time) if start < moment < stop]
    points.append((stop, value_at(time, power, stop)))
    return sum((t1 - t0) * (p0 + p1) / 2 for (t0, p0), (t1, p1) in zip(points, points[1:]))


def figures(table):
    time = table["time"]
    supply, edges = supply_and_edges(table)
    if len(edges) < len(CYCLES):
        raise Unmeasurable(f"only {len(edges)} rising CLK edges, and the pattern needs {len(CYCLES)}")

    # Judge each bit of every read
    errors = 0
    for number, word in reads():
        at = edges[number + 1] - SAMPLE_BEFORE_EDGE
        for bit in range(8):
            level = value_at(time, table[f"q{bit}"], at) / supply
            read = 1 if level > ONE_ABOVE else 0 if level < ZERO_BELOW else None
            errors += read != (WORDS[word] >> bit & 1)
    print(f"judged {len(reads())} reads of 8 bits")

    # Supply energy over the pattern
    last = reads()[-1][0] + 2
    power = [-voltage * current for voltage, current in zip(table["vdd"], table["vdd#branch"])]
    total = energy(time, power, edges[0], edges[last - 1])
    return {"bit_errors": errors, "energy_pj": total / WORDS_MOVED * 1e12}


def main():
    if "SIGNOFF_DIR" not in os.environ:
        sys.exit("pattern_post: SIGNOFF_DIR does not name the run folder")
    folder = Path(os.environ["SIGNOFF_DIR"])
    wanted = ["clk", "vdd", "vdd#branch"] + [f"q{bit}" for bit in range(8)]
    try:
        results = figures(read_table(folder / "pattern.txt", wanted))
    except Unmeasurable as problem:
        sys.exit(f"pattern_post: {problem}")
    print(f"bit_errors = {results['bit_errors']}")
    print(f"energy_pj = {results['energy_pj']:.4f}")


if __name__ == "__main__":
    main()
