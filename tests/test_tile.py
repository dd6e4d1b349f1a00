"""Tiler: placement pitch and port labels of the built GDS"""

import json

import klayout.db as db


def read_top(folder):
    layout = db.Layout()
    layout.read(str(folder / "hub16x8.gds"))
    return layout, layout.top_cell()


def test_cells_sit_on_the_footprint_pitch(hub16x8):
    layout, top = read_top(hub16x8)
    footprint = json.loads((hub16x8 / "footprints.json").read_text())["gaincell"]
    pitch_x = round(footprint["width_um"] * 1000)
    pitch_y = round(footprint["height_um"] * 1000)
    places = set()
    for instance in top.each_inst():
        if instance.cell.name != "gaincell":
            continue
        trans = instance.trans
        mirrored = trans.is_mirror()
        bottom = trans.disp.y - pitch_y if mirrored else trans.disp.y
        places.add((trans.disp.x, bottom, mirrored))
    print(f"{len(places)} gain cells at {pitch_x} x {pitch_y} nm")
    assert len(places) == 16 * 8
    xs = sorted({x for x, _, _ in places})
    ys = sorted({y for _, y, _ in places})
    assert [b - a for a, b in zip(xs, xs[1:])] == [pitch_x] * 7
    assert [b - a for a, b in zip(ys, ys[1:])] == [pitch_y] * 15
    for x, y, mirrored in places:
        assert mirrored == bool((y - ys[0]) // pitch_y % 2)


def test_every_port_is_labelled_on_metal_inside_the_tile(hub16x8):
    layout, top = read_top(hub16x8)
    ports = (["CLK", "WE", "RE", "EN"] + [f"D[{i}]" for i in range(8)]
             + [f"Q[{i}]" for i in range(8)] + ["READY", "VDD", "VSS"])
    box = top.bbox()
    found = {}
    for metal in (8, 10, 30):
        label_layer = layout.find_layer(metal, 25)
        if label_layer is None:
            continue
        metal_region = db.Region(top.begin_shapes_rec(layout.find_layer(metal, 0)))
        for shape in top.shapes(label_layer).each():
            point = shape.text.trans.disp
            assert box.contains(point), shape.text.string
            assert metal_region.interacting(db.Region(db.Box(point, point).enlarged(1))).count() > 0
            found[shape.text.string] = metal
    print(f"{len(found)} port labels on metal")
    assert sorted(found) == sorted(ports)
    assert all(found[f"D[{i}]"] == found[f"Q[{i}]"] == 10 for i in range(8))
    assert found["CLK"] == found["EN"] == found["READY"] == 10


def test_periphery_slots_abut_the_rows(hub16x8):
    layout, top = read_top(hub16x8)
    footprints = json.loads((hub16x8 / "footprints.json").read_text())
    slot = round(footprints["tspc_clear_first"]["height_um"] * 1000)
    row = round(footprints["gaincell"]["height_um"] * 1000)
    assert slot == 2 * row
    bottoms = set()
    for instance in top.each_inst():
        if instance.cell.name.startswith(("tspc_", "wwl_", "rwl_")):
            corners = [instance.trans * db.Point(0, y) for y in (0, slot)]
            bottoms.add(min(point.y for point in corners))
    print(f"periphery slots at {sorted(bottoms)}")
    assert sorted(bottoms) == [index * slot for index in range(8)]
