# ==============================================================================
# offset.py : sense amplifier offset of jinsa_slice by bisection
# ==============================================================================
"""Input differential at which the slice's amplifier flips, for one sample.

Run by the sign-off run as a command bench, once for each corner and
mismatch sample. Every simulation of one sample uses the same header, so
the same seed and the same mismatch draw, and only the differential
changes between them. With --reference the gates of the amplifier's two
series devices are moved to the supply, which gives the same amplifier
without its bitline-gated latch resistance for comparison.
"""

import argparse
import os
import re
import sys
from pathlib import Path

from jinsa import ngspice

ROOT = Path(__file__).resolve().parents[1]
SPAN_MV = 60.0
STEPS = 12
WANTED = ("vdd_v", "dout_v", "out_v", "outb_v")
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

SERIES_GATES = {"in", "inb"}
SERIES_ENDS = {"pg", "pgb"}
SUPPLY = "vdd"


class OffsetError(RuntimeError):
    """The decision never flips, flips the wrong way, or cannot be read."""


# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------

def bisect(decide, low, high, steps=STEPS):
    """The input at which decide turns from False to True.

    decide must be False at low and True at high. The answer lies within
    (high - low) / 2**(steps + 1) of the true flip point.
    """
    if steps < 1 or not high > low:
        raise ValueError(f"bisection needs low < high and steps >= 1, got {low}, {high}, {steps}")
    at_low, at_high = decide(low), decide(high)
    if at_low and not at_high:
        raise OffsetError(f"the decision flips the wrong way between {low} and {high}")
    if at_low == at_high:
        raise OffsetError(f"the decision never flips between {low} and {high}")

    for _ in range(steps):
        middle = (low + high) / 2
        if decide(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def statements(text):
    """Each SPICE statement as a list of (line, start, end, word), continuations joined."""
    lines = text.splitlines(keepends=True)
    found = []
    for number, line in enumerate(lines):
        code = line.rstrip("\r\n")
        if not code.strip() or code.lstrip().startswith("*"):
            continue
        for marker in (" $", "\t$", ";"):
            if marker in code:
                code = code[:code.index(marker)]
        start = 0
        if code.lstrip().startswith("+"):
            start = code.index("+") + 1
        words = [(number, match.start(), match.end(), match[0]) for match in re.finditer(r"\S+", code[start:])]
        words = [(number, begin + start, end + start, word) for number, begin, end, word in words]
        if start and found:
            found[-1].extend(words)
        elif words and not start:
            found.append(words)
    return lines, found


def leaf(net):
    """A net's own name, without the instance path of a flat netlist or the piece of an RC net."""
    whole = re.sub(r"__\d+$", "", net.lower())
    return re.split(r"[/.:_]", whole)[-1]


def mosfet(words):
    """(drain, gate, source, model) of a MOS statement, or None."""
    name = words[0][3].lower()
    if name[0] not in "xm":
        return None
    nodes = []
    for _, _, _, word in words[1:]:
        if "=" in word:
            break
        nodes.append(word)
    if name[0] == "x":
        if len(nodes) != 5:
            return None
        model = nodes.pop()
    elif len(nodes) >= 5:
        model, nodes = nodes[4], nodes[:4]
    else:
        return None
    return nodes[0], nodes[1], nodes[2], model.lower()


def reference_netlist(text):
    """The same netlist with the gates of the two series devices on the supply.

    A series device is an NMOS with its gate on IN or INB and its source or
    drain on PG or PGB, as in jinsa_sa and in the flat extracted slice. The
    supply is the VDD port of the subcircuit that holds the device.
    """
    lines, found = statements(text)
    ports, moved = [], []
    for words in found:
        keyword = words[0][3].lower()
        if keyword == ".subckt":
            ports = [word for _, _, _, word in words[2:] if "=" not in word]
            continue
        if keyword == ".ends":
            ports = []
            continue
        device = mosfet(words)
        if not device:
            continue
        drain, gate, source, model = device
        if "nmos" not in model or leaf(gate) not in SERIES_GATES:
            continue
        if leaf(drain) not in SERIES_ENDS and leaf(source) not in SERIES_ENDS:
            continue
        supply = [port for port in ports if port.lower() == SUPPLY]
        if not supply:
            raise OffsetError(f"series device {words[0][3]} sits in no subcircuit with a VDD port")
        moved.append((words[0][3], words[2], supply[0]))

    if len(moved) != 2:
        names = ", ".join(name for name, _, _ in moved) or "none"
        raise OffsetError(f"expected exactly two series devices (gate on IN or INB, source or drain on PG or PGB), found {len(moved)}: {names}")

    for _, (number, start, end, _), supply in sorted(moved, key=lambda one: one[1][:2], reverse=True):
        line = lines[number]
        lines[number] = line[:start] + supply + line[end:]
    return "".join(lines), [name for name, _, _ in moved]


def project_includes(deck, folder):
    """The .include and .lib lines of deck that name a file under the project's spice/."""
    spice = (ROOT / "spice").resolve()
    named = []
    for line in deck.splitlines():
        match = re.match(r"\s*\.(?:include|inc|lib)\s+['\"]?([^'\"\s]+)", line, re.I)
        if not match:
            continue
        path = Path(match[1])
        places = [path] if path.is_absolute() else [Path(folder) / path, ROOT / path]
        if any(place.resolve().is_relative_to(spice) for place in places):
            named.append(line.strip())
    return named


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def standard_cells():
    """The kit's standard-cell netlist, for the bench's own control buffers."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise OffsetError("$PDK_ROOT is not set, so the kit's standard cells cannot be found")
    path = Path(root) / STANDARD_CELLS
    if not path.is_file():
        raise OffsetError(f"no standard cell netlist at {path}")
    return path


def body(differential_mv, stdcells):
    """One read of column 0 with V(BL0) - V(BLB0) = differential_mv at SE."""
    drop = abs(differential_mv) / 1000
    drop_bl, drop_blb = (0.0, drop) if differential_mv >= 0 else (drop, 0.0)
    return f"""
.include {stdcells}

VDD vdd 0 {{vdd}}
VSS vss 0 0

* Controls through kit buffers, YSELB0 selected
VPRE  pre_in 0 PWL(0 0 1n 0 1.05n {{vdd}})
VSE   se_in  0 PWL(0 0 2.5n 0 2.55n {{vdd}})
VON   on_in  0 {{vdd}}
VOFF  off_in 0 0
XBPRE pre_n  pre_in vdd vss sg13g2_buf_4
XBSE  se     se_in  vdd vss sg13g2_buf_4
XBYS0 yselb0 off_in vdd vss sg13g2_buf_2
XBON  on     on_in  vdd vss sg13g2_buf_2
XBOFF off    off_in vdd vss sg13g2_buf_2
XCPRE pre_n  vss cparasitic c=10f
XCSE  se     vss cparasitic c=10f
XCSEL se     vss cparasitic c=30f
XCYS  yselb0 vss cparasitic c=10f

* Bitlines of column 0: the cell side pulled down through 5 kohm from 1.2 ns
VBL   bls  0 PWL(0 {{vdd}} 1.2n {{vdd}} 1.5n {{vdd-{drop_bl:.7f}}})
VBLB  blbs 0 PWL(0 {{vdd}} 1.2n {{vdd}} 1.5n {{vdd-{drop_blb:.7f}}})
RBL   bls  bl0  5k
RBLB  blbs blb0 5k
XCBL  bl0  vss cparasitic c=13f
XCBLB blb0 vss cparasitic c=13f
XCU1  bl1  vss cparasitic c=13f
XCU1B blb1 vss cparasitic c=13f
XCU2  bl2  vss cparasitic c=13f
XCU2B blb2 vss cparasitic c=13f
XCU3  bl3  vss cparasitic c=13f
XCU3B blb3 vss cparasitic c=13f

XSLICE bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 pre_n yselb0 on on on off off off off off se dout vdd vss
+ jinsa_slice
XCDOUT dout vss cparasitic c=20f

.ic v(xslice.latch)=0 v(xslice.latch_b)={{vdd}} v(dout)=0
+ v(xslice.out)={{vdd}} v(xslice.outb)={{vdd}}

.control
set num_threads=1
save v(vdd) v(dout) v(xslice.out) v(xslice.outb)
tran 5p 5n 0 20p
meas tran vdd_v  find v(vdd) at=5n
meas tran dout_v find v(dout) at=5n
meas tran out_v  find v(xslice.out) at=5n
meas tran outb_v find v(xslice.outb) at=5n
.endc

.end
"""


def decision(figures):
    """True for a read of 1. The amplifier and DOUT must agree at full levels."""
    vdd = figures["vdd_v"]
    dout, out, outb = figures["dout_v"], figures["out_v"], figures["outb_v"]
    if not vdd > 0:
        raise OffsetError(f"supply read as {vdd} V")
    levels = [value / vdd for value in (dout, out, outb)]
    if any(0.1 < level < 0.9 for level in levels):
        raise OffsetError(f"no full-level decision: DOUT {dout:.3f} V, OUT {out:.3f} V, OUTB {outb:.3f} V")
    read_one = levels[0] > 0.5
    if (levels[1] > 0.5) == (levels[2] > 0.5) or (levels[1] > 0.5) != read_one:
        raise OffsetError(f"DOUT {dout:.3f} V disagrees with OUT {out:.3f} V and OUTB {outb:.3f} V")
    return read_one


# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jinsa.offset", description=__doc__.splitlines()[0])
    parser.add_argument("--reference", action="store_true",
                        help="move the series devices' gates to the supply, for comparison")
    args = parser.parse_args(argv)

    stdcells = standard_cells()
    header = ngspice.header()
    if not re.search(r"^\s*\.subckt\s+jinsa_slice\b", header, re.I | re.M):
        raise OffsetError("$SIGNOFF_NETLIST holds no jinsa_slice")
    if args.reference:
        header, moved = reference_netlist(header)
        print(f"reference: gates of {' and '.join(moved)} on the supply")
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/offset"))
    if stray := project_includes(header + body(0.0, stdcells), folder):
        raise OffsetError(f"the deck includes a leaf cell of the project beside $SIGNOFF_NETLIST: {stray[0]}")
    runs = []

    def decide(differential_mv):
        name = f"step{len(runs):02d}"
        runs.append(differential_mv)
        figures = ngspice.run(header + body(differential_mv, stdcells), folder, name, WANTED)
        read_one = decision(figures)
        print(f"{name}: {differential_mv:+.4f} mV reads {int(read_one)}")
        return read_one

    offset = bisect(decide, -SPAN_MV, SPAN_MV, STEPS)
    print(f"simulations = {len(runs)}")
    print(f"offset_mv = {offset:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OffsetError, ngspice.SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
