"""Wiring of nets as drawn and their loads, against hand counts, Magic and the unchanged build"""

import json
import math
import os
import subprocess

import klayout.db as db
import pytest

from conftest import CASES, HAND_SIZES

from argsizer.cells.devices import Device
from argsizer.cells.rowcell import RowCell
from argsizer.loads import LoadError, WireConstants, main, net_load, report
from argsizer.netcap import read_netlist
from argsizer.sizing import load_sizes
from argsizer.tech import LAYERS
from argsizer.tile import Tile
from argsizer.wiring import Geometry, WiringError

WIDE = 100000  # nm, length of the lines of the small cases


@pytest.fixture(scope="module")
def tile():
    return Tile("hub16x8", 16, 8, load_sizes(HAND_SIZES))


@pytest.fixture(scope="module")
def constants():
    return WireConstants.load()


def geometry_of(shapes, name="case"):
    """A geometry of (net, layer, box) in nm."""
    geometry = Geometry(name)
    for net, layer, box in shapes:
        geometry.known.add(net)
        geometry.boxes[net][layer].append(box)
    return geometry


def spread(mult, distance_um):
    return 0.6366 * math.atan(mult * distance_um)


# Lengths as drawn

def inverter():
    devices = [Device("N1", "nmos", "A", "IN", "VSS", 1.0, 0.45), Device("P1", "pmos", "A", "IN", "VDD", 1.0, 0.4)]
    items = [("tap", "substrate"), ("strip", ["N1"]), ("tap", "well"), ("strip", ["P1"])]
    return RowCell("inverter", 5880, devices, items, {"IN": ("left", 2), "A": ("right", 9)},
                   ("IN", "A", "VDD", "VSS"))


def test_a_small_cell_against_a_hand_count():
    cell = inverter()

    # Along the cell, in nm: substrate tap 310-610, N1 strip 860-1990 with
    # A contacted at 1010 and its gate 1200-1650 (centre 1425), well tap
    # 3230-3530, P1 strip 4030-5110 with A at 4180 and its gate 4370-4770
    # (centre 4570); the cell ends 930 past it, at 6040.
    # Tracks of a 5880 cell: index 2 at 1505, index 9 at 4375.
    # IN: track from the left edge to 4570 + 145 = 4715.  N1's gate contact
    # spans 1400-1660 and its stub to 1505 +- 145 is 1360-1660, 300 long,
    # grown to the 430 of the Metal1 area rule; P1's contact spans 4220-4480,
    # so its stub runs 1360-4480, 3120 long.  Each gate has 180 of poly
    # past each side of the diffusion and a 300 pad: 660.
    # A: track from 1010 - 145 = 865 to the right edge at 6040, 5175.  N1's
    # contacts span 340-1280, a stub down to 4375 + 145 = 4520 is 4180
    # long; P1's span 4600-5540, from 4375 - 145 = 4230 is 1310.
    hand = {"IN": {"poly": 1.320, "metal1": 0.430 + 3.120, "metal2": 4.715},
            "A": {"metal1": 4.180 + 1.310, "metal2": 5.175}}
    for net, layers in hand.items():
        wiring = cell.wiring(net)
        print(wiring.table())
        assert wiring.length_um == pytest.approx(layers, abs=1e-9)
    assert cell.wiring("IN").area_um2["metal2"] == pytest.approx(4.715 * 0.2)
    assert list(cell.wiring("IN").sources) == ["inverter"]
    assert cell.wiring("IN").sources["inverter"] == pytest.approx(hand["IN"])


def test_a_net_a_leaf_does_not_have_fails(tile):
    for leaf, net in ((inverter(), "OUT"), (tile.gaincell, "WL"), (tile.write_edge, "RBL"),
                      (tile.write.driver_first, "CLK")):
        with pytest.raises(WiringError, match=rf"^{leaf.name}: no net '{net}'$"):
            leaf.wiring(net)
        print(f"{leaf.name} has no net {net}")


