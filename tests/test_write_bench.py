"""Write bench: stored levels and write hold, on a stand-in tile of ideal sources"""

import re
import shutil
import tomllib

import pytest

from conftest import (EN_AT, ROOT, WAKE, first_edge, held, pwl, read_columns, run_on_stand_in, run_post,
                      stand_in_subcircuit, value_at, wake, write_wrdata)

DECK = ROOT / "benches" / "write.sp"
POST = ROOT / "benches" / "write_post.py"
LIMITS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "hub16x8.limits.toml").read_text())["spec"]}

VDD = 3.3
PERIOD = 20.0
RISE_DELAY, RISE_RAMP = 0.6, 0.12
FALL_DELAY, FALL_RAMP = 0.7, 0.2
WBL_DELAY, WBL_RAMP = 2.0, 0.5
ONE_PULSE, ONE_HELD, ONE_DISTURBED = 2.3, 2.0, 1.7
ZERO_PULSE, ZERO_HELD, ZERO_DISTURBED = 0.1, -0.1, 0.4
VDDP_RISE, DROOP = 5.0, 0.03
ROW_OF_WORD = {0: 0, 15: 1, 14: 2, 1: 3, 2: 4, 13: 5, 12: 6, 3: 7, 4: 8, 11: 9, 10: 10, 5: 11, 6: 12, 9: 13, 8: 14, 7: 15}

# Hand check: each node is sampled 0.9 of the way through its WWL fall, and
# a WBL has left its level 0.1 of the way through its ramp
STORED_ONE = ONE_PULSE + 0.9 * (ONE_HELD - ONE_PULSE)
STORED_ZERO = ZERO_PULSE + 0.9 * (ZERO_HELD - ZERO_PULSE)
HOLD_MARGIN = (WBL_DELAY + 0.1 * WBL_RAMP) - (FALL_DELAY + 0.9 * FALL_RAMP)
DROOP_MV = DROOP * 1e3

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def data_of(write):
    return 0x55 if write % 2 else 0xAA


def edge(n, period):
    return first_edge(period) + (n - 1) * period


def waveforms(period=PERIOD, levels=None, fall_ramps=None, wbl_delays=None, silent=None, extracted=False, dips=None):
    """PWL points in ns and V of each probed net, for writes on edges 1-17 into words 1-15, 0 and 1.

    levels sets the stored level of a (word, bit) flat through the fall, fall_ramps
    the WWL fall of a word, wbl_delays the WBL change of a (edge, bit), and the
    word silent never raises its WWL.  VDDP rises over 5 ns from EN and dips
    DROOP below VDD 0.5 ns after edges 1-17; dips adds (ns, V) dips below VDD.
    """
    levels, fall_ramps, wbl_delays = levels or {}, fall_ramps or {}, wbl_delays or {}
    waves = {"clk": [(0.0, 0.0)], "vdd": [(0.0, 0.0), (10.0, VDD)]}
    for n in range(1, 19):
        start = edge(n, period)
        waves["clk"] += [(start - 0.1, 0.0), (start + 0.1, VDD), (start + period / 2 - 0.1, VDD), (start + period / 2 + 0.1, 0.0)]

    # VDDP: the wake, then a dip after each edge
    centres = [(edge(n, period) + 0.5, DROOP) for n in range(1, 18)] + list(dips or [])
    points = [(0.0, 0.0), (EN_AT, 0.0), (EN_AT + VDDP_RISE, VDD)]
    for centre, depth in sorted(centres):
        points += [(centre - 0.3, VDD), (centre, VDD - depth), (centre + 0.3, VDD)]
    waves["xdut.vddp"] = points

    # Data on WBL from each edge on
    for bit in range(8):
        points, level = [(0.0, 0.0)], 0.0
        for n in range(1, 18):
            new = VDD * (data_of(n) >> bit & 1)
            start = edge(n, period) + wbl_delays.get((n, bit), WBL_DELAY)
            points += [(start, level), (start + WBL_RAMP, new)]
            level = new
        waves[f"xdut.wbl{bit}"] = points

    for word, row in ROW_OF_WORD.items():
        writes = [write for write in range(1, 18) if write % 16 == word]
        ramp = fall_ramps.get(word, FALL_RAMP)

        # Write pulse in the low phase, falling after the next edge
        points = [(0.0, 0.0)]
        for write in writes if word != silent else []:
            rise = edge(write, period) + period / 2 + RISE_DELAY
            fall = edge(write + 1, period) + FALL_DELAY
            points += [(rise, 0.0), (rise + RISE_RAMP, VDD), (fall, VDD), (fall + ramp, 0.0)]
        waves[f"xdut.wwl{word}"] = points

        # Storage node levels in the pulse, after the fall and once WBL moves
        for bit in range(8):
            points, value = [(0.0, 0.0)], 0.0
            for write in writes:
                one = data_of(write) >> bit & 1
                pulse, held, disturbed = (ONE_PULSE, ONE_HELD, ONE_DISTURBED) if one else (ZERO_PULSE, ZERO_HELD, ZERO_DISTURBED)
                if (word, bit) in levels:
                    pulse = held = levels[(word, bit)]
                rise = edge(write, period) + period / 2 + RISE_DELAY
                fall = edge(write + 1, period) + FALL_DELAY
                moved = max(edge(write + 1, period) + wbl_delays.get((write + 1, bit), WBL_DELAY), fall + ramp + 0.05)
                points += [(rise, value), (rise + 0.5, pulse), (fall, pulse), (fall + ramp, held),
                           (moved, held), (moved + 1.0, disturbed)]
                value = disturbed
            separator = "_" if extracted else "."
            waves[f"xdut.xcell_{row}_{bit}{separator}sn"] = points
    return waves


