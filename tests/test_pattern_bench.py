"""Pattern bench: bit errors and energy on the Q ports, on a stand-in tile of ideal sources"""

import shutil
import subprocess
import sys
from dataclasses import dataclass

import pytest

from argsizer.tile import compile_tile
from conftest import (EN_AT, HAND_SIZES, ROOT, WAKE, first_edge, held, pwl, read_columns, run_on_stand_in, run_post,
                      stand_in_subcircuit, value_at, wake, write_wrdata)

sys.path.insert(0, str(ROOT / "benches"))
import make_pattern  # noqa: E402

DECK = ROOT / "benches" / "pattern.sp"
POST = ROOT / "benches" / "pattern_post.py"
GENERATOR = ROOT / "benches" / "make_pattern.py"
WORDS = make_pattern.HUB16X8.data

VDD = 3.3
PERIOD = 20.0
Q_DELAY, RAMP = 0.3, 0.2
LOAD = 100e-6


@dataclass(frozen=True)
class Hand:
    """A tile's pattern by hand: its data and the edges, numbered from 1, of its writes and reads."""

    tile: str
    data: dict
    writes: dict
    reads: dict
    last_edge: int

    @property
    def words(self):
        return len(self.data)


# Edges of the writes and reads by hand, numbered from 1, with their words
BURST = [*range(2, 16), 0]
WRITE_EDGES = {1: 1} | {3 + index: word for index, word in enumerate(BURST)}
READ_EDGES = {18: 1} | {20 + index: word for index, word in enumerate(BURST)}
LAST_EDGE = 36
HUB16X8 = Hand("hub16x8", WORDS, WRITE_EDGES, READ_EDGES, LAST_EDGE)

# hub8x8: words 1-6 take the data of hub16x8's words 1-6, and word 7 the lone 1 in bit 7
HUB8X8 = Hand("hub8x8", {0: 0x01, 1: 0x2A, 2: 0x54, 3: 0x66, 4: 0x18, 5: 0x7E, 6: 0x00, 7: 0x80},
              {1: 1, 3: 2, 4: 3, 5: 4, 6: 5, 7: 6, 8: 7, 9: 0},
              {10: 1, 12: 2, 13: 3, 14: 4, 15: 5, 16: 6, 17: 7, 18: 0}, 20)
HANDS = {16: HUB16X8, 8: HUB8X8}

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def edge(n, period):
    return first_edge(period) + (n - 1) * period


def energy_pj(current, period, hand=HUB16X8):
    """Energy per word of a constant current drawn from edge 1 to the last edge."""
    return VDD * current * (edge(hand.last_edge, period) - edge(1, period)) * 1e-9 / hand.words * 1e12


def waveforms(period=PERIOD, levels=None, swaps=None, late=False, load=LOAD, bursts=(), hand=HUB16X8):
    """PWL points in ns and V (A for the supply current) of the clock, supply and Q ports.

    Q shows a read's word from Q_DELAY after the next edge to Q_DELAY after the
    one after, and half the supply outside those windows.  levels sets the level
    of a (read edge, bit) as a fraction of the supply, swaps returns another
    word at a read edge, late shows every word one cycle late, and bursts adds
    (start ns, width ns, amperes) to the load.
    """
    levels, swaps = levels or {}, swaps or {}
    waves = {"clk": [(0.0, 0.0)], "vdd": [(0.0, 0.0), (10.0, VDD)]}
    for n in range(1, hand.last_edge + 1):
        start = edge(n, period)
        waves["clk"] += [(start - 0.1, 0.0), (start + 0.1, VDD), (start + period / 2 - 0.1, VDD), (start + period / 2 + 0.1, 0.0)]

    # Supply current as drawn by the load
    current = [(0.0, load)]
    for start, width, amperes in bursts:
        current += [(start, load), (start + 0.1, load + amperes), (start + width - 0.1, load + amperes), (start + width, load)]
    waves["load"] = current

    for bit in range(8):
        points = [(0.0, VDD / 2)]
        for number, word in hand.reads.items():
            shown = hand.data[swaps.get(number, word)]
            level = levels.get((number, bit), shown >> bit & 1) * VDD
            opens = edge(number + 1 + late, period) + Q_DELAY
            closes = edge(number + 2 + late, period) + Q_DELAY
            if points[-1][0] < opens:
                points += [(opens, points[-1][1])]
            points += [(opens + RAMP, level), (closes, level), (closes + RAMP, VDD / 2)]
        waves[f"q{bit}"] = points
    return waves


