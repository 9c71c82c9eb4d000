# ==============================================================================
# test_offset_runs.py : known answers of the runs-of-40 offset summary
# ==============================================================================

import statistics

import pytest

from jinsa import offset_runs


def write_samples(folder, values, corner="tt"):
    """One sample folder a value, numbered from 1, as the sign-off run leaves them."""
    for number, value in enumerate(values, start=1):
        place = folder / f"{corner}_sample_{number}"
        place.mkdir(parents=True)
        (place / "command.log").write_text(f"step00: +1.0000 mV reads 1\nsimulations = 14\noffset_mv = {value:.4f}\n")


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

def test_each_run_of_40_and_all(tmp_path):
    values = [float((7 * number) % 23 - 11) for number in range(80)]
    write_samples(tmp_path, values)
    table = offset_runs.runs(offset_runs.offsets(tmp_path))
    assert [(first, last) for first, last, _, _ in table] == [(1, 40), (41, 80), (1, 80)]
    assert table[0][3] == pytest.approx(statistics.stdev(values[:40]), abs=1e-4)
    assert table[1][3] == pytest.approx(statistics.stdev(values[40:]), abs=1e-4)
    assert table[2][2] == pytest.approx(statistics.mean(values), abs=1e-4)


def test_samples_follow_their_numbers_not_the_folder_order(tmp_path):
    write_samples(tmp_path, [0.0] * 39 + [40.0] + [1.0] * 40)
    table = offset_runs.runs(offset_runs.offsets(tmp_path))
    assert table[0][2] == pytest.approx(1.0)
    assert table[1][2] == pytest.approx(1.0)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_a_missing_sample_fails(tmp_path):
    write_samples(tmp_path, [1.0] * 41)
    (tmp_path / "tt_sample_7" / "command.log").unlink()
    with pytest.raises(offset_runs.RunsError, match="does not exist"):
        offset_runs.offsets(tmp_path)


def test_a_gap_in_the_numbers_fails(tmp_path):
    write_samples(tmp_path, [1.0] * 41)
    (tmp_path / "tt_sample_12" / "command.log").unlink()
    (tmp_path / "tt_sample_12").rmdir()
    with pytest.raises(offset_runs.RunsError, match="lacks samples"):
        offset_runs.offsets(tmp_path)


def test_an_unread_offset_fails(tmp_path):
    write_samples(tmp_path, [1.0] * 40)
    (tmp_path / "tt_sample_3" / "command.log").write_text("error: the decision never flips\n")
    with pytest.raises(offset_runs.RunsError, match="prints no offset_mv"):
        offset_runs.offsets(tmp_path)


def test_fewer_than_40_samples_fail(tmp_path):
    write_samples(tmp_path, [1.0] * 39)
    with pytest.raises(offset_runs.RunsError, match="no run of 40"):
        offset_runs.runs(offset_runs.offsets(tmp_path))


def test_samples_of_two_corners_fail(tmp_path):
    write_samples(tmp_path, [1.0] * 40)
    write_samples(tmp_path, [2.0] * 40, corner="ss_cold")
    with pytest.raises(offset_runs.RunsError, match="2 corners"):
        offset_runs.offsets(tmp_path)


def test_an_empty_folder_fails(tmp_path):
    with pytest.raises(offset_runs.RunsError, match="holds no sample"):
        offset_runs.offsets(tmp_path)
