# ==============================================================================
# icarus.py : runs the real-number model of the macro in Icarus Verilog
# ==============================================================================

import math
import re
import subprocess
from pathlib import Path

from . import trim

ROOT         = Path(__file__).resolve().parents[1]
MODEL        = ROOT / "model" / "jinsa_model.sv"
YIELD_BENCH  = ROOT / "model" / "jinsa_model_tb.sv"
SCRIPT_BENCH = ROOT / "model" / "jinsa_model_script_tb.sv"

CONDITIONS = ("vdd.reference", "temperature.reference", "vdd.corner", "temperature.corner")
QUANTITIES = (["cell_current", "cell_current_sigma", "cell_leakage", "bitline_capacitance"]
              + [f"delay_code{code}" for code in range(trim.CODES)]
              + ["delay_sigma", "clock_to_wordline", "clock_to_launch", "dly_to_se",
                 "offset_mean", "offset_sigma", "decision_window", "se_to_decision",
                 "decision_to_dout", "wordline_start", "periphery_leakage", "wordline_rise",
                 "regeneration_time", "current_droop"])

# wordline_start is fitted at the corner alone.
REQUIRED = (list(CONDITIONS)
            + [f"{name}.{side}" for name in QUANTITIES for side in ("reference", "corner")
               if (name, side) != ("wordline_start", "reference")])
OPTIONAL = ("wordline_start.reference",)

DIE_FIELDS = (["offset0", "offset1", "offset2", "offset3"]
              + [f"cell{slice_}{polarity}" for slice_ in range(4) for polarity in trim.POLARITIES]
              + ["delay"])

LINE  = re.compile(r"^(standby|reference|corner|cycle|done)((?: [a-z_0-9]+=\S+)*)$")
FIELD = re.compile(r"([a-z_0-9]+)=(\S+)")

TEXT_FIELDS = ("kind", "dout")


class ModelError(RuntimeError):
    """Icarus failed to compile or run the model, or printed a line not understood."""


# ------------------------------------------------------------------------------
# Input files
# ------------------------------------------------------------------------------

def check_parameters(values):
    """Every required name, no unknown name, and every value a finite number."""
    missing = [name for name in REQUIRED if name not in values]
    unknown = [name for name in values if name not in REQUIRED and name not in OPTIONAL]
    if missing:
        raise ValueError(f"parameters lack {', '.join(missing)}")
    if unknown:
        raise ValueError(f"unknown parameters {', '.join(unknown)}")
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"parameter {name} is {value!r}, not a finite number")


