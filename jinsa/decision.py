# ==============================================================================
# decision.py : model against transistors at planted amplifier offsets
# ==============================================================================
"""Reads of the whole macro at codes 0 and 1 with known amplifier offsets,
decided by the transistors and by the real-number model.

Run by the sign-off run as a command bench at tt alone.

Transistor side. These figures come from the transistors, with the
extracted slice of $SIGNOFF_NETLIST and the schematic of the other blocks.
The bench never changes that netlist. It makes copies of the extracted slice
in its run folder, each with a threshold shift (the kit device's delvto) on
the input device whose gate is the amplifier's IN node and whose other end
is the tail. The extraction splits that device into fingers and renumbers
them, so the fingers are found by their connections. For each copy the
bisection of bench sa_offset gives its flip point, the input differential
V(IN) - V(INB) at which the amplifier turns to read 1. Two whole-macro
decks, each with a different copy in each of its four slices, then read the
worst columns of stimulus.worst_columns at codes 0 and 1 in both
polarities, after a warm read, with an idle cycle after each change of
TRIM. Each read gives the differential at SE and whether DOUT holds the
right bit.

Model side. These figures come from the real-number model in Icarus. Its
parameters are fitted at tt from the block runs and the whole-macro reads
of bench model, run again here since benches share no results. Each deck
is one die of the model whose offset in a slice is that copy's measured
offset less offset_mean, at the model's sign (positive favours reading 1,
so the offset is the flip point with its sign turned). The model writes the
same array state and reads the same addresses at the same codes, and gives
for each read its differential at SE, its decided differential at SE plus
decision_window, and DOUT.

A read disagrees when the model's pass or fail differs from the
transistors'. The bench exits non-zero when a simulation or a model run
fails.

Figures. The flip points, transistor_passes, transistor_fails and
near_trip_cells come from the transistors with the extracted slice, and so
do the block figures that the fit prints (names ending in _reference or
_corner). model_passes and the model's columns of the comparison table come
from the model. decision_reads counts the reads compared and
decision_disagreements those that the two decide differently. The CPU
seconds are cpu_offset_<shift>_s for each bisection, cpu_decision1_s and
cpu_decision2_s for the whole-macro decks, cpu_fit_s for the fit's
simulations, cpu_model_s for the Icarus runs and cpu_total_s for their sum.
"""

import os
import re
import resource
import sys
from pathlib import Path

from . import icarus, ngspice, offset, readback, stimulus, trimmed

# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------

# Threshold shifts in volts, one deck a row and one slice a column. A shift
# s on the IN device moves the slice's offset from its own 2.6 mV by about
# 0.9 s at tt. Against a read of 1 the rows give about 20, 26, 52 and 60 mV,
# against a read of 0 about 24, 29, 57 and 66 mV, around the boundaries of
# code 0 (20 to 30 mV) and code 1 (52 to 66 mV) in the first runs at tt.
SHIFTS = ((+0.020, -0.035, +0.055, -0.075),
          (+0.026, -0.030, +0.064, -0.067))

CODES        = (0, 1)
LETTERS      = "abcd"
SPAN_MV      = 150.0
STEPS        = offset.STEPS
INPUT        = "in"
TAIL         = "tail"
KIT_DEVICE   = "sg13_lv_nmos"
PLANTED      = "jinsa_planted_nmos"
SHIFT_NAME   = "delvto_planted"
PRODUCT      = "jinsa_slice"
KIT_CORNER   = "cornerMOSlv.lib"
OFF_LEVEL    = (0.3, 0.7)


class DecisionError(RuntimeError):
    """A planted copy cannot be made, or a read cannot be taken from the waves or the model."""


# ------------------------------------------------------------------------------
# Planted copies
# ------------------------------------------------------------------------------

def subcircuit(text, name):
    """The whole .subckt NAME ... .ends statement of text, or DecisionError."""
    match = re.search(rf"(?ims)^[ \t]*\.subckt[ \t]+{re.escape(name)}\b.*?^[ \t]*\.ends\b[^\n]*\n?", text)
    if not match:
        raise DecisionError(f"the netlist holds no subcircuit {name}")
    return match


