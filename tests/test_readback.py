# ==============================================================================
# test_readback.py : bit errors, pulses, access time and supply figures
# ==============================================================================

import numpy as np
import pytest

from jinsa import readback
from jinsa.readback import CORE
from jinsa.stimulus import PERIOD, Cycle, Stimulus

VDD  = 1.2
STEP = 10e-12


def ramp(time, start, rising, width=50e-12):
    """0 to VDD (or VDD to 0) in width from start."""
    level = np.clip((time - start) / width, 0, 1)
    return VDD * (level if rising else 1 - level)


def pulse(time, start, stop):
    return ramp(time, start, True) * (1 - ramp(time, stop, True) / VDD)


def macro(pattern, access=1.5e-9, extra_se=None, extra_wordline=None, stuck=None, data=None):
    """Waveforms of a healthy macro running pattern, with faults laid on top."""
    time = np.arange(0, pattern.stop() + STEP, STEP)
    waves = {"time": time, "v(clk)": np.zeros_like(time)}
    for name in ["se"] + [f"wl{r}" for r in range(16)] + [f"bl{c}" for c in range(16)] + [f"blb{c}" for c in range(16)]:
        waves[f"v({CORE}.{name})"] = np.zeros_like(time) if not name.startswith("bl") else np.full_like(time, VDD)
    outputs = np.zeros((4, len(time)))
    reads = iter(data or [read["data"] for read in pattern.expectations()])
    for k, cycle in enumerate(pattern.cycles):
        edge = pattern.edge(k)
        waves["v(clk)"] += pulse(time, edge, edge + PERIOD / 2)
        if cycle.op == "idle":
            continue
        row = cycle.address >> 2
        waves[f"v({CORE}.wl{row})"] += pulse(time, edge + 0.5e-9, edge + (1.0e-9 if cycle.op == "read" else PERIOD / 2))
        if cycle.op == "read":
            waves[f"v({CORE}.se)"] += pulse(time, edge + 0.9e-9, edge + PERIOD / 2)
            word = next(reads)
            for bit in range(4):
                level = VDD * ((word >> bit) & 1)
                moved = time >= edge + access
                outputs[bit][moved] = level
    for bit in range(4):
        waves[f"v(dout{bit})"] = outputs[bit]
    if stuck is not None:
        waves[f"v(dout{stuck})"][:] = VDD / 2
    if extra_se is not None:
        waves[f"v({CORE}.se)"] += pulse(time, extra_se, extra_se + 0.3e-9)
    if extra_wordline is not None:
        waves[f"v({CORE}.wl1)"] += pulse(time, extra_wordline, extra_wordline + 0.3e-9)
    return waves


def summary_of(cycles):
    pattern = Stimulus("t", cycles)
    return pattern, pattern.summary()


CYCLES = [Cycle(), Cycle("write", 5, 0b0110), Cycle("read", 5), Cycle("read", 4), Cycle("read", 5), Cycle()]


def test_clean_run_has_no_errors_and_exact_access():
    pattern, summary = summary_of(CYCLES)
    figures, rows = readback.analyse(macro(pattern, access=1.5e-9), summary, VDD)
    assert figures["bit_errors"] == 0
    assert figures["pulse_faults"] == 0
    assert figures["t_access_ns"] == pytest.approx(1.5 - 0.025, abs=0.02)
    assert [row["read"] for row in rows] == [0b0110, 0, 0b0110]


def test_access_time_scales_with_the_delay():
    pattern, summary = summary_of(CYCLES)
    slow, _ = readback.analyse(macro(pattern, access=3.0e-9), summary, VDD)
    fast, _ = readback.analyse(macro(pattern, access=1.5e-9), summary, VDD)
    assert slow["t_access_ns"] - fast["t_access_ns"] == pytest.approx(1.5, abs=0.02)


def test_wrong_word_counts_each_bit():
    pattern, summary = summary_of(CYCLES)
    figures, rows = readback.analyse(macro(pattern, data=[0b0110, 0b0001, 0b1001]), summary, VDD)
    assert figures["bit_errors"] == 1 + 4
    assert [row["errors"] for row in rows] == [0, 1, 4]


def test_undecided_output_is_an_error():
    pattern, summary = summary_of(CYCLES)
    figures, _ = readback.analyse(macro(pattern, stuck=2), summary, VDD)
    assert figures["bit_errors"] == 3


def test_se_in_a_write_is_a_fault():
    pattern, summary = summary_of(CYCLES)
    figures, _ = readback.analyse(macro(pattern, extra_se=pattern.edge(1) + 5e-9), summary, VDD)
    assert figures["pulse_faults"] == 1


