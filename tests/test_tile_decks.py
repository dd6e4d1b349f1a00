"""Bench decks and the tile they instantiate"""

import subprocess
import sys

import pytest

from argsizer.tile import compile_tile
from conftest import HAND_SIZES, ROOT

sys.path.insert(0, str(ROOT / "benches"))
from tile_netlist import TileError, read_tile  # noqa: E402

SIZER_DECK = ROOT / "benches" / "sizer.sp"
PLACER = ROOT / "benches" / "deck_for_tile.py"


@pytest.fixture(scope="module")
def hub8x8(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tile_decks") / "hub8x8"
    compile_tile(8, 8, HAND_SIZES, folder)
    print(f"compiled hub8x8 in {folder}")
    return folder


def place(deck, folder):
    result = subprocess.run([sys.executable, str(PLACER), str(deck), "--tile", str(folder)], cwd=ROOT,
                            capture_output=True, text=True)
    print(result.stdout.strip(), result.stderr.strip())
    return result


# Tile from its netlist

@pytest.mark.parametrize("words, bits", [(8, 8), (16, 8), (4, 2)])
def test_tile_counts_come_from_the_netlist(tmp_path, words, bits):
    folder = tmp_path / f"hub{words}x{bits}"
    compile_tile(words, bits, HAND_SIZES, folder)
    tile = read_tile(folder)
    assert (tile.name, tile.words, tile.bits) == (folder.name, words, bits)
    assert {f"WWL{word}" for word in range(words)} <= tile.nets and f"WWL{words}" not in tile.nets
    assert "Xcolumn0" in tile.instances


def test_tile_with_unequal_word_lines_fails(hub8x8, tmp_path):
    folder = tmp_path / "hub8x8"
    folder.mkdir()
    text = (hub8x8 / "hub8x8.spice").read_text()
    (folder / "hub8x8.spice").write_text(text.replace("RWL7", "WWL8"))
    with pytest.raises(TileError, match="9 write word lines but 7 read word lines"):
        read_tile(folder)


# Sizer deck on hub8x8

def test_sizer_deck_placed_on_hub8x8_changes_only_its_tile(hub8x8):
    result = place(SIZER_DECK, hub8x8)
    assert result.returncode == 0
    assert "holds the 8 nets that the deck probes" in result.stdout
    placed = (hub8x8 / "sizer.sp").read_text().splitlines()
    committed = SIZER_DECK.read_text().splitlines()
    assert placed[0] == committed[0]
    assert placed[1] == (f"* Placed on hub8x8 by python3 benches/deck_for_tile.py {SIZER_DECK} --tile {hub8x8}.  "
                         "Edit the deck it names, not this copy.")
    changed = [(before, after) for before, after in zip(committed[1:], placed[2:]) if before != after]
    assert len(placed) == len(committed) + 1
    assert changed == [("Xdut CLK WE RE EN D D D D D D D D Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 READY VDD 0 hub16x8",
                        "Xdut CLK WE RE EN D D D D D D D D Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 READY VDD 0 hub8x8")]


@pytest.mark.parametrize("change, message", [
    (("v(xdut.wwl1)", "v(xdut.wwl8)"), "probes xdut.wwl8, and hub8x8 has no net wwl8"),
    (("v(xdut.xcolumn3.lbx)", "v(xdut.xcolumn8.lbx)"), "probes xdut.xcolumn8.lbx, and hub8x8 has no instance xcolumn8"),
    (("VDD 0 hub16x8", "VDD 0 hub8x8"), "has 0 Xdut lines on hub16x8, not one"),
    (("Cq7 Q7 0 10f", "Cq7 Q7 0 10f\nXdut CLK WE RE EN D D D D D D D D Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 READY VDD 0 hub16x8"),
     "has 2 Xdut lines on hub16x8, not one"),
    (("Q7 READY VDD 0 hub16x8", "Q7 VDD 0 hub16x8"), "takes 22 nodes in the order of hub16x8"),
], ids=["missing_net", "missing_instance", "no_instance", "two_instances", "short_instance"])
def test_deck_that_does_not_fit_the_tile_fails(hub8x8, tmp_path, change, message):
    text = SIZER_DECK.read_text()
    assert change[0] in text
    deck = tmp_path / "sizer.sp"
    deck.write_text(text.replace(change[0], change[1]))
    result = place(deck, hub8x8)
    assert result.returncode != 0 and message in result.stderr


def test_tile_of_other_bits_fails(tmp_path):
    compile_tile(8, 4, HAND_SIZES, tmp_path / "hub8x4")
    result = place(SIZER_DECK, tmp_path / "hub8x4")
    assert result.returncode != 0 and "hub8x4 has the ports" in result.stderr
    assert not (tmp_path / "hub8x4" / "sizer.sp").exists()


@pytest.mark.parametrize("missing", ["deck", "tile"])
def test_missing_input_fails(hub8x8, tmp_path, missing):
    deck, folder = (tmp_path / "sizer.sp", hub8x8) if missing == "deck" else (SIZER_DECK, tmp_path / "hub8x8")
    result = place(deck, folder)
    assert result.returncode != 0 and "is missing" in result.stderr


# Wake of every deck on the tile

DECKS = ["write", "sizer", "pointer", "pointer_hold", "idle", "pattern"]


@pytest.mark.parametrize("name", DECKS)
def test_deck_raises_en_three_cycles_before_the_first_edge(name):
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    instance = next(line.split() for line in lines if line.startswith("Xdut "))
    print(f"{name}.sp: {' '.join(instance)}")
    assert instance[1:5] == ["CLK", "WE", "RE", "EN"] and instance[-4:] == ["READY", "VDD", "0", "hub16x8"]
    assert len(instance) == 2 + 23
    assert "Ven EN 0 pwl(0 0 {en_at} 0 {en_at+0.2n} {vdd}" in lines
    source = "\n".join(lines[lines.index("Ven EN 0 pwl(0 0 {en_at} 0 {en_at+0.2n} {vdd}"):])
    breakpoints = source[:source.index(")")]
    print(f"{name}.sp: {breakpoints.count('{vdd}') - 1} breakpoints on EN after it rises")
    assert breakpoints.count("{vdd}") == 61 and breakpoints.endswith("{en_at+30n} {vdd}")
    assert "Cready READY 0 10f" in lines
    assert any(line.startswith(".param ") and " en_at=10n" in line for line in lines)
    assert ".param first={en_at+3*period}" in lines
    assert any(line.startswith("Vclk") and " pulse(0 {vdd} {first-0.1n} " in line for line in lines)
    assert not any("RST" in line for line in lines)
