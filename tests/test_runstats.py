"""Run statistics: log and netlist parsers, deck edit and short ngspice runs"""

import os
import shutil
from pathlib import Path

import pandas
import pytest

from argsizer.runstats import (RunStatsError, add_rusage, check_log, count_transistors, main,
                               parse_statistics)
from conftest import CASES

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
IDLE_LOG = (CASES / "runstats_idle_log.txt").read_text()
STATISTICS_LINES = ["Total iterations = 2684", "Accepted timepoints = 524", "Rejected timepoints = 105",
                    "Total elapsed time (seconds) = 70.918 "]


def refuse(function, text, *message):
    """Call a parser on bad input, check its message and return it."""
    with pytest.raises(RunStatsError) as caught:
        function(text, "case")
    print(caught.value)
    assert str(caught.value).startswith("case: ")
    assert all(part in str(caught.value) for part in message)
    return str(caught.value)


def test_statistics_of_an_ngspice_log():
    figures = parse_statistics(IDLE_LOG)
    print(figures)
    assert figures == {"newton_iterations": 2684, "accepted_points": 524, "rejected_points": 105,
                       "elapsed_s": 70.918}
    check_log(IDLE_LOG)


@pytest.mark.parametrize("line", STATISTICS_LINES)
def test_log_missing_a_statistics_line_fails(line):
    assert line in IDLE_LOG.splitlines()
    refuse(parse_statistics, IDLE_LOG.replace(line + "\n", ""), line.split(" =")[0], "rusage all")


@pytest.mark.parametrize("line", STATISTICS_LINES)
def test_log_with_a_statistics_line_twice_fails(line):
    refuse(parse_statistics, IDLE_LOG + line + "\n", "2 lines", line.split(" =")[0])


@pytest.mark.parametrize("line, garbled", [
    ("Total iterations = 2684", "Total iterations = 26#84"),
    ("Total iterations = 2684", "Total iterations = "),
    ("Total iterations = 2684", "Total iterations = 2.684e3"),
    ("Accepted timepoints = 524", "Accepted timepoints = -524"),
    ("Rejected timepoints = 105", "Rejected timepoints = nan"),
    ("Total elapsed time (seconds) = 70.918 ", "Total elapsed time (seconds) = 7O.918 "),
    ("Total elapsed time (seconds) = 70.918 ", "Total elapsed time (seconds) = 1e999"),
])
def test_log_with_a_garbled_number_fails(line, garbled):
    refuse(parse_statistics, IDLE_LOG.replace(line, garbled), line.split(" =")[0])


def test_log_that_stopped_on_a_time_step_fails():
    refuse(check_log, (CASES / "runstats_timestep_log.txt").read_text(), "ngspice failed", "Timestep too small")


@pytest.mark.parametrize("line", ["Error: unknown subckt: xdut clk we re hub16x8", "run simulation(s) aborted",
                                  "    Simulation interrupted due to error!",
                                  "rusage: no such command available in ngspice"])
def test_log_with_an_ngspice_error_fails(line):
    refuse(check_log, IDLE_LOG.replace("No. of Data Rows", line + "\nNo. of Data Rows"), line.split()[0])


def test_figure_named_error_is_no_error():
    check_log(IDLE_LOG + "error = 0\nread_errors = 0\n")


def test_transistors_of_each_kind_are_counted():
    counts = count_transistors((CASES / "runstats_cells.spice").read_text())
    print(counts)
    assert counts == {"sg13_hv_nmos": 2, "sg13_hv_pmos": 2, "sg13_lv_nmos": 1, "sg13_lv_pmos": 1}


def test_netlist_lines_naming_no_transistor_are_not_counted():
    text = (CASES / "runstats_cells.spice").read_text()
    alone = "\n".join(line for line in text.splitlines() if line.split()[0] in (".subckt", "X7", ".ends"))
    refuse(count_transistors, alone, "no instance of")


@pytest.mark.parametrize("case, message", [
    ("runstats_no_transistors.spice", "no instance of sg13_hv_nmos"),
    ("runstats_hierarchical.spice", "instantiates subcircuit inverter"),
])
def test_netlist_without_a_flat_transistor_fails(case, message):
    refuse(count_transistors, (CASES / case).read_text(), message)


