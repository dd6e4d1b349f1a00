"""Sizer bench and its harness"""

import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from argsizer.tile import compile_tile
from conftest import HAND_SIZES, first_edge, held, pwl, stand_in_subcircuit, wake
from sizer_harness import DECK, FIGURES, SizerBenchError, add_wires, read_figures, run_sizer_bench

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

VDD = 3.3
HIGH_PHASE_PS = 10_000
CLEAN = {name: f"{100 + 10 * index:g}" for index, name in enumerate(FIGURES)}


def log_of(values, extra=""):
    """An ngspice log as the deck prints it, with a meas line before each figure."""
    lines = ["No. of Data Rows : 437"]
    for name, value in values.items():
        lines.append(f"{name.removesuffix('_ps'):<20}=  1.000000e-10 targ=  8.000000e-08 trig=  7.990000e-08")
        lines.append(f"{name} = {value}")
    return "\n".join(lines) + "\n" + extra + "Note: Simulation executed from .control section\n"


@pytest.fixture(scope="module")
def tile(tmp_path_factory):
    out = tmp_path_factory.mktemp("sizer_tile") / "hub16x8"
    compile_tile(16, 8, HAND_SIZES, out)
    return (out / "hub16x8.spice").read_text()


# Parser

def test_clean_log_gives_every_figure():
    figures = read_figures(log_of(CLEAN))
    print(f"read {len(figures)} figures")
    assert figures == {name: float(value) for name, value in CLEAN.items()}


@pytest.mark.parametrize("missing", FIGURES)
def test_missing_figure_fails(missing):
    values = {name: value for name, value in CLEAN.items() if name != missing}
    with pytest.raises(SizerBenchError, match=f"{missing} is missing"):
        read_figures(log_of(values))
    print(f"a log without {missing} is refused")


@pytest.mark.parametrize("value", ["", "1.2.3", "12 ps", "nan", "inf", "$&precharge_ps"])
def test_garbled_figure_fails(value):
    with pytest.raises(SizerBenchError, match="precharge_ps is (garbled|not a number)"):
        read_figures(log_of(CLEAN | {"precharge_ps": value}))
    print(f"precharge_ps = {value!r} is refused")


def test_figure_printed_twice_fails():
    with pytest.raises(SizerBenchError, match="clock_ps is printed 2 times"):
        read_figures(log_of(CLEAN, extra="clock_ps = 300\n"))
    print("a figure printed twice is refused")


@pytest.mark.parametrize("line", [
    "Error: measure  precharge  trig(TARG) : out of interval",
    " meas tran precharge trig v(xdut.pchb) val=1.65 fall=1 failed!",
    "Error: RBL3 is at 1.2 V before edge 3, not discharged",
    "doAnalyses: TRAN:  Timestep too small; time = 8.05e-08",
])
def test_error_line_fails(line):
    with pytest.raises(SizerBenchError, match="the run has an error"):
        read_figures(log_of(CLEAN, extra=line + "\n"))
    print(f"a log with {line[:40]!r} is refused")


# Wires and the run deck

def test_wires_land_inside_the_tile(tile):
    loaded = add_wires(tile, "hub16x8", [("WWL1", "VSS", 50), ("WBL3", "RBL3", 20.5)])
    lines = loaded.splitlines()
    start = lines.index(next(line for line in lines if line.startswith(".subckt hub16x8 ")))
    end = next(index for index in range(start, len(lines)) if lines[index].startswith(".ends"))
    print("last lines of the tile:", lines[end - 2:end + 1])
    assert lines[end - 2:end] == ["Cwire0 WWL1 VSS 50f", "Cwire1 WBL3 RBL3 20.5f"]
    assert loaded.count("Cwire") == 2


def test_no_wires_leave_the_netlist(tile):
    assert add_wires(tile, "hub16x8", ()) == tile.rstrip("\n") + "\n"
    print("no wires, no change")


def test_nets_match_in_any_case(tile):
    loaded = add_wires(tile, "hub16x8", [("pchb", "vss", 1), ("CLKPW", "VSS", 1)])
    assert "Cwire0 pchb vss 1f" in loaded and "Cwire1 CLKPW VSS 1f" in loaded
    print("nets are matched without regard to case")


