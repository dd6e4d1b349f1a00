"""Device constants and wire capacitance against the committed file and hand calculations"""

import json
import math
import os
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from conftest import CASES

from argsizer import characterise as ch
from argsizer.cli import main

KIT = "ihp-sg13g2"
TT = ch.CORNERS["tt"]


@pytest.fixture(scope="module")
def kit():
    return ch.open_kit(KIT)


@pytest.fixture(scope="module")
def committed():
    return json.loads(ch.CONSTANTS.read_text())


def fake_kit(root, models=True, rules=True):
    """A kit folder holding only some of the real kit's files."""
    real = Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech"
    tech = root / KIT / "libs.tech"
    (tech / "ngspice").mkdir(parents=True)
    shutil.copy(real / "ngspice" / ".spiceinit", tech / "ngspice" / ".spiceinit")
    if models:
        (tech / "ngspice" / "models").symlink_to(real / "ngspice" / "models")
    if rules:
        (tech / "magic").symlink_to(real / "magic")
    print(f"fake kit at {root}: models {models}, extraction rules {rules}")
    return root


def run_command(arguments, capsys):
    code = main(["characterise", "--jobs", "1", *arguments])
    captured = capsys.readouterr()
    print(f"argsizer characterise {' '.join(arguments)}: exit {code}, {captured.err.strip()}")
    return code, captured.err


def test_committed_file_says_it_is_generated(committed):
    keys = list(committed)
    print("first keys", keys[:2])
    assert keys[:2] == ["generated", "command"]
    assert committed["generated"] == ch.GENERATED
    assert committed["command"] == "argsizer characterise --out argsizer/data/device_constants.json"
    assert set(committed["corners"]) == {"tt", "ss", "ff"}


def test_one_corner_and_device_regenerated_agree_with_the_committed_file(tmp_path, kit, committed):
    document = ch.characterise(kit, [TT], ["sg13_hv_nmos"], tmp_path, 1, "test")
    fresh, stored = document["corners"]["tt"], committed["corners"]["tt"]
    assert list(fresh["devices"]) == ["sg13_hv_nmos"]
    assert list(fresh["devices"]["sg13_hv_nmos"]) == list(stored["devices"]["sg13_hv_nmos"])
    assert {"off_current_pa_per_um_85c_by_length", "pass_level_v"} <= set(fresh["devices"]["sg13_hv_nmos"])
    for name, value in fresh["devices"]["sg13_hv_nmos"].items():
        print(f"tt sg13_hv_nmos {name}: regenerated {value}, committed {stored['devices']['sg13_hv_nmos'][name]}")
        if isinstance(value, str):
            assert value == stored["devices"]["sg13_hv_nmos"][name]
        else:
            assert value == pytest.approx(stored["devices"]["sg13_hv_nmos"][name], rel=1e-4)
    for name, value in fresh["chain"].items():
        assert value == pytest.approx(stored["chain"][name], rel=1e-4)
    assert document["wires"] == committed["wires"]


def test_missing_model_file_stops_the_command(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path / "pdk", models=False)))
    out = tmp_path / "constants.json"
    code, error = run_command(["--corners", "tt", "--out", str(out)], capsys)
    assert code == 2
    assert re.fullmatch(r"argsizer: error: \S+/cornerMOShv\.lib: not found\n", error)
    assert not out.exists()


def test_the_kit_nokit_stops_the_command(tmp_path, capsys):
    out = tmp_path / "constants.json"
    code, error = run_command(["--kit", "nokit", "--out", str(out)], capsys)
    assert code == 2
    assert "unknown kit 'nokit'" in error
    assert error.count("\n") == 1
    assert not out.exists()


def test_missing_extraction_rules_stop_the_command(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path / "pdk", rules=False)))
    out = tmp_path / "constants.json"
    code, error = run_command(["--corners", "tt", "--out", str(out)], capsys)
    assert code == 2
    assert "ihp-sg13g2-extract.tech: extraction rules not found" in error
    assert not out.exists()


def test_missing_corner_section_stops_the_command(tmp_path, kit):
    models = tmp_path / "cornerMOShv.lib"
    models.write_text(re.sub(r"(?im)^\.lib mos_ss\s*$", ".lib mos_xx", kit.models.read_text()))
    with pytest.raises(ch.CharacteriseError, match=r"no section mos_ss for corner ss"):
        ch.check_sections(SimpleNamespace(models=models), [TT, ch.CORNERS["ss"]])
    print("a model file without mos_ss is refused")


