# ==============================================================================
# spread.py : mismatch spread of the read path at trim code 3
# ==============================================================================
"""Spread of the worst-column read over repeated dice, two to a transient.

Run by the sign-off run as a command bench, once for each corner and
mismatch sample. A sample holds eight read paths, each with its own control
block, delay line, row decoder, extracted slice and four columns of sixteen
cells, driven from common sources through kit buffers, two to a deck. Each
die reads address 1, 0 and 1 after an idle cycle at code 3, and the last two
reads are measured, with ngspice held to 10 ps steps through their timing as
in bench trimmed. Forty more cells in the first deck give the spread of the
read current. The figures give the nominal differential that a die's worst
read needs.

With --starved a second run of each deck, with mismatch left on the delay
line's starved device alone, gives that device's share of the SE timing
variance. It runs beside the first in a folder of its own, so a sample takes
two cores. Bench spread_starved runs it, and no row reads it, so the
sign-off run leaves it out.
"""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from statistics import NormalDist

import numpy as np

from . import ngspice, offset, readback, stimulus, trimmed

DICE         = 8
GROUP        = 2       # dice a deck: every die's edges cut the steps of all, so one deck of eight took 3.8 times the CPU of four of two
SEED_STEP    = 100     # deck k of sample seed s draws from seed 100 s + k
CODE         = 3
READ_CELLS   = 40
ROWS         = 16
COLUMNS      = 4
OTHER_SLICES = 3
ROW_COLUMNS  = 16
LIMIT_MV     = 80.0
POINT        = 0.00135
WORST_READS  = 8
SLOPE_SPAN   = 10e-12
DECISION_LAG = 4.5e-9
CELL_SAMPLE  = 2e-9
KIT_CELLS    = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LEVEL_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
STARVED      = ("jinsa_delay", "xss")
SELECTS      = ["SE", "PRE_N"] + [f"YSELB{c}" for c in range(COLUMNS)] + [f"WSEL{c}" for c in range(COLUMNS)]
MEASURED     = (2, 3)


class SpreadError(RuntimeError):
    """A read of the deck is missing or garbled, or a netlist cannot be changed as asked."""


# ------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------

