"""Pattern bench figures from pattern.txt"""

import math
import os
import sys
from bisect import bisect_left
from pathlib import Path

from make_pattern import CYCLES, WORDS, WORDS_MOVED, reads

SAMPLE_BEFORE_EDGE = 0.5e-9
ONE_ABOVE, ZERO_BELOW = 0.8, 0.2


class Unmeasurable(Exception):
    pass


def read_table(path, wanted):
    """Time and the wanted columns of a wrdata file, each a list of floats."""
    if not path.is_file():
        raise Unmeasurable(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise Unmeasurable(f"{path} is empty")
    header = [name.lower() for name in lines[0].split()]
    if header[:1] != ["time"]:
        raise Unmeasurable(f"{path.name} does not start with a time column")
    missing = [name for name in wanted if name not in header]
    if missing:
        raise Unmeasurable(f"{path.name} has no column {missing[0]}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise Unmeasurable(f"{path.name} line {number} has {len(words)} values, not {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise Unmeasurable(f"{path.name} line {number} is not all numbers") from None
        if not all(map(math.isfinite, values)):
            raise Unmeasurable(f"{path.name} line {number} holds a value that is not finite")
        if rows and values[0] < rows[-1][0]:
            raise Unmeasurable(f"{path.name} line {number} goes back in time")
        rows.append(values)
    if len(rows) < 2:
        raise Unmeasurable(f"{path.name} holds fewer than two time points")

    columns = list(zip(*rows))
    table = {"time": list(columns[0])}
    for name in wanted:
        table[name] = list(columns[header.index(name)])
    print(f"read {len(rows)} time points of {len(wanted)} vectors from {path.name}")
    return table


def value_at(time, values, at):
    """Linear interpolation of values at the moment at."""
    if not time[0] <= at <= time[-1]:
        raise Unmeasurable(f"{at * 1e9:.3f} ns lies outside the run")
    index = max(1, bisect_left(time, at))
    t0, t1 = time[index - 1], time[index]
    if t1 == t0:
        return values[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (at - t0) / (t1 - t0)


def rising_edges(time, clock, supply):
    """Moments where CLK rises through half the supply."""
    half = supply / 2
    return [time[index - 1] + (time[index] - time[index - 1]) * (half - clock[index - 1]) / (clock[index] - clock[index - 1])
            for index in range(1, len(time)) if clock[index - 1] < half <= clock[index]]


def energy(time, power, start, stop):
    """Trapezoidal integral of power from start to stop."""
    points = [(start, value_at(time, power, start))]
    points += [(moment, power[index]) for index, moment in enumerate(time) if start < moment < stop]
    points.append((stop, value_at(time, power, stop)))
    return sum((t1 - t0) * (p0 + p1) / 2 for (t0, p0), (t1, p1) in zip(points, points[1:]))


def figures(table):
    time = table["time"]
    supply = max(table["vdd"])
    if supply <= 0:
        raise Unmeasurable("the supply never rises")
    edges = rising_edges(time, table["clk"], supply)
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
