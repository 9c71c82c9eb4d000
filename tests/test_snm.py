# ==============================================================================
# test_snm.py : known answers of the read SNM extraction
# ==============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jinsa import snm

ROOT = Path(__file__).resolve().parents[1]
GAIN = 300.0
STEP = 1e-4


# ------------------------------------------------------------------------------
# Butterfly files
# ------------------------------------------------------------------------------

def inverter(trip, gain=GAIN, low=0.0, high=1.0):
    """A linear transfer curve through (trip, 0.5) clipped to its rails."""
    return lambda x: np.clip(0.5 - gain * (x - trip), low, high)


def write_butterfly(path, first, second, step=STEP):
    """A wrdata file: QB of first against a forced Q, Q of second against a forced QB."""
    sweep = np.linspace(0.0, 1.0, round(1.0 / step) + 1)
    columns = [sweep, sweep, sweep, first(sweep), sweep, second(sweep), sweep, sweep]
    np.savetxt(path, np.column_stack(columns), fmt="% .10e")
    return path


def measure(tmp_path, first, second, **options):
    return snm.margin(*snm.read_butterfly(write_butterfly(tmp_path / "butterfly.txt",
                                                          first, second, **options)))


def lobe(trip_first, trip_second, gain=GAIN):
    """Hand answer for the Q-low lobe of two clipped linear inverters on a 1 V rail.

    The square is bounded by the trip points less half a transition, and grows
    by a slope term when one corner slides along a transition.
    """
    return (min(trip_first, 1.0 - trip_second) - 0.5 / gain
            + abs(trip_first + trip_second - 1.0) / (gain + 1.0))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_symmetric_steep_inverters(tmp_path):
    result = measure(tmp_path, inverter(0.5), inverter(0.5))
    expected = 0.5 - 0.5 / GAIN
    assert result.snm == pytest.approx(expected, abs=1e-4)
    assert result.lobe_q0 == pytest.approx(expected, abs=1e-4)
    assert result.lobe_q1 == pytest.approx(expected, abs=1e-4)


def test_low_trip_point_bounds_both_lobes(tmp_path):
    result = measure(tmp_path, inverter(0.3), inverter(0.3))
    assert result.lobe_q0 == pytest.approx(lobe(0.3, 0.3), abs=1e-4)
    assert result.lobe_q1 == pytest.approx(lobe(0.7, 0.7), abs=1e-4)
    assert result.snm == pytest.approx(0.3 - 0.5 / GAIN + 0.4 / (GAIN + 1), abs=1e-4)


def test_q_low_lobe_smaller(tmp_path):
    result = measure(tmp_path, inverter(0.4), inverter(0.5))
    assert result.lobe_q0 == pytest.approx(lobe(0.4, 0.5), abs=1e-4)
    assert result.lobe_q1 == pytest.approx(lobe(0.6, 0.5), abs=1e-4)
    assert result.snm == pytest.approx(0.3987, abs=2e-4)


def test_q_high_lobe_smaller(tmp_path):
    result = measure(tmp_path, inverter(0.6), inverter(0.5))
    assert result.lobe_q0 == pytest.approx(lobe(0.6, 0.5), abs=1e-4)
    assert result.lobe_q1 == pytest.approx(lobe(0.4, 0.5), abs=1e-4)
    assert result.snm == pytest.approx(0.3987, abs=2e-4)


def test_second_inverter_sets_lobe(tmp_path):
    result = measure(tmp_path, inverter(0.5), inverter(0.35))
    assert result.lobe_q0 == pytest.approx(lobe(0.5, 0.35), abs=1e-4)
    assert result.lobe_q1 == pytest.approx(lobe(0.5, 0.65), abs=1e-4)
    assert result.snm == pytest.approx(result.lobe_q1)


def test_side_not_diagonal(tmp_path):
    result = measure(tmp_path, inverter(0.2), inverter(0.2))
    assert result.snm == pytest.approx(0.2 - 0.5 / GAIN + 0.6 / (GAIN + 1), abs=1e-4)
    assert result.snm != pytest.approx(0.2 * math.sqrt(2), rel=0.1)
    assert result.snm != pytest.approx(0.4, rel=0.1)


