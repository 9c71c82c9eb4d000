# ==============================================================================
# model.py : transistor figures and yield of the real-number model
# ==============================================================================
"""Parameters of the real-number model, measured on the transistors, and the model's reads.

Run by the sign-off run as a command bench at one corner. Every value of
model_parameters.txt and every figure named transistor_..., cpu_... or by
a quantity of the parameter file comes from a simulation of transistors
through $SIGNOFF_HEADER and $SIGNOFF_NETLIST. The cells, the delay line,
the control block and the row decoder come from their schematics, and the
amplifier, its latch and the slice's bitline load from the extracted slice.
Each block quantity is measured twice, at the corner (the header as given)
and at the trim condition (the corner's process at 1.2 V and 27 C), and
once when the two are the same.

Every figure named model_..., yield_pct, dice_..., trim_code... and
trim_reject_... comes from the real-number model in Icarus Verilog, run
with the parameter file of this bench. access_error_pct and
differential_error_mv compare the model with the whole-macro deck.

The decks are these.

1. Cells: twenty repeated bitcells with the kit's mismatch, each holding 0
   on its BL side with BL held at VDD, first with the wordline low
   (leakage) and then high (read current).
2. Read: the array and one extracted slice with column 0 selected and
   the precharge off read row 0 with its worst-column state, every column
   of the slice discharging one line. The held current of one more cell
   over the slope of V(INB) - V(IN) gives the capacitance that the model
   divides by. It is about 8% above what a current step drawn from BL0
   gives, because the neighbouring columns and the falling line pull INB
   down with IN (design note 44).
3. Delay: twenty repeated delay lines with mismatch at code 3, for the
   relative sigma of the delay.
4. Front end: the control block, the delay line, the row decoder and four
   extracted slices with the macro's loads, CLK through a kit buffer, one
   read at each code with TRIM moved at the idle edge before it, then the
   clock stopped for the standby current of everything but the cells.
   Each code's delay is its CLK to SE less the mean CLK to LAUNCH and the
   mean DLY to SE, so it carries the SE driver's slower edge at high codes.
5. Amplifier: twenty extracted slices with mismatch, a coarse staircase of
   input differentials, a fine staircase inside each slice's flipping
   stair, then reads at 10 mV and 100 mV beyond each slice's own flip.
6. Margin: one extracted slice with two columns of cells attached and a
   planted offset, found by bisection (see decision_margin).
7. Whole macro: the corner only, worst-column reads at codes 0, 1, 3 and 7,
   slices 0 and 2 reading one polarity while slices 1 and 3 read the other,
   from which wordline_start is fitted, and codes 0 and 7 give the trim
   step. Two reads at code 5, the top code that the trim sets, follow for
   the project's row top_code_differential. The first, right after code 7,
   read 19 mV to 29 mV more than the second in slices 1 and 3, and a die
   keeps one code, so the row takes the second.

Decks that do not depend on each other run four at a time, so that a
planted fault that reruns this bench alone ends sooner.

The offset follows the model's sign: positive favours reading 1, so it is
the flip point of V(BL) - V(BLB) with its sign turned.
"""

import csv
import math
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import icarus, ngspice, offset, readback, stimulus, trim, trimmed
from .array import COLUMNS, ROWS, cell

REFERENCE_VDD  = trimmed.TRIM_VDD
REFERENCE_TEMP = trimmed.TRIM_TEMP
REPEATS        = 20
CODES          = range(8)
SIGMA_CODE     = 3
MACRO_CODES    = (0, 1, 3, 7)
TOP_READS      = (trim.TOP_CODE, trim.TOP_CODE)   # after the others, so the fit's reads come as before them
FIT_CODES      = (0, 7)
ERROR_CODES    = (1, 3)
OPPOSITE       = 15
PARAMETERS     = "model_parameters.txt"
WORKERS        = 4

# cells
LEAK_WINDOW   = (1.0e-9, 2.0e-9)
WORDLINE_EDGE = 2.0e-9
READ_SAMPLE   = 2.9e-9

# read of the array
READ_WINDOW    = (1.2e-9, 3.2e-9)
READ_LEVELS    = (0.05, 0.25)
READ_SPAN      = 0.025
SMALLEST_DROOP = 1e-6

# delay line
SLOT     = 4e-9
LAUNCHES = 2

# front end
FRONT_WINDOWS  = ((-0.05e-9, 0.25e-9), (0.45e-9, 2.4e-9))
FRONT_MAXIMUM  = "0.5n"
RISE_LEVELS    = (0.3, 0.9)
STANDBY_WINDOW = 5e-9

# amplifier
SPAN           = 0.048
STAIR          = 0.012
FINE_STAIRS    = 4
SETTLE         = 2.4e-9
SE_HIGH        = 0.6e-9
AMPLIFIER_STEP = "0.2n"
WARM           = -0.100
LARGE          = 0.100
SMALL          = 0.010
TIMED          = (WARM, LARGE, -LARGE, SMALL, -SMALL)

# margin
PLANT_CEILING = 0.100
PLANT_STEPS   = 6
MARGIN_HOLD   = 1.0e-9
PRECHARGE     = 1.2e-9
SLOPE_SPAN    = 40e-12

# whole macro
MACRO_MAXIMUM = "0.5n"

# yield
DICE        = 200
SEED        = 20260
LOW_DV      = 0.080
HIGH_DV     = 0.250
DICE_TABLE  = "model_dice.csv"
REASONS     = trim.REJECTS

CPU      = {}
CPU_LOCK = threading.Lock()


class ModelError(RuntimeError):
    """A measurement of the bench is missing, garbled or out of its range."""


# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

def mismatch(header):
    """The header with each `.lib ... mos_CORNER` line turned to mos_CORNER_mismatch.

    The seed of the header stays, so each run draws the same devices.
    """
    text, found = re.subn(r"(?im)^(\s*\.lib\s+\S+\s+mos_[a-z]+)\s*$", r"\1_mismatch", header)
    if not found:
        raise ModelError("the header has no .lib line of a MOS corner to give mismatch")
    if not re.search(r"(?im)^\s*\.option.*\bseed\s*=", text):
        raise ModelError("the header sets no seed, so the mismatch draw is not fixed")
    return text


def condition_of(header):
    """(vdd, temperature) that the header sets."""
    vdd = re.search(r"(?m)^\.param vdd=(\S+)$", header)
    temperature = re.search(r"(?m)^\.temp (\S+)$", header)
    if not vdd or not temperature:
        raise ModelError("the header sets no .param vdd or no .temp")
    return float(vdd[1]), float(temperature[1])


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def simulate(deck, folder, name, wanted=()):
    """Run one deck on one thread as ngspice.run does, and keep its CPU seconds under its name.

    The seconds come from os.wait4 on the run's own process, since two runs
    share the bench's process and its count of children.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log_file,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    key = f"{folder.name}_{name.rstrip('0123456789')}"
    with CPU_LOCK:
        CPU[key] = CPU.get(key, 0.0) + usage.ru_utime + usage.ru_stime
    log = log_path.read_text(errors="replace")
    if process.returncode != 0:
        raise ngspice.SimulationError(f"{name}: ngspice exited with {process.returncode}")
    bad = ngspice.ERROR.search(log)
    if bad:
        raise ngspice.SimulationError(f"{name}: {log[bad.start():].splitlines()[0].strip()}")
    return ngspice.parse(log, wanted)


def waves_of(deck, folder, name):
    simulate(deck, folder, name)
    return readback.load(Path(folder) / f"{name}.txt")


def control(stop, name, step="5p", maximum="20p"):
    return [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step} {stop * 1e9:.4f}n 0 {maximum}",
        f"wrdata {name}.txt all",
        ".endc",
        ".end",
        "",
    ]


def saves(names):
    return [f".save {' '.join(names[i:i + 10])}" for i in range(0, len(names), 10)]


def pwl(points):
    """A PWL of (time in s, value text) corners."""
    corners = " ".join(f"{time * 1e9:.4f}n {value}" for time, value in points)
    return f"PWL({corners})"


def level(volts):
    """The supply less volts, as a parameter expression."""
    return "{vdd}" if volts <= 0 else f"{{vdd-{volts:.7f}}}"


def run_pool(tasks):
    """Run the (name, function) tasks at most WORKERS at a time, in order; a failed task stops the bench."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [(name, pool.submit(function)) for name, function in tasks]
        return {name: future.result() for name, future in futures}


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