def test_gain_cell_word_lines_cross_it_and_bit_lines_run_along_it(tile):
    cell = tile.gaincell
    drawing = cell.drawing()
    write_width = load_sizes(HAND_SIZES)["gaincell"]["devices"]["mw"]["w_um"]
    print(f"gain cell {drawing.width} x {drawing.height} nm, Mw {write_width} um wide")

    # The word line is poly across the cell, less the write transistor's gate
    assert cell.wiring("WWL").length_um == pytest.approx({"poly": drawing.width / 1000 - write_width})
    for net in ("WBL", "RBL"):
        wiring = cell.wiring(net)
        assert wiring.length_um["metal2"] == pytest.approx(drawing.height / 1000)
        assert wiring.length_um["metal1"] == pytest.approx(0.31)


# Tile nets

def test_one_word_line_against_a_hand_count(tile):
    # WWL12 is driven by a second driver, whose WL jogs to the row edge on
    # Metal1.  The poly crosses 8 gain cells, each 1.89 um less the 0.3 um
    # gate of Mw, the write edge's strap (650 to 1200 nm) and its 300 nm
    # pad, and the read edge's 200 nm end cap.  The write edge's Metal1 is
    # the 300 nm pad, the jog down to the track at 2325 (2100 to 2430) and
    # across to the cell's edge (950).
    driver = tile.write.driver_second.wiring("WL").length_um
    hand = {"poly": 8 * (1.890 - 0.300) + 0.550 + 0.300 + 0.200,
            "metal1": driver["metal1"] + 0.300 + 0.330 + 0.950,
            "metal2": driver["metal2"]}
    wiring = tile.wiring("WWL12")
    print(wiring.table())
    print("sources", sorted(wiring.sources))
    assert wiring.length_um == pytest.approx(hand)
    assert "tile" not in wiring.sources
    assert len([source for source in wiring.sources if source.startswith("Xcell_")]) == 8

    # WWL3, from a first driver, also runs through the second driver beside it
    through = tile.write.driver_second.wiring("THRU").length_um
    first = tile.write.driver_first.wiring("WL").length_um
    wiring = tile.wiring("WWL3")
    print(wiring.table())
    assert wiring.length_um["metal2"] == pytest.approx(first["metal2"] + through["metal2"])
    assert wiring.sources["XwlW12"] == pytest.approx(through)


def test_a_bit_line_sums_the_array_and_the_tilers_wires(tile):
    wiring = tile.wiring("RBL5")
    column = tile.columns.cell.wiring("RBL").length_um
    print(wiring.table())
    cells = sum(length.get("metal2", 0) for source, length in wiring.sources.items() if source.startswith("Xcell_"))
    assert cells == pytest.approx(16 * 2.94)
    assert wiring.sources["Xcolumn5"] == pytest.approx(column)
    assert wiring.sources["tile"]["metal3"] == wiring.length_um["metal3"] > 0


def test_a_tile_net_that_does_not_exist_fails(tile, constants, capsys):
    for net in ("WWL16", "wwl3", "PW16", "CK"):
        with pytest.raises(WiringError, match=rf"^hub16x8: no net '{net}'$"):
            tile.wiring(net)
        with pytest.raises(WiringError):
            net_load(tile.geometry(), net, constants)
    code = main(["--words", "16", "--bits", "8", "--sizes", str(HAND_SIZES), "--nets", "WWL3", "RWL99"])
    error = capsys.readouterr().err
    print(f"exit {code}: {error.strip()}")
    assert code == 2
    assert error == "loads: error: hub16x8: pattern 'RWL99' matches no net\n"