def kit_device(header):
    """The kit's sg13_lv_nmos of the header's corner, renamed, with its delvto raised by delvto_planted.

    The kit's subcircuit takes no delvto, so the copy adds the parameter
    and adds it to every delvto that the kit gives its PSP instance,
    mismatch included. Its .include of the parameter file gets a full path.
    """
    found = re.search(rf"(?im)^\s*\.lib\s+['\"]?(\S*{re.escape(KIT_CORNER)})['\"]?\s+(\S+)", header)
    if not found:
        raise DecisionError(f"the header names no {KIT_CORNER}")
    corner_file, section = Path(found[1]), found[2]
    corner_text = corner_file.read_text()
    body = re.search(rf"(?ims)^\s*\.lib\s+{re.escape(section)}\s*$(.*?)^\s*\.endl\b", corner_text)
    if not body:
        raise DecisionError(f"{corner_file} holds no section {section}")
    device = None
    for included in re.findall(r"(?im)^\s*\.include\s+['\"]?([^'\"\s]+)", body[1]):
        path = corner_file.parent / included
        if path.is_file() and re.search(rf"(?im)^\s*\.subckt\s+{KIT_DEVICE}\b", path.read_text()):
            device, folder = subcircuit(path.read_text(), KIT_DEVICE)[0], path.parent
            break
    if device is None:
        raise DecisionError(f"section {section} of {corner_file} defines no {KIT_DEVICE}")

    lines = device.splitlines()
    lines[0] = re.sub(rf"(?i)\b{KIT_DEVICE}\b", PLANTED, lines[0], count=1)
    lines.insert(1, f"+ {SHIFT_NAME}=0")
    text = "\n".join(lines) + "\n"
    text = re.sub(r"(?im)^(\s*\.include\s+)['\"]?([^'\"\s/][^'\"\s]*)['\"]?",
                  lambda match: f"{match[1]}{folder / match[2]}", text)
    text, shifted = re.subn(r"(?i)\bdelvto\s*=\s*('[^']*'|\S+)",
                            lambda match: f"delvto='({match[1].strip(chr(39))})+{SHIFT_NAME}'", text)
    if not shifted:
        raise DecisionError(f"the kit's {KIT_DEVICE} gives its instance no delvto")
    text = re.sub(r"(?im)^(\s*\.ends)\b.*$", rf"\1 {PLANTED}", text)
    return f"* {PLANTED} : the kit's {KIT_DEVICE} with its threshold moved by {SHIFT_NAME}\n{text}"


def input_devices(text, side=INPUT):
    """Statements of the NMOS devices with the gate on side and a drain or source on the tail."""
    _, found = offset.statements(text)
    devices = []
    for words in found:
        device = offset.mosfet(words)
        if not device:
            continue
        drain, gate, source, model = device
        if model != KIT_DEVICE or offset.leaf(gate) != side:
            continue
        if not words[0][3].lower().startswith("x"):
            raise DecisionError(f"device {words[0][3]} calls the kit's {KIT_DEVICE} as a model, not a subcircuit")
        if TAIL in (offset.leaf(drain), offset.leaf(source)):
            devices.append(words)
    return devices


def planted_slice(netlist, shift, name=PRODUCT):
    """The netlist's jinsa_slice as subcircuit name, with shift volts on every finger of the IN device."""
    text = subcircuit(netlist, PRODUCT)[0]
    devices = input_devices(text)
    if not devices:
        raise DecisionError(f"{PRODUCT} holds no {KIT_DEVICE} with its gate on {INPUT.upper()} and an end on the tail")
    if len(input_devices(text, "inb")) != len(devices):
        raise DecisionError(f"{PRODUCT} has {len(devices)} fingers on IN and {len(input_devices(text, 'inb'))} on INB")

    lines = text.splitlines(keepends=True)
    for words in sorted(devices, key=lambda words: words[0][:2], reverse=True):
        model = next(word for word in words[1:] if word[3].lower() == KIT_DEVICE)
        last = words[-1]
        number, _, end, _ = last
        lines[number] = lines[number][:end] + f" {SHIFT_NAME}={shift:.6g}" + lines[number][end:]
        number, start, end, _ = model
        lines[number] = lines[number][:start] + PLANTED + lines[number][end:]
    copied = "".join(lines)
    copied = re.sub(rf"(?im)^(\s*\.subckt\s+){PRODUCT}\b", rf"\g<1>{name}", copied, count=1)
    copied = re.sub(rf"(?im)^(\s*\.ends)\b.*$", rf"\g<1> {name}", copied, count=1)
    return copied, [words[0][3] for words in devices]