QUANTITIES = ["cell_current", "cell_current_sigma", "cell_leakage", "bitline_capacitance"]
QUANTITIES += [f"delay_code{code}" for code in CODES]
QUANTITIES += ["delay_sigma", "clock_to_wordline", "clock_to_launch", "dly_to_se", "wordline_rise",
               "offset_mean", "offset_sigma", "decision_window", "se_to_decision", "regeneration_time",
               "decision_to_dout", "periphery_leakage", "current_droop"]
CORNER_ONLY = ["wordline_start"]


def parameter_names():
    names = ["vdd.reference", "temperature.reference", "vdd.corner", "temperature.corner"]
    names += [f"{quantity}.{side}" for quantity in QUANTITIES for side in ("reference", "corner")]
    return names + [f"{quantity}.corner" for quantity in CORNER_ONLY]


def parameter_text(values, corner_name):
    """The parameter file: `name value` lines, SI units."""
    lines = [f"# model_parameters.txt : real-number model parameters at corner {corner_name}",
             "# Measured on the transistors by bench model, the amplifier on the extracted slice.",
             ""]
    names = parameter_names()
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"no value for {', '.join(missing)}")
    width = max(len(name) for name in names)
    for name in names:
        if not math.isfinite(values[name]):
            raise ModelError(f"{name} is not a number ({values[name]})")
        lines.append(f"{name:<{width}}  {values[name]:.6g}")
    return "\n".join(lines) + "\n"


def read_parameters(text):
    """`name value` lines of a parameter file, with `#` comments."""
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise ModelError(f"line {number} is not `name value`: {line!r}")
        values[words[0]] = float(words[1])
    return values


# ------------------------------------------------------------------------------
# Read equations
# ------------------------------------------------------------------------------

def sigma_over_mean(values):
    values = np.asarray(values, dtype=float)
    if len(values) < 2 or not np.mean(values):
        raise ModelError("a sigma needs two values or more and a mean other than zero")
    return float(np.std(values, ddof=1) / np.mean(values))


def ramp(time, start, rise):
    """Integral of the wordline's share of the cell current, in seconds."""
    elapsed = np.asarray(time, dtype=float) - start
    inside = np.clip(elapsed, 0.0, rise)
    return np.where(elapsed <= 0, 0.0,
                    np.where(elapsed < rise, inside ** 2 / (2 * rise), elapsed - rise / 2))


def droop_law(linear, droop):
    """Differential whose cell current falls by the share droop for each volt of it."""
    linear = np.asarray(linear, dtype=float)
    if abs(droop) < SMALLEST_DROOP:
        return linear
    return -np.expm1(-droop * linear) / droop


def model_dv(time, start, rise, current, leakage, capacitance, droop=0.0, opposite=OPPOSITE):
    """The model's differential of a nominal die at time, never below zero."""
    elapsed = np.maximum(np.asarray(time, dtype=float) - start, 0.0)
    dv = droop_law(current * ramp(time, start, rise) / capacitance, droop) - opposite * leakage * elapsed / capacitance
    return np.maximum(dv, 0.0)


def model_se(values, code, side="corner"):
    return values[f"clock_to_launch.{side}"] + values[f"delay_code{code}.{side}"] + values[f"dly_to_se.{side}"]


def fit_start(points, rise, current, leakage, capacitance, droop=0.0, span=3e-9, step=0.05e-12):
    """wordline_start by least squares over (t_se, dv) points, one unknown.

    Every start from span before the earliest t_se to the latest is tried
    on a grid of step, and the best is refined by a parabola through its
    neighbours.
    """
    times = np.array([time for time, _ in points])
    measured = np.array([dv for _, dv in points])
    if len(points) < 2 or not np.all(np.diff(times) > 0) or not np.all(np.diff(measured) > 0):
        raise ModelError(f"the reads do not grow with the delay: {points}")
    starts = np.arange(times[0] - span, times[-1], step)
    errors = np.array([np.sum((model_dv(times, start, rise, current, leakage, capacitance, droop) - measured) ** 2)
                       for start in starts])
    best = int(np.argmin(errors))
    if best in (0, len(starts) - 1):
        raise ModelError(f"no wordline start from {span * 1e9:.1f} ns before the fastest SE to the slowest fits the reads")
    low, middle, high = errors[best - 1:best + 2]
    bend = low - 2 * middle + high
    shift = 0.5 * (low - high) / bend if bend > 0 else 0.0
    return float(starts[best] + shift * step)


def fit_wordline_start(values, reads):
    """wordline_start.corner from the mean differential of the reads at codes 0 and 7 and the model's own t_se."""
    points = []
    for code in FIT_CODES:
        sensed = [value for read in reads if read["code"] == code for value in read["sensed"]]
        if not sensed:
            raise ModelError(f"no whole-macro read at code {code}")
        points.append((model_se(values, code), float(np.mean(sensed))))
    return fit_start(points, values["wordline_rise.corner"], values["cell_current.corner"],
                     values["cell_leakage.corner"], values["bitline_capacitance.corner"],
                     values["current_droop.corner"])


# ------------------------------------------------------------------------------
# Staircase and bisection
# ------------------------------------------------------------------------------

def staircase(span=SPAN, stair=STAIR):
    """Input differentials from -span to +span in steps of stair, rising."""
    count = int(round(2 * span / stair))
    return [-span + k * stair for k in range(count + 1)]


def flip_point(differentials, reads_one):
    """Differential at which a rising staircase turns from reading 0 to reading 1.

    The count of reads of 0 places the flip, so a lone wrong decision near it
    moves the answer by one step at most. Returns the flip and the number of
    decisions that disagree with it.
    """
    differentials = list(differentials)
    reads_one = [bool(read) for read in reads_one]
    if len(differentials) != len(reads_one) or len(differentials) < 2:
        raise ModelError("a staircase needs two steps or more and one decision a step")
    if any(b <= a for a, b in zip(differentials, differentials[1:])):
        raise ModelError("the staircase does not rise")
    zeros = reads_one.count(False)
    if zeros == 0 or zeros == len(reads_one):
        raise ModelError(f"the decision never flips between {differentials[0]:.4g} V and {differentials[-1]:.4g} V")
    flip = (differentials[zeros - 1] + differentials[zeros]) / 2
    disagree = sum(read != (k >= zeros) for k, read in enumerate(reads_one))
    return flip, disagree


def fine_stairs(low, high, count=FINE_STAIRS):
    """count differentials that split (low, high) into equal parts, rising."""
    return [low + (high - low) * (k + 1) / (count + 1) for k in range(count)]


def bisect_pair(decide, low, high, steps):
    """Two bisections at once, for the two polarities.

    decide takes a pair of inputs and returns a pair of booleans, True for a
    failed read. Each input fails at high and passes at low.
    """
    low, high = list(low), list(high)
    for _ in range(steps):
        middle = [(a + b) / 2 for a, b in zip(low, high)]
        for side, failed in enumerate(decide(middle)):
            if failed:
                high[side] = middle[side]
            else:
                low[side] = middle[side]
    return [(a + b) / 2 for a, b in zip(low, high)]


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def crossing(waves, name, level_v, start, stop, rising):
    """The first crossing of level_v in [start, stop), rising or falling."""
    time = readback.wave(waves, "time")
    times = readback.crossings(time, readback.wave(waves, name), level_v, rising)
    times = times[(times >= start) & (times < stop)]
    if not len(times):
        raise ModelError(f"{name} never {'rises' if rising else 'falls'} through {level_v:.3f} V "
                         f"between {start:.4g} and {stop:.4g} s")
    return float(times[0])


def rise(waves, name, level_v, start, stop=math.inf):
    return crossing(waves, name, level_v, start, stop, True)


def fall(waves, name, level_v, start, stop=math.inf):
    return crossing(waves, name, level_v, start, stop, False)


def mean_between(waves, name, start, stop):
    time = readback.wave(waves, "time")
    value = readback.wave(waves, name)
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

def cells_deck(header):
    lines = ["* model cells : read current and leakage of repeated bitcells with mismatch", header,
             "VSUP supply 0 {vdd}",
             f"VWL  wl     0 {pwl([(0, 0), (WORDLINE_EDGE, 0), (WORDLINE_EDGE + 50e-12, '{vdd}')])}"]
    for k in range(REPEATS):
        lines.append(f"VREAD{k:02d} read{k:02d} 0 {{vdd}}")
        lines.append(f"XCELL{k:02d} read{k:02d} supply wl supply 0 jinsa_bitcell")
        lines.append(f".ic v(xcell{k:02d}.q)=0 v(xcell{k:02d}.qb)={{vdd}}")
    lines += [".option abstol=1e-15"]
    lines += saves([f"i(vread{k:02d})" for k in range(REPEATS)])
    return "\n".join(lines + control(READ_SAMPLE + 0.1e-9, "cells", "10p", "50p"))


