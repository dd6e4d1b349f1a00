"""Sizer: equations against hand calculations, picks, limits and the command"""

import json
import math

import pytest

from argsizer import sizer as sizer_module
from argsizer.cli import main
from argsizer.sizer import (Chain, Corner, N, P, Sizer, SizerError, Stage, WireLoad, device, format_sizes, greatest,
                            load_constants)
from argsizer.sizing import check_sizes
from argsizer.spec import load_spec
from conftest import CASES, ROOT

SPECS = ROOT / "specs"
LN2 = math.log(2)

# Constants of tt as committed, typed out for the hand calculations: in-chain
# and step-driven resistance, gate and drain capacitance
TT = {"rn": 7495.54, "rp": 16970.6, "sn": 4968.64, "sp": 11675.4,
      "cgn": 2.31965, "cgp": 1.80429, "cdn": 0.613664, "cdp": 0.448079}
LN9 = math.log(9)

# NAND2 delay over an inverter's of the same drive, committed at tt, by input and edge
NAND = {("top", "fall"): 0.807593, ("top", "rise"): 1.12246, ("bottom", "fall"): 0.760944,
        ("bottom", "rise"): 1.25396}

# Edge weights from the 1 um : 2 um chain, by hand
WEIGHT_FALL = LN2 * (TT["rn"] - TT["sn"]) / 1.0 / (LN9 * TT["sp"] / 2.0)
WEIGHT_RISE = LN2 * (TT["rp"] - TT["sp"]) / 2.0 / (LN9 * TT["sn"] / 1.0)


@pytest.fixture(scope="module")
def typical():
    return load_constants(names=["tt"])["tt"]


@pytest.fixture(scope="module")
def sizer():
    return Sizer(load_spec(SPECS / "hub16x8.toml"), report=lambda line: None)


def test_constants_typed_here_are_the_committed_ones(typical):
    assert typical.value(N, "delay_resistance_ohm_um") == TT["rn"]
    assert typical.value(P, "delay_resistance_ohm_um") == TT["rp"]
    assert typical.value(N, "step_delay_resistance_ohm_um") == TT["sn"]
    assert typical.value(P, "step_delay_resistance_ohm_um") == TT["sp"]
    assert typical.gate_ff(N, 1.0) == pytest.approx(TT["cgn"]) and typical.gate_ff(P, 1.0) == pytest.approx(TT["cgp"])
    assert typical.drain_ff(N, 1.0) == TT["cdn"] and typical.drain_ff(P, 1.0) == TT["cdp"]


def test_edge_weights_by_hand(typical):
    print(f"weights: fall {typical.edge_weight('fall'):.4f}, rise {typical.edge_weight('rise'):.4f}")
    assert typical.edge_weight("fall") == pytest.approx(WEIGHT_FALL, rel=1e-6)
    assert typical.edge_weight("rise") == pytest.approx(WEIGHT_RISE, rel=1e-6)


def test_one_inverter_by_hand(typical):
    stage = Stage("inverter", "inverter", {"w_um": 1.0, "l_um": 0.45}, {"w_um": 2.0, "l_um": 0.40})
    own = 1.0 * TT["cdn"] + 2.0 * TT["cdp"]
    fall = LN2 * TT["sn"] / 1.0 * (20 + own) * 1e-3 + WEIGHT_FALL * 100
    rise = LN2 * TT["sp"] / 2.0 * (20 + own) * 1e-3 + WEIGHT_RISE * 100
    print(f"after a 100 ps edge: fall {stage.delay_ps(typical, 'fall', 20, 100):.1f} ps by hand {fall:.1f}; "
          f"rise {stage.delay_ps(typical, 'rise', 20, 100):.1f} by hand {rise:.1f}")
    assert stage.delay_ps(typical, "fall", 20, 100) == pytest.approx(fall, rel=1e-6)
    assert stage.delay_ps(typical, "rise", 20, 100) == pytest.approx(rise, rel=1e-6)
    assert stage.edge_ps(typical, "fall", 20) == pytest.approx(LN9 * TT["sn"] * (20 + own) * 1e-3, rel=1e-6)


