"""Wake bench: READY from EN, Q before the first read and the read-back, on a stand-in tile of ideal sources"""

import shutil
import tomllib

import pytest

from conftest import ROOT, pwl, read_columns, run_on_stand_in, run_post, value_at, write_wrdata

DECK = ROOT / "benches" / "wake.sp"
POST = ROOT / "benches" / "wake_post.py"
LIMITS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "hub16x8.limits.toml").read_text())["spec"]}

VDD = 3.3
FIRST, PERIOD = 10.0, 20.0
LAST_EDGE = 38
RAMP, Q_DELAY = 0.2, 0.5
LOAD, INRUSH, INRUSH_AFTER = 100e-6, 3e-3, 4.0
NEVER = 1000.0

# The plan by hand.  EN rises 1 ns after edges 1 and 27 and falls 1 ns after
# edge 17.  READY is due by edge 7 in the cold wake and by edge 33 in the second.
EN_RISES_AFTER, EN_FALLS_AFTER = (1, 27), 17
DEADLINES = (7, 33)
WRITE_EDGES = set(range(8, 13)) | set(range(18, 35))
READ_EDGES = {13, 14, 15, 35, 36}
COLD_DATA = {8: 0x35, 9: 0xCA, 10: 0x71, 11: 0x8E, 12: 0x2B}
SECOND_DATA = {29: 0x69, 30: 0xA5, 31: 0x5A, 32: 0xC3, 33: 0x3C, 34: 0x0F}

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def edge(n):
    return FIRST + (n - 1) * PERIOD


def data_at(n):
    """D at edge n, as the deck drives it."""
    if n in COLD_DATA:
        return COLD_DATA[n]
    if 18 <= n <= 28:
        return 0x96
    return SECOND_DATA.get(n, 0)


def en_rise(wake):
    return edge(EN_RISES_AFTER[wake]) + 1.1


EN_FALL = edge(EN_FALLS_AFTER) + 1.1


def step(points, at, level):
    """Add a ramp of RAMP centred on at to level."""
    points += [(at - RAMP / 2, points[-1][1]), (at + RAMP / 2, level)]


def planned_inputs():
    """EN, WE, RE and D at each edge by hand, as 0/1, 0/1, 0/1 and a byte."""
    low = {1} | set(range(EN_FALLS_AFTER + 1, EN_RISES_AFTER[1] + 1))
    return {n: (int(n not in low), int(n in WRITE_EDGES), int(n in READ_EDGES), data_at(n) if n in WRITE_EDGES else 0)
            for n in range(1, LAST_EDGE + 1)}