@pytest.mark.parametrize("wire, message", [
    (("WWL16", "VSS", 50), "has no net 'WWL16'"),
    (("WWL1", "GND", 50), "has no net 'GND'"),
    (("SN", "VSS", 5), "has no net 'SN'"),
    (("WWL1", "wwl1", 5), "joins WWL1 to itself"),
    (("WWL1", "VSS", 0), "is not a capacitance"),
    (("WWL1", "VSS", -1), "is not a capacitance"),
    (("WWL1", "VSS", float("nan")), "is not a capacitance"),
    (("WWL1", "VSS", "fifty"), "is not \\(net_a, net_b, femtofarads\\)"),
    (("WWL1", 50), "is not \\(net_a, net_b, femtofarads\\)"),
])
def test_bad_wire_fails(tile, wire, message):
    with pytest.raises(SizerBenchError, match=message):
        add_wires(tile, "hub16x8", [("WBL3", "VSS", 1), wire])
    print(f"wire {wire} is refused")


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(SizerBenchError, match="unknown corner 'sf'"):
        run_sizer_bench(HAND_SIZES, tmp_path, corner="sf")
    print("corner sf is refused")


# The deck's measures on a stand-in tile of ideal sources

def stand_in(period=20.0, rbl_low=0.0, wbl_high=VDD, silent=()):
    """A hub16x8 of PWL sources on the measured nets, and the figures they give in ps.

    Times are in ns from each edge.  rbl_low is RBL3 after the read of edge 2,
    wbl_high WBL3 after the write of edge 2, and a net in silent stays at rest.
    """
    def edge(n):
        return first_edge(period) + (n - 1) * period

    def ramp(points, start, length, low, high):
        return points + [(start, low), (start + length, high)]

    half = period / 2
    waves = {
        "CLKPW": ramp(ramp([(0, 0)], edge(1) + 0.1, 0.2, 0, VDD), edge(1) + half + 0.1, 0.2, VDD, 0),
        "WWL1": ramp(ramp([(0, 0)], edge(1) + half + 0.4, 0.1, 0, VDD), edge(2) + 0.5, 0.2, VDD, 0),
        "RWL1": ramp(ramp([(0, 0)], edge(2) + half + 0.3, 0.15, 0, VDD), edge(3) + 0.4, 0.25, VDD, 0),
        "PCHB": [(0, VDD)],
        "RBL3": ramp(ramp(ramp([(0, 0)], edge(2) + 0.4, 0.5, 0, VDD), edge(2) + half + 0.5, 1.0, VDD, rbl_low),
                     edge(3) + 0.4, 0.5, rbl_low, VDD),
        "WBL3": ramp(ramp([(0, 0)], edge(2) + 0.6, 0.3, 0, wbl_high), edge(3) + 0.65, 0.3, wbl_high, 0),
        "LBX": ramp([(0, 0)], edge(3) + 0.6, 0.2, 0, VDD),
    }
    for n in (2, 3):
        waves["PCHB"] = ramp(ramp(waves["PCHB"], edge(n) + 0.3, 0.2, VDD, 0), edge(n) + half + 0.1, 0.2, 0, VDD)
    for net in silent:
        waves[net] = [(0, waves[net][0][1])]

    # Hand values: each crossing on its linear ramp
    charged = edge(3) + 0.4 + 0.5 * (0.95 * VDD - rbl_low) / (VDD - rbl_low)
    settled = edge(3) + 0.65 + 0.3 * (wbl_high - 0.05 * VDD) / wbl_high
    expected = {
        "wwl_rise_ps": 450, "wwl_fall_ps": 600, "wwl_rise_slew_ps": 80, "wwl_fall_slew_ps": 160,
        "rwl_rise_ps": 375, "rwl_fall_ps": 525, "rwl_rise_slew_ps": 120, "rwl_fall_slew_ps": 200,
        "clock_ps": 200, "precharge_ps": (charged - edge(3) - 0.4) * 1000,
        "write_settle_ps": (settled - edge(3) - 0.7) * 1000,
    }

    # The pointer's clock and word lines, and WBL, are held at 0 while EN is low
    lines = [stand_in_subcircuit()] + wake(VDD)
    for net, points in waves.items():
        if net in ("CLKPW", "WWL1", "RWL1", "WBL3"):
            lines += held(net, points)
        elif net != "LBX":
            lines.append(f"V{net.lower()} {net} VSS pwl({pwl(points)})")
    lines += [f"Rq{bit} Q{bit} VSS 1meg" for bit in range(8)]
    lines.append(f"Vvddp VDDP VSS {VDD}")
    lines += ["Xcolumn3 VSS standin_column", ".ends", ".subckt standin_column VSS",
              f"Vlbx LBX VSS pwl({pwl(waves['LBX'])})", ".ends"]
    return "\n".join(lines) + "\n", expected


