# ==============================================================================
# model.py : transistor figures of the real-number model
# ==============================================================================
"""Parameters of the real-number model, measured on the transistors.

Run by the sign-off run as a command bench at one corner. Every figure
printed here and every value of model_parameters.txt comes from a
simulation of transistors through $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
The cells, the delay line, the control block and the row decoder come from
their schematics, and the amplifier, its latch and the slice's bitline
load from the extracted slice. Each block quantity is measured twice, at
the corner (the header as given) and at the trim condition (the corner's
process at 1.2 V and 27 C).

The decks are these.

1. Cells: twenty repeated bitcells with the kit's mismatch, each holding 0
   on its BL side with BL held at VDD, first with the wordline low
   (leakage) and then high (read current).
2. Bitline: the array and one extracted slice with column 0 selected and
   the precharge off. A 10 uA current step drawn from BL0, then from BLB0,
   gives the capacitance from the slope, so junction, gate and wire loads
   are all in it at the read's own voltages.
3. Delay: twenty repeated delay lines with mismatch, driven as in bench
   delay_codes, LAUNCH 50% to DLY 50% at each code.
4. Front end: the control block, the delay line at code 3, the row decoder
   and four extracted slices, CLK through a kit buffer, two reads of address
   0 and then the clock stopped for the standby current of everything but
   the cells.
5. Amplifier: twenty extracted slices with mismatch, each given a staircase
   of input differentials over repeated SE pulses, then reads at -100 mV
   and +100 mV for the decision and DOUT timing.
6. Margin: one extracted slice with two columns of cells attached and a
   planted offset, found by bisection (see decision_margin).
7. Whole macro: the corner only, worst-column reads at codes 0, 1, 3 and 7,
   from which wordline_start is fitted.

The offset follows the model's sign: positive favours reading 1, so it is
the flip point of V(BL) - V(BLB) with its sign turned.
"""

import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from . import ngspice, offset, readback, stimulus, trimmed
from .array import cell

REFERENCE_VDD  = trimmed.TRIM_VDD
REFERENCE_TEMP = trimmed.TRIM_TEMP
REPEATS        = 20
CODES          = range(8)
SIGMA_CODE     = 3
MACRO_CODES    = (0, 1, 3, 7)
FIT_CODES      = (0, 7)
OPPOSITE       = 15
PARAMETERS     = "model_parameters.txt"

# cells
LEAK_WINDOW   = (1.0e-9, 2.0e-9)
WORDLINE_RISE = 2.0e-9
READ_SAMPLE   = 2.9e-9

# bitline
STEP_CURRENT = 10e-6
STEP_WINDOWS = ((1.5e-9, 2.5e-9), (3.0e-9, 4.0e-9))
STEP_LEVELS  = (0.03, 0.20)

# delay line
SLOT = 4e-9

# amplifier staircase
SPAN      = 0.048
STAIR     = 0.0024
SETTLE    = 3.0e-9
SE_HIGH   = 0.6e-9
TIMED     = (-0.100, 0.100)
TIMED_GAP = 2.0e-9

# margin
PLANT_CEILING = 0.100
PLANT_STEPS   = 8
MARGIN_LEAD   = 1.0e-9
MARGIN_HOLD   = 1.0e-9
PRECHARGE     = 1.2e-9

