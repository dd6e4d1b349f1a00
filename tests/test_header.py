"""Header laws: droop, least width, a gate's ramp and the turn-on, against hand calculations"""

import math

import pytest

from argsizer.header import HeaderError, TurnOn, droop, greatest_droop, least_width, ramp_delay


def test_a_held_current_settles_to_its_drop_through_the_resistance():
    # 2 mA held through 20 ohm into 5 pF: tau 100 ps, 40 mV after many tau
    levels = droop([0.0, 2.0], [2.0, 2.0], 20.0, 5000.0)
    print(f"after 2 ns: {levels[-1] * 1e3:.3f} mV")
    assert levels[0] == 0.0
    assert levels[-1] == pytest.approx(0.040, rel=1e-6)


def test_one_time_constant_by_hand():
    levels = droop([0.0, 0.1], [2.0, 2.0], 20.0, 5000.0)
    expected = 0.040 * (1 - math.exp(-1))
    print(f"after one tau: {levels[-1] * 1e3:.3f} mV, by hand {expected * 1e3:.3f}")
    assert levels[-1] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("times, currents", [([0.0], [1.0]), ([0.0, 1.0], [1.0]), ([0.0, 0.0], [1.0, 1.0]),
                                             ([1.0, 0.5], [1.0, 1.0])])
def test_a_garbled_profile_fails(times, currents):
    with pytest.raises(HeaderError):
        droop(times, currents, 20.0, 5000.0)


@pytest.mark.parametrize("resistance, capacitance", [(0.0, 5000.0), (20.0, 0.0), (-1.0, 5000.0), (math.nan, 1.0)])
def test_a_resistance_or_capacitance_of_zero_fails(resistance, capacitance):
    with pytest.raises(HeaderError):
        droop([0.0, 1.0], [1.0, 1.0], resistance, capacitance)


@pytest.mark.parametrize("currents, peak_at", [([0.0, 4.0, 1.0, 1.0], 1.0), ([0.0, 1.0, 4.0, 1.0], 2.0)])
def test_the_greatest_drop_is_found_in_either_order(currents, peak_at):
    # A tiny capacitance, so that the drop follows the current
    level, time, _ = greatest_droop([0.0, 1.0, 2.0, 3.0], currents, 10.0, 1.0)
    print(f"currents {currents}: greatest {level * 1e3:.2f} mV at {time} ns")
    assert time == peak_at
    assert level == pytest.approx(0.040, rel=1e-3)


def test_a_window_holds_only_its_own_points():
    times, currents = [0.0, 1.0, 2.0, 3.0], [0.0, 4.0, 1.0, 1.0]
    level, time, end = greatest_droop(times, currents, 10.0, 1.0, 1.5, 3.0)
    assert time == 2.0 and level == pytest.approx(0.010, rel=1e-2) and end == pytest.approx(0.010, rel=1e-2)
    with pytest.raises(HeaderError):
        greatest_droop(times, currents, 10.0, 1.0, 3.5, 4.0)


@pytest.mark.parametrize("within_mv", [29.9, 30.1])
def test_least_width_just_inside_and_past_the_limit(within_mv):
    # 3 mA held: the drop is 3 mA * R / W, so 30 mV needs R / W = 10 ohm
    times, currents = [0.0, 10.0], [3.0, 3.0]
    width = least_width(within_mv * 1e-3, 1000.0, times, currents, lambda width: 1.0, 5.0, 10.0)
    by_hand = 3e-3 * 1000.0 / (within_mv * 1e-3)
    print(f"{within_mv} mV: {width:.3f} um, by hand {by_hand:.3f}")
    assert width == pytest.approx(by_hand, abs=0.02)
    assert (width > 100.0) is (within_mv < 30.0)


def test_no_width_within_reach_fails():
    with pytest.raises(HeaderError, match="even a"):
        least_width(1e-6, 1000.0, [0.0, 10.0], [3.0, 3.0], lambda width: 1.0, 5.0, 10.0, most_um=100.0)


def test_a_ramp_adds_its_delay_by_hand():
    # T = 1000 ps: T / 2 - T (3 - 0.6) / (2.5 * 3)
    delay = ramp_delay(800.0, 3.0, 0.6, 1.5)
    print(f"ramp delay {delay:.2f} ps")
    assert delay == pytest.approx(500.0 - 1000.0 * 2.4 / 7.5, rel=1e-9)
    assert ramp_delay(800.0, 3.0, 0.6, 1.5) > ramp_delay(800.0, 3.0, 0.3, 1.5)


@pytest.mark.parametrize("threshold", [-0.1, 3.0])
def test_a_threshold_outside_the_supply_fails(threshold):
    with pytest.raises(HeaderError):
        ramp_delay(800.0, 3.0, threshold, 1.5)


def turn_on(**changes):
    values = dict(vdd=3.3, pull_down_a=90e-6, pull_down_ohm=20e3, gate_off_ff=300.0, gate_on_ff=500.0,
                  header_a=60e-3, header_ohm=17.0, threshold=0.58, alpha=1.5, vddp_ff=4000.0, trip=2.2)
    values.update(changes)
    return TurnOn(**values)


def test_the_gate_reaches_the_threshold_on_its_off_capacitance():
    # Until the header conducts, VDDP stays at 0 and the gate falls at I / C_off
    found = turn_on().run()
    reach_ps = 300e-15 * 0.58 / 90e-6 * 1e12
    print(f"trip at {found['trip_ps']:.0f} ps, peak {found['peak_a'] * 1e3:.2f} mA; gate on after {reach_ps:.0f} ps")
    assert found["trip_ps"] > reach_ps
    assert 0 < found["peak_a"] < 60e-3


@pytest.mark.parametrize("stronger, weaker", [(90e-6, 30e-6), (30e-6, 10e-6)])
def test_a_weaker_gate_driver_draws_less_inrush_and_wakes_later(stronger, weaker):
    fast, slow = turn_on(pull_down_a=stronger).run(), turn_on(pull_down_a=weaker).run()
    print(f"{stronger * 1e6:.0f} uA: {fast['peak_a'] * 1e3:.2f} mA at {fast['trip_ps']:.0f} ps; "
          f"{weaker * 1e6:.0f} uA: {slow['peak_a'] * 1e3:.2f} mA at {slow['trip_ps']:.0f} ps")
    assert slow["peak_a"] < fast["peak_a"]
    assert slow["trip_ps"] > fast["trip_ps"]


@pytest.mark.parametrize("trip", [0.0, 3.3])
def test_a_trip_outside_the_supply_fails(trip):
    with pytest.raises(HeaderError):
        turn_on(trip=trip).run()


def test_a_gate_that_never_falls_fails():
    with pytest.raises(HeaderError, match="does not reach"):
        turn_on(pull_down_a=1e-12, most_ns=1.0).run()