class Tile:
    """Ports of a hub16x8 that follows the plan, for the enables and data at each edge.

    READY rises ready_after[wake] ns after EN and falls 0.5 ns after EN falls.
    Reset puts both pointers at word 0, except that with reset_missing
    flip-flop 0 of the write pointer keeps its level, 1 at power-up, and READY
    waits for it.  A pointer moves at an edge where EN is high, its enable is
    high and READY rose more than setup ns before.  Q shows the read word from
    Q_DELAY after the next edge, and 0 after reset and while EN is low.
    """

    def __init__(self, inputs=None, ready_after=(6.5, 2.8), setup=0.0, reset_missing=False):
        inputs = inputs or planned_inputs()
        self.memory = {word: 0 for word in range(16)}
        self.ready = [(0.0, 0.0)]
        self.q = [(0.0, 0, None)]
        self.writes, self.reads = {}, {}
        flipflop_0 = 1
        for wake, after in enumerate(ready_after):
            enabled = en_rise(wake)
            write_pointer = read_pointer = 0
            if not reset_missing:
                flipflop_0 = 1
            risen = enabled + after if after is not None and flipflop_0 else None
            if risen is not None:
                step(self.ready, risen, VDD)
            self.q.append((enabled, 0, None))

            # Pointers and Q from this wake's EN to its end
            last = EN_FALLS_AFTER if wake == 0 else LAST_EDGE
            for n in range(EN_RISES_AFTER[wake] + 1, last + 1):
                en, we, re_, data = inputs[n]
                if not en or risen is None or risen > edge(n) - setup:
                    continue
                if we:
                    write_pointer = (write_pointer + 1) % 16
                    flipflop_0 = int(write_pointer == 0)
                    self.memory[write_pointer] = data
                    self.writes[n] = write_pointer
                if re_:
                    read_pointer = (read_pointer + 1) % 16
                    self.reads[n] = read_pointer
                    self.q.append((edge(n + 1) + Q_DELAY, self.memory[read_pointer], n))
            if wake == 0:
                step(self.ready, EN_FALL + 0.5, 0.0)
                self.q.append((EN_FALL + 0.5, 0, None))

    def waves(self, swaps=None, glitches=(), bursts=(), ready=None):
        """PWL points in ns and V, and A for the supply current, of the clock, EN and the ports.

        swaps shows another byte for a read edge, glitches adds (start, stop,
        bit) with that bit high, bursts adds (start ns, width ns, amperes) to the
        supply current, and ready replaces READY's points.
        """
        swaps = swaps or {}
        waves = {"clk": [(0.0, 0.0)], "vdd": [(0.0, 0.0), (10.0, VDD)]}
        for n in range(1, LAST_EDGE + 1):
            start = edge(n)
            waves["clk"] += [(start - 0.1, 0.0), (start + 0.1, VDD), (start + 9.9, VDD), (start + 10.1, 0.0)]
        waves["en"] = [(0.0, 0.0)]
        for at, level in ((en_rise(0), VDD), (EN_FALL, 0.0), (en_rise(1), VDD)):
            step(waves["en"], at, level)
        waves["ready"] = ready or self.ready

        # Q bits from the shown bytes, with the glitches over them
        shown = [(at, swaps.get(read, value)) for at, value, read in self.q]

        def level(bit, at):
            return [value for moment, value in shown if moment <= at][-1] >> bit & 1

        for bit in range(8):
            events = [(at, value >> bit & 1) for at, value in shown[1:]]
            for start, stop, glitch in glitches:
                if glitch == bit:
                    events = [event for event in events if not start <= event[0] <= stop]
                    events += [(start, 1), (stop, level(bit, stop))]
            points = [(0.0, 0.0)]
            for at, high in sorted(events):
                step(points, at, VDD * high)
            waves[f"q{bit}"] = points

        # Supply current: a load and the inrush after EN's first rise
        current = [(0.0, LOAD)]
        peaks = [(en_rise(0) + INRUSH_AFTER - 1.0, 2.0, INRUSH)] + list(bursts)
        for start, width, amperes in sorted(peaks):
            current += [(start, LOAD), (start + width / 2, LOAD + amperes), (start + width, LOAD)]
        waves["load"] = current
        return waves


def write_table(folder, waves, stop=None, drop=None, garble=None):
    """A wake.txt as wrdata writes it, at every breakpoint of the waveforms."""
    columns = dict(waves)
    columns["vdd#branch"] = [(time, -amperes) for time, amperes in columns.pop("load")]
    columns = {name: points for name, points in columns.items() if name != drop}
    write_wrdata(folder / "wake.txt", columns, stop or edge(LAST_EDGE) + 1.0, garble, ("e", "E+"))


def post_on(tmp_path, tile=None, stop=None, drop=None, garble=None, **changes):
    write_table(tmp_path, (tile or Tile()).waves(**changes), stop, drop, garble)
    return run_post(POST, tmp_path)


def stand_in(waves):
    """A hub16x8 of ideal sources: READY and Q play the given waveforms and the load draws from VDD."""
    lines = [".subckt hub16x8 CLK WE RE EN " + " ".join(f"D{b}" for b in range(8)) + " "
             + " ".join(f"Q{b}" for b in range(8)) + " READY VDD VSS"]
    lines += [f"Vq{b} Q{b} VSS pwl({pwl(waves[f'q{b}'])})" for b in range(8)]
    lines.append(f"Vready READY VSS pwl({pwl(waves['ready'])})")
    lines.append(f"Iload VDD VSS pwl({pwl(waves['load'])})")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def run_bench(folder, tile):
    run_on_stand_in(DECK, folder, stand_in(tile.waves()), VDD)
    return run_post(POST, folder)