def run_deck(folder, netlist, period_ns=None):
    """The deck as signoff lays it out, on a stand-in, through the harness's parser."""
    folder.mkdir(parents=True, exist_ok=True)
    title, body = DECK.read_text().split("\n", 1)
    body = "\n".join(line for line in body.splitlines() if line.strip().lower() != ".end")
    tail = f".param vdd={VDD}\n" + (f".param period_ns={period_ns}\n" if period_ns else "") + ".end\n"
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "standin.sp").write_text(netlist)
    (folder / "run.sp").write_text(f"{title}\n.param vdd={VDD}\n.include standin.sp\n{body}\n{tail}")
    print(f"running {DECK.name} on the stand-in, period_ns {period_ns or 'default'}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    return read_figures(result.stdout + result.stderr)


@needs_ngspice
@pytest.mark.parametrize("period", [20, 10])
def test_measures_on_stand_in(tmp_path, period):
    netlist, expected = stand_in(period=period)
    figures = run_deck(tmp_path, netlist, period_ns=None if period == 20 else period)
    for name in FIGURES:
        print(f"{name}: {figures[name]:.2f}, by hand {expected[name]:.2f}")
        assert figures[name] == pytest.approx(expected[name], abs=0.5)


@needs_ngspice
@pytest.mark.parametrize("rbl_low, wbl_high, refused", [
    (0.32, VDD, None), (0.34, VDD, "RBL3 is at 0.34 V before edge 3"),
    (0.0, 2.98, None), (0.0, 2.96, "WBL3 is at 2.96 V before edge 3")])
def test_bit_line_start_limits(tmp_path, rbl_low, wbl_high, refused):
    netlist, expected = stand_in(rbl_low=rbl_low, wbl_high=wbl_high)
    if refused:
        with pytest.raises(SizerBenchError, match=refused):
            run_deck(tmp_path, netlist)
        print(f"RBL3 at {rbl_low} V, WBL3 at {wbl_high} V before edge 3: refused")
        return
    figures = run_deck(tmp_path, netlist)
    print(f"RBL3 at {rbl_low} V, WBL3 at {wbl_high} V: precharge_ps {figures['precharge_ps']:.2f}, "
          f"write_settle_ps {figures['write_settle_ps']:.2f}")
    assert figures["precharge_ps"] == pytest.approx(expected["precharge_ps"], abs=0.5)
    assert figures["write_settle_ps"] == pytest.approx(expected["write_settle_ps"], abs=0.5)


@needs_ngspice
@pytest.mark.parametrize("net", ["WWL1", "RWL1", "CLKPW", "PCHB", "RBL3", "WBL3", "LBX"])
def test_edge_that_never_comes_voids_the_run(tmp_path, net):
    netlist, _ = stand_in(silent=[net])
    with pytest.raises(SizerBenchError, match="the run has an error"):
        run_deck(tmp_path, netlist)
    print(f"{net} at rest: the run is void")


# The deck on the hand-set tile

# Loads of the four runs on the hand-set tile: clean, a wire on WWL1, and RBL3's 20 fF to WBL3 or to VSS
LOADS = {"clean": [], "wwl1": [("WWL1", "VSS", 50)], "coupled": [("WBL3", "RBL3", 20)],
         "grounded": [("RBL3", "VSS", 20)]}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The four runs, three at a time, each in its own folder on one thread."""
    folder = tmp_path_factory.mktemp("sizer_runs")
    with ThreadPoolExecutor(3) as pool:
        found = pool.map(lambda name: run_sizer_bench(HAND_SIZES, folder / name, wires=LOADS[name]), LOADS)
        return dict(zip(LOADS, found))


@needs_ngspice
def test_spice_every_figure_is_plausible(runs):
    # Check that every edge comes within the phase that it starts in
    for name in FIGURES:
        print(f"{name} = {runs['clean'][name]:.1f}")
        assert 0 < runs["clean"][name] < HIGH_PHASE_PS


@needs_ngspice
def test_spice_wire_on_wwl1_slows_its_rise(runs):
    clean, loaded = runs["clean"], runs["wwl1"]
    print(f"wwl_rise_ps {clean['wwl_rise_ps']:.1f} clean, {loaded['wwl_rise_ps']:.1f} with 50 fF on WWL1")
    assert loaded["wwl_rise_ps"] > clean["wwl_rise_ps"]


@needs_ngspice
def test_spice_opposing_neighbour_slows_precharge(runs):
    coupled, grounded = runs["coupled"], runs["grounded"]
    print(f"precharge_ps {coupled['precharge_ps']:.1f} with 20 fF to WBL3, "
          f"{grounded['precharge_ps']:.1f} with 20 fF to VSS")
    assert coupled["precharge_ps"] > grounded["precharge_ps"]