def test_a_run_that_prints_no_measurement_stops_the_command(tmp_path, kit):
    # At 0.2 V the gate never reaches the threshold current, so the sweep's
    # measurement fails and ngspice prints no threshold
    low = ch.Corner("low", "mos_tt", 0.2, 27.0)
    run = ch.Run(low, "sg13_hv_nmos device", ch.device_deck(kit, low, "sg13_hv_nmos"),
                 ("saturation_current_a", "threshold_v"))
    with pytest.raises(ch.CharacteriseError) as failure:
        ch.run_all([run], kit, tmp_path, 1)
    print("refused:", failure.value)
    assert str(failure.value).startswith("low sg13_hv_nmos device: ngspice reported 'Error: measure gate_at")
    assert "\n" not in str(failure.value)


@pytest.mark.parametrize("printed, shown", [("", "nothing"), ("echo supply_current_a = 0\n", "0")])
def test_a_run_without_its_figure_stops_the_command(tmp_path, kit, printed, shown):
    deck = ch.header("no figure", kit, TT, TT.temp_c)
    deck += f"Vdd vdd 0 1\nR1 vdd 0 1k\n.control\nop\n{printed}.endc\n.end\n"
    run = ch.Run(TT, "no figure", deck, ("supply_current_a",))
    with pytest.raises(ch.CharacteriseError, match=rf"^tt no figure: ngspice printed {shown} for supply_current_a"):
        ch.run_all([run], kit, tmp_path, 1)
    print(f"a clean run that prints {shown} for its figure is refused")


@pytest.mark.parametrize("run_name, figure", [("leakage", "off_current_l1300nm_a"), ("pass level", "pass_level_v"),
                                               ("lengths", "saturation_l2000nm_a"), ("device", "gate_charge_off_c")])
def test_a_run_without_a_new_figure_stops_the_command(tmp_path, kit, run_name, figure):
    run = next(run for run in ch.plan_runs(kit, [TT]) if run.name == f"sg13_hv_nmos {run_name}")
    assert figure in run.figures
    deck = re.sub(rf"(?m)^echo {figure} = .*\n", "", run.deck)
    assert deck != run.deck
    with pytest.raises(ch.CharacteriseError, match=rf"^tt sg13_hv_nmos {run_name}: ngspice printed nothing for {figure}"):
        ch.run_all([ch.Run(TT, run.name, deck, run.figures)], kit, tmp_path, 1)
    print(f"the {run_name} run without its {figure} line is refused")


def test_a_pass_level_sweep_that_never_reaches_the_threshold_current_stops_the_command(tmp_path, kit):
    # With gate and drain at 0.2 V the device carries less than the
    # threshold current even with the source at 0 V
    low = ch.Corner("low", "mos_tt", 0.2, 27.0)
    run = ch.Run(low, "sg13_hv_nmos pass level", ch.pass_level_deck(kit, low), ("pass_level_v",))
    with pytest.raises(ch.CharacteriseError, match=r"^low sg13_hv_nmos pass level: ngspice reported 'Error: measure "
                                                   r"source_at"):
        ch.run_all([run], kit, tmp_path, 1)
    print("a pass-level sweep without a crossing is refused")


@pytest.mark.parametrize("corner", list(ch.CORNERS))
def test_pass_level_against_an_operating_point(tmp_path, kit, committed, corner):
    corner = ch.CORNERS[corner]
    level = committed["corners"][corner.name]["devices"]["sg13_hv_nmos"]["pass_level_v"]
    threshold_current = ch.THRESHOLD_CURRENT_PER_SQUARE * ch.WIDTH_UM / ch.LENGTH_UM["sg13_hv_nmos"]

    # Hold one source at the committed level and one 0.1 V above it
    deck = ch.header(f"pass level check at {corner.name}", kit, corner, corner.temp_c)
    deck += f"Vdd vdd 0 {corner.vdd:g}\n"
    deck += ch.device_line("X1", "sg13_hv_nmos", "vdd", "vdd", "s1", "0")
    deck += ch.device_line("X2", "sg13_hv_nmos", "vdd", "vdd", "s2", "0")
    deck += f"Vs1 s1 0 {level:g}\nVs2 s2 0 {level + 0.1:g}\n"
    deck += (".control\nop\nlet at = i(vs1)\nlet above = i(vs2)\necho current_at_level_a = $&at\n"
             "echo current_above_a = $&above\n.endc\n.end\n")
    run = ch.Run(corner, "pass level check", deck, ("current_at_level_a", "current_above_a"))
    measured = ch.run_all([run], kit, tmp_path, 1)[(corner.name, "pass level check")]
    print(f"{corner.name}: source at {level} V carries {measured['current_at_level_a'] * 1e9:.2f} nA, "
          f"at {level + 0.1:.4g} V {measured['current_above_a'] * 1e9:.2f} nA, threshold {threshold_current * 1e9:.0f} nA")
    assert measured["current_at_level_a"] == pytest.approx(threshold_current, rel=0.05)
    assert measured["current_above_a"] < measured["current_at_level_a"]


