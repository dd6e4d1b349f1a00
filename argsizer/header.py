"""Header laws: VDDP droop, header turn-on and a gate driven by a ramp"""

import math
from dataclasses import dataclass

# Step of the numerical integrations
STEP_PS = 1.0


class HeaderError(ValueError):
    """A droop or turn-on that the laws cannot predict"""


def check_positive(**values):
    for name, value in values.items():
        if not value > 0 or not math.isfinite(value):
            raise HeaderError(f"{name} must be positive, found {value}")


def droop(after_ns, current_ma, resistance_ohm, capacitance_ff):
    """VDDP's drop below VDD at each time of a load current profile, in V.

    The header is its linear-region resistance and VDDP carries a
    capacitance to ground, so the drop follows the current through one RC:
    C dV/dt = I - V / R, from no drop at the first time.  The current is
    taken as a straight line between its points.
    """
    check_positive(resistance_ohm=resistance_ohm, capacitance_ff=capacitance_ff)
    if len(after_ns) != len(current_ma) or len(after_ns) < 2:
        raise HeaderError(f"a profile needs as many times as currents, at least two, found {len(after_ns)} "
                          f"and {len(current_ma)}")
    if any(later <= earlier for earlier, later in zip(after_ns, after_ns[1:])):
        raise HeaderError("the profile's times do not rise")
    tau_ps = resistance_ohm * capacitance_ff * 1e-3
    found, level = [0.0], 0.0
    for k in range(len(after_ns) - 1):
        span_ps = (after_ns[k + 1] - after_ns[k]) * 1e3
        steps = max(1, math.ceil(span_ps / STEP_PS))
        for step in range(steps):
            part = (step + 0.5) / steps
            current = (current_ma[k] + part * (current_ma[k + 1] - current_ma[k])) * 1e-3
            # Exact for a current held over the step
            decay = math.exp(-span_ps / steps / tau_ps)
            level = current * resistance_ohm + (level - current * resistance_ohm) * decay
        found.append(level)
    return found


def greatest_droop(after_ns, current_ma, resistance_ohm, capacitance_ff, start_ns=-math.inf, end_ns=math.inf):
    """The greatest drop and its time within [start_ns, end_ns], and the drop at end_ns."""
    levels = droop(after_ns, current_ma, resistance_ohm, capacitance_ff)
    inside = [(level, time) for time, level in zip(after_ns, levels) if start_ns <= time <= end_ns]
    if not inside:
        raise HeaderError(f"no point of the profile lies between {start_ns} and {end_ns} ns")
    level, time = max(inside)
    at_end = None
    if math.isfinite(end_ns):
        at_end = interpolate(after_ns, levels, end_ns)
    return level, time, at_end


def interpolate(times, values, at):
    if not times[0] <= at <= times[-1]:
        raise HeaderError(f"{at} lies outside the profile, {times[0]} to {times[-1]}")
    for k in range(len(times) - 1):
        if times[k] <= at <= times[k + 1]:
            part = (at - times[k]) / (times[k + 1] - times[k])
            return values[k] + part * (values[k + 1] - values[k])
    return values[-1]


def least_width(within_v, linear_ohm_um, after_ns, current_ma, capacitance_of, start_ns, end_ns,
                least_um=1.0, most_um=10000.0):
    """Least header width, to 0.01 um, whose drop stays within within_v from start_ns to end_ns.

    capacitance_of(width) gives VDDP's capacitance in fF with that header.
    """
    def worst(width):
        return greatest_droop(after_ns, current_ma, linear_ohm_um / width, capacitance_of(width),
                              start_ns, end_ns)[0]

    if worst(most_um) > within_v:
        raise HeaderError(f"even a {most_um:g} um header leaves VDDP more than {within_v * 1e3:.1f} mV low")
    if worst(least_um) <= within_v:
        return least_um
    low, high = least_um, most_um
    while high - low > 0.01:
        middle = (low + high) / 2
        if worst(middle) <= within_v:
            high = middle
        else:
            low = middle
    return high


def ramp_delay(edge_ps, vdd, threshold, alpha):
    """Delay that a gate's ramp adds to a step, for a device switched on by it, counted from its 50 % point.

    The gate swings over edge_ps / 0.8 (edge_ps is 10-90 %), and the
    device's current follows the alpha-power law of its overdrive.  The
    charge it misses against a step at the 50 % point, less what it
    delivered before, over its full current:
    T / 2 - T (VDD - Vt) / ((alpha + 1) VDD), with T the full swing.
    """
    check_positive(edge_ps=edge_ps, vdd=vdd, alpha=alpha)
    if not 0 <= threshold < vdd:
        raise HeaderError(f"threshold {threshold} V must lie between 0 and VDD {vdd} V")
    swing_ps = edge_ps / 0.8
    return swing_ps / 2 - swing_ps * (vdd - threshold) / ((alpha + 1) * vdd)


@dataclass
class TurnOn:
    """The header's gate, pulled down by a weak nmos, and VDDP charged through the header."""

    vdd: float
    pull_down_a: float          # gate driver's saturation current
    pull_down_ohm: float        # and its linear-region resistance
    gate_off_ff: float          # gate node while the header is off
    gate_on_ff: float           # and once it conducts
    header_a: float             # header's saturation current with its gate at 0 V
    header_ohm: float           # and its linear-region resistance
    threshold: float            # header's threshold
    alpha: float
    vddp_ff: float
    trip: float                 # VDDP level at which the sense gate switches
    most_ns: float = 200.0

    def run(self):
        """Time to the trip, peak header current and its time, and VDDP's slope at the trip (V/ps)."""
        check_positive(pull_down_a=self.pull_down_a, pull_down_ohm=self.pull_down_ohm, gate_off_ff=self.gate_off_ff,
                       gate_on_ff=self.gate_on_ff, header_a=self.header_a, header_ohm=self.header_ohm,
                       vddp_ff=self.vddp_ff, alpha=self.alpha)
        if not 0 < self.trip < self.vdd:
            raise HeaderError(f"sense trip {self.trip} V must lie between 0 and VDD {self.vdd} V")
        gate, vddp, time_ps = self.vdd, 0.0, 0.0
        peak, peak_ps, trip_ps, slope = 0.0, 0.0, None, None
        on_below = self.vdd - self.threshold
        dt = STEP_PS
        while time_ps < self.most_ns * 1e3:
            # Pull-down: its saturation current, or its linear resistance near the rail
            pull = min(self.pull_down_a, gate / self.pull_down_ohm)
            gate_ff = self.gate_off_ff if gate > on_below else self.gate_on_ff
            overdrive = on_below - gate
            current = 0.0
            if overdrive > 0:
                saturated = self.header_a * (overdrive / on_below) ** self.alpha
                linear = (self.vdd - vddp) / (self.header_ohm * on_below / overdrive)
                current = min(saturated, linear)
            gate = max(0.0, gate - pull * dt / (gate_ff * 1e-3))
            step = current * dt / (self.vddp_ff * 1e-3)
            if trip_ps is None and vddp + step >= self.trip:
                trip_ps = time_ps + dt * (self.trip - vddp) / step
                slope = step / dt
            vddp += step
            if current > peak:
                peak, peak_ps = current, time_ps
            time_ps += dt
            if trip_ps is not None and current < peak and vddp > 0.99 * self.vdd:
                break
        if trip_ps is None:
            raise HeaderError(f"VDDP does not reach the sense trip of {self.trip:.2f} V within {self.most_ns:g} ns")
        return {"trip_ps": trip_ps, "peak_a": peak, "peak_ps": peak_ps, "slope_v_per_ps": slope}
