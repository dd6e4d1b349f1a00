"""Net capacitance, D-to-Q coupling and the energy estimate on small netlists"""

import pytest

from argsizer import energy, netcap
from argsizer.energy import estimate, load_activity, load_constants
from argsizer.netcap import NetlistError, read_netlist
from conftest import CASES, ROOT

SIMPLE = CASES / "constants_simple.json"


def run(module, arguments, capsys):
    """Run a module's main; return its exit status, output and error."""
    code = module.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    print(f"{module.__name__} exit {code}\n{captured.out}{captured.err}")
    return code, captured.out, captured.err


def largest_line(output):
    return next(line for line in output.splitlines() if line.startswith("largest D-to-Q coupling"))


# Reader

def test_wiring_splits_supplies_from_coupling_and_sums_both_orders():
    netlist = read_netlist(CASES / "netcap_supplies.spice")
    print({net: (netlist.ground_ff.get(net, 0.0), dict(netlist.coupling_ff[net])) for net in sorted(netlist.nets)})
    assert netlist.nets == {"n", "m", "p"}
    assert netlist.ground_ff["n"] == pytest.approx(3.5)
    assert netlist.between("n", "m") == pytest.approx(5.5)
    assert netlist.between("m", "n") == pytest.approx(5.5)
    assert netlist.between("p", "n") == pytest.approx(3.0)
    assert netlist.coupling("n") == pytest.approx(8.5)
    assert netlist.wiring("n") == pytest.approx(12.0)
    assert netlist.wiring("m") == pytest.approx(7.5)
    assert netlist.capacitors == 8


def test_patterns_are_case_blind_with_literal_brackets():
    netlist = read_netlist(CASES / "netcap_pair_both_orders.spice")
    assert netlist.match("d[0]") == ["D[0]"]
    assert netlist.match("Q[*]") == ["Q[0]", "Q[1]"]
    assert netlist.match("?[1]") == ["D[1]", "Q[1]"]
    with pytest.raises(NetlistError, match="pattern 'D0' matches no net"):
        netlist.match("D0")


@pytest.mark.parametrize("case, message", [
    ("netcap_absent.spice", "netlist not found"),
    ("netcap_garbled_value.spice", "line 3: capacitor Cw0 has the value '4.8x', not a capacitance"),
    ("netcap_short_capacitor.spice", "line 4: capacitor Cw1 needs two nets and a value, found 2 fields"),
    ("netcap_garbled_width.spice", "line 3: transistor X0 has the width 'O.3u'"),
    ("netcap_short_device.spice", "line 3: transistor X0 needs drain, gate, source, bulk and model, found 3"),
    ("netcap_include.spice", "line 3: directive .include is not read"),
])
def test_bad_netlist_fails_naming_file_and_line(case, message, capsys):
    code, output, error = run(netcap, [CASES / case, "--dq"], capsys)
    assert code == 2
    assert message in error and str(CASES / case) in error
    assert "largest" not in output


# D-to-Q coupling

def test_pair_in_both_orders_is_summed(capsys):
    code, output, _ = run(netcap, [CASES / "netcap_pair_both_orders.spice", "--dq"], capsys)
    assert code == 0
    assert largest_line(output) == "largest D-to-Q coupling: 15.000 fF, D[0] to Q[0]"
    assert "64 pairs" not in output and "over 4 pairs of 2 D and 2 Q nets" in output


@pytest.mark.parametrize("case, pair", [
    ("netcap_largest_first.spice", "D[2] to Q[0]"),
    ("netcap_largest_last.spice", "D[0] to Q[2]"),
])
def test_largest_pair_is_found_wherever_it_is_written(case, pair, capsys):
    code, output, _ = run(netcap, [CASES / case, "--dq"], capsys)
    assert code == 0
    assert largest_line(output) == f"largest D-to-Q coupling: 7.500 fF, {pair}"


def test_same_bus_couplings_do_not_count():
    pairs, _, _ = netcap.data_couplings(read_netlist(CASES / "netcap_largest_last.spice"))
    assert [round(value, 3) for value, _, _ in pairs[:3]] == [7.5, 6.0, 3.0]


def test_no_capacitor_between_d_and_q_is_a_real_zero(capsys):
    code, output, _ = run(netcap, [CASES / "netcap_no_dq_capacitor.spice", "--dq", "--limit-ff", "5"], capsys)
    assert code == 0
    assert largest_line(output) == "largest D-to-Q coupling: 0 fF, no capacitor joins a D net to a Q net"
    assert "limit 5 fF: within" in output


@pytest.mark.parametrize("case, missing", [
    ("netcap_no_data_nets.spice", "no D and Q net"),
    ("netcap_d_only.spice", "no Q net"),
])
def test_no_d_or_q_net_fails(case, missing, capsys):
    code, output, error = run(netcap, [CASES / case, "--dq"], capsys)
    assert code == 2
    assert missing in error
    assert "largest" not in output


@pytest.mark.parametrize("case, code, verdict", [
    ("netcap_limit_at.spice", 0, "within"),
    ("netcap_limit_over.spice", 1, "over"),
])
def test_limit_holds_at_its_value_and_fails_just_past_it(case, code, verdict, capsys):
    status, output, _ = run(netcap, [CASES / case, "--dq", "--limit-ff", "5"], capsys)
    assert status == code
    assert f"limit 5 fF: {verdict}" in output


# Named nets

