"""compile: inputs it refuses, and repeatable output"""

import filecmp
import json

import pytest

from argsizer.cells.rowcell import CellError
from argsizer.cli import main
from argsizer.sizing import SizesError
from argsizer.tech import KitError
from argsizer.tile import compile_tile
from conftest import CASES, HAND_SIZES, build


@pytest.mark.parametrize("case, message", [
    ("sizes_absent.json", "sizes file not found"),
    ("sizes_garbled.json", "not valid JSON"),
    ("sizes_narrow_write.json", "gaincell.mw.w_um: width 0.295 um is under the sg13_hv_nmos minimum of 0.30 um"),
    ("sizes_short_read.json", "gaincell.mr.l_um: length 0.445 um is under the sg13_hv_nmos minimum of 0.45 um"),
    ("sizes_wide_storage.json", "gaincell.ms.w_um: width 10.005 um is over the sg13_hv_nmos maximum"),
    ("sizes_missing_device.json", "gaincell.mr is missing"),
    ("sizes_narrow_final.json", "wwl_driver.final_n.w_um: width 0.295 um is under the sg13_hv_nmos minimum of 0.30 um"),
    ("sizes_three_final_fingers.json", "wwl_driver.final_p: 3 fingers; the final write stage is drawn as one or two"),
    ("sizes_thin_final.json", "wwl_driver.final_n: total width 5.9 um is under 6 um"),
    ("sizes_short_keeper.json", "tspc.keep_p.l_um: length 0.395 um is under the sg13_hv_pmos minimum of 0.40 um"),
])
def test_bad_sizes_fail_and_leave_no_build_folder(tmp_path, capsys, case, message):
    out = tmp_path / "hub16x8"
    with pytest.raises(SizesError, match=message):
        compile_tile(16, 8, CASES / case, out)
    assert list(tmp_path.iterdir()) == []

    # The command line says the same and exits non-zero
    status = main(["compile", "--words", "16", "--bits", "8", "--sizes", str(CASES / case), "--out", str(out)])
    assert status != 0
    assert message in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_failed_compile_keeps_an_earlier_build(tmp_path):
    out = tmp_path / "hub16x8"
    compile_tile(16, 8, HAND_SIZES, out)
    before = sorted(path.name for path in out.iterdir())
    with pytest.raises(SizesError):
        compile_tile(16, 8, CASES / "sizes_narrow_write.json", out)
    assert sorted(path.name for path in out.iterdir()) == before
    assert sorted(path.name for path in tmp_path.iterdir()) == ["hub16x8"]


def test_minimum_width_is_accepted(tmp_path):
    tile = compile_tile(16, 8, CASES / "sizes_minimum.json", tmp_path / "hub16x8")
    assert "XMr RBL RWL X VSS sg13_hv_nmos w=0.3u l=0.45u" in tile.gaincell.netlist()


def test_unknown_kit_fails(tmp_path, capsys):
    out = tmp_path / "hub16x8"
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        compile_tile(16, 8, HAND_SIZES, out, kit="nokit")
    status = main(["compile", "--words", "16", "--bits", "8", "--sizes", str(HAND_SIZES),
                   "--out", str(out), "--kit", "nokit"])
    assert status != 0
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not out.exists()


def test_same_inputs_give_identical_files(hub16x8, tmp_path):
    again = build(tmp_path / "hub16x8")
    names = sorted(path.name for path in hub16x8.iterdir())
    assert names == sorted(path.name for path in again.iterdir())
    assert "hub16x8.gds" in names and "hub16x8.spice" in names
    match, mismatch, errors = filecmp.cmpfiles(hub16x8, again, names, shallow=False)
    print(f"{len(match)} files compared byte for byte")
    assert mismatch == [] and errors == []


@pytest.mark.parametrize("case", sorted(path.name for path in CASES.glob("layout_*.json")))
def test_layout_cases_compile_with_their_sizes(tmp_path, case):
    devices = json.loads((CASES / case).read_text())["cells"]["gaincell"]["devices"]
    tile = compile_tile(16, 8, CASES / case, tmp_path / "hub16x8")
    netlist = (tmp_path / "hub16x8" / "hub16x8.spice").read_text().splitlines()
    for name, sizes in devices.items():
        line = next(line for line in netlist if line.startswith(f"XM{name[1]} "))
        assert f"w={sizes['w_um']:g}u l={sizes['l_um']:g}u" in line, case
    print(f"{case}: gain cell {tile.drawings['gaincell'].width} x {tile.row_height} nm")


def test_cell_that_cannot_be_drawn_fails_and_leaves_no_build_folder(tmp_path, capsys):
    out = tmp_path / "hub16x8"
    case = CASES / "sizes_wide_flipflop.json"
    with pytest.raises(CellError, match="NWell reaches past the cell"):
        compile_tile(16, 8, case, out)
    status = main(["compile", "--words", "16", "--bits", "8", "--sizes", str(case), "--out", str(out)])
    assert status == 2
    assert "argsizer: error: tspc_set_first: an NWell reaches past the cell" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("fingers, width, message", [
    (2, 3.0, None),
    (1, 6.0, None),
    (3, 2.0, "3 fingers; the final write stage is drawn as one or two devices per polarity"),
    (2, 2.995, "total width 5.99 um is under 6 um"),
    (1, 5.995, "total width 5.995 um is under 6 um"),
    (0, 3.0, "expected a whole number of fingers, found 0"),
    (2.0, 3.0, "expected a whole number of fingers, found 2.0"),
    ("2", 3.0, "expected a whole number of fingers, found '2'"),
])
def test_write_final_stage_devices_and_width(fingers, width, message):
    from argsizer.sizing import check_sizes

    data = json.loads(HAND_SIZES.read_text())
    data["cells"]["wwl_driver"]["devices"]["final_n"].update(fingers=fingers, w_um=width)
    print("fingers", repr(fingers), "of", width, "um")
    if message is None:
        final = check_sizes(data)["wwl_driver"]["devices"]["final_n"]
        assert final["fingers"] * final["w_um"] >= 6.0
    else:
        with pytest.raises(SizesError, match=message):
            check_sizes(data)


@pytest.mark.parametrize("present", [("inv1_n", "inv1_p", "inv2_n"), ("inv2_p",)])
def test_write_taper_comes_all_or_none(present):
    from argsizer.sizing import check_sizes

    data = json.loads(HAND_SIZES.read_text())
    for name in present:
        data["cells"]["wwl_driver"]["devices"][name] = {"w_um": 1.0, "l_um": 0.45 if name.endswith("_n") else 0.4}
    with pytest.raises(SizesError, match="come all or none"):
        check_sizes(data)
