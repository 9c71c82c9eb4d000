# ==============================================================================
# readback.py : bit errors, pulse counts and bitline figures of reads
# ==============================================================================

import json
import os
import sys
from pathlib import Path

import numpy as np

CORE = "xdut"


class WaveError(ValueError):
    """The waveform file or the summary is missing, short or garbled."""


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def load(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path} does not exist")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise WaveError(f"{path} holds no waveform")
    names = [name.lower() for name in lines[0].split()]
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise WaveError(f"{path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(names):
        raise WaveError(f"{path}: rows do not match the {len(names)} named columns")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return {name: data[:, i] for i, name in enumerate(names)}


def wave(waves, name):
    key = name.lower()
    branch = key[2:-1] + "#branch" if key.startswith("i(") and key.endswith(")") else key
    for candidate in (key, f"v({key})", branch):
        if candidate in waves:
            return waves[candidate]
    raise WaveError(f"no waveform {name}")


def crossings(time, value, level, rising):
    """Times at which value crosses level in one direction, linearly interpolated."""
    above = value > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def at(time, value, instant):
    if instant < time[0] or instant > time[-1]:
        raise WaveError(f"{instant:.4g} s lies outside the waveform")
    return float(np.interp(instant, time, value))


def count(times, start, stop):
    return int(np.sum((times >= start) & (times < stop)))


# ------------------------------------------------------------------------------
# Analysis
# ------------------------------------------------------------------------------

def analyse(waves, summary, vdd):
    """Figures of one whole-macro run against the expectations of its stimulus."""
    time = wave(waves, "time")
    half = vdd / 2
    period = summary["period"]
    se_rise = crossings(time, wave(waves, f"{CORE}.se"), half, True)
    wordline = [wave(waves, f"{CORE}.wl{r}") for r in range(16)]
    wordline_rise = np.sort(np.concatenate([crossings(time, w, half, True) for w in wordline]))
    wordline_fall = np.sort(np.concatenate([crossings(time, w, half, False) for w in wordline]))

    pulse_faults, pulses = 0, {}
    for k, cycle in enumerate(summary["cycles"]):
        edge = summary["first_edge"] + k * period
        start, stop = edge, edge + period
        wanted_wordlines = 0 if cycle["op"] == "idle" else 1
        wanted_se = 1 if cycle["op"] == "read" else 0
        pulses[k] = (count(wordline_rise, start, start + period / 2), count(se_rise, start, start + period / 2))
        pulse_faults += abs(count(wordline_rise, start, stop) - wanted_wordlines)
        pulse_faults += abs(count(se_rise, start, stop) - wanted_se)

    clock_rise = crossings(time, wave(waves, "clk"), half, True)
    errors, rows, access = 0, [], []
    previous = None
    for read in summary["reads"]:
        clock = clock_rise[(clock_rise >= read["edge"] - period / 4) & (clock_rise < read["edge"] + period / 4)]
        if previous is not None and len(clock):
            for bit in range(4):
                if (previous ^ read["data"]) >> bit & 1:
                    moves = crossings(time, wave(waves, f"dout{bit}"), half, (read["data"] >> bit) & 1 == 1)
                    moves = moves[(moves > clock[0]) & (moves < read["sample"])]
                    access.append(float((moves[0] if len(moves) else read["sample"]) - clock[0]))
        previous = read["data"]
        got, wrong = 0, 0
        for bit in range(4):
            level = at(time, wave(waves, f"dout{bit}"), read["sample"])
            if 0.3 * vdd < level < 0.7 * vdd:
                wrong += 1
                continue
            got |= int(level > half) << bit
            wrong += int(level > half) != (read["data"] >> bit) & 1
        errors += wrong
        window = (time >= read["edge"]) & (time < read["edge"] + period / 2)
        columns = [4 * bit + (read["address"] & 3) for bit in range(4)]
        lowest = min(float(np.min(wave(waves, f"{CORE}.{side}{c}")[window])) for c in columns for side in ("bl", "blb"))
        fired = se_rise[(se_rise >= read["edge"]) & (se_rise < read["edge"] + period / 2)]
        fallen = wordline_fall[(wordline_fall >= read["edge"]) & (wordline_fall < read["edge"] + period / 2)]
        lag = float(fallen[0] - fired[0]) if len(fired) and len(fallen) else float("nan")
        rows.append({"cycle": read["cycle"], "address": read["address"], "trim": read["trim"], "tag": read["tag"],
                     "expected": read["data"], "read": got, "errors": wrong, "bitline_low_v": lowest,
                     "wordline_pulses": pulses[read["cycle"]][0], "se_pulses": pulses[read["cycle"]][1],
                     "se_to_wordline_fall_ps": 1e12 * lag})

    lags = [row["se_to_wordline_fall_ps"] for row in rows]
    return {
        "bit_errors": errors,
        "reads": len(rows),
        "pulse_faults": pulse_faults,
        "bitline_low_v": min((row["bitline_low_v"] for row in rows), default=float("nan")),
        "se_to_wordline_fall_ps": max(lags) if lags and not np.isnan(lags).any() else float("nan"),
        "t_access_ns": 1e9 * max(access) if access else float("nan"),
    }, rows


# ------------------------------------------------------------------------------
# Supply
# ------------------------------------------------------------------------------

BLOCKS = ["ctrl", "delay", "rowdec", "array", "slice"]


def supply(waves, start, stop):
    """Mean current of each block's supply between start and stop, in amperes drawn."""
    time = wave(waves, "time")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise WaveError(f"the window {start:.4g} to {stop:.4g} s lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    currents = {}
    for block in BLOCKS:
        drawn = -wave(waves, f"i(v{block})")
        grid = np.concatenate([[start], time[inside], [stop]])
        currents[block] = float(np.trapezoid(np.interp(grid, time, drawn), grid) / (stop - start))
    return currents


def energies(waves, summary, vdd):
    """Supply energy of every read from its rising CLK edge to the next, with each block's mean current."""
    period = summary["period"]
    reads = []
    for read in summary["reads"]:
        currents = supply(waves, read["edge"], read["edge"] + period)
        reads.append({"cycle": read["cycle"], "address": read["address"], "data": read["data"],
                      "currents": currents, "energy_pj": 1e12 * vdd * period * sum(currents.values())})
    if not reads:
        raise WaveError("the summary holds no read")
    return reads


def report(figures, rows, out=sys.stdout):
    print("cycle address trim expected read wordline_pulses se_pulses bitline_low_V se_to_wordline_fall_ps", file=out)
    for row in rows:
        print(f"{row['cycle']:5d} {row['address']:7d} {row['trim']:4d} {row['expected']:8x} {row['read']:4x} "
              f"{row['wordline_pulses']:15d} {row['se_pulses']:9d} "
              f"{row['bitline_low_v']:13.3f} {row['se_to_wordline_fall_ps']:22.1f}", file=out)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", file=out)


def main(arguments):
    if len(arguments) not in (1, 2) or arguments[1:] not in ([], ["--energy"], ["--standby"]):
        raise SystemExit("usage: python3 -m jinsa.readback SUMMARY.json [--energy | --standby]")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    summary = json.loads(Path(arguments[0]).read_text())
    vdd = float(os.environ["SIGNOFF_VDD"])
    waves = load(folder / "waves.txt")

    if arguments[1:] == ["--standby"]:
        currents = supply(waves, summary["stop"] - 10e-9, summary["stop"])
        for block, current in currents.items():
            print(f"leakage_{block}_na = {1e9 * current:.6g}")
        print(f"leakage_ua = {1e6 * sum(currents.values()):.6g}")
        return

    figures, rows = analyse(waves, summary, vdd)
    if arguments[1:] == ["--energy"]:
        reads = energies(waves, summary, vdd)
        print("cycle address data energy_pj")
        for read in reads:
            print(f"{read['cycle']:5d} {read['address']:7d} {read['data']:4x} {read['energy_pj']:9.4f}")
        worst = max(reads, key=lambda read: read["energy_pj"])
        for block, current in worst["currents"].items():
            print(f"current_{block}_ua = {1e6 * current:.6g}")
        figures["energy_pj"] = float(np.mean([read["energy_pj"] for read in reads]))
        figures["worst_read_pj"] = worst["energy_pj"]
        figures["worst_read_cycle"] = worst["cycle"]
    report({name: value for name, value in figures.items() if not np.isnan(value)}, rows)


if __name__ == "__main__":
    main(sys.argv[1:])
