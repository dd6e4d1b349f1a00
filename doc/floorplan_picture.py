"""Floorplan picture of a built tile"""

import json
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# Layers shown, as (layer, datatype, colour): NWell, Activ, GatPoly and
# Metal3, which carries the bit lines down the channel
LAYERS = [(31, 0, 0xe0e0e0), (1, 0, 0x60b060), (5, 0, 0xd06060), (30, 0, 0x1090a0)]
WIDTH = 1000


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: floorplan_picture.py BUILD_FOLDER PNG")
    folder, png = Path(sys.argv[1]), Path(sys.argv[2])
    gds = folder / f"{folder.name}.gds"
    plan = json.loads((folder / "floorplan.json").read_text())

    # Show the chosen layers only, and each block's outline
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), False)
    view.clear_layers()
    for number, datatype, colour in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.fill_color = props.frame_color = colour
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)
    layout = view.cellview(index).layout()
    outline = layout.layer(0, 0)
    for block in plan["blocks"]:
        layout.top_cell().shapes(outline).insert(db.Box(*block["box_nm"]))
    props = lay.LayerProperties()
    props.source = f"0/0@{index + 1}"
    props.frame_color, props.fill_color, props.dither_pattern, props.width = 0x000000, 0x000000, 1, 2
    view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    # Write the picture at the tile's own aspect
    x0, y0, x1, y1 = plan["box_nm"]
    height = round(WIDTH * (y1 - y0) / (x1 - x0))
    view.save_image(str(png), WIDTH, height)
    print(f"wrote {png}: {WIDTH} x {height} pixels of {folder.name}, {plan['area_um2']} um2")


if __name__ == "__main__":
    main()