def measure_cells(header, folder):
    waves = waves_of(cells_deck(mismatch(header)), folder, "cells")
    time = readback.wave(waves, "time")
    current, leakage = [], []
    for k in range(REPEATS):
        drawn = f"i(vread{k:02d})"
        current.append(-readback.at(time, readback.wave(waves, drawn), READ_SAMPLE))
        leakage.append(-mean_between(waves, drawn, *LEAK_WINDOW))
    if min(current) <= 0 or min(leakage) <= 0:
        raise ModelError("a cell draws no current from its bitline")
    return {"cell_current": float(np.mean(current)), "cell_current_sigma": sigma_over_mean(current),
            "cell_leakage": float(np.mean(leakage))}


# ------------------------------------------------------------------------------
# Bitline
# ------------------------------------------------------------------------------

def read_deck(header):
    """Row 0 of the array read through one extracted slice, every column of the slice discharging."""
    state = stimulus.worst_columns()
    bitlines = [f"bl{c}" if c < 4 else "supply" for c in range(16)]
    complements = [f"blb{c}" if c < 4 else "supply" for c in range(16)]
    rise_at = READ_WINDOW[0]
    lines = ["* model read : row 0 read through the array and an extracted slice, and one cell held at VDD",
             header,
             "VSUP  supply 0 {vdd}",
             f"VPRE  pre_n  0 {pwl([(0, 0), (1.0e-9, 0), (1.05e-9, '{vdd}')])}",
             f"VWL   wl0    0 {pwl([(0, 0), (rise_at, 0), (rise_at + 50e-12, '{vdd}')])}",
             "VOFF  off    0 0",
             "XARRAY " + " ".join(bitlines),
             "+ " + " ".join(complements),
             "+ wl0 " + " ".join(["off"] * 15) + " supply 0 jinsa_array",
             "XSLICE bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 pre_n off supply supply supply",
             "+ off off off off off off dout supply 0 jinsa_slice",
             "XCDOUT dout 0 cparasitic c=15f",
             "VHELD held 0 {vdd}",
             "XHELD held supply wl0 supply 0 jinsa_bitcell",
             ".ic v(xheld.q)=0 v(xheld.qb)={vdd}"]
    for r in range(16):
        for c in range(4):
            q = state[r][c]
            name = f"xarray.{cell(r, c)}"
            lines.append(f".ic v({name}.q)={'{vdd}' if q else '0'} v({name}.qb)={'0' if q else '{vdd}'}")
    lines += saves(["xslice.in", "xslice.inb", "i(vheld)"])
    return "\n".join(lines + control(READ_WINDOW[1], "read"))


def measure_read(header, folder):
    """Slopes of V(INB) - V(IN) in a read once the wordline is up, and the held cell's current then.

    The slope falls as the differential grows, about 10% from 50 mV to
    250 mV at tt, and the model takes that as a cell current that falls
    linearly with the differential. The slope at each level comes from
    the time between READ_SPAN below and above it. The extrapolated slope
    at 0 mV, divided into the held current, is the capacitance that the
    model divides by, so the fall of INB and the pull of the neighbouring
    columns, which the step deck does not move, are in it.
    """
    waves = waves_of(read_deck(header), folder, "read")
    time = readback.wave(waves, "time")
    start, stop = READ_WINDOW
    differential = readback.wave(waves, "xslice.inb") - readback.wave(waves, "xslice.in")
    differential = differential - readback.at(time, differential, start)
    grown = {"differential": differential, "time": time}
    slopes = []
    for level in READ_LEVELS:
        early = rise(grown, "differential", level - READ_SPAN, start, stop)
        late = rise(grown, "differential", level + READ_SPAN, start, stop)
        slopes.append(2 * READ_SPAN / (late - early))
    low, high = READ_LEVELS
    droop = (slopes[0] - slopes[1]) / (slopes[0] * high - slopes[1] * low)
    initial = slopes[0] / (1 - droop * low)
    middle = rise(grown, "differential", (low + high) / 2, start, stop)
    current = -readback.at(time, readback.wave(waves, "i(vheld)"), middle)
    if not current > 0:
        raise ModelError(f"the held cell draws {current:.4g} A")
    return {"bitline_capacitance": current / initial, "current_droop": droop, "read_slope_low": slopes[0],
            "read_slope_high": slopes[1], "read_cell_current": current}


# ------------------------------------------------------------------------------
# Delay line
# ------------------------------------------------------------------------------

def delay_deck(header):
    code = ["{vdd}" if (SIGMA_CODE >> bit) & 1 else "0" for bit in range(3)]
    launches = [1.5e-9 + k * SLOT for k in range(LAUNCHES)]
    lines = ["* model delay : repeated delay lines with mismatch at code 3", header,
             f".include {trimmed.kit_cells()}",
             "VSUP   supply 0 {vdd}",
             "VBENCH bench  0 {vdd}",
             f"VLAUNCH launch_source 0 PULSE(0 {{vdd}} {launches[0] * 1e9:.4f}n 50p 50p 1n {SLOT * 1e9:.4f}n)",
             trimmed.window_grid([(start - 0.1e-9, start + 1.5e-9) for start in launches])]
    for bit in range(3):
        lines.append(f"VTRIM{bit} trim{bit} 0 {code[bit]}")
    for k in range(REPEATS):
        lines += [f"XBLAUNCH{k:02d} launch{k:02d} launch_source bench 0 sg13g2_buf_2",
                  f"XDELAY{k:02d} launch{k:02d} supply trim0 trim1 trim2 dly{k:02d} supply 0 jinsa_delay",
                  f"XCLAUNCH{k:02d} launch{k:02d} 0 cparasitic c=2f",
                  f"XCDLY{k:02d} dly{k:02d} 0 cparasitic c=2f",
                  f"XLDLY{k:02d} load{k:02d} dly{k:02d} supply 0 sg13g2_inv_2"]
    lines += saves([f"{node}{k:02d}" for k in range(REPEATS) for node in ("launch", "dly")])
    return "\n".join(lines + control(LAUNCHES * SLOT, "delay", "10p", "0.2n")), launches


def measure_delay(header, folder, vdd):
    """Relative sigma of the code-3 delay; the first launch only wakes the lines from their DC state."""
    deck, launches = delay_deck(mismatch(header))
    waves = waves_of(deck, folder, "delay")
    start = launches[-1] - 0.5e-9
    delays = []
    for k in range(REPEATS):
        launched = rise(waves, f"launch{k:02d}", vdd / 2, start, start + SLOT)
        delays.append(rise(waves, f"dly{k:02d}", vdd / 2, launched, start + SLOT) - launched)
    return {"delay_sigma": sigma_over_mean(delays), "delay_code3_lines": float(np.mean(delays))}


# ------------------------------------------------------------------------------
# Front end
# ------------------------------------------------------------------------------

def front_pattern():
    """A warm read, then one read of address 0 at each code, each code set at the idle edge before it.

    Returns the pattern of the clocked cycles and the same with two idle
    cycles after it, in which the clock stops low with EN low.
    """
    Cycle = stimulus.Cycle
    cycles = [Cycle(trim=0), Cycle("read", 0, trim=0, tag="warm")]
    for code in CODES:
        if code:
            cycles.append(Cycle(trim=code))
        cycles.append(Cycle("read", 0, trim=code, tag="zero"))
    return stimulus.Stimulus("front", cycles), stimulus.Stimulus("front", cycles + [Cycle(), Cycle()])


def trim_waveform(pattern, bit):
    """TRIM bit moved INPUT_DELAY after the rising edge of each idle cycle that sets a new code."""
    value = lambda cycle: (cycle.trim >> bit) & 1
    points = [(0.0, value(pattern.cycles[0]))]
    for k in range(1, len(pattern.cycles)):
        before, after = pattern.cycles[k - 1], pattern.cycles[k]
        if value(before) == value(after):
            continue
        if after.op != "idle":
            raise ModelError(f"cycle {k} changes the code in a read")
        time = pattern.edge(k) + stimulus.INPUT_DELAY
        points += [(time, value(before)), (time + stimulus.SOURCE_EDGE, value(after))]
    return points