# Simulated runs

@needs_ngspice
def test_clean_run_gives_the_later_wake_and_the_inrush(tmp_path):
    result, figures = run_bench(tmp_path, Tile(ready_after=(6.5, 2.8)))
    assert result.returncode == 0
    assert figures["ready_ns"] == pytest.approx(6.5, abs=0.01)
    assert figures["inrush_ma"] == pytest.approx((LOAD + INRUSH) * 1e3, rel=1e-3)
    assert "read back 0x35 0xCA 0x71" in result.stdout and "read back 0x96 0x69" in result.stdout


@needs_ngspice
def test_deck_drives_the_planned_wakes_one_ns_after_each_edge(tmp_path):
    run_bench(tmp_path, Tile())
    columns = read_columns(tmp_path / "wake.txt")
    times = [time * 1e9 for time in columns["time"]]

    def inputs(at):
        def high(name):
            return value_at(list(zip(times, columns[name])), at) > VDD / 2
        return int(high("en")), int(high("we")), int(high("re")), sum(high(f"d{b}") << b for b in range(8))

    # EN is half-way through each of its three changes 1.1 ns after its edge
    assert max(times) == pytest.approx(edge(LAST_EDGE) + 1.0, rel=1e-6)
    for at in (en_rise(0), EN_FALL, en_rise(1)):
        assert value_at(list(zip(times, columns["en"])), at) == pytest.approx(VDD / 2, abs=0.01)
    assert en_rise(1) - EN_FALL == pytest.approx(200.0)

    # Each edge sees its inputs, which hold 0.9 ns on and have moved by 1.3 ns
    applied = {}
    for n in range(1, LAST_EDGE + 1):
        at = edge(n)
        assert value_at(list(zip(times, columns["clk"])), at) == pytest.approx(VDD / 2, abs=0.01)
        applied[n] = inputs(at)
        assert inputs(at + 0.9) == applied[n]
        if n < LAST_EDGE:
            assert inputs(at + 1.3) == inputs(edge(n + 1))
    planned = planned_inputs()
    print("EN, WE, RE, D at each edge:", applied)
    assert {n: values[:3] for n, values in applied.items()} == {n: values[:3] for n, values in planned.items()}
    assert all(applied[n][3] == planned[n][3] for n in WRITE_EDGES)

    # Replay the applied inputs: each wake writes from word 1 and reads it back
    tile = Tile(applied)
    print(f"writes {tile.writes}, reads {tile.reads}")
    assert tile.writes == {8: 1, 9: 2, 10: 3, 11: 4, 12: 5} | {n: n - 27 for n in range(28, 35)}
    assert tile.reads == {13: 1, 14: 2, 15: 3, 35: 1, 36: 2}
    assert [value for _, value, read in tile.q if read] == [0x35, 0xCA, 0x71, 0x96, 0x69]


@needs_ngspice
def test_missing_pointer_reset_never_readies_the_second_wake(tmp_path):
    # Flip-flop 0 of the write pointer powers up at 1 and is never set again
    result, figures = run_bench(tmp_path, Tile(reset_missing=True))
    assert result.returncode == 0
    assert figures["ready_ns"] == NEVER
    assert "cold wake: EN at 11.100 ns, READY 6.500 ns after EN" in result.stdout
    assert "second wake: EN at 531.100 ns, never ready; READY not high by edge 33" in result.stdout


# Post script on synthetic data

def test_post_gives_the_hand_figures(tmp_path):
    result, figures = post_on(tmp_path)
    assert result.returncode == 0
    assert figures == pytest.approx({"ready_ns": 6.5, "inrush_ma": (LOAD + INRUSH) * 1e3}, rel=1e-4)


