"""Waveform tables of the benches: read, interpolate, find crossings"""

import math
from bisect import bisect_left


class Unmeasurable(Exception):
    pass


def canonical(name):
    # Read dots as underscores, since an extracted run names the storage node xdut.xcell_R_B_sn
    return name.lower().replace(".", "_")


def read_table(path, wanted):
    """Time and the wanted columns of a wrdata file, each a list of floats."""
    if not path.is_file():
        raise Unmeasurable(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise Unmeasurable(f"{path} is empty")
    header = [canonical(name) for name in lines[0].split()]
    if header[:1] != ["time"]:
        raise Unmeasurable(f"{path.name} does not start with a time column")
    missing = [name for name in wanted if canonical(name) not in header]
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
        table[name] = list(columns[header.index(canonical(name))])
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


def segments(time, values, start):
    """Straight pieces of a waveform from the moment start on."""
    index = bisect_left(time, start)
    if index >= len(time):
        return
    before_time, before = start, value_at(time, values, start)
    for index in range(index, len(time)):
        if time[index] > before_time:
            yield before_time, before, time[index], values[index]
            before_time, before = time[index], values[index]


def crossing(time, values, level, rising, start, what):
    """First moment after start where values cross level in the given direction."""
    for t0, v0, t1, v1 in segments(time, values, start):
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            return t0 + (t1 - t0) * (level - v0) / (v1 - v0)
    edge = "rise" if rising else "fall"
    raise Unmeasurable(f"{what} does not {edge} through {level:.3f} V after {start * 1e9:.3f} ns")


def leaves_level(time, values, start, step):
    """First moment after start where values move step away from their level at start, or None."""
    level = value_at(time, values, start)
    for t0, v0, t1, v1 in segments(time, values, start):
        if abs(v1 - level) >= step:
            target = level + math.copysign(step, v1 - level)
            return t0 + (t1 - t0) * (target - v0) / (v1 - v0)
    return None


def rising_edges(time, clock, supply):
    """Moments where CLK rises through half the supply."""
    return [t0 + (t1 - t0) * (supply / 2 - v0) / (v1 - v0)
            for t0, v0, t1, v1 in segments(time, clock, time[0]) if v0 < supply / 2 <= v1]


def supply_and_edges(table):
    """Highest supply level and the rising CLK edges of a table with vdd and clk."""
    supply = max(table["vdd"])
    if supply <= 0:
        raise Unmeasurable("the supply never rises")
    return supply, rising_edges(table["time"], table["clk"], supply)