CPU = {}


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
    """ngspice.run, with the CPU seconds of the run kept under its name."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        return ngspice.run(deck, folder, name, wanted)
    finally:
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        key = Path(folder).name + "_" + name.rstrip("0123456789")
        CPU[key] = CPU.get(key, 0.0) + after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime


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
    return "{vdd}" if volts == 0 else f"{{vdd-{volts:.7f}}}"


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

QUANTITIES = ["cell_current", "cell_current_sigma", "cell_leakage", "bitline_capacitance"]
QUANTITIES += [f"delay_code{code}" for code in CODES]
QUANTITIES += ["delay_sigma", "clock_to_wordline", "clock_to_launch", "dly_to_se", "offset_mean",
               "offset_sigma", "decision_margin", "se_to_decision", "decision_to_dout", "periphery_leakage"]
CORNER_ONLY = ["wordline_start"]


def parameter_text(values, corner_name):
    """The parameter file: `name value` lines, SI units."""
    lines = [f"# model_parameters.txt : real-number model parameters at corner {corner_name}",
             "# Measured on the transistors by bench model, the amplifier on the extracted slice.",
             ""]
    names = ["vdd.reference", "temperature.reference", "vdd.corner", "temperature.corner"]
    names += [f"{quantity}.{side}" for quantity in QUANTITIES for side in ("reference", "corner")]
    names += [f"{quantity}.corner" for quantity in CORNER_ONLY]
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
# Fitting
# ------------------------------------------------------------------------------

def sigma_over_mean(values):
    values = np.asarray(values, dtype=float)
    if len(values) < 2 or not np.mean(values):
        raise ModelError("a sigma needs two values or more and a mean other than zero")
    return float(np.std(values, ddof=1) / np.mean(values))


def wordline_start(t_fast, dv_fast, t_slow, dv_slow):
    """The time at which the line through (t_fast, dv_fast) and (t_slow, dv_slow) meets zero."""
    if not t_slow > t_fast or not dv_slow > dv_fast:
        raise ModelError(f"the reads do not grow with the delay: ({t_fast:.4g} s, {dv_fast:.4g} V) "
                         f"and ({t_slow:.4g} s, {dv_slow:.4g} V)")
    return t_fast - dv_fast * (t_slow - t_fast) / (dv_slow - dv_fast)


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

def rise(waves, name, level_v, start, stop=math.inf):
    """The first rising crossing of level_v in [start, stop)."""
    time = readback.wave(waves, "time")
    times = readback.crossings(time, readback.wave(waves, name), level_v, True)
    times = times[(times >= start) & (times < stop)]
    if not len(times):
        raise ModelError(f"{name} never rises through {level_v:.3f} V between {start:.4g} and {stop:.4g} s")
    return float(times[0])


def fall(waves, name, level_v, start, stop=math.inf):
    time = readback.wave(waves, "time")
    times = readback.crossings(time, readback.wave(waves, name), level_v, False)
    times = times[(times >= start) & (times < stop)]
    if not len(times):
        raise ModelError(f"{name} never falls through {level_v:.3f} V between {start:.4g} and {stop:.4g} s")
    return float(times[0])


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
             f"VWL  wl     0 {pwl([(0, 0), (WORDLINE_RISE, 0), (WORDLINE_RISE + 50e-12, '{vdd}')])}"]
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

def bitline_deck(header):
    state = stimulus.worst_columns()
    bitlines = [f"bl{c}" if c < 4 else "supply" for c in range(16)]
    complements = [f"blb{c}" if c < 4 else "supply" for c in range(16)]
    lines = ["* model bitline : current steps into the selected bitline, array and extracted slice", header,
             "VSUP  supply 0 {vdd}",
             f"VPRE  pre_n  0 {pwl([(0, 0), (1.0e-9, 0), (1.05e-9, '{vdd}')])}",
             "VOFF  off    0 0",
             "XARRAY " + " ".join(bitlines),
             "+ " + " ".join(complements),
             "+ " + " ".join(["off"] * 16) + " supply 0 jinsa_array",
             "XSLICE bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 pre_n off supply supply supply",
             "+ off off off off off off dout supply 0 jinsa_slice",
             "XCDOUT dout 0 cparasitic c=15f"]
    for node, (start, stop) in zip(("bl0", "blb0"), STEP_WINDOWS):
        lines.append(f"ISTEP{node} {node} 0 {pwl([(0, 0), (start, 0), (start + 20e-12, STEP_CURRENT), (stop, STEP_CURRENT), (stop + 20e-12, 0)])}")
    for r in range(16):
        for c in range(4):
            q = state[r][c]
            name = f"xarray.{cell(r, c)}"
            lines.append(f".ic v({name}.q)={'{vdd}' if q else '0'} v({name}.qb)={'0' if q else '{vdd}'}")
    lines += saves(["bl0", "blb0", "xslice.in", "xslice.inb"])
    return "\n".join(lines + control(STEP_WINDOWS[-1][1], "bitline"))


def measure_bitline(header, folder, vdd):
    waves = waves_of(bitline_deck(header), folder, "bitline")
    found = []
    for node, (start, stop) in zip(("bl0", "blb0"), STEP_WINDOWS):
        high, low = (vdd - drop for drop in STEP_LEVELS)
        early = fall(waves, node, high, start, stop)
        late = fall(waves, node, low, start, stop)
        found.append(STEP_CURRENT * (late - early) / (high - low))
    return {"bitline_capacitance": float(np.mean(found)), "bitline_capacitance_bl": found[0],
            "bitline_capacitance_blb": found[1]}


# ------------------------------------------------------------------------------
# Delay line
# ------------------------------------------------------------------------------

def delay_deck(header):
    lines = ["* model delay : repeated delay lines with mismatch at their eight codes", header,
             f".include {trimmed.kit_cells()}",
             "VSUP   supply 0 {vdd}",
             "VBENCH bench  0 {vdd}",
             f"VLAUNCH launch_source 0 PULSE(0 {{vdd}} 1.5n 50p 50p 1n {SLOT * 1e9:.4f}n)"]
    for bit in range(3):
        width = SLOT * 2 ** bit
        lines.append(f"VTRIM{bit} trim{bit}_source 0 PULSE(0 {{vdd}} {width * 1e9:.4f}n 50p 50p "
                     f"{(width - 50e-12) * 1e9:.4f}n {2 * width * 1e9:.4f}n)")
        lines.append(f"XBTRIM{bit} trim{bit} trim{bit}_source bench 0 sg13g2_buf_4")
    for k in range(REPEATS):
        lines += [f"XBLAUNCH{k:02d} launch{k:02d} launch_source bench 0 sg13g2_buf_2",
                  f"XDELAY{k:02d} launch{k:02d} trim0 trim1 trim2 dly{k:02d} supply 0 jinsa_delay",
                  f"XCLAUNCH{k:02d} launch{k:02d} 0 cparasitic c=2f",
                  f"XCDLY{k:02d} dly{k:02d} 0 cparasitic c=2f",
                  f"XLDLY{k:02d} load{k:02d} dly{k:02d} supply 0 sg13g2_inv_2"]
    lines += saves([f"{node}{k:02d}" for k in range(REPEATS) for node in ("launch", "dly")])
    return "\n".join(lines + control(8 * SLOT, "delay", "10p", "20p"))


def measure_delay(header, folder, vdd):
    waves = waves_of(delay_deck(mismatch(header)), folder, "delay")
    delays = np.zeros((len(CODES), REPEATS))
    for code in CODES:
        start = code * SLOT
        for k in range(REPEATS):
            launched = rise(waves, f"launch{k:02d}", vdd / 2, start, start + SLOT)
            delays[code, k] = rise(waves, f"dly{k:02d}", vdd / 2, launched, start + SLOT) - launched
    values = {f"delay_code{code}": float(np.mean(delays[code])) for code in CODES}
    values["delay_sigma"] = sigma_over_mean(delays[SIGMA_CODE])
    return values


# ------------------------------------------------------------------------------
# Front end
# ------------------------------------------------------------------------------

def front_pattern():
    """Two reads of address 0 at code 3, then the clock stops low with EN low."""
    Cycle = stimulus.Cycle
    reads = [Cycle("read", 0, trim=SIGMA_CODE), Cycle("read", 0, trim=SIGMA_CODE)]
    return stimulus.Stimulus("front", reads), stimulus.Stimulus("front", reads + [Cycle(), Cycle()])


def front_deck(header):
    clocked, held = front_pattern()
    stop = held.stop()
    trim = ["high" if (SIGMA_CODE >> bit) & 1 else "low" for bit in range(3)]
    wordlines = [f"wl{r}" for r in range(16)]
    lines = ["* model front : control, delay line, row decoder and four extracted slices", header,
             f".include {trimmed.kit_cells()}",
             "VCTRL   vdd_ctrl   0 {vdd}",
             "VDELAY  vdd_delay  0 {vdd}",
             "VROWDEC vdd_rowdec 0 {vdd}",
             "VSLICE  vdd_slice  0 {vdd}",
             "VBENCH  vdd_bench  0 {vdd}",
             "VCELLS  vdd_cells  0 {vdd}",
             f"VCLK    clk_source 0 {trimmed_pwl(clocked.waveform('clk'))}",
             f"VEN     en_source  0 {trimmed_pwl(held.waveform('en'))}",
             "VLOW    low_source  0 0",
             "VHIGH   high_source 0 {vdd}",
             "XBCLK   clk  clk_source  vdd_bench 0 sg13g2_buf_4",
             "XBEN    en   en_source   vdd_bench 0 sg13g2_buf_1",
             "XBLOW   low  low_source  vdd_bench 0 sg13g2_buf_4",
             "XBHIGH  high high_source vdd_bench 0 sg13g2_buf_4",
             "",
             "XCTRL clk en low low low low low low low low low low low dly",
             "+ ra0 ra1 ra2 ra3 ran0 ran1 ran2 ran3 yselb0 yselb1 yselb2 yselb3 wsel0 wsel1 wsel2 wsel3",
             "+ d0 d1 d2 d3 launch wlen pre_n se vdd_ctrl 0 jinsa_ctrl",
             f"XDELAY launch {' '.join(trim)} dly vdd_delay 0 jinsa_delay",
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
    wires = [("pre_n", 10), ("se", 10), ("wlen", 6), ("dly", 2), ("launch", 2)]
    wires += [(f"{name}{c}", 10) for c in range(4) for name in ("yselb", "wsel")]
    wires += [(f"{name}{bit}", 4) for bit in range(4) for name in ("ra", "ran")]
    lines += [f"XCW{name} {name} 0 cparasitic c={value}f" for name, value in wires]
    for flop in stimulus.FLOPS:
        name = flop.replace(f"{stimulus.CORE}.", "")
        lines.append(f".ic v({name}.master)=0 v({name}.slave)={{vdd}}")
    lines += saves(["clk", "launch", "wl0", "dly", "se", "i(vctrl)", "i(vdelay)", "i(vrowdec)", "i(vslice)"])
    return "\n".join(lines + control(stop, "front", "10p", "0.1n")), clocked, held


def trimmed_pwl(points):
    return pwl([(time, "{vdd}" if value else 0) for time, value in points])


def measure_front(header, folder, vdd):
    deck, clocked, held = front_deck(header)
    waves = waves_of(deck, folder, "front")
    half = vdd / 2
    edge = clocked.edge(1)
    clock = rise(waves, "clk", half, edge - 1e-9)
    launch = rise(waves, "launch", half, clock)
    wordline = rise(waves, "wl0", half, clock)
    dly = rise(waves, "dly", half, launch)
    se = rise(waves, "se", half, dly)
    closed = fall(waves, "wl0", half, wordline)
    stop = held.stop()
    standby = -sum(mean_between(waves, f"i(v{block})", stop - 5e-9, stop) for block in ("ctrl", "delay", "rowdec", "slice"))
    if not standby > 0:
        raise ModelError(f"the periphery draws {standby:.4g} A in standby")
    return {"clock_to_wordline": wordline - clock, "clock_to_launch": launch - clock, "dly_to_se": se - dly,
            "periphery_leakage": standby, "wordline_to_se": se - wordline, "se_to_wordline_fall": closed - se,
            "clock_to_se_code3": se - clock}


# ------------------------------------------------------------------------------
# Amplifier
# ------------------------------------------------------------------------------

def amplifier_steps():
    """(differential, start) of every step: the staircase, then the timed reads."""
    period = SETTLE + SE_HIGH
    steps = [(value, k * period) for k, value in enumerate(staircase())]
    start = len(steps) * period
    for value in TIMED:
        steps.append((value, start))
        start += period + TIMED_GAP
    return steps, start


def amplifier_deck(header):
    steps, stop = amplifier_steps()
    bl, blb, se = [(0, "{vdd}")], [(0, "{vdd}")], [(0, 0)]
    for value, start in steps:
        ramp = start + 50e-12
        bl += [(start, bl[-1][1]), (ramp, level(max(0.0, -value)))]
        blb += [(start, blb[-1][1]), (ramp, level(max(0.0, value)))]
        fire = start + SETTLE
        se += [(fire, 0), (fire + 50e-12, "{vdd}"), (fire + SE_HIGH, "{vdd}"), (fire + SE_HIGH + 50e-12, 0)]
    lines = ["* model amplifier : repeated extracted slices with mismatch, staircase of differentials", header,
             f".include {trimmed.kit_cells()}",
             "VSUP   supply 0 {vdd}",
             "VBENCH bench  0 {vdd}",
             "VLOW   low    0 0",
             "VCLOCK clock  0 0",
             f"VBL  bls  0 {pwl(bl)}",
             f"VBLB blbs 0 {pwl(blb)}",
             f"VSE  se_source 0 {pwl(se)}"]
    for k in range(REPEATS):
        lines += [f"RBL{k:02d}  bls  bl{k:02d}  5k",
                  f"RBLB{k:02d} blbs blb{k:02d} 5k",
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
    return "\n".join(lines + control(stop, "amplifier", "5p", "20p"))


def measure_amplifier(header, folder, vdd):
    waves = waves_of(amplifier_deck(mismatch(header)), folder, "amplifier")
    time = readback.wave(waves, "time")
    steps, _ = amplifier_steps()
    stairs = staircase()
    half = vdd / 2
    flips, disagree, decisions, outputs = [], 0, [], []
    for k in range(REPEATS):
        out, outb = (readback.wave(waves, f"xslice{k:02d}.{node}") for node in ("out", "outb"))
        reads = []
        for _, start in steps[:len(stairs)]:
            sample = start + SETTLE + SE_HIGH - 20e-12
            reads.append(readback.at(time, outb, sample) < readback.at(time, out, sample))
        flip, wrong = flip_point(stairs, reads)
        flips.append(flip)
        disagree += wrong
        for value, start in steps[len(stairs):]:
            fired = rise(waves, f"se{k:02d}", half, start)
            node = "outb" if value > 0 else "out"
            decided = fall(waves, f"xslice{k:02d}.{node}", half, fired)
            moved = (rise if value > 0 else fall)(waves, f"dout{k:02d}", half, fired - 0.1e-9)
            decisions.append(decided - fired)
            outputs.append(moved - decided)
    offsets = -np.array(flips)
    return {"offset_mean": float(np.mean(offsets)), "offset_sigma": float(np.std(offsets, ddof=1)),
            "se_to_decision": float(np.mean(decisions)), "decision_to_dout": float(np.mean(outputs)),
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
    found = []
    for read, plant in zip(reads, plants):
        sign = 1.0 if read["column"] == 1 else -1.0
        fired = rise(waves, "se", half, read["fire"] - 0.3e-9)
        opened = rise(waves, "wl0", half, read["open"] - 0.3e-9)
        inputs = readback.wave(waves, "in_tap") - readback.wave(waves, "inb_tap")
        sensed = sign * readback.at(time, inputs, fired)
        sample = read["done"] - 20e-12
        out, outb = (readback.at(time, readback.wave(waves, f"xslice.{node}"), sample) for node in ("out", "outb"))
        right, wrong = (outb, out) if sign > 0 else (out, outb)
        failed = not (right < half < wrong)
        found.append({"plant": plant, "column_dv": sensed, "failed": failed, "wordline_to_se": fired - opened})
    runs.append(found)
    return found


def decision_margin(header, folder, vdd, timing):
    """Differential that the joined column adds during the decision.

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
    drops out, so the margin is the mean of P* - dv. It holds the cell
    current that flows during the decision and the charge that the column's
    capacitance lends the falling input.
    """
    runs = []
    first = margin_run(header, folder, (0.0, 0.0), timing, vdd, runs)
    if any(read["failed"] for read in first):
        raise ModelError("a read fails with no planted offset")
    ceiling = [read["column_dv"] + PLANT_CEILING for read in first]
    last = margin_run(header, folder, ceiling, timing, vdd, runs)
    if not all(read["failed"] for read in last):
        raise ModelError(f"a read passes {1e3 * PLANT_CEILING:.0f} mV of plant beyond its own differential")
    found = bisect_pair(lambda plants: [read["failed"] for read in margin_run(header, folder, plants, timing, vdd, runs)],
                        [0.0, 0.0], ceiling, PLANT_STEPS)
    column_dv = [float(np.mean([run[side]["column_dv"] for run in runs])) for side in (0, 1)]
    margins = [plant - dv for plant, dv in zip(found, column_dv)]
    return {"decision_margin": float(np.mean(margins)), "margin_zero": margins[0], "margin_one": margins[1],
            "margin_column_dv": float(np.mean(column_dv)), "margin_runs": len(runs),
            "margin_wordline_to_se": float(np.mean([read["wordline_to_se"] for run in runs for read in run]))}


# ------------------------------------------------------------------------------
# Whole macro
# ------------------------------------------------------------------------------

def macro_pattern():
    """Worst-column reads at codes 0, 1, 3 and 7 after a warm read, an idle cycle after each change of code."""
    Cycle = stimulus.Cycle
    cycles = [Cycle(trim=MACRO_CODES[0]), stimulus.warm(MACRO_CODES[0])]
    for index, code in enumerate(MACRO_CODES):
        if index:
            cycles.append(Cycle(trim=code))
        cycles += [Cycle("read", 0, trim=code, tag="zero"), Cycle("read", 1, trim=code, tag="one")]
    return stimulus.Stimulus("model_reads", cycles, stimulus.worst_columns())


def macro_reads(header, folder, root, vdd):
    """Differential at SE, SE time and access time of each measured read of the corner's whole macro."""
    pattern = macro_pattern()
    _, waves = trimmed.simulate(header, pattern, folder / "macro", root)
    results, rows, worst = trimmed.worst_reads(waves, pattern, vdd)
    half = vdd / 2
    reads = pattern.expectations()
    previous = {read["cycle"]: before["data"] for before, read in zip(reads, reads[1:])}
    found = []
    for row in worst:
        edge = row["edge"]
        clock = rise(waves, "clk", half, edge - 1e-9, edge + 1e-9)
        se = rise(waves, f"{readback.CORE}.se", half, clock)
        moved = []
        for bit in range(4):
            if (previous[row["cycle"]] ^ row["expected"]) >> bit & 1:
                direction = rise if (row["expected"] >> bit) & 1 else fall
                moved.append(direction(waves, f"dout{bit}", half, clock) - clock)
        if not moved:
            raise ModelError(f"no DOUT moves in the read of cycle {row['cycle']}")
        found.append({"code": row["trim"], "tag": row["tag"], "errors": row["errors"], "sensed": row["sensed"],
                      "clock_to_se": se - clock, "access": max(moved)})
    return results, found