@pytest.mark.parametrize("wake, offset, ready_ns", [
    (0, -0.05, edge(7) - 0.05 - en_rise(0)), (0, 0.05, NEVER),
    (1, -0.05, edge(33) - 0.05 - en_rise(1)), (1, 0.05, NEVER),
], ids=["cold_at_edge_7", "cold_one_step_late", "second_at_edge_33", "second_one_step_late"])
def test_ready_just_inside_and_just_past_the_allowed_cycles(tmp_path, wake, offset, ready_ns):
    deadline = edge(DEADLINES[wake]) + offset
    after = [2.0, 2.0]
    after[wake] = deadline - en_rise(wake)
    result, figures = post_on(tmp_path, Tile(ready_after=after))
    assert result.returncode == 0
    assert figures["ready_ns"] == pytest.approx(ready_ns, abs=1e-3)


@pytest.mark.parametrize("after, passes", [(100.1, False), (99.9, True)])
def test_ready_just_past_and_just_inside_the_row_limit(tmp_path, after, passes):
    limit = LIMITS["wake_ready"]["max"]
    assert limit == 100
    _, figures = post_on(tmp_path, Tile(ready_after=(3.0, after)))
    assert figures["ready_ns"] == pytest.approx(after, abs=1e-3)
    assert (figures["ready_ns"] <= limit) == passes


@pytest.mark.parametrize("after", [(8.0, 3.0), (3.0, 8.0)], ids=["cold_later", "second_later"])
def test_later_wake_is_picked_in_either_order(tmp_path, after):
    _, figures = post_on(tmp_path, Tile(ready_after=after))
    assert figures["ready_ns"] == pytest.approx(8.0, abs=1e-3)


@pytest.mark.parametrize("setup", [0.0, 1.0], ids=["taken_at_the_edge", "taken_at_the_next_edge"])
def test_ready_close_before_an_edge_is_read_back_either_way(tmp_path, setup):
    # READY 0.4 ns before edge 29: the tile may start writing at edge 29 or 30
    after = edge(29) - 0.4 - en_rise(1)
    tile = Tile(ready_after=(3.0, after), setup=setup)
    result, figures = post_on(tmp_path, tile)
    started = min(n for n in tile.writes if n > EN_FALLS_AFTER)
    assert started == (29 if setup == 0 else 30) and tile.writes[started] == 1
    assert figures["ready_ns"] == pytest.approx(after, abs=1e-3)
    shown = (0x69, 0xA5) if setup == 0 else (0xA5, 0x5A)
    assert f"read back 0x{shown[0]:02X} 0x{shown[1]:02X}" in result.stdout


@pytest.mark.parametrize("read_edge, value", [(14, 0xCB), (15, 0x35), (35, 0x35), (36, 0x96)],
                         ids=["cold_one_bit", "cold_other_word", "second_old_word", "second_repeated"])
def test_wrong_read_back_counts_as_never_ready(tmp_path, read_edge, value):
    result, figures = post_on(tmp_path, swaps={read_edge: value})
    assert result.returncode == 0
    assert figures["ready_ns"] == NEVER
    assert "never ready; read back" in result.stdout


def test_read_back_at_a_middle_level_counts_as_never_ready(tmp_path):
    tile = Tile()
    waves = tile.waves()
    read = edge(36) + Q_DELAY
    waves["q0"] = [point for point in waves["q0"] if point[0] < read] + [(read + 0.1, 0.5 * VDD)]
    write_table(tmp_path, waves)
    _, figures = run_post(POST, tmp_path)
    assert figures["ready_ns"] == NEVER


@pytest.mark.parametrize("glitch, ready_ns", [
    ((edge(5) - 2.0, edge(5) + 2.0, 3), NEVER),
    ((edge(14) - 0.6 - RAMP, edge(14) + 1.0, 0), NEVER),
    ((edge(14) - 0.4 + RAMP, edge(14) + 1.0, 0), 6.5),
    ((edge(30) - 1.0, edge(30) + 1.0, 7), NEVER),
    ((en_rise(0) + 1.0, en_rise(0) + 5.0, 2), 6.5),
], ids=["cold_idle_edge", "just_before_the_edge_after_the_first_read", "just_after_that_sample",
        "second_idle_edge", "before_ready"])
def test_q_one_before_the_first_read_counts_as_never_ready(tmp_path, glitch, ready_ns):
    # The first read is at edge 13, so edge 14 is the last one checked
    result, figures = post_on(tmp_path, glitches=[glitch])
    assert figures["ready_ns"] == pytest.approx(ready_ns, abs=1e-3)
    if ready_ns == NEVER:
        assert "before the first read" in result.stdout


