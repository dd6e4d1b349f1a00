"""Floorplan: blocks from the footprints, bounding box and the counts it refuses"""

import json

import klayout.db as db
import pytest

from argsizer.cli import main
from argsizer.tile import TileError, compile_tile, orient
from conftest import HAND_SIZES, build


def blocks_from_footprints(folder):
    """Box of every placement, from footprints.json and the placements alone."""
    footprints = json.loads((folder / "footprints.json").read_text())
    plan = json.loads((folder / "floorplan.json").read_text())
    boxes = []
    for cell, x, y, orientation in plan["placements"]:
        width = round(footprints[cell]["width_um"] * 1000)
        height = round(footprints[cell]["height_um"] * 1000)
        corners = [orient(orientation, (x, y), point) for point in ((0, 0), (width, height))]
        xs, ys = sorted(p[0] for p in corners), sorted(p[1] for p in corners)
        boxes.append((cell, (xs[0], ys[0], xs[1], ys[1])))
    return plan, boxes


def overlapping(boxes):
    found = []
    for index, (cell, a) in enumerate(boxes):
        for other, b in boxes[index + 1:]:
            if a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]:
                found.append((cell, a, other, b))
    return found


@pytest.fixture(scope="module")
def hub8x8(tmp_path_factory):
    return build(tmp_path_factory.mktemp("floorplan") / "hub8x8", words=8, bits=8)


@pytest.mark.parametrize("tile", ["hub16x8", "hub8x8"])
def test_blocks_do_not_overlap_and_lie_inside_the_box(request, tile):
    folder = request.getfixturevalue(tile)
    plan, boxes = blocks_from_footprints(folder)
    print(f"{tile}: {len(boxes)} blocks, {plan['area_um2']} um2")
    assert [list(box) for _, box in boxes] == [block["box_nm"] for block in plan["blocks"]]
    assert overlapping(boxes) == []
    x0, y0, x1, y1 = plan["box_nm"]
    assert all(x0 <= b[0] and y0 <= b[1] and b[2] <= x1 and b[3] <= y1 for _, b in boxes)


@pytest.mark.parametrize("tile", ["hub16x8", "hub8x8"])
def test_reported_area_is_the_box_and_the_gds_extent(request, tile):
    folder = request.getfixturevalue(tile)
    plan, _ = blocks_from_footprints(folder)
    x0, y0, x1, y1 = plan["box_nm"]
    assert plan["area_um2"] == pytest.approx((x1 - x0) * (y1 - y0) / 1e6, abs=1e-3)
    layout = db.Layout()
    layout.read(str(folder / f"{folder.name}.gds"))
    box = layout.top_cell().bbox()
    print(f"{tile}: reported {plan['area_um2']} um2, GDS {box.width() * box.height() / 1e6} um2")
    assert (box.left, box.bottom, box.right, box.top) == (x0, y0, x1, y1)


def test_overlap_check_finds_a_shifted_block():
    boxes = [("a", (0, 0, 100, 100)), ("b", (100, 0, 200, 100)), ("c", (150, 50, 250, 150))]
    print("overlaps:", overlapping(boxes))
    assert [(first, second) for first, _, second, _ in overlapping(boxes)] == [("b", "c")]
    assert overlapping(boxes[:2]) == []


@pytest.mark.parametrize("words, bits, message", [
    (16, 1, "at least 2 bits, not 1"),
    (2, 8, "words must be an even number of at least 4, not 2"),
    (15, 8, "words must be an even number of at least 4, not 15"),
])
def test_count_the_floorplan_cannot_place_fails_and_writes_nothing(tmp_path, capsys, words, bits, message):
    out = tmp_path / "hub"
    with pytest.raises(TileError, match=message):
        compile_tile(words, bits, HAND_SIZES, out)
    assert list(tmp_path.iterdir()) == []
    status = main(["compile", "--words", str(words), "--bits", str(bits), "--sizes", str(HAND_SIZES),
                   "--out", str(out)])
    assert status == 2
    assert message in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("words, bits", [(8, 8), (16, 8), (32, 8), (16, 16), (6, 3)])
def test_counts_of_the_specification_files_and_more_are_placed(tmp_path, words, bits):
    tile = compile_tile(words, bits, HAND_SIZES, tmp_path / "hub")
    plan = tile.floorplan()
    print(f"{words} x {bits}: {plan['area_um2']} um2, {plan['area_um2'] / (words * bits):.1f} um2 a bit")
    boxes = [(block["cell"], tuple(block["box_nm"])) for block in plan["blocks"]]
    assert overlapping(boxes) == []
    assert sum(cell == "column" for cell, _ in boxes) == bits
