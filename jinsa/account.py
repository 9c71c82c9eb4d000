# ==============================================================================
# account.py : net-by-net C V squared account of the read energy
# ==============================================================================
"""Supply energy of each block over the last read, against the C V dV of its nets.

Takes the run folder of `signoff sim signoff/jinsa.toml read_energy --corner tt`
(run.sp and cells.spice), reads its netlist down to every device, and reruns
the same deck in a work folder of its own with the voltage of every net of the
five blocks saved. Each net gets the capacitance of the netlist that was
simulated: its wire capacitors, the gates on it, and the drains and sources on
it. The gate and junction figures of sg13_lv_nmos and sg13_lv_pmos come from a
small characterisation on the kit's models at the run's corner, and each
device's geometry from the kit's own expansion of it.

A net belongs to the block that charges it. That is the only block with a
channel or a source on it, or else the only one with a device from the net to
a supply. Each net's charge is its capacitance times the sum of its rises over
the cycle, and VDD times the charges of a block's nets is its account. The
account stands against VDD times the charge of the block's own supply, and
what is left over is current that charges no net, such as crowbar current.
Charge that moves from one net to another without passing a supply, as in an
equaliser, counts on both nets, so an account can exceed its measured energy.
"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from jinsa import ngspice, readback

# blocks and their supply sources
BLOCKS    = {f"jinsa_{block}": f"v{block}" for block in readback.BLOCKS}
# models and the rail that holds them off in the characterisation
MODELS    = {"sg13_lv_nmos": "0", "sg13_lv_pmos": "high"}
WIRE      = "cparasitic"
OUTSIDE   = "outside"
GROUND    = ("0", "gnd")
LARGEST   = 10
# share of a period written either side of the cycle
MARGIN    = 0.01
WAVES     = "account.txt"
KIT_WAVES = "kit.txt"

# characterisation shapes, (w, l) and (w, area, perimeter)
GATE_SHAPES     = ((2e-6, 0.13e-6), (2e-6, 1.0e-6), (4e-6, 0.5e-6))
JUNCTION_SHAPES = ((1e-6, 1e-12, 4e-6), (1e-6, 4e-12, 4e-6), (1e-6, 1e-12, 16e-6), (4e-6, 1e-12, 4e-6))
JUNCTION_LENGTH = 0.13e-6
STEP_S          = (0.5e-9, 0.6e-9)
STOP_S          = 2.0e-9
WIRE_PROBE_F    = 1e-12

ELEMENTS = "xcrlvibefghdm"
IGNORED  = {".ic", ".nodeset", ".save", ".csparam", ".end", ".model", ".meas", ".measure", ".print",
            ".plot", ".probe", ".four", ".tran", ".op", ".title"}
OUTPUTS  = {".save", ".meas", ".measure", ".print", ".plot", ".probe", ".four"}

SCALE     = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
             "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER    = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.I)
TOKEN     = re.compile(r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?(?:meg|mil|[tgkmunpfa])?)(?![\w.])"
                       r"|(?P<name>[a-z_]\w*)|(?P<operator>\*\*|[-+*/^(),]))", re.I)
FUNCTIONS = {"max": max, "min": min, "abs": abs, "sqrt": math.sqrt, "exp": math.exp, "log": math.log,
             "floor": math.floor, "ceil": math.ceil, "pow": math.pow}
COMMENT   = re.compile(r"(?:^|\s)(?:\$(?=\s|$)|;|//).*$")
LISTED    = re.compile(r"^\s*\d+\s*:\s*(\S+)\s+(.*)$")
PAIR      = re.compile(r"(\w+)=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)", re.I)


class AccountError(RuntimeError):
    """A missing or garbled input, a failed simulation, or a net with no block."""


# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

def number(word):
    """A SPICE number with its scale suffix, or None."""
    match = NUMBER.fullmatch(word.strip())
    if not match:
        return None
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


class Scope:
    """Parameters of one level of the hierarchy, evaluated when first asked for."""

    def __init__(self, parent=None):
        self.parent, self.text, self.known = parent, {}, {}

    def define(self, name, text):
        self.text[name.lower()] = text
        self.known.pop(name.lower(), None)

    def set(self, name, value):
        self.known[name.lower()] = value

    def get(self, name, busy=()):
        name = name.lower()
        if name in self.known:
            return self.known[name]
        if name in self.text:
            if name in busy:
                raise AccountError(f"parameter {name} is defined through itself")
            self.known[name] = evaluate(self.text[name], self, busy + (name,))
            return self.known[name]
        if self.parent:
            return self.parent.get(name, busy)
        raise AccountError(f"unknown parameter {name}")


def evaluate(text, scope, busy=()):
    """A number, {expression} or 'expression' with the parameters of scope."""
    body = text.strip()
    if len(body) >= 2 and body[0] + body[-1] in ("{}", "''", '""'):
        body = body[1:-1].strip()
    plain = number(body)
    if plain is not None:
        return plain
    python, position = [], 0
    while position < len(body):
        match = TOKEN.match(body, position)
        if not match:
            raise AccountError(f"cannot evaluate {text!r}")
        position = match.end()
        if match["number"]:
            python.append(repr(number(match["number"])))
        elif match["name"]:
            name = match["name"].lower()
            python.append(name if name in FUNCTIONS else repr(scope.get(name, busy)))
        else:
            python.append("**" if match["operator"] == "^" else match["operator"])
    try:
        return float(eval(" ".join(python), {"__builtins__": {}}, FUNCTIONS))
    except Exception as error:
        raise AccountError(f"cannot evaluate {text!r}: {error}") from error


def evaluate_at(text, scope, place):
    """evaluate, with the statement's place in its error."""
    try:
        return evaluate(text, scope)
    except AccountError as error:
        raise AccountError(f"{place}: {error}") from None


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def statements(text, where):
    """(place, code) of each statement, with continuations joined and comments dropped."""
    found = []
    for line_number, line in enumerate(text.splitlines(), 1):
        code = COMMENT.sub("", line).strip()
        if not code or code.startswith("*"):
            continue
        if code.startswith("+"):
            if not found:
                raise AccountError(f"{where}:{line_number}: a continuation line with no statement before it")
            found[-1][1] += " " + code[1:]
        else:
            found.append([f"{where}:{line_number}", code])
    return [(place, code) for place, code in found]


