"""Worst-case picks of the gain-cell and pointer hold studies, in their post scripts"""

import itertools
import tomllib

import pytest

from conftest import ROOT, first_edge, pwl, run_on_stand_in, run_post, write_wrdata

GAINCELL_DECK = ROOT / "benches" / "gaincell.sp"
GAINCELL_POST = ROOT / "benches" / "gaincell_post.py"
HOLD_POST = ROOT / "benches" / "pointer_hold_post.py"
LIMITS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "hub16x8.limits.toml").read_text())["spec"]}

VDD = 3.3
HOLD_VDD = 3.63
# Stop of the pointer hold bench: half a cycle after its fourth edge
STOP = first_edge(20.0) + 3.5 * 20.0
RESUME = STOP + 100e3

# Levels the gain-cell study samples, in V, A and ns
LEVELS = {
    "sn_0_0": 2.1, "sn_0_1": -0.25, "sn_15_0": -0.26, "sn_15_1": 2.2,
    "i_0_0": 280e-6, "i_0_1": 1.6e-9, "i_15_0": 1.7e-9, "i_15_1": 290e-6,
    "t_0_2": 0.12, "t_15_3": 0.13,
    "rbl_0_2": 0.2, "rbl_0_3": 3.28, "rbl_15_2": 3.27, "rbl_15_3": 0.3,
}
CHARGE = 5.25e-15

# Each pick: its figure, the two levels it chooses from, the worse and the better value, and the scale
GAINCELL_PICKS = [
    ("stored_one_v", "sn_0_0", "sn_15_1", 1.9, 2.1, 1),
    ("stored_zero_v", "sn_0_1", "sn_15_0", -0.2, -0.26, 1),
    ("read_one_ua", "i_0_0", "i_15_1", 150e-6, 280e-6, 1e6),
    ("read_zero_na", "i_0_1", "i_15_0", 2.5e-9, 1.6e-9, 1e9),
    ("read_one_ns", "t_0_2", "t_15_3", 0.19, 0.12, 1),
    ("rbl_one_v", "rbl_0_2", "rbl_15_3", 0.9, 0.2, 1),
    ("rbl_zero_v", "rbl_0_3", "rbl_15_2", 3.1, 3.28, 1),
]


def ramp_down(start, level, delay):
    """A floating RBL falling from VDD, through half VDD delay ns after start, to level."""
    length = delay * (VDD - level) / (VDD / 2)
    return [(start, VDD), (start + length, level)]


def gaincell_waves(**changes):
    """PWL points in ns of every vector the gain-cell post script reads."""
    level = LEVELS | changes
    waves = {}

    # Storage nodes, written from 5 ns and 25 ns; the table starts at the first point after 0
    for cell, start in (("0_0", 5.1), ("0_1", 5.1), ("15_0", 25.1), ("15_1", 25.1)):
        waves[f"xdut.xcell_{cell}.sn"] = [(0.0, 0.0), (1.0, 0.0), (start, 0.0), (start + 1.0, level[f"sn_{cell}"]), (75.0, level[f"sn_{cell}"])]
    waves["qwbl"] = [(0.0, 0.0), (5.0, 0.0), (15.0, -CHARGE), (75.0, -CHARGE)]

    # Clamp currents through both reads
    for bit, (word_0, word_15) in enumerate((("i_0_0", "i_15_0"), ("i_0_1", "i_15_1"))):
        waves[f"vrbl{bit}#branch"] = [(0.0, 0.0), (45.2, 0.0), (46.0, -level[word_0]), (55.2, -level[word_0]),
                                      (56.0, 0.0), (60.2, 0.0), (61.0, -level[word_15]), (70.2, -level[word_15]),
                                      (71.0, 0.0), (75.0, 0.0)]

    # Word lines and floating bit lines; RWL crosses half VDD at 45.1 ns and 60.1 ns
    waves["pre"] = [(0.0, VDD), (75.0, VDD)]
    waves["rwl0"] = [(0.0, 0.0), (45.0, 0.0), (45.2, VDD), (55.0, VDD), (55.2, 0.0), (75.0, 0.0)]
    waves["rwl15"] = [(0.0, 0.0), (60.0, 0.0), (60.2, VDD), (70.0, VDD), (70.2, 0.0), (75.0, 0.0)]
    waves["rbl2"] = ([(0.0, VDD)] + ramp_down(45.1, level["rbl_0_2"], level["t_0_2"])
                     + [(57.1, level["rbl_0_2"]), (57.2, VDD), (60.1, VDD), (61.0, level["rbl_15_2"]), (75.0, level["rbl_15_2"])])
    waves["rbl3"] = ([(0.0, VDD), (45.1, VDD), (46.0, level["rbl_0_3"]), (57.1, level["rbl_0_3"]), (57.2, VDD)]
                     + ramp_down(60.1, level["rbl_15_3"], level["t_15_3"]) + [(75.0, level["rbl_15_3"])])
    return waves