def test_rusage_follows_run_in_a_control_block():
    deck = add_rusage((CASES / "runstats_inverters.sp").read_text())
    lines = deck.splitlines()
    assert lines[lines.index("run") + 1] == "rusage all"
    assert deck.count("rusage all") == 1


def test_deck_without_control_block_gets_one_and_keeps_its_tran():
    deck = add_rusage((CASES / "runstats_inverters_plain.sp").read_text())
    print(deck)
    assert ".tran 0.1n 20n" in deck.splitlines()
    assert deck.endswith("rise=1\n.control\nrun\nrusage all\nquit\n.endc\n.end\n")


@pytest.mark.parametrize("case, message", [
    ("runstats_deck_tran_command.sp", "expected one 'run' line in the .control block, found 0"),
    ("runstats_deck_no_analysis.sp", "no .control block and no .tran line"),
])
def test_deck_that_runs_no_tran_by_run_fails(case, message):
    refuse(add_rusage, (CASES / case).read_text(), message)


def run_folder(tmp_path, deck, cells="runstats_inverters.spice"):
    """A run folder laid out as signoff lays it out, with the kit's start-up file."""
    folder = tmp_path / "sim" / "spec" / "inverters" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(CASES / deck, folder / "run.sp")
    shutil.copy(CASES / cells, folder / "cells.spice")
    (tmp_path / "sim" / "spice").mkdir()
    shutil.copy(KIT / ".spiceinit", tmp_path / "sim" / "spice" / ".spiceinit")
    return folder


@pytest.mark.parametrize("deck", ["runstats_inverters.sp", "runstats_inverters_plain.sp"])
def test_short_run_gives_a_row(tmp_path, capsys, deck):
    folder = run_folder(tmp_path, deck)
    csv = tmp_path / "stats.csv"
    assert main([str(folder), "--work", str(tmp_path / "work"), "--csv", str(csv)]) == 0
    print(capsys.readouterr().out)
    row = pandas.read_csv(csv).iloc[0]
    assert (row.bench, row.corner, row.transistors, row.nmos, row.pmos) == ("inverters", "tt", 4, 2, 2)
    assert row.newton_iterations > row.accepted_points > 100
    assert row.cpu_s >= 0 and row.elapsed_s >= 0
    assert "set num_threads=1" in (tmp_path / "work" / "inverters" / "tt" / ".spiceinit").read_text()


def test_run_that_stops_on_a_time_step_fails(tmp_path, capsys):
    folder = run_folder(tmp_path, "runstats_inverters_timestep.sp")
    assert main([str(folder), "--work", str(tmp_path / "work")]) == 2
    error = capsys.readouterr().err
    print(error)
    assert "ngspice failed" in error and "Timestep too small" in error


def test_run_with_an_ngspice_error_fails(tmp_path, capsys):
    folder = run_folder(tmp_path, "runstats_inverters.sp")
    (folder / "cells.spice").write_text((CASES / "runstats_inverters.spice").read_text().replace("inverters", "pair"))
    assert main([str(folder), "--work", str(tmp_path / "work")]) == 2
    error = capsys.readouterr().err
    print(error)
    assert "ngspice failed" in error and "unknown subckt" in error


@pytest.mark.parametrize("missing", ["folder", "run.sp", "cells.spice", ".spiceinit"])
def test_missing_folder_or_file_fails(tmp_path, capsys, missing):
    folder = run_folder(tmp_path, "runstats_inverters.sp")
    if missing == "folder":
        folder = folder.with_name("ss")
    elif missing == ".spiceinit":
        (tmp_path / "sim" / "spice" / ".spiceinit").unlink()
    else:
        (folder / missing).unlink()
    assert main([str(folder), "--work", str(tmp_path / "work")]) == 2
    error = capsys.readouterr().err
    print(error)
    assert error.startswith("runstats: error: ") and (missing if missing != "folder" else "run folder") in error