def test_every_drawn_conductor_has_one_net(tile, hub16x8):
    geometry = tile.geometry()
    layout = db.Layout()
    layout.read(str(hub16x8 / "hub16x8.gds"))
    top = layout.top_cell()
    for layer, name in (("poly", "GatPoly"), ("metal1", "Metal1"), ("metal2", "Metal2"), ("metal3", "Metal3")):
        drawn = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name])))
        tagged = db.Region([db.Box(*box) for layers in geometry.boxes.values() for box in layers.get(layer, [])])
        print(f"{layer}: {drawn.area() / 1e6:.3f} um2 drawn, {(drawn ^ tagged).area() / 1e6} um2 untagged or extra")
        assert (drawn ^ tagged).is_empty()
    assert geometry.shorts() == []

    # Every tiler wire belongs to a net of the netlist
    netlist = {net for _, nets, _ in tile.connections() for net in nets} | set(tile.ports())
    assert {wire.net for wire in tile.wires} <= netlist


def test_touching_nets_are_found():
    geometry = geometry_of([("A", "metal2", (0, 0, 1000, 200)), ("B", "metal2", (1000, 0, 2000, 200)),
                            ("C", "metal2", (0, 1000, 1000, 1200))])
    print("shorts", geometry.shorts())
    assert geometry.shorts() == [("metal2", "A", "B")]


# Loads against hand calculations

def test_a_lone_line_and_a_pair_against_a_hand_calculation(constants):
    lone = net_load(geometry_of([("A", "metal2", (0, 0, WIDE, 200))]), "A", constants)

    # Metal2 100 um x 0.2 um, aF: area 18.18 * 20 = 363.6, fringe
    # 34.798 * 200.4 um of edge = 6973.5
    print(f"lone line {lone.substrate:.4f} fF")
    assert lone.substrate == pytest.approx(7.3371, abs=1e-4)
    assert lone.coupling == 0

    # A second line 0.21 um away: sidewall 100 um * 40.981 / (0.21 - 0.030),
    # with the offset on the 5 nm grid, is 22767.2 aF.  The facing edge
    # keeps 0.6366 * atan(0.02 * 18.18 * 0.21) = 0.048525 of its fringe:
    # 363.6 + 3479.8 + 13.9 + 168.9 = 4026.2 aF
    pair = net_load(geometry_of([("A", "metal2", (0, 0, WIDE, 200)), ("B", "metal2", (0, 410, WIDE, 610))]),
                    "A", constants)
    print(f"pair: substrate {pair.substrate:.4f} fF, to B {pair.to('B'):.4f} fF")
    assert pair.to("B") == pytest.approx(22.7672, abs=1e-4)
    assert pair.substrate == pytest.approx(4.0262, abs=1e-4)


def test_a_crossing_against_a_hand_calculation(constants):
    # A Metal1 lane, 0.21 um wide, under a Metal2 line 0.2 um wide, 1 um
    # from its left end; the lane runs 5 um past it on each side.
    geometry = geometry_of([("A", "metal2", (0, 0, WIDE, 200)), ("B", "metal1", (1000, -5000, 1210, 5200))])
    mult = 0.02 * 67.225
    overlap = 0.21 * 0.2 * 67.225
    line_edges = 2 * 0.21 * 49.543 * spread(mult, 5.0)
    lane_edges = 0.2 * 31.073 * (spread(mult, 1.0) + spread(mult, 8.0))
    hand = (overlap + line_edges + lane_edges) / 1000
    load = net_load(geometry, "A", constants)
    print(f"crossing: hand {hand * 1000:.3f} aF, estimate {load.to('B') * 1000:.3f} aF, by term",
          dict(load.coupling_ff["B"]))
    assert load.to("B") == pytest.approx(hand, rel=1e-6)
    assert net_load(geometry, "B", constants).to("A") == pytest.approx(hand, rel=1e-6)