def test_sweep_resolution(tmp_path):
    result = measure(tmp_path, inverter(0.45), inverter(0.45), step=2.5e-3)
    assert result.snm == pytest.approx(lobe(0.45, 0.45), abs=3e-3)


def test_read_disturbed_low_level(tmp_path):
    result = measure(tmp_path, inverter(0.5, low=0.2), inverter(0.5, low=0.2))
    assert result.snm == pytest.approx(0.3 - 0.3 / GAIN, abs=1e-4)


# ------------------------------------------------------------------------------
# Closed lobes
# ------------------------------------------------------------------------------

def test_monostable_q_high_lobe_closed(tmp_path):
    result = measure(tmp_path, inverter(0.5, low=0.6), inverter(0.5))
    assert result.snm <= 0.0
    assert result.lobe_q0 > 0.3


def test_monostable_q_low_lobe_closed(tmp_path):
    result = measure(tmp_path, inverter(0.5), inverter(0.5, low=0.6))
    assert result.snm <= 0.0
    assert result.lobe_q1 > 0.3


def test_single_crossing_smooth_curves(tmp_path):
    def soft(trip, low):
        return lambda x: low + (1.0 - low) / (1.0 + np.exp((x - trip) / 0.03))
    result = measure(tmp_path, soft(0.35, 0.55), soft(0.5, 0.0))
    assert result.snm <= 0.0


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        snm.read_butterfly(tmp_path / "butterfly.txt")


def test_empty_file(tmp_path):
    path = tmp_path / "butterfly.txt"
    path.write_text("")
    with pytest.raises(ValueError):
        snm.read_butterfly(path)


def test_truncated_file(tmp_path):
    path = write_butterfly(tmp_path / "butterfly.txt", inverter(0.5), inverter(0.5))
    text = path.read_text()
    path.write_text(text[: len(text) // 2].rsplit(" ", 3)[0])
    with pytest.raises(ValueError):
        snm.read_butterfly(path)


def test_too_few_points(tmp_path):
    path = write_butterfly(tmp_path / "butterfly.txt", inverter(0.5), inverter(0.5))
    path.write_text("\n".join(path.read_text().splitlines()[:5]))
    with pytest.raises(ValueError):
        snm.read_butterfly(path)


def test_garbled_number(tmp_path):
    path = write_butterfly(tmp_path / "butterfly.txt", inverter(0.5), inverter(0.5))
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError):
        snm.read_butterfly(path)


def test_not_a_number(tmp_path):
    path = write_butterfly(tmp_path / "butterfly.txt", inverter(0.5), inverter(0.5))
    lines = path.read_text().splitlines()
    fields = lines[50].split()
    fields[3] = "nan"
    lines[50] = " ".join(fields)
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError):
        snm.read_butterfly(path)


def test_scales_disagree(tmp_path):
    path = write_butterfly(tmp_path / "butterfly.txt", inverter(0.5), inverter(0.5))
    table = np.loadtxt(path)
    table[:, 4] = table[::-1, 4]
    np.savetxt(path, table)
    with pytest.raises(ValueError):
        snm.read_butterfly(path)


def test_folded_curve(tmp_path):
    def folded(x):
        return np.where(x < 0.5, 1.0 - 2.0 * x, 2.0 * x - 1.0)
    with pytest.raises(ValueError):
        measure(tmp_path, folded, inverter(0.5))


# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------

def run_post(folder):
    environment = {"PATH": "/usr/bin:/bin", "PYTHONPATH": str(ROOT)}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "jinsa.snm"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_post_prints_figure(tmp_path):
    write_butterfly(tmp_path / "butterfly.txt", inverter(0.4), inverter(0.5))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["snm_mv"]) == pytest.approx(398.7, abs=0.2)


def test_post_fails_without_file(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "snm_mv" not in done.stdout


def test_post_fails_without_folder():
    done = run_post(None)
    assert done.returncode != 0
    assert "snm_mv" not in done.stdout