def stand_in(waves):
    """A hub16x8 of ideal sources that play the given waveforms, with the tile's wake.

    Word lines, bit lines and VDDP are held at 0 while EN is low; the
    storage nodes, of the array, are not.
    """
    lines = []
    for name, points in waves.items():
        if match := re.fullmatch(r"xdut\.(xcell_\d+_\d+)\.sn", name):
            lines += [f".subckt {match[1]} VSS", f"Vsn sn VSS pwl({pwl(points)})", ".ends"]
    lines.append(stand_in_subcircuit())
    lines += wake(VDD)
    for name, points in waves.items():
        if match := re.fullmatch(r"xdut\.(w\w+|vddp)", name):
            lines += held(match[1], points)
        elif match := re.fullmatch(r"xdut\.(xcell_\d+_\d+)\.sn", name):
            lines.append(f"X{match[1][1:]} VSS {match[1]}")
    lines += [f"Vq{b} Q{b} VSS 0" for b in range(8)]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def write_table(folder, waves, stop=None, drop=None, garble=None):
    """A write.txt as wrdata writes it, at every breakpoint of the waveforms."""
    columns = {name: points for name, points in waves.items() if name != drop}
    write_wrdata(folder / "write.txt", columns, stop or edge(18, PERIOD), garble)


def run_bench(folder, waves, period_ns=None, extra=""):
    """Run the deck as signoff lays it out, with the row's parameters appended, then the post script."""
    run_on_stand_in(DECK, folder, stand_in(waves), VDD, period_ns, extra)
    return run_post(POST, folder)


def sample(columns, name, at_ns):
    return value_at(list(zip((time * 1e9 for time in columns["time"]), columns[name])), at_ns)


# Simulated runs

@needs_ngspice
def test_clean_run_gives_the_hand_calculated_figures(tmp_path):
    # 2.3 V less 0.9 of 0.3 V, 0.1 V less 0.9 of 0.2 V, and 2.05 ns less 0.88 ns
    assert (STORED_ONE, STORED_ZERO, HOLD_MARGIN) == pytest.approx((2.03, -0.08, 1.17))
    result, figures = run_bench(tmp_path, waveforms())
    assert result.returncode == 0
    assert figures["stored_one_v"] == pytest.approx(STORED_ONE, abs=0.005)
    assert figures["stored_zero_v"] == pytest.approx(STORED_ZERO, abs=0.005)
    assert figures["hold_margin_ns"] == pytest.approx(HOLD_MARGIN, abs=0.01)
    assert figures["vddp_droop_mv"] == pytest.approx(DROOP_MV, abs=0.5)


@needs_ngspice
def test_deck_drives_the_written_data_one_ns_after_each_edge(tmp_path):
    run_bench(tmp_path, waveforms(), extra=".save v(WE) " + " ".join(f"v(D{b})" for b in range(8)) + "\n")
    columns = read_columns(tmp_path / "write.txt")

    def byte(at):
        return sum((sample(columns, f"d{b}", at) > VDD / 2) << b for b in range(8))

    # Each edge sees WE high and its write's byte, which holds 0.9 ns on and has changed by 1.3 ns
    for n in range(1, 18):
        at = edge(n, PERIOD)
        assert sample(columns, "clk", at) == pytest.approx(VDD / 2, abs=0.01)
        assert sample(columns, "we", at) > 0.9 * VDD
        assert byte(at) == byte(at + 0.9) == data_of(n)
        if n < 17:
            assert byte(at + 1.3) == data_of(n + 1)
    assert sample(columns, "we", edge(17, PERIOD) + 0.9) > 0.9 * VDD
    assert sample(columns, "we", edge(17, PERIOD) + 1.3) < 0.1 * VDD


