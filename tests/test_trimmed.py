# ==============================================================================
# test_trimmed.py : sensed differential and trim conditions
# ==============================================================================

import subprocess

import numpy as np
import pytest

from jinsa import ngspice, readback, stimulus, trimmed
from jinsa.readback import CORE

VDD  = 1.2
STEP = 1e-12


def bench(se_at, slopes):
    """SE rising at se_at, and each slice's IN falling at its slope in V/s from 0."""
    time = np.arange(0, 3e-9, STEP)
    waves = {"time": time, f"v({CORE}.se)": VDD * np.clip((time - se_at) / 20e-12, 0, 1)}
    for bit, slope in enumerate(slopes):
        waves[f"v({CORE}.xslice{bit}.in)"] = VDD - slope * time
        waves[f"v({CORE}.xslice{bit}.inb)"] = np.full_like(time, VDD)
    return waves


# ------------------------------------------------------------------------------
# Sensed differential
# ------------------------------------------------------------------------------

def test_known_differential():
    # SE crosses VDD/2 10 ps after it starts, so IN has fallen for 1.01 ns
    waves = bench(1.0e-9, [0.1e9, 0.2e9, 0.05e9, 0.0])
    found = trimmed.sensed(waves, [{"cycle": 1, "edge": 0.0, "expected": 0b0000}], VDD)
    assert found == [pytest.approx([0.101, 0.202, 0.0505, 0.0], abs=1e-4)]


def test_sign_follows_expected_data():
    waves = bench(1.0e-9, [0.1e9] * 4)
    zero, one = trimmed.sensed(waves, [{"cycle": 1, "edge": 0.0, "expected": 0b0000},
                                       {"cycle": 2, "edge": 0.0, "expected": 0b1111}], VDD)
    assert min(zero) > 0.09
    assert max(one) < -0.09


def test_first_se_after_the_edge():
    waves = bench(1.0e-9, [0.1e9] * 4)
    waves[f"v({CORE}.se)"] += VDD * np.clip((waves["time"] - 0.2e-9) / 20e-12, 0, 1)
    waves[f"v({CORE}.se)"] -= VDD * np.clip((waves["time"] - 0.4e-9) / 20e-12, 0, 1)
    early, late = trimmed.sensed(waves, [{"cycle": 1, "edge": 0.0, "expected": 0},
                                         {"cycle": 2, "edge": 0.5e-9, "expected": 0}], VDD)
    assert early[0] == pytest.approx(0.021, abs=1e-3)
    assert late[0] == pytest.approx(0.101, abs=1e-3)


def test_se_never_rises():
    waves = bench(5e-9, [0.1e9] * 4)
    with pytest.raises(readback.WaveError):
        trimmed.sensed(waves, [{"cycle": 1, "edge": 0.0, "expected": 0}], VDD)


def test_missing_slice():
    waves = bench(1.0e-9, [0.1e9] * 4)
    del waves[f"v({CORE}.xslice3.inb)"]
    with pytest.raises(readback.WaveError):
        trimmed.sensed(waves, [{"cycle": 1, "edge": 0.0, "expected": 0}], VDD)


# ------------------------------------------------------------------------------
# Trim conditions
# ------------------------------------------------------------------------------

HEADER = "* ss_cold\n.lib models mos_ss\n.temp -40\n.param vdd=1.08\n"


def test_conditions_replace_supply_and_temperature():
    changed = trimmed.conditions(HEADER, 1.2, 27)
    assert ".temp 27\n" in changed and ".param vdd=1.2\n" in changed
    assert "-40" not in changed and "1.08" not in changed
    assert ".lib models mos_ss" in changed


def test_conditions_need_both_lines():
    with pytest.raises(ngspice.SimulationError):
        trimmed.conditions(HEADER.replace(".temp -40\n", ""), 1.2, 27)
    with pytest.raises(ngspice.SimulationError):
        trimmed.conditions(HEADER.replace(".param vdd=1.08\n", ""), 1.2, 27)


# ------------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------------

def test_kit_cells_need_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ngspice.SimulationError, match="PDK_ROOT"):
        trimmed.kit_cells()


def test_kit_cells_need_the_netlist(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match="no standard cell netlist"):
        trimmed.kit_cells()


# ------------------------------------------------------------------------------
# Step grid
# ------------------------------------------------------------------------------

