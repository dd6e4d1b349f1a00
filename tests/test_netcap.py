"""Net capacitance, D-to-Q coupling and the energy estimate on small netlists"""

import pytest

from argsizer import netcap
from argsizer.netcap import NetlistError, read_netlist
from conftest import CASES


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