@needs_ngspice
def test_deck_raises_en_and_writes_once_ready(tmp_path):
    run_bench(tmp_path, waveforms(), extra=".save v(xdut.wei)\n")
    columns = read_columns(tmp_path / "write.txt")

    # EN rises at 10 ns over 0.2 ns, and the stand-in's READY follows it 7.5 ns
    # later, within one of the deck's steps of up to 1 ns either way
    assert sample(columns, "en", EN_AT - 0.1) < 0.01 * VDD
    assert sample(columns, "en", EN_AT + 0.3) > 0.99 * VDD
    assert sample(columns, "ready", EN_AT + WAKE - 1.1) < 0.01 * VDD
    assert sample(columns, "ready", EN_AT + WAKE + 1.2) > 0.99 * VDD

    # Every write's edge sees WE through the clamp, three cycles after EN
    assert edge(1, PERIOD) == EN_AT + 3 * PERIOD == 70.0
    for n in range(1, 18):
        assert sample(columns, "xdut.wei", edge(n, PERIOD)) > 0.9 * VDD


@needs_ngspice
def test_period_appended_after_the_deck_halves_the_timing(tmp_path):
    result, figures = run_bench(tmp_path, waveforms(period=10.0), period_ns=10)
    assert result.returncode == 0
    columns = read_columns(tmp_path / "write.txt")
    assert edge(1, 10.0) == 40.0
    assert max(columns["time"]) == pytest.approx(edge(18, 10.0) * 1e-9, rel=1e-6)
    for n in (1, 9, 17):
        assert sample(columns, "clk", edge(n, 10.0)) == pytest.approx(VDD / 2, abs=0.01)
    assert figures["stored_one_v"] == pytest.approx(STORED_ONE, abs=0.005)
    assert figures["hold_margin_ns"] == pytest.approx(HOLD_MARGIN, abs=0.01)


# Post script on synthetic data

def post_on(tmp_path, **changes):
    table = {key: changes.pop(key) for key in ("stop", "drop", "garble") if key in changes}
    write_table(tmp_path, waveforms(**changes), **table)
    return run_post(POST, tmp_path)


def test_post_gives_the_hand_calculated_figures(tmp_path):
    result, figures = post_on(tmp_path)
    assert result.returncode == 0
    assert figures == pytest.approx({"stored_one_v": STORED_ONE, "stored_zero_v": STORED_ZERO, "hold_margin_ns": HOLD_MARGIN,
                                     "vddp_droop_mv": DROOP_MV}, abs=1e-3)


def test_post_reads_the_extracted_names_of_the_storage_nodes(tmp_path):
    result, figures = post_on(tmp_path, extracted=True)
    assert result.returncode == 0
    assert figures["stored_one_v"] == pytest.approx(STORED_ONE, abs=1e-3)


@pytest.mark.parametrize("level, passes", [(1.49, False), (1.51, True)])
def test_stored_one_just_past_and_just_inside_its_limit(tmp_path, level, passes):
    # Word 15 takes 0x55 in write 15, so bit 0 is a 1 beside the corner
    limit = LIMITS["stored_one"]["min"]
    assert limit == 1.5
    _, figures = post_on(tmp_path, levels={(15, 0): level})
    assert figures["stored_one_v"] == pytest.approx(level, abs=1e-3)
    assert (figures["stored_one_v"] >= limit) == passes


@pytest.mark.parametrize("level, passes", [(0.31, False), (0.29, True)])
def test_stored_zero_just_past_and_just_inside_its_limit(tmp_path, level, passes):
    # Word 0 takes 0xAA in write 16, so bit 0 is a 0
    limit = LIMITS["stored_zero"]["max"]
    assert limit == 0.3
    _, figures = post_on(tmp_path, levels={(0, 0): level})
    assert figures["stored_zero_v"] == pytest.approx(level, abs=1e-3)
    assert (figures["stored_zero_v"] <= limit) == passes


@pytest.mark.parametrize("early, late", [(1.8, 1.7), (1.7, 1.8)])
def test_lowest_one_is_picked_in_either_order(tmp_path, early, late):
    # Word 3 takes 0x55 in write 3 and word 12 takes 0xAA in write 12
    _, figures = post_on(tmp_path, levels={(3, 2): early, (12, 5): late})
    assert figures["stored_one_v"] == pytest.approx(1.7, abs=1e-3)