def expected(**changes):
    level = LEVELS | changes
    return {
        "stored_one_v": min(level["sn_0_0"], level["sn_15_1"]),
        "stored_zero_v": max(level["sn_0_1"], level["sn_15_0"]),
        "sn_cap_ff": CHARGE / level["sn_0_0"] * 1e15,
        "read_one_ua": min(level["i_0_0"], level["i_15_1"]) * 1e6,
        "read_zero_na": max(level["i_0_1"], level["i_15_0"]) * 1e9,
        "read_one_ns": max(level["t_0_2"], level["t_15_3"]),
        "rbl_one_v": max(level["rbl_0_2"], level["rbl_15_3"]),
        "rbl_zero_v": min(level["rbl_0_3"], level["rbl_15_2"]),
    }


def gaincell_post(folder, drop=None, garble=None, stop=75.0, waves=None, **changes):
    waves = waves or gaincell_waves(**changes)
    write_wrdata(folder / "gaincell.txt", {name: points for name, points in waves.items() if name != drop}, stop, garble)
    return run_post(GAINCELL_POST, folder)


def hold_waves(kept=None):
    """PWL points in ns of the kept nodes, each at its worst level 50 us into the stop."""
    kept = kept or {}
    waves = {}
    for name, normal in (("xdut.pw3", HOLD_VDD), ("xdut.xffw3.y1", HOLD_VDD), ("xdut.xffw4.qb", HOLD_VDD),
                         ("xdut.pw4", 0.0), ("xdut.xffw4.y2", 0.0), ("xdut.xffw3.qb", 0.0)):
        worst = kept.get(name, normal)
        waves[name] = [(0.0, normal), (1.0, normal), (STOP + 20e3, normal), (STOP + 50e3, worst), (STOP + 80e3, normal),
                       (RESUME + 100.0, normal)]
    return waves


def hold_post(folder, waves=None, drop=None, garble=None, stop=RESUME + 100.0):
    waves = waves or hold_waves()
    write_wrdata(folder / "pointer_hold.txt", {name: points for name, points in waves.items() if name != drop}, stop, garble)
    return run_post(HOLD_POST, folder)


# Gain-cell study

def test_gaincell_post_gives_every_figure(tmp_path):
    result, figures = gaincell_post(tmp_path)
    assert result.returncode == 0
    assert figures == pytest.approx(expected(), abs=1e-3)
    assert figures["sn_cap_ff"] == pytest.approx(2.5, abs=1e-3)


@pytest.mark.parametrize("worst_first", [True, False], ids=["worst_first", "worst_second"])
@pytest.mark.parametrize("figure, first, second, worse, better, scale", GAINCELL_PICKS, ids=[pick[0] for pick in GAINCELL_PICKS])
def test_gaincell_picks_the_worst_in_either_order(tmp_path, figure, first, second, worse, better, scale, worst_first):
    changes = {first: worse, second: better} if worst_first else {first: better, second: worse}
    result, figures = gaincell_post(tmp_path, **changes)
    assert result.returncode == 0
    assert figures[figure] == pytest.approx(worse * scale, abs=1e-3)
    assert figures == pytest.approx(expected(**changes), abs=1e-3)


@pytest.mark.parametrize("level, passes", [(1.49, False), (1.51, True)])
def test_gaincell_stored_one_just_past_and_just_inside_its_limit(tmp_path, level, passes):
    limit = LIMITS["stored_one"]["min"]
    assert limit == 1.5
    _, figures = gaincell_post(tmp_path, sn_15_1=level)
    assert figures["stored_one_v"] == pytest.approx(level, abs=1e-4)
    assert (figures["stored_one_v"] >= limit) == passes


