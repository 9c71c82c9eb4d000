# ==============================================================================
# trimmed.py : wafer-test trim at 27 C and 1.2 V, then proof at the corner
# ==============================================================================

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import ngspice, readback, stimulus, trim

TRIM_TEMP = 27
TRIM_VDD  = 1.2
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SENSE     = ("in", "inb")
MEASURED  = ("zero", "one")

# timing window of each measured read, from its edge
GRID_START = 0.5e-9
GRID_STOP  = 2.1e-9
GRID_STEP  = 10e-12    # longest step inside a window
GRID_RAMP  = 50e-12
GRID_TONE  = 15e9      # gives steps of at most 10 ps on a 1 pF load

# The trim search times its reads finely only where it decides. Codes 0 and
# 1 read within about 30 mV of the trip point. With 0.1 ns steps codes 2 to
# 7 read 13 mV to 19 mV low at tt, and code 2 still reads 52 mV or more.
SEARCH_TIMED = (0, 1)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def conditions(header, vdd=None, temp=None):
    """The corner's header with its supply or temperature replaced."""
    if vdd is not None:
        header, found = re.subn(r"(?m)^\.param vdd=\S+$", f".param vdd={vdd}", header)
        if not found:
            raise ngspice.SimulationError("the header sets no .param vdd")
    if temp is not None:
        header, found = re.subn(r"(?m)^\.temp \S+$", f".temp {temp}", header)
        if not found:
            raise ngspice.SimulationError("the header sets no .temp")
    return header


def kit_cells():
    """The kit's standard-cell netlist, for the bench's drivers and loads."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ngspice.SimulationError("$PDK_ROOT is not set, so the kit's standard cells cannot be found")
    path = Path(root) / KIT_CELLS
    if not path.is_file():
        raise ngspice.SimulationError(f"no standard cell netlist at {path}")
    return path


def grid(pattern, codes=None):
    """A source that holds ngspice's steps to 10 ps through each measured read's timing, at the given codes or all.

    With steps of up to 0.1 ns the wordline-to-SE delay came out up to
    12 ps wrong at ss_cold, and the differential at SE moved by as much from
    read to read. A tone on a capacitor bounds the step through the
    capacitor's truncation error, and a window switches it on from the
    launch of the timing to SE, so the steps stay short there and long
    elsewhere. The source drives only its own capacitor and resistors.
    """
    return grid_source([read["edge"] for read in pattern.expectations()
                        if read["tag"] in MEASURED and (codes is None or read["trim"] in codes)])


def grid_source(edges):
    """Windowed tone of the step grid, opened at GRID_START and closed at GRID_STOP after each edge.

    The window's corners are the only breakpoints it adds, four a read. A
    corner every 10 ps would cut ngspice's step to 1 ps and its order to one
    at each, which cost three times the steps of the tone.
    """
    corners = []
    for edge in sorted(edges):
        for time, level in ((GRID_START - GRID_RAMP, 0), (GRID_START, 1), (GRID_STOP, 1), (GRID_STOP + GRID_RAMP, 0)):
            corners.append((edge + time, level))
    return tone_source(corners)


def window_grid(windows):
    """The same tone, open over each (start, stop) window."""
    corners = []
    for start, stop in sorted(windows):
        corners += [(start - GRID_RAMP, 0), (start, 1), (stop, 1), (stop + GRID_RAMP, 0)]
    return tone_source(corners)


def tone_source(corners):
    """The grid's tone on its capacitor, switched by a PWL window through (time, level) corners."""
    points = ["0 0"] + [f"{time * 1e9:.4f}n {level}" for time, level in corners]
    lines = ["VWINDOW grid_window 0 PWL("]
    lines += [f"+ {' '.join(points[i:i + 8])}" for i in range(0, len(points), 8)]
    lines += ["+ )", "RWINDOW grid_window 0 1meg",
              f"BGRID grid 0 V=v(grid_window)*sin({2 * math.pi * GRID_TONE:.6e}*time)",
              "CGRID grid 0 1p", "RGRID grid 0 1meg"]
    return "\n".join(lines)


def deck(header, pattern, root, timed=None):
    sense = " ".join(f"{readback.CORE}.xslice{bit}.{node}" for bit in range(4) for node in SENSE)
    return "\n".join([
        f"* {pattern.name} : whole macro, {len(pattern.cycles)} cycles",
        header,
        f".include {kit_cells()}",
        f".include {root}/spice/jinsa.spice",
        f".include {root}/bench/macro.sp",
        f".include {root}/bench/drive_buffers.sp",
        f".include {pattern.name}.stim",
        grid(pattern, timed),
        f".save {sense}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 20p {(pattern.stop() + stimulus.TAIL) * 1e9:.4f}n 0 0.1n",
        "wrdata waves.txt all",
        "meas tran near_trip_cells find v(near_trip) at=3n",
        ".endc",
        ".end",
        "",
    ])


