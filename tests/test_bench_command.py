"""argsizer bench and argsizer signoff on the two-inverter case project"""

import math
import shutil
import subprocess
import sys

import pandas
import pytest

from conftest import CASES

from argsizer import bench
from argsizer.cli import main

PROJECT = CASES / "bench_project"
BROKEN_DECK = """broken bench: instantiates a cell that no netlist holds
Xdut IN OUT VDD 0 pair
Xother IN VDD 0 nosuchcell
Vdd VDD 0 {vdd}
Vin IN 0 0
.op
.end
"""


@pytest.fixture
def project(tmp_path):
    """A copy of the case project, so that its build folder lands in the test's folder."""
    copy = tmp_path / "project"
    shutil.copytree(PROJECT, copy)
    return copy


def run_bench(project, *options):
    """argsizer bench on the pair design; the exit status and the CSV, if written."""
    csv = project / "build" / "bench" / "pair.csv"
    print("argsizer bench pair", " ".join(options))
    status = main(["bench", str(project / "pair"), *options])
    return status, (pandas.read_csv(csv) if csv.is_file() else None)


def add_bench(project, name, deck, post=None):
    """Add a bench to the copied configuration."""
    (project / "benches" / f"{name}.sp").write_text(deck)
    entry = f'\n[[bench]]\nname = "{name}"\ndeck = "benches/{name}.sp"\n'
    if post:
        entry += f'post = "{post}"\n'
    with open(project / "signoff" / "pair.toml", "a") as configuration:
        configuration.write(entry)


# Runs, corners and samples

def test_one_row_per_run_with_corner_sample_and_seed(project, capsys):
    status, table = run_bench(project, "--corners", "tt,ss", "--mc", "2", "--seed", "7", "--jobs", "1")
    out = capsys.readouterr().out
    print(out)
    assert status == 0
    assert len(table) == 2 * 2 * 3
    assert list(table.columns[:7]) == ["bench", "corner", "process", "vdd", "temp", "sample", "seed"]
    expected = [(name, corner, sample, 7 + sample)
                for name in ("delay", "threshold") for corner in ("tt", "ss") for sample in (0, 1, 2)]
    assert list(table[["bench", "corner", "sample", "seed"]].itertuples(index=False, name=None)) == expected
    assert set(table[table.corner == "ss"].vdd) == {2.97} and set(table[table.corner == "ss"].temp) == {85}

    # Each run carries its own bench's figures, the post script's among them
    delay = table[table.bench == "delay"]
    for figure in ("delay.rise_ps", "delay.fall_ps", "delay.out_final_v"):
        assert delay[figure].notna().all(), figure
    assert table[table.bench == "threshold"]["threshold.switch_v"].between(1.0, 2.0).all()
    assert delay["threshold.switch_v"].isna().all()
    assert out.count("bench: run ") == 12 and "bench: run 12/12" in out


def test_same_seed_gives_same_figures(project):
    figures = ["delay.rise_ps", "delay.fall_ps"]
    status, first = run_bench(project, "--benches", "delay", "--corners", "tt", "--mc", "2", "--seed", "7",
                              "--jobs", "1")
    assert status == 0
    first = first[["sample", "seed", *figures]]
    status, again = run_bench(project, "--benches", "delay", "--corners", "tt", "--mc", "2", "--seed", "7",
                              "--jobs", "1")
    assert status == 0
    print(first.to_string(), again.to_string(), sep="\n")
    assert again[["sample", "seed", *figures]].equals(first)

    # Show that mismatch acts: each sample differs from the nominal run and from the other
    rise = list(first["delay.rise_ps"])
    assert len(set(rise)) == 3

    # Sample 1 from seed 8 is ngspice seed 9, the same draw as sample 2 from seed 7
    status, shifted = run_bench(project, "--benches", "delay", "--corners", "tt", "--mc", "1", "--seed", "8",
                                "--jobs", "1")
    assert status == 0
    assert shifted.loc[1, "seed"] == 9
    assert shifted.loc[1, "delay.rise_ps"] == rise[2]
    assert shifted.loc[0, "delay.rise_ps"] == rise[0]


