# ==============================================================================
# stimulus.py : writes pin waveforms, initial states and expectations
# ==============================================================================

import json
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import window
from .array import COLUMNS, ROWS, cell

PERIOD      = 1 / 38.4e6
FIRST_EDGE  = 3e-9
INPUT_DELAY = 0.5e-9
SOURCE_EDGE = 100e-12
SAMPLE_LEAD = 0.2e-9
TAIL        = 1e-9
NOMINAL     = 3       # trimmed code of a die without mismatch

FLOPS  = [f"xdut.xctrl.xf{name}" for name in ["addr0", "addr1", "addr2", "addr3", "addr4", "addr5",
                                              "din0", "din1", "din2", "din3", "we", "en", "toggle"]]
CAPTURE = [f"xfout{bit}" for bit in range(4)]
RULE   = "* " + "=" * 78
INPUTS = ["en", "we"] + [f"addr{i}" for i in range(6)] + [f"din{i}" for i in range(4)]
TRIMS  = [f"trim{i}" for i in range(3)]
CORE   = "xdut"
ARRAY  = f"{CORE}.xarray"


@dataclass
class Cycle:
    """One rising edge of CLK: an idle cycle, a write or a read."""

    op: str = "idle"
    address: int = 0
    data: int = 0
    trim: int = 7
    tag: str = ""


@dataclass
class Stimulus:
    name: str
    cycles: list
    state: list = field(default_factory=lambda: [[0] * COLUMNS for _ in range(ROWS)])
    clock_stops: bool = False
    initial_state: bool = True
    launched: bool = False

    # --------------------------------------------------------------------------
    # Timing
    # --------------------------------------------------------------------------

    def edge(self, k):
        return FIRST_EDGE + k * PERIOD

    def stop(self):
        return self.edge(len(self.cycles))

    # --------------------------------------------------------------------------
    # Pin values
    # --------------------------------------------------------------------------

    def pins(self, cycle):
        values = {"en": int(cycle.op != "idle"), "we": int(cycle.op == "write")}
        for i in range(6):
            values[f"addr{i}"] = (cycle.address >> i) & 1
        for i in range(4):
            values[f"din{i}"] = (cycle.data >> i) & 1 if cycle.op == "write" else 0
        return values

    def waveform(self, pin):
        """(time, level) corners: each cycle's value is set up INPUT_DELAY after the edge before."""
        if pin == "clk":
            points = [(0.0, 0)]
            for k in range(len(self.cycles)):
                if self.clock_stops:
                    break
                points += [(self.edge(k), 0), (self.edge(k) + SOURCE_EDGE, 1),
                           (self.edge(k) + PERIOD / 2, 1), (self.edge(k) + PERIOD / 2 + SOURCE_EDGE, 0)]
            return points
        if pin in TRIMS:
            bit = int(pin[-1])
            level = lambda cycle: (cycle.trim >> bit) & 1
            # TRIM moves in the precharge half, so no read sees it change
            changes = [self.edge(k - 1) + PERIOD / 2 + INPUT_DELAY for k in range(1, len(self.cycles))]
        elif self.launched:
            # The launching flop takes cycle k's value at edge k-1, so the source
            # sets it up in the low half of cycle k-2, one cycle ahead.
            level = lambda cycle: self.pins(cycle)[pin]
            shifted = self.cycles[1:] + [Cycle()]
            points = [(0.0, level(shifted[0]))]
            for k in range(1, len(shifted)):
                time = self.edge(k - 1) + PERIOD / 2 + INPUT_DELAY
                before, after = level(shifted[k - 1]), level(shifted[k])
                if before != after:
                    points += [(time, before), (time + SOURCE_EDGE, after)]
            return points
        else:
            level = lambda cycle: self.pins(cycle)[pin]
            changes = [self.edge(k - 1) + INPUT_DELAY for k in range(1, len(self.cycles))]
        points = [(0.0, level(self.cycles[0]))]
        for k, time in enumerate(changes, start=1):
            before, after = level(self.cycles[k - 1]), level(self.cycles[k])
            if before != after:
                points += [(time, before), (time + SOURCE_EDGE, after)]
        return points

    # --------------------------------------------------------------------------
    # Expected reads
    # --------------------------------------------------------------------------

    def expectations(self):
        """Each read's data, taken from the writes before it and the initial state."""
        state = [row[:] for row in self.state]
        reads = []
        for k, cycle in enumerate(self.cycles):
            row, column = cycle.address >> 2, cycle.address & 3
            if cycle.op == "write":
                for bit in range(4):
                    state[row][4 * bit + column] = (cycle.data >> bit) & 1
            elif cycle.op == "read":
                data = sum(state[row][4 * bit + column] << bit for bit in range(4))
                reads.append({"cycle": k, "address": cycle.address, "data": data, "trim": cycle.trim,
                              "tag": cycle.tag, "edge": self.edge(k), "sample": self.edge(k + 1) - SAMPLE_LEAD})
        return reads

    # --------------------------------------------------------------------------
    # Files
    # --------------------------------------------------------------------------

    def spice(self):
        lines = [RULE, f"* {self.name}.stim : pin waveforms and initial states", RULE,
                 "* Generated by jinsa/stimulus.py (make stimulus). Do not edit by hand.", ""]
        for pin in ["clk"] + INPUTS + TRIMS:
            points = self.waveform(pin)
            corners = " ".join(f"{time * 1e9:.4f}n {'{vdd}' if level else '0'}" for time, level in points)
            value = f"PWL({corners})" if len(points) > 1 else ("{vdd}" if points[0][1] else "0")
            lines.append(f"V{pin.upper():<6} {pin}_source 0 {value}")
        if self.launched:
            release = FIRST_EDGE - 1e-9
            lines.append(f"VRESET reset_source 0 PWL(0 0 {release * 1e9:.4f}n 0 {(release + SOURCE_EDGE) * 1e9:.4f}n {{vdd}})")
        # Q alone of each cell: the operating point scans every node once for
        # each .ic node, which cost 60 s a deck with both sides held, and the
        # cell's own inverter sets QB.
        lines += ["", "* array state"]
        for r in range(ROWS if self.initial_state else 0):
            for c in range(COLUMNS):
                q = self.state[r][c]
                lines.append(f".ic v({ARRAY}.{cell(r, c)}.q)={'{vdd}' if q else '0'}")
        lines += ["", "* flops and output latches"]
        lines += self.latches() if self.initial_state else []
        lines += ["", f".param tstop={(self.stop() + TAIL) * 1e9:.4f}n", ""]
        return "\n".join(lines)

    def latches(self):
        """Every flop starts with Q low, and each output latch opposite to the first read."""
        reads = self.expectations()
        first = reads[0]["data"] if reads else 0
        lines = []
        for flop in FLOPS:
            lines.append(f".ic v({flop}.master)=0 v({flop}.slave)={{vdd}}")
        for flop in CAPTURE:
            lines.append(f".ic v({flop}.net5)=0 v({flop}.net2)={{vdd}}")
        for bit in range(4):
            q = 1 - ((first >> bit) & 1)
            name = f"{CORE}.xslice{bit}"
            lines.append(f".ic v({name}.latch)={'{vdd}' if q else '0'} v({name}.latch_b)={'0' if q else '{vdd}'}")
        return lines

    def summary(self):
        return {"name": self.name, "period": PERIOD, "first_edge": FIRST_EDGE, "stop": self.stop(),
                "cycles": [asdict(cycle) for cycle in self.cycles], "reads": self.expectations()}

    def write(self, folder):
        folder = Path(folder)
        (folder / f"{self.name}.stim").write_text(self.spice())
        (folder / f"{self.name}.json").write_text(json.dumps(self.summary(), indent=1) + "\n")