def stand_in(waves, tile="hub16x8", delay=WAKE):
    """A tile of ideal sources with the tile's wake.

    Q plays the given waveforms while EN is high and is held low while it is low, and the load draws from VDD.
    """
    lines = [stand_in_subcircuit(tile)] + wake(VDD, delay)
    for b in range(8):
        lines += held(f"Q{b}", waves[f"q{b}"])
    lines.append(f"Iload VDD VSS pwl({pwl(waves['load'])})")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def write_table(folder, waves, period=PERIOD, stop=None, drop=None, garble=None, hand=HUB16X8):
    """A pattern.txt as wrdata writes it, at every breakpoint of the waveforms."""
    columns = dict(waves)
    columns["vdd#branch"] = [(time, -amperes) for time, amperes in columns.pop("load")]
    columns = {name: points for name, points in columns.items() if name != drop}
    write_wrdata(folder / "pattern.txt", columns, stop or edge(hand.last_edge, period) + period / 2, garble,
                 ("e", "E+"))


def run_bench(folder, waves, period_ns=None, deck=DECK, tile="hub16x8", arguments=(), delay=WAKE):
    """Run the deck as signoff lays it out, with the row's parameters appended, then the post script.

    The run also saves the stand-in's WE and RE after the clamps, which check_stimulus replays.
    """
    run_on_stand_in(deck, folder, stand_in(waves, tile, delay), VDD, period_ns, ".save v(xdut.wei) v(xdut.rei)\n")
    return run_post(POST, folder, arguments)


def applied(columns, at_ns):
    """WE, RE and the D byte at the moment at_ns, as 0/1, 0/1 and an integer."""
    times = [time * 1e9 for time in columns["time"]]

    def high(name):
        return value_at(list(zip(times, columns[name])), at_ns) > VDD / 2

    return int(high("we")), int(high("re")), sum(high(f"d{b}") << b for b in range(8))


def check_stimulus(columns, period, hand=HUB16X8):
    """Replay the data, and the enables after the stand-in's clamps, through two ring pointers that reset to 0."""
    times = [time * 1e9 for time in columns["time"]]

    def high(name, at):
        return int(value_at(list(zip(times, columns[name])), at) > VDD / 2)

    # EN rises once, at 10 ns
    assert high("en", EN_AT - 0.1) == 0 and high("en", EN_AT + 0.3) == 1
    assert all(high("en", at) for at in times if at > EN_AT + 0.2)

    written, writes, reads = {}, {}, {}
    write_pointer = read_pointer = 0
    for n in range(1, hand.last_edge + 1):
        at = edge(n, period)
        assert value_at(list(zip(times, columns["clk"])), at) == pytest.approx(VDD / 2, abs=0.01)
        _, _, data = applied(columns, at)
        we, re_ = high("xdut.wei", at), high("xdut.rei", at)

        # Inputs hold 0.9 ns past the edge and have moved to the next edge's by 1.3 ns
        assert applied(columns, at + 0.9) == applied(columns, at)
        if n < hand.last_edge:
            assert applied(columns, at + 1.3) == applied(columns, edge(n + 1, period))
        if we:
            write_pointer = (write_pointer + 1) % hand.words
            written[write_pointer], writes[n] = data, write_pointer
        if re_:
            read_pointer = (read_pointer + 1) % hand.words
            reads[n] = read_pointer
    return written, writes, reads


# The pattern table and the generated deck

def test_generated_deck_is_up_to_date():
    text = DECK.read_text()
    assert text.splitlines()[1].startswith("* Generated by python3 benches/make_pattern.py")
    assert text == make_pattern.HUB16X8.deck(), "run python3 benches/make_pattern.py"


@pytest.mark.parametrize("words", [16, 8])
def test_table_follows_the_plan(words):
    hand, pattern = HANDS[words], make_pattern.Pattern(words, HANDS[words].tile)
    writes, reads = dict(pattern.writes()), dict(pattern.reads())
    print(f"{hand.tile}: writes at edges {sorted(writes)}, reads at edges {sorted(reads)}")
    assert writes == hand.writes and reads == hand.reads
    assert len(pattern.cycles) == hand.last_edge
    assert pattern.words_moved == words

    # One isolated write and one isolated read: no access of their kind on either side
    first_read = min(reads)
    assert pattern.cycles[1] == (None, None)
    assert pattern.cycles[first_read - 2][1] is None and pattern.cycles[first_read] == (None, None)

    # Each burst passes the last word and wraps to word 0, where it ends before an edge without its access
    for accesses in (writes, reads):
        burst = [accesses[number] for number in sorted(accesses)][1:]
        assert burst[-2:] == [words - 1, 0]
    assert pattern.cycles[max(writes)][0] is None and pattern.cycles[max(reads)] == (None, None)

    # Lone 1s in the corner words, and both levels on bits 1-6 of the others
    data = pattern.data
    assert data == hand.data
    assert data[0] == 0x01 and data[words - 1] == 0x80
    others = [data[word] for word in range(1, words - 1)]
    assert all(value & 0x81 == 0 for value in others)
    for bit in range(1, 7):
        assert 0 < sum(value >> bit & 1 for value in others) < len(others)
    assert len(set(others)) == words - 2


