"""Sizer's word-line chain against ngspice on the sized tile"""

import pytest

from argsizer.sizer import Sizer, WireLoad
from argsizer.spec import load_spec
from conftest import ROOT
from sizer_harness import run_sizer_bench

# The proof band of the sizer rows
LOW, HIGH = 0.6667, 1.5


@pytest.fixture(scope="module")
def chain_run(sized_hub16x8, tmp_path_factory):
    """Predicted and simulated word-line delays of word 1, the word the sizer bench writes first."""
    document, path = sized_hub16x8
    sizer = Sizer(load_spec(ROOT / "specs" / "hub16x8.toml"), report=print)
    sizer.picks = {"WWL": 1, "RWL": 1}
    cells = document["cells"]
    loads = sizer.draw(cells)

    # The harness loads tile nets only, so the leaf cells' own short wires are left out of both
    for side in "WR":
        for net in (f"WCLKB{side}", f"WB{side}"):
            loads[net] = WireLoad(net, 0.0, {})
    for line in ("WWL", "RWL"):
        loads[line]["internal"] = WireLoad("NB", 0.0, {})
    loads["GCB"] = WireLoad("GCB", 0.0, {})
    wires = [(net, "VSS", loads[net].total_ff) for net in ("WINW", "WINR", "CLKI")]
    wires += [(f"{line}1", "VSS", loads[line]["wire"].total_ff) for line in ("WWL", "RWL")]
    typical = sizer.corners["tt"]
    predicted = {}
    for side, line in (("W", "wwl"), ("R", "rwl")):
        chain = sizer.word_line(cells, loads, side, typical)
        predicted[f"{line}_rise_ps"] = chain.timing(typical, "fall")["delay_ps"]
        predicted[f"{line}_fall_ps"] = chain.timing(typical, "rise")["delay_ps"]
    simulated = run_sizer_bench(path, tmp_path_factory.mktemp("chain"), "tt", wires)
    return predicted, simulated


@pytest.mark.parametrize("figure", ["wwl_rise_ps", "wwl_fall_ps", "rwl_rise_ps", "rwl_fall_ps"])
def test_word_line_chain_from_the_clock_port_within_the_proof_band(chain_run, figure):
    predicted, simulated = chain_run
    ratio = predicted[figure] / simulated[figure]
    print(f"{figure}: predicted {predicted[figure]:.1f} ps, ngspice {simulated[figure]:.1f} ps, ratio {ratio:.3f}")
    assert LOW <= ratio <= HIGH