def front_deck(header):
    clocked, held = front_pattern()
    stop = held.stop()
    wordlines = [f"wl{r}" for r in range(16)]
    windows = [(read["edge"] + start, read["edge"] + stop) for read in clocked.expectations()
               if read["tag"] == "zero" for start, stop in FRONT_WINDOWS]
    lines = ["* model front : control, delay line, row decoder and four extracted slices", header,
             f".include {trimmed.kit_cells()}",
             "VCTRL   vdd_ctrl   0 {vdd}",
             "VDELAY  vdd_delay  0 {vdd}",
             "VROWDEC vdd_rowdec 0 {vdd}",
             "VSLICE  vdd_slice  0 {vdd}",
             "VBENCH  vdd_bench  0 {vdd}",
             "VCELLS  vdd_cells  0 {vdd}",
             f"VCLK    clk_source 0 {binary_pwl(clocked.waveform('clk'))}",
             f"VEN     en_source  0 {binary_pwl(held.waveform('en'))}",
             "VLOW    low_source  0 0",
             "XBCLK   clk  clk_source  vdd_bench 0 sg13g2_buf_4",
             "XBEN    en   en_source   vdd_bench 0 sg13g2_buf_1",
             "XBLOW   low  low_source  vdd_bench 0 sg13g2_buf_4"]
    for bit in range(3):
        lines += [f"VTRIM{bit}  trim{bit}_source 0 {binary_pwl(trim_waveform(held, bit))}",
                  f"XBTRIM{bit} trim{bit} trim{bit}_source vdd_bench 0 sg13g2_buf_1"]
    lines += ["", trimmed.window_grid(windows), "",
              "XCTRL clk en low low low low low low low low low low low dly",
              "+ ra0 ra1 ra2 ra3 ran0 ran1 ran2 ran3 yselb0 yselb1 yselb2 yselb3 wsel0 wsel1 wsel2 wsel3",
              "+ d0 d1 d2 d3 launch wlen pre_n se se_b vdd_ctrl 0 jinsa_ctrl",
              "XDELAY launch se_b trim0 trim1 trim2 dly vdd_delay 0 jinsa_delay",
              f"XROWDEC ra0 ra1 ra2 ra3 ran0 ran1 ran2 ran3 wlen {' '.join(wordlines)} vdd_rowdec 0 jinsa_rowdec"]
    for bit in range(4):
        lines += [f"XSLICE{bit} bl{bit}_0 bl{bit}_1 bl{bit}_2 bl{bit}_3 blb{bit}_0 blb{bit}_1 blb{bit}_2 blb{bit}_3",
                  f"+ pre_n yselb0 yselb1 yselb2 yselb3 wsel0 wsel1 wsel2 wsel3 d{bit} se dout{bit} vdd_slice 0 jinsa_slice",
                  f"XCDOUT{bit} dout{bit} 0 cparasitic c=15f"]
        # The array side of each bitline: 8 fF of wire and sixteen drains, about 16 fF.
        for column in range(4):
            lines += [f"XCBL{bit}{column} bl{bit}_{column} 0 cparasitic c=16f",
                      f"XCBLB{bit}{column} blb{bit}_{column} 0 cparasitic c=16f"]
        lines.append(f".ic v(xslice{bit}.latch)=0 v(xslice{bit}.latch_b)={{vdd}}")

    # Row 0 carries the 32 access gates of a read, as in bench spread.
    lines += ["", "* wordline loads"]
    for c in range(16):
        lines.append(f"XG{c:02d}A 0 wl0 0 0 sg13_lv_nmos w=0.20u l=0.13u ng=1")
        lines.append(f"XG{c:02d}B vdd_cells wl0 vdd_cells 0 sg13_lv_nmos w=0.20u l=0.13u ng=1")
    lines += [f"XCWL{r} wl{r} 0 cparasitic c=12f" for r in range(16)]
    wires = [("pre_n", 10), ("se", 10), ("wlen", 6), ("dly", 2), ("launch", 2), ("se_b", 2)]
    wires += [(f"{name}{c}", 10) for c in range(4) for name in ("yselb", "wsel")]
    wires += [(f"{name}{bit}", 4) for bit in range(4) for name in ("ra", "ran")]
    lines += [f"XCW{name} {name} 0 cparasitic c={value}f" for name, value in wires]
    for flop in stimulus.FLOPS:
        name = flop.replace(f"{stimulus.CORE}.", "")
        lines.append(f".ic v({name}.master)=0 v({name}.slave)={{vdd}}")
    lines += saves(["clk", "launch", "wl0", "dly", "se", "i(vctrl)", "i(vdelay)", "i(vrowdec)", "i(vslice)"])
    return "\n".join(lines + control(stop, "front", "10p", FRONT_MAXIMUM)), clocked, held


def binary_pwl(points):
    return pwl([(time, "{vdd}" if value else 0) for time, value in points])


def measure_front(header, folder, vdd):
    deck, clocked, held = front_deck(header)
    waves = waves_of(deck, folder, "front")
    half = vdd / 2
    found = {}
    for read in clocked.expectations():
        if read["tag"] != "zero":
            continue
        edge = read["edge"]
        clock = rise(waves, "clk", half, edge - 1e-9, edge + 1e-9)
        launch = rise(waves, "launch", half, clock, clock + 2e-9)
        dly = rise(waves, "dly", half, launch, launch + 2e-9)
        se = rise(waves, "se", half, dly, dly + 2e-9)
        wordline = rise(waves, "wl0", half, clock, clock + 2e-9)
        rise_start = rise(waves, "wl0", RISE_LEVELS[0] * vdd, clock, wordline + 1e-12)
        rise_end = rise(waves, "wl0", RISE_LEVELS[1] * vdd, wordline, wordline + 1e-9)
        closed = fall(waves, "wl0", half, wordline, wordline + 3e-9)
        found[read["trim"]] = {"launch": launch - clock, "delay": dly - launch, "dly_to_se": se - dly,
                               "wordline": wordline - clock, "rise": rise_end - rise_start,
                               "se": se - clock, "closed": closed - se}
    if sorted(found) != list(CODES):
        raise ModelError(f"the front deck read codes {sorted(found)}")
    stop = held.stop()
    standby = -sum(mean_between(waves, f"i(v{block})", stop - STANDBY_WINDOW, stop)
                   for block in ("ctrl", "delay", "rowdec", "slice"))
    if not standby > 0:
        raise ModelError(f"the periphery draws {standby:.4g} A in standby")
    mean = lambda key: float(np.mean([found[code][key] for code in CODES]))
    # DLY's edge slows with the trim load, so the SE driver's delay grows with
    # the code (96 to 115 ps at tt). Each code's delay takes in that change,
    # so that the model's t_se is the deck's CLK to SE at every code.
    values = {f"delay_code{code}": found[code]["se"] - mean("launch") - mean("dly_to_se") for code in CODES}
    values.update({f"line_delay_code{code}": found[code]["delay"] for code in CODES})
    values.update({"clock_to_wordline": mean("wordline"), "clock_to_launch": mean("launch"),
                   "dly_to_se": mean("dly_to_se"), "wordline_rise": mean("rise"), "periphery_leakage": standby,
                   "wordline_to_se": found[SIGMA_CODE]["se"] - found[SIGMA_CODE]["wordline"],
                   "se_to_wordline_fall": found[SIGMA_CODE]["closed"]})
    values.update({f"front_clock_to_se_code{code}": found[code]["se"] for code in CODES})
    values.update({f"front_{key}_code{code}": found[code][key] for code in (0, 7) for key in ("launch", "dly_to_se")})
    return values


# ------------------------------------------------------------------------------
# Amplifier
# ------------------------------------------------------------------------------

def pulse_starts(count):
    """Start of each SE period; SE rises SETTLE after it."""
    return [k * (SETTLE + SE_HIGH) for k in range(count)]


