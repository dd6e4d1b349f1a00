"""Pattern bench: bit errors and energy on the Q ports, on a stand-in tile of ideal sources"""

import importlib.util
import shutil

import pytest

from conftest import ROOT, pwl, read_columns, run_on_stand_in, run_post, value_at, write_wrdata

DECK = ROOT / "benches" / "pattern.sp"
POST = ROOT / "benches" / "pattern_post.py"

spec = importlib.util.spec_from_file_location("make_pattern", ROOT / "benches" / "make_pattern.py")
make_pattern = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_pattern)
WORDS = make_pattern.WORDS

VDD = 3.3
FIRST, PERIOD = 40.0, 20.0
Q_DELAY, RAMP = 0.3, 0.2
LOAD = 100e-6

# Edges of the writes and reads by hand, numbered from 1, with their words
BURST = [*range(2, 16), 0]
WRITE_EDGES = {1: 1} | {3 + index: word for index, word in enumerate(BURST)}
READ_EDGES = {18: 1} | {20 + index: word for index, word in enumerate(BURST)}
LAST_EDGE = 36

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def edge(n, period):
    return FIRST + (n - 1) * period


def energy_pj(current, period):
    """Energy per word of a constant current drawn from edge 1 to edge 36."""
    return VDD * current * (edge(LAST_EDGE, period) - edge(1, period)) * 1e-9 / 16 * 1e12


def waveforms(period=PERIOD, levels=None, swaps=None, late=False, load=LOAD, bursts=()):
    """PWL points in ns and V (A for the supply current) of the clock, supply and Q ports.

    Q shows a read's word from Q_DELAY after the next edge to Q_DELAY after the
    one after, and half the supply outside those windows.  levels sets the level
    of a (read edge, bit) as a fraction of the supply, swaps returns another
    word at a read edge, late shows every word one cycle late, and bursts adds
    (start ns, width ns, amperes) to the load.
    """
    levels, swaps = levels or {}, swaps or {}
    waves = {"clk": [(0.0, 0.0)], "vdd": [(0.0, 0.0), (10.0, VDD)]}
    for n in range(1, LAST_EDGE + 1):
        start = edge(n, period)
        waves["clk"] += [(start - 0.1, 0.0), (start + 0.1, VDD), (start + period / 2 - 0.1, VDD), (start + period / 2 + 0.1, 0.0)]

    # Supply current as drawn by the load
    current = [(0.0, load)]
    for start, width, amperes in bursts:
        current += [(start, load), (start + 0.1, load + amperes), (start + width - 0.1, load + amperes), (start + width, load)]
    waves["load"] = current

    for bit in range(8):
        points = [(0.0, VDD / 2)]
        for number, word in READ_EDGES.items():
            shown = WORDS[swaps.get(number, word)]
            level = levels.get((number, bit), shown >> bit & 1) * VDD
            opens = edge(number + 1 + late, period) + Q_DELAY
            closes = edge(number + 2 + late, period) + Q_DELAY
            if points[-1][0] < opens:
                points += [(opens, points[-1][1])]
            points += [(opens + RAMP, level), (closes, level), (closes + RAMP, VDD / 2)]
        waves[f"q{bit}"] = points
    return waves


def stand_in(waves):
    """A hub16x8 of ideal sources: Q plays the given waveforms and the load draws from VDD."""
    lines = [".subckt hub16x8 CLK WE RE RST " + " ".join(f"D{b}" for b in range(8)) + " "
             + " ".join(f"Q{b}" for b in range(8)) + " VDD VSS"]
    lines += [f"Vq{b} Q{b} VSS pwl({pwl(waves[f'q{b}'])})" for b in range(8)]
    lines.append(f"Iload VDD VSS pwl({pwl(waves['load'])})")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def write_table(folder, waves, period=PERIOD, stop=None, drop=None, garble=None):
    """A pattern.txt as wrdata writes it, at every breakpoint of the waveforms."""
    columns = dict(waves)
    columns["vdd#branch"] = [(time, -amperes) for time, amperes in columns.pop("load")]
    columns = {name: points for name, points in columns.items() if name != drop}
    write_wrdata(folder / "pattern.txt", columns, stop or edge(LAST_EDGE, period) + period / 2, garble, ("e", "E+"))


def run_bench(folder, waves, period_ns=None):
    """Run the deck as signoff lays it out, with the row's parameters appended, then the post script."""
    run_on_stand_in(DECK, folder, stand_in(waves), VDD, period_ns)
    return run_post(POST, folder)