def test_samples_draw_as_signoff_draws(project):
    """A run at ngspice seed N draws the mismatch of signoff's run at the same seed, which it labels sample N."""
    with open(project / "signoff" / "pair.limits.toml", "a") as limits:
        limits.write('\n[[spec]]\nname = "rise_mismatch"\nfigure = "delay.rise_ps"\nmax = 1000\nsamples = 2\n'
                     'corners = ["tt"]\nreason = "samples at the typical corner"\nunit = "ps"\n')
    print("signoff sim on the pair, nominal and 2 samples at tt")
    done = subprocess.run(["signoff", "sim", "signoff/pair.toml", "delay", "--schematic", "--corner", "tt", "-j", "1"],
                          cwd=project, capture_output=True, text=True)
    print(done.stdout[-600:], done.stderr[-600:])
    assert done.returncode == 0
    signoff = pandas.read_csv(project / "build" / "signoff" / "pair.sim.delay" / "spec" / "values.csv")
    sampled = dict(zip(signoff["where"], signoff["value"]))

    status, table = run_bench(project, "--benches", "delay", "--corners", "tt", "--short", "--mc", "1", "--seed", "1",
                              "--jobs", "1")
    assert status == 0
    assert table.loc[1, "seed"] == 2
    assert table.loc[1, "delay.rise_ps"] == sampled["tt sample 2"]
    assert table.loc[0, "delay.rise_ps"] == sampled["tt"]


def test_no_samples_runs_nominal_only(project):
    status, table = run_bench(project, "--benches", "threshold", "--mc", "0", "--jobs", "1")
    assert status == 0
    assert list(table.corner) == ["tt", "ss", "ff"]
    assert list(table["sample"]) == [0, 0, 0]


def test_runs_in_parallel_keep_plan_order(project, capsys):
    status, table = run_bench(project, "--corners", "ff,tt", "--mc", "1", "--jobs", "2")
    print(capsys.readouterr().out)
    assert status == 0
    assert list(table[["bench", "corner", "sample"]].itertuples(index=False, name=None)) == [
        (name, corner, sample) for name in ("delay", "threshold") for corner in ("ff", "tt") for sample in (0, 1)]


def test_short_runs_without_the_long_form(project):
    status, long = run_bench(project, "--benches", "delay", "--corners", "tt", "--jobs", "1")
    assert status == 0
    status, short = run_bench(project, "--benches", "delay", "--corners", "tt", "--short", "--jobs", "1")
    assert status == 0
    print(long.to_string(), short.to_string(), sep="\n")
    assert long.loc[0, "form"] == "long" and short.loc[0, "form"] == "short"

    # The long form loads OUT with 40 fF in place of 5 fF
    assert long.loc[0, "delay.rise_ps"] > 2 * short.loc[0, "delay.rise_ps"]


def test_deck_without_long_form_is_the_same_both_ways(project):
    status, long = run_bench(project, "--benches", "threshold", "--corners", "tt", "--jobs", "1")
    status_short, short = run_bench(project, "--benches", "threshold", "--corners", "tt", "--short", "--jobs", "1")
    assert status == status_short == 0
    assert long.loc[0, "form"] == "short"
    assert long.loc[0, "threshold.switch_v"] == short.loc[0, "threshold.switch_v"]


def test_csv_goes_where_asked(project, tmp_path):
    csv = tmp_path / "elsewhere" / "figures.csv"
    assert main(["bench", str(project / "pair"), "--benches", "threshold", "--corners", "tt", "--jobs", "1",
                 "--csv", str(csv)]) == 0
    assert len(pandas.read_csv(csv)) == 1
    assert not (project / "build" / "bench" / "pair.csv").exists()


# Refusals

@pytest.mark.parametrize("options, message", [
    (["--corners", "tt,xx"], "unknown corner xx"),
    (["--corners", ""], "unknown corner (none)"),
    (["--benches", "delay,nosuchbench"], "unknown bench nosuchbench"),
    (["--mc", "-1"], "--mc must be 0 or more"),
    (["--jobs", "0"], "--jobs must be at least 1"),
    (["--seed", "0"], "--seed must be at least 1"),
    (["--extracted"], "no extracted netlist"),
])
def test_refused_before_any_run(project, capsys, options, message):
    status, table = run_bench(project, *options)
    err = capsys.readouterr().err
    print(err)
    assert status != 0
    assert message in err
    assert table is None
    assert not (project / "build" / "bench" / "pair").exists()