def amplifier_deck(header, inputs, name):
    """Repeated extracted slices with mismatch, each given its own differentials, one a SE pulse.

    inputs holds one list of V(BL) - V(BLB) a slice, all of one length.
    """
    count = len(inputs[0])
    starts = pulse_starts(count)
    stop = starts[-1] + SETTLE + SE_HIGH + 0.1e-9
    se = [(0, 0)]
    for start in starts:
        fire = start + SETTLE
        se += [(fire, 0), (fire + 50e-12, "{vdd}"), (fire + SE_HIGH, "{vdd}"), (fire + SE_HIGH + 50e-12, 0)]
    windows = [(start + SETTLE - 0.05e-9, start + SETTLE + SE_HIGH) for start in starts]
    shared = all(values == inputs[0] for values in inputs)
    lines = [f"* model {name} : repeated extracted slices with mismatch, one differential a SE pulse", header,
             f".include {trimmed.kit_cells()}",
             "VSUP   supply 0 {vdd}",
             "VBENCH bench  0 {vdd}",
             "VLOW   low    0 0",
             "VCLOCK clock  0 0",
             f"VSE  se_source 0 {pwl(se)}",
             trimmed.window_grid(windows)]
    for k in range(1 if shared else REPEATS):
        bl, blb = [(0, "{vdd}")], [(0, "{vdd}")]
        for value, start in zip(inputs[k], starts):
            bl += [(start, bl[-1][1]), (start + 50e-12, level(-value))]
            blb += [(start, blb[-1][1]), (start + 50e-12, level(value))]
        suffix = "" if shared else f"{k:02d}"
        lines += [f"VBL{suffix}  bls{suffix}  0 {pwl(bl)}", f"VBLB{suffix} blbs{suffix} 0 {pwl(blb)}"]
    for k in range(REPEATS):
        source = "" if shared else f"{k:02d}"
        lines += [f"RBL{k:02d}  bls{source}  bl{k:02d}  5k",
                  f"RBLB{k:02d} blbs{source} blb{k:02d} 5k",
                  f"XCBL{k:02d}  bl{k:02d}  0 cparasitic c=13f",
                  f"XCBLB{k:02d} blb{k:02d} 0 cparasitic c=13f",
                  f"XBSE{k:02d} se{k:02d} se_source bench 0 sg13g2_buf_4",
                  f"XCSE{k:02d} se{k:02d} 0 cparasitic c=40f",
                  f"XSLICE{k:02d} bl{k:02d} side{k:02d} side{k:02d} side{k:02d} blb{k:02d} side{k:02d} side{k:02d} side{k:02d}",
                  f"+ supply low supply supply supply low low low low low se{k:02d} dout{k:02d} supply 0 jinsa_slice",
                  f"XCSIDE{k:02d} side{k:02d} 0 cparasitic c=13f",
                  f"XFLOP{k:02d} capture{k:02d} capture{k:02d}_n clock dout{k:02d} bench bench 0 sg13g2_dfrbp_1",
                  f"XCDOUT{k:02d} dout{k:02d} 0 cparasitic c=15f",
                  f".ic v(xslice{k:02d}.latch)=0 v(xslice{k:02d}.latch_b)={{vdd}}"]
    names = []
    for k in range(REPEATS):
        names += [f"se{k:02d}", f"xslice{k:02d}.out", f"xslice{k:02d}.outb", f"dout{k:02d}"]
    lines += saves(names)
    return "\n".join(lines + control(stop, name, "5p", AMPLIFIER_STEP)), starts


def decisions(waves, k, starts, vdd):
    """(reads one, decision time or None) of slice k at each pulse.

    The decision is the output that falls through VDD/2 while SE is high,
    timed from SE's own rise through VDD/2.
    """
    time = readback.wave(waves, "time")
    out, outb = (readback.wave(waves, f"xslice{k:02d}.{node}") for node in ("out", "outb"))
    half = vdd / 2
    found = []
    for start in starts:
        fired = rise(waves, f"se{k:02d}", half, start, start + SETTLE + SE_HIGH)
        sample = start + SETTLE + SE_HIGH - 20e-12
        reads_one = readback.at(time, outb, sample) < readback.at(time, out, sample)
        try:
            decided = fall(waves, f"xslice{k:02d}.{'outb' if reads_one else 'out'}", half, fired, sample)
        except ModelError:
            decided = None
        found.append((reads_one, None if decided is None else decided - fired))
    return found


def measure_amplifier(header, folder, vdd):
    """Offset from a coarse and a fine staircase, then decision times at 10 mV and 100 mV beyond each flip.

    The coarse staircase, common to every slice, finds the stair in which
    each slice flips, and a fine staircase of each slice's own inside that
    stair places the flip within a fifth of it, after a warm read far on the
    side of 0. The timed reads are taken beyond each slice's own flip, so
    10 mV and 100 mV are the effective inputs of the model's read. Each
    polarity's time is averaged with the other, so an error in the flip
    drops out to first order.
    """
    header = mismatch(header)
    stairs = staircase()
    deck, starts = amplifier_deck(header, [stairs] * REPEATS, "amplifier")
    waves = waves_of(deck, folder, "amplifier")
    brackets, disagree = [], 0
    for k in range(REPEATS):
        reads = [read for read, _ in decisions(waves, k, starts, vdd)]
        _, wrong = flip_point(stairs, reads)
        zeros = reads.count(False)
        brackets.append((stairs[zeros - 1], stairs[zeros]))
        disagree += wrong
    del waves

    # fine staircase inside each slice's stair
    inputs = [[low + WARM] + fine_stairs(low, high) for low, high in brackets]
    deck, starts = amplifier_deck(header, inputs, "fine")
    waves = waves_of(deck, folder, "fine")
    flips = []
    for k, (low, high) in enumerate(brackets):
        found = decisions(waves, k, starts, vdd)
        if found[0][0]:
            raise ModelError(f"slice {k} reads 1 at {1e3 * WARM:+.0f} mV below its stair")
        fine = [low] + inputs[k][1:] + [high]
        flip, wrong = flip_point(fine, [False] + [read for read, _ in found[1:]] + [True])
        flips.append(flip)
        disagree += wrong
    del waves

    # timed reads beyond each slice's own flip
    deck, starts = amplifier_deck(header, [[flip + value for value in TIMED] for flip in flips], "timing")
    waves = waves_of(deck, folder, "timing")
    half = vdd / 2
    times = {value: [] for value in (LARGE, SMALL)}
    outputs = []
    for k in range(REPEATS):
        found = decisions(waves, k, starts, vdd)
        for index, (value, (reads_one, decided)) in enumerate(zip(TIMED, found)):
            if reads_one != (value > 0):
                raise ModelError(f"slice {k} reads {int(reads_one)} at {1e3 * value:+.0f} mV beyond its flip point")
            if decided is None:
                raise ModelError(f"slice {k} decides nothing at {1e3 * value:+.0f} mV beyond its flip point")
            if index == 0:
                continue
            times[abs(value)].append(decided)
            if abs(value) == LARGE:
                fired = rise(waves, f"se{k:02d}", half, starts[index], starts[index] + SETTLE + SE_HIGH)
                moved = (rise if value > 0 else fall)(waves, f"dout{k:02d}", half, fired, starts[index + 1] + SETTLE)
                outputs.append(moved - fired - decided)
    offsets = -np.array(flips)
    large, small = (float(np.mean(times[value])) for value in (LARGE, SMALL))
    return {"offset_mean": float(np.mean(offsets)), "offset_sigma": float(np.std(offsets, ddof=1)),
            "se_to_decision": large, "regeneration_time": (small - large) / math.log(LARGE / SMALL),
            "decision_to_dout": float(np.mean(outputs)), "se_to_decision_small": small,
            "amplifier_disagreeing_decisions": disagree}


# ------------------------------------------------------------------------------
# Decision margin
# ------------------------------------------------------------------------------

PLANTED = "model_slice_planted"


def planted_slice(netlist):
    """A copy of the extracted jinsa_slice whose input pair takes its gates from two new ports.

    The copy, model_slice_planted, adds the ports IN_TAP and INB_TAP (the
    amplifier inputs as the mux drives them) and PAIR_IN and PAIR_INB (the
    gates of the input pair). A source between them plants an offset in the
    pair alone, and the bitline-gated devices keep the true inputs.
    """
    match = re.search(r"(?ims)^\s*\.subckt\s+jinsa_slice\b.*?^\s*\.ends\b[^\n]*", netlist)
    if not match:
        raise ModelError("$SIGNOFF_NETLIST holds no jinsa_slice")
    text = match[0] + "\n"
    lines, found = offset.statements(text)
    moved = []
    for words in found:
        device = offset.mosfet(words)
        if not device:
            continue
        drain, gate, source, model = device
        ends = {offset.leaf(drain), offset.leaf(source)}
        if "nmos" in model and offset.leaf(gate) in ("in", "inb") and "tail" in ends:
            moved.append((words[2], "pair_" + offset.leaf(gate)))
    sides = sorted({name for _, name in moved})
    if sides != ["pair_in", "pair_inb"]:
        raise ModelError(f"found no input pair on IN and INB in the extracted slice ({len(moved)} devices)")
    for (number, start, end, _), name in sorted(moved, reverse=True):
        lines[number] = lines[number][:start] + name + lines[number][end:]
    text = "".join(lines)
    text = re.sub(r"(?im)^(\s*\.subckt\s+)jinsa_slice\b([^\n]*)",
                  lambda m: f"{m[1]}{PLANTED}{m[2]} in_tap inb_tap pair_in pair_inb", text, count=1)
    text = re.sub(r"(?im)^(\s*\.ends)\b.*$", r"\1", text)
    # The taps join the slice's own nets through zero-volt sources.
    body = text.rstrip().rsplit("\n", 1)
    return body[0] + "\nVTAPIN in_tap in 0\nVTAPINB inb_tap inb 0\n" + body[1] + "\n", len(moved)


