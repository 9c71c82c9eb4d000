# ==============================================================================
# test_offset.py : known answers of the amplifier offset bisection
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from jinsa import ngspice, offset

ROOT = Path(__file__).resolve().parents[1]
RESOLUTION = 2 * offset.SPAN_MV / 2 ** (offset.STEPS + 1)


def step_at(threshold):
    """A decision that reads 1 above threshold."""
    return lambda differential: differential > threshold


# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("threshold", [3.7, -3.7, 0.0, 41.3, -59.9])
def test_bisection_finds_the_step(threshold):
    found = offset.bisect(step_at(threshold), -offset.SPAN_MV, offset.SPAN_MV, offset.STEPS)
    assert abs(found - threshold) <= RESOLUTION


def test_bisection_keeps_the_sign():
    above = offset.bisect(step_at(3.7), -60, 60, 12)
    below = offset.bisect(step_at(-3.7), -60, 60, 12)
    assert above == pytest.approx(3.7, abs=0.015)
    assert below == pytest.approx(-3.7, abs=0.015)


def test_bisection_uses_a_fixed_count():
    calls = []

    def decide(differential):
        calls.append(differential)
        return differential > 3.7

    offset.bisect(decide, -60, 60, 12)
    assert len(calls) == 14
    assert calls[:2] == [-60, 60]


def test_wrong_way_flip_raises():
    with pytest.raises(offset.OffsetError, match="wrong way"):
        offset.bisect(lambda differential: differential < 3.7, -60, 60, 12)


@pytest.mark.parametrize("answer", [False, True])
def test_no_flip_raises(answer):
    with pytest.raises(offset.OffsetError, match="never flips"):
        offset.bisect(lambda differential: answer, -60, 60, 12)


def test_step_outside_the_span_raises():
    with pytest.raises(offset.OffsetError):
        offset.bisect(step_at(75.0), -60, 60, 12)


@pytest.mark.parametrize("low, high, steps", [(60, -60, 12), (5, 5, 12), (-60, 60, 0)])
def test_bad_span_raises(low, high, steps):
    with pytest.raises(ValueError):
        offset.bisect(step_at(0), low, high, steps)


# ------------------------------------------------------------------------------
# Reading a decision
# ------------------------------------------------------------------------------

def figures(dout, out, outb, vdd=1.2):
    return {"vdd_v": vdd, "dout_v": dout, "out_v": out, "outb_v": outb}


def test_decision_reads_one_and_zero():
    assert offset.decision(figures(1.2, 1.19, 0.01)) is True
    assert offset.decision(figures(0.0, 0.01, 1.19)) is False


@pytest.mark.parametrize("values", [
    (1.2, 0.01, 1.19),     # DOUT against the amplifier
    (0.0, 1.19, 0.01),     # DOUT against the amplifier
    (1.2, 1.19, 1.19),     # amplifier undecided
    (0.6, 1.19, 0.01),     # DOUT mid-rail
    (1.2, 0.70, 0.01),     # amplifier short of its rail
])
def test_inconsistent_decision_raises(values):
    with pytest.raises(offset.OffsetError):
        offset.decision(figures(*values))


def test_zero_supply_raises():
    with pytest.raises(offset.OffsetError):
        offset.decision(figures(0.0, 0.0, 0.0, vdd=0.0))


def test_garbled_log_raises():
    log = "dout_v = 1.2\nout_v = 1.19\nout_b = 0.0x1\nvdd_v = 1.2\n"
    with pytest.raises(ngspice.SimulationError):
        ngspice.parse(log, offset.WANTED)


def test_missing_log_value_raises():
    with pytest.raises(ngspice.SimulationError):
        ngspice.parse("Error: simulation interrupted\n", offset.WANTED)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def drops(deck):
    """The drops of BL0 and BLB0 in volts, as the deck's sources set them."""
    bl = re.search(r"^VBL\s.*\{vdd-([0-9.]+)\}\)$", deck, re.M)
    blb = re.search(r"^VBLB\s.*\{vdd-([0-9.]+)\}\)$", deck, re.M)
    return float(bl[1]), float(blb[1])


def test_positive_differential_pulls_blb():
    assert drops(offset.body(5.0, "cells.spice")) == (0.0, pytest.approx(0.005))


def test_negative_differential_pulls_bl():
    assert drops(offset.body(-5.0, "cells.spice")) == (pytest.approx(0.005), 0.0)


def test_command_without_header_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    done = subprocess.run([sys.executable, "-m", "jinsa.offset"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "offset_mv" not in done.stdout