# ------------------------------------------------------------------------------
# Patterns
# ------------------------------------------------------------------------------

def inverse_of(words):
    """Array state holding the complement of words, so that every write flips its cells."""
    state = [[0] * COLUMNS for _ in range(ROWS)]
    for address, data in enumerate(words):
        for bit in range(4):
            state[address >> 2][4 * bit + (address & 3)] = 1 - ((data >> bit) & 1)
    return state


def cos4_window():
    words = window.words()
    cycles = [Cycle()]
    cycles += [Cycle("write", n, words[n]) for n in range(64)]
    cycles += [Cycle("read", n, trim=NOMINAL) for n in range(64)]
    cycles += [Cycle()]
    return Stimulus("cos4_window", cycles, inverse_of(words))


def worst_columns():
    """Column 0 of each slice holds 0 in row 0 and 1 below it, column 1 the inverse."""
    state = [[0] * COLUMNS for _ in range(ROWS)]
    for bit in range(4):
        for r in range(ROWS):
            state[r][4 * bit] = int(r != 0)
            state[r][4 * bit + 1] = int(r == 0)
            state[r][4 * bit + 2] = (r + bit) & 1
            state[r][4 * bit + 3] = (r + bit + 1) & 1
    return state


def warm(code):
    """A read of column 2 ahead of the worst columns.

    The first access after the start finds the delay line's nodes at their
    DC levels and fires SE about 5 ps later than in steady operation, which
    flatters its differential, so no measured read comes first.
    """
    return Cycle("read", 2, trim=code, tag="warm")


def trim_search():
    """Both polarities at each code, alternating, so that every read moves DOUT."""
    cycles = [Cycle(), warm(0)]
    for code in range(8):
        cycles += [Cycle("read", 0, trim=code, tag="zero"), Cycle("read", 1, trim=code, tag="one")]
    cycles += [Cycle()]
    return Stimulus("trim_search", cycles, worst_columns())


