# ==============================================================================
# offset.py : sense amplifier offset of jinsa_slice by bisection
# ==============================================================================
"""Input differential at which the slice's amplifier flips, for one sample.

Run by the sign-off run as a command bench, once for each corner and
mismatch sample. Every simulation of one sample uses the same header, so
the same seed and the same mismatch draw, and only the differential
changes between them.
"""

import os
import sys
from pathlib import Path

from jinsa import ngspice

SPAN_MV = 60.0
STEPS = 12
WANTED = ("vdd_v", "dout_v", "out_v", "outb_v")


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
# Deck
# ------------------------------------------------------------------------------

def body(differential_mv, stdcells):
    """One read of column 0 with V(BL0) - V(BLB0) = differential_mv at SE."""
    drop = abs(differential_mv) / 1000
    drop_bl, drop_blb = (0.0, drop) if differential_mv >= 0 else (drop, 0.0)
    return f"""
.include {stdcells}

VDD vdd 0 {{vdd}}
VSS vss 0 0

* Controls through kit buffers, YSEL0 selected
VPRE  pre_in 0 PWL(0 0 1n 0 1.05n {{vdd}})
VSE   se_in  0 PWL(0 0 2.5n 0 2.55n {{vdd}})
VYS0  ys_in  0 {{vdd}}
VOFF  off_in 0 0
XBPRE pre_n pre_in vdd vss sg13g2_buf_4
XBSE  se    se_in  vdd vss sg13g2_buf_4
XBYS0 ysel0 ys_in  vdd vss sg13g2_buf_2
XBOFF off   off_in vdd vss sg13g2_buf_2
XCPRE pre_n vss cparasitic c=10f
XCSE  se    vss cparasitic c=10f
XCSEL se    vss cparasitic c=30f
XCYS  ysel0 vss cparasitic c=10f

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

XSLICE bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 pre_n ysel0 off off off off off se dout vdd vss jinsa_slice
XCDOUT dout vss cparasitic c=20f

.ic v(xslice.xdout.q)=0 v(xslice.xdout.qb)={{vdd}} v(dout)=0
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

def main():
    header = ngspice.header()
    stdcells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not stdcells.is_file():
        raise OffsetError(f"no standard cell netlist at {stdcells}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/offset"))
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