def test_a_stage_inside_the_characterisation_chain_gives_its_delay(typical):
    # The fan-out-of-four chain that defines the constants: 1 um : 2 um stages, each loaded by four times itself
    stage = Stage("unit", "inverter", {"w_um": 1.0, "l_um": 0.45}, {"w_um": 2.0, "l_um": 0.40})
    load = 4 * stage.input_ff(typical)
    committed = load_constants(names=["tt"])["tt"]
    chain = json.loads((ROOT / "argsizer" / "data" / "device_constants.json").read_text())["corners"]["tt"]["chain"]
    fall = stage.delay_ps(typical, "fall", load, stage.edge_ps(typical, "rise", load))
    rise = stage.delay_ps(typical, "rise", load, stage.edge_ps(typical, "fall", load))
    print(f"fall {fall:.1f} ps against {chain['fall_t50_ps']}, rise {rise:.1f} ps against {chain['rise_t50_ps']}")
    assert fall == pytest.approx(chain["fall_t50_ps"], rel=0.01)
    assert rise == pytest.approx(chain["rise_t50_ps"], rel=0.01)
    assert committed.value(N, "delay_edge") == "fall"


def word_line_chain():
    """A write word-line chain of the drawn kind: clock inverter, window NAND and inverter, the
    driver's NAND with 16 on the window, and a final stage of 2 x 3.0 um into 9 fF of wire and 9 fF of gates."""
    def pair(wn, wp, fingers=1):
        return {"w_um": wn / fingers, "l_um": 0.45, "fingers": fingers}, {"w_um": wp / fingers, "l_um": 0.40,
                                                                         "fingers": fingers}
    stages = [Stage("clock_inv", "inverter", *pair(1.0, 2.25), wire_ff=5.0),
              Stage("window_nand", "nand2", *pair(2.0, 2.25), wire_ff=3.0),
              Stage("window", "inverter", *pair(8.0, 8.0, 2), wire_ff=90.0),
              Stage("nand", "nand2", *pair(2.0, 2.25), wire_ff=1.0, branch=16, switching="bottom"),
              Stage("final", "inverter", *pair(6.0, 6.0, 2), wire_ff=9.0)]
    return Chain("WWL", stages, 9.0)