def test_pattern_totals_and_neighbours(capsys):
    code, output, _ = run(netcap, [CASES / "netcap_supplies.spice", "--nets", "N", "?", "--neighbours", "n"], capsys)
    assert code == 0
    lines = output.splitlines()
    assert lines[2].split() == ["n", "3.500", "8.500", "12.000"]
    assert lines[-4].split() == ["?", "(3", "nets)", "5.500", "17.000", "22.500"]
    assert lines[-3:] == ["n: 12.000 fF of wiring, 3.500 fF to the supplies",
                          "  m                        5.500 fF",
                          "  p                        3.000 fF"]


# Energy

def test_one_10ff_net_toggling_once_at_3v3_takes_0_1089_pj(capsys):
    code, output, _ = run(energy, [CASES / "energy_one_net.spice", CASES / "energy_one_net.toml",
                                   "--constants", SIMPLE], capsys)
    assert code == 0
    total = next(line for line in output.splitlines() if line.startswith("total"))
    assert total.split() == ["total", "0.109"]
    rows = estimate(read_netlist(CASES / "energy_one_net.spice"), load_activity(CASES / "energy_one_net.toml"),
                    load_constants(SIMPLE, "tt"))
    assert rows[0][4] == pytest.approx(0.1089)


def test_wiring_gate_drain_and_load_add_up_by_hand():
    netlist = read_netlist(CASES / "energy_tiny.spice")
    activity = load_activity(CASES / "energy_tiny.toml")
    constants = load_constants(SIMPLE, "tt")
    capacitance = energy.switched_capacitance(netlist, constants, activity.loads)
    print(capacitance)
    assert capacitance["a"] == pytest.approx({"wiring": 12.0, "gate": 0.0, "drain": 0.0, "load": 0.0})
    assert capacitance["b"] == pytest.approx({"wiring": 3.0, "gate": 5.0, "drain": 0.0, "load": 0.0})
    assert capacitance["c"] == pytest.approx({"wiring": 0.7, "gate": 0.0, "drain": 1.3, "load": 1.0})

    # Check each entry, with the idle entries again in the write cycle
    rows = {(cycle, entry.pattern): picojoules for cycle, entry, _, _, picojoules in
            estimate(netlist, activity, constants)}
    print(rows)
    assert rows == pytest.approx({("idle", "a"): 0.13068, ("write", "a"): 0.13068,
                                  ("write", "b"): 0.02178, ("write", "C"): 0.06534})


def test_table_and_mix_by_hand(capsys):
    code, output, _ = run(energy, [CASES / "energy_tiny.spice", CASES / "energy_tiny.toml",
                                   "--constants", SIMPLE], capsys)
    assert code == 0
    table = {line.split()[0]: line.split()[1:] for line in output.splitlines()[3:11]}
    assert table["clock"] == ["0.131", "0.131", "0.131"]
    assert table["bit"] == ["lines", "-", "0.022", "0.016"]
    assert table["registers"] == ["-", "0.065", "0.049"]
    assert table["clk"] == ["net", "-", "-", "-"]
    assert table["total"] == ["0.131", "0.218", "0.196"]
    assert output.splitlines()[-1] == "burst: 1 idle, 3 write, 4 cycles, 0.78 pJ, 0.39 pJ a word over 2 words"


@pytest.mark.parametrize("activity, constants, corner, message", [
    ("energy_unmatched.toml", SIMPLE, "tt", "pattern 'wbl*' matches no net"),
    ("energy_tiny.toml", SIMPLE, "ss", "corner 'ss' is not in the file, which has tt"),
    ("energy_tiny.toml", CASES / "constants_absent.json", "tt", "constants file not found"),
    ("energy_tiny.toml", CASES / "constants_no_pmos.json", "tt", "transistor X2 is a sg13_hv_pmos"),
    ("energy_named_twice.toml", SIMPLE, "tt", "cycles.write: net a is named by both 'a' and '?'"),
    ("energy_swing_in_volts.toml", SIMPLE, "tt", "swing: expected a fraction of VDD above 0 and at most 1"),
    ("energy_unknown_part.toml", SIMPLE, "tt", "cycles.idle: unknown key clocks"),
    ("energy_extends_unknown.toml", SIMPLE, "tt", "cycles.write.extends: no cycle named 'idel'"),
    ("energy_absent.toml", SIMPLE, "tt", "activity table not found"),
])
def test_bad_input_fails_and_prints_no_table(activity, constants, corner, message, capsys):
    code, output, error = run(energy, [CASES / "energy_tiny.spice", CASES / activity, "--constants", constants,
                                       "--corner", corner], capsys)
    assert code == 2
    assert message in error
    assert "total" not in output


def test_hub16x8_activity_table_reads():
    activity = load_activity(ROOT / "benches" / "activity_hub16x8.toml")
    patterns = {cycle: [entry.pattern for entry in entries] for cycle, entries in activity.cycles.items()}
    print({cycle: len(listed) for cycle, listed in patterns.items()})
    assert list(patterns) == ["idle", "write", "read"]
    assert patterns["write"][:len(patterns["idle"])] == patterns["idle"]
    assert "wbl*" in patterns["write"] and "rbl*" in patterns["read"] and "rbl*" not in patterns["write"]
    assert activity.mixes["pattern"] == {"cycles": {"write": 16, "read": 16, "idle": 3}, "words": 16}


def test_hub16x8_constants_hold_every_corner():
    for corner in ("tt", "ss", "ff"):
        constants = load_constants(energy.CONSTANTS, corner)
        print(corner, constants)
        assert set(constants.gate_ff_per_um) == {"sg13_hv_nmos", "sg13_hv_pmos"}