def split(code, place):
    """Words of one statement, with braces, quotes and parentheses kept whole and k = v closed up."""
    words, word, depth, quote = [], "", 0, None
    for char in code:
        if quote:
            word += char
            quote = None if char == quote else quote
            continue
        if char in "'\"":
            quote = char
        elif char in "{(":
            depth += 1
        elif char in "})":
            depth -= 1
        if char.isspace() and depth == 0:
            if word:
                words.append(word)
            word = ""
            continue
        word += char
    if word:
        words.append(word)
    if depth or quote:
        raise AccountError(f"{place}: unbalanced brackets or quotes in {code[:80]!r}")
    joined = []
    for word in words:
        if joined and (word.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += word
        else:
            joined.append(word)
    return joined


def assignments(words, place):
    """{name: text} of name=value words."""
    pairs = {}
    for word in words:
        name, equals, text = word.partition("=")
        if not equals or not name or not text:
            raise AccountError(f"{place}: {word!r} is no name=value")
        pairs[name.lower()] = text
    return pairs


@dataclass
class Subcircuit:
    name: str
    ports: list
    defaults: dict
    body: list = field(default_factory=list)


@dataclass
class Netlist:
    top: list = field(default_factory=list)
    subcircuits: dict = field(default_factory=dict)
    parameters: list = field(default_factory=list)
    globals: set = field(default_factory=set)
    header: list = field(default_factory=list)


def kit_root():
    """$PDK_ROOT, under which included files are the kit's."""
    root = os.environ.get("PDK_ROOT")
    return Path(root).resolve() if root else None


def parse(text, where="netlist", folder=Path("."), netlist=None):
    """Subcircuits, top-level elements and parameters of a deck and of the files it includes."""
    netlist = netlist if netlist is not None else Netlist()
    current, control = None, False
    for place, code in statements(text, where):
        keyword = code.split()[0].lower()
        if control:
            control = keyword != ".endc"
            continue
        if keyword == ".control":
            if current:
                raise AccountError(f"{place}: .control inside .subckt {current.name}")
            control = True
        elif keyword == ".endc":
            raise AccountError(f"{place}: .endc with no .control")
        elif keyword == ".subckt":
            words = split(code, place)
            if current:
                raise AccountError(f"{place}: .subckt inside .subckt {current.name}, which the account does not follow")
            if len(words) < 2:
                raise AccountError(f"{place}: .subckt with no name")
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = Subcircuit(words[1].lower(), ports, assignments([w for w in words[2:] if "=" in w], place))
        elif keyword == ".ends":
            if not current:
                raise AccountError(f"{place}: .ends with no .subckt")
            # first definition wins, as in ngspice
            netlist.subcircuits.setdefault(current.name, current)
            current = None
        elif keyword in (".include", ".inc", ".lib"):
            words = split(code, place)
            if len(words) < 2:
                raise AccountError(f"{place}: {keyword} names no file")
            path = Path(words[1].strip("'\""))
            path = path if path.is_absolute() else (folder / path).resolve()
            if not path.is_file():
                raise AccountError(f"{place}: {keyword} names {path}, which does not exist")
            if current:
                raise AccountError(f"{place}: {keyword} inside .subckt {current.name}")
            root = kit_root()
            if keyword == ".lib":
                netlist.header.append(" ".join([".lib", str(path), *words[2:]]))
                continue
            if root and path.is_relative_to(root):
                netlist.header.append(f".include {path}")
            parse(path.read_text(), str(path), path.parent, netlist)
        elif keyword in (".param", ".params"):
            if current:
                current.body.append((place, code))
            else:
                netlist.parameters += list(assignments(split(code, place)[1:], place).items())
        elif keyword == ".global":
            netlist.globals |= {word.lower() for word in split(code, place)[1:]}
        elif keyword in (".option", ".options", ".temp"):
            if not current:
                netlist.header.append(code)
        elif keyword in IGNORED:
            continue
        elif keyword.startswith(".") or keyword[0] not in ELEMENTS:
            raise AccountError(f"{place}: cannot read {code[:80]!r}")
        else:
            (current.body if current else netlist.top).append((place, code))
    if current:
        raise AccountError(f"{where}: .subckt {current.name} has no .ends")
    if control:
        raise AccountError(f"{where}: .control has no .endc")
    return netlist


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

@dataclass
class Device:
    name: str
    kind: str
    nodes: tuple
    block: str = ""
    model: str = ""
    values: dict = field(default_factory=dict)


def flatten(netlist):
    """Every device with its nodes named as ngspice names them, and each block instance's block."""
    root = Scope()
    for name, text in netlist.parameters:
        root.define(name, text)
    devices, blocks = [], {}
    expand(netlist, netlist.top, "", {}, root, root, "", devices, blocks, ())
    return devices, blocks


def expand(netlist, body, path, ports, scope, root, block, devices, blocks, stack):
    """Devices of one subcircuit body at instance path, added to devices."""
    def net(word):
        word = word.lower()
        if word in ports:
            return ports[word]
        if word in GROUND:
            return "0"
        if not path or word in netlist.globals:
            return word
        return f"{path}.{word}"

    for place, code in body:
        if code.split()[0].lower() in (".param", ".params"):
            for name, text in assignments(split(code, place)[1:], place).items():
                scope.define(name, text)

    for place, code in body:
        words = split(code, place)
        label = words[0].lower()
        if label.startswith("."):
            continue
        name = f"{path}.{label}" if path else label
        kind = label[0]
        positional = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
        given = assignments([word for word in words[1:] if "=" in word], place) if kind in "xc" else {}

        if kind == "x":
            if len(positional) < 2:
                raise AccountError(f"{place}: instance {words[0]} has no nodes or no subcircuit")
            model, nodes = positional[-1].lower(), [net(word) for word in positional[:-1]]
            values = {key: evaluate_at(text, scope, place) for key, text in given.items()}
            if model in MODELS:
                if len(nodes) != 4:
                    raise AccountError(f"{place}: {model} {words[0]} needs drain, gate, source and bulk")
                devices.append(Device(name, "mos", tuple(nodes), block, model, values))
            elif model == WIRE:
                if len(nodes) != 2 or "c" not in values:
                    raise AccountError(f"{place}: {WIRE} {words[0]} needs two nodes and c=")
                devices.append(Device(name, "capacitor", tuple(nodes), block, model, {"c": values["c"]}))
            elif model in netlist.subcircuits:
                inner = netlist.subcircuits[model]
                if len(nodes) != len(inner.ports):
                    raise AccountError(f"{place}: {words[0]} gives {len(nodes)} nodes to {model}, which has {len(inner.ports)}")
                if "m" in given:
                    raise AccountError(f"{place}: m= on subcircuit instance {words[0]}, which ngspice can drop")
                if model in stack:
                    raise AccountError(f"{place}: {model} holds itself")
                child = Scope(root)
                for key, text in inner.defaults.items():
                    child.define(key, text)
                for key, value in values.items():
                    child.set(key, value)
                inner_block = block
                if not block and model in BLOCKS:
                    inner_block, blocks[name] = name, model
                expand(netlist, inner.body, name, dict(zip(inner.ports, nodes)), child, root, inner_block,
                       devices, blocks, stack + (model,))
            elif block:
                raise AccountError(f"{place}: {model} in {block} is no MOS, wire or subcircuit of the netlist, "
                                   f"so it has no capacitance")
            else:
                devices.append(Device(name, "other", tuple(nodes), block, model))
        elif kind == "c":
            if len(positional) < 2:
                raise AccountError(f"{place}: capacitor {words[0]} needs two nodes")
            text = given.get("c", positional[2] if len(positional) > 2 else None)
            if text is None or len(positional) > 3:
                raise AccountError(f"{place}: capacitor {words[0]} needs one value")
            farads = evaluate_at(text, scope, place) * evaluate_at(given.get("m", "1"), scope, place)
            nodes = tuple(net(word) for word in positional[:2])
            devices.append(Device(name, "capacitor", nodes, block, "", {"c": farads}))
        elif kind in "dm":
            count = 2 if kind == "d" else 4
            if len(positional) < count + 1:
                raise AccountError(f"{place}: {words[0]} needs {count} nodes and a model")
            if block:
                raise AccountError(f"{place}: {words[0]} in {block} has no capacitance model in the account")
            devices.append(Device(name, "other", tuple(net(word) for word in positional[:count]), block,
                                  positional[count].lower()))
        else:
            if len(positional) < 2:
                raise AccountError(f"{place}: {words[0]} needs two nodes")
            values = {}
            if kind == "v":
                level = dc_level(positional[2:], scope)
                if level is not None:
                    values["dc"] = level
            devices.append(Device(name, "source", tuple(net(word) for word in positional[:2]), block, "", values))


def dc_level(words, scope):
    """The level of a source that holds one DC value, or None for a time function."""
    if words and words[0].lower() == "dc":
        words = words[1:]
    if not words:
        return 0.0
    if len(words) != 1 or "(" in words[0]:
        return None
    try:
        return evaluate(words[0], scope)
    except AccountError:
        return None


def rails(devices):
    """DC level of every net that DC voltage sources hold, ground included."""
    level, changed = {"0": 0.0}, True
    while changed:
        changed = False
        for device in devices:
            if device.kind != "source" or "dc" not in device.values:
                continue
            plus, minus = device.nodes
            if minus in level and plus not in level:
                level[plus], changed = level[minus] + device.values["dc"], True
            elif plus in level and minus not in level:
                level[minus], changed = level[plus] - device.values["dc"], True
    return level


def place(devices, level):
    """The block instance, or OUTSIDE, that charges each net a block's device touches."""
    touched, drives = set(), {}
    for device in devices:
        if device.block:
            touched.update(node for node in device.nodes if node not in level)
    for device in devices:
        owner = device.block or OUTSIDE
        if device.kind == "mos":
            drain, _, source, _ = device.nodes
            for end, other in ((drain, source), (source, drain)):
                drives.setdefault(end, []).append((owner, level.get(other, 0.0) != 0.0))
        elif device.kind in ("source", "other"):
            for end in device.nodes:
                drives.setdefault(end, []).append((owner, False))

    placed = {}
    for name in sorted(touched):
        found = drives.get(name, [])
        owners = {owner for owner, _ in found}
        if not owners:
            raise AccountError(f"net {name} has no channel or source on it, so it cannot be placed in a block")
        if len(owners) > 1:
            pulling = {owner for owner, up in found if up}
            if len(pulling) != 1:
                raise AccountError(f"net {name} is driven from {', '.join(sorted(owners))} and "
                                   f"{'none' if not pulling else 'several'} of them pull it to a supply, "
                                   f"so it cannot be placed in a block")
            owners = pulling
        placed[name] = owners.pop()
    return placed


# ------------------------------------------------------------------------------
# Capacitance
# ------------------------------------------------------------------------------

@dataclass
class Figures:
    gate_area: float
    gate_width: float
    junction_area: float
    junction_perimeter: float
    junction_width: float
    gate_error: float = 0.0
    junction_error: float = 0.0


@dataclass
class Geometry:
    w: float
    l: float
    nf: float
    mult: float
    ad: float
    as_: float
    pd: float
    ps: float


def shape(device):
    """Model and given parameters, which fix a device's geometry."""
    return device.model, tuple(sorted(device.values.items()))


def capacitance(devices, figures, wire, geometry, level=None):
    """[wire, coupling, gate, junction] capacitance of every net, in farads.

    A capacitor between two nets that are not held by sources is coupling,
    and counts in full on both of them. The junctions of a device count on
    its drain and source, and on its bulk too where that is a net.
    """
    held, loads = level if level is not None else {"0": 0.0}, {}

    def add(name, part, farads):
        loads.setdefault(name, [0.0, 0.0, 0.0, 0.0])[part] += farads

    for device in devices:
        if device.kind == "capacitor":
            farads = device.values["c"] * (wire if device.model == WIRE else 1.0)
            part = 0 if any(node in held for node in device.nodes) else 1
            for node in device.nodes:
                add(node, part, farads)
        elif device.kind == "mos":
            kit, size = figures[device.model], geometry[shape(device)]
            drain, gate, source, bulk = device.nodes
            at_drain = size.mult * (kit.junction_area * size.ad + kit.junction_perimeter * size.pd
                                    + kit.junction_width * size.w)
            at_source = size.mult * (kit.junction_area * size.as_ + kit.junction_perimeter * size.ps
                                     + kit.junction_width * size.w)
            add(gate, 2, size.mult * (kit.gate_area * size.w * size.l + kit.gate_width * size.w))
            add(drain, 3, at_drain)
            add(source, 3, at_source)
            add(bulk, 3, at_drain + at_source)
    return loads


# ------------------------------------------------------------------------------
# Kit characterisation
# ------------------------------------------------------------------------------

def kit_deck(header, vdd, shapes):
    """Test gates, drains and a wire stepped from 0 to vdd, and one probe of each device shape."""
    start, stop = STEP_S
    ramp = f"PWL(0 0 {start:g} 0 {stop:g} {vdd:g})"
    lines = [f"* kit figures of {' and '.join(MODELS)}", *header, f"VHIGH high 0 {vdd:g}"]
    currents = []
    for model, rail in MODELS.items():
        tag = model[-4]
        for k, (w, l) in enumerate(GATE_SHAPES):
            lines += [f"XG{tag}{k} {rail} g{tag}{k} {rail} {rail} {model} w={w:g} l={l:g} ng=1",
                      f"VG{tag}{k} g{tag}{k} 0 {ramp}"]
            currents.append(f"vg{tag}{k}")
        # Give as on the junction probes: the kit computes its own areas when as is 0.
        for k, (w, area, perimeter) in enumerate(JUNCTION_SHAPES):
            lines += [f"XJ{tag}{k} j{tag}{k} {rail} {rail} {rail} {model} w={w:g} l={JUNCTION_LENGTH:g} ng=1 "
                      f"ad={area:g} pd={perimeter:g} as={area:g} ps={perimeter:g}",
                      f"VJ{tag}{k} j{tag}{k} 0 {ramp}"]
            currents.append(f"vj{tag}{k}")
    lines += [f"XWIRE wire 0 {WIRE} c={WIRE_PROBE_F:g}", f"VWIRE wire 0 {ramp}"]
    currents.append("vwire")
    # Probe every shape: schematic devices leave their junction areas to the kit.
    for k, (model, values) in enumerate(shapes):
        lines.append(f"XGEO{k} 0 0 0 0 {model} " + " ".join(f"{key}={value:.12g}" for key, value in values))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {STOP_S:g}", f"wrdata {KIT_WAVES} " + " ".join(f"i({name})" for name in currents),
              "listing e", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def drawn(waves, source):
    """Charge that a source drew over the whole run, in coulombs."""
    time = readback.wave(waves, "time")
    return float(-np.trapezoid(readback.wave(waves, f"i({source})"), time))


def fit(rows, charges):
    """Least-squares figures of charges = rows @ figures, and the worst relative error of the fit."""
    matrix, charge = np.array(rows, dtype=float), np.array(charges, dtype=float)
    if np.any(charge <= 0):
        raise AccountError("a characterisation step drew no charge")
    solution = np.linalg.lstsq(matrix, charge, rcond=None)[0]
    return solution, float(np.max(np.abs(matrix @ solution - charge) / charge))


def figures_of(waves, vdd):
    """Gate and junction figures of each model, in farads per square metre and per metre."""
    found = {}
    for model in MODELS:
        tag = model[-4]
        gate, gate_error = fit([(w * l * vdd, w * vdd) for w, l in GATE_SHAPES],
                               [drawn(waves, f"vg{tag}{k}") for k in range(len(GATE_SHAPES))])
        junction, junction_error = fit([(area * vdd, perimeter * vdd, w * vdd) for w, area, perimeter in JUNCTION_SHAPES],
                                       [drawn(waves, f"vj{tag}{k}") for k in range(len(JUNCTION_SHAPES))])
        found[model] = Figures(*gate, *junction, gate_error, junction_error)
    return found


def geometry_of(log, shapes):
    """Width, length, fingers, multiplier and junction geometry of each probe as the kit expands it."""
    found = {}
    for line in log.splitlines():
        match = LISTED.match(line)
        if not match:
            continue
        probe = [part for part in match[1].lower().split(".") if re.fullmatch(r"xgeo\d+", part)]
        if not probe:
            continue
        k = int(probe[0][4:])
        if k in found:
            raise AccountError(f"the kit expands {probe[0]} into more than one device")
        values = {key.lower(): float(text) for key, text in PAIR.findall(match[2])}
        try:
            found[k] = Geometry(values["w"], values["l"], values["nf"], values["mult"],
                                values["ad"], values["as"], values["pd"], values["ps"])
        except KeyError as missing:
            raise AccountError(f"the kit's expansion of {probe[0]} lists no {missing}") from missing
    missing = [f"xgeo{k}" for k in range(len(shapes)) if k not in found]
    if missing:
        raise AccountError(f"the kit's listing holds no device for {', '.join(missing[:5])}")
    return {shapes[k]: found[k] for k in range(len(shapes))}


def characterise(header, vdd, devices, folder, environment):
    """Figures of each model, the wire factor of cparasitic, and the geometry of each device shape."""
    shapes = sorted({shape(device) for device in devices if device.kind == "mos"})
    log = simulate(kit_deck(header, vdd, shapes), folder, "kit", environment)
    waves = readback.load(folder / KIT_WAVES)
    wire = drawn(waves, "vwire") / (WIRE_PROBE_F * vdd)
    return figures_of(waves, vdd), wire, geometry_of(log, shapes)


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def environment_of(run):
    """The environment of the sign-off run, whose .spiceinit loads the kit's OSDI models."""
    # Point SPICE_USERINIT_DIR at the run's spice folder, as signoff does for run.sp.
    for folder in run.resolve().parents:
        if (folder / "spice" / ".spiceinit").is_file():
            return dict(os.environ, SPICE_USERINIT_DIR=str(folder / "spice"))
    raise AccountError(f"no spice/.spiceinit above {run}, so the kit's OSDI models cannot be loaded")


def simulate(deck, folder, name, environment):
    """Run one deck in folder on one thread and return its log, bounded by its own stop time."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                              capture_output=True, text=True)
    except FileNotFoundError as absent:
        raise AccountError("ngspice is not on the path") from absent
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise AccountError(f"{path}: ngspice exited with {done.returncode}, see {name}.log")
    bad = ngspice.ERROR.search(log)
    if bad:
        raise AccountError(f"{path}: {log[bad.start():].splitlines()[0].strip()}")
    return log


def tran_from(code, start):
    """A tran line that writes its output from start; the same line if it gives no tstart and tmax."""
    words = code.split()
    given = [number(word) if not word.startswith("$") else 0.0 for word in words[1:5]]
    if len(words) < 5 or any(value is None for value in given):
        return code
    if given[2] > start:
        raise AccountError(f"'{code}' starts its output after the cycle, at {given[2]:.4g} s")
    # Move tstart alone: ngspice still steps from 0 as before, and writes less.
    words[3] = f"{start:.9e}"
    return " ".join(words)


def copy_deck(text, folder, saves, start):
    """The run's deck with only saves saved, written to WAVES from start."""
    kept, control, dropping, done = [], None, False, False
    for line in text.splitlines():
        code = COMMENT.sub("", line).strip()
        keyword = code.split()[0].lower() if code else ""
        if control is not None:
            if keyword != ".endc":
                control.append(code)
                continue
            kept += [f".save {' '.join(saves[k:k + 8])}" for k in range(0, len(saves), 8)]
            kept += control_of(control, start)
            control, done = None, True
            continue
        if keyword.startswith("+") and dropping:
            continue
        dropping = keyword in OUTPUTS
        if dropping:
            continue
        if keyword == ".control":
            if done:
                raise AccountError("the deck holds more than one .control block")
            control = []
            continue
        if keyword in (".include", ".inc", ".lib"):
            words = code.split()
            path = Path(words[1].strip("'\"")) if len(words) > 1 else None
            if path and not path.is_absolute():
                line = " ".join([words[0], str((folder / path).resolve()), *words[2:]])
        elif keyword == ".tran":
            line = tran_from(code, start)
        kept.append(line)
    if not done:
        raise AccountError("the deck has no .control block with its tran")
    return "\n".join(kept) + "\n"


def control_of(lines, start):
    """The account's control block: the deck's settings and tran, and a write of the saved vectors."""
    block = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    ran = False
    for code in lines:
        word = code.split()[0].lower() if code else ""
        if not word or word.startswith("*"):
            continue
        if word in ("set", "option", "options"):
            if code not in block:
                block.append(code)
        elif word == "tran":
            block.append(tran_from(code, start))
            ran = True
        elif word in ("wrdata", "write", "meas", "measure", "print", "echo", "let"):
            continue
        else:
            raise AccountError(f"the deck's control block runs '{code}', which the account cannot copy")
    if not ran:
        raise AccountError("the deck's control block runs no tran")
    return block + [f"wrdata {WAVES} all", ".endc"]


# ------------------------------------------------------------------------------
# Account
# ------------------------------------------------------------------------------

def rises(time, level, start, stop):
    """Sum of the rises of level between start and stop, partial swings included, in volts."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise AccountError(f"the cycle {start:.4g} to {stop:.4g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return float(np.sum(np.clip(np.diff(np.interp(grid, time, level)), 0, None)))


@dataclass
class Net:
    name: str
    owner: str
    wire: float
    coupling: float
    gate: float
    junction: float
    rise: float
    vdd: float

    @property
    def capacitance(self):
        return self.wire + self.coupling + self.gate + self.junction

    @property
    def energy(self):
        return self.vdd * self.capacitance * self.rise


def account(waves, placed, blocks, loads, supplies, start, stop):
    """Nets of each block and of OUTSIDE with their capacitance, rises and energy."""
    time = readback.wave(waves, "time")
    common = next(iter(supplies.values()))
    found = {block: [] for block in BLOCKS}
    found[OUTSIDE] = []
    for name, instance in placed.items():
        owner = blocks[instance] if instance != OUTSIDE else OUTSIDE
        try:
            level = readback.wave(waves, name)
        except readback.WaveError as error:
            raise AccountError(f"the rerun saved no voltage of net {name}") from error
        found[owner].append(Net(name, owner, *loads.get(name, (0.0, 0.0, 0.0, 0.0)),
                                rises(time, level, start, stop), supplies.get(owner, common)))
    return found


def measured(waves, supplies, start, stop):
    """VDD times the charge of each block's supply over the cycle, in joules."""
    try:
        currents = readback.supply(waves, start, stop)
    except readback.WaveError as error:
        raise AccountError(f"supply current missing: {error}") from error
    return {block: supplies[block] * currents[source[1:]] * (stop - start) for block, source in BLOCKS.items()}


def supplies_of(devices, level):
    """VDD of each block, from the DC level of its own supply source."""
    found = {}
    for block, source in BLOCKS.items():
        sources = [device for device in devices if device.name == source and device.kind == "source"]
        if not sources or sources[0].nodes[0] not in level:
            raise AccountError(f"the deck has no DC supply source {source} for {block}")
        found[block] = level[sources[0].nodes[0]]
    if len(set(found.values())) != 1:
        raise AccountError(f"the blocks' supplies differ ({found}), and the kit is characterised at one VDD")
    return found


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(nets, energies, bench, figures, wire, held, title, out=sys.stdout):
    """The block table, the kit figures and the largest nets of each block."""
    def show(*words):
        print(*words, file=out)

    show(title)
    show()
    show("Measured is VDD times the charge of the block's supply over the cycle. Account is VDD C dV summed over "
         "the nets that the block charges, of which coupling is the part from capacitors between two switching "
         "nets, counted in full on both. Left over is measured less account.")
    show(f"{'block':14s} {'nets':>5s} {'measured_pJ':>12s} {'account_pJ':>11s} {'coupling_pJ':>12s} "
         f"{'left_over_pJ':>13s} {'left_over_%':>12s}")
    rows = [(block, nets[block], energies[block]) for block in BLOCKS]
    rows.append(("total", [net for block in BLOCKS for net in nets[block]], sum(energies.values())))
    for block, members, spent in rows:
        counted = sum(net.energy for net in members)
        coupled = sum(net.vdd * net.coupling * net.rise for net in members)
        share = 100 * (spent - counted) / spent if spent else float("nan")
        show(f"{block:14s} {len(members):5d} {1e12 * spent:12.4f} {1e12 * counted:11.4f} {1e12 * coupled:12.4f} "
             f"{1e12 * (spent - counted):13.4f} {share:12.1f}")
    show()
    outside = nets[OUTSIDE]
    show(f"{len(outside)} nets of the blocks are driven from outside them, by the bench. They take "
         f"{1e12 * sum(net.energy for net in outside):.4f} pJ from the bench's supply, which is in no block's "
         f"account. {held} nets of the blocks are held by DC sources and do not switch.")
    if bench is not None:
        worst = max(abs(energies[block] - bench[block]) / bench[block] for block in BLOCKS if bench[block])
        show(f"The rerun's supply energy is within {100 * worst:.3f}% of the bench's own run for every block.")
    show()
    show("The kit figures come from the characterisation at the run's corner, in fF/um^2 and fF/um, with the "
         "worst error of each fit.")
    show(f"{'model':14s} {'gate_area':>10s} {'gate_width':>11s} {'fit_%':>6s} {'junction_area':>14s} "
         f"{'junction_perimeter':>19s} {'junction_width':>15s} {'fit_%':>6s}")
    for model, kit in figures.items():
        show(f"{model:14s} {1e3 * kit.gate_area:10.4f} {1e9 * kit.gate_width:11.4f} {100 * kit.gate_error:6.2f} "
             f"{1e3 * kit.junction_area:14.4f} {1e9 * kit.junction_perimeter:19.4f} "
             f"{1e9 * kit.junction_width:15.4f} {100 * kit.junction_error:6.2f}")
    show(f"A {WIRE} of c=1 simulates as {wire:.4f}.")
    for block in [*BLOCKS, OUTSIDE]:
        show()
        show(f"The {LARGEST} largest nets " + ("driven from outside the blocks" if block == OUTSIDE else f"of {block}")
             + " follow.")
        show(f"{'net':36s} {'c_fF':>8s} {'wire_fF':>8s} {'coupling_fF':>11s} {'gate_fF':>8s} {'junction_fF':>11s} "
             f"{'rises_V':>8s} {'energy_fJ':>10s}")
        for net in sorted(nets[block], key=lambda one: one.energy, reverse=True)[:LARGEST]:
            show(f"{net.name:36s} {1e15 * net.capacitance:8.2f} {1e15 * net.wire:8.2f} {1e15 * net.coupling:11.2f} "
                 f"{1e15 * net.gate:8.2f} {1e15 * net.junction:11.2f} {net.rise:8.3f} {1e15 * net.energy:10.2f}")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def window(summary_path):
    """Start and stop of the last read cycle of a stimulus summary."""
    if not summary_path.is_file():
        raise AccountError(f"no stimulus summary {summary_path}")
    try:
        summary = json.loads(summary_path.read_text())
        start = float(summary["reads"][-1]["edge"])
        return start, start + float(summary["period"])
    except (ValueError, KeyError, IndexError, TypeError) as error:
        raise AccountError(f"{summary_path} gives no last read and period: {error}") from error


def run_account(run, summary_path, work, out=sys.stdout):
    """Account of one run folder, printed to out."""
    deck_path, cells = run / "run.sp", run / "cells.spice"
    if not run.is_dir():
        raise AccountError(f"no run folder {run}; run the bench first")
    for path in (deck_path, cells):
        if not path.is_file():
            raise AccountError(f"the run folder {run} holds no {path.name}")
    start, stop = window(summary_path)
    environment = environment_of(run)

    # netlist, blocks and nets
    netlist = parse(deck_path.read_text(), str(deck_path), run.resolve())
    devices, blocks = flatten(netlist)
    absent = [block for block in BLOCKS if block not in blocks.values()]
    if absent:
        raise AccountError(f"the deck holds no instance of {', '.join(absent)}")
    level = rails(devices)
    supplies = supplies_of(devices, level)
    placed = place(devices, level)
    held = len({node for device in devices if device.block for node in device.nodes if node in level})

    # kit figures and capacitance
    vdd = next(iter(supplies.values()))
    figures, wire, geometry = characterise(netlist.header, vdd, devices, work, environment)
    loads = capacitance(devices, figures, wire, geometry, level)

    # rerun with every net saved
    margin = MARGIN * (stop - start)
    saves = sorted(placed) + [f"i({source})" for source in BLOCKS.values()]
    deck = copy_deck(deck_path.read_text(), run.resolve(), saves, start - margin)
    simulate(deck, work, "deck", environment)
    waves = readback.load(work / WAVES)

    # account against the supplies
    nets = account(waves, placed, blocks, loads, supplies, start, stop)
    energies = measured(waves, supplies, start, stop)
    bench = None
    if (run / "waves.txt").is_file():
        bench = measured(readback.load(run / "waves.txt"), supplies, start, stop)
    title = (f"Read energy account of {run.parent.name} at {run.name}, last read cycle "
             f"{1e9 * start:.3f} ns to {1e9 * stop:.3f} ns, VDD {vdd:g} V.")
    report(nets, energies, bench, figures, wire, held, title, out)
    return nets, energies


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m jinsa.account",
                                     description="Net-by-net C V dV account of a read_energy run.")
    parser.add_argument("run", type=Path, help="run folder of signoff sim ... read_energy --corner tt")
    parser.add_argument("--summary", type=Path, help="stimulus summary, bench/BENCH.json by default")
    parser.add_argument("--work", type=Path, help="work folder, build/account/BENCH/CORNER by default")
    options = parser.parse_args(arguments)
    run = options.run
    summary = options.summary or Path("bench") / f"{run.resolve().parent.name}.json"
    work = options.work or Path("build") / "account" / run.resolve().parent.name / run.name
    try:
        run_account(run, summary, work.resolve())
    except (AccountError, readback.WaveError) as error:
        raise SystemExit(f"account: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
