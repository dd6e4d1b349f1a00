"""Leakage bench figures from leakage.txt"""

import os
import sys
from pathlib import Path

from waveform import Unmeasurable, read_table, value_at

# The deck's windows: inputs low before the change at 5 us, high after it
WINDOWS = {"low": (90e-6, 100e-6), "high": (190e-6, 200e-6)}
INPUTS = ["clk", "we", "re"] + [f"d{bit}" for bit in range(8)]

# Largest distance of EN, an input or VDD from its level in a window, as a share of the supply
STRAY = 0.01


def through(time, values, start, stop):
    """Time points of a waveform from start to stop, both ends included."""
    if not time[0] <= start < stop <= time[-1]:
        raise Unmeasurable(f"the window {start * 1e6:g} to {stop * 1e6:g} us lies outside the run, "
                           f"which ends at {time[-1] * 1e6:.4g} us")
    inside = [(moment, value) for moment, value in zip(time, values) if start < moment < stop]
    return [(start, value_at(time, values, start))] + inside + [(stop, value_at(time, values, stop))]


def average(time, values, start, stop):
    """Mean of a waveform from start to stop, by the trapezoidal rule over its time points."""
    points = through(time, values, start, stop)
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def figures(table):
    time = table["time"]
    supply = max(table["vdd"])
    if supply <= 0:
        raise Unmeasurable("the supply never rises")

    results = {}
    for state, (start, stop) in WINDOWS.items():
        # Check that EN is low and every input at its state's level
        level = supply if state == "high" else 0.0
        wanted = {"vdd": supply, "en": 0.0} | dict.fromkeys(INPUTS, level)
        for name, target in wanted.items():
            worst = max(abs(value - target) for _, value in through(time, table[name], start, stop))
            if worst > STRAY * supply:
                raise Unmeasurable(f"{name} strays {worst:.3f} V from {target:.3f} V in the {state} window")

        # Average the supply current; the source's branch current is negative while it delivers
        current = -average(time, table["vdd#branch"], start, stop)
        if current <= 0:
            raise Unmeasurable(f"the supply takes in {-current * 1e9:.4g} nA on average in the {state} window")
        vddp = average(time, table["xdut.vddp"], start, stop)
        print(f"inputs {state}: {current * 1e9:.4g} nA from VDD with VDDP at {vddp:.4f} V, "
              f"{start * 1e6:g} to {stop * 1e6:g} us")
        results[f"{state}_ua"] = current * 1e6
        results[f"vddp_{state}_v"] = vddp

    results["off_ua"] = max(results["low_ua"], results["high_ua"])
    return results


def main():
    if "SIGNOFF_DIR" not in os.environ:
        sys.exit("leakage_post: SIGNOFF_DIR does not name the run folder")
    folder = Path(os.environ["SIGNOFF_DIR"])
    wanted = ["vdd", "vdd#branch", "xdut.vddp", "en"] + INPUTS
    try:
        results = figures(read_table(folder / "leakage.txt", wanted))
    except Unmeasurable as problem:
        sys.exit(f"leakage_post: {problem}")
    for name in ("low_ua", "high_ua", "off_ua"):
        print(f"{name} = {results[name]:.6g}")
    for name in ("vddp_low_v", "vddp_high_v"):
        print(f"{name} = {results[name]:.4f}")


if __name__ == "__main__":
    main()
