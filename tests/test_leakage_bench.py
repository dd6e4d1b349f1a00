"""Leakage bench: its post script on made-up data, and its figure against an operating point of the sized tile"""

import os
import sys
import tomllib

import pytest

from argsizer import bench
from argsizer.tile import compile_tile
from conftest import ROOT, run_post, write_wrdata

sys.path.insert(0, str(ROOT / "benches"))
import leakage_op  # noqa: E402
from leakage_op import CheckError, agrees, header_of, read_current  # noqa: E402

POST = ROOT / "benches" / "leakage_post.py"
LIMIT = {row["name"]: row for row in tomllib.loads(
    (ROOT / "signoff" / "hub16x8.limits.toml").read_text())["spec"]}["leakage_off"]["max"]

VDD = 3.63
CHANGE, STOP = 100e3, 200e3
INPUTS = ["clk", "we", "re"] + [f"d{bit}" for bit in range(8)]


def waves(low_na, high_na, stop=STOP, stray=None):
    """PWL points in ns of every saved vector: the supply current steps at the change.

    stray lifts one input in the low window to the given volts.
    """
    columns = {"vdd": [(0.0, 0.0), (10.0, VDD), (stop, VDD)],
               "vdd#branch": [(0.0, 0.0), (10.0, -low_na * 1e-9), (CHANGE, -low_na * 1e-9),
                              (CHANGE + 1, -high_na * 1e-9), (stop, -high_na * 1e-9)],
               "xdut.vddp": [(0.0, 0.0), (10.0, 0.44), (50e3, 0.14), (stop, 0.13)],
               "en": [(0.0, 0.0), (stop, 0.0)]}
    for name in INPUTS:
        columns[name] = [(0.0, 0.0), (CHANGE, 0.0), (CHANGE + 1, VDD), (stop, VDD)]
    if stray:
        name, volts = stray
        columns[name] = [(0.0, 0.0), (80e3, 0.0), (80e3 + 1, volts), (CHANGE, volts), (CHANGE + 1, VDD), (stop, VDD)]
    return columns


def post(tmp_path, columns, stop=STOP, garble=None):
    write_wrdata(tmp_path / "leakage.txt", columns, stop, garble)
    return run_post(POST, tmp_path)


# Post script

@pytest.mark.parametrize("low, high", [(6.1, 6.3), (6.3, 6.1)])
def test_larger_state_is_the_figure_in_either_order(tmp_path, low, high):
    result, figures = post(tmp_path, waves(low, high))
    assert result.returncode == 0
    assert figures["low_ua"] == pytest.approx(low * 1e-3, rel=1e-3)
    assert figures["high_ua"] == pytest.approx(high * 1e-3, rel=1e-3)
    assert figures["off_ua"] == pytest.approx(6.3e-3, rel=1e-3)
    assert figures["vddp_low_v"] == pytest.approx(0.14 - 0.01 * 45 / 150, abs=1e-4)


@pytest.mark.parametrize("low, high", [(1000.5, 5.0), (5.0, 1000.5)])
def test_current_just_past_the_limit_prints_past_it(tmp_path, low, high):
    result, figures = post(tmp_path, waves(low, high))
    assert result.returncode == 0
    assert figures["off_ua"] > LIMIT
    assert figures["off_ua"] == pytest.approx(1.0005, rel=1e-4)


def test_current_just_inside_the_limit_prints_inside_it(tmp_path):
    result, figures = post(tmp_path, waves(999.5, 5.0))
    assert result.returncode == 0
    assert figures["off_ua"] <= LIMIT


def test_supply_that_takes_in_current_fails(tmp_path):
    result, figures = post(tmp_path, waves(6.0, -0.001))
    assert result.returncode != 0 and "takes in" in result.stderr
    assert "off_ua" not in figures


def test_supply_that_delivers_a_little_passes(tmp_path):
    result, figures = post(tmp_path, waves(6.0, 0.001))
    assert result.returncode == 0
    assert figures["high_ua"] == pytest.approx(1e-6, rel=1e-3)


def test_input_just_past_its_level_fails(tmp_path):
    result, figures = post(tmp_path, waves(6.0, 6.0, stray=("d3", 0.0101 * VDD)))
    assert result.returncode != 0 and "d3 strays" in result.stderr
    assert "off_ua" not in figures


def test_input_just_inside_its_level_passes(tmp_path):
    result, _ = post(tmp_path, waves(6.0, 6.0, stray=("d3", 0.0099 * VDD)))
    assert result.returncode == 0


def test_enable_raised_in_a_window_fails(tmp_path):
    columns = waves(6.0, 6.0)
    columns["en"] = [(0.0, 0.0), (150e3, 0.0), (150e3 + 1, VDD), (STOP, VDD)]
    result, figures = post(tmp_path, columns)
    assert result.returncode != 0 and "en strays" in result.stderr
    assert "off_ua" not in figures