def test_word_line_chain_by_hand_for_each_edge(typical):
    chain = word_line_chain()
    sn, sp, cgn, cgp, cdn, cdp = (TT[key] for key in ("sn", "sp", "cgn", "cgp", "cdn", "cdp"))

    # Loads on each output: wire, next input (16 NAND inputs on the window), own drains
    window_nand_in = 2.0 * cgn + 2.25 * cgp
    window_in = 8.0 * cgn + 8.0 * cgp
    nand_in = 2.0 * cgn + 2.25 * cgp
    final_in = 6.0 * cgn + 6.0 * cgp
    c_wclkb = 5.0 + window_nand_in + (1.0 * cdn + 2.25 * cdp)
    c_wb = 3.0 + window_in + (2.0 * cdn + 2 * 2.25 * cdp)
    c_win = 90.0 + 16 * nand_in + (8.0 * cdn + 8.0 * cdp)
    c_nb = 1.0 + final_in + (2.0 * cdn + 2 * 2.25 * cdp)
    c_wl = 9.0 + 9.0 + (6.0 * cdn + 6.0 * cdp)

    # Own RC of each stage in ps, for the edges of a rising word line: rise, fall (two nmos
    # in series), rise, fall (in series), rise; and for a falling one
    rc_rise = [sp / 2.25 * c_wclkb, 2 * sn / 2.0 * c_wb, sp / 8.0 * c_win, 2 * sn / 2.0 * c_nb, sp / 6.0 * c_wl]
    rc_fall = [sn / 1.0 * c_wclkb, sp / 2.25 * c_wb, sn / 8.0 * c_win, sp / 2.25 * c_nb, sn / 6.0 * c_wl]
    rc_rise = [value * 1e-3 for value in rc_rise]
    rc_fall = [value * 1e-3 for value in rc_fall]

    # Scale the two NANDs, window (top input) and driver (bottom input), for their edges
    rc_rise[1] *= NAND[("top", "fall")]
    rc_rise[3] *= NAND[("bottom", "fall")]
    rc_fall[1] *= NAND[("top", "rise")]
    rc_fall[3] *= NAND[("bottom", "rise")]

    # Each 50 % delay: ln 2 RC, and the edge weight times the edge before, the CLK port's 160 ps first
    rise = LN2 * rc_rise[0] + WEIGHT_RISE * 160
    rise += LN2 * rc_rise[1] + NAND[("top", "fall")] * WEIGHT_FALL * LN9 * rc_rise[0]
    rise += LN2 * rc_rise[2] + WEIGHT_RISE * LN9 * rc_rise[1]
    rise += LN2 * rc_rise[3] + NAND[("bottom", "fall")] * WEIGHT_FALL * LN9 * rc_rise[2]
    rise += LN2 * rc_rise[4] + WEIGHT_RISE * LN9 * rc_rise[3]
    fall = LN2 * rc_fall[0] + WEIGHT_FALL * 160
    fall += LN2 * rc_fall[1] + NAND[("top", "rise")] * WEIGHT_RISE * LN9 * rc_fall[0]
    fall += LN2 * rc_fall[2] + WEIGHT_FALL * LN9 * rc_fall[1]
    fall += LN2 * rc_fall[3] + NAND[("bottom", "rise")] * WEIGHT_RISE * LN9 * rc_fall[2]
    fall += LN2 * rc_fall[4] + WEIGHT_FALL * LN9 * rc_fall[3]

    predicted_rise = chain.timing(typical, "fall")
    predicted_fall = chain.timing(typical, "rise")
    print(f"rise {predicted_rise['delay_ps']:.1f} ps by hand {rise:.1f}; fall {predicted_fall['delay_ps']:.1f} "
          f"by hand {fall:.1f}")
    assert predicted_rise["edge"] == "rise" and predicted_fall["edge"] == "fall"
    assert predicted_rise["delay_ps"] == pytest.approx(rise, rel=1e-6)
    assert predicted_fall["delay_ps"] == pytest.approx(fall, rel=1e-6)
    assert predicted_rise["slew_ps"] == pytest.approx(LN9 * rc_rise[4], rel=1e-6)


@pytest.mark.parametrize("values, expected", [
    ([(1.0, "a"), (2.0, "b")], (2.0, "b")),
    ([(2.0, "b"), (1.0, "a")], (2.0, "b")),
])
def test_greatest_in_either_order(values, expected):
    assert greatest(values) == expected


def test_a_pick_of_nothing_fails():
    with pytest.raises(SizerError):
        greatest([])


def test_drawn_devices_keep_the_step_and_the_finger_limit():
    assert device(0.1, N) == {"w_um": 0.3, "l_um": 0.45}
    assert device(1.01, P, most=4.0) == {"w_um": 1.05, "l_um": 0.40}
    assert device(4.0, N, most=4.0) == {"w_um": 4.0, "l_um": 0.45}
    assert device(4.05, N, most=4.0) == {"w_um": 2.05, "l_um": 0.45, "fingers": 2}
    assert device(20.0, P, most=4.0) == {"w_um": 4.0, "l_um": 0.40, "fingers": 2}


def test_a_cell_just_high_enough_for_a_finger():
    # The pmos of a 5.88 um slot may be 4.64 um wide (NWell margin and rail distance)
    assert sizer_module.finger_most(5880) == pytest.approx(4.60)
    assert sizer_module.finger_most(5670) == pytest.approx(4.40)


