# ==============================================================================
# test_window.py : cos^4 window codes
# ==============================================================================

import pytest

from jinsa import window


def test_centre_is_full_scale():
    assert window.dac_code(32) == 2047
    assert window.stored_word(32) == 15


def test_quarter_points():
    # cos^4(pi/4) = 1/4, so 2047/4 rounds to 512 and its top four bits are 0100
    assert window.dac_code(16) == 512
    assert window.stored_word(16) == 4
    assert window.stored_word(48) == 4


def test_edges_and_symmetry():
    words = window.words()
    assert len(words) == 64
    assert words[0] == 0
    assert all(words[32 - k] == words[32 + k] for k in range(1, 32))


def test_top_bits_not_bottom_bits():
    # 1536 = 0b11000000000, top four bits 1100
    n = next(n for n in range(32) if window.dac_code(n) >= 1536)
    assert window.stored_word(n) == window.dac_code(n) >> 7
    assert window.stored_word(n) >= 12


def test_out_of_range_point_is_refused():
    with pytest.raises(TypeError):
        window.stored_word("sixteen")
