"""Wake bench figures from wake.txt"""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

from waveform import Unmeasurable, crossing, read_table, supply_and_edges, value_at

NEVER_READY_NS = 1000.0
SAMPLE_BEFORE_EDGE = 0.5e-9
ONE_ABOVE, ZERO_BELOW = 0.8, 0.2
LAST_EDGE = 38

# READY that rises this close before an edge may be taken at that edge or
# at the next one, so the second wake's read-back accepts either
READY_SETUP = 1e-9

# D at each edge where WE is high, as wake.sp drives it
DATA = {8: 0x35, 9: 0xCA, 10: 0x71, 11: 0x8E, 12: 0x2B}
DATA |= {edge: 0x96 for edge in range(18, 29)}
DATA |= {29: 0x69, 30: 0xA5, 31: 0x5A, 32: 0xC3, 33: 0x3C, 34: 0x0F}


@dataclass(frozen=True)
class Wake:
    """One wake of the deck, by its edges numbered from 1.

    EN rises just after edge after, and READY must be high by edge deadline.
    WE is high at the edges writes, and the reads return words 1, 2 and so on.
    """

    name: str
    after: int
    deadline: int
    writes: tuple
    reads: tuple


COLD = Wake("cold wake", 1, 7, tuple(range(8, 13)), (13, 14, 15))
SECOND = Wake("second wake", 27, 33, tuple(range(18, 35)), (35, 36))
EN_FALLS_AFTER = 17


def byte_at(table, supply, at):
    """The Q byte at the moment at, or None where a bit is neither a clean 1 nor a clean 0."""
    value = 0
    for bit in range(8):
        level = value_at(table["time"], table[f"q{bit}"], at) / supply
        if ZERO_BELOW <= level <= ONE_ABOVE:
            return None
        value |= (level > ONE_ABOVE) << bit
    return value


def shown(value):
    return "a middle level" if value is None else f"0x{value:02X}"


def en_events(table, supply, edges):
    """EN's cold rise, fall and second rise, each in the cycle that the deck gives it."""
    time, enable = table["time"], table["en"]
    rise = crossing(time, enable, supply / 2, True, time[0], "EN")
    fall = crossing(time, enable, supply / 2, False, rise, "EN")
    again = crossing(time, enable, supply / 2, True, fall, "EN")
    for moment, after, what in ((rise, COLD.after, "rises"), (fall, EN_FALLS_AFTER, "falls"),
                                (again, SECOND.after, "rises again")):
        if not edges[after - 1] < moment < edges[after]:
            raise Unmeasurable(f"EN {what} at {moment * 1e9:.3f} ns, not between edges {after} and {after + 1}")
    return rise, again


def judge(table, supply, edges, wake, enabled):
    """Time from EN to READY of one wake in ns, or NEVER_READY_NS with the reason."""
    time, ready = table["time"], table["ready"]
    if value_at(time, ready, enabled) > supply / 2:
        return NEVER_READY_NS, "READY is already high when EN rises"

    # Find READY's rise by the deadline
    try:
        risen = crossing(time, ready, supply / 2, True, enabled, "READY")
    except Unmeasurable:
        risen = None
    if risen is None or risen > edges[wake.deadline - 1]:
        return NEVER_READY_NS, f"READY not high by edge {wake.deadline}"
    first = next(n for n in range(1, LAST_EDGE + 1) if edges[n - 1] >= risen)

    # Require READY high to the last sample
    end = edges[wake.reads[-1] + 1] - SAMPLE_BEFORE_EDGE
    try:
        fallen = crossing(time, ready, supply / 2, False, risen, "READY")
    except Unmeasurable:
        fallen = None
    if fallen is not None and fallen < end:
        return NEVER_READY_NS, f"READY falls again at {fallen * 1e9:.3f} ns"

    # Check Q low up to the first read
    checked = [n for n in range(first, wake.reads[0] + 2) if edges[n - 1] - SAMPLE_BEFORE_EDGE > risen]
    for n in checked:
        value = byte_at(table, supply, edges[n - 1] - SAMPLE_BEFORE_EDGE)
        if value != 0:
            return NEVER_READY_NS, f"Q shows {shown(value)} at edge {n}, before the first read"

    # Compare the read-back
    read = [byte_at(table, supply, edges[n + 1] - SAMPLE_BEFORE_EDGE) for n in wake.reads]
    starts = [first, first + 1] if edges[first - 1] - risen < READY_SETUP else [first]
    expected = [[DATA[n] for n in wake.writes if n >= start][:len(read)] for start in starts]
    if read not in expected:
        return NEVER_READY_NS, (f"read back {' '.join(map(shown, read))}, "
                                f"not {' '.join(map(shown, expected[0]))}")
    note = f"Q low at {len(checked)} edges, read back {' '.join(map(shown, read))}"
    return (risen - enabled) * 1e9, note


def figures(table):
    time = table["time"]
    supply, edges = supply_and_edges(table)
    if len(edges) < LAST_EDGE:
        raise Unmeasurable(f"only {len(edges)} rising CLK edges, and the wakes need {LAST_EDGE}")
    cold, second = en_events(table, supply, edges)

    # Judge both wakes, keep the later
    results = []
    for wake, enabled in ((COLD, cold), (SECOND, second)):
        ready_ns, note = judge(table, supply, edges, wake, enabled)
        shown_ns = "never ready" if ready_ns == NEVER_READY_NS else f"READY {ready_ns:.3f} ns after EN"
        print(f"{wake.name}: EN at {enabled * 1e9:.3f} ns, {shown_ns}; {note}")
        results.append(ready_ns)

    # Take the cold wake's peak current
    stop = edges[COLD.after]
    current = [-amperes for moment, amperes in zip(time, table["vdd#branch"]) if cold <= moment <= stop]
    current += [-value_at(time, table["vdd#branch"], moment) for moment in (cold, stop)]
    return {"ready_ns": max(results), "inrush_ma": max(current) * 1e3}


def main():
    if "SIGNOFF_DIR" not in os.environ:
        sys.exit("wake_post: SIGNOFF_DIR does not name the run folder")
    folder = Path(os.environ["SIGNOFF_DIR"])
    wanted = ["clk", "vdd", "vdd#branch", "en", "ready"] + [f"q{bit}" for bit in range(8)]
    try:
        results = figures(read_table(folder / "wake.txt", wanted))
    except Unmeasurable as problem:
        sys.exit(f"wake_post: {problem}")
    print(f"ready_ns = {results['ready_ns']:.3f}")
    print(f"inrush_ma = {results['inrush_ma']:.4f}")


if __name__ == "__main__":
    main()
