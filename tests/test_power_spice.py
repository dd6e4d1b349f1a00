"""Sizer's wake and droop against ngspice on the sized tile at ss"""

import json

import pytest

from argsizer import sizer as sizer_module
from argsizer.sizer import Sizer, WireLoad
from argsizer.spec import load_spec
from argsizer.supply import profile
from conftest import ROOT
from sizer_harness import DECK, read_figures, run_tile_decks

# Tight enough to catch a prediction off by a factor of 2 either way
LOW, HIGH = 0.6667, 1.5
CORNER = "ss"
DECKS = {"sizer": DECK, "wake_check": ROOT / "benches" / "wake_check.sp",
         "droop_check": ROOT / "benches" / "droop_check.sp"}


@pytest.fixture(scope="module")
def power_run(sized_hub16x8, tmp_path_factory):
    """The schematic's sizer, wake and droop runs at ss, and the sizer's wake and droop for the same tile.

    The schematic has no wiring, so the sizer is given none either, and its
    supply current comes from the schematic's own sizer run, written by
    argsizer.supply as the committed file is.
    """
    document, path = sized_hub16x8
    work = tmp_path_factory.mktemp("power")
    runs = run_tile_decks(path, work, DECKS, CORNER)
    supply = work / "supply_current.json"
    measured = profile(runs["sizer"][0], corner=CORNER)
    supply.write_text(json.dumps(measured))
    print(f"supply: worst edge {measured['worst']['edge']} at {measured['worst']['at_ns']} ns, "
          f"peak {measured['worst']['header_peak_ma']} mA")

    patch = pytest.MonkeyPatch()
    patch.setattr(sizer_module, "wire_load", lambda geometry, net, wires: WireLoad(net, 0.0, {}))
    patch.setattr(sizer_module, "isolated", lambda wiring, constants: {})
    try:
        sizer = Sizer(load_spec(ROOT / "specs" / "hub16x8.toml"), report=print, supply=supply)
        cells = document["cells"]
        loads = sizer.draw(cells)
        corner = sizer.corners[CORNER]
        predicted = {"ready_ns": sizer.wake(corner, cells, loads)["wake_ns"],
                     "vddp_droop_mv": sizer.droop(corner, cells, loads)["write_v"] * 1e3}
    finally:
        patch.undo()
    simulated = read_figures(runs["wake_check"][1], ("ready_ns", "gate_on_ns", "vddp_half_ns", "reset_ns",
                                                     "inrush_ma"))
    simulated |= read_figures(runs["droop_check"][1], ("vddp_droop_mv", "vddp_droop_ns"))
    print(f"predicted {predicted}, simulated {simulated}")
    return predicted, simulated


@pytest.mark.parametrize("figure", ["ready_ns", "vddp_droop_mv"])
def test_wake_and_droop_within_the_band(power_run, figure):
    predicted, simulated = power_run
    ratio = predicted[figure] / simulated[figure]
    print(f"{figure} at {CORNER}: predicted {predicted[figure]:.2f}, ngspice {simulated[figure]:.2f}, "
          f"ratio {ratio:.3f}")
    assert LOW <= ratio <= HIGH

