"""Pointer hold figures from pointer_hold.txt"""

import os
import sys
from pathlib import Path

from waveform import Unmeasurable, read_table, value_at

# The deck's stop and resume
STOP = 140e-9
RESUME = STOP + 100e-6

# Flip-flop 3 keeps a 1 on Q and Y1, flip-flop 4 a 0 on Q and Y2
KEPT_HIGH = ["xdut.pw3", "xdut.xffw3.y1", "xdut.xffw4.qb"]
KEPT_LOW = ["xdut.pw4", "xdut.xffw4.y2", "xdut.xffw3.qb"]


def through_stop(time, values):
    """Levels of a waveform from the stop to the resume, both ends included."""
    if time[-1] < RESUME:
        raise Unmeasurable(f"the run ends at {time[-1] * 1e6:.3f} us, before the resume at {RESUME * 1e6:.3f} us")
    inside = [value for moment, value in zip(time, values) if STOP < moment < RESUME]
    return [value_at(time, values, STOP)] + inside + [value_at(time, values, RESUME)]


def figures(table):
    time = table["time"]

    # Find each node's worst level through the stop
    lowest = {name: min(through_stop(time, table[name])) for name in KEPT_HIGH}
    highest = {name: max(through_stop(time, table[name])) for name in KEPT_LOW}
    for name in KEPT_HIGH:
        print(f"{name} kept at least {lowest[name]:.4f} V")
    for name in KEPT_LOW:
        print(f"{name} kept at most {highest[name]:.4f} V")

    return {"kept_high_min_v": min(lowest.values()), "kept_low_max_v": max(highest.values())}


def main():
    if "SIGNOFF_DIR" not in os.environ:
        sys.exit("pointer_hold_post: SIGNOFF_DIR does not name the run folder")
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        results = figures(read_table(folder / "pointer_hold.txt", KEPT_HIGH + KEPT_LOW))
    except Unmeasurable as problem:
        sys.exit(f"pointer_hold_post: {problem}")
    for name, value in results.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
