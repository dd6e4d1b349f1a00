"""Settling law against one hv stage in ngspice"""

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from argsizer.settling import effective_load, settling_time

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
VDD = 3.3
GROUND, COUPLING = 50e-15, 10e-15

# Each edge's driver: device line, gate step and the rail the output settles to
DRIVERS = {
    "fall": {"device": "Xd out g 0 0 sg13_hv_nmos w=1u l=0.45u", "gate": (0.0, VDD), "start": VDD,
             "rail": 0.0, "kind": "n"},
    "rise": {"device": "Xd out g vdd vdd sg13_hv_pmos w=1u l=0.4u", "gate": (VDD, 0.0), "start": 0.0,
             "rail": VDD, "kind": "p"},
}


def run(folder, name, body):
    """Run one small deck with the kit's models; return its printed figures."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((KIT / ".spiceinit").read_text() + "\nset num_threads=1\n")
    deck = f"* {name}\n.lib cornerMOShv.lib mos_tt\n.temp 27\n{body}\n.end\n"
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            env=os.environ | {"PDK": "ihp-sg13g2"}, timeout=300)
    figures = {key: float(value) for key, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M)}
    print(f"{name}: {figures}")
    if result.returncode or "failed" in result.stdout:
        raise RuntimeError(f"{name} did not run:\n{result.stdout[-1500:]}{result.stderr[-500:]}")
    return figures


def constants(folder, edge):
    """Saturation current and linear-region resistance of the edge's driver."""
    driver = DRIVERS[edge]
    source = 0.0 if driver["kind"] == "n" else VDD
    near = source + (0.1 if driver["kind"] == "n" else -0.1)
    body = f"""Vdd vdd 0 {VDD}
Vg g 0 {driver["gate"][1]}
Vout out 0 {VDD - source}
{driver["device"]}
.control
op
let saturation = abs(i(Vout))
echo "saturation_a = $&saturation"
alter @Vout[dc] = {near}
op
let linear = 0.1 / abs(i(Vout))
echo "linear_ohm = $&linear"
.endc"""
    figures = run(folder, f"constants_{edge}", body)
    return figures["saturation_a"], figures["linear_ohm"]


def settle(folder, edge, neighbour):
    """Simulated times to 50 % and to 5 % of the rail after the gate's step.

    A neighbour that moves is a driver stage of its own with the same load,
    the same edge's for one moving the same way and the other edge's for
    one moving the other way. A still neighbour is held at the start level.
    """
    driver = DRIVERS[edge]
    start, rail = driver["start"], driver["rail"]
    half, near = (start + rail) / 2, rail + 0.05 * (start - rail)
    sense = "fall" if rail < start else "rise"
    lines = [f"Vdd vdd 0 {VDD}", stage("", driver), f"Cc out nb {COUPLING}"]
    if neighbour == "still":
        lines.append(f"Vnb nb 0 {start}")
    else:
        other = DRIVERS[edge if neighbour == "same" else {"fall": "rise", "rise": "fall"}[edge]]
        lines.append(stage("b", other))
    body = "\n".join(lines) + f"""
.tran 1p 8n uic
.control
run
meas tran t50 trig v(g) val={VDD / 2} cross=1 targ v(out) val={half} {sense}=1
meas tran t95 trig v(g) val={VDD / 2} cross=1 targ v(out) val={near} {sense}=1
echo "t50_s = $&t50"
echo "t95_s = $&t95"
.endc"""
    figures = run(folder, f"settle_{edge}_{neighbour}", body)
    return figures["t50_s"], figures["t95_s"]


def stage(suffix, driver):
    """Driver, gate step and ground load of one line; suffix b names the neighbour."""
    low, high = driver["gate"]
    out, gate = ("nb", "gb") if suffix else ("out", "g")
    device = driver["device"].replace("Xd out g", f"Xd{suffix} {out} {gate}")
    return "\n".join([f"Vg{suffix} {gate} 0 pwl(0 {low} 1n {low} 1.01n {high})", device,
                      f"Cg{suffix} {out} 0 {GROUND}", f".ic v({out})={driver['start']}"])


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("settling")


# The law may stray this far from one stage: a quarter, well inside the
# proof band of 0.67 to 1.5, and tight enough that a load without its
# coupling falls out
LOW, HIGH = 0.75, 1.33


@pytest.mark.parametrize("edge", ["fall", "rise"])
@pytest.mark.parametrize("neighbour", ["opposite", "still", "same"])
def test_settling_law_against_one_stage(folder, edge, neighbour):
    current, resistance = constants(folder, edge)
    _, simulated = settle(folder, edge, neighbour)
    predicted = settling_time(VDD, current, resistance, effective_load(GROUND, COUPLING, neighbour))
    print(f"{edge}, neighbour {neighbour}: predicted {predicted * 1e12:.1f} ps, "
          f"simulated {simulated * 1e12:.1f} ps, ratio {predicted / simulated:.3f}")
    assert LOW < predicted / simulated < HIGH


@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_load_without_its_coupling_misses(folder, edge):
    current, resistance = constants(folder, edge)
    _, simulated = settle(folder, edge, "opposite")
    bare = settling_time(VDD, current, resistance, GROUND)
    print(f"{edge}: ground load alone predicts {bare / simulated:.3f} of the opposite-neighbour settling")
    assert bare / simulated < LOW


@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_settling_over_half_swing_against_one_stage(folder, edge):
    current, resistance = constants(folder, edge)
    t50, t95 = settle(folder, edge, "still")
    load = effective_load(GROUND, COUPLING, "still")
    predicted = (settling_time(VDD, current, resistance, load)
                 / settling_time(VDD, current, resistance, load, within=0.5))
    single_rc = math.log(20) / math.log(2)
    print(f"{edge}: t95/t50 simulated {t95 / t50:.2f}, law {predicted:.2f}, one RC {single_rc:.2f}")
    assert abs(predicted / (t95 / t50) - 1) < 0.25
    assert abs(single_rc / (t95 / t50) - 1) > 0.3


def test_swapped_edge_misses(folder):
    fall = constants(folder, "fall")
    rise = constants(folder, "rise")
    load = effective_load(GROUND, COUPLING, "still")
    _, simulated = settle(folder, "fall", "still")
    swapped = settling_time(VDD, rise[0], rise[1], load)
    right = settling_time(VDD, fall[0], fall[1], load)
    print(f"fall with its own driver {right / simulated:.3f}, with the rise driver {swapped / simulated:.3f}")
    assert not LOW < swapped / simulated < HIGH