def applied(columns, at_ns):
    """WE, RE and the D byte at the moment at_ns, as 0/1, 0/1 and an integer."""
    times = [time * 1e9 for time in columns["time"]]

    def high(name):
        return value_at(list(zip(times, columns[name])), at_ns) > VDD / 2

    return int(high("we")), int(high("re")), sum(high(f"d{b}") << b for b in range(8))


def check_stimulus(columns, period):
    """Replay the applied enables and data through two ring pointers that reset to word 0."""
    times = [time * 1e9 for time in columns["time"]]
    written, writes, reads = {}, {}, {}
    write_pointer = read_pointer = 0
    for n in range(1, LAST_EDGE + 1):
        at = edge(n, period)
        assert value_at(list(zip(times, columns["clk"])), at) == pytest.approx(VDD / 2, abs=0.01)
        we, re_, data = applied(columns, at)

        # Inputs hold 0.9 ns past the edge and have moved to the next edge's by 1.3 ns
        assert applied(columns, at + 0.9) == (we, re_, data)
        if n < LAST_EDGE:
            assert applied(columns, at + 1.3) == applied(columns, edge(n + 1, period))
        if we:
            write_pointer = (write_pointer + 1) % 16
            written[write_pointer], writes[n] = data, write_pointer
        if re_:
            read_pointer = (read_pointer + 1) % 16
            reads[n] = read_pointer
    return written, writes, reads


# The pattern table and the generated deck

def test_generated_deck_is_up_to_date():
    text = DECK.read_text()
    assert text.splitlines()[1].startswith("* Generated by python3 benches/make_pattern.py")
    assert text == make_pattern.deck(), "run python3 benches/make_pattern.py"


def test_table_follows_the_plan():
    writes = {n: write for n, (write, _) in enumerate(make_pattern.CYCLES, start=1) if write is not None}
    reads = dict(make_pattern.reads())
    print(f"writes at edges {sorted(writes)}, reads at edges {sorted(reads)}")
    assert writes == WRITE_EDGES and reads == READ_EDGES
    assert len(make_pattern.CYCLES) == LAST_EDGE

    # One isolated write and one isolated read: no access of their kind on either side
    assert make_pattern.CYCLES[1] == (None, None)
    assert make_pattern.CYCLES[16][1] is None and make_pattern.CYCLES[18] == (None, None)

    # Lone 1s in the corner words, and a mix in bits 1-6 of the others
    assert WORDS[0] == 0x01 and WORDS[15] == 0x80
    others = [WORDS[word] for word in range(1, 15)]
    assert all(data & 0x81 == 0 for data in others)
    for bit in range(1, 7):
        assert 3 <= sum(data >> bit & 1 for data in others) <= 11
    assert len(set(others)) == 14


# Simulated runs

@needs_ngspice
def test_clean_run_has_no_errors_and_the_hand_energy(tmp_path):
    # 3.3 V times 100 uA over 35 cycles of 20 ns, shared by 16 words
    assert energy_pj(LOAD, PERIOD) == pytest.approx(14.4375)
    result, figures = run_bench(tmp_path, waveforms())
    assert result.returncode == 0
    assert figures["bit_errors"] == 0
    assert figures["energy_pj"] == pytest.approx(energy_pj(LOAD, PERIOD), rel=2e-3)


@needs_ngspice
def test_deck_applies_the_pattern_one_ns_after_each_edge(tmp_path):
    run_bench(tmp_path, waveforms())
    written, writes, reads = check_stimulus(read_columns(tmp_path / "pattern.txt"), PERIOD)
    print(f"words written {list(writes.values())}, words read {list(reads.values())}")
    assert writes == WRITE_EDGES and reads == READ_EDGES
    assert written == WORDS


@needs_ngspice
def test_period_appended_after_the_deck_halves_the_timing(tmp_path):
    result, figures = run_bench(tmp_path, waveforms(period=10.0), period_ns=10)
    assert result.returncode == 0
    assert figures["bit_errors"] == 0
    assert figures["energy_pj"] == pytest.approx(energy_pj(LOAD, 10.0), rel=2e-3)
    assert figures["energy_pj"] == pytest.approx(energy_pj(LOAD, PERIOD) / 2, rel=2e-3)

    columns = read_columns(tmp_path / "pattern.txt")
    assert max(columns["time"]) == pytest.approx((edge(LAST_EDGE, 10.0) + 1.0) * 1e-9, rel=1e-6)
    written, writes, reads = check_stimulus(columns, 10.0)
    assert writes == WRITE_EDGES and reads == READ_EDGES and written == WORDS