def test_hub16x8_inner_bits_are_balanced():
    others = [WORDS[word] for word in range(1, 15)]
    for bit in range(1, 7):
        assert 3 <= sum(value >> bit & 1 for value in others) <= 11


@pytest.mark.parametrize("words, refused", [(4, False), (3, True)], ids=["least", "one_fewer"])
def test_least_word_count(words, refused):
    if refused:
        with pytest.raises(ValueError, match="at least 4 words, and hub3x8 has 3"):
            make_pattern.Pattern(words, f"hub{words}x8")
    else:
        pattern = make_pattern.Pattern(words, f"hub{words}x8")
        assert dict(pattern.writes()) == {1: 1, 3: 2, 4: 3, 5: 0}
    print(f"{words} words {'refused' if refused else 'taken'}")


# Word count from the tile's netlist

@pytest.fixture(scope="module")
def tiles(tmp_path_factory):
    """Compiled 16- and 8-word tiles of the hand-set sizes, by word count."""
    folder = tmp_path_factory.mktemp("pattern_tiles")
    for words in HANDS:
        compile_tile(words, 8, HAND_SIZES, folder / f"hub{words}x8")
    print(f"compiled hub16x8 and hub8x8 in {folder}")
    return {words: folder / f"hub{words}x8" for words in HANDS}


def generate(folder):
    result = subprocess.run([sys.executable, str(GENERATOR), "--tile", str(folder)], cwd=ROOT,
                            capture_output=True, text=True)
    print(result.stdout.strip(), result.stderr.strip())
    return result


@pytest.mark.parametrize("words", [16, 8])
def test_deck_for_a_tile_takes_its_word_count(tiles, words):
    hand, folder = HANDS[words], tiles[words]
    result = generate(folder)
    assert result.returncode == 0
    assert f"{hand.tile}, {hand.last_edge} edges, {len(hand.reads)} reads" in result.stdout
    lines = (folder / "pattern.sp").read_text().splitlines()
    assert lines[1] == f"* Generated by python3 benches/make_pattern.py --tile {folder} from its pattern table.  " \
                       "Edit the table, not this deck."
    assert lines[20].endswith(f"READY VDD 0 {hand.tile}")
    assert f".tran 1n {{first+{hand.last_edge - 1}*period+1n}} uic" in lines

    # The committed deck is that of the 16-word tile
    if words == 16:
        committed = DECK.read_text().splitlines()
        assert lines[:1] + lines[2:] == committed[:1] + committed[2:]


@pytest.mark.parametrize("change, message", [
    (None, "hub8x8.spice is missing; build the tile first"),
    ((" WWL7 ", " WWL9 "), "the WWL nets are WWL0 to WWL9 with gaps"),
    ((".subckt hub8x8 ", ".subckt hub8 "), "defines no subcircuit hub8x8"),
    ((".ends\n", "\n"), "the subcircuit hub8x8 has no .ends"),
    ((" RWL7 ", " RWL8 "), "the RWL nets are RWL0 to RWL8 with gaps"),
    ((" READY VDD VSS", " VDD READY VSS"), "the ports of hub8x8 are"),
], ids=["missing_netlist", "word_line_gap", "other_name", "no_ends", "read_line_gap", "ports_out_of_order"])
def test_garbled_tile_fails(tiles, tmp_path, change, message):
    folder = tmp_path / "hub8x8"
    folder.mkdir()
    if change:
        text = (tiles[8] / "hub8x8.spice").read_text()
        assert change[0] in text
        (folder / "hub8x8.spice").write_text(text.replace(change[0], change[1]))
    result = generate(folder)
    assert result.returncode != 0 and message in result.stderr
    assert not (folder / "pattern.sp").exists()


def test_tile_of_other_bits_fails(tmp_path):
    compile_tile(8, 4, HAND_SIZES, tmp_path / "hub8x4")
    result = generate(tmp_path / "hub8x4")
    assert result.returncode != 0 and "hub8x4 has 4 bits" in result.stderr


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
@pytest.mark.parametrize("delay, lost", [(58.0, False), (61.0, True)],
                         ids=["ready_before_edge_1", "ready_after_edge_1"])
def test_wake_longer_than_the_lead_loses_the_first_write(tmp_path, delay, lost):
    # EN leads edge 1 by 60 ns; a READY later than edge 1 keeps its write out
    # through the clamp, and every later write lands one word early
    run_bench(tmp_path, waveforms(), delay=delay)
    written, writes, reads = check_stimulus(read_columns(tmp_path / "pattern.txt"), PERIOD)
    print(f"READY {delay} ns after EN: words written {list(writes.values())}")
    if lost:
        assert 1 not in writes and writes[3] == 1
    else:
        assert writes == WRITE_EDGES and written == WORDS


