"""Pointers and word-line drivers: netlists and sizes"""

import json
import re

import pytest

from argsizer.cells.tspc import Tspc
from argsizer.cells.wldriver import WordLineDriver
from argsizer.tile import Tile
from conftest import HAND_SIZES

SLOT = 5880
TRACKS = (5, 6)


def hand_cells():
    return json.loads(HAND_SIZES.read_text())["cells"]


def devices_of(netlist):
    found = {}
    for line in netlist.splitlines():
        if line.startswith("X"):
            fields = line.split()
            found[fields[0]] = fields
    return found


@pytest.mark.parametrize("reset, device, kind, node, gate, rail", [
    ("set", "XMR1", "sg13_hv_pmos", "Y1", "RSTB", "VDD"),
    ("set", "XMR2", "sg13_hv_nmos", "QB", "RST", "VSS"),
    ("clear", "XMR1", "sg13_hv_nmos", "Y2", "RST", "VSS"),
    ("clear", "XMR2", "sg13_hv_pmos", "QB", "RSTB", "VDD"),
])
def test_flipflop_reset_device_sits_on_its_node(reset, device, kind, node, gate, rail):
    flipflop = Tspc(hand_cells()["tspc"], reset, "first", SLOT, TRACKS)
    fields = devices_of(flipflop.netlist())[device]
    print(reset, " ".join(fields[:6]))
    assert fields[1:6] == [node, gate, rail, rail, kind]


def test_flipflop_keepers_hold_every_node_that_floats_while_clk_is_low():
    devices = devices_of(Tspc(hand_cells()["tspc"], "clear", "first", SLOT, TRACKS).netlist())

    # QB has a full keeper from Q
    assert devices["XKQN"][1:6] == ["QB", "Q", "VSS", "VSS", "sg13_hv_nmos"]
    assert devices["XKQP"][1:6] == ["QB", "Q", "VDD", "VDD", "sg13_hv_pmos"]

    # Y1 is held high and Y2 low, each only while CLK is low
    assert devices["XKY1P"][1:4] == ["Y1", "QB", "KX1"] and devices["XKC1P"][1:4] == ["KX1", "CLK", "VDD"]
    assert devices["XKY2N"][1:4] == ["Y2", "QB", "KX2"] and devices["XKC2N"][1:4] == ["KX2", "CLKB", "VSS"]
    assert devices["XCBN"][1:4] == ["CLKB", "CLK", "VSS"]


def tile_netlist():
    tile = Tile("hub16x8", 16, 8, hand_cells())
    return tile, tile.netlist("hand_sizes.json")


@pytest.mark.parametrize("letter", ["W", "R"])
def test_ring_joins_each_flipflop_to_the_next_and_the_last_to_the_first(letter):
    _, netlist = tile_netlist()
    follows = {}
    for line in netlist.splitlines():
        match = re.match(rf"Xff{letter}(\d+) (\S+) \S+ \S+ \S+ (\S+) ", line)
        if match:
            follows[match.group(2)] = match.group(3)
    print(f"side {letter}: {len(follows)} flip-flops")
    assert len(follows) == 16
    for bit in range(16):
        assert follows[f"P{letter}{(bit - 1) % 16}"] == f"P{letter}{bit}"


@pytest.mark.parametrize("letter", ["W", "R"])
def test_exactly_flipflop_zero_resets_to_one(letter):
    _, netlist = tile_netlist()
    set_cells = [line.split()[0] for line in netlist.splitlines()
                 if line.startswith(f"Xff{letter}") and line.rstrip().endswith("tspc_set_first")]
    assert set_cells == [f"Xff{letter}0"]


def test_every_word_sits_on_one_row_of_each_side():
    tile, netlist = tile_netlist()
    rows = [tile.word_of_row(row) for row in range(16)]
    print("words by row:", rows)
    assert sorted(rows) == list(range(16))
    assert rows[:2] == [0, 15]
    for line in ("WWL", "RWL"):
        drivers = re.findall(rf"Xwl\w+ \S+ \S+ {line}(\d+) ", netlist)
        assert sorted(int(word) for word in drivers) == list(range(16))


def test_write_final_stage_keeps_a_legal_twentieth():
    driver = WordLineDriver(hand_cells()["wwl_driver"], "write", "first", SLOT, (5, 6, 4, 7))
    devices = devices_of(driver.netlist())
    for prefix in ("XFN", "XFP"):
        fingers = [fields for name, fields in devices.items() if name == prefix or name.startswith(prefix + "_")]
        widths = [float(fields[6][2:-1]) for fields in fingers]
        print(prefix, len(fingers), "devices of", widths, "um")
        assert 1 <= len(fingers) <= 2
        assert sum(widths) >= 6.0 and sum(widths) / 20 >= 0.30
        assert {fields[2] for fields in fingers} == {"NB"}
        assert {fields[1] for fields in fingers} | {fields[3] for fields in fingers} == \
            {"WL", "VSS" if prefix == "XFN" else "VDD"}


def test_write_driver_with_a_taper_stays_non_inverting():
    sizes = hand_cells()["wwl_driver"]
    sizes["devices"].update({"inv1_n": {"w_um": 1.0, "l_um": 0.45}, "inv1_p": {"w_um": 2.0, "l_um": 0.4},
                             "inv2_n": {"w_um": 2.0, "l_um": 0.45}, "inv2_p": {"w_um": 4.0, "l_um": 0.4}})
    devices = devices_of(WordLineDriver(sizes, "write", "first", SLOT, (5, 6, 4, 7)).netlist())
    chain = [devices[name][2] for name in ("XI1N", "XI2N", "XFN_0")]
    print("stage inputs:", chain)
    assert chain == ["NB", "A1", "A2"]


def test_window_uses_the_registered_enable_and_never_the_latch():
    from argsizer.cells.head import PointerHead

    cells = hand_cells()
    head = PointerHead(cells["pointer_head"], cells["tspc"], "write", SLOT, [("group", "register"),
                       ("group", "window"), ("group", "gate"), ("column", "ports", ["CLK", "EN", "RST"]),
                       ("column", "lines", ["CLKP", "RSTI", "RSTB", "WIN"])])
    devices = devices_of(head.netlist())

    # ENR is the enable register's output, clocked by CLK itself
    drivers = {name for name, fields in devices.items() if "ENR" in (fields[1], fields[3])}
    assert drivers == {"XEM9", "XEM10"}
    assert devices["XEM2"][2] == "CLK" and devices["XEM5"][2] == "CLK"
    assert devices["XEM1"][2] == "EN"

    # The window gate reads ENR; only the pointer clock gate reads the latch
    window = {name: fields for name, fields in devices.items() if name[1:3] in ("WP", "WN")}
    print("window gates:", sorted(fields[2] for fields in window.values()))
    assert {fields[2] for fields in window.values()} == {"WCLKB", "ENR"}
    readers = {name for name, fields in devices.items() if fields[2] == "L"}
    print("latch readers:", sorted(readers))
    assert readers == {"XGP2", "XGN2", "XKP1", "XKN2"}