@pytest.mark.parametrize("corner", list(ch.CORNERS))
def test_the_shortest_length_entry_is_the_off_current(committed, corner):
    nmos = committed["corners"][corner]["devices"]["sg13_hv_nmos"]
    by_length = nmos["off_current_pa_per_um_85c_by_length"]
    print(f"{corner}: 0.45 entry {by_length['0.45']}, off current {nmos['off_current_pa_per_um_85c']} pA/um")
    assert list(by_length) == list(ch.OFF_CURRENT_LENGTHS_UM)
    assert by_length["0.45"] == nmos["off_current_pa_per_um_85c"]


@pytest.mark.parametrize("corner", [
    "tt",
    pytest.param("ss", marks=pytest.mark.xfail(strict=True, reason=(
        "the kit's ss model leaks more at 1.0 um than at 0.8 um (0.3325 against 0.3145 pA/um at 85 C), "
        "in its drain-to-source current"))),
    "ff",
])
def test_off_current_falls_as_length_grows(committed, corner):
    by_length = committed["corners"][corner]["devices"]["sg13_hv_nmos"]["off_current_pa_per_um_85c_by_length"]
    lengths = sorted(by_length, key=float)
    print(f"{corner}:", ", ".join(f"{length} um {by_length[length]}" for length in lengths))
    for shorter, longer in zip(lengths, lengths[1:]):
        assert by_length[longer] < by_length[shorter], f"{corner}: {longer} um leaks no less than {shorter} um"


@pytest.mark.parametrize("corner", list(ch.CORNERS))
@pytest.mark.parametrize("device", ch.DEVICES)
def test_the_shortest_length_entry_is_the_saturation_current(committed, corner, device):
    constants = committed["corners"][corner]["devices"][device]
    by_length = constants["saturation_current_ua_per_um_by_length"]
    lengths = list(by_length)
    print(f"{corner} {device}:", ", ".join(f"{length} um {by_length[length]}" for length in lengths))
    assert lengths == list(ch.SATURATION_LENGTHS_UM[device])
    assert by_length[lengths[0]] == constants["saturation_current_ua_per_um"]
    for shorter, longer in zip(lengths, lengths[1:]):
        assert by_length[longer] < by_length[shorter]


@pytest.mark.parametrize("corner", list(ch.CORNERS))
@pytest.mark.parametrize("device", ch.DEVICES)
def test_a_gate_that_is_not_yet_on_draws_less_than_its_whole_swing(committed, corner, device):
    constants = committed["corners"][corner]["devices"][device]
    off, whole = constants["gate_capacitance_off_ff_per_um"], constants["gate_capacitance_ff_per_um"]
    print(f"{corner} {device}: {off} fF/um up to the threshold, {whole} fF/um over the swing")
    assert 0.2 * whole < off < whole


def test_the_wire_reader_takes_the_nominal_variant_in_either_order():
    types = ["allpoly", "allm1", "allm2"]
    first = ch.read_extraction_rules(CASES / "extract_rules.tech", types)
    second = ch.read_extraction_rules(CASES / "extract_rules_reordered.tech", types)
    print("metal1 coefficients", first["allm1"], second["allm1"])
    assert first == second
    assert first["allm1"] == {"defaultareacap": [35.015], "defaultperimeter": [39.585],
                              "defaultsidewall": [28.735, -0.057]}
    assert first["allm2"]["defaultsidewall"] == [40.981, -0.033]


def test_wire_capacitance_against_a_hand_calculation():
    coefficients = ch.read_extraction_rules(CASES / "extract_rules.tech", ["allm1"])["allm1"]
    ground, neighbour = ch.wire_capacitance(coefficients, 0.16, 0.18)

    # Metal1 at 0.16 um wide and 0.18 um apart, aF/um:
    # ground    35.015 * 0.16 + 2 * 39.585 = 5.6024 + 79.17 = 84.7724
    # neighbour 28.735 / (0.18 - 0.057)    = 28.735 / 0.123 = 233.618
    print(f"metal1 ground {ground:.6f} fF/um, neighbour {neighbour:.6f} fF/um")
    assert ground == pytest.approx(0.0847724, rel=1e-6)
    assert neighbour == pytest.approx(0.233618, rel=1e-5)