@pytest.mark.parametrize("spacing, coupled", [(7995, True), (8005, False)])
def test_a_neighbour_counts_only_within_the_side_halo(constants, spacing, coupled):
    geometry = geometry_of([("A", "metal2", (0, 0, WIDE, 200)), ("B", "metal2", (0, 200 + spacing, WIDE, 400 + spacing))])
    load = net_load(geometry, "A", constants)
    print(f"{spacing} nm apart: {load.to('B'):.4f} fF")
    if coupled:
        assert load.to("B") == pytest.approx(100 * 40.981 / (spacing / 1000 - 0.030) / 1000, rel=1e-9)
    else:
        assert load.to("B") == 0


@pytest.mark.parametrize("near, far", [("B", "C"), ("C", "B")])
def test_only_the_nearest_neighbour_takes_the_sidewall(constants, near, far):
    shapes = [("A", "metal2", (0, 0, WIDE, 200)), (far, "metal2", (0, 1200, WIDE, 1400)),
              (near, "metal2", (20000, 500, 60000, 700))]
    for order in (shapes, shapes[::-1]):
        load = net_load(geometry_of(order), "A", constants)
        print(f"{near} near, {far} far: {load.to(near):.4f} and {load.to(far):.4f} fF")

        # The near line hides 40 um of the far one
        assert load.coupling_ff[near]["sidewall"] == pytest.approx(40 * 40.981 / 0.27 / 1000)
        assert load.coupling_ff[far]["sidewall"] == pytest.approx(60 * 40.981 / 0.97 / 1000)


# Constants

def constants_file(tmp_path, change):
    document = json.loads(WireConstants.load().source.read_text())
    change(document["wires"])
    path = tmp_path / "constants.json"
    path.write_text(json.dumps(document))
    return path


def test_a_layer_without_constants_is_refused_never_zero(tmp_path):
    path = constants_file(tmp_path, lambda wires: wires["layers"].pop("metal3"))
    constants = WireConstants.load(path)
    upper = geometry_of([("A", "metal3", (0, 0, WIDE, 200)), ("B", "metal2", (0, 410, WIDE, 610))])
    with pytest.raises(LoadError, match=r"no wire constants for metal3; run argsizer characterise"):
        net_load(upper, "B", constants)
    print("a geometry with Metal3 is refused by constants without it")
    lower = geometry_of([("B", "metal2", (0, 410, WIDE, 610))])
    assert net_load(lower, "B", constants).substrate > 0


@pytest.mark.parametrize("change, message", [
    (lambda wires: wires["crossings"].pop("metal2 over metal1"), r"no crossing constants for metal2 over metal1"),
    (lambda wires: wires["layers"]["metal2"].update(area_af_per_um2="18.l8"), r"metal2 wire constants are incomplete or garbled"),
    (lambda wires: wires.pop("sidehalo_um"), r"no side halo in the wires section"),
])
def test_garbled_constants_are_refused(tmp_path, change, message):
    constants = WireConstants.load(constants_file(tmp_path, change))
    geometry = geometry_of([("A", "metal2", (0, 0, WIDE, 200)), ("B", "metal1", (1000, -5000, 1210, 5200))])
    with pytest.raises(LoadError, match=message):
        net_load(geometry, "A", constants)
    print("refused:", message)


def test_a_missing_constants_file_is_refused(tmp_path):
    with pytest.raises(LoadError, match=r"constants\.json: constants file not found"):
        WireConstants.load(tmp_path / "constants.json")


# Loads against Magic