def test_ready_not_cleared_while_en_is_low_counts_as_never_ready(tmp_path):
    stuck = [(0.0, 0.0), (en_rise(0) + 6.4, 0.0), (en_rise(0) + 6.6, VDD)]
    result, figures = post_on(tmp_path, ready=stuck)
    assert figures["ready_ns"] == NEVER
    assert "READY is already high when EN rises" in result.stdout


def test_ready_falling_again_counts_as_never_ready(tmp_path):
    tile = Tile()
    dropped = tile.ready + [(edge(31) - 0.1, VDD), (edge(31) + 0.1, 0.0)]
    result, figures = post_on(tmp_path, tile, ready=dropped)
    assert figures["ready_ns"] == NEVER
    assert "READY falls again" in result.stdout


@pytest.mark.parametrize("bursts, inrush", [
    ([(en_rise(0) + 8.0, 2.0, 5e-3)], 5e-3),
    ([(en_rise(0) + 0.5, 1.0, 4e-3)], 4e-3),
    ([(en_rise(0) + 8.0, 2.0, 2e-3)], INRUSH),
    ([(edge(2) + 0.5, 1.0, 9e-3), (5.0, 1.0, 9e-3)], INRUSH),
], ids=["larger_after", "larger_before", "smaller_after", "outside_the_wake"])
def test_inrush_is_the_greatest_current_of_the_cold_wake(tmp_path, bursts, inrush):
    # The inrush of 3 mA peaks 4 ns after EN.  Peaks during the ramp or after
    # edge 2 are left out.
    _, figures = post_on(tmp_path, bursts=bursts)
    assert figures["inrush_ma"] == pytest.approx((LOAD + inrush) * 1e3, rel=1e-4)


@pytest.mark.parametrize("case, message", [
    ({"drop": "ready"}, "no column ready"),
    ({"drop": "en"}, "no column en"),
    ({"drop": "q5"}, "no column q5"),
    ({"drop": "vdd#branch"}, "no column vdd#branch"),
    ({"garble": 90}, "line 91 is not all numbers"),
    ({"stop": edge(30) + 5}, "only 30 rising CLK edges"),
], ids=["missing_ready", "missing_en", "missing_q", "missing_supply_current", "garbled_line", "too_few_cycles"])
def test_post_fails_where_a_figure_cannot_be_computed(tmp_path, case, message):
    result, figures = post_on(tmp_path, **case)
    assert result.returncode != 0 and not figures
    assert message in result.stderr and len(result.stderr.strip().splitlines()) == 1


@pytest.mark.parametrize("enable, message", [
    ([(0.0, 0.0), (en_rise(0) - 0.1, 0.0), (en_rise(0) + 0.1, VDD)], "EN does not fall"),
    ([(0.0, 0.0), (en_rise(0) - 0.1, 0.0), (en_rise(0) + 0.1, VDD), (EN_FALL - 0.1, VDD), (EN_FALL + 0.1, 0.0)],
     "EN does not rise"),
    ([(0.0, 0.0), (edge(2) + 0.9, 0.0), (edge(2) + 1.1, VDD), (EN_FALL - 0.1, VDD), (EN_FALL + 0.1, 0.0),
      (en_rise(1) - 0.1, 0.0), (en_rise(1) + 0.1, VDD)], "EN rises at 31.000 ns, not between edges 1 and 2"),
], ids=["never_falls", "never_rises_again", "rises_a_cycle_late"])
def test_post_fails_on_an_en_that_is_not_the_deck_s(tmp_path, enable, message):
    tile = Tile()
    waves = tile.waves()
    waves["en"] = enable
    write_table(tmp_path, waves)
    result, figures = run_post(POST, tmp_path)
    assert result.returncode != 0 and not figures
    assert message in result.stderr


def test_post_fails_without_its_data_file(tmp_path):
    result, figures = run_post(POST, tmp_path)
    assert result.returncode != 0 and not figures
    assert "wake.txt is missing" in result.stderr
