"""Supply domains of the tile netlist: the always-on part on VDD, the rest of the periphery on VDDP"""

import re

import pytest

from argsizer.domains import DomainError, check, main
from argsizer.sizing import load_sizes
from argsizer.tile import Tile

from conftest import HAND_SIZES


@pytest.fixture(scope="module")
def netlist():
    print("netlisting hub16x8 from the hand-set sizes")
    return Tile("hub16x8", 16, 8, load_sizes(HAND_SIZES)).netlist("hand_sizes.json")


def moved(text, instance, old, new):
    """The netlist with one supply of one instance line changed."""
    lines = text.split("\n")
    for index, line in enumerate(lines):
        if line.startswith(instance + " "):
            assert f" {old} " in line
            lines[index] = line.replace(f" {old} ", f" {new} ")
            return "\n".join(lines)
    raise AssertionError(f"no instance {instance}")


def test_the_always_on_part_is_on_vdd_and_the_rest_on_vddp(netlist):
    faults, found = check(netlist, "hub16x8")
    print(f"{len(found)} instances with pmos devices")
    assert faults == []
    assert found["Xalways_on"]["wells"] == {"VDD"}
    switched = [name for name in found if name != "Xalways_on"]
    assert len(switched) == 2 * 16 * 2 + 2 + 1 + 8
    assert all(found[name]["wells"] == {"VDDP"} for name in switched)


def test_a_switched_cell_on_vdd_fails(netlist):
    faults, _ = check(moved(netlist, "Xcolumn_head", "VDDP", "VDD"), "hub16x8")
    print(faults)
    assert faults == ["Xcolumn_head: pmos well on VDD, not VDDP", "Xcolumn_head: pmos source on VDD, not VDDP"]


def test_the_always_on_part_on_vddp_fails(netlist):
    line = next(line for line in netlist.split("\n") if line.startswith("Xalways_on "))
    changed = netlist.replace(line, re.sub(r" VDDP VDD VSS always_on$", " VDDP VDDP VSS always_on", line))
    assert changed != netlist
    faults, _ = check(changed, "hub16x8")
    print(faults)
    assert "Xalways_on: pmos well on VDDP, not VDD" in faults


def test_a_tile_without_an_always_on_part_fails(netlist):
    line = next(line for line in netlist.split("\n") if line.startswith("Xalways_on "))
    faults, _ = check(netlist.replace(line, ""), "hub16x8")
    assert faults == ["Xalways_on: no always-on instance with pmos devices"]


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace(".ends", "", 1), "opens inside"),
    (lambda text: text.replace("column_head\n", "column_hed\n"), "does not define"),
    (lambda text: text.replace(" RSTQ RSTQB VDDP VSS column_head", " RSTQ VDDP VSS column_head"), "gives"),
    (lambda text: text.replace(".subckt hub16x8", ".subckt other"), "no .subckt hub16x8"),
])
def test_a_garbled_netlist_is_refused(netlist, damage, message):
    with pytest.raises(DomainError, match=message):
        check(damage(netlist), "hub16x8")


def test_command_exit_status(netlist, tmp_path, capsys):
    good = tmp_path / "hub16x8.spice"
    good.write_text(netlist)
    bad = tmp_path / "bad" / "hub16x8.spice"
    bad.parent.mkdir()
    bad.write_text(moved(netlist, "XheadW", "VDDP", "VDD"))
    assert main([str(good)]) == 0
    assert main([str(bad)]) == 1
    assert main([str(tmp_path / "missing.spice")]) == 2
    out = capsys.readouterr().out
    assert "domains: PASS" in out and "XheadW: pmos well on VDD, not VDDP" in out