@pytest.mark.parametrize("levels, passes", [
    ((0.31, 0.1), False), ((0.29, 0.1), True), ((-0.51, -0.52), False), ((-0.49, -0.52), True),
], ids=["above_max", "below_max", "below_min", "above_min"])
def test_gaincell_stored_zero_just_past_and_just_inside_its_limits(tmp_path, levels, passes):
    row = LIMITS["stored_zero"]
    assert (row["min"], row["max"]) == (-0.5, 0.3)
    _, figures = gaincell_post(tmp_path, sn_0_1=levels[0], sn_15_0=levels[1])
    assert figures["stored_zero_v"] == pytest.approx(levels[0], abs=1e-4)
    assert (row["min"] <= figures["stored_zero_v"] <= row["max"]) == passes


def test_gaincell_post_fails_without_its_data_file(tmp_path):
    result, figures = run_post(GAINCELL_POST, tmp_path)
    assert result.returncode != 0 and not figures
    assert "gaincell.txt is missing" in result.stderr


@pytest.mark.parametrize("case, message", [
    ({"drop": "vrbl1#branch"}, "no column vrbl1#branch"),
    ({"drop": "xdut.xcell_15_0.sn"}, "no column xdut.xcell_15_0.sn"),
    ({"garble": 12}, "line 13 is not all numbers"),
    ({"stop": 65.0}, "lies outside the run"),
    ({"rbl_15_3": 2.0}, "RBL3 does not fall through 1.650 V"),
    ({"sn_0_0": 0.0}, "SN of cell 0_0 does not rise"),
], ids=["missing_current", "missing_node", "garbled_line", "short_run", "read_of_one_never_falls", "one_never_written"])
def test_gaincell_post_fails_where_a_figure_cannot_be_computed(tmp_path, case, message):
    result, figures = gaincell_post(tmp_path, **case)
    assert result.returncode != 0 and not figures
    assert message in result.stderr and len(result.stderr.strip().splitlines()) == 1


def gaincell_stand_in():
    """An array of ideal sources with the ports of the array-only hub16x8, and a lone device."""
    levels = {"0_0": (5.1, 2.1), "0_1": (5.1, -0.25), "15_0": (25.1, -0.26), "15_1": (25.1, 2.2)}
    lines = []
    for cell, (start, level) in levels.items():
        lines += [f".subckt xcell_{cell} VSS", f"Vsn sn VSS pwl({pwl([(0, 0), (start, 0), (start + 1, level)])})", ".ends"]

    # Let the lone device carry the threshold current at a source of 2.2 V
    lines += [".subckt sg13_hv_nmos d g s b params: w=1u l=1u ng=1", "Bd d s i=13.5e-9*(3.2-v(s))", ".ends"]

    ports = [f"WWL{word}" for word in range(16)] + [f"RWL{word}" for word in range(16)]
    ports += [f"WBL{bit}" for bit in range(8)] + [f"RBL{bit}" for bit in range(8)]
    lines.append(".subckt hub16x8 " + " ".join(ports) + " VSS")
    lines += [f"Xcell_{cell} VSS xcell_{cell}" for cell in levels]

    # Draw 5 fC from WBL0 over the write of word 0
    lines.append(f"Iwbl0 WBL0 VSS pwl({pwl([(0, 0), (5, 0), (5.001, 0.5e-6), (15, 0.5e-6), (15.001, 0)])})")

    # Draw the read currents from the clamped RBL0 and RBL1
    for bit, (word_0, word_15) in enumerate(((280e-6, 1.7e-9), (1.6e-9, 290e-6))):
        points = [(0, 0), (45.2, 0), (45.3, word_0), (55.2, word_0), (55.3, 0), (60.2, 0), (60.3, word_15), (70.2, word_15), (70.3, 0)]
        lines.append(f"Iread{bit} RBL{bit} VSS pwl({pwl(points)})")

    # Discharge 100 fF on each floating RBL: by 3 V and 2.5 V in the reads of a 1, slowly in the reads of a 0
    for bit, pulses in ((2, [(45.1, 1.0, 300e-6), (60.1, 10.0, 1e-6)]), (3, [(45.1, 10.0, 2e-6), (60.1, 1.0, 250e-6)])):
        points = [(0, 0)]
        for start, length, current in pulses:
            points += [(start, 0), (start + 0.001, current), (start + length, current), (start + length + 0.001, 0)]
        lines += [f"Crbl{bit} RBL{bit} VSS 100f", f"Iread{bit} RBL{bit} VSS pwl({pwl(points)})"]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def test_gaincell_deck_writes_what_its_post_reads(tmp_path):
    run_on_stand_in(GAINCELL_DECK, tmp_path, gaincell_stand_in(), VDD)
    result, figures = run_post(GAINCELL_POST, tmp_path)
    assert result.returncode == 0

    # RBL2 loses 1.65 V in 0.55 ns and RBL3 in 0.66 ns; the reads of 0 lose 2 uA and 1 uA over 9.8 ns
    assert figures == pytest.approx({
        "stored_one_v": 2.1, "stored_zero_v": -0.25, "sn_cap_ff": 5 / 2.1, "read_one_ua": 280, "read_zero_na": 1.7,
        "read_one_ns": 0.66, "rbl_one_v": 0.8, "rbl_zero_v": VDD - 2e-6 * 9.8e-9 / 100e-15,
    }, abs=5e-3)


