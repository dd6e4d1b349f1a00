"""Bit-line settling law"""

import math

# Load factor of the coupling to a neighbour, by how the neighbour moves
COUPLING_FACTOR = {"opposite": 2.0, "still": 1.0, "same": 0.0}


class SettlingError(ValueError):
    """A settling case that the law cannot predict"""


def effective_load(ground, coupling, neighbour="opposite"):
    """Capacitance that a driver sees, with the coupling counted by the neighbour's move."""
    if ground < 0 or coupling < 0:
        raise SettlingError(f"capacitances must not be negative, found {ground} and {coupling}")
    if neighbour not in COUPLING_FACTOR:
        raise SettlingError(f"neighbour must move {', '.join(COUPLING_FACTOR)}, found {neighbour!r}")
    return ground + COUPLING_FACTOR[neighbour] * coupling


def settling_time(swing, saturation_current, linear_resistance, load, within=0.05):
    """Time for a driven node to come within a fraction of the swing from its rail.

    The driver, with its gate fully on, carries its saturation current until
    the node is within the knee of its rail, and acts as its linear-region
    resistance after that, so the rest of the swing decays as an RC tail
    (design review, finding 8). The knee is where the two lines meet,
    saturation current times linear resistance, so no voltage is fitted.
    """
    for name, value in (("swing", swing), ("saturation current", saturation_current),
                        ("linear resistance", linear_resistance), ("load", load)):
        if not value > 0:
            raise SettlingError(f"{name} must be positive, found {value}")
    if not 0 < within < 1:
        raise SettlingError(f"within must lie between 0 and 1, found {within}")

    # Saturation phase down to the knee, or to the target if that comes first
    knee = min(saturation_current * linear_resistance, swing)
    target = within * swing
    time = load * (swing - max(knee, target)) / saturation_current

    # Exponential tail with the linear-region resistance
    if target < knee:
        time += linear_resistance * load * math.log(knee / target)
    return time