def write_parameters(path, values, title="parameters of the real-number model"):
    """Parameter file of the model interface from a dict of name to value."""
    check_parameters(values)
    path = Path(path)
    rule = "# " + "=" * 78
    lines = [rule, f"# {path.name} : {title}", rule, ""]
    width = max(len(name) for name in values)
    lines += [f"{name:<{width}}  {float(value)!r}" for name, value in values.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def read_parameters(path):
    """Dict of name to value from a parameter file."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].split()
        if not text:
            continue
        if len(text) != 2:
            raise ValueError(f"{path}:{number}: expected 'name value', found {line!r}")
        if text[0] in values:
            raise ValueError(f"{path}:{number}: {text[0]} given twice")
        values[text[0]] = float(text[1])
    check_parameters(values)
    return values


def die_values(die):
    """The thirteen values of one die, from a mapping of DIE_FIELDS or a sequence."""
    if hasattr(die, "keys"):
        unknown = [name for name in die if name not in DIE_FIELDS]
        if unknown:
            raise ValueError(f"unknown die fields {', '.join(unknown)}")
        values = [die.get(name, 0.0) for name in DIE_FIELDS]
    else:
        values = list(die)
        if len(values) != len(DIE_FIELDS):
            raise ValueError(f"a die has {len(values)} values, expected {len(DIE_FIELDS)}")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"die value {value!r} is not a finite number")
    return [float(value) for value in values]


def write_dice(path, dice):
    """Dice file of the model interface, one die a line numbered from 0."""
    path = Path(path)
    lines = ["# die " + " ".join(DIE_FIELDS)]
    lines += [f"{number} " + " ".join(repr(value) for value in die_values(die))
              for number, die in enumerate(dice)]
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Compile and run
# ------------------------------------------------------------------------------

def call(command, folder):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as missing:
        raise ModelError(f"{command[0]} is not on the path") from missing
    return done


def build(folder, bench=YIELD_BENCH, name="jinsa_model"):
    """Compile the model and one bench with iverilog -g2012 into folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    executable = folder / f"{name}.vvp"
    done = call(["iverilog", "-g2012", "-o", str(executable), str(MODEL), str(bench)], folder)
    (folder / f"{name}.compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or done.stdout.strip() or done.stderr.strip():
        raise ModelError(f"iverilog failed ({done.returncode}): {(done.stdout + done.stderr).strip()}")
    return executable


def value_of(key, text):
    if key in TEXT_FIELDS:
        return text
    for kind in (int, float):
        try:
            return kind(text)
        except ValueError:
            pass
    return text


def parse(log):
    """Records (kind, fields) of every printed line; any other line raises."""
    records = []
    for number, line in enumerate(log.splitlines(), 1):
        match = LINE.match(line)
        if not match:
            raise ModelError(f"line {number} of the model's output not understood: {line!r}")
        fields = {key: value_of(key, value) for key, value in FIELD.findall(match[2])}
        records.append((match[1], fields))
    if not records or records[-1][0] != "done":
        raise ModelError("the model's output does not end with its count")
    return records


def run(executable, folder, plusargs, name="jinsa_model"):
    """Run a compiled bench in folder with vvp and return its records."""
    folder = Path(folder)
    command = ["vvp", "-n", str(executable)] + [f"+{key}={value}" for key, value in plusargs.items()]
    done = call(command, folder)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or done.stderr.strip():
        raise ModelError(f"vvp failed ({done.returncode}): {(done.stdout + done.stderr).strip()[-2000:]}")
    return parse(done.stdout)


def parameter_file(folder, parameters):
    """A parameter file in folder from a dict, or the path of an existing one."""
    if hasattr(parameters, "keys"):
        return write_parameters(Path(folder) / "model_parameters.txt", parameters)
    read_parameters(parameters)
    return Path(parameters).resolve()


# ------------------------------------------------------------------------------
# Yield run
# ------------------------------------------------------------------------------

def run_dice(folder, parameters, dice):
    """Trim and corner reads of every die.

    Returns the standby currents and, for each die, its eight reference and
    eight corner records, each a dict with pass0, pass1, dv0, dv1, dv, se and
    access, indexed by code.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    parameters = parameter_file(folder, parameters)
    dice_file  = write_dice(folder / "dice.txt", dice)
    executable = build(folder, YIELD_BENCH, "jinsa_model_yield")
    records = run(executable, folder, {"parameters": parameters, "dice": dice_file}, "jinsa_model_yield")

    standby = {}
    reads = {}
    for kind, fields in records:
        if kind == "standby":
            standby = fields
        elif kind in ("reference", "corner"):
            die = reads.setdefault(fields["die"], {"reference": {}, "corner": {}})
            if fields["code"] in die[kind]:
                raise ModelError(f"die {fields['die']} read twice at {kind} code {fields['code']}")
            die[kind][fields["code"]] = fields
        elif kind == "done" and fields.get("dice") != len(dice):
            raise ModelError(f"the model read {fields.get('dice')} dice of {len(dice)}")
    if sorted(reads) != list(range(len(dice))) or not standby:
        raise ModelError("the model's output lacks a die or the standby current")
    for number, die in reads.items():
        for condition in ("reference", "corner"):
            if sorted(die[condition]) != list(range(trim.CODES)):
                raise ModelError(f"die {number} lacks a code at {condition}")
    return {"standby": standby, "dice": [reads[number] for number in range(len(dice))]}


def pass_table(die, condition="reference"):
    """Reads of data 0 and data 1 at codes 0 to 7, as jinsa.trim takes them."""
    return tuple([die[condition][code][f"pass{polarity}"] == 1 for code in range(trim.CODES)]
                 for polarity in trim.POLARITIES)


def trim_dice(result):
    """Each die's trim from its reference reads, with its corner read at that code."""
    trimmed = []
    for die in result["dice"]:
        chosen = trim.search(*pass_table(die))
        trimmed.append({"trim": chosen,
                        "corner": die["corner"][chosen.code] if chosen.code is not None else None})
    return trimmed


# ------------------------------------------------------------------------------
# Script run
# ------------------------------------------------------------------------------

def run_script(folder, parameters, script):
    """Run a script of cycles (see the script bench) and return one record a cycle."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    parameters  = parameter_file(folder, parameters)
    script_file = folder / "script.txt"
    script_file.write_text("\n".join(script) + "\n")
    executable = build(folder, SCRIPT_BENCH, "jinsa_model_script")
    records = run(executable, folder, {"parameters": parameters, "script": script_file}, "jinsa_model_script")
    cycles = [fields for kind, fields in records if kind == "cycle"]
    if records[-1][1].get("cycles") != len(cycles) or len(cycles) + 1 != len(records):
        raise ModelError("the script run's output does not match its count of cycles")
    return cycles