def margin_deck(header, netlist, plants, wordline_to_se, se_to_fall, name="margin"):
    """Two reads of a slice with columns 0 and 1 of cells attached, each against a planted offset.

    Column 0 holds 0 in row 0 and 1 below, column 1 the inverse, as the
    worst columns of bench trimmed. In the read of 0 the gate of the input
    pair on IN sits plants[0] above IN, and in the read of 1 the gate on INB
    sits plants[1] above INB, which works against the read.
    """
    reads = []
    start = PRECHARGE
    for column in (0, 1):
        opened = start + 0.2e-9
        fired = opened + wordline_to_se
        closed = fired + se_to_fall
        done = fired + MARGIN_HOLD
        reads.append({"column": column, "plant": start - PRECHARGE / 2, "release": start, "open": opened,
                      "fire": fired, "close": closed, "done": done})
        start = done + 0.1e-9 + PRECHARGE
    stop = reads[-1]["done"] + 0.1e-9

    def pulses(key_on, key_off, high="{vdd}", only=None):
        points = [(0, 0)]
        for index, read in enumerate(reads):
            value = high if only is None or index == only else 0
            points += [(read[key_on], 0), (read[key_on] + 50e-12, value),
                       (read[key_off], value), (read[key_off] + 50e-12, 0)]
        return pwl(points)

    precharge = [(0, 0)]
    for read in reads:
        precharge += [(read["release"], 0), (read["release"] + 50e-12, "{vdd}"),
                      (read["done"] + 0.1e-9, "{vdd}"), (read["done"] + 0.15e-9, 0)]
    select = {0: [(0, 0)], 1: [(0, "{vdd}")]}
    switch = reads[0]["done"] + 0.3e-9
    select[0] += [(switch, 0), (switch + 50e-12, "{vdd}")]
    select[1] += [(switch, "{vdd}"), (switch + 50e-12, 0)]
    planted, _ = planted_slice(netlist)

    lines = ["* model margin : decision against a planted offset, columns attached", header,
             f".include {trimmed.kit_cells()}",
             planted,
             "VSUP   supply 0 {vdd}",
             "VBENCH bench  0 {vdd}",
             "VLOW   low    0 0",
             f"VWLS  wl_source  0 {pulses('open', 'close')}",
             f"VSES  se_source  0 {pulses('fire', 'done')}",
             f"VPRES pre_source 0 {pwl(precharge)}",
             f"VYS0  ys0_source 0 {pwl(select[0])}",
             f"VYS1  ys1_source 0 {pwl(select[1])}",
             "XBWL  wl0    wl_source  bench 0 sg13g2_buf_4",
             "XBSE  se     se_source  bench 0 sg13g2_buf_4",
             "XBPRE pre_n  pre_source bench 0 sg13g2_buf_4",
             "XBYS0 yselb0 ys0_source bench 0 sg13g2_buf_2",
             "XBYS1 yselb1 ys1_source bench 0 sg13g2_buf_2",
             "XCSE  se     0 cparasitic c=40f",
             "XCPRE pre_n  0 cparasitic c=10f",
             f"VPLANT0 pair_in  in_tap  {pulses('plant', 'done', f'{plants[0]:.7f}', 0)}",
             f"VPLANT1 pair_inb inb_tap {pulses('plant', 'done', f'{plants[1]:.7f}', 1)}",
             "XSLICE col_bl0 col_bl1 side side col_blb0 col_blb1 side side",
             f"+ pre_n yselb0 yselb1 supply supply low low low low low se dout supply 0 in_tap inb_tap pair_in pair_inb {PLANTED}",
             "XCSIDE side 0 cparasitic c=16f",
             "XCDOUT dout 0 cparasitic c=15f",
             "XCWL wl0 0 cparasitic c=12f"]
    state = stimulus.worst_columns()
    for column in (0, 1):
        lines += [f"XCBL{column}  col_bl{column}  0 cparasitic c=8f",
                  f"XCBLB{column} col_blb{column} 0 cparasitic c=8f"]
        for r in range(16):
            wordline = "wl0" if r == 0 else "low"
            lines.append(f"XR{r}C{column} col_bl{column} col_blb{column} {wordline} supply 0 jinsa_bitcell")
            q = state[r][column]
            lines.append(f".ic v(xr{r}c{column}.q)={'{vdd}' if q else '0'} v(xr{r}c{column}.qb)={'0' if q else '{vdd}'}")
    # The other fourteen columns' access gates on row 0
    for c in range(14):
        lines.append(f"XG{c:02d}A low wl0 low low sg13_lv_nmos w=0.20u l=0.13u ng=1")
        lines.append(f"XG{c:02d}B supply wl0 supply low sg13_lv_nmos w=0.20u l=0.13u ng=1")
    lines.append(".ic v(xslice.latch)=0 v(xslice.latch_b)={vdd}")
    lines += saves(["se", "wl0", "in_tap", "inb_tap", "xslice.out", "xslice.outb"])
    return "\n".join(lines + control(stop, name, "5p", "20p")), reads


def margin_run(header, folder, plants, timing, vdd, runs):
    name = f"margin{len(runs):02d}"
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    deck, reads = margin_deck(header, netlist, plants, *timing, name=name)
    waves = waves_of(deck, folder, name)
    time = readback.wave(waves, "time")
    half = vdd / 2
    inputs = readback.wave(waves, "in_tap") - readback.wave(waves, "inb_tap")
    found = []
    for read, plant in zip(reads, plants):
        sign = 1.0 if read["column"] == 1 else -1.0
        fired = rise(waves, "se", half, read["fire"] - 0.3e-9)
        opened = rise(waves, "wl0", half, read["open"] - 0.3e-9)
        sensed = sign * readback.at(time, inputs, fired)
        slope = (sensed - sign * readback.at(time, inputs, fired - SLOPE_SPAN)) / SLOPE_SPAN
        sample = read["done"] - 20e-12
        out, outb = (readback.at(time, readback.wave(waves, f"xslice.{node}"), sample) for node in ("out", "outb"))
        right, wrong = (outb, out) if sign > 0 else (out, outb)
        failed = not (right < half < wrong)
        found.append({"plant": plant, "column_dv": sensed, "slope": slope, "failed": failed,
                      "wordline_to_se": fired - opened})
    runs.append(found)
    return found


def decision_margin(header, folder, vdd, timing):
    """Differential that the joined column adds during the decision, and the time it stands for.

    The extracted slice reads a worst-column cell of column 0 (a 0) and of
    column 1 (a 1) with its two columns of cells attached, the wordline
    opened wordline_to_se ahead of SE and closed se_to_wordline_fall after
    it, as the front end at code 3 does. A source between the mux output
    and the gate of the input pair on the falling side plants an offset P
    against the read, in the pair alone, so the column stays joined to the
    amplifier's inputs and to its bitline-gated devices. It steps during the
    precharge, so the charge that the gate draws is restored. The column's
    differential at SE, dv, is read at the mux output. P is raised by
    bisection until the read fails, at P*. There dv - P* + margin equals the
    amplifier's own offset against the read, measured with stiff inputs as
    in the amplifier deck. Averaged over the two polarities that offset
    drops out, so the margin is the mean of P* - dv.

    The bisection runs from P = dv, where the read passes whenever the
    margin exceeds the amplifier's own offset, to dv + 100 mV, which the
    second run proves to fail. A margin found within one final step of dv
    stops the bench, since the first bound was then not a pass. The
    decision window is the margin over the column's differential slope
    over the SLOPE_SPAN before SE.
    """
    runs = []
    first = margin_run(header, folder, (0.0, 0.0), timing, vdd, runs)
    if any(read["failed"] for read in first):
        raise ModelError("a read fails with no planted offset")
    floor = [read["column_dv"] for read in first]
    ceiling = [read["column_dv"] + PLANT_CEILING for read in first]
    last = margin_run(header, folder, ceiling, timing, vdd, runs)
    if not all(read["failed"] for read in last):
        raise ModelError(f"a read passes {1e3 * PLANT_CEILING:.0f} mV of plant beyond its own differential")
    found = bisect_pair(lambda plants: [read["failed"] for read in margin_run(header, folder, plants, timing, vdd, runs)],
                        floor, ceiling, PLANT_STEPS)
    resolution = PLANT_CEILING / 2 ** PLANT_STEPS
    if any(plant - low <= resolution for plant, low in zip(found, floor)):
        raise ModelError("the decision margin lies below the amplifier's own offset, under the bisection's first bound")
    column_dv = [float(np.mean([run[side]["column_dv"] for run in runs])) for side in (0, 1)]
    margins = [plant - dv for plant, dv in zip(found, column_dv)]
    slope = float(np.mean([read["slope"] for read in first]))
    if not slope > 0:
        raise ModelError(f"the column's differential does not grow at SE ({slope:.4g} V/s)")
    margin = float(np.mean(margins))
    return {"decision_window": margin / slope, "decision_margin": margin, "margin_zero": margins[0],
            "margin_one": margins[1], "margin_column_dv": float(np.mean(column_dv)), "margin_column_slope": slope,
            "margin_runs": len(runs),
            "margin_wordline_to_se": float(np.mean([read["wordline_to_se"] for run in runs for read in run]))}