def magic_extract(folder, name, shapes):
    """Extract a layout of (net, layer, box) with Magic and the kit's rules, as signoff's pex does."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    numbers = {"poly": LAYERS["GatPoly"][0], "metal1": LAYERS["Metal1"][0], "metal2": LAYERS["Metal2"][0],
               "metal3": LAYERS["Metal3"][0]}
    labelled = set()
    for net, layer, box in shapes:
        number = numbers[layer]
        top.shapes(layout.layer(number, 0)).insert(db.Box(*box))

        # Label each net once with a pin; the kit's Magic layer map reads poly labels on the pin datatype only
        if net not in labelled:
            labelled.add(net)
            centre = ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
            text = 2 if layer == "poly" else 25
            top.shapes(layout.layer(number, text)).insert(db.Text(net, db.Trans(*centre)))
            top.shapes(layout.layer(number, 2)).insert(
                db.Box(centre[0] - 50, centre[1] - 50, centre[0] + 50, centre[1] + 50))
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(folder / f"{name}.gds"), options)
    (folder / f"{name}.tcl").write_text("\n".join([
        "crashbackups stop", "drc off", f"gds read {name}.gds", f"load {name}", "select top cell", "expand",
        "extract do local", "ext2spice lvs", "ext2spice hierarchy off", "ext2spice subcircuit top on",
        "ext2spice cthresh 0", "extract no resistance", "extract do aliases", "extract all",
        f"ext2spice -o {name}.spice", "quit -noprompt", ""]))
    rc = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2.magicrc")
    print(f"extracting {name} with Magic")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, f"{name}.tcl"], cwd=folder, check=True,
                   capture_output=True, text=True, timeout=300)
    return read_netlist(folder / f"{name}.spice", supplies=("sub",))


MAGIC_CASES = {
    "pair": [("A", "metal2", (0, 0, WIDE, 200)), ("B", "metal2", (0, 410, WIDE, 610))],
    "shielded": [("A", "metal2", (0, 0, WIDE, 200)), ("C", "metal2", (0, 410, WIDE, 610)),
                 ("B", "metal1", (-3000, -3000, WIDE + 3000, 3610))],
    "upward": [("A", "metal1", (0, 0, WIDE, 200)), ("B", "metal2", (0, 700, WIDE, 3200))],
    "crossing": [("A", "metal2", (0, 0, WIDE, 200)), ("B", "metal1", (1000, -5000, 1210, 5200))],
    "over_poly": [("A", "metal2", (0, 0, WIDE, 260)), ("B", "poly", (-2000, -400, WIDE + 2000, 600))],
}


@pytest.mark.parametrize("case", sorted(MAGIC_CASES))
def test_the_estimate_against_magic(tmp_path, constants, case):
    shapes = MAGIC_CASES[case]
    extracted = magic_extract(tmp_path, case, shapes)
    load = net_load(geometry_of(shapes, case), "A", constants)
    print(f"{case}: A to the substrate {load.substrate:.5f} fF, Magic {extracted.ground_ff['A']:.5f} fF; "
          f"A to B {load.to('B'):.5f} fF, Magic {extracted.between('A', 'B'):.5f} fF")
    assert load.substrate == pytest.approx(extracted.ground_ff["A"], rel=2e-3)
    assert load.to("B") == pytest.approx(extracted.between("A", "B"), rel=2e-3)


# Report

def test_the_report_names_the_least_and_greatest_ratio_in_either_order(tile, constants):
    extracted = read_netlist(CASES / "loads_two_nets.spice")
    for order in (["WWL3", "RWL3"], ["RWL3", "WWL3"]):
        lines = []
        loads = report(tile, order, constants, extracted, out=lines.append)
        print("\n".join(lines))
        low, high = sorted(((loads[net].total / extracted.wiring(net.lower()), net) for net in loads))
        assert lines[-1] == (f"estimate over extraction: {low[0]:.3f} ({low[1]}) to {high[0]:.3f} ({high[1]}) "
                             f"over 2 nets")
        assert low[1] == "WWL3" and high[1] == "RWL3"


def test_a_net_the_extraction_lacks_is_refused(tile, constants, capsys):
    code = main(["--words", "16", "--bits", "8", "--sizes", str(HAND_SIZES), "--nets", "WWL3", "WWL4",
                 "--extracted", str(CASES / "loads_two_nets.spice")])
    error = capsys.readouterr().err
    print(f"exit {code}: {error.strip()}")
    assert code == 2
    assert "pattern 'WWL4' matches no net" in error
