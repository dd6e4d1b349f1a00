"""Write bench figures from write.txt"""

import math
import os
import sys
from bisect import bisect_left
from pathlib import Path

WRITES = 16
ROW_OF_WORD = [0, 3, 4, 7, 8, 11, 12, 15, 14, 13, 10, 9, 6, 5, 2, 1]


class Unmeasurable(Exception):
    pass


def data_of(write):
    """Byte of write number write: 0x55 on odd numbers, 0xAA on even ones."""
    return 0x55 if write % 2 else 0xAA


def word_of(write):
    return write % 16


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


def figures(table):
    time = table["time"]
    supply = max(table["vdd"])
    if supply <= 0:
        raise Unmeasurable("the supply never rises")
    edges = rising_edges(time, table["clk"], supply)
    if len(edges) < WRITES + 1:
        raise Unmeasurable(f"only {len(edges)} rising CLK edges, and the writes need {WRITES + 1}")

    ones, zeros, margins = [], [], []
    for write in range(1, WRITES + 1):
        word = word_of(write)
        row = ROW_OF_WORD[word]
        line = table[f"xdut.wwl{word}"]
        ending = edges[write]

        # Find the pulse and its 10 % point
        raised = crossing(time, line, supply / 2, True, edges[write - 1], f"WWL{word} of write {write}")
        if raised > ending:
            raise Unmeasurable(f"WWL{word} of write {write} rises only after the edge that ends it")
        closed = crossing(time, line, 0.1 * supply, False, raised, f"WWL{word} of write {write}")

        # Sample the word's storage nodes
        for bit in range(8):
            level = value_at(time, table[f"xdut.xcell_{row}_{bit}.sn"], closed)
            (ones if data_of(write) >> bit & 1 else zeros).append(level)

        # Time the first WBL change after the edge that ends the pulse.  Watch
        # from the pulse's rise, so that a change before that edge counts too.
        changes = [leaves_level(time, table[f"xdut.wbl{bit}"], raised, 0.1 * supply) for bit in range(8)]
        changes = [moment for moment in changes if moment is not None]
        if not changes:
            raise Unmeasurable(f"no WBL changes after the pulse of write {write}")
        margins.append(min(changes) - closed)

    print(f"sampled {len(ones)} written ones and {len(zeros)} written zeros over {WRITES} writes")
    return {"stored_one_v": min(ones), "stored_zero_v": max(zeros), "hold_margin_ns": min(margins) * 1e9}


def main():
    if "SIGNOFF_DIR" not in os.environ:
        sys.exit("write_post: SIGNOFF_DIR does not name the run folder")
    folder = Path(os.environ["SIGNOFF_DIR"])
    wanted = ["clk", "vdd"]
    wanted += [f"xdut.wwl{word}" for word in range(16)]
    wanted += [f"xdut.wbl{bit}" for bit in range(8)]
    wanted += [f"xdut.xcell_{row}_{bit}.sn" for row in range(16) for bit in range(8)]
    try:
        results = figures(read_table(folder / "write.txt", wanted))
    except Unmeasurable as problem:
        sys.exit(f"write_post: {problem}")
    print(f"stored_one_v = {results['stored_one_v']:.4f}")
    print(f"stored_zero_v = {results['stored_zero_v']:.4f}")
    print(f"hold_margin_ns = {results['hold_margin_ns']:.4f}")


if __name__ == "__main__":
    main()
