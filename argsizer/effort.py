"""Logical effort of gate chains"""

import math

# Allow this many stages beyond the ideal count before giving up the search
SEARCH_MARGIN = 4


class EffortError(ValueError):
    """A chain that logical effort cannot size"""


def chain_delay(path_effort, stages, fixed_stages=0, fixed_parasitic=0.0, inverter_parasitic=1.0):
    """Delay of a chain in units of tau: the stage efforts plus every stage's parasitic delay.

    The chain holds fixed_stages logic gates, whose parasitic delays add up to
    fixed_parasitic, and inverters for the rest of its stages.
    """
    if path_effort <= 0:
        raise EffortError(f"path effort must be positive, found {path_effort}")
    if stages < max(fixed_stages, 1):
        raise EffortError(f"{stages} stages cannot hold {fixed_stages} fixed gates")
    inverters = stages - fixed_stages
    return stages * path_effort ** (1 / stages) + fixed_parasitic + inverters * inverter_parasitic


def best_stage_count(path_effort, inverting, fixed_stages=1, fixed_parasitic=1.0, inverter_parasitic=1.0):
    """Fastest stage count whose polarity is the one asked for.

    Every static CMOS stage inverts, so an odd count inverts. Counts of the
    other parity are never offered, even where plain rounding of log4 of
    the path effort lands on one (design review, finding 14). Of two counts
    that tie, the shorter chain wins.
    """
    if path_effort <= 0:
        raise EffortError(f"path effort must be positive, found {path_effort}")
    if fixed_stages < 1:
        raise EffortError(f"a chain needs at least one fixed gate, found {fixed_stages}")

    # Walk the counts of the right parity
    first = fixed_stages if (fixed_stages % 2 == 1) == inverting else fixed_stages + 1
    ideal = max(math.log(path_effort, 4), 1)
    last = first + 2 * math.ceil((ideal + SEARCH_MARGIN) / 2)
    best = None
    for stages in range(first, last + 1, 2):
        delay = chain_delay(path_effort, stages, fixed_stages, fixed_parasitic, inverter_parasitic)
        if best is None or delay < best[1] - 1e-12:
            best = (stages, delay)
    return best


def parity_boundary(stages, fixed_stages=1, fixed_parasitic=1.0, inverter_parasitic=1.0):
    """Path effort at which a chain of stages and one of stages + 2 are equally fast."""
    def gap(effort):
        return (chain_delay(effort, stages + 2, fixed_stages, fixed_parasitic, inverter_parasitic)
                - chain_delay(effort, stages, fixed_stages, fixed_parasitic, inverter_parasitic))

    # Bisect on the log of the effort, where the gap falls through zero once
    low, high = 1.0, 4.0 ** (stages + 6)
    if gap(low) <= 0 or gap(high) >= 0:
        raise EffortError(f"no boundary between {stages} and {stages + 2} stages")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if gap(middle) > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)
