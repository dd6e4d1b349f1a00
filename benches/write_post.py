"""Write bench figures from write.txt"""

import os
import sys
from pathlib import Path

from waveform import Unmeasurable, crossing, leaves_level, read_table, supply_and_edges, value_at

WRITES = 16
ROW_OF_WORD = [0, 3, 4, 7, 8, 11, 12, 15, 14, 13, 10, 9, 6, 5, 2, 1]


def data_of(write):
    """Byte of write number write: 0x55 on odd numbers, 0xAA on even ones."""
    return 0x55 if write % 2 else 0xAA


def word_of(write):
    return write % 16


def droop(table, start, end):
    """Largest VDD minus VDDP from start to end, both ends included."""
    time, supply, periphery = table["time"], table["vdd"], table["xdut.vddp"]
    drops = [value_at(time, supply, at) - value_at(time, periphery, at) for at in (start, end)]
    drops += [high - low for moment, high, low in zip(time, supply, periphery) if start < moment < end]
    return max(drops)


def figures(table):
    time = table["time"]
    supply, edges = supply_and_edges(table)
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

    # Take the droop of VDDP over the accesses
    drop = droop(table, edges[0], edges[-1])
    print(f"took the VDDP droop from edge 1 at {edges[0] * 1e9:.2f} ns to edge {len(edges)} at {edges[-1] * 1e9:.2f} ns")

    print(f"sampled {len(ones)} written ones and {len(zeros)} written zeros over {WRITES} writes")
    return {"stored_one_v": min(ones), "stored_zero_v": max(zeros), "hold_margin_ns": min(margins) * 1e9,
            "vddp_droop_mv": drop * 1e3}


def main():
    if "SIGNOFF_DIR" not in os.environ:
        sys.exit("write_post: SIGNOFF_DIR does not name the run folder")
    folder = Path(os.environ["SIGNOFF_DIR"])
    wanted = ["clk", "vdd", "xdut.vddp"]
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
    print(f"vddp_droop_mv = {results['vddp_droop_mv']:.2f}")


if __name__ == "__main__":
    main()
