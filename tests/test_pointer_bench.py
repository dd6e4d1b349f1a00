"""Pointer bench: its judgement of word lines, on a stand-in tile of ideal sources"""

import re
import shutil
import subprocess

import pytest

from conftest import EN_AT, ROOT, first_edge, held, stand_in_subcircuit, wake

DECK = ROOT / "benches" / "pointer.sp"
VDD = 3.3
PERIOD = 20.0
FIRST = first_edge(PERIOD)
RISE_DELAY, FALL_DELAY, RAMP = 0.6, 0.7, 0.12
CLOCK_DELAY, WINDOW_DELAY = 0.3, 0.4

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def expected_words(enabled_edges):
    """Word selected after each edge 1-22 by the count of enabled edges."""
    words, count = {}, 0
    for edge in range(1, 23):
        if edge in enabled_edges:
            count += 1
            words[edge] = count % 16
        else:
            words[edge] = None
    return words


WRITE = expected_words(set(range(1, 22)) - {11})
READ = expected_words(set(range(2, 23)) - {16})


def waveform(selected, word, level=VDD, glitch=None):
    """PWL points in ns of one word line that is high in the cycles where selected names it."""
    points = [(0.0, 0.0)]
    for edge, chosen in sorted(selected.items()):
        if chosen != word:
            continue
        start = FIRST + (edge - 1) * PERIOD
        rise = start + PERIOD / 2 + RISE_DELAY
        fall = start + PERIOD + FALL_DELAY
        points += [(rise - RAMP / 2, 0.0), (rise + RAMP / 2, level), (fall - RAMP / 2, level), (fall + RAMP / 2, 0.0)]
    if glitch:
        at, height = glitch
        points += [(at, 0.0), (at + 0.1, height), (at + 0.3, height), (at + 0.4, 0.0)]
        points.sort()
    return points


def stand_in(write=WRITE, read=READ, drop=None, levels=None, glitches=None):
    """A hub16x8 of ideal sources with the given word-line sequence, held at 0 while EN is low."""
    levels, glitches = levels or {}, glitches or {}
    lines = [stand_in_subcircuit()] + wake(VDD)
    for prefix, selected in (("wwl", write), ("rwl", read)):
        for word in range(16):
            name = f"{prefix}{word}"
            if name == drop:
                continue
            lines += held(name, waveform(selected, word, levels.get(name, VDD), glitches.get(name)))

    # Pointer clocks 0.3 ns after each rising CLK edge, windows 0.4 ns after each fall
    for side in ("w", "r"):
        lines += held(f"clkp{side}", f"pulse(0 {VDD} {FIRST - 0.1 + CLOCK_DELAY}n 0.2n 0.2n 9.8n {PERIOD}n)")
        lines += held(f"win{side}", f"pulse(0 {VDD} {FIRST + PERIOD / 2 - 0.1 + WINDOW_DELAY}n 0.2n 0.2n 9.8n {PERIOD}n)")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def run_bench(tmp_path, **changes):
    text = DECK.read_text().split("\n", 1)
    deck = text[0] + "\n.param vdd=3.3\n.include standin.sp\n" + text[1]
    (tmp_path / "standin.sp").write_text(stand_in(**changes))
    (tmp_path / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    if result.returncode or re.search(r"failed!|Error", log):
        raise RuntimeError("pointer bench did not run cleanly:\n" + log[-2000:])
    figures = dict(re.findall(r"^(\w+) = (\S+)$", log, re.M))
    print({name: figures[name] for name in ("wwl_errors", "rwl_errors") if name in figures})
    return {name: float(value) for name, value in figures.items()}


def test_clean_sequence_has_no_errors_and_the_set_delays(tmp_path):
    figures = run_bench(tmp_path)
    assert figures["wwl_errors"] == 0 and figures["rwl_errors"] == 0

    # Hand check: the stand-in rises 0.6 ns after the falling CLK edge and
    # falls 0.7 ns after the rising edge, with 0.12 ns ramps from 0 to VDD
    assert figures["wwl_rise_delay_ns"] == pytest.approx(RISE_DELAY, abs=0.01)
    assert figures["wwl_fall_delay_ns"] == pytest.approx(FALL_DELAY, abs=0.01)
    assert figures["rwl_rise_delay_ns"] == pytest.approx(RISE_DELAY, abs=0.01)
    assert figures["wwl_rise_ns"] == pytest.approx(0.8 * RAMP, abs=0.005)
    assert figures["rwl_fall_ns"] == pytest.approx(0.8 * RAMP, abs=0.005)
    assert figures["clkp_delay_ns"] == pytest.approx(CLOCK_DELAY, abs=0.01)
    assert figures["window_delay_ns"] == pytest.approx(WINDOW_DELAY, abs=0.01)


def test_step_during_the_wake_leaves_the_figures_alone(tmp_path):
    # Word 5 of each side steps to 0.5 V while VDDP rises, before any edge
    figures = run_bench(tmp_path, glitches={"wwl5": (EN_AT + 2.0, 0.5), "rwl5": (EN_AT + 2.0, 0.5)})
    assert figures["wwl_errors"] == 0 and figures["rwl_errors"] == 0
    assert figures["wwl_rise_ns"] == pytest.approx(0.8 * RAMP, abs=0.005)
    assert figures["wwl_fall_ns"] == pytest.approx(0.8 * RAMP, abs=0.005)
    assert figures["rwl_rise_ns"] == pytest.approx(0.8 * RAMP, abs=0.005)
    assert figures["rwl_fall_delay_ns"] == pytest.approx(FALL_DELAY, abs=0.01)


def test_missed_word_and_wrong_word_are_counted(tmp_path):
    write = dict(WRITE)
    write[7] = None
    read = dict(READ)
    read[8] = (READ[8] + 1) % 16
    figures = run_bench(tmp_path, write=write, read=read)
    assert figures["wwl_errors"] == 1
    assert figures["rwl_errors"] == 2


def test_second_word_high_on_the_other_side_is_counted(tmp_path):
    figures = run_bench(tmp_path, glitches={"rwl9": (FIRST + 2 * PERIOD + 12.0, VDD)})
    assert figures["rwl_errors"] == 1 and figures["wwl_errors"] == 0


@pytest.mark.parametrize("height, errors", [(0.34, 1), (0.32, 0)])
def test_glitch_just_past_and_just_inside_the_low_limit(tmp_path, height, errors):
    # A glitch on word 12 right after the rising edge of cycle 4
    figures = run_bench(tmp_path, glitches={"wwl12": (FIRST + 3 * PERIOD + 0.2, height)})
    assert figures["wwl_errors"] == errors


@pytest.mark.parametrize("level, errors", [(2.96, 1), (2.98, 0)])
def test_selected_level_just_under_and_just_over_the_high_limit(tmp_path, level, errors):
    # Word 8 is selected once, in cycle 8, and stays off the delay measures
    figures = run_bench(tmp_path, levels={"wwl8": level})
    assert figures["wwl_errors"] == errors


def test_missing_word_line_stops_the_bench(tmp_path):
    with pytest.raises(RuntimeError, match="did not run cleanly"):
        run_bench(tmp_path, drop="rwl4")