@needs_ngspice
def test_period_appended_after_the_deck_halves_the_timing(tmp_path):
    result, figures = run_bench(tmp_path, waveforms(period=10.0), period_ns=10)
    assert result.returncode == 0
    assert figures["bit_errors"] == 0
    assert figures["energy_pj"] == pytest.approx(energy_pj(LOAD, 10.0), rel=2e-3)
    assert figures["energy_pj"] == pytest.approx(energy_pj(LOAD, PERIOD) / 2, rel=2e-3)

    columns = read_columns(tmp_path / "pattern.txt")
    assert edge(1, 10.0) == 40.0
    assert max(columns["time"]) == pytest.approx((edge(LAST_EDGE, 10.0) + 1.0) * 1e-9, rel=1e-6)
    written, writes, reads = check_stimulus(columns, 10.0)
    assert writes == WRITE_EDGES and reads == READ_EDGES and written == WORDS


@needs_ngspice
def test_deck_of_8_words_applies_its_pattern_and_post_takes_the_tile(tiles, tmp_path):
    # 3.3 V times 100 uA over 19 cycles of 20 ns, shared by 8 words
    assert energy_pj(LOAD, PERIOD, HUB8X8) == pytest.approx(15.675)
    assert generate(tiles[8]).returncode == 0
    result, figures = run_bench(tmp_path, waveforms(hand=HUB8X8), deck=tiles[8] / "pattern.sp", tile="hub8x8",
                                arguments=["--tile", tiles[8]])
    assert result.returncode == 0
    assert figures["bit_errors"] == 0
    assert figures["energy_pj"] == pytest.approx(energy_pj(LOAD, PERIOD, HUB8X8), rel=2e-3)

    # Replay through pointers of 8 words, which wrap after word 7
    written, writes, reads = check_stimulus(read_columns(tmp_path / "pattern.txt"), PERIOD, HUB8X8)
    print(f"words written {list(writes.values())}, words read {list(reads.values())}")
    assert writes == HUB8X8.writes and reads == HUB8X8.reads
    assert written == HUB8X8.data


# Post script on synthetic data

def post_on(tmp_path, hand=HUB16X8, arguments=(), **changes):
    table = {key: changes.pop(key) for key in ("stop", "drop", "garble") if key in changes}
    write_table(tmp_path, waveforms(hand=hand, **changes), period=changes.get("period", PERIOD), hand=hand, **table)
    return run_post(POST, tmp_path, arguments)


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
                         ids=["during_the_wake", "after_the_last_sample", "inside_the_pattern"])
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


def test_post_of_8_words_gives_the_hand_figures(tiles, tmp_path):
    result, figures = post_on(tmp_path, HUB8X8, ["--tile", tiles[8]])
    assert result.returncode == 0
    assert figures == pytest.approx({"bit_errors": 0, "energy_pj": energy_pj(LOAD, PERIOD, HUB8X8)}, rel=1e-4)
    assert "judged 8 reads of 8 bits of hub8x8" in result.stdout


@pytest.mark.parametrize("edge_number, bit, errors", [(17, 7, 1), (18, 0, 1), (10, 3, 1)],
                         ids=["bit_7_of_word_7", "bit_0_of_word_0", "bit_3_of_the_isolated_read"])
def test_post_of_8_words_counts_one_wrong_bit(tiles, tmp_path, edge_number, bit, errors):
    expected = HUB8X8.data[HUB8X8.reads[edge_number]] >> bit & 1
    _, figures = post_on(tmp_path, HUB8X8, ["--tile", tiles[8]], levels={(edge_number, bit): 1 - expected})
    assert figures["bit_errors"] == errors


def test_post_of_16_words_on_an_8_word_run_fails(tmp_path):
    result, figures = post_on(tmp_path, HUB8X8)
    assert result.returncode != 0 and not figures
    assert "only 20 rising CLK edges, and the pattern needs 36" in result.stderr


def test_post_of_8_words_on_a_16_word_run_counts_errors(tiles, tmp_path):
    # The 8-word pattern samples the 16-word run's Q at the wrong edges
    result, figures = post_on(tmp_path, HUB16X8, ["--tile", tiles[8]])
    assert result.returncode == 0 and figures["bit_errors"] > 0


def test_post_fails_without_its_tile(tmp_path):
    result, figures = post_on(tmp_path, HUB8X8, ["--tile", tmp_path / "hub8x8"])
    assert result.returncode != 0 and not figures
    assert "hub8x8.spice is missing" in result.stderr