# Write transistor length from retention

def retention_sizer(sizer, droops):
    """A sizer whose off currents give the droops asked for, by corner and length."""
    fake = {}
    cells = sizer.start()
    for name, corner in sizer.corners.items():
        entry = {"vdd_v": corner.vdd, "temp_c": corner.temp, "devices": json.loads(json.dumps(corner.devices))}
        ms = cells["gaincell"]["devices"]["ms"]
        storage = corner.gate_ff(N, ms["w_um"], ms["l_um"]) + corner.drain_ff(N, 0.3)
        entry["devices"][N]["off_current_pa_per_um_85c_by_length"] = {
            length: droops[name].get(length, 0.0) * storage * 1e-15 / (0.3 * 100e-6) * 1e12
            for length in sizer_module.LENGTHS_UM}
        fake[name] = Corner(name, entry)
    sizer.corners = fake
    return cells


@pytest.mark.parametrize("order", [("tt", "ss", "ff"), ("ff", "ss", "tt")])
@pytest.mark.parametrize("ff_droop, length", [(0.0999, 0.45), (0.1001, 0.6)])
def test_write_transistor_length_just_inside_and_past_the_droop(sizer, order, ff_droop, length):
    droops = {"tt": {"0.45": 0.01}, "ss": {"0.45": 0.02}, "ff": {"0.45": ff_droop, "0.6": 0.05}}
    test = Sizer(load_spec(SPECS / "hub16x8.toml"), report=lambda line: None)
    cells = retention_sizer(test, {name: droops[name] for name in order})
    test.corners = {name: test.corners[name] for name in order}
    test.size_write_transistor(cells)
    print(f"corners {order}, ff droop {ff_droop} V at 0.45 um: length {cells['gaincell']['devices']['mw']['l_um']}")
    assert cells["gaincell"]["devices"]["mw"]["l_um"] == length


def test_no_length_that_holds_fails(sizer):
    test = Sizer(load_spec(SPECS / "hub16x8.toml"), report=lambda line: None)
    cells = retention_sizer(test, {name: {length: 1.0 for length in sizer_module.LENGTHS_UM} for name in test.corners})
    with pytest.raises(SizerError, match="no write transistor"):
        test.size_write_transistor(cells)


def test_committed_spec_gives_a_length_that_holds(sizer):
    cells = sizer.start()
    length = cells["gaincell"]["devices"]["mw"]["l_um"]
    droops = {name: sizer.droop_v(corner, cells, sizer.length_key(cells["gaincell"]["devices"]))
              for name, corner in sizer.corners.items()}
    print(f"write transistor {length} um, droop over 100 us at 85 C: {droops}")
    assert max(droops.values()) <= sizer_module.DROOP_MOST_V


# Settling widths

def test_settle_width_is_the_least_that_meets_the_budget(sizer):
    def swing(corner):
        return corner.vdd

    def load(corner, width):
        return 40.0 + corner.drain_ff(N, width)

    width = sizer.settle_width(N, swing, load, 800.0)
    times = [sizer.settle_ps(corner, N, width, corner.vdd, load(corner, width)) for corner in sizer.corners.values()]
    narrower = [sizer.settle_ps(corner, N, width - 0.05, corner.vdd, load(corner, width - 0.05))
                for corner in sizer.corners.values()]
    print(f"width {width} um: worst {max(times):.0f} ps, at {width - 0.05:.2f} um {max(narrower):.0f} ps")
    assert max(times) <= 800.0 < max(narrower)


def test_a_budget_no_width_meets_fails(sizer):
    with pytest.raises(SizerError, match="settles within"):
        sizer.settle_width(N, lambda corner: corner.vdd, lambda corner, width: 1e6, 10.0)