@pytest.mark.parametrize("early, late", [(0.2, 0.25), (0.25, 0.2)])
def test_highest_zero_is_picked_in_either_order(tmp_path, early, late):
    _, figures = post_on(tmp_path, levels={(3, 1): early, (12, 6): late})
    assert figures["stored_zero_v"] == pytest.approx(0.25, abs=1e-3)


@pytest.mark.parametrize("early, late", [(1.5, 1.3), (1.3, 1.5)])
def test_least_hold_margin_is_picked_in_either_order(tmp_path, early, late):
    # WBL4 moves after edge 4 and WBL6 after edge 13, every other WBL at 2 ns
    _, figures = post_on(tmp_path, wbl_delays={(4, 4): early, (13, 6): late})
    least = 1.3 + 0.1 * WBL_RAMP - (FALL_DELAY + 0.9 * FALL_RAMP)
    assert figures["hold_margin_ns"] == pytest.approx(least, abs=1e-3)


@pytest.mark.parametrize("early, late", [(0.06, 0.045), (0.045, 0.06)])
def test_greatest_droop_is_picked_in_either_order(tmp_path, early, late):
    # Dips of VDDP in the cycles of edges 4 and 13
    _, figures = post_on(tmp_path, dips=[(edge(4, PERIOD) + 5.0, early), (edge(13, PERIOD) + 5.0, late)])
    assert figures["vddp_droop_mv"] == pytest.approx(60.0, abs=1e-3)


@pytest.mark.parametrize("offset, droop_mv", [(-0.35, DROOP_MV), (-0.25, 50.0)], ids=["before_edge_1", "across_edge_1"])
def test_droop_counts_from_the_first_edge(tmp_path, offset, droop_mv):
    # A 300 mV dip with 0.3 ns flanks, centred just before edge 1: it has
    # closed 0.05 ns before the edge, or is still 50 mV deep at the edge.
    # VDDP's wake, from 0 V at 10 ns, lies before edge 1 too.
    _, figures = post_on(tmp_path, dips=[(edge(1, PERIOD) + offset, 0.3)])
    assert figures["vddp_droop_mv"] == pytest.approx(droop_mv, abs=1e-3)


def test_slow_word_line_fall_sets_the_hold_margin(tmp_path):
    # Word 0 falls 5.8 times slower, as under the wl_driver_twentieth patch
    _, figures = post_on(tmp_path, fall_ramps={0: 5.8 * FALL_RAMP})
    assert figures["hold_margin_ns"] == pytest.approx(WBL_DELAY + 0.1 * WBL_RAMP - FALL_DELAY - 0.9 * 5.8 * FALL_RAMP, abs=1e-3)


@pytest.mark.parametrize("delay", [0.3, -3.0], ids=["after_the_edge", "inside_the_pulse"])
def test_data_change_before_the_word_line_falls_is_a_negative_margin(tmp_path, delay):
    # WBL2 moves for write 8 while WWL7 is still high, after edge 8 or even before it
    _, figures = post_on(tmp_path, wbl_delays={(8, 2): delay})
    assert figures["hold_margin_ns"] == pytest.approx(delay + 0.1 * WBL_RAMP - FALL_DELAY - 0.9 * FALL_RAMP, abs=1e-3)
    assert figures["hold_margin_ns"] < 0


@pytest.mark.parametrize("case, message", [
    ({"drop": "xdut.xcell_1_7.sn"}, "no column xdut.xcell_1_7.sn"),
    ({"drop": "clk"}, "no column clk"),
    ({"drop": "xdut.vddp"}, "no column xdut.vddp"),
    ({"garble": 40}, "line 41 is not all numbers"),
    ({"silent": 9}, "WWL9 of write 9 does not rise"),
    ({"stop": edge(12, PERIOD) + 5}, "only 12 rising CLK edges"),
], ids=["missing_column", "missing_clock", "missing_vddp", "garbled_line", "word_never_written", "too_few_cycles"])
def test_post_fails_where_a_figure_cannot_be_computed(tmp_path, case, message):
    result, figures = post_on(tmp_path, **case)
    assert result.returncode != 0 and not figures
    assert message in result.stderr and len(result.stderr.strip().splitlines()) == 1


def test_post_fails_without_its_data_file(tmp_path):
    result, figures = run_post(POST, tmp_path)
    assert result.returncode != 0 and not figures
    assert "write.txt is missing" in result.stderr


def test_post_fails_on_a_short_line(tmp_path):
    write_table(tmp_path, waveforms())
    path = tmp_path / "write.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    result, figures = run_post(POST, tmp_path)
    assert result.returncode != 0 and not figures
    assert "line 101 has" in result.stderr