def planted_netlist(netlist, shift):
    """A copy of the netlist whose jinsa_slice carries the shift, for the bisection."""
    found = subcircuit(netlist, PRODUCT)
    copied, _ = planted_slice(netlist, shift)
    return netlist[:found.start()] + copied + netlist[found.end():]


def top_copy(top, names):
    """The top cell's text with slice b instantiating names[b]."""
    lines, found = offset.statements(top)
    replaced = 0
    for words in found:
        instance = words[0][3].lower()
        match = re.fullmatch(r"xslice(\d)", instance)
        if not match or words[-1][3].lower() != PRODUCT:
            continue
        number, start, end, _ = words[-1]
        lines[number] = lines[number][:start] + names[int(match[1])] + lines[number][end:]
        replaced += 1
    if replaced != len(names):
        raise DecisionError(f"the top cell instantiates {replaced} slices, expected {len(names)}")
    return "".join(lines)


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def pattern(name):
    """A warm read, then both polarities at each code, with an idle cycle after each change of TRIM.

    TRIM may change only at a rising edge that finds EN low, so the idle
    cycle carries the new code and the reads follow it.
    """
    Cycle = stimulus.Cycle
    cycles = [Cycle(trim=CODES[0]), stimulus.warm(CODES[0])]
    for index, code in enumerate(CODES):
        if index:
            cycles.append(Cycle(trim=code))
        cycles += [Cycle("read", 0, trim=code, tag="zero"), Cycle("read", 1, trim=code, tag="one")]
    cycles.append(Cycle(trim=CODES[-1]))
    return stimulus.Stimulus(name, cycles, stimulus.worst_columns())