def simulate(header, pattern, folder, root, timed=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pattern.write(folder)
    figures = ngspice.run(deck(header, pattern, root, timed), folder, pattern.name, wanted=["near_trip_cells"])
    return figures, readback.load(folder / "waves.txt")


# ------------------------------------------------------------------------------
# Sensing
# ------------------------------------------------------------------------------

def sensed(waves, rows, vdd):
    """Differential at the amplifier inputs as SE crosses VDD/2, signed so that the right side is positive.

    Each row gives the four slices' differentials of its read, in volts.
    """
    time = readback.wave(waves, "time")
    se_rise = readback.crossings(time, readback.wave(waves, f"{readback.CORE}.se"), vdd / 2, True)
    found = []
    for row in rows:
        fired = se_rise[se_rise > row["edge"]]
        if not len(fired):
            raise readback.WaveError(f"SE never rose in the read of cycle {row['cycle']}")
        differences = []
        for bit in range(4):
            true, complement = (readback.wave(waves, f"{readback.CORE}.xslice{bit}.{node}") for node in SENSE)
            difference = readback.at(time, true - complement, fired[0])
            differences.append(difference if (row["expected"] >> bit) & 1 else -difference)
        found.append(differences)
    return found


def worst_reads(waves, pattern, vdd):
    """Rows of the worst-column reads of a run, each with its four differentials."""
    summary = pattern.summary()
    results, rows = readback.analyse(waves, summary, vdd)
    worst = [dict(row, edge=read["edge"]) for row, read in zip(rows, summary["reads"]) if row["tag"] in MEASURED]
    for row, differences in zip(worst, sensed(waves, worst, vdd)):
        row["sensed"] = differences
    return results, rows, worst


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def trim_die(header, folder, root):
    """Trim search at 27 C and 1.2 V: the code, its reason, and the lines that report the search."""
    search = stimulus.trim_search()
    _, waves = simulate(conditions(header, TRIM_VDD, TRIM_TEMP), search, folder / "trim", root, SEARCH_TIMED)
    _, _, worst = worst_reads(waves, search, TRIM_VDD)
    passed = {}
    sensed_mv = {}
    for row in worst:
        key = (row["trim"], row["tag"])
        passed[key] = row["errors"] == 0
        sensed_mv[key] = 1e3 * min(row["sensed"])
    code, reason = trim.search([passed[c, "zero"] for c in range(8)], [passed[c, "one"] for c in range(8)])

    lines = ["trim search at 27 C and 1.2 V, differential at SE in mV, worst of four slices",
             "code pass_zero pass_one dv_zero_mv dv_one_mv"]
    for c in range(8):
        lines.append(f"{c:4d} {int(passed[c, 'zero']):9d} {int(passed[c, 'one']):8d} "
                     f"{sensed_mv[c, 'zero']:10.1f} {sensed_mv[c, 'one']:9.1f}")
    lines.append(f"trim outcome: {reason}")
    code_zero = [1e3 * value for row in worst if row["trim"] == 0 for value in row["sensed"]]
    lines.append(f"dv_code0_max_mv = {max(code_zero):.6g}")
    lines.append(f"dv_code0_min_mv = {min(code_zero):.6g}")
    lines.append(f"fails_code0 = {int(not (passed[0, 'zero'] and passed[0, 'one']))}")
    return code, reason, lines


def merged(results):
    """Figures of the proof's two halves as of one run.

    A figure that one half could not measure stays NaN, as in one run,
    because min and max would drop a NaN that comes second.
    """
    def pick(name, choose):
        values = [result[name] for result in results]
        return float("nan") if any(math.isnan(value) for value in values) else choose(values)

    return {
        "bit_errors": sum(result["bit_errors"] for result in results),
        "reads": sum(result["reads"] for result in results),
        "pulse_faults": sum(result["pulse_faults"] for result in results),
        "bitline_low_v": pick("bitline_low_v", min),
        "se_to_wordline_fall_ps": pick("se_to_wordline_fall_ps", max),
        "t_access_ns": pick("t_access_ns", max),
    }


def proof(header, folder, root, vdd, code):
    """Both halves of the checkerboard at the corner, as two decks at once."""
    halves = [stimulus.checkerboard(code, inverse) for inverse in (False, True)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(simulate, header, half, folder / half.name, root) for half in halves]
        outcomes = [run.result() for run in runs]
    results, rows, worst, near_trip = [], [], [], 0
    offset = 0
    for half, (figures, waves) in zip(halves, outcomes):
        found, half_rows, half_worst = worst_reads(waves, half, vdd)
        results.append(found)
        rows += [dict(row, cycle=row["cycle"] + offset) for row in half_rows]
        worst += half_worst
        near_trip += figures["near_trip_cells"]
        offset += len(half.cycles)
    return merged(results), rows, worst, near_trip


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jinsa.trimmed", description="trim at 27 C and 1.2 V, then proof at the corner")
    parser.parse_args(argv)
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header = ngspice.header()

    # trim at 27 C and 1.2 V
    code, reason, lines = trim_die(header, folder, root)
    print("\n".join(lines))
    if code is None:
        raise SystemExit(f"the trim rejects this die: {reason}")
    print(f"trim_code = {code}")

    # proof at the corner
    results, rows, worst, near_trip = proof(header, folder, root, vdd, code)
    differences = [value for row in worst for value in row["sensed"]]
    readback.report(results, rows)
    print(f"near_trip_cells = {near_trip:.6g}")
    print(f"dv_sense_mv = {1e3 * min(differences):.6g}")
    print(f"dv_sense_max_mv = {1e3 * max(differences):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, readback.WaveError, KeyError) as error:
        sys.exit(f"trimmed: {error}")