def _sigma(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number: {value!r}") from error
    if not math.isfinite(number) or number < 0:
        raise ValueError(f"{name} must be finite and not negative, got {value!r}")
    return number


def miss_rate(nominal_mv, common_sigma_mv, cell_sigma_pct, limit_mv=LIMIT_MV, reads=WORST_READS, points=4001):
    """P(D + C + min of reads R_i < limit) for C ~ N(0, common) and R_i ~ N(0, cell share of D)."""
    normal = NormalDist()
    read_sigma = cell_sigma_pct / 100 * nominal_mv

    def worst_below(margin):
        if read_sigma == 0:
            return 1.0 if margin > 0 else 0.0
        return 1.0 - (1.0 - normal.cdf(margin / read_sigma)) ** reads

    if common_sigma_mv == 0:
        return worst_below(limit_mv - nominal_mv)

    # integration over the common shift C = common * z
    z = np.linspace(-10.0, 10.0, points)
    weight = np.exp(-z * z / 2) / math.sqrt(2 * math.pi)
    below = np.array([worst_below(limit_mv - nominal_mv - common_sigma_mv * value) for value in z])
    return float(np.trapezoid(weight * below, z))


def required_differential(common_sigma_mv, cell_sigma_pct, limit_mv=LIMIT_MV, point=POINT, reads=WORST_READS,
                          resolution_mv=0.01):
    """Nominal differential D whose die-worst read stays above limit_mv at the point.

    A die shifts all its reads by C ~ N(0, common_sigma_mv) and each of its
    reads by R_i ~ N(0, cell_sigma_pct/100 * D). D solves
    P(D + C + min_i R_i < limit_mv) = point, by bisection on D.
    """
    common = _sigma(common_sigma_mv, "common sigma")
    cell = _sigma(cell_sigma_pct, "cell sigma")
    limit = float(limit_mv)
    if not limit > 0 or not 0 < point < 0.5 or int(reads) != reads or reads < 1:
        raise ValueError(f"limit {limit_mv}, point {point} and reads {reads} are out of range")

    # The worst read alone must leave a margin that grows with D.
    worst = -NormalDist().inv_cdf(1 - (1 - point) ** (1 / reads))
    if cell / 100 * worst >= 1:
        raise ValueError(f"a cell sigma of {cell}% leaves no nominal differential that reaches {limit} mV")

    low, high = limit, 2 * limit
    while miss_rate(high, common, cell, limit, reads) > point:
        low, high = high, 2 * high
        if high > 1e3 * limit:
            raise ValueError(f"no nominal differential below {high} mV meets the point {point}")
    while high - low > resolution_mv:
        middle = (low + high) / 2
        if miss_rate(middle, common, cell, limit, reads) > point:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def kit_cells():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpreadError("$PDK_ROOT is not set, so the kit's standard cells cannot be found")
    path = Path(root) / KIT_CELLS
    if not path.is_file():
        raise SpreadError(f"no standard cell netlist at {path}")
    return path


def starved_only(text, keep=STARVED):
    """The text with mm_ok=0 on every sg13_lv device except the starved device of the delay line.

    Returns the text, the number of devices switched off and the number kept.
    A MOS device of any other model has no mm_ok and stops the bench.
    """
    lines, found = offset.statements(text)
    subcircuit, changed, kept = None, [], 0
    for words in found:
        keyword = words[0][3].lower()
        if keyword == ".subckt":
            subcircuit = words[1][3].lower()
            continue
        if keyword == ".ends":
            subcircuit = None
            continue
        device = offset.mosfet(words)
        if not device:
            continue
        model = device[3]
        if model not in LEVEL_MODELS:
            if "mos" in model or keyword.startswith("m"):
                raise SpreadError(f"device {words[0][3]} of model {model} takes no mm_ok")
            continue
        if any(word.lower().startswith("mm_ok=") for _, _, _, word in words):
            raise SpreadError(f"device {words[0][3]} already sets mm_ok")
        if (subcircuit, keyword) == keep:
            kept += 1
            continue
        changed.append(words[-1])

    for number, _, end, _ in sorted(changed, reverse=True):
        lines[number] = lines[number][:end] + " mm_ok=0" + lines[number][end:]
    return "".join(lines), len(changed), kept


def slice_body(netlist):
    """The statements of the jinsa_slice subcircuit in the netlist."""
    match = re.search(r"(?ims)^\s*\.subckt\s+jinsa_slice\b(.*?)^\s*\.ends\b", netlist)
    if not match:
        raise SpreadError("$SIGNOFF_NETLIST holds no jinsa_slice")
    return "\n".join(line for line in match[0].splitlines()[1:-1])


def slice_loads(netlist, copies=OTHER_SLICES):
    """A subcircuit that loads the select lines as copies more slices do.

    Each device of the slice gated by SE, PRE_N, YSELB or WSEL comes back
    once with copies times its width, drain and source on its own rail so it
    carries no current, and each line gets copies times the wiring that the
    slice's netlist puts on it, all taken to ground.
    """
    _, found = offset.statements(slice_body(netlist))
    ports = {name.lower(): name for name in SELECTS}
    wiring = dict.fromkeys(SELECTS, 0.0)
    devices = []
    for words in found:
        text = [word for _, _, _, word in words]
        name = text[0].lower()
        if name.startswith("c") and len(text) >= 4:
            value = text[3].split("=")[-1]
            for node in text[1:3]:
                if node.lower() in ports:
                    wiring[ports[node.lower()]] += ngspice_number(value)
            continue
        device = offset.mosfet(words)
        if not device or device[1].lower() not in ports:
            continue
        gate, model = ports[device[1].lower()], device[3]
        if model not in LEVEL_MODELS:
            raise SpreadError(f"slice device {text[0]} of model {model} is gated by {gate}")
        sizes = dict(word.lower().split("=", 1) for word in text if "=" in word)
        rail = "VSS" if model.endswith("nmos") else "VDD"
        width = copies * ngspice_number(sizes["w"])
        devices.append(f"X{len(devices):02d} {rail} {gate} {rail} {text[4]} {model} "
                       f"w={width * 1e6:.4f}u l={sizes['l']}")

    missing = [port for port in SELECTS if not any(f" {port} " in device for device in devices)]
    if missing:
        raise SpreadError(f"no device of the slice is gated by {', '.join(missing)}")
    lines = [f".subckt spread_slice_loads {' '.join(SELECTS)} VDD VSS"]
    lines += devices
    lines += [f"XC{port:<7} {port:<7} VSS cparasitic c={copies * wiring[port] * 1e15:.3f}f" for port in SELECTS]
    lines += [".ends spread_slice_loads"]
    return "\n".join(lines)


def ngspice_number(word):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", word.strip().lower())
    if not match:
        raise SpreadError(f"cannot read {word!r} as a number")
    return float(match[1]) * scale.get(match[2] or "", 1.0)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def pattern():
    """Idle, then reads of address 1, 0 and 1 at the trimmed code, the last two measured."""
    Cycle = stimulus.Cycle
    cycles = [Cycle(trim=CODE), Cycle("read", 1, trim=CODE, tag="one"),
              Cycle("read", 0, trim=CODE, tag="zero"), Cycle("read", 1, trim=CODE, tag="one")]
    return stimulus.Stimulus("spread", cycles, stimulus.worst_columns())


def pwl(points):
    corners = " ".join(f"{time * 1e9:.4f}n {'{vdd}' if level else '0'}" for time, level in points)
    return f"PWL({corners})" if len(points) > 1 else ("{vdd}" if points[0][1] else "0")


def die():
    """One die's read path, from its own pin buffers to the amplifier of one slice."""
    trim = ["HIGH" if (CODE >> bit) & 1 else "LOW" for bit in range(3)]
    wordlines = " ".join(f"wl{r}" for r in range(ROWS))
    lines = [
        ".subckt spread_die CLK_SOURCE EN_SOURCE ADDR0_SOURCE LOW HIGH SUPPLY GROUND",
        "",
        "* pin buffers",
        "XBCLK   clk   CLK_SOURCE   SUPPLY GROUND sg13g2_buf_4",
        "XBEN    en    EN_SOURCE    SUPPLY GROUND sg13g2_buf_1",
        "XBADDR0 addr0 ADDR0_SOURCE SUPPLY GROUND sg13g2_buf_1",
        "",
        "* control, delay line and rows",
        "XCTRL clk en LOW addr0 LOW LOW LOW LOW LOW LOW LOW LOW LOW dly",
        "+ ra0 ra1 ra2 ra3 ran0 ran1 ran2 ran3 yselb0 yselb1 yselb2 yselb3 wsel0 wsel1 wsel2 wsel3",
        "+ d0 d1 d2 d3 launch wlen pre_n se se_b SUPPLY GROUND jinsa_ctrl",
        f"XDELAY launch se_b {' '.join(trim)} dly SUPPLY GROUND jinsa_delay",
        f"XROWDEC ra0 ra1 ra2 ra3 ran0 ran1 ran2 ran3 wlen {wordlines} SUPPLY GROUND jinsa_rowdec",
        "",
        "* slice and the other three slices' loads",
        "XSLICE bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3",
        "+ pre_n yselb0 yselb1 yselb2 yselb3 wsel0 wsel1 wsel2 wsel3 d0 se dout SUPPLY GROUND jinsa_slice",
        "XLOADS se pre_n yselb0 yselb1 yselb2 yselb3 wsel0 wsel1 wsel2 wsel3 SUPPLY GROUND spread_slice_loads",
        "XCDOUT dout GROUND cparasitic c=15f",
        "",
        "* cells",
    ]
    for r in range(ROWS):
        for c in range(COLUMNS):
            lines.append(f"XR{r}C{c:<3} bl{c} blb{c} wl{r:<2} SUPPLY GROUND jinsa_bitcell")

    # Half-selected cells of row 0: the side storing 0 inverts with no
    # current, the side storing 1 stays off, as in the delay line's replica.
    lines += ["", "* access gates of the other twelve columns on row 0"]
    for c in range(ROW_COLUMNS - COLUMNS):
        lines.append(f"XG{c:02d}0 GROUND wl0 GROUND GROUND sg13_lv_nmos w=0.20u l=0.13u ng=1")
        lines.append(f"XG{c:02d}1 SUPPLY wl0 SUPPLY GROUND sg13_lv_nmos w=0.20u l=0.13u ng=1")

    lines += ["", "* bitline and wordline wire, as in jinsa_array"]
    for c in range(COLUMNS):
        lines.append(f"XCBL{c}  bl{c}  GROUND cparasitic c=8f")
        lines.append(f"XCBLB{c} blb{c} GROUND cparasitic c=8f")
    for r in range(ROWS):
        lines.append(f"XCWL{r:<2} wl{r:<2} GROUND cparasitic c=12f")

    lines += ["", "* wire between blocks, as in jinsa_core"]
    wires = [("pre_n", 10), ("se", 10), ("wlen", 6)]
    wires += [(f"{name}{c}", 10) for c in range(COLUMNS) for name in ("yselb", "wsel")]
    wires += [(f"{name}{bit}", 4) for bit in range(4) for name in ("ra", "ran")]
    wires += [("dly", 2), ("launch", 2)]
    lines += [f"XCW{name:<7} {name:<7} GROUND cparasitic c={value}f" for name, value in wires]
    lines += [".ends spread_die"]
    return "\n".join(lines)


def initial_states(dice, read_cells=True, vdd_text="{vdd}"):
    """Every cell, flop and output latch of the dice, and the read-current cells; Q alone of each cell."""
    state = stimulus.worst_columns()
    first = 1 - (pattern().expectations()[0]["data"] & 1)
    lines = []
    for index in dice:
        name = f"xdie{index:02d}"
        for r in range(ROWS):
            for c in range(COLUMNS):
                lines.append(f".ic v({name}.xr{r}c{c}.q)={vdd_text if state[r][c] else '0'}")
        for flop in stimulus.FLOPS:
            flop = flop.replace(f"{stimulus.CORE}.", f"{name}.")
            lines.append(f".ic v({flop}.master)=0 v({flop}.slave)={vdd_text}")
        lines.append(f".ic v({name}.xslice.latch)={vdd_text if first else '0'} "
                     f"v({name}.xslice.latch_b)={'0' if first else vdd_text}")
    for index in range(1, READ_CELLS + 1 if read_cells else 1):
        lines.append(f".ic v(xcell{index:02d}.q)=0")
    return lines


def groups(count=DICE, size=GROUP):
    """Die numbers from 1, size to a deck."""
    return [list(range(start, min(start + size, count + 1))) for start in range(1, count + 1, size)]


def seeded(header, group):
    """The header with seed s moved to SEED_STEP s + group, so that each deck draws dice of its own."""
    text, found = re.subn(r"(?im)^(\.option\b.*\bseed=)(\d+)", lambda m: f"{m[1]}{SEED_STEP * int(m[2]) + group}", header)
    if found != 1:
        raise SpreadError(f"the header sets {found} seeds, expected one")
    return text


def deck(header, netlist, loads, cells, dice, stop, waves="waves.txt", starved=False, read_cells=True):
    steps = pattern()
    own = f"{loads}\n\n{die()}"
    if starved:
        own, _, kept = starved_only(own)
        if kept:
            raise SpreadError("the bench's own devices hold a starved device")
    lines = [
        f"* spread : {len(dice)} read paths at code {CODE}" + (f" and {READ_CELLS} read cells" if read_cells else ""),
        header,
        netlist,
        f".include {cells}",
        "",
        own,
        "",
        "* supplies and common sources",
        "VDICE   vdd_dice     0 {vdd}",
        "VCELLS  vdd_cells    0 {vdd}",
        f"VCLK    clk_source   0 {pwl(steps.waveform('clk'))}",
        f"VEN     en_source    0 {pwl(steps.waveform('en'))}",
        f"VADDR0  addr0_source 0 {pwl(steps.waveform('addr0'))}",
        "VLOW    low_source   0 0",
        "VHIGH   high_source  0 {vdd}",
        "XBLOW   low  low_source  vdd_dice 0 sg13g2_buf_4",
        "XBHIGH  high high_source vdd_dice 0 sg13g2_buf_4",
        "",
        "* 10 ps steps through each measured read's timing",
        trimmed.grid_source([steps.edge(cycle) for cycle in MEASURED]),
        "",
        "* dice",
    ]
    lines += [f"XDIE{index:02d} clk_source en_source addr0_source low high vdd_dice 0 spread_die" for index in dice]
    if read_cells:
        lines += ["", "* read current of worst-column cells holding 0, BL held at VDD"]
        for index in range(1, READ_CELLS + 1):
            lines.append(f"VREAD{index:02d} read{index:02d} 0 {{vdd}}")
            lines.append(f"XCELL{index:02d} read{index:02d} vdd_cells vdd_cells vdd_cells 0 jinsa_bitcell")
    lines += ["", "* initial states"] + initial_states(dice, read_cells) + [""]

    saved = []
    for index in dice:
        name = f"xdie{index:02d}"
        saved += [f"{name}.se", f"{name}.wl0", f"{name}.xslice.in", f"{name}.xslice.inb", f"{name}.dout"]
    lines += [f".save {' '.join(saved[start:start + 10])}" for start in range(0, len(saved), 10)]
    currents = [f"i(vread{index:02d})" for index in range(1, READ_CELLS + 1 if read_cells else 1)]
    lines += [f".save {' '.join(currents[start:start + 10])}" for start in range(0, len(currents), 10)]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 20p {stop * 1e9:.4f}n 0 0.1n",
        f"wrdata {waves} all",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def reads(waves, dice, vdd):
    """Each die's measured reads: (t_se - t_wl in s, differential in V, slope in V/s, read correct)."""
    time = readback.wave(waves, "time")
    steps = pattern()
    expected = {read["cycle"]: read["data"] & 1 for read in steps.expectations()}
    found = []
    for index in dice:
        name = f"xdie{index:02d}"
        se = readback.wave(waves, f"{name}.se")
        wordline = readback.wave(waves, f"{name}.wl0")
        difference = readback.wave(waves, f"{name}.xslice.in") - readback.wave(waves, f"{name}.xslice.inb")
        dout = readback.wave(waves, f"{name}.dout")
        se_rise = readback.crossings(time, se, vdd / 2, True)
        wordline_rise = readback.crossings(time, wordline, vdd / 2, True)
        die_reads = []
        for cycle in MEASURED:
            edge = steps.edge(cycle)
            window = lambda times: times[(times > edge) & (times < edge + stimulus.PERIOD / 2)]
            fired, opened = window(se_rise), window(wordline_rise)
            if len(fired) != 1 or len(opened) != 1:
                raise SpreadError(f"die {index}, cycle {cycle}: {len(fired)} SE and {len(opened)} wordline rises")
            sign = 1.0 if expected[cycle] else -1.0
            sensed = sign * readback.at(time, difference, fired[0])
            slope = sign * (readback.at(time, difference, fired[0] + SLOPE_SPAN)
                            - readback.at(time, difference, fired[0] - SLOPE_SPAN)) / (2 * SLOPE_SPAN)
            sample = min(edge + DECISION_LAG, time[-1])
            level = readback.at(time, dout, sample)
            correct = (level > vdd / 2) == bool(expected[cycle]) and not 0.3 * vdd < level < 0.7 * vdd
            die_reads.append((fired[0] - opened[0], sensed, slope, correct))
        found.append(die_reads)
    return found


def cell_currents(waves):
    time = readback.wave(waves, "time")
    drawn = [-readback.at(time, readback.wave(waves, f"i(vread{index:02d})"), CELL_SAMPLE)
             for index in range(1, READ_CELLS + 1)]
    if not all(value > 0 for value in drawn):
        raise SpreadError("a read cell draws no current from its bitline")
    return np.array(drawn)


def timing_sigma(found):
    """Sigma over dice of t_se - t_wl, each die's two reads averaged, in s."""
    per_die = np.array([np.mean([read[0] for read in die_reads]) for die_reads in found])
    return float(np.std(per_die, ddof=1)) if len(per_die) > 1 else 0.0, per_die


# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------

def simulate(header, netlist, cells, folder, name, dice, stop, starved=False, read_cells=True):
    loads = slice_loads(netlist)
    text = deck(header, netlist, loads, cells, dice, stop, f"{name}.txt", starved, read_cells)
    if stray := offset.project_includes(text, folder):
        raise SpreadError(f"the deck includes a leaf cell of the project beside $SIGNOFF_NETLIST: {stray[0]}")
    ngspice.run(text, folder, name)
    waves = readback.load(folder / f"{name}.txt")
    return waves


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jinsa.spread", description=__doc__.splitlines()[0])
    parser.add_argument("--dice", type=int, default=DICE, help="read paths in the deck")
    parser.add_argument("--starved", action="store_true",
                        help="also run the deck with mismatch on the delay line's starved device alone")
    args = parser.parse_args(argv)
    if args.dice < 2:
        raise SpreadError("the spread needs two dice or more")

    header = ngspice.header()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    header = header[:len(header) - len(netlist)] if header.endswith(netlist) else header
    for block in ("jinsa_ctrl", "jinsa_delay", "jinsa_rowdec", "jinsa_slice", "jinsa_bitcell"):
        if not re.search(rf"(?im)^\s*\.subckt\s+{block}\b", netlist):
            raise SpreadError(f"$SIGNOFF_NETLIST holds no {block}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/spread"))
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    mismatch = bool(re.search(r"(?im)^\s*\.lib\s.*_mismatch\s*$", header))
    starved_run = mismatch and args.starved
    stop = pattern().edge(MEASURED[-1]) + DECISION_LAG
    cells = kit_cells()

    # mismatch on the starved device alone, in a deck of its own
    if starved_run:
        copies = folder / "starved"
        copies.mkdir(exist_ok=True)
        alone, switched, kept = starved_only(netlist)
        if kept != 1:
            raise SpreadError(f"found {kept} starved devices XSS in jinsa_delay, expected one")
        kit, _, kit_kept = starved_only(cells.read_text())
        if kit_kept:
            raise SpreadError("the kit's standard cells hold a device kept with mismatch")
        (copies / cells.name).write_text(kit)

    # decks one after another, each beside its starved copy where asked
    found, starved_found, currents = [], [], None
    for number, dice in enumerate(groups(args.dice), start=1):
        deck_header = seeded(header, number)
        name, first = f"spread{number}", number == 1
        with ThreadPoolExecutor(max_workers=2) as pool:
            whole = pool.submit(simulate, deck_header, netlist, cells, folder, name, dice, stop, False, first)
            if starved_run:
                starved = pool.submit(simulate, deck_header, alone, copies / cells.name, copies, name, dice, stop,
                                      True, first)
            waves = whole.result()
            starved_waves = starved.result() if starved_run else None
        found += reads(waves, dice, vdd)
        if first:
            currents = cell_currents(waves)
        if starved_run:
            starved_found += reads(starved_waves, dice, vdd)
        del waves, starved_waves

    se_sigma, per_die = timing_sigma(found)
    sensed = np.array([read[1] for die_reads in found for read in die_reads])
    slopes = np.array([read[2] for die_reads in found for read in die_reads])
    errors = sum(not read[3] for die_reads in found for read in die_reads)
    slope = float(np.mean(slopes)) * 1e-9
    common_sigma_mv = 1e12 * se_sigma * slope
    dv_mean_mv = 1e3 * float(np.mean(sensed))
    cell_sigma_pct = 100 * float(np.std(currents, ddof=1) / np.mean(currents))
    read_sigma_mv = cell_sigma_pct / 100 * dv_mean_mv
    polarity = {tag: 1e3 * np.array([die_reads[k][1] for die_reads in found]) for k, tag in enumerate(("zero", "one"))}

    report("dice", args.dice)
    report("reads", len(sensed))
    report("read_errors", errors)
    report("se_after_wl_ps", 1e12 * float(np.mean(per_die)))
    report("se_sigma_ps", 1e12 * se_sigma)
    report("slope_mv_per_ps", slope)
    report("common_sigma_mv", common_sigma_mv)
    report("dv_mean_mv", dv_mean_mv)
    report("dv_zero_mean_mv", float(np.mean(polarity["zero"])))
    report("dv_one_mean_mv", float(np.mean(polarity["one"])))
    report("dv_min_mv", 1e3 * float(np.min(sensed)))
    report("dv_sigma_mv", 1e3 * float(np.std(sensed, ddof=1)))
    report("cell_current_ua", 1e6 * float(np.mean(currents)))
    report("cell_sigma_pct", cell_sigma_pct)
    report("read_sigma_mv", read_sigma_mv)

    # share of the starved device
    if starved_run:
        starved_sigma, starved_per_die = timing_sigma(starved_found)
        if not se_sigma > 0:
            raise SpreadError("the dice show no spread of SE under mismatch")
        report("starved_switched_devices", switched)
        report("xss_se_sigma_ps", 1e12 * starved_sigma)
        report("xss_share_pct", 100 * (starved_sigma / se_sigma) ** 2)
        report("xss_correlation", float(np.corrcoef(per_die, starved_per_die)[0, 1]))

    report("required_mv", required_differential(common_sigma_mv, cell_sigma_pct))


def report(name, value):
    """Print one figure; a figure that is not a finite number stops the bench."""
    if not math.isfinite(value):
        raise SpreadError(f"{name} could not be read ({value})")
    print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SpreadError, ngspice.SimulationError, readback.WaveError, offset.OffsetError, ValueError,
            KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