def test_a_keeper_stronger_than_the_driver_fails(sizer, typical):
    with pytest.raises(SizerError, match="keeper"):
        sizer.settle_ps(typical, P, 0.3, 3.3, 30.0, opposing_a=1.0)


# Word-line stage count

class FakeNetlist:
    """Gates of the clock clamp's load, CLKI, and nothing on any other net."""

    def device_ff(self, corner, net, gates=True, drains=True):
        return 100.0 if net == "CLKI" and gates else 0.0


def fake_loads(write_wire_ff):
    def wire(net, value):
        return WireLoad(net, value, {})
    loads = {"netlist": FakeNetlist(), "CLKI": wire("CLKI", 213.0), "GCB": wire("GCB", 6.5)}
    for side, line, gates in (("W", "WWL", 9.0), ("R", "RWL", 18.0)):
        loads[line] = {"word": 0, "wire": wire(f"{line}0", write_wire_ff if side == "W" else 6.0),
                       "gates": (lambda corner, value=gates: value), "internal": wire("NB", 1.0)}
        loads[f"WIN{side}"] = wire(f"WIN{side}", 90.0)
        loads[f"WB{side}"] = wire("WB", 3.0)
        loads[f"WCLKB{side}"] = wire("WCLKB", 5.0)
    return loads


@pytest.mark.parametrize("final_um, taper", [(6.0, False), (60.0, True)])
def test_the_write_chain_takes_two_more_stages_only_where_effort_asks(sizer, final_um, taper):
    cells = sizer.start()
    driver = cells["wwl_driver"]["devices"]
    for kind, length in (("final_n", 0.45), ("final_p", 0.40)):
        driver[kind] = {"w_um": final_um / 2, "l_um": length, "fingers": 2}
    sizer.most = {"row": 40.0, "head": 4.6, "column": 4.4, "band": 5.85}
    notes = sizer.size_word_lines(cells, fake_loads(9.0))
    print(f"final stage {final_um} um: {notes['WWL']}")
    assert ("inv1_n" in cells["wwl_driver"]["devices"]) == taper
    assert notes["WWL"]["stages_drawn"] % 2 == 0
    sizer.most = {"row": 4.6, "head": 4.6, "column": 4.4, "band": 5.85}


# Sizes files

def test_format_keeps_the_document():
    document = {"format": "argsizer-sizes-1", "cells": {"a": {"devices": {"m": {"w_um": 1.0, "l_um": 0.45}}}},
                "list": [1, 2], "nested": {"deep": {"deeper": {"x": [0.5]}}}}
    assert json.loads(format_sizes(document)) == document


@pytest.mark.parametrize("case, key", [
    ("spec_absent.toml", "specification file not found"),
    ("spec_garbled.toml", "kit:"),
    ("spec_unknown_key.toml", "clock_period:"),
    ("spec_nokit.toml", "kit:"),
    ("spec_zero_words.toml", "words:"),
    ("spec_negative_hold.toml", "hold_us:"),
])
def test_a_bad_spec_stops_the_command_and_writes_nothing(tmp_path, capsys, case, key):
    out = tmp_path / "sizes.json"
    status = main(["size", "--spec", str(CASES / case), "--out", str(out)])
    error = capsys.readouterr().err.strip()
    print(error)
    assert status == 2
    assert error.startswith(f"argsizer: error: {CASES / case}: ") and key in error and "\n" not in error
    assert list(tmp_path.iterdir()) == []


def test_constants_at_another_supply_are_refused(tmp_path):
    text = (SPECS / "hub16x8.toml").read_text().replace("vdd = 2.97", "vdd = 3.0")
    path = tmp_path / "spec.toml"
    path.write_text(text)
    with pytest.raises(SizerError, match="measured at 2.97 V"):
        Sizer(load_spec(path))


