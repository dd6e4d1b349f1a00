"""Sizer proof: each prediction of the sizes file over the sizer bench's measurement"""

import json
import math
import os
import re
import sys
from pathlib import Path

# Row figure, the deck's figures and the sizes file's predictions behind it
RATIOS = {
    "wwl_delay_ratio": [("wwl_rise_ps", ("wwl", "rise_ps")), ("wwl_fall_ps", ("wwl", "fall_ps"))],
    "rwl_delay_ratio": [("rwl_rise_ps", ("rwl", "rise_ps")), ("rwl_fall_ps", ("rwl", "fall_ps"))],
    "clock_delay_ratio": [("clock_ps", ("clock", "write", "delay_ps"))],
    "precharge_ratio": [("precharge_ps", ("precharge", "settle_ps"))],
    "write_settle_ratio": [("write_settle_ps", ("write_settle", "fall", "settle_ps"))],
}


class ProofError(RuntimeError):
    """A measurement or a prediction that is missing or garbled"""


def measured(log):
    """The deck's figures by name; a figure printed twice or not as a number is refused."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", log):
        if name in found:
            raise ProofError(f"the run printed {name} twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise ProofError(f"the run printed {name} = {value}, not a number") from None
    return found


def predicted(sizes, corner, path):
    """The value at the end of path among the sizes file's predictions at corner."""
    value = sizes.get("predictions", {}).get(corner)
    if value is None:
        raise ProofError(f"the sizes file has no predictions at corner {corner}")
    for key in path:
        if not isinstance(value, dict) or key not in value:
            raise ProofError(f"the sizes file has no prediction {'.'.join(path)} at corner {corner}")
        value = value[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ProofError(f"the sizes file's prediction {'.'.join(path)} at {corner} is {value!r}")
    return float(value)


def worse(ratios):
    """The ratio farther from 1, as the proof band is: a factor either way."""
    return max(ratios, key=lambda ratio: abs(math.log(ratio)))


def ratios(figures, sizes, corner):
    """Each row's ratio, predicted over simulated, the worse one where a row has two edges."""
    found = {}
    for row, parts in RATIOS.items():
        each = []
        for figure, path in parts:
            if figure not in figures:
                raise ProofError(f"the run printed no {figure}")
            if not math.isfinite(figures[figure]) or figures[figure] <= 0:
                raise ProofError(f"the run printed {figure} = {figures[figure]}")
            each.append(predicted(sizes, corner, path) / figures[figure])
        found[row] = worse(each)
    return found


def main(argv):
    if len(argv) != 2:
        sys.exit("sizer_post: usage: sizer_post.py SIZES_FILE")
    for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER"):
        if name not in os.environ:
            sys.exit(f"sizer_post: {name} is not set")
    path = Path(argv[1])
    try:
        sizes = json.loads(path.read_text())
    except FileNotFoundError:
        sys.exit(f"sizer_post: {path}: sizes file not found")
    except (OSError, ValueError) as error:
        sys.exit(f"sizer_post: {path}: cannot read the sizes file ({error})")
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    try:
        figures = measured(log.read_text(errors="replace"))
        found = ratios(figures, sizes, os.environ["SIGNOFF_CORNER"])
    except FileNotFoundError:
        sys.exit(f"sizer_post: {log}: run log not found")
    except ProofError as error:
        sys.exit(f"sizer_post: {path}: {error}")
    for row, value in found.items():
        print(f"{row} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