# Post script on synthetic data

def post_on(tmp_path, **changes):
    table = {key: changes.pop(key) for key in ("stop", "drop", "garble") if key in changes}
    write_table(tmp_path, waveforms(**changes), period=changes.get("period", PERIOD), **table)
    return run_post(POST, tmp_path)


def test_post_gives_the_hand_figures(tmp_path):
    result, figures = post_on(tmp_path)
    assert result.returncode == 0
    assert figures == pytest.approx({"bit_errors": 0, "energy_pj": energy_pj(LOAD, PERIOD)}, rel=1e-4)


@pytest.mark.parametrize("bit, level, errors", [(1, 0.79, 1), (1, 0.81, 0), (0, 0.21, 1), (0, 0.19, 0)],
                         ids=["one_just_low", "one_just_high_enough", "zero_just_high", "zero_just_low_enough"])
def test_q_level_just_past_and_just_inside_its_threshold(tmp_path, bit, level, errors):
    # Word 5 (0x7E), read at edge 23, has a 1 in bit 1 and a 0 in bit 0
    _, figures = post_on(tmp_path, levels={(23, bit): level})
    assert figures["bit_errors"] == errors


def test_one_wrong_bit_is_one_error(tmp_path):
    # Bit 7 of word 15 (0x80), read at edge 33, comes back 0
    _, figures = post_on(tmp_path, levels={(33, 7): 0})
    assert figures["bit_errors"] == 1


@pytest.mark.parametrize("edge_number, shown, errors", [(34, 15, 2), (24, 5, 6)],
                         ids=["word_0_as_word_15", "word_6_as_word_5"])
def test_one_wrong_word_counts_each_differing_bit(tmp_path, edge_number, shown, errors):
    assert bin(WORDS[READ_EDGES[edge_number]] ^ WORDS[shown]).count("1") == errors
    _, figures = post_on(tmp_path, swaps={edge_number: shown})
    assert figures["bit_errors"] == errors


def test_data_one_cycle_late_is_counted_read_by_read(tmp_path):
    # Each sample then falls on half the supply after an idle edge, or on the
    # word of the read before it within the burst
    _, figures = post_on(tmp_path, late=True)
    within_burst = sum(bin(WORDS[before] ^ WORDS[after]).count("1") for before, after in zip(BURST, BURST[1:]))
    assert figures["bit_errors"] == 8 + 8 + within_burst


@pytest.mark.parametrize("start, counted", [(20.0, False), (edge(LAST_EDGE, PERIOD) + 1.0, False), (edge(10, PERIOD) + 3.0, True)],
                         ids=["during_reset", "after_the_last_sample", "inside_the_pattern"])
def test_energy_counts_only_the_pattern_window(tmp_path, start, counted):
    # A 1 mA burst of 2 ns, flat for 1.8 ns with 0.1 ns ramps, carries 1.9 pC
    _, figures = post_on(tmp_path, bursts=[(start, 2.0, 1e-3)])
    extra = VDD * 1e-3 * 1.9e-9 / 16 * 1e12 if counted else 0.0
    assert figures["energy_pj"] == pytest.approx(energy_pj(LOAD, PERIOD) + extra, rel=1e-4)


@pytest.mark.parametrize("case, message", [
    ({"drop": "q3"}, "no column q3"),
    ({"drop": "vdd#branch"}, "no column vdd#branch"),
    ({"garble": 57}, "line 58 is not all numbers"),
    ({"stop": edge(30, PERIOD) + 5}, "only 30 rising CLK edges"),
], ids=["missing_q", "missing_supply_current", "garbled_line", "too_few_cycles"])
def test_post_fails_where_a_figure_cannot_be_computed(tmp_path, case, message):
    result, figures = post_on(tmp_path, **case)
    assert result.returncode != 0 and not figures
    assert message in result.stderr and len(result.stderr.strip().splitlines()) == 1


def test_post_fails_without_its_data_file(tmp_path):
    result, figures = run_post(POST, tmp_path)
    assert result.returncode != 0 and not figures
    assert "pattern.txt is missing" in result.stderr