def model_se(values, code, side="corner"):
    return (values[f"clock_to_launch.{side}"] + values[f"delay_code{code}.{side}"] + values[f"dly_to_se.{side}"])


def fit_wordline_start(values, reads):
    """wordline_start from the mean differential of the reads at codes 0 and 7 and the model's own t_se."""
    points = []
    for code in FIT_CODES:
        sensed = [value for read in reads if read["code"] == code for value in read["sensed"]]
        if not sensed:
            raise ModelError(f"no whole-macro read at code {code}")
        points.append((model_se(values, code), float(np.mean(sensed))))
    return wordline_start(*points[0], *points[1])


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def compare_with_model(parameters, transistor_reads):
    """The real-number model's reads beside the transistors' reads of the whole macro.

    To be joined to the Icarus model: it runs the model with the parameters
    of this bench at the corner, reads the same pattern, and prints each
    read's differential and access time from both.
    """
    raise NotImplementedError("the Icarus model is not joined yet")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

UNITS = {"cell_current": ("ua", 1e6), "cell_current_sigma": ("pct", 100), "cell_leakage": ("pa", 1e12),
         "bitline_capacitance": ("ff", 1e15), "delay_sigma": ("pct", 100), "offset_mean": ("mv", 1e3),
         "offset_sigma": ("mv", 1e3), "decision_margin": ("mv", 1e3), "periphery_leakage": ("na", 1e9),
         "bitline_capacitance_bl": ("ff", 1e15), "bitline_capacitance_blb": ("ff", 1e15),
         "margin_zero": ("mv", 1e3), "margin_one": ("mv", 1e3), "margin_column_dv": ("mv", 1e3),
         "amplifier_disagreeing_decisions": ("", 1), "margin_runs": ("", 1)}


