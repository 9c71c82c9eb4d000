# ==============================================================================
# test_trim.py : known answers of the sense-enable trim search
# ==============================================================================

import numpy as np
import pytest

from jinsa import trim


def passing_from(code):
    """Eight reads that fail below code and pass from code on."""
    return [index >= code for index in range(trim.CODES)]


NONE = [False] * trim.CODES
ALL = [True] * trim.CODES


# ------------------------------------------------------------------------------
# Trimmed codes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("code", range(3))
def test_boundary_in_polarity_zero(code):
    assert trim.search(passing_from(code), ALL) == (code + 3, "pass")
    assert trim.boundary(passing_from(code), ALL) == code


@pytest.mark.parametrize("code", range(3))
def test_boundary_in_polarity_one(code):
    assert trim.search(ALL, passing_from(code)) == (code + 3, "pass")
    assert trim.boundary(ALL, passing_from(code)) == code


def test_boundary_two_sets_top_code():
    assert trim.search(passing_from(2), passing_from(2)) == (5, "pass")
    assert trim.search(passing_from(2), passing_from(1)) == (5, "pass")


def test_boundary_three_over_top_code():
    assert trim.search(passing_from(3), passing_from(3)) == (None, "guard_exceeds_5")
    assert trim.search(passing_from(1), passing_from(3)) == (None, "guard_exceeds_5")
    assert trim.boundary(passing_from(3), passing_from(1)) == 3


@pytest.mark.parametrize("code", [3, 4, 5, 6, 7])
def test_boundary_past_guard(code):
    assert trim.search(passing_from(code), ALL) == (None, "guard_exceeds_5")
    assert trim.search(ALL, passing_from(code)) == (None, "guard_exceeds_5")
    assert trim.boundary(passing_from(code), ALL) == code


def test_all_pass():
    assert trim.search(ALL, ALL) == (3, "pass")


@pytest.mark.parametrize("zero, one", [(1, 2), (2, 1), (0, 2), (2, 0), (0, 1), (1, 0)])
def test_slower_polarity_wins(zero, one):
    worse = max(zero, one)
    assert trim.search(passing_from(zero), passing_from(one)) == (worse + 3, "pass")


@pytest.mark.parametrize("zero, one", [(2, 3), (3, 2), (0, 4), (4, 0), (1, 7), (7, 1)])
def test_slower_polarity_past_guard(zero, one):
    assert trim.search(passing_from(zero), passing_from(one)) == (None, "guard_exceeds_5")


def test_only_slow_end_passes():
    assert trim.search(passing_from(5), passing_from(5)) == (None, "guard_exceeds_5")
    assert trim.search(passing_from(6), passing_from(6)) == (None, "guard_exceeds_5")
    assert trim.search(passing_from(7), passing_from(7)) == (None, "guard_exceeds_5")


def test_numpy_booleans():
    zero = np.array(passing_from(2))
    assert trim.search(zero, list(np.array(ALL))) == (5, "pass")


# ------------------------------------------------------------------------------
# Rejects
# ------------------------------------------------------------------------------

def test_all_fail():
    assert trim.search(NONE, NONE) == (None, "no_code_passes")
    assert trim.boundary(NONE, NONE) is None


def test_one_polarity_all_fail():
    assert trim.search(NONE, ALL) == (None, "no_code_passes")
    assert trim.search(ALL, NONE) == (None, "no_code_passes")


@pytest.mark.parametrize("reads", [
    [False, False, True, True, False, True, True, True],
    [True, True, True, True, True, True, True, False],
    [True, False, False, False, False, False, False, False],
    [False, True, False, True, False, True, False, True],
])
def test_not_monotonic(reads):
    assert trim.search(reads, ALL) == (None, "not_monotonic")
    assert trim.search(ALL, reads) == (None, "not_monotonic")


def test_not_monotonic_hidden_by_other_polarity():
    reads = [False, True, False, True, True, True, True, True]
    assert trim.search(passing_from(3), reads) == (None, "not_monotonic")
    assert trim.search(reads, passing_from(3)) == (None, "not_monotonic")


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_polarity():
    with pytest.raises(TypeError):
        trim.search(ALL, None)
    with pytest.raises(TypeError):
        trim.search(None, ALL)
    with pytest.raises(TypeError):
        trim.search(ALL)


@pytest.mark.parametrize("length", [0, 7, 9])
def test_wrong_length(length):
    with pytest.raises(ValueError):
        trim.search(ALL, [True] * length)
    with pytest.raises(ValueError):
        trim.search([True] * length, ALL)


@pytest.mark.parametrize("entry", [1, 0, None, "True", 1.0, np.int64(1)])
def test_not_boolean(entry):
    reads = list(ALL)
    reads[4] = entry
    with pytest.raises(TypeError):
        trim.search(reads, ALL)
    with pytest.raises(TypeError):
        trim.search(ALL, reads)


def test_not_a_list():
    with pytest.raises(TypeError):
        trim.search("TTTTTTTT", ALL)


# ------------------------------------------------------------------------------
# Read logs
# ------------------------------------------------------------------------------

def records(zero, one):
    return [(code, polarity, reads[code])
            for polarity, reads in ((0, zero), (1, one)) for code in range(trim.CODES)]


def test_reads_in_any_order():
    log = records(passing_from(1), passing_from(2))
    log.reverse()
    zero, one = trim.from_reads(log)
    assert (zero, one) == (passing_from(1), passing_from(2))
    assert trim.search(zero, one) == (5, "pass")


def test_read_missing():
    with pytest.raises(ValueError):
        trim.from_reads(records(ALL, ALL)[:-1])


def test_read_twice():
    log = records(ALL, ALL)
    log[3] = log[4]
    with pytest.raises(ValueError):
        trim.from_reads(log)


@pytest.mark.parametrize("record", [(8, 0, True), (-1, 0, True), (3, 2, True), (3, True, True),
                                    (3.0, 0, True)])
def test_read_out_of_range(record):
    log = records(ALL, ALL)[1:] + [record]
    with pytest.raises(ValueError):
        trim.from_reads(log)


def test_read_not_boolean():
    log = records(ALL, ALL)
    log[0] = (0, 0, 1)
    with pytest.raises(TypeError):
        trim.from_reads(log)


def figures_for(zero, one):
    return {f"trim_pass_c{code}_p{polarity}": float(code >= edge)
            for polarity, edge in ((0, zero), (1, one)) for code in range(trim.CODES)}


def test_figures():
    assert trim.search(*trim.from_figures(figures_for(1, 0))) == (4, "pass")
    assert trim.search(*trim.from_figures(figures_for(0, 2))) == (5, "pass")
    assert trim.search(*trim.from_figures(figures_for(3, 0))) == (None, "guard_exceeds_5")


def test_figure_missing():
    figures = figures_for(0, 0)
    del figures["trim_pass_c7_p1"]
    with pytest.raises(ValueError):
        trim.from_figures(figures)


def test_figure_garbled():
    figures = figures_for(0, 0)
    figures["trim_pass_c2_p0"] = 0.5
    with pytest.raises(ValueError):
        trim.from_figures(figures)