# ------------------------------------------------------------------------------
# Whole macro
# ------------------------------------------------------------------------------

def split_columns():
    """The worst columns, with columns 0 and 1 swapped in slices 1 and 3.

    A read of address 0 then reads a worst-column 0 in slices 0 and 2 and a
    worst-column 1 in slices 1 and 3, and address 1 the inverse, so one read
    covers both polarities.
    """
    state = stimulus.worst_columns()
    for bit in (1, 3):
        for row in state:
            row[4 * bit], row[4 * bit + 1] = row[4 * bit + 1], row[4 * bit]
    return state


def macro_pattern(codes=MACRO_CODES + TOP_READS):
    """Worst-column reads at each code after a warm read, the code set at an idle cycle before its read.

    Addresses 0 and 1 alternate, so every bit of DOUT moves at every read.
    The warm read takes column 3, whose row 0 holds the inverse of address 0.
    """
    Cycle = stimulus.Cycle
    cycles = [Cycle(trim=codes[0]), Cycle("read", 3, trim=codes[0], tag="warm")]
    for index, code in enumerate(codes):
        if index:
            cycles.append(Cycle(trim=code))
        address = index % 2
        cycles.append(Cycle("read", address, trim=code, tag=("zero", "one")[address]))
    return stimulus.Stimulus("model_reads", cycles, split_columns())


def macro_deck(header, pattern, root):
    """The whole-macro deck of bench trimmed, with a longer step outside the step grid's windows."""
    text, found = re.subn(r"(?m)^(tran 20p \S+ 0 )0\.1n$", rf"\g<1>{MACRO_MAXIMUM}", trimmed.deck(header, pattern, root))
    if found != 1:
        raise ModelError("the whole-macro deck of bench trimmed has no tran line to change")
    return text


def macro_reads(header, folder, root, vdd, codes=MACRO_CODES + TOP_READS, name="macro"):
    """Differential at SE, SE time and access time of each measured read of the corner's whole macro.

    The deck runs in the subfolder name of folder. Each read gives, by
    polarity, the mean differential of the slices that read it and the
    latest DOUT of those slices.
    """
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    pattern = macro_pattern(codes)
    pattern.write(folder)
    simulate(macro_deck(header, pattern, root), folder, pattern.name, wanted=["near_trip_cells"])
    waves = readback.load(folder / "waves.txt")
    results, rows, worst = trimmed.worst_reads(waves, pattern, vdd)
    half = vdd / 2
    reads = pattern.expectations()
    previous = {read["cycle"]: before["data"] for before, read in zip(reads, reads[1:])}
    found = []
    for row in worst:
        edge = row["edge"]
        clock = rise(waves, "clk", half, edge - 1e-9, edge + 1e-9)
        se = rise(waves, f"{readback.CORE}.se", half, clock)
        read = {"code": row["trim"], "tag": row["tag"], "errors": row["errors"], "sensed": row["sensed"],
                "clock_to_se": se - clock}
        for polarity in trim.POLARITIES:
            bits = [bit for bit in range(4) if (row["expected"] >> bit) & 1 == polarity]
            if not bits:
                raise ModelError(f"the read of cycle {row['cycle']} reads no {polarity}")
            moved = []
            for bit in bits:
                if not (previous[row["cycle"]] ^ row["expected"]) >> bit & 1:
                    raise ModelError(f"DOUT{bit} does not move in the read of cycle {row['cycle']}")
                moved.append((rise if polarity else fall)(waves, f"dout{bit}", half, clock) - clock)
            read[f"dv{polarity}"] = float(np.mean([row["sensed"][bit] for bit in bits]))
            read[f"access{polarity}"] = max(moved)
        found.append(read)
    return results, found


def trim_steps(reads, fastest=0, slowest=7):
    """Each slice's mean step of one code, from its reads at the fastest and slowest codes.

    The two reads alternate addresses, so each slice reads the opposite
    polarity at the slowest code.
    """
    found = {}
    for code in (fastest, slowest):
        chosen = [read["sensed"] for read in reads if read["code"] == code]
        if len(chosen) != 1:
            raise ModelError(f"{len(chosen)} whole-macro reads at code {code}, expected one")
        found[code] = chosen[0]
    return [(slow - fast) / (slowest - fastest) for fast, slow in zip(found[fastest], found[slowest])]


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def relative_error_pct(pairs):
    """Largest |model - transistor| / transistor of (model, transistor) pairs, in percent."""
    pairs = list(pairs)
    if not pairs or any(not transistor > 0 for _, transistor in pairs):
        raise ModelError("an error figure needs pairs with a positive transistor value")
    return max(abs(model - transistor) / transistor * 100 for model, transistor in pairs)


def absolute_error(pairs):
    pairs = list(pairs)
    if not pairs:
        raise ModelError("an error figure needs pairs")
    return max(abs(model - transistor) for model, transistor in pairs)


def comparison_pairs(model_records, transistor_reads, dv_codes):
    """(model, transistor) pairs of access time and of dv at SE.

    model_records holds the model's corner record of each code, and
    transistor_reads the whole-macro reads. Access pairs come from every
    read and polarity, dv pairs from the reads at dv_codes.
    """
    access, differential = [], []
    for read in transistor_reads:
        record = model_records[read["code"]]
        for polarity in trim.POLARITIES:
            access.append((record["access"], read[f"access{polarity}"]))
            if read["code"] in dv_codes:
                differential.append((record[f"dv{polarity}"], read[f"dv{polarity}"]))
    return access, differential


def nominal_model(folder, parameters):
    """The model's nominal die: its trim and its corner records of every code."""
    result = icarus.run_dice(folder, parameters, [[0.0] * len(icarus.DIE_FIELDS)])
    chosen = icarus.trim_dice(result)[0]["trim"]
    return chosen, result["dice"][0]["corner"]


def draw_dice(count, seed, offset_sigma, cell_sigma, delay_sigma):
    """count dice in the order of the interface's dice file, from numpy's default generator.

    Offsets are in volts at the trim condition, cell and delay errors
    relative; the model scales each to the corner by the ratio of sigmas.
    """
    generator = np.random.default_rng(seed)
    offsets = generator.normal(0.0, offset_sigma, (count, 4))
    cells = generator.normal(0.0, cell_sigma, (count, 8))
    delays = generator.normal(0.0, delay_sigma, (count, 1))
    return np.hstack([offsets, cells, delays]).tolist()


def die_outcome(chosen, record, low=LOW_DV, high=HIGH_DV):
    """(good, worst dv at the corner or None, band) of one die from its trim and its corner record there."""
    if chosen.code is None:
        return False, None, "rejected"
    worst = min(record["dv0"], record["dv1"])
    best = max(record["dv0"], record["dv1"])
    correct = record["pass0"] == 1 and record["pass1"] == 1
    band = "under" if worst < low else "over" if best > high else "inside"
    return correct and band == "inside", worst, band


def yield_counts(trimmed_dice):
    """Figures of the yield run from icarus.trim_dice's answer."""
    count = len(trimmed_dice)
    if not count:
        raise ModelError("the yield run holds no dice")
    figures = {f"trim_code{code}_dice": 0 for code in CODES}
    figures.update({f"trim_reject_{reason}_dice": 0 for reason in REASONS})
    good = under = over = 0
    rows = []
    for number, die in enumerate(trimmed_dice):
        chosen = die["trim"]
        if chosen.code is None:
            if chosen.reason not in REASONS:
                raise ModelError(f"die {number} is rejected for an unknown reason {chosen.reason}")
            figures[f"trim_reject_{chosen.reason}_dice"] += 1
        else:
            figures[f"trim_code{chosen.code}_dice"] += 1
        passed, worst, band = die_outcome(chosen, die["corner"])
        good += passed
        under += band == "under"
        over += band == "over"
        rows.append({"die": number, "code": "" if chosen.code is None else chosen.code, "reason": chosen.reason,
                     "worst_corner_dv_mv": "" if worst is None else f"{1e3 * worst:.3f}", "good": int(passed)})
    figures.update({"yield_pct": 100 * good / count, "dice_under_80_pct": 100 * under / count,
                    "dice_over_250_pct": 100 * over / count})
    return figures, rows


