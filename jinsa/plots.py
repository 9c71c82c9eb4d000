# ==============================================================================
# plots.py : datasheet figures from a sign-off run
# ==============================================================================

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from . import ngspice, readback, trim

RUN     = Path("build/signoff/jinsa/spec")
CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")


def read_cycle(out, run=RUN):
    """CLK, PRE_N, wordline, bitlines, SE and DOUT of slice 0 over two reads at tt."""
    waves = readback.load(run / "trimmed/tt/proof/waves.txt")
    time = readback.wave(waves, "time")
    start, stop = 28e-9, 82e-9
    shown = (time >= start) & (time <= stop)
    traces = [("CLK", "clk"), ("PRE_N", "xdut.pre_n"), ("WL0", "xdut.wl0"), ("BL0", "xdut.bl0"),
              ("BLB0", "xdut.blb0"), ("BL1", "xdut.bl1"), ("BLB1", "xdut.blb1"), ("SE", "xdut.se"), ("DOUT0", "dout0")]
    figure, axes = plt.subplots(len(traces), 1, sharex=True, figsize=(7, 8))
    for axis, (label, name) in zip(axes, traces):
        axis.plot(1e9 * time[shown], readback.wave(waves, name)[shown], linewidth=1)
        axis.set_ylabel(label, rotation=0, ha="right", va="center")
        axis.set_ylim(-0.1, 1.35)
        axis.set_yticks([0, 1.2])
    axes[-1].set_xlabel("time (ns)")
    figure.suptitle("Reads of 0 and 1 on the worst columns, tt, trim code 2 (schematic)")
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def delay_codes(out, run=RUN):
    """Replica wordline to DLY against the trim code at every corner."""
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        log = (run / "delay_codes" / corner / "run.log").read_text()
        found = ngspice.parse(log, [f"delay_code{c}_ps" for c in range(8)])
        axis.plot(range(8), [found[f"delay_code{c}_ps"] for c in range(8)], marker="o", label=corner)
    axis.set_xlabel("TRIM code")
    axis.set_ylabel("replica wordline to DLY (ps)")
    axis.set_title("Delay line against trim code (schematic)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def figures(log):
    """Every `name = number` line of a command bench's log."""
    found = {}
    for line in log.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and " " not in name.strip():
            try:
                found[name.strip()] = float(value)
            except ValueError:
                pass
    return found


def yield_histogram(out, run=RUN):
    """Trim codes and rejects of the model's 200 dice at every corner."""
    labels = [str(code) for code in range(8)] + [reason.replace("_", " ") for reason in trim.REJECTS]
    keys = [f"trim_code{code}_dice" for code in range(8)] + [f"trim_reject_{reason}_dice" for reason in trim.REJECTS]
    figure, axis = plt.subplots(figsize=(7, 4))
    width = 0.8 / len(CORNERS)
    for index, corner in enumerate(CORNERS):
        found = figures((run / "model" / corner / "command.log").read_text())
        missing = [key for key in keys + ["yield_pct"] if key not in found]
        if missing:
            raise KeyError(f"bench model at {corner} printed no {', '.join(missing)}")
        axis.bar([position + (index - 2) * width for position in range(len(keys))], [found[key] for key in keys],
                 width, label=f"{corner}, yield {found['yield_pct']:.1f}%")
    axis.set_xticks(range(len(keys)), labels, rotation=30, ha="right")
    axis.set_xlabel("trim code or reject reason")
    axis.set_ylabel("dice of 200")
    axis.set_title("Trim of 200 mismatch dice (model)")
    axis.grid(True, axis="y", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "doc")
    read_cycle(folder / "read_cycle.png")
    delay_codes(folder / "delay_codes.png")
    yield_histogram(folder / "model_yield.png")