# Pointer hold study

def test_hold_post_gives_the_supply_and_ground_for_a_clean_hold(tmp_path):
    result, figures = hold_post(tmp_path)
    assert result.returncode == 0
    assert figures == pytest.approx({"kept_high_min_v": HOLD_VDD, "kept_low_max_v": 0.0}, abs=1e-4)


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))), ids=lambda order: "".join(map(str, order)))
def test_hold_picks_the_worst_kept_node_in_any_order(tmp_path, order):
    highs, lows = [3.3, 3.4, 3.5], [0.3, 0.2, 0.1]
    kept = {name: highs[place] for name, place in zip(("xdut.pw3", "xdut.xffw3.y1", "xdut.xffw4.qb"), order)}
    kept |= {name: lows[place] for name, place in zip(("xdut.pw4", "xdut.xffw4.y2", "xdut.xffw3.qb"), order)}
    result, figures = hold_post(tmp_path, hold_waves(kept))
    assert result.returncode == 0
    assert figures == pytest.approx({"kept_high_min_v": 3.3, "kept_low_max_v": 0.3}, abs=1e-4)


@pytest.mark.parametrize("moment", [STOP - 20.0, RESUME + 20.0], ids=["before_the_stop", "after_the_resume"])
def test_hold_ignores_levels_outside_the_stop(tmp_path, moment):
    waves = hold_waves()
    waves["xdut.xffw3.y1"] = sorted(waves["xdut.xffw3.y1"] + [(moment - 5.0, HOLD_VDD), (moment, 1.0), (moment + 5.0, HOLD_VDD)])
    waves["xdut.xffw4.y2"] = sorted(waves["xdut.xffw4.y2"] + [(moment - 5.0, 0.0), (moment, 2.5), (moment + 5.0, 0.0)])
    result, figures = hold_post(tmp_path, waves)
    assert result.returncode == 0
    assert figures == pytest.approx({"kept_high_min_v": HOLD_VDD, "kept_low_max_v": 0.0}, abs=1e-4)


def test_hold_post_fails_without_its_data_file(tmp_path):
    result, figures = run_post(HOLD_POST, tmp_path)
    assert result.returncode != 0 and not figures
    assert "pointer_hold.txt is missing" in result.stderr


@pytest.mark.parametrize("case, message", [
    ({"drop": "xdut.xffw4.y2"}, "no column xdut.xffw4.y2"),
    ({"garble": 3}, "line 4 is not all numbers"),
    ({"stop": RESUME - 1e3}, "before the resume"),
], ids=["missing_node", "garbled_line", "short_run"])
def test_hold_post_fails_where_a_figure_cannot_be_computed(tmp_path, case, message):
    result, figures = hold_post(tmp_path, **case)
    assert result.returncode != 0 and not figures
    assert message in result.stderr and len(result.stderr.strip().splitlines()) == 1
