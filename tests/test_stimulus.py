# ==============================================================================
# test_stimulus.py : pin waveforms and expected reads
# ==============================================================================

import pytest

from jinsa import stimulus, window
from jinsa.stimulus import PERIOD, FIRST_EDGE, INPUT_DELAY, Cycle, Stimulus


def test_inputs_change_after_the_edge_before():
    pattern = Stimulus("t", [Cycle(), Cycle("read", 5), Cycle("read", 6)])
    points = pattern.waveform("addr0")
    rising = [time for (time, level), (_, after) in zip(points, points[1:]) if level == 0 and after == 1]
    assert rising == [pytest.approx(FIRST_EDGE + INPUT_DELAY)]
    falling = [time for (time, level), (_, after) in zip(points, points[1:]) if level == 1 and after == 0]
    assert falling == [pytest.approx(FIRST_EDGE + PERIOD + INPUT_DELAY)]


def test_clock_rises_at_each_edge():
    pattern = Stimulus("t", [Cycle(), Cycle()])
    points = pattern.waveform("clk")
    assert points[1] == (pytest.approx(FIRST_EDGE), 0)
    assert points[2][1] == 1
    assert points[5] == (pytest.approx(FIRST_EDGE + PERIOD), 0)


def test_trim_moves_in_the_low_half():
    pattern = Stimulus("t", [Cycle(trim=0), Cycle(trim=1)])
    (_, first), (time, before), (_, after) = pattern.waveform("trim0")
    assert (first, before, after) == (0, 0, 1)
    assert time == pytest.approx(FIRST_EDGE + PERIOD / 2 + INPUT_DELAY)


def test_expected_read_follows_the_write():
    pattern = Stimulus("t", [Cycle("write", 37, 0b1010), Cycle("read", 37), Cycle("read", 36)])
    reads = pattern.expectations()
    assert [read["data"] for read in reads] == [0b1010, 0]
    assert reads[0]["sample"] == pytest.approx(FIRST_EDGE + 2 * PERIOD - stimulus.SAMPLE_LEAD)


def test_cos4_starts_inverted_and_reads_the_window():
    pattern = stimulus.cos4_window()
    words = window.words()
    assert [read["data"] for read in pattern.expectations()] == words
    assert pattern.state[8][4 * 3 + 0] == 0          # word 32 holds 1111, so its cells start at 0
    assert len(pattern.cycles) == 130


def test_every_checkerboard_read_moves_every_output():
    for inverse in (False, True):
        reads = [read for read in stimulus.checkerboard(2, inverse).expectations() if read["tag"] in ("warm", "checkerboard")]
        assert len(reads) == 17
        assert {read["address"] >> 2 for read in reads[1:]} == set(range(16))
        for before, after in zip(reads[1:], reads[2:]):
            assert before["data"] ^ after["data"] == 0b1111
    first = [read for read in stimulus.checkerboard(2).expectations() if read["tag"] == "checkerboard"]
    inverse = stimulus.checkerboard(2, True).expectations()
    assert inverse[0]["data"] == first[-1]["data"]
    assert inverse[1]["data"] ^ first[-1]["data"] == 0b1111


def test_checkerboard_halves_read_each_word_and_its_inverse():
    first, second = (stimulus.checkerboard(3, inverse) for inverse in (False, True))
    written = {c.address: c.data for c in first.cycles if c.op == "write"}
    inverted = {c.address: c.data for c in second.cycles if c.op == "write"}
    assert len(written) == 16
    assert inverted == {address: data ^ 0b1111 for address, data in written.items()}


def test_inverse_half_starts_from_the_first_half_s_words():
    first, second = (stimulus.checkerboard(3, inverse) for inverse in (False, True))
    written = {c.address: c.data for c in first.cycles if c.op == "write"}
    base = stimulus.worst_columns()
    for row in range(16):
        for column in range(16):
            address = 4 * row + column % 4
            expected = (written[address] >> (column // 4)) & 1 if address in written else base[row][column]
            assert second.state[row][column] == expected


def test_inverse_half_keeps_the_parity_of_one_sequence():
    first, second = (stimulus.checkerboard(3, inverse) for inverse in (False, True))
    first_write = [k for k, c in enumerate(first.cycles) if c.op == "write"][0]
    inverse_write = [k for k, c in enumerate(second.cycles) if c.op == "write"][0]
    whole = first_write + 32
    assert inverse_write % 2 == whole % 2


def test_worst_columns_hold_one_cell_against_fifteen():
    state = stimulus.worst_columns()
    for bit in range(4):
        zero = [state[r][4 * bit] for r in range(16)]
        one = [state[r][4 * bit + 1] for r in range(16)]
        assert zero == [0] + [1] * 15
        assert one == [1] + [0] * 15


def test_trim_search_alternates_polarity():
    reads = [read for read in stimulus.trim_search().expectations() if read["tag"] != "warm"]
    assert [read["trim"] for read in reads] == [code for code in range(8) for _ in (0, 1)]
    assert [read["data"] for read in reads] == [0, 15] * 8


@pytest.mark.parametrize("pattern", [stimulus.trim_search(), stimulus.checkerboard(3),
                                     stimulus.checkerboard(3, True)])
def test_no_worst_column_read_comes_first(pattern):
    reads = pattern.expectations()
    assert reads[0]["tag"] == "warm"
    assert reads[0]["address"] & 3 == 2


def test_proof_reads_each_polarity_in_both_parities():
    reads = [read for read in stimulus.checkerboard(3).expectations() if read["tag"] in ("zero", "one")]
    assert sorted((read["data"], read["cycle"] % 2) for read in reads) == [(0, 0), (0, 1), (15, 0), (15, 1)]


def test_free_state_writes_no_initial_condition():
    assert ".ic" not in stimulus.read_energy_free().spice()
    assert stimulus.read_energy().spice().count(".ic") == 256 + 17 + 4


def test_launched_inputs_are_set_up_a_cycle_ahead():
    pattern = Stimulus("t", [Cycle(), Cycle("read", 1), Cycle("read", 0), Cycle()], launched=True)
    points = pattern.waveform("addr0")
    assert points[0] == (0.0, 1)
    (time, before), (_, after) = points[1:3]
    assert (before, after) == (1, 0)
    assert time == pytest.approx(FIRST_EDGE + PERIOD / 2 + INPUT_DELAY)
    assert "VRESET" in pattern.spice()


def test_hold_moves_every_address_bit():
    reads = stimulus.hold().expectations()
    assert len({read["data"] for read in reads}) == 4
    for before, after in zip(reads, reads[1:]):
        assert bin(before["address"] ^ after["address"]).count("1") >= 3
        assert bin(before["data"] ^ after["data"]).count("1") >= 2


def test_read_energy_moves_every_bit_and_raises_every_output():
    reads = stimulus.read_energy().expectations()
    moved = [(before["address"] ^ after["address"], before["data"] ^ after["data"]) for before, after in zip(reads, reads[1:])]
    assert moved.count((0b111111, 0b1111)) >= 4
    before, last = reads[-2:]
    assert (before["data"], last["data"]) == (0, 0b1111)
    assert before["address"] ^ last["address"] == 0b111111
