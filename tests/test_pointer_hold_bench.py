"""Pointer hold bench: its judgement of a clock stop, and its post script, on a stand-in tile of ideal sources"""

import re
import subprocess

import pytest

from conftest import ROOT, first_edge, held, run_post, stand_in_subcircuit, wake

DECK = ROOT / "benches" / "pointer_hold.sp"
POST = ROOT / "benches" / "pointer_hold_post.py"
VDD = 3.63
PERIOD = 20.0
FIRST = first_edge(PERIOD)
STOP = FIRST + 3.5 * PERIOD
RESUME = STOP + 100e3

# Words selected in the cycles after the stop, and before it
AFTER = {"wwl": [4, 5, 6], "rwl": [3, 4, 5]}
BEFORE = {"wwl": [1, 2, 3], "rwl": [1, 2]}


def pulses(starts, level=VDD):
    points = [(0.0, 0.0)]
    for start in starts:
        points += [(start + 10.5, 0.0), (start + 10.6, level), (start + 20.5, level), (start + 20.6, 0.0)]
    return " ".join(f"{time:.3f}n {value:.3f}" for time, value in points)


def stand_in(after=AFTER, stray=None, kept=None):
    kept = kept or {}
    lines = [".subckt stand_ff params: level_qb=0 level_y1=0 level_y2=0",
             "Vqb qb 0 {level_qb}", "Vy1 y1 0 {level_y1}", "Vy2 y2 0 {level_y2}", ".ends",
             stand_in_subcircuit()] + wake(VDD)
    for prefix in ("wwl", "rwl"):
        for word in range(16):
            starts = [FIRST + PERIOD * n for n, w in enumerate(BEFORE[prefix]) if w == word]
            starts += [RESUME + 20.0 * n for n, w in enumerate(after[prefix]) if w == word]
            wave = pulses(starts)
            if stray == f"{prefix}{word}":
                wave += f" {STOP + 50e3:.3f}n 0 {STOP + 50e3 + 1:.3f}n {VDD} {STOP + 50e3 + 2:.3f}n {VDD} {STOP + 50e3 + 3:.3f}n 0"
            lines += held(f"{prefix}{word}", f"pwl({wave})")
    lines += held("pw3", f"{kept.get('q3', VDD)}")
    lines += held("pw4", f"{kept.get('q4', 0)}")
    lines.append(f"Xffw3 stand_ff level_qb={kept.get('qb3', 0)} level_y1={kept.get('y1_3', VDD)}")
    lines.append(f"Xffw4 stand_ff level_qb={kept.get('qb4', VDD)} level_y2={kept.get('y2_4', 0)}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def run_bench(tmp_path, **changes):
    title, body = DECK.read_text().split("\n", 1)
    (tmp_path / "standin.sp").write_text(stand_in(**changes))
    (tmp_path / "run.sp").write_text(f"{title}\n.param vdd={VDD}\n.include standin.sp\n{body}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    if result.returncode or re.search(r"failed!|Error", log):
        raise RuntimeError("pointer hold bench did not run cleanly:\n" + log[-2000:])
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M)}

    # Take the kept levels from the post script, as signoff does
    post, kept = run_post(POST, tmp_path)
    if post.returncode:
        raise RuntimeError("pointer hold post script failed: " + post.stderr)
    figures |= kept
    print({name: figures.get(name) for name in ("hold_errors", "kept_high_min_v", "kept_low_max_v")})
    return figures


def test_clean_hold_has_no_errors(tmp_path):
    figures = run_bench(tmp_path)
    assert figures["hold_errors"] == 0
    assert figures["kept_high_min_v"] == pytest.approx(VDD, abs=0.01)
    assert figures["kept_low_max_v"] == pytest.approx(0, abs=0.01)


def test_word_line_during_the_stop_is_an_error(tmp_path):
    assert run_bench(tmp_path, stray="rwl9")["hold_errors"] == 1


def test_pointer_that_did_not_advance_after_the_stop_is_counted(tmp_path):
    after = {"wwl": [4, 4, 5], "rwl": [3, 4, 5]}
    assert run_bench(tmp_path, after=after)["hold_errors"] >= 2


@pytest.mark.parametrize("kept, high, low", [
    ({"q3": 3.5, "y1_3": 3.4, "qb4": 3.6, "q4": 0.1, "y2_4": 0.3, "qb3": 0.2}, 3.4, 0.3),
    ({"q3": 3.6, "y1_3": 3.5, "qb4": 3.3, "q4": 0.4, "y2_4": 0.1, "qb3": 0.2}, 3.3, 0.4),
    ({"q3": 3.2, "y1_3": 3.5, "qb4": 3.6, "q4": 0.1, "y2_4": 0.2, "qb3": 0.5}, 3.2, 0.5),
])
def test_kept_levels_pick_the_worst_node(tmp_path, kept, high, low):
    figures = run_bench(tmp_path, kept=kept)
    assert figures["kept_high_min_v"] == pytest.approx(high, abs=0.001)
    assert figures["kept_low_max_v"] == pytest.approx(low, abs=0.001)