def test_a_garbled_rules_line_fails():
    with pytest.raises(ch.RulesError, match=r"extract_garbled\.tech:22: cannot read 'defaultareacap +allm1 metal1 35\.0l5'"):
        ch.read_extraction_rules(CASES / "extract_garbled.tech", ["allpoly", "allm1", "allm2"])
    print("the garbled Metal1 line is refused with its line number")


def test_rules_without_a_layer_fail():
    with pytest.raises(ch.RulesError, match=r"no defaultareacap line for allm3 in the nominal variant"):
        ch.read_extraction_rules(CASES / "extract_rules.tech", ["allm1", "allm3"])
    print("a layer the rules do not give is refused")


def test_committed_wires_are_the_kits_rules(kit, committed):
    rules = ch.read_extraction_rules(kit.extraction_rules, ["allm1"])["allm1"]
    metal1 = committed["wires"]["layers"]["metal1"]
    print("kit metal1", rules, "committed", metal1["ground_ff_per_um"], metal1["neighbour_ff_per_um"])
    assert metal1["area_af_per_um2"] == rules["defaultareacap"][0]
    assert metal1["sidewall_offset_um"] == rules["defaultsidewall"][1]


def test_linear_resistance_against_vds_over_id(tmp_path, kit, committed):
    for device in ch.DEVICES:
        nmos = device == "sg13_hv_nmos"
        rail = "0" if nmos else "vdd"
        deck = ch.header(f"{device} at 0.1 V", kit, TT, TT.temp_c)
        deck += f"Vdd vdd 0 {TT.vdd}\n"
        deck += ch.device_line("X1", device, "d", "0" if not nmos else "vdd", rail, rail)
        deck += f"Vd d 0 {0.1 if nmos else TT.vdd - 0.1}\n"
        deck += ".control\nop\nlet current = abs(i(vd))\necho drain_current_a = $&current\n.endc\n.end\n"
        run = ch.Run(TT, f"{device} hand", deck, ("drain_current_a",))
        current = ch.run_all([run], kit, tmp_path, 1)[("tt", f"{device} hand")]["drain_current_a"]

        # Vds / Id at 0.1 V for a 1 um device, in ohm um; at 50 mV the
        # channel is a little less pinched, so R is a few percent lower
        hand = 0.1 / current * 1.0
        stored = committed["corners"]["tt"]["devices"][device]["linear_resistance_ohm_um"]
        print(f"{device}: hand {hand:.1f} ohm um, committed {stored:.1f} ohm um, ratio {stored / hand:.3f}")
        assert 0.9 < stored / hand < 1.1


def test_in_chain_delay_against_ln2_r_c(tmp_path, kit, committed):
    # A chain of equal-width inverters, unlike the characterised 1 : 2
    # chain, so that a swapped edge is off by the ratio of the two
    # resistances per um
    width = 1.0
    run = ch.Run(TT, "equal chain", ch.chain_deck(kit, TT, wn=width, wp=width), ("fall_delay_s", "rise_delay_s"))
    measured = ch.run_all([run], kit, tmp_path, 1)[("tt", "equal chain")]

    devices = committed["corners"]["tt"]["devices"]
    nmos, pmos = devices["sg13_hv_nmos"], devices["sg13_hv_pmos"]
    load = ch.chain_load_ff(nmos, pmos, wn=width, wp=width) * 1e-15
    # t50 = ln 2 * (R*W / W) * (4 * (Cg_n + Cg_p) + Cd_n + Cd_p), each per um times 1 um
    hand = 4 * (nmos["gate_capacitance_ff_per_um"] + pmos["gate_capacitance_ff_per_um"]) \
        + nmos["drain_capacitance_ff_per_um"] + pmos["drain_capacitance_ff_per_um"]
    assert load == pytest.approx(hand * 1e-15)
    predicted = {"fall": math.log(2) * nmos["delay_resistance_ohm_um"] / width * load,
                 "rise": math.log(2) * pmos["delay_resistance_ohm_um"] / width * load}
    swapped = {"fall": predicted["rise"], "rise": predicted["fall"]}
    for edge in ("fall", "rise"):
        ratio = predicted[edge] / measured[f"{edge}_delay_s"]
        print(f"{edge}: predicted {predicted[edge] * 1e12:.1f} ps, measured {measured[f'{edge}_delay_s'] * 1e12:.1f} ps, "
              f"ratio {ratio:.3f}, swapped {swapped[edge] / measured[f'{edge}_delay_s']:.3f}")
        assert 0.75 < ratio < 1.33
        assert not 0.75 < swapped[edge] / measured[f"{edge}_delay_s"] < 1.33
        assert not 0.75 < 2 * ratio < 1.33