def test_a_hold_at_another_temperature_is_refused(tmp_path):
    text = (SPECS / "hub16x8.toml").read_text().replace("hold_temp = 85", "hold_temp = 125")
    path = tmp_path / "spec.toml"
    path.write_text(text)
    with pytest.raises(SizerError, match="characterised at 85 C only"):
        Sizer(load_spec(path), report=lambda line: None).run()


def test_constants_without_a_figure_are_refused(tmp_path):
    data = json.loads((ROOT / "argsizer" / "data" / "device_constants.json").read_text())
    del data["corners"]["ss"]["devices"][P]["saturation_current_ua_per_um"]
    path = tmp_path / "constants.json"
    path.write_text(json.dumps(data))
    corner = load_constants(path, ["ss"])["ss"]
    with pytest.raises(SizerError, match="ss.sg13_hv_pmos.saturation_current_ua_per_um is missing"):
        corner.saturation_a(P, 1.0)


def test_a_missing_constants_file_is_refused(tmp_path):
    with pytest.raises(SizerError, match="not found"):
        load_constants(tmp_path / "none.json")


# The sized hub16x8, end to end

@pytest.fixture(scope="module")
def sized(sized_hub16x8):
    return sized_hub16x8


def test_the_sized_file_reads_as_a_sizes_file(sized):
    document, _ = sized
    assert list(document)[:3] == ["format", "generated", "command"]
    check_sizes(document)
    print(f"{document['passes']} passes")
    assert 1 <= document["passes"] <= sizer_module.PASSES_MOST


def test_every_corner_has_every_prediction(sized):
    document, _ = sized
    assert set(document["predictions"]) == {"tt", "ss", "ff"}
    for corner, found in document["predictions"].items():
        for key in ("wwl", "rwl", "clock", "flipflop", "precharge", "write_settle", "read", "retention",
                    "write_hold", "energy"):
            assert key in found, f"{corner} lacks {key}"
        for line in ("wwl", "rwl"):
            assert found[line]["rise_ps"] > 0 and found[line]["fall_ps"] > 0
        print(f"{corner}: WWL {found['wwl']['rise_ps']}/{found['wwl']['fall_ps']} ps, precharge "
              f"{found['precharge']['settle_ps']} ps, energy {found['energy']['sized_parts_pj']} pJ")


def test_the_slow_corner_is_the_slowest(sized):
    found = sized[0]["predictions"]
    assert found["ss"]["wwl"]["rise_ps"] > found["tt"]["wwl"]["rise_ps"] > found["ff"]["wwl"]["rise_ps"]


def test_the_final_write_stage_stays_drawable_at_a_twentieth(sized):
    document, _ = sized
    driver = document["cells"]["wwl_driver"]["devices"]
    for kind in ("final_n", "final_p"):
        assert driver[kind]["w_um"] * driver[kind].get("fingers", 1) >= 6.0
    for corner, found in document["predictions"].items():
        hold = found["write_hold"]
        print(f"{corner}: fall {hold['clean']['fall_slew_ps']} ps clean, {hold['twentieth']['fall_slew_ps']} ps "
              f"with a twentieth")
        assert hold["twentieth"]["fall_slew_ps"] > 5 * hold["clean"]["fall_slew_ps"]


def test_opposite_neighbours_settle_slowest(sized):
    for corner, found in sized[0]["predictions"].items():
        settle = found["precharge"]
        assert settle["settle_ps"] > settle["settle_still_ps"] > settle["settle_same_ps"]


def test_compile_reads_the_sized_file_and_keeps_it(sized, tmp_path):
    document, path = sized
    assert main(["compile", "--words", "16", "--bits", "8", "--sizes", str(path), "--out",
                 str(tmp_path / "hub16x8")]) == 0
    assert json.loads((tmp_path / "hub16x8" / "sizes.json").read_text()) == document


