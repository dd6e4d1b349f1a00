"""Supply current of the worst edge: a run folder written here, its picks and its refusals"""

import json

import pytest

from argsizer import supply
from argsizer.supply import SupplyError, load_supply, profile
from conftest import ROOT

VDD = 2.97
CONSTANTS = json.loads(supply.CONSTANTS.read_text())["corners"]["ss"]["devices"][supply.PMOS]
HEADER_OHM = CONSTANTS["linear_resistance_ohm_um"] / 100.0
KNEE = VDD - CONSTANTS["saturation_current_ua_per_um"] * 1e-6 * CONSTANTS["linear_resistance_ohm_um"]
DECK = f"""* run at ss, {VDD} V, 85 C
.lib /kit/models/cornerMOShv.lib mos_ss
.temp 85
.param vdd={VDD}
.include cells.spice
"""
CELLS = """.subckt hub a b
X1 vddp hg VDD VDD sg13_hv_pmos w=50u l=0.4u
X2 VDD hg vddp VDD sg13_hv_pmos w=50u l=0.4u
X3 out in VDD VDD sg13_hv_pmos w=2u l=0.4u
.ends
"""


def waveform(first_mv, second_mv, rbl_top=0.99, writes_mv=(0.0, 0.0), reads=False):
    """Two rising CLK edges at 10 and 30 ns, each with a precharge; the header drops first_mv and second_mv.

    Rows every 0.1 ns: CLK high from 10 to 20 and 30 to 40 ns, PCHB low
    from 11 to 15 and 31 to 35 ns, RBL3 rising from 0 to rbl_top of VDD
    over 2 ns after each PCHB edge.  The falling edges at 20 and 40 ns
    write alone, with drops of writes_mv, unless reads pulls RBL3 low in
    their windows.
    """
    rows = []
    for step in range(0, 501):
        time = step * 0.1
        clock = VDD if 10 <= time < 20 or 30 <= time < 40 else 0.0
        low = 11 <= time < 15 or 31 <= time < 35
        start = 11 if time < 30.5 else 31
        rbl = rbl_top * VDD * min(1.0, max(0.0, (time - start) / 2.0)) if low else (0.0 if time < start else
                                                                                     rbl_top * VDD)
        if reads and (25 <= time < 30 or 45 <= time):
            rbl = 0.0
        drop = (first_mv if 10 <= time < 20 else second_mv if 30 <= time < 40 else writes_mv[0] if 20 <= time < 30
                else writes_mv[1] if 40 <= time else 0.0) * 1e-3
        rows.append((time * 1e-9, drop / HEADER_OHM + 1e-4, VDD - drop, clock, 0.0 if low else VDD, rbl))
    return rows


def run_folder(path, rows, deck=DECK, cells=CELLS, columns=supply.COLUMNS):
    path.mkdir(parents=True, exist_ok=True)
    (path / "run.sp").write_text(deck)
    (path / "cells.spice").write_text(cells)
    text = " ".join(columns) + "\n" + "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows)
    (path / "supply.txt").write_text(text)
    return path


@pytest.mark.parametrize("drops, worst_at", [((40.0, 20.0), 10.0), ((20.0, 40.0), 30.0)])
def test_the_worst_edge_is_the_greater_header_charge_in_either_order(tmp_path, drops, worst_at):
    document = profile(run_folder(tmp_path / "run", waveform(*drops)))
    worst = document["worst"]
    print(f"drops {drops} mV: worst edge at {worst['at_ns']} ns, {worst['header_charge_pc']} pC, "
          f"tail {worst['tail']}")
    assert worst["at_ns"] == pytest.approx(worst_at, abs=0.06)
    assert worst["header_peak_ma"] == pytest.approx(max(drops) / HEADER_OHM, rel=1e-3)
    assert document["source"]["header_um"] == 100.0 and document["source"]["header_fingers"] == 2
    assert worst["precharge"]["start_after_ns"] == pytest.approx(1.0, abs=0.06)
    # CLK crosses half VDD 0.05 ns before its row at 10 ns, RBL3 leaves 0 V at 11 ns
    knee_after = 1.05 + 2.0 * KNEE / (0.99 * VDD)
    assert worst["precharge"]["tail_after_ns"] == pytest.approx(knee_after, abs=0.01)


