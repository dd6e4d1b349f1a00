"""Column clock gating, traced through the tile netlist"""

import json
import re

import pytest

from argsizer.cells.column import ColumnCell
from argsizer.tile import Tile
from conftest import HAND_SIZES

SUPPLIES = {"VDD", "VDDP", "VSS"}


class GatingError(AssertionError):
    """A clock that is not reached through the expected gate"""


def flatten(text, top):
    """Transistors of a two-level netlist as (name, drain, gate, source), with inner nets prefixed."""
    text = re.sub(r"\n\+", " ", text)
    subckts, current = {}, None
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            current = subckts.setdefault(fields[1], {"ports": fields[2:], "lines": []})
        elif fields[0].lower() == ".ends":
            current = None
        elif current is not None:
            current["lines"].append(fields)
    devices = []
    for fields in subckts[top]["lines"]:
        if fields[-1] not in subckts:
            raise GatingError(f"instance {fields[0]} of unknown cell {fields[-1]}")
        leaf = subckts[fields[-1]]
        nets = dict(zip(leaf["ports"], fields[1:-1]))
        for device in leaf["lines"]:
            mapped = [nets.get(net, f"{fields[0]}.{net}") for net in device[1:4]]
            devices.append((f"{fields[0]}.{device[0]}", *mapped))
    return devices


def inputs(devices, net):
    """Gate nets of the channel-connected stage that drives net, less its own nets."""
    stage, todo = {net}, [net]
    while todo:
        current = todo.pop()
        for _, drain, _, source in devices:
            for here, there in ((drain, source), (source, drain)):
                if here == current and there not in SUPPLIES and there not in stage:
                    stage.add(there)
                    todo.append(there)
    gates = {gate for _, drain, gate, source in devices if drain in stage or source in stage}
    if not gates:
        raise GatingError(f"nothing drives {net}")
    return gates - stage


def single(found, what):
    if len(found) != 1:
        raise GatingError(f"{what}: expected one input, found {sorted(found)}")
    return next(iter(found))


def gate_enable(devices, clock, clock_in="CLKI"):
    """Enable of the latch clock gate that drives clock, or GatingError."""
    nand = single(inputs(devices, clock), f"buffer of {clock}")
    nand_inputs = inputs(devices, nand)
    if clock_in not in nand_inputs or len(nand_inputs) != 2:
        raise GatingError(f"{nand} is not a NAND of {clock_in} and a latch: {sorted(nand_inputs)}")
    latch = single(nand_inputs - {clock_in}, f"other input of {nand}")
    latch_node = single(inputs(devices, latch), f"latch inverter {latch}")
    data = inputs(devices, latch_node) - {clock_in, latch}
    clocked = {net for net in data if net.endswith("CLKB")}
    if len(clocked) != 1:
        raise GatingError(f"latch {latch_node} has no clock bar among {sorted(data)}")
    return single(data - clocked, f"data input of latch {latch_node}")


def column_pin(tile_text, bit, pin):
    """Tile net on a port of one column cell."""
    for line in re.sub(r"\n\+", " ", tile_text).splitlines():
        fields = line.split()
        if fields and fields[0] == f"Xcolumn{bit}":
            return dict(zip(ColumnCell.ports, fields[1:-1]))[pin]
    raise GatingError(f"no column cell for bit {bit}")


@pytest.fixture(scope="module")
def tile_text():
    cells = json.loads(HAND_SIZES.read_text())["cells"]
    return Tile("hub16x8", 16, 8, cells).netlist("hand_sizes.json")


def register_clock_nets(devices, bit, register):
    """Nets on the clock gates of one column register (M2 and M5 of the pointer flip-flop)."""
    found = {gate for name, _, gate, _ in devices if name in (f"Xcolumn{bit}.X{register}M2",
                                                             f"Xcolumn{bit}.X{register}M5")}
    return single(found, f"clock of register {register} of bit {bit}")


def precharge_sources(devices, tile_text):
    """Undelayed clock of the precharge window: the input shared by PCHB and its delay chain."""
    window = inputs(devices, column_pin(tile_text, 0, "PCHB"))
    for net in sorted(window):
        chain, step = single(window - {net}, "delayed input of the precharge window"), 0
        try:
            while chain != net and step < 8:
                chain, step = single(inputs(devices, chain), f"delay stage {chain}"), step + 1
        except GatingError:
            continue
        if chain == net:
            return net
    raise GatingError(f"the precharge window's inputs {sorted(window)} are no clock and its delay")


def check_gating(text):
    """Enables of the D register, precharge and Q register clocks of every bit."""
    devices = flatten(text, "hub16x8")
    found = {}
    for bit in range(8):
        d_clock = register_clock_nets(devices, bit, "D")
        q_clock = register_clock_nets(devices, bit, "Q")
        found.setdefault("D register", set()).add(gate_enable(devices, d_clock))
        found.setdefault("Q register", set()).add(gate_enable(devices, q_clock))
    found["precharge"] = {gate_enable(devices, precharge_sources(devices, text))}
    return {key: single(value, key) for key, value in found.items()}


def registered_input(devices, net):
    """Data input of the pointer flip-flop whose output inverter drives net."""
    stage = single(inputs(devices, net), f"output inverter of {net}")
    owners = {name[:-2] for name, drain, _, source in devices
              if stage in (drain, source) and name.endswith(("M7", "M8"))}
    register = single(owners, f"flip-flop behind {net}")
    return single({gate for name, _, gate, _ in devices if name == register + "M1"}, f"input of {register}")


def test_each_column_clock_is_gated_by_its_own_enable(tile_text):
    enables = check_gating(tile_text)
    print("enables:", enables)
    assert enables["D register"] == "WEI"
    assert enables["precharge"] == "REI"
    q_enable = enables["Q register"]
    devices = flatten(tile_text, "hub16x8")
    print(f"Q register enable {q_enable} is the register of", registered_input(devices, q_enable))
    assert registered_input(devices, q_enable) == "REI"


# Each bypass edits a copy of the tile netlist: a pattern, its replacement
# and the number of lines it must change
BYPASSES = {
    "D register on CLK": (r"(Xcolumn3 \S+ \S+ \S+ \S+ )CKW", r"\1CLKI", 1),
    "Q register on the write clock": (r"(Xcolumn5 \S+ \S+ \S+ \S+ \S+ )CKQ", r"\1CKW", 1),
    "Q gate enabled by RE": (r"(XQL(?:P1 \S+|N2 \S+) )ENR", r"\1RE", 2),
    "precharge gate enabled by WE": (r"(XRL(?:P1 \S+|N2 \S+) )RE", r"\1WE", 2),
    "write gate latch skipped": (r"(XWG(?:P2 \S+|N2 \S+) )WL", r"\1WE", 2),
}


@pytest.mark.parametrize("bypass", sorted(BYPASSES))
def test_a_bypassed_gate_fails(tile_text, bypass):
    pattern, replacement, lines = BYPASSES[bypass]
    changed, count = re.subn(pattern, replacement, tile_text)
    assert count == lines, f"{bypass}: the edit changed {count} lines"
    print("planted:", bypass)
    try:
        enables = check_gating(changed)
        devices = flatten(changed, "hub16x8")
        registered = registered_input(devices, enables["Q register"])
    except GatingError as error:
        print("refused:", error)
        return
    print("enables:", enables, "Q enable registers", registered)
    assert (enables["D register"], enables["precharge"], registered) != ("WEI", "REI", "REI")