def window_corners(text):
    body = text.split("PWL(", 1)[1].split(")", 1)[0]
    words = " ".join(line.lstrip("+ ") for line in body.splitlines()).split()
    return [(float(time.rstrip("n")) * 1e-9, float(level)) for time, level in zip(words[::2], words[1::2])]


def open_spans(text):
    corners = window_corners(text)
    return [(first[0], second[0]) for first, second in zip(corners, corners[1:]) if first[1] == 1 and second[1] == 1]


def test_grid_covers_each_measured_read():
    pattern = stimulus.checkerboard(3)
    spans = open_spans(trimmed.grid(pattern))
    measured = [read["edge"] for read in pattern.expectations() if read["tag"] in ("zero", "one")]
    assert len(measured) == 4
    assert len(spans) == 4
    times = [time for time, _ in window_corners(trimmed.grid(pattern))]
    assert np.all(np.diff(times) > 0)
    for edge, (start, stop) in zip(measured, spans):
        assert start == pytest.approx(edge + 0.5e-9, abs=1e-13)
        assert stop == pytest.approx(edge + 2.1e-9, abs=1e-13)


def test_search_grid_times_codes_0_and_1_alone():
    pattern = stimulus.trim_search()
    spans = open_spans(trimmed.grid(pattern, trimmed.SEARCH_TIMED))
    timed = [read["edge"] for read in pattern.expectations() if read["tag"] in ("zero", "one") and read["trim"] < 2]
    assert len(timed) == 4
    assert [start for start, _ in spans] == pytest.approx([edge + 0.5e-9 for edge in timed], abs=1e-13)


def test_grid_leaves_other_reads_alone():
    pattern = stimulus.checkerboard(3)
    spans = open_spans(trimmed.grid(pattern))
    others = [read["edge"] for read in pattern.expectations() if read["tag"] not in ("zero", "one")]
    for edge in others:
        assert not any(start < edge + 2.2e-9 and stop > edge for start, stop in spans)


def test_grid_holds_steps_to_ten_picoseconds(tmp_path):
    edges = [10e-9, 40e-9]
    deck = "\n".join(["* step grid alone", trimmed.grid_source(edges), ".option method=gear", ".control",
                      "set wr_singlescale", "tran 20p 60n 0 0.1n", "wrdata grid.txt v(grid)", ".endc", ".end", ""])
    (tmp_path / "grid.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "grid.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    time = np.loadtxt(tmp_path / "grid.txt")[:, 0]
    step = np.diff(time)
    for edge in edges:
        inside = (time[:-1] >= edge + trimmed.GRID_START) & (time[1:] <= edge + trimmed.GRID_STOP)
        assert inside.sum() > 100
        assert step[inside].max() <= trimmed.GRID_STEP * 1.01
    outside = (time[:-1] > 20e-9) & (time[1:] < 30e-9)
    assert step[outside].max() > 50e-12


def test_proof_halves_merge_as_one_run():
    halves = [{"bit_errors": 0, "reads": 20, "pulse_faults": 1, "bitline_low_v": 0.52,
               "se_to_wordline_fall_ps": 171.0, "t_access_ns": 1.86},
              {"bitline_low_v": 0.50, "bit_errors": 2, "reads": 17, "pulse_faults": 0,
               "se_to_wordline_fall_ps": 174.0, "t_access_ns": 1.80}]
    assert trimmed.merged(halves) == {"bit_errors": 2, "reads": 37, "pulse_faults": 1, "bitline_low_v": 0.50,
                                      "se_to_wordline_fall_ps": 174.0, "t_access_ns": 1.86}


def test_proof_halves_keep_a_figure_that_one_half_missed():
    measured = {"bit_errors": 0, "reads": 20, "pulse_faults": 0, "bitline_low_v": 0.52,
                "se_to_wordline_fall_ps": 171.0, "t_access_ns": 1.86}
    missed = dict(measured, se_to_wordline_fall_ps=float("nan"), t_access_ns=float("nan"))
    for halves in ([measured, missed], [missed, measured]):
        figures = trimmed.merged(halves)
        assert np.isnan(figures["se_to_wordline_fall_ps"])
        assert np.isnan(figures["t_access_ns"])
        assert figures["bitline_low_v"] == 0.52