def write_dice_table(path, rows):
    with open(path, "w", newline="") as table:
        writer = csv.DictWriter(table, fieldnames=["die", "code", "reason", "worst_corner_dv_mv", "good"])
        writer.writeheader()
        writer.writerows(rows)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

UNITS = {"cell_current": ("ua", 1e6), "cell_current_sigma": ("pct", 100), "cell_leakage": ("pa", 1e12),
         "bitline_capacitance": ("ff", 1e15), "delay_sigma": ("pct", 100), "offset_mean": ("mv", 1e3),
         "offset_sigma": ("mv", 1e3), "decision_margin": ("mv", 1e3), "periphery_leakage": ("na", 1e9),
         "margin_zero": ("mv", 1e3), "margin_one": ("mv", 1e3), "margin_column_dv": ("mv", 1e3),
         "margin_column_slope": ("mv_per_ps", 1e-9), "read_slope_low": ("mv_per_ps", 1e-9),
         "read_slope_high": ("mv_per_ps", 1e-9), "read_cell_current": ("ua", 1e6), "current_droop": ("per_v", 1),
         "amplifier_disagreeing_decisions": ("", 1), "margin_runs": ("", 1)}


def report(name, value):
    if not math.isfinite(value):
        raise ModelError(f"{name} could not be read ({value})")
    print(f"{name} = {value:.6g}")


def report_quantity(name, value, side):
    unit, scale = UNITS.get(name, ("ps", 1e12))
    report(f"{name}_{unit}_{side}" if unit else f"{name}_{side}", value * scale)


def block_tasks(header, folder, vdd, side):
    """Three chains of decks of one condition, each a function that returns its figures."""
    folder = Path(folder) / side

    def front_and_margin():
        values = measure_front(header, folder, vdd)
        timing = (values["wordline_to_se"], values["se_to_wordline_fall"])
        values.update(decision_margin(header, folder, vdd, timing))
        return values

    def small_decks():
        values = measure_cells(header, folder)
        values.update(measure_read(header, folder))
        values.update(measure_delay(header, folder, vdd))
        return values

    return [(f"{side}_amplifier", lambda: measure_amplifier(header, folder, vdd)),
            (f"{side}_front", front_and_margin), (f"{side}_small", small_decks)]


def measure_blocks(header, folder, vdd, side):
    """Every block deck of one condition, WORKERS at a time, with its figures printed."""
    values = {}
    for found in run_pool(block_tasks(header, folder, vdd, side)).values():
        values.update(found)
    for name, value in values.items():
        report_quantity(name, value, side)
    return values


def main():
    root = Path.cwd()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    folder.mkdir(parents=True, exist_ok=True)
    header = ngspice.header()
    for block in ("jinsa_ctrl", "jinsa_delay", "jinsa_rowdec", "jinsa_slice", "jinsa_array", "jinsa_bitcell"):
        if not re.search(rf"(?im)^\s*\.subckt\s+{block}\b", header):
            raise ModelError(f"$SIGNOFF_NETLIST holds no {block}")
    if not re.search(r"(?i)extracted", header):
        raise ModelError("$SIGNOFF_NETLIST holds no extracted slice")
    corner_vdd, corner_temperature = condition_of(header)
    reference = trimmed.conditions(header, REFERENCE_VDD, REFERENCE_TEMP)
    values = {"vdd.reference": REFERENCE_VDD, "temperature.reference": REFERENCE_TEMP,
              "vdd.corner": corner_vdd, "temperature.corner": corner_temperature}
    print(f"corner: {corner_vdd} V, {corner_temperature} C; reference: {REFERENCE_VDD} V, {REFERENCE_TEMP} C")
    same = reference == header

    # transistor decks, WORKERS at a time
    tasks = [("macro", lambda: macro_reads(header, folder, root, corner_vdd))]
    tasks += block_tasks(reference, folder, REFERENCE_VDD, "reference")
    if not same:
        tasks += block_tasks(header, folder, corner_vdd, "corner")
    done = run_pool(tasks)
    for side in ("reference", "corner"):
        measured = {}
        for chain in ("amplifier", "front", "small"):
            measured.update(done[f"{'reference' if same else side}_{chain}"])
        if same and side == "corner":
            print("the corner is the trim condition, so its block figures are those of the reference")
        else:
            for name, value in measured.items():
                report_quantity(name, value, side)
        for name, value in measured.items():
            values[f"{name}.{side}"] = value

    # whole macro at the corner, and the settled read at the top code
    results, reads = done["macro"]
    reads, top = reads[:len(MACRO_CODES)], reads[len(MACRO_CODES):]
    if [read["code"] for read in top] != list(TOP_READS):
        raise ModelError(f"the whole-macro deck read codes {[read['code'] for read in top]} after its fit's reads")
    report("transistor_top_code_max_mv", 1e3 * max(top[-1]["sensed"]))
    report("transistor_top_code_min_mv", 1e3 * min(top[-1]["sensed"]))
    report("transistor_top_code_first_max_mv", 1e3 * max(top[0]["sensed"]))
    values["wordline_start.corner"] = fit_wordline_start(values, reads)
    report("macro_bit_errors", results["bit_errors"])
    report("macro_pulse_faults", results["pulse_faults"])
    report("wordline_start_ps_corner", 1e12 * values["wordline_start.corner"])
    path = folder / PARAMETERS
    path.write_text(parameter_text(values, os.environ.get("SIGNOFF_CORNER", "unnamed")))
    print(f"parameters written to {path}")

    # model's nominal die, and its trimmed code read on the transistors if it is not read yet
    chosen, records = nominal_model(folder / "model_nominal", path)
    if chosen.code is None:
        raise ModelError(f"the model rejects its nominal die at trim: {chosen.reason}")
    report("model_trim_code", chosen.code)
    report("model_trimmed_dv_mv", 1e3 * records[chosen.code]["dv"])
    if chosen.code not in MACRO_CODES:
        more_results, more = macro_reads(header, folder, root, corner_vdd, (chosen.code,), "macro_trimmed")
        report("macro_trimmed_bit_errors", more_results["bit_errors"])
        reads += more
    codes = sorted({read["code"] for read in reads})
    for code in codes:
        chosen_reads = [read for read in reads if read["code"] == code]
        transistor_dv = float(np.mean([read[f"dv{p}"] for read in chosen_reads for p in trim.POLARITIES]))
        report(f"transistor_dv_code{code}_mv", 1e3 * transistor_dv)
        report(f"model_dv_code{code}_mv", 1e3 * float(np.mean([records[code][f"dv{p}"] for p in trim.POLARITIES])))
        report(f"transistor_dv_code{code}_min_mv", 1e3 * min(value for read in chosen_reads for value in read["sensed"]))
        report(f"transistor_clock_to_se_code{code}_ps", 1e12 * float(np.mean([read["clock_to_se"] for read in chosen_reads])))
        report(f"model_clock_to_se_code{code}_ps", 1e12 * records[code]["se"])
        report(f"transistor_access_code{code}_ps",
               1e12 * max(read[f"access{p}"] for read in chosen_reads for p in trim.POLARITIES))
        report(f"model_access_code{code}_ps", 1e12 * records[code]["access"])
    steps = trim_steps(reads)
    report("transistor_step_mv", 1e3 * min(steps))
    report("transistor_step_max_mv", 1e3 * max(steps))
    access, differential = comparison_pairs(records, reads, set(ERROR_CODES) | {chosen.code})
    report("access_error_pct", relative_error_pct(access))
    report("differential_error_mv", 1e3 * absolute_error(differential))

    # yield of the model over mismatch dice
    dice = draw_dice(DICE, SEED, values["offset_sigma.reference"], values["cell_current_sigma.reference"],
                     values["delay_sigma.reference"])
    result = icarus.run_dice(folder / "model_yield", path, dice)
    figures, rows = yield_counts(icarus.trim_dice(result))
    for name, value in figures.items():
        report(name, value)
    write_dice_table(folder / DICE_TABLE, rows)
    print(f"dice written to {folder / DICE_TABLE}")

    for name, seconds in sorted(CPU.items()):
        report(f"cpu_{name}_s", seconds)
    report("cpu_total_s", sum(CPU.values()))


if __name__ == "__main__":
    try:
        main()
    except (ModelError, icarus.ModelError, ngspice.SimulationError, readback.WaveError, KeyError, ValueError) as error:
        for name, seconds in sorted(CPU.items()):
            print(f"cpu_{name}_s = {seconds:.6g}")
        sys.exit(f"model: {error}")