def test_missing_folder_fails(project, capsys):
    assert main(["bench", str(project / "nosuchdesign")]) != 0
    assert "no such design folder" in capsys.readouterr().err


def test_folder_without_configuration_fails(tmp_path, capsys):
    (tmp_path / "lone").mkdir()
    (tmp_path / "lone" / "lone.spice").write_text(".subckt lone A\n.ends\n")
    assert main(["bench", str(tmp_path / "lone")]) != 0
    assert "no signoff/lone.toml" in capsys.readouterr().err


def test_folder_without_netlist_fails(project, capsys):
    (project / "pair" / "pair.spice").unlink()
    assert main(["bench", str(project / "pair")]) != 0
    assert "no schematic netlist" in capsys.readouterr().err


def test_netlist_without_the_cell_fails(project, capsys):
    (project / "pair" / "pair.spice").write_text(".subckt other A B\n.ends\n")
    assert main(["bench", str(project / "pair")]) != 0
    assert "has no subcircuit pair" in capsys.readouterr().err


def test_nokit_configuration_fails(project, capsys):
    limits = project / "signoff" / "pair.limits.toml"
    limits.write_text(limits.read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    assert main(["bench", str(project / "pair")]) != 0
    assert "kit nokit" in capsys.readouterr().err


def test_garbled_configuration_fails(project, capsys):
    (project / "signoff" / "pair.toml").write_text("include = [\n")
    assert main(["bench", str(project / "pair")]) != 0
    assert "not TOML" in capsys.readouterr().err


def test_missing_deck_fails(project, capsys):
    with open(project / "signoff" / "pair.toml", "a") as configuration:
        configuration.write('\n[[bench]]\nname = "lost"\ndeck = "benches/lost.sp"\n')
    assert main(["bench", str(project / "pair"), "--benches", "lost"]) != 0
    assert "lost.sp: No such file or directory" in capsys.readouterr().err


def test_missing_limits_file_fails(project, capsys):
    (project / "signoff" / "pair.limits.toml").unlink()
    assert main(["bench", str(project / "pair")]) != 0
    assert "the included file signoff/pair.limits.toml does not exist" in capsys.readouterr().err


def test_garbled_corner_fails(project, capsys):
    limits = project / "signoff" / "pair.limits.toml"
    limits.write_text(limits.read_text().replace("vdd = 2.97", 'vdd = "low"'))
    assert main(["bench", str(project / "pair")]) != 0
    assert "corner ss is garbled" in capsys.readouterr().err


def test_corner_without_model_section_fails(project, capsys):
    limits = project / "signoff" / "pair.limits.toml"
    limits.write_text(limits.read_text().replace('process = "ff"', 'process = "xx"'))
    assert main(["bench", str(project / "pair"), "--corners", "ff", "--jobs", "1"]) != 0
    assert "no section mos_xx for corner ff" in capsys.readouterr().err


def test_failed_ngspice_run_stops_the_bench(project, capsys):
    status, table = run_bench(project, "--benches", "threshold", "--corners", "tt", "--jobs", "1")
    assert status == 0 and len(table) == 1
    add_bench(project, "broken", BROKEN_DECK)
    status, table = run_bench(project, "--benches", "broken,threshold", "--corners", "tt", "--jobs", "1")
    err = capsys.readouterr().err
    print(err)
    assert status != 0
    assert "broken tt sample 0" in err and "run.log" in err
    assert table is None


def test_failed_post_script_stops_the_bench(project, capsys):
    add_bench(project, "posted", (PROJECT / "benches" / "threshold.sp").read_text(),
              post="python3 benches/no_such_post.py")
    status, table = run_bench(project, "--benches", "posted", "--corners", "tt", "--jobs", "1")
    err = capsys.readouterr().err
    print(err)
    assert status != 0
    assert "the post script exited with 2" in err and "post.log" in err
    assert table is None


def test_deck_without_the_design_fails(project, capsys):
    add_bench(project, "empty", "empty bench: no pair in it\nVdd VDD 0 {vdd}\n.op\n.end\n")
    assert main(["bench", str(project / "pair"), "--benches", "empty"]) != 0
    assert "does not instantiate pair" in capsys.readouterr().err


def test_garbled_long_form_fails(project, capsys):
    deck = project / "benches" / "delay.sp"
    deck.write_text(deck.read_text().replace("* long: load_ff=40", "* long: load_ff 40"))
    assert main(["bench", str(project / "pair"), "--benches", "delay"]) != 0
    assert "is not '* long: NAME=VALUE ...'" in capsys.readouterr().err


# Figures from a log

def test_figures_of_meas_echo_and_print_lines():
    log = "\n".join([
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "rise_delay          =  5.265615e-10 targ=  1.551562e-09 trig=  1.025000e-09",
        "idle_energy         =  6.61969e-12 from=  7.95000e-08 to=  1.59500e-07",
        "energy_pj = 57.9261",
        "gain = 2.0e+00,-0.0e+00",
        "Stack = 0 bytes.",
        "Total analysis time (seconds) = 0.144548",
    ])
    figures, repeats = bench.read_figures(log, "test")
    assert figures == {"rise_delay": 5.265615e-10, "idle_energy": 6.61969e-12, "energy_pj": 57.9261, "gain": 2.0}
    assert repeats == {}


def test_repeated_figure_keeps_the_last_value_and_is_counted():
    figures, repeats = bench.read_figures("level = 1\nlevel = 3\nother = 2\nlevel = 2\n", "test")
    assert figures == {"level": 2.0, "other": 2.0} and repeats == {"level": 3}
    figures, repeats = bench.read_figures("level = 2\nlevel = 3\nlevel = 1\n", "test")
    assert figures == {"level": 1.0} and repeats == {"level": 3}


@pytest.mark.parametrize("line, message", [
    ("energy_pj = 57.9.2", "is not a number"),
    ("energy_pj = nan", "is not a number"),
    ("energy_pj = inf", "is not a number"),
    ("energy_pj = failed", "the measure energy_pj failed"),
    ("Error: measure  rise  trig(TRIG) : out of interval", "the measure rise failed"),
    (" .meas tran rise trig v(in) val=5 rise=1 targ v(out) val=1.65 rise=1 failed!", "the measure rise failed"),
    ("Error: no such vector rise", "ngspice reported 'Error: no such vector rise'"),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-9", "Timestep too small"),
])
def test_garbled_or_failed_figure_fails(line, message):
    with pytest.raises(bench.BenchError, match=message.replace("(", r"\(").replace(")", r"\)")):
        bench.read_figures(f"energy_pj_before = 1\n{line}\n", "test")


def test_failed_measure_named_before_its_follow_on_error():
    log = "Error: measure  rise  trig(TRIG) : out of interval\nError: no such vector rise\n"
    with pytest.raises(bench.BenchError, match="the measure rise failed"):
        bench.read_figures(log, "test")


def test_measure_that_may_fail_is_not_a_number():
    figures, _ = bench.read_figures("Error: measure  rise  trig(TRIG) : out of interval\nfall = 1\n", "test",
                                    may_fail=("rise",))
    assert math.isnan(figures["rise"]) and figures["fall"] == 1.0


# Decks as signoff lays them out

def test_run_deck_layout(project):
    design = bench.open_design(project / "pair")
    deck = bench.read_deck(design.benches["delay"], design)
    assert deck.long == (("load_ff", "40"),)
    corner = design.corners["ss"]
    nominal = bench.assemble(design, bench.Run(design.benches["delay"], corner, 0, 7, deck.long), deck, "/kit")
    sample = bench.assemble(design, bench.Run(design.benches["delay"], corner, 3, 10), deck, "/kit")
    print(sample)
    lines = nominal.splitlines()
    assert lines[0] == "delay bench: input edge to output edge through the pair"
    assert lines[1] == ".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss"
    assert lines[2:5] == [".option seed=7", ".temp 85", ".param vdd=2.97"]
    assert lines[-4:-1] == [".param vdd=2.97", ".param load_ff=40", lines[-2]] and lines[-1] == ".end"
    assert lines[-2].startswith(".param argsizer_spare0=0")
    assert not any(line.startswith("*") for line in lines[1:])
    assert sample.splitlines()[1].endswith("cornerMOShv.lib mos_ss_mismatch")
    assert ".option seed=10" in sample and ".param load_ff=40" not in sample


def test_deck_drops_models_and_own_cells(project):
    (project / "benches" / "own.sp").write_text(
        "own bench: a deck with its own models and its own pair\n"
        ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt\n"
        ".include sg13g2_moshv_mod.lib\n"
        ".subckt pair IN OUT VDD VSS\nR1 IN OUT 1k\n.ends\n"
        "Xdut IN OUT VDD 0\n+ pair\n.op\n.end\n")
    design = bench.open_design(project / "pair")
    deck = bench.read_deck(bench.Bench("own", project / "benches" / "own.sp"), design)
    assert deck.cards == ("Xdut IN OUT VDD 0 pair", ".op")


def test_deck_with_a_library_of_its_own_fails(project):
    (project / "benches" / "own.sp").write_text("own bench\n.lib models.lib typical\nXdut IN OUT VDD 0 pair\n")
    design = bench.open_design(project / "pair")
    with pytest.raises(bench.BenchError, match="a deck has no .lib of its own"):
        bench.read_deck(bench.Bench("own", project / "benches" / "own.sp"), design)


def test_extracted_names_of_inner_nets():
    cards = ["Xdut CLK WE hub16x8", "Xother A B buffer",
             ".save v(xdut.xcell_0_0.sn) v(xdut.wwl0) v(xother.x1.n)",
             "meas tran level find v(xdut.xcell_15_7.sn) at=1n"]
    assert bench.flat_nodes(cards, "hub16x8") == [
        "Xdut CLK WE hub16x8", "Xother A B buffer",
        ".save v(xdut.xcell_0_0_sn) v(xdut.wwl0) v(xother.x1.n)",
        "meas tran level find v(xdut.xcell_15_7_sn) at=1n"]


def test_extracted_netlist_is_run_when_present(project):
    extracted = project / "build" / "signoff" / "pair" / "netlists" / "pair.spice"
    extracted.parent.mkdir(parents=True)
    extracted.write_text("* pair, extracted\n" + (project / "pair" / "pair.spice").read_text())
    status, table = run_bench(project, "--extracted", "--benches", "threshold", "--corners", "tt", "--jobs", "1")
    assert status == 0
    assert list(table.netlist) == ["extracted"]
    assert f".include {extracted}" in (project / "build" / "bench" / "pair" / "threshold_tt_0" / "run.sp").read_text()


# Sign-off pass-through

def test_signoff_passes_a_failing_verdict_through(project):
    """The case configuration names a layout that is never drawn, so signoff run fails at once."""
    direct = subprocess.run(["signoff", "run", "signoff/pair.toml"], cwd=project, capture_output=True, text=True)
    print("signoff run:", direct.returncode, direct.stdout.strip().splitlines()[-1])
    passed = subprocess.run([sys.executable, "-m", "argsizer", "signoff", "pair"], cwd=project,
                            capture_output=True, text=True)
    print("argsizer signoff:", passed.returncode, passed.stdout.strip().splitlines()[-1])
    assert direct.returncode == 1
    assert passed.returncode == direct.returncode
    assert passed.stdout.strip().splitlines()[-1] == direct.stdout.strip().splitlines()[-1]
    assert passed.stdout.strip().splitlines()[-1].startswith("SIGNOFF FAIL pair")


def test_signoff_from_another_folder_runs_at_the_root(project, tmp_path):
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    passed = subprocess.run([sys.executable, "-m", "argsizer", "signoff", str(project / "pair")], cwd=elsewhere,
                            capture_output=True, text=True)
    print(passed.stdout[-400:], passed.stderr[-400:])
    assert passed.returncode == 1
    assert passed.stdout.strip().splitlines()[-1].startswith("SIGNOFF FAIL pair")


def test_signoff_without_configuration_fails(tmp_path, capsys):
    (tmp_path / "lone").mkdir()
    assert main(["signoff", str(tmp_path / "lone")]) == 2
    assert "no signoff/lone.toml" in capsys.readouterr().err