def test_second_wordline_pulse_in_a_read_is_a_fault():
    pattern, summary = summary_of(CYCLES)
    figures, _ = readback.analyse(macro(pattern, extra_wordline=pattern.edge(2) + 5e-9), summary, VDD)
    assert figures["pulse_faults"] == 1
    figures, _ = readback.analyse(macro(pattern, extra_wordline=pattern.edge(2) + PERIOD / 2 + 5e-9), summary, VDD)
    assert figures["pulse_faults"] == 1


def test_pulses_are_counted_for_each_read():
    pattern, summary = summary_of(CYCLES)
    _, rows = readback.analyse(macro(pattern, extra_wordline=pattern.edge(3) + 5e-9), summary, VDD)
    assert [(row["wordline_pulses"], row["se_pulses"]) for row in rows] == [(1, 1), (2, 1), (1, 1)]


def test_se_to_wordline_fall():
    pattern, summary = summary_of(CYCLES)
    figures, rows = readback.analyse(macro(pattern), summary, VDD)
    assert figures["se_to_wordline_fall_ps"] == pytest.approx(100, abs=5)


def test_supply_mean_and_sign():
    time = np.arange(0, 10e-9 + STEP, STEP)
    waves = {"time": time}
    for n, block in enumerate(readback.BLOCKS):
        waves[f"i(v{block})"] = np.full_like(time, -1e-6 * (n + 1))
    waves["i(vslice)"] = np.where(time < 5e-9, -2e-6, -6e-6)
    currents = readback.supply(waves, 0, 10e-9)
    assert currents["ctrl"] == pytest.approx(1e-6)
    assert currents["array"] == pytest.approx(4e-6)
    assert currents["slice"] == pytest.approx(4e-6, rel=1e-2)
    with pytest.raises(readback.WaveError):
        readback.supply(waves, 5e-9, 20e-9)


def test_missing_or_garbled_files_fail(tmp_path):
    with pytest.raises(readback.WaveError):
        readback.load(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(clk)\n0 0\n1e-9 zero\n2e-9 1.2\n")
    with pytest.raises(readback.WaveError):
        readback.load(garbled)
    short = tmp_path / "short.txt"
    short.write_text("time v(clk)\n0 0 1\n1e-9 1.2 1\n2e-9 0 1\n")
    with pytest.raises(readback.WaveError):
        readback.load(short)


def test_missing_waveform_fails():
    pattern, summary = summary_of(CYCLES)
    waves = macro(pattern)
    del waves[f"v({CORE}.wl3)"]
    with pytest.raises(readback.WaveError):
        readback.analyse(waves, summary, VDD)


def supplies_of(pattern, levels):
    """Waveforms of the five supplies, drawing levels[k] amperes in all during read k's cycle."""
    time = np.arange(0, pattern.stop() + STEP, STEP)
    drawn = np.zeros_like(time)
    for read, level in zip(pattern.expectations(), levels):
        drawn[(time >= read["edge"]) & (time < read["edge"] + PERIOD)] = level
    waves = {"time": time}
    for block in readback.BLOCKS:
        waves[f"i(v{block})"] = -drawn / len(readback.BLOCKS)
    return waves


ENERGY_CYCLES = [Cycle(), Cycle("read", 0), Cycle("read", 63), Cycle("read", 0), Cycle()]


def test_read_energy_is_vdd_times_charge_of_each_cycle():
    pattern, summary = summary_of(ENERGY_CYCLES)
    reads = readback.energies(supplies_of(pattern, [50e-6, 80e-6, 60e-6]), summary, VDD)
    expected = [1e12 * VDD * PERIOD * level for level in (50e-6, 80e-6, 60e-6)]
    assert [read["energy_pj"] for read in reads] == pytest.approx(expected, rel=2e-3)
    assert [read["address"] for read in reads] == [0, 63, 0]
    assert reads[1]["currents"]["slice"] == pytest.approx(80e-6 / len(readback.BLOCKS), rel=2e-3)


@pytest.mark.parametrize("levels", [(50e-6, 80e-6, 60e-6), (80e-6, 50e-6, 60e-6), (60e-6, 50e-6, 80e-6)])
def test_worst_read_is_the_largest_in_any_order(levels):
    pattern, summary = summary_of(ENERGY_CYCLES)
    reads = readback.energies(supplies_of(pattern, levels), summary, VDD)
    worst = max(reads, key=lambda read: read["energy_pj"])
    assert worst["cycle"] == 1 + levels.index(80e-6)
    assert worst["energy_pj"] == pytest.approx(1e12 * VDD * PERIOD * 80e-6, rel=2e-3)


def test_read_energy_needs_reads_and_supplies():
    pattern, summary = summary_of(ENERGY_CYCLES)
    waves = supplies_of(pattern, [50e-6, 80e-6, 60e-6])
    with pytest.raises(readback.WaveError):
        readback.energies(waves, dict(summary, reads=[]), VDD)
    del waves["i(vdelay)"]
    with pytest.raises(readback.WaveError):
        readback.energies(waves, summary, VDD)