def test_a_step_driven_stage_is_faster_than_the_same_stage_in_the_chain(tmp_path, kit, committed):
    # Design review, finding 10: a step-driven stage gives only 0.56 to 0.68
    # of its in-chain delay, so constants taken from it would underpredict
    run = ch.Run(TT, "step chain", ch.chain_deck(kit, TT, step=True), ("fall_delay_s", "rise_delay_s"))
    step = ch.run_all([run], kit, tmp_path, 1)[("tt", "step chain")]
    chain = committed["corners"]["tt"]["chain"]
    for edge in ("fall", "rise"):
        ratio = step[f"{edge}_delay_s"] * 1e12 / chain[f"{edge}_t50_ps"]
        print(f"{edge}: step-driven {step[f'{edge}_delay_s'] * 1e12:.1f} ps, in the chain {chain[f'{edge}_t50_ps']} ps, "
              f"ratio {ratio:.3f}")
        assert 0.5 < ratio < 0.8


def test_a_second_nominal_line_for_a_layer_fails():
    with pytest.raises(ch.RulesError, match=r"extract_doubled\.tech:43: second defaultareacap for allm1"):
        ch.read_extraction_rules(CASES / "extract_doubled.tech", ["allpoly", "allm1", "allm2"])
    print("two nominal Metal1 area lines are refused rather than one picked")


CROSSING_TYPES = ["allpoly", "allm1", "allm2"]


def test_the_crossing_reader_takes_the_nominal_variant():
    crossings, halo = ch.read_crossing_rules(CASES / "extract_crossings.tech", CROSSING_TYPES)
    print("metal2 over metal1", crossings[("allm2", "allm1")], "halo", halo)
    assert halo == 8.0
    assert sorted(crossings) == [("allm1", "allpoly"), ("allm2", "allm1"), ("allm2", "allpoly")]
    assert crossings[("allm2", "allm1")] == {"overlap_af_per_um2": 67.225, "upper_edge_af_per_um": 49.543,
                                             "lower_edge_af_per_um": 31.073}
    assert crossings[("allm1", "allpoly")]["lower_edge_af_per_um"] == 23.229


def test_rules_without_a_crossing_fail():
    with pytest.raises(ch.RulesError, match=r"no defaultoverlap line for allm1 to allpoly in the nominal variant"):
        ch.read_crossing_rules(CASES / "extract_rules.tech", ["allpoly", "allm1"])
    print("rules without the Metal1 over poly overlap are refused")


def test_a_garbled_crossing_line_fails(tmp_path):
    rules = tmp_path / "garbled.tech"
    rules.write_text((CASES / "extract_crossings.tech").read_text().replace(
        "allm2 metal2 allm1 metal1 67.225", "allm2 metal2 allm1 metal1 67.2z5"))
    with pytest.raises(ch.RulesError, match=r"garbled\.tech:35: cannot read 'defaultoverlap +allm2 metal2 allm1 "
                                            r"metal1 67\.2z5'"):
        ch.read_crossing_rules(rules, CROSSING_TYPES)
    print("the garbled Metal2 over Metal1 line is refused with its line number")


def test_rules_without_a_side_halo_fail(tmp_path):
    rules = tmp_path / "no_halo.tech"
    rules.write_text((CASES / "extract_crossings.tech").read_text().replace(" sidehalo 8\n", ""))
    with pytest.raises(ch.RulesError, match=r"no sidehalo in the extract section"):
        ch.read_crossing_rules(rules, CROSSING_TYPES)
    print("rules without a side halo are refused")


def test_committed_crossings_and_metal3_are_the_kits_rules(kit, committed):
    wires = committed["wires"]
    crossings, halo = ch.read_crossing_rules(kit.extraction_rules, ["allpoly", "allm1", "allm2", "allm3"])
    print("kit metal3 over metal2", crossings[("allm3", "allm2")], "committed",
          wires["crossings"]["metal3 over metal2"])
    assert wires["sidehalo_um"] == halo
    assert len(wires["crossings"]) == len(crossings) == 6
    assert wires["crossings"]["metal3 over metal2"] == crossings[("allm3", "allm2")]
    metal3 = ch.read_extraction_rules(kit.extraction_rules, ["allm3"])["allm3"]
    assert wires["layers"]["metal3"]["area_af_per_um2"] == metal3["defaultareacap"][0]