def checkerboard(code, inverse=False):
    """Worst columns, then 0101 in even rows and 1010 in odd rows with the column cycling; with inverse, the inverse.

    The proof runs the two halves as two decks at once. Each polarity of the
    worst columns is read once in an even and once in an odd cycle of the
    first half, because the control block's toggle flop starts the timing
    through a different input of its XOR in each. Runs with fine steps
    showed no difference above 0.5 ps, so the second reads only cover it.

    The inverse half starts with the first half's words in its cells, so
    every write flips its cells, and is written and read from the top row
    down. Its warm read leaves DOUT at 1010, as the first half's last read
    does, so its first read also moves DOUT, and its cycles keep the parity
    that they have in one sequence of both halves.
    """
    words = [0b0101 if r % 2 == 0 else 0b1010 for r in range(ROWS)]
    state = worst_columns()
    cycles = [Cycle(), warm(code)]
    if inverse:
        for r in range(ROWS):
            for bit in range(4):
                state[r][4 * bit + r % 4] = (words[r] >> bit) & 1
        words = [word ^ 0b1111 for word in words]
        order = range(ROWS - 1, -1, -1)
    else:
        cycles += [Cycle("read", address, trim=code, tag=tag) for address, tag in ((0, "zero"), (1, "one"), (1, "one"), (0, "zero"))]
        order = range(ROWS)
    cycles += [Cycle("write", 4 * r + r % 4, words[r], trim=code) for r in order]
    cycles += [Cycle("read", 4 * r + r % 4, trim=code, tag="checkerboard") for r in order]
    cycles += [Cycle()]
    return Stimulus("checkerboard_inverse" if inverse else "checkerboard", cycles, state)


def access():
    """Reads of 0 after 1 and 1 after 0 on the worst columns at code 7."""
    cycles = [Cycle()]
    cycles += [Cycle("read", n % 2, trim=7, tag="one" if n % 2 else "zero") for n in range(4)]
    cycles += [Cycle()]
    return Stimulus("access", cycles, worst_columns())


ENERGY_WORDS = {0b010110: 0b0101, 0b101001: 0b1010, 0b000000: 0b0000, 0b111111: 0b1111}


def read_energy():
    """Reads that move every address and data bit, the last four between 0000 and 1111, each one measured.

    The reads of 1111 raise every DOUT bit, and the last read is the one
    that make account breaks down.
    """
    state = worst_columns()
    for address, data in ENERGY_WORDS.items():
        for bit in range(4):
            state[address >> 2][4 * bit + (address & 3)] = (data >> bit) & 1
    cycles = [Cycle()]
    cycles += [Cycle("read", address, trim=NOMINAL) for address in (0b010110, 0b101001) * 2 + (0b000000, 0b111111) * 2]
    cycles += [Cycle()]
    return Stimulus("read_energy", cycles, state)


def read_energy_free():
    """The same reads with no initial state given to the cells."""
    stimulus = read_energy()
    stimulus.name, stimulus.initial_state = "read_energy_free", False
    return stimulus


def hold():
    """Writes and reads whose every input moves each cycle, launched by flops on the same clock."""
    words = {0b010101: 0b0101, 0b101010: 0b1010, 0b110011: 0b0011, 0b001100: 0b1100}
    state = worst_columns()
    for address, data in words.items():
        for bit in range(4):
            state[address >> 2][4 * bit + (address & 3)] = 1 - ((data >> bit) & 1)
    cycles = [Cycle()] + [Cycle("write", address, data, trim=NOMINAL) for address, data in words.items()]
    cycles += [Cycle("read", address, trim=NOMINAL) for address in words] + [Cycle()]
    return Stimulus("hold", cycles, state, launched=True)


def standby():
    return Stimulus("standby", [Cycle(), Cycle()], worst_columns(), clock_stops=True)


# ------------------------------------------------------------------------------
# Probes
# ------------------------------------------------------------------------------

def probes():
    """A behavioural source that counts the cells whose nodes lie within 0.3 V."""
    terms = []
    for r in range(ROWS):
        for c in range(COLUMNS):
            name = f"{ARRAY}.{cell(r, c)}"
            terms.append(f"(abs(v({name}.q)-v({name}.qb))<0.3 ? 1 : 0)")
    lines = [RULE, "* probes.sp : cells near their trip point and saved nodes", RULE,
             "* Generated by jinsa/stimulus.py (make stimulus). Do not edit by hand.",
             "* The source only reads the cells' voltages and drives a node of its own.", "",
             "BNEAR near_trip 0 V=" + " +".join(terms[:4])]
    lines += ["+ +" + " +".join(terms[i:i + 4]) for i in range(4, len(terms), 4)]
    lines += ["RNEAR near_trip 0 1meg", "", "* saved nodes",
              ".save clk dout0 dout1 dout2 dout3 near_trip " + " ".join(f"{CORE}.{name}" for name in ("se", "pre_n", "wlen", "dly"))]
    for group in ("wl", "bl", "blb"):
        lines.append(".save " + " ".join(f"{CORE}.{group}{i}" for i in range(16)))
    lines += ["", ".save i(vctrl) i(vdelay) i(vrowdec) i(varray) i(vslice)", ""]
    return "\n".join(lines)


STATIC = [cos4_window, access, read_energy, read_energy_free, hold, standby]

if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "bench")
    for pattern in STATIC:
        pattern().write(target)
    (target / "probes.sp").write_text(probes())