@pytest.mark.parametrize("budget, within", [(0.001, False), (1.0, True)])
def test_a_word_line_budget_no_effort_meets_is_reported(sizer, monkeypatch, budget, within):
    monkeypatch.setattr(sizer_module, "WORD_LINE_BUDGET", budget)
    said = []
    monkeypatch.setattr(sizer, "report", said.append)
    sizer.most = {"row": 4.6, "head": 4.6, "column": 4.4, "band": 5.85}
    notes = sizer.size_word_lines(sizer.start(), fake_loads(9.0))
    print(f"budget {budget} of the phase: {notes['within_budget']}, {said}")
    assert notes["within_budget"] is within
    assert bool(said) is not within


# Saturation current by length

def test_a_tabled_length_gives_its_entry_and_a_length_between_two_lies_between(typical):
    table = typical.value(N, "saturation_current_ua_per_um_by_length")
    assert typical.saturation_ua_per_um(N, 2.0) == table["2.0"]
    between = typical.saturation_ua_per_um(N, 2.2)
    print(f"2.2 um: {between:.2f} uA/um, between {table['2.5']} and {table['2.0']}")
    assert table["2.5"] < between < table["2.0"]
    assert typical.drive_factor(N, 0.45) == 1.0


@pytest.mark.parametrize("length, refused", [(4.0, False), (4.01, True), (0.45, False), (0.44, True)])
def test_a_length_just_past_the_table_is_refused(typical, length, refused):
    if refused:
        with pytest.raises(SizerError, match="no saturation current"):
            typical.saturation_ua_per_um(N, length)
    else:
        assert typical.saturation_ua_per_um(N, length) > 0


# CLK clamp

def test_the_clamp_buffer_by_logical_effort_by_hand(sizer, typical):
    cells = sizer.start()
    sizer.most = {"row": 4.6, "head": 4.6, "column": 4.4, "band": 40.0}
    loads = fake_loads(9.0)
    note = sizer.size_clamp(cells, loads)
    band = cells["always_on"]["devices"]
    load = 213.0 + 100.0
    nand_input = typical.gate_ff(N, 2.0) + typical.gate_ff(P, sizer.ratio)
    effort = sizer.nand_effort("top") * load / nand_input
    drive = (load - 213.0 + 213.0) / (effort ** 0.5 * typical.unit_ff(sizer.ratio))
    print(f"clamp: {note}; buffer nmos {sizer_module.total_width(band['clock_buf_n'])} um, by hand {drive:.2f}")
    assert note["path_effort"] == pytest.approx(effort, abs=0.05)
    assert sizer_module.total_width(band["clock_buf_n"]) == pytest.approx(drive, abs=0.1)
    assert band["clock_nand_n"] == {"w_um": 2.0, "l_um": 0.45}
    sizer.most = {"row": 4.6, "head": 4.6, "column": 4.4, "band": 5.85}


# Gate driver

@pytest.mark.parametrize("order", [("tt", "ss", "ff"), ("ff", "ss", "tt")])
@pytest.mark.parametrize("limit, length", [(7.01, 2.0), (6.99, 2.5)])
def test_the_gate_driver_is_the_strongest_within_the_inrush_limit(sizer, monkeypatch, order, limit, length):
    # Inrush in mA by length at the fastest corner; the others draw half
    inrush = {4.0: 4.0, 3.0: 5.0, 2.5: 6.0, 2.0: 7.0, 1.6: 8.0}

    def fake(corner, cells, loads, drive=None):
        peak = inrush.get(drive["l_um"], 20.0)
        return {"peak_a": (peak if corner.name == "ff" else peak / 2) * 1e-3}

    monkeypatch.setattr(sizer, "turn_on", fake)
    monkeypatch.setattr(sizer_module, "INRUSH_MOST_MA", limit)
    monkeypatch.setattr(sizer, "corners", {name: sizer.corners[name] for name in order})
    cells = sizer.start()
    note = sizer.size_gate_drive(cells, {})
    print(f"limit {limit} mA, corners {order}: {cells['always_on']['devices']['gate_drive_n']}, {note}")
    assert cells["always_on"]["devices"]["gate_drive_n"] == {"w_um": 0.3, "l_um": length}
    assert note["corner"] == "ff" and note["within_limit"]