def report(name, value):
    if not math.isfinite(value):
        raise ModelError(f"{name} could not be read ({value})")
    print(f"{name} = {value:.6g}")


def report_quantity(name, value, side):
    unit, scale = UNITS.get(name, ("ps", 1e12))
    report(f"{name}_{unit}_{side}" if unit else f"{name}_{side}", value * scale)


def measure_blocks(header, folder, vdd, side):
    folder = folder / side
    values = {}
    values.update(measure_cells(header, folder))
    values.update(measure_bitline(header, folder, vdd))
    values.update(measure_delay(header, folder, vdd))
    values.update(measure_front(header, folder, vdd))
    values.update(measure_amplifier(header, folder, vdd))
    timing = (values["wordline_to_se"], values["se_to_wordline_fall"])
    values.update(decision_margin(header, folder, vdd, timing))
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

    # blocks at both conditions, once where they are the same
    measured = {}
    for side, text, vdd in (("reference", reference, REFERENCE_VDD), ("corner", header, corner_vdd)):
        if text not in measured:
            measured[text] = measure_blocks(text, folder, vdd, side)
        elif side == "corner":
            print("the corner is the trim condition, so its block figures are those of the reference")
        for name, value in measured[text].items():
            values[f"{name}.{side}"] = value

    # whole macro at the corner
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    results, reads = macro_reads(header, folder, root, corner_vdd)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    CPU["corner_macro"] = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    values["wordline_start.corner"] = fit_wordline_start(values, reads)
    report("macro_bit_errors", results["bit_errors"])
    report("macro_pulse_faults", results["pulse_faults"])
    for code in MACRO_CODES:
        chosen = [read for read in reads if read["code"] == code]
        sensed = [value for read in chosen for value in read["sensed"]]
        report(f"transistor_dv_code{code}_mv", 1e3 * float(np.mean(sensed)))
        report(f"transistor_dv_code{code}_min_mv", 1e3 * min(sensed))
        report(f"transistor_clock_to_se_code{code}_ps", 1e12 * float(np.mean([read["clock_to_se"] for read in chosen])))
        report(f"model_clock_to_se_code{code}_ps", 1e12 * model_se(values, code))
        report(f"transistor_access_code{code}_ps", 1e12 * max(read["access"] for read in chosen))
    report("wordline_start_ps_corner", 1e12 * values["wordline_start.corner"])
    slope = ((values["cell_current.corner"] - OPPOSITE * values["cell_leakage.corner"])
             / values["bitline_capacitance.corner"])
    fitted = [float(np.mean([v for read in reads if read["code"] == code for v in read["sensed"]])) for code in FIT_CODES]
    report("fitted_slope_mv_per_ps", 1e-9 * (fitted[1] - fitted[0]) / (model_se(values, 7) - model_se(values, 0)))
    report("block_slope_mv_per_ps", 1e-9 * slope)

    path = folder / PARAMETERS
    path.write_text(parameter_text(values, os.environ.get("SIGNOFF_CORNER", "unnamed")))
    print(f"parameters written to {path}")
    for name, seconds in CPU.items():
        report(f"cpu_{name.replace('/', '_')}_s", seconds)

    compare_with_model(values, reads)


if __name__ == "__main__":
    try:
        main()
    except NotImplementedError as error:
        sys.exit(f"model: {error}")
    except (ModelError, ngspice.SimulationError, readback.WaveError, KeyError) as error:
        sys.exit(f"model: {error}")
