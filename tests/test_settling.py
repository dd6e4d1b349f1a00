"""Settling law: saturation phase, linear tail and neighbour coupling"""

import math

import pytest

from argsizer.settling import SettlingError, effective_load, settling_time

# A driver of 1 mA saturation current and 1 kOhm linear resistance on 100 fF,
# whose knee lies 1 V from the rail
SWING, CURRENT, RESISTANCE, LOAD = 3.3, 1e-3, 1e3, 100e-15


def test_settling_by_hand():
    time = settling_time(SWING, CURRENT, RESISTANCE, LOAD)
    hand = 100e-15 * 2.3 / 1e-3 + 1e3 * 100e-15 * math.log(1.0 / 0.165)
    print(f"95 % settling {time * 1e12:.2f} ps, by hand {hand * 1e12:.2f} ps")
    assert time == pytest.approx(hand, rel=1e-12)


def test_target_outside_the_knee_is_a_ramp():
    time = settling_time(SWING, CURRENT, RESISTANCE, LOAD, within=0.5)
    print(f"half swing above the knee: {time * 1e12:.2f} ps, by hand 165 ps")
    assert time == pytest.approx(LOAD * 1.65 / CURRENT, rel=1e-12)


def test_knee_beyond_the_swing_is_one_rc():
    time = settling_time(0.5, CURRENT, RESISTANCE, LOAD)
    print(f"swing inside the knee: {time * 1e12:.2f} ps, by hand {100 * math.log(20):.2f} ps")
    assert time == pytest.approx(RESISTANCE * LOAD * math.log(20), rel=1e-12)


def test_neighbour_moving_the_other_way_counts_the_coupling_twice():
    loads = {move: effective_load(60e-15, 7e-15, move) for move in ("opposite", "still", "same")}
    print("loads in fF:", {move: round(load * 1e15, 3) for move, load in loads.items()})
    assert loads == pytest.approx({"opposite": 74e-15, "still": 67e-15, "same": 60e-15})
    times = [settling_time(SWING, CURRENT, RESISTANCE, loads[move]) for move in ("same", "still", "opposite")]
    assert times == sorted(times) and times[0] < times[-1]


@pytest.mark.parametrize("field", ["swing", "saturation current", "linear resistance", "load"])
@pytest.mark.parametrize("value", [0.0, -1e-15])
def test_value_of_zero_or_less_fails(field, value):
    arguments = {"swing": SWING, "saturation current": CURRENT, "linear resistance": RESISTANCE, "load": LOAD}
    arguments[field] = value
    with pytest.raises(SettlingError, match=f"{field} must be positive"):
        settling_time(*arguments.values())


@pytest.mark.parametrize("within", [0.0, 1.0, 1.5])
def test_fraction_outside_zero_to_one_fails(within):
    with pytest.raises(SettlingError, match="within must lie between 0 and 1"):
        settling_time(SWING, CURRENT, RESISTANCE, LOAD, within=within)


def test_unknown_neighbour_move_fails():
    with pytest.raises(SettlingError, match="neighbour must move"):
        effective_load(60e-15, 7e-15, "sideways")


def test_negative_capacitance_fails():
    with pytest.raises(SettlingError, match="must not be negative"):
        effective_load(60e-15, -7e-15)