@pytest.mark.parametrize("writes, write_at", [((30.0, 10.0), 20.0), ((10.0, 30.0), 40.0)])
def test_the_write_edge_is_the_greater_header_peak_in_either_order(tmp_path, writes, write_at):
    document = profile(run_folder(tmp_path / "run", waveform(40.0, 20.0, writes_mv=writes)))
    write = document["write"]
    print(f"write drops {writes} mV: write edge at {write['at_ns']} ns, peak {write['header_peak_ma']} mA")
    assert write["at_ns"] == pytest.approx(write_at, abs=0.06)
    assert write["header_peak_ma"] == pytest.approx(max(writes) / HEADER_OHM, rel=1e-3)
    assert not write["reads"] and document["worst"]["reads"]
    assert max(write["profile"]["header_ma"]) == pytest.approx(write["header_peak_ma"], rel=1e-3)


def test_a_run_whose_every_edge_reads_has_no_write_edge(tmp_path):
    with pytest.raises(SupplyError, match="none is a write cycle alone"):
        profile(run_folder(tmp_path / "run", waveform(40.0, 20.0, reads=True)))


@pytest.mark.parametrize("top, reaches", [(0.9501, True), (0.9499, False)])
def test_a_precharge_just_past_and_short_of_95_percent(tmp_path, top, reaches):
    folder = run_folder(tmp_path / "run", waveform(40.0, 20.0, rbl_top=top))
    if reaches:
        assert profile(folder)["worst"]["precharge"]["end_after_ns"] < 3.1
    else:
        with pytest.raises(SupplyError, match="95 %"):
            profile(folder)


def test_the_written_file_reads_back_and_names_its_generator(tmp_path):
    folder = run_folder(tmp_path / "run", waveform(40.0, 20.0))
    out = tmp_path / "supply.json"
    assert supply.main([str(folder), "--out", str(out)]) == 0
    document = load_supply(out)
    assert list(document)[:2] == ["generated", "command"]
    assert document["generated"] == supply.GENERATED
    assert document["command"].startswith("python3 -m argsizer.supply ")


def test_the_committed_file_reads_and_names_its_generator():
    document = load_supply(supply.SUPPLY)
    print(f"committed: {document['command']}; worst {document['worst']['edge']} at {document['worst']['at_ns']} ns")
    assert list(document)[:2] == ["generated", "command"]
    assert document["source"]["corner"] == "ss"
    assert supply.SUPPLY.parent == ROOT / "argsizer" / "data"


@pytest.mark.parametrize("damage, message", [
    ("no supply", "supply.txt: not found"),
    ("garbled row", "cannot read"),
    ("columns", "columns"),
    ("no header", "no pmos between VDD and VDDP"),
    ("corner", "not ss"),
    ("no precharge", "no edge of the run precharges"),
    ("no clock", "CLK never rises"),
])
def test_a_damaged_run_folder_fails(tmp_path, damage, message):
    rows = waveform(40.0, 20.0)
    folder = tmp_path / "run"
    if damage == "no supply":
        run_folder(folder, rows).joinpath("supply.txt").unlink()
    elif damage == "garbled row":
        run_folder(folder, rows)
        (folder / "supply.txt").write_text((folder / "supply.txt").read_text().replace("e-09", "e-O9", 1))
    elif damage == "columns":
        run_folder(folder, rows, columns=supply.COLUMNS[:-1] + ("v(xdut.rbl4)",))
    elif damage == "no header":
        run_folder(folder, rows, cells=CELLS.replace("vddp", "nvdd"))
    elif damage == "corner":
        run_folder(folder, rows, deck=DECK.replace("mos_ss", "mos_tt").replace(".temp 85", ".temp 27")
                   .replace(f"vdd={VDD}", "vdd=3.3"))
    elif damage == "no precharge":
        run_folder(folder, [row[:4] + (VDD, 0.0) for row in rows])
    elif damage == "no clock":
        run_folder(folder, [row[:3] + (0.0,) + row[4:] for row in rows])
    with pytest.raises(SupplyError, match=message) as failure:
        profile(folder, corner="ss")
    print(f"{damage}: {failure.value}")


def test_a_missing_folder_fails_the_command(tmp_path, capsys):
    assert supply.main([str(tmp_path / "none"), "--out", str(tmp_path / "out.json")]) == 2
    assert "run folder not found" in capsys.readouterr().err
    assert not (tmp_path / "out.json").exists()


@pytest.mark.parametrize("damage", ["missing", "garbled", "no profile"])
def test_a_damaged_supply_file_is_refused(tmp_path, damage):
    path = tmp_path / "supply.json"
    if damage == "garbled":
        path.write_text("{")
    elif damage == "no profile":
        document = json.loads(supply.SUPPLY.read_text())
        del document["worst"]["profile"]
        path.write_text(json.dumps(document))
    with pytest.raises(SupplyError):
        load_supply(path)