def trim_changes(cycles):
    """Cycles at which TRIM takes a new value while EN is high."""
    return [k for k in range(1, len(cycles))
            if cycles[k].trim != cycles[k - 1].trim and cycles[k].op != "idle"]


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def timed_run(deck, folder, name, wanted, costs):
    """ngspice.run, with the CPU seconds of the simulation added to costs under name.

    The bench runs one simulation at a time, so the growth of the children's
    CPU time is that simulation's own.
    """
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        return ngspice.run(deck, folder, name, wanted)
    finally:
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        costs[name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def measure_offset(corner, netlist, device, shift, folder, costs):
    """Input offset in mV of the slice with shift volts planted, by the bisection of bench sa_offset."""
    header = f"{corner}\n{device}\n{planted_netlist(netlist, shift)}"
    cells = offset.standard_cells()
    if stray := offset.project_includes(header + offset.body(0.0, cells), folder):
        raise DecisionError(f"the deck includes a leaf cell of the project beside $SIGNOFF_NETLIST: {stray[0]}")
    label = f"offset_{shift * 1e3:+.0f}mV".replace("+", "p").replace("-", "m")
    steps = []

    def decide(differential_mv):
        name = f"{label}_step{len(steps):02d}"
        steps.append(differential_mv)
        figures = timed_run(header + offset.body(differential_mv, cells), folder, name, offset.WANTED, costs)
        return offset.decision(figures)

    return offset.bisect(decide, -SPAN_MV, SPAN_MV, STEPS), len(steps)


def macro_deck(header, planted, steps, root, top):
    """The deck of bench trimmed, with the planted slices and the bench's copy of the top cell."""
    product = f".include {root}/spice/jinsa.spice"
    text = trimmed.deck(f"{header}\n{planted}", steps, root)
    if text.count(product) != 1:
        raise DecisionError("the deck of bench trimmed no longer includes the top cell once")
    return text.replace(product, f".include {top}")


def simulate_macro(header, planted, steps, root, top, folder, costs):
    folder.mkdir(parents=True, exist_ok=True)
    steps.write(folder)
    text = macro_deck(header, planted, steps, root, top)
    if stray := offset.project_includes(text, folder):
        raise DecisionError(f"the deck includes a leaf cell of the project beside $SIGNOFF_NETLIST: {stray[0]}")
    figures = timed_run(text, folder, steps.name, ["near_trip_cells"], costs)
    return figures, readback.load(folder / "waves.txt")


# ------------------------------------------------------------------------------
# Transistor reads
# ------------------------------------------------------------------------------

def against(flip_mv, polarity):
    """The offset against a read: the flip point for a read of 1, its negative for a read of 0."""
    return flip_mv if polarity else -flip_mv


def bit_passes(waves, read, bit, vdd):
    """DOUT of bit holds the expected level, away from mid-rail, at the read's sample time."""
    time = readback.wave(waves, "time")
    level = readback.at(time, readback.wave(waves, f"dout{bit}"), read["sample"]) / vdd
    if OFF_LEVEL[0] < level < OFF_LEVEL[1]:
        return False
    return (level > 0.5) == bool((read["data"] >> bit) & 1)


def slice_reads(waves, steps, vdd, deck, slices):
    """One record per slice and measured read of a deck. slices gives each slice's (name, flip point in mV)."""
    _, _, worst = trimmed.worst_reads(waves, steps, vdd)
    expected = {read["cycle"]: read for read in steps.expectations()}
    records = []
    for row in worst:
        read = expected[row["cycle"]]
        for bit, (name, flip_mv) in enumerate(slices):
            polarity = (read["data"] >> bit) & 1
            records.append({
                "deck":       deck,
                "cycle":      row["cycle"],
                "bit":        bit,
                "slice":      name,
                "flip_mv":    flip_mv,
                "code":       read["trim"],
                "polarity":   polarity,
                "against_mv": against(flip_mv, polarity),
                "dv_mv":      1e3 * row["sensed"][bit],
                "passed":     bit_passes(waves, read, bit, vdd),
            })
    return records


def table(reads):
    """Lines of the transistors' table, by code and by what the column must add."""
    lines = ["reads of the worst columns at tt, transistors with the extracted slice",
             "flip_mv is the copy's flip point V(IN) - V(INB) from the bisection",
             "needed_mv is the offset against the read less dv at SE, what the column must add",
             "deck slice flip_mv code polarity against_mv dv_se_mv needed_mv result"]
    for record in sorted(reads, key=lambda record: (record["code"], record["against_mv"] - record["dv_mv"])):
        lines.append(f"{record['deck']:4d} {record['slice']:>5} {record['flip_mv']:+8.3f} {record['code']:4d} "
                     f"{record['polarity']:8d} {record['against_mv']:+10.3f} {record['dv_mv']:8.2f} "
                     f"{record['against_mv'] - record['dv_mv']:+9.2f} {'pass' if record['passed'] else 'fail'}")
    return lines


# ------------------------------------------------------------------------------
# Model parameters
# ------------------------------------------------------------------------------

FIT_FUNCTIONS = ("condition_of", "measure_blocks", "macro_reads", "fit_wordline_start")


def fitted_parameters(header, folder, root):
    """Model parameters at tt from bench model's block runs and its whole-macro fit of wordline_start.

    The only call of bench model's functions. Blocks measured at the
    reference condition serve the corner too when both conditions are the
    same, as at tt.
    """
    try:
        from . import model
    except ImportError:
        model = None
    missing = [name for name in FIT_FUNCTIONS if not hasattr(model, name)]
    if missing:
        raise DecisionError(f"jinsa.model lacks {', '.join(missing)}: the fit of bench model "
                            "(branch bench) is not merged into this tree")

    corner_vdd, corner_temperature = model.condition_of(header)
    reference = trimmed.conditions(header, trimmed.TRIM_VDD, trimmed.TRIM_TEMP)
    values = {"vdd.reference": trimmed.TRIM_VDD, "temperature.reference": trimmed.TRIM_TEMP,
              "vdd.corner": corner_vdd, "temperature.corner": corner_temperature}
    measured = {}
    for side, text, vdd in (("reference", reference, trimmed.TRIM_VDD), ("corner", header, corner_vdd)):
        if text not in measured:
            measured[text] = model.measure_blocks(text, folder, vdd, side)
        for name, value in measured[text].items():
            values[f"{name}.{side}"] = value
    _, reads = model.macro_reads(header, folder, root, corner_vdd)
    values["wordline_start.corner"] = model.fit_wordline_start(values, reads)
    return model_parameters(values)


def model_parameters(values):
    """The names of the model interface out of a bench's measured values, checked."""
    wanted = set(icarus.REQUIRED) | set(icarus.OPTIONAL)
    parameters = {name: float(value) for name, value in values.items() if name in wanted}
    icarus.check_parameters(parameters)
    return parameters


# ------------------------------------------------------------------------------
# Model reads
# ------------------------------------------------------------------------------

CONDITION     = "corner"
TRIM_MOVE_PS  = 1000.0
ADDRESSES     = 64
DIE_ZEROS     = 9      # cell errors and delay error of a die without mismatch


def model_offset(flip_mv, parameters, side=CONDITION):
    """Die offset in volts of a slice with this flip point, at the model's sign, held at the reference.

    The model adds offset_mean and scales the die's offset by the ratio of
    the sigmas at the present condition to those at the reference, so the
    bench undoes both.
    """
    reference = parameters["offset_sigma.reference"]
    ratio = parameters[f"offset_sigma.{side}"] / reference if reference else 1.0
    return (-1e-3 * flip_mv - parameters[f"offset_mean.{side}"]) / ratio


def model_die(flips_mv, parameters, side=CONDITION):
    """The thirteen values of the model's die for one deck: four offsets, no cell or delay error."""
    if len(flips_mv) != 4:
        raise DecisionError(f"a deck gives {len(flips_mv)} flip points, expected 4")
    return [model_offset(flip_mv, parameters, side) for flip_mv in flips_mv] + [0.0] * DIE_ZEROS


def word(state, address):
    """The four bits that a state of the array holds at address."""
    row, column = address >> 2, address & 3
    return sum(state[row][4 * bit + column] << bit for bit in range(4))


def model_script(steps, die, side=CONDITION):
    """Script of the model's script bench: the deck's array state written, then the deck's cycles.

    TRIM moves after the rising edge of the idle cycle that carries a new
    code, which the model accepts, since that edge finds EN low.
    """
    lines = [f"condition {side}", "die " + " ".join(repr(float(value)) for value in die)]
    lines += [f"write {address} {word(steps.state, address)}" for address in range(ADDRESSES)]
    code = None
    for index, cycle in enumerate(steps.cycles):
        if cycle.trim != code:
            if cycle.op != "idle":
                raise DecisionError(f"TRIM moves to {cycle.trim} at cycle {index}, which is not idle")
            lines.append(f"trim {cycle.trim} {TRIM_MOVE_PS:.0f}")
            code = cycle.trim
        if cycle.op == "read":
            lines.append(f"read {cycle.address}")
        elif cycle.op == "write":
            lines.append(f"write {cycle.address} {cycle.data}")
        else:
            lines.append("idle")
    return lines


def model_bit(dout, bit):
    """Bit of the model's DOUT as printed (most significant first), or None when unknown."""
    text = str(dout)
    if len(text) != 4:
        raise DecisionError(f"the model printed DOUT as {text!r}")
    level = text[3 - bit]
    return int(level) if level in "01" else None


def model_reads(cycles, steps, deck):
    """The model's read of every bit of every read in steps, keyed by (deck, cycle, bit)."""
    first = ADDRESSES
    if len(cycles) != first + len(steps.cycles):
        raise DecisionError(f"the model ran {len(cycles)} cycles, expected {first + len(steps.cycles)}")
    found = {}
    for read in steps.expectations():
        record = cycles[first + read["cycle"]]
        if record.get("index") != first + read["cycle"] or record.get("kind") != "read":
            raise DecisionError(f"the model's cycle {first + read['cycle']} is not the read of cycle {read['cycle']}")
        if record.get("trim") != read["trim"]:
            raise DecisionError(f"the model read cycle {read['cycle']} at code {record.get('trim')}, not {read['trim']}")
        for bit in range(4):
            level = model_bit(record["dout"], bit)
            found[deck, read["cycle"], bit] = {
                "passed":     level == (read["data"] >> bit) & 1,
                "dv_mv":      1e3 * record[f"dv{bit}"],
                "decided_mv": 1e3 * record[f"decided{bit}"],
            }
    return found


def model_side(decks, parameters, folder):
    """Run the model once a deck. decks holds (deck, steps, flip points) and gives the model's reads."""
    found = {}
    for deck, steps, flips_mv in decks:
        die = model_die(flips_mv, parameters)
        print(f"model die of deck {deck}: offsets " + ", ".join(f"{1e3 * value:+.3f}" for value in die[:4]) + " mV")
        cycles = icarus.run_script(Path(folder).resolve() / f"model_deck{deck}", parameters, model_script(steps, die))
        found.update(model_reads(cycles, steps, deck))
    return found


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def compare(transistor, model):
    """Each transistor read joined with the model's read of the same deck, cycle and bit."""
    rows = []
    for record in transistor:
        key = (record["deck"], record["cycle"], record["bit"])
        if key not in model:
            raise DecisionError(f"the model has no read of deck {key[0]}, cycle {key[1]}, bit {key[2]}")
        found = model[key]
        rows.append(dict(record, model_passed=found["passed"], model_dv_mv=found["dv_mv"],
                         model_decided_mv=found["decided_mv"], agree=found["passed"] == record["passed"]))
    return rows


def disagreements(rows):
    return sum(not row["agree"] for row in rows)


def comparison_table(rows):
    """Lines of the reads with the transistors' and the model's pass or fail side by side."""
    lines = ["each read by the transistors (extracted slice) and by the model (fitted at tt)",
             "offset_mv is the model's offset of the slice, positive favours 1, the flip point with its sign turned",
             "deck slice offset_mv code polarity against_mv transistor_dv_se_mv transistor "
             "model_dv_se_mv model_decided_mv model agree"]
    result = lambda passed: "pass" if passed else "fail"
    for row in sorted(rows, key=lambda row: (row["code"], row["against_mv"], row["deck"], row["slice"])):
        lines.append(f"{row['deck']:4d} {row['slice']:>5} {-row['flip_mv']:+9.3f} {row['code']:4d} "
                     f"{row['polarity']:8d} {row['against_mv']:+10.3f} {row['dv_mv']:19.2f} "
                     f"{result(row['passed']):>10} {row['model_dv_mv']:14.2f} {row['model_decided_mv']:16.2f} "
                     f"{result(row['model_passed']):>5} {'yes' if row['agree'] else 'no':>5}")
    return lines


# ------------------------------------------------------------------------------
# Cost
# ------------------------------------------------------------------------------

def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def cost_groups(costs):
    """CPU seconds by deck: each bisection's simulations summed under its copy, each whole-macro deck alone."""
    groups = {}
    for name, seconds in costs.items():
        group = name.rsplit("_step", 1)[0] if name.startswith("offset_") else name
        groups[group] = groups.get(group, 0.0) + seconds
    return groups


# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------

def transistor_side(header, corner_lines, netlist, root, folder, vdd, costs):
    """Flip points of the planted copies and the reads of both decks. Gives (reads, decks, near_trip)."""
    device = kit_device(corner_lines)

    # flip points of the planted copies
    flips = {}
    for shift in sorted({shift for row in SHIFTS for shift in row}):
        found, count = measure_offset(corner_lines, netlist, device, shift, folder / "offset", costs)
        flips[shift] = found
        print(f"planted {1e3 * shift:+6.1f} mV of delvto: flip point {found:+8.3f} mV from {count} simulations")

    # whole-macro decks
    reads, decks, near_trip = [], [], 0.0
    for index, shifts in enumerate(SHIFTS, start=1):
        names = [f"{PRODUCT}_{letter}" for letter in LETTERS[:len(shifts)]]
        copies, fingers = [], []
        for name, shift in zip(names, shifts):
            text, planted = planted_slice(netlist, shift, name)
            copies.append(text)
            fingers.append(planted)
        print(f"deck {index}: " + ", ".join(f"{name} plants {1e3 * shift:+.0f} mV on {' and '.join(planted)}"
                                             for name, shift, planted in zip(names, shifts, fingers)))
        run = folder / f"deck{index}"
        run.mkdir(parents=True, exist_ok=True)
        top = run / "jinsa_planted.spice"
        top.write_text(top_copy((root / "spice" / "jinsa.spice").read_text(), names))
        steps = pattern(f"decision{index}")
        if moved := trim_changes(steps.cycles):
            raise DecisionError(f"TRIM changes at the reads of cycles {moved}")
        figures, waves = simulate_macro(header, device + "\n".join(copies), steps, root, top, run, costs)
        near_trip = max(near_trip, figures["near_trip_cells"])
        slices = [(name[-1], flips[shift]) for name, shift in zip(names, shifts)]
        reads += slice_reads(waves, steps, vdd, index, slices)
        decks.append((index, steps, [flips[shift] for shift in shifts]))
        del waves
    return reads, decks, near_trip


def report(name, value):
    print(f"{name} = {value:.6g}")


def main():
    root = Path.cwd()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/decision"))
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner != "tt":
        raise DecisionError(f"the bench runs at tt alone, not at {corner or 'an unnamed corner'}")
    header = ngspice.header()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    corner_lines = header[:len(header) - len(netlist)] if header.endswith(netlist) else header
    for block in ("jinsa_ctrl", "jinsa_delay", "jinsa_rowdec", "jinsa_array", PRODUCT):
        if not re.search(rf"(?im)^\s*\.subckt\s+{block}\b", netlist):
            raise DecisionError(f"$SIGNOFF_NETLIST holds no {block}")
    costs = {}

    # transistors
    reads, decks, near_trip = transistor_side(header, corner_lines, netlist, root, folder, vdd, costs)
    for line in table(reads):
        print(line)
    passes = sum(record["passed"] for record in reads)
    report("transistor_passes", passes)
    report("transistor_fails", len(reads) - passes)
    report("near_trip_cells", near_trip)
    groups = cost_groups(costs)
    for name, seconds in groups.items():
        report(f"cpu_{name}_s", seconds)

    # model parameters and the model's reads
    start = cpu_seconds()
    try:
        parameters = fitted_parameters(header, folder / "fit", root)
        groups["fit"] = cpu_seconds() - start
        icarus.write_parameters(folder / "model_parameters.txt", parameters, "parameters of the model, fitted at tt")
        model = model_side(decks, parameters, folder)
        groups["model"] = cpu_seconds() - start - groups["fit"]
    finally:
        groups.setdefault("fit", cpu_seconds() - start)
        for name in ("fit", "model"):
            if name in groups:
                report(f"cpu_{name}_s", groups[name])
        report("cpu_total_s", sum(groups.values()))

    # comparison
    rows = compare(reads, model)
    for line in comparison_table(rows):
        print(line)
    report("decision_reads", len(rows))
    report("decision_disagreements", disagreements(rows))
    report("model_passes", sum(row["model_passed"] for row in rows))


if __name__ == "__main__":
    try:
        main()
    except (DecisionError, offset.OffsetError, ngspice.SimulationError, readback.WaveError, icarus.ModelError,
            KeyError, ValueError) as error:
        sys.exit(f"model_decision: {error}")