def test_a_gate_driver_over_the_limit_at_its_weakest_is_reported(sizer, monkeypatch):
    said = []
    monkeypatch.setattr(sizer, "turn_on", lambda corner, cells, loads, drive=None: {"peak_a": 0.1})
    monkeypatch.setattr(sizer, "report", said.append)
    cells = sizer.start()
    note = sizer.size_gate_drive(cells, {})
    print(said)
    assert not note["within_limit"] and said
    assert cells["always_on"]["devices"]["gate_drive_n"]["l_um"] == 4.0


# Header

@pytest.mark.parametrize("room, fits", [(60, True), (40, False)])
def test_a_header_the_band_cannot_hold_takes_the_fingers_it_holds(sizer, monkeypatch, room, fits):
    said = []

    def tile(cells):
        if cells["always_on"]["devices"]["header_p"].get("fingers", 1) > room:
            raise SizerError("the always-on band has no room")

    monkeypatch.setattr(sizer, "tile", tile)
    monkeypatch.setattr(sizer, "report", said.append)
    monkeypatch.setattr(sizer, "vddp_ff", lambda corner, cells, loads: 4000.0)
    cells = sizer.start()
    note = sizer.size_header(cells, {})
    header = cells["always_on"]["devices"]["header_p"]
    print(f"room {room}: {note}, drawn {header}, {said}")
    assert note["fits"] is fits and bool(said) is not fits
    assert header["fingers"] == (note["wanted_fingers"] if fits else room)
    assert header["w_um"] <= 5.85


# Precharge terms, on the sized tile

@pytest.fixture(scope="module")
def drawn(sized):
    document, _ = sized
    test = Sizer(load_spec(SPECS / "hub16x8.toml"), report=lambda line: None)
    cells = json.loads(json.dumps(document["cells"]))
    return test, cells, test.draw(cells)


def test_the_precharge_counts_the_ramp_and_the_headers_drop(drawn):
    test, cells, loads = drawn
    corner = test.corners["ss"]
    width = sizer_module.total_width(cells["column"]["devices"]["precharge_p"])
    clean = test.precharge(corner, cells, loads, width, 0.0)
    dropped = test.precharge(corner, cells, loads, width, 0.03)
    print(f"no drop {clean['settle_ps']:.1f} ps (ramp {clean['ramp_ps']:.1f}), 30 mV low {dropped['settle_ps']:.1f} ps")
    assert clean["ramp_ps"] > 0 and clean["settle_ps"] == pytest.approx(
        clean["law_ps"] + clean["ramp_ps"] + clean["read_ps"])
    assert dropped["settle_ps"] > clean["settle_ps"]
    with pytest.raises(SizerError, match="never lets RBL reach"):
        test.precharge(corner, cells, loads, width, 0.05 * corner.vdd + 1e-6)


def test_a_read_word_line_still_on_at_pchb_delays_the_precharge(drawn, monkeypatch):
    test, cells, loads = drawn
    corner = test.corners["tt"]
    width = sizer_module.total_width(cells["column"]["devices"]["precharge_p"])
    late = test.precharge(corner, cells, loads, width, 0.0)
    monkeypatch.setattr(test, "precharge_start", lambda corner, cells, loads, width: {"delay_ps": 0.0,
                                                                                        "edge_ps": 500.0})
    early = test.precharge(corner, cells, loads, width, 0.0)
    print(f"PCHB at its own time: overlap {late['overlap_ps']:.0f} ps; at the edge: overlap {early['overlap_ps']:.0f} ps, "
          f"read term {early['read_ps']:.1f} ps")
    assert late["read_ps"] == 0.0
    assert early["overlap_ps"] > 0 and early["read_ps"] > 0
