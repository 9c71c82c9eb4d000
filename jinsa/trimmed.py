# ==============================================================================
# trimmed.py : wafer-test trim at 27 C and 1.2 V, then proof at the corner
# ==============================================================================

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import ngspice, readback, stimulus, trim

TRIM_TEMP = 27
TRIM_VDD  = 1.2
KIT_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SENSE     = ("in", "inb")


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


def deck(header, pattern, root):
    sense = " ".join(f"{readback.CORE}.xslice{bit}.{node}" for bit in range(4) for node in SENSE)
    return "\n".join([
        f"* {pattern.name} : whole macro, {len(pattern.cycles)} cycles",
        header,
        f".include {os.path.expandvars(KIT_CELLS)}",
        f".include {root}/bench/macro.sp",
        f".include {root}/bench/drive_buffers.sp",
        f".include {pattern.name}.stim",
        f".save {sense}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 20p {(pattern.stop() + stimulus.TAIL) * 1e9:.4f}n 0 0.5n",
        "wrdata waves.txt all",
        "meas tran near_trip_cells find v(near_trip) at=3n",
        ".endc",
        ".end",
        "",
    ])


def simulate(header, pattern, folder, root):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pattern.write(folder)
    figures = ngspice.run(deck(header, pattern, root), folder, pattern.name, wanted=["near_trip_cells"])
    return figures, readback.load(folder / "waves.txt")


# ------------------------------------------------------------------------------
# Sensing
# ------------------------------------------------------------------------------

def sensed(waves, rows, vdd):
    """Differential at the amplifier inputs as SE crosses VDD/2, signed so that the right side is positive."""
    time = readback.wave(waves, "time")
    se_rise = readback.crossings(time, readback.wave(waves, f"{readback.CORE}.se"), vdd / 2, True)
    found = []
    for row in rows:
        fired = se_rise[se_rise > row["edge"]]
        if not len(fired):
            raise readback.WaveError(f"SE never rose in the read of cycle {row['cycle']}")
        for bit in range(4):
            true, complement = (readback.wave(waves, f"{readback.CORE}.xslice{bit}.{node}") for node in SENSE)
            difference = readback.at(time, true - complement, fired[0])
            found.append(difference if (row["expected"] >> bit) & 1 else -difference)
    return found


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header = ngspice.header()

    # trim at 27 C and 1.2 V
    search = stimulus.trim_search()
    figures, waves = simulate(conditions(header, TRIM_VDD, TRIM_TEMP), search, folder / "trim", root)
    _, rows = readback.analyse(waves, search.summary(), TRIM_VDD)
    outcome = {code: [None, None] for code in range(8)}
    for row in rows:
        outcome[row["trim"]][row["tag"] == "one"] = row["errors"] == 0
    code, reason = trim.search([outcome[c][0] for c in range(8)], [outcome[c][1] for c in range(8)])
    print("trim code pass_zero pass_one")
    for c in range(8):
        print(f"     {c:4d} {int(outcome[c][0]):9d} {int(outcome[c][1]):8d}")
    print(f"trim outcome: {reason}")
    if code is None:
        raise SystemExit(f"the trim rejects this die: {reason}")
    print(f"trim_code = {code}")

    # proof at the corner
    proof = stimulus.checkerboard(code)
    figures, waves = simulate(header, proof, folder / "proof", root)
    summary = proof.summary()
    results, rows = readback.analyse(waves, summary, vdd)
    worst = [dict(row, edge=read["edge"]) for row, read in zip(rows, summary["reads"]) if row["tag"] in ("zero", "one")]
    differences = sensed(waves, worst, vdd)
    readback.report(results, rows)
    print(f"near_trip_cells = {figures['near_trip_cells']:.6g}")
    print(f"dv_sense_mv = {1e3 * min(differences):.6g}")
    print(f"dv_sense_max_mv = {1e3 * max(differences):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, readback.WaveError, KeyError) as error:
        sys.exit(f"trimmed: {error}")