def test_run_that_ends_before_the_high_window_fails(tmp_path):
    stop = 195e3
    result, figures = post(tmp_path, waves(6.0, 6.0, stop=stop), stop=stop)
    assert result.returncode != 0 and "outside the run" in result.stderr
    assert "off_ua" not in figures


def test_missing_data_file_fails(tmp_path):
    result, figures = run_post(POST, tmp_path)
    assert result.returncode != 0 and "is missing" in result.stderr
    assert not figures


def test_garbled_data_file_fails(tmp_path):
    result, figures = post(tmp_path, waves(6.0, 6.0), garble=5)
    assert result.returncode != 0 and "not all numbers" in result.stderr
    assert not figures


def test_data_file_without_vddp_fails(tmp_path):
    columns = waves(6.0, 6.0)
    del columns["xdut.vddp"]
    result, figures = post(tmp_path, columns)
    assert result.returncode != 0 and "no column xdut.vddp" in result.stderr
    assert not figures


# Operating-point check, on its own

@pytest.mark.parametrize("transient, point, agreed", [
    (6.0, 6.0 * 1.0499, True), (6.0, 6.0 * 1.0501, False),
    (6.0, 6.0 * 0.9501, True), (6.0, 6.0 * 0.9499, False),
    (6.0, 12.0, False), (12.0, 6.0, False),
])
def test_operating_point_agrees_within_five_percent_either_way(transient, point, agreed):
    assert agrees(transient, point) is agreed


def test_operating_point_current_is_read_as_delivered():
    assert read_current("i(vdd) = -6.117e-09\ni(vhold) = -1.0e-10\n", "op.log") == pytest.approx(6.117e-9)


@pytest.mark.parametrize("log, code, message", [
    ("i(vhold) = -1.0e-10\n", 0, "no line i\\(vdd\\)"),
    ("i(vdd) = -6.1e-0x9\n", 0, "is not a number"),
    ("i(vdd) = 6.1e-09\n", 0, "the supply delivers"),
    ("Error: no convergence in op\ni(vdd) = -6.1e-09\n", 0, "ngspice failed"),
    ("i(vdd) = -6.1e-09\n", 1, "exit code 1"),
])
def test_operating_point_log_that_gives_no_current_fails(log, code, message):
    with pytest.raises(CheckError, match=message):
        read_current(log, "op.log", code)


def test_run_deck_without_a_tile_or_models_fails():
    with pytest.raises(CheckError, match="no Xdut line"):
        header_of("* title\n.include cells.spice\nVdd VDD 0 3.63\n")
    with pytest.raises(CheckError, match="loads no models or netlist"):
        header_of("* title\n.temp 85\nXdut CLK VDD 0 hub16x8\n")


def test_operating_point_check_of_a_folder_without_a_run_fails(tmp_path, capsys):
    assert leakage_op.main([str(tmp_path)]) == 2
    assert "no run.sp" in capsys.readouterr().err


def test_operating_point_check_of_a_garbled_run_fails(tmp_path, capsys):
    (tmp_path / "run.sp").write_text("* title\n.include cells.spice\nXdut CLK VDD 0 hub16x8\n")
    write_wrdata(tmp_path / "leakage.txt", waves(6.0, 6.0), STOP, garble=3)
    assert leakage_op.main([str(tmp_path)]) == 2
    assert "not all numbers" in capsys.readouterr().err


# Transient against operating point, on the sized tile's schematic at ff and 85 C

@pytest.fixture(scope="module")
def schematic_run(sized_hub16x8, tmp_path_factory):
    """The leakage deck run on the sized tile's schematic netlist as argsizer bench runs it."""
    _, sizes = sized_hub16x8
    folder = tmp_path_factory.mktemp("leakage") / "hub16x8"
    compile_tile(16, 8, sizes, folder)

    # Run from the project's root with the kit's start-up file reading PDK
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        patch.setenv("PDK", "ihp-sg13g2")
        patch.delenv("SPICE_USERINIT_DIR", raising=False)
        design = bench.open_design(folder)
        leakage = design.benches["leakage"]
        run = bench.Run(leakage, bench.Corner("ff", "ff", 3.63, 85.0), 0, 1)
        print(f"running the leakage deck on {design.netlist} at ff and 85 C")
        figures, _ = bench.run_one(design, run, bench.read_deck(leakage, design), folder.parent / "runs",
                                   os.environ["PDK_ROOT"])
    return folder.parent / "runs" / run.folder_name, figures


def test_schematic_figure_is_the_larger_state_and_well_inside_the_limit(schematic_run):
    _, figures = schematic_run
    assert figures["off_ua"] == max(figures["low_ua"], figures["high_ua"])
    assert 0 < figures["off_ua"] < 0.1 * LIMIT
    assert 0 <= figures["vddp_low_v"] < 0.5 and 0 <= figures["vddp_high_v"] < 0.5


def test_operating_points_agree_with_the_transient(schematic_run, capsys):
    folder, _ = schematic_run
    assert leakage_op.check(folder)
    printed = capsys.readouterr().out
    print(printed)
    assert printed.count("agrees") == 2
