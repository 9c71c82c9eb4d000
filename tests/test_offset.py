# ==============================================================================
# test_offset.py : known answers of the amplifier offset bisection
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from jinsa import ngspice, offset

ROOT = Path(__file__).resolve().parents[1]
RESOLUTION = 2 * offset.SPAN_MV / 2 ** (offset.STEPS + 1)


def step_at(threshold):
    """A decision that reads 1 above threshold."""
    return lambda differential: differential > threshold


# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("threshold", [3.7, -3.7, 0.0, 41.3, -59.9])
def test_bisection_finds_the_step(threshold):
    found = offset.bisect(step_at(threshold), -offset.SPAN_MV, offset.SPAN_MV, offset.STEPS)
    assert abs(found - threshold) <= RESOLUTION


def test_bisection_keeps_the_sign():
    above = offset.bisect(step_at(3.7), -60, 60, 12)
    below = offset.bisect(step_at(-3.7), -60, 60, 12)
    assert above == pytest.approx(3.7, abs=0.015)
    assert below == pytest.approx(-3.7, abs=0.015)


def test_bisection_uses_a_fixed_count():
    calls = []

    def decide(differential):
        calls.append(differential)
        return differential > 3.7

    offset.bisect(decide, -60, 60, 12)
    assert len(calls) == 14
    assert calls[:2] == [-60, 60]


def test_wrong_way_flip_raises():
    with pytest.raises(offset.OffsetError, match="wrong way"):
        offset.bisect(lambda differential: differential < 3.7, -60, 60, 12)


@pytest.mark.parametrize("answer", [False, True])
def test_no_flip_raises(answer):
    with pytest.raises(offset.OffsetError, match="never flips"):
        offset.bisect(lambda differential: answer, -60, 60, 12)


def test_step_outside_the_span_raises():
    with pytest.raises(offset.OffsetError):
        offset.bisect(step_at(75.0), -60, 60, 12)


@pytest.mark.parametrize("low, high, steps", [(60, -60, 12), (5, 5, 12), (-60, 60, 0)])
def test_bad_span_raises(low, high, steps):
    with pytest.raises(ValueError):
        offset.bisect(step_at(0), low, high, steps)


# ------------------------------------------------------------------------------
# Reading a decision
# ------------------------------------------------------------------------------

def figures(dout, out, outb, vdd=1.2):
    return {"vdd_v": vdd, "dout_v": dout, "out_v": out, "outb_v": outb}


def test_decision_reads_one_and_zero():
    assert offset.decision(figures(1.2, 1.19, 0.01)) is True
    assert offset.decision(figures(0.0, 0.01, 1.19)) is False


@pytest.mark.parametrize("values", [
    (1.2, 0.01, 1.19),     # DOUT against the amplifier
    (0.0, 1.19, 0.01),     # DOUT against the amplifier
    (1.2, 1.19, 1.19),     # amplifier undecided
    (0.6, 1.19, 0.01),     # DOUT mid-rail
    (1.2, 0.70, 0.01),     # amplifier short of its rail
])
def test_inconsistent_decision_raises(values):
    with pytest.raises(offset.OffsetError):
        offset.decision(figures(*values))


def test_zero_supply_raises():
    with pytest.raises(offset.OffsetError):
        offset.decision(figures(0.0, 0.0, 0.0, vdd=0.0))


def test_garbled_log_raises():
    log = "dout_v = 1.2\nout_v = 1.19\nout_b = 0.0x1\nvdd_v = 1.2\n"
    with pytest.raises(ngspice.SimulationError):
        ngspice.parse(log, offset.WANTED)


def test_missing_log_value_raises():
    with pytest.raises(ngspice.SimulationError):
        ngspice.parse("Error: simulation interrupted\n", offset.WANTED)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def drops(deck):
    """The drops of BL0 and BLB0 in volts, as the deck's sources set them."""
    bl = re.search(r"^VBL\s.*\{vdd-([0-9.]+)\}\)$", deck, re.M)
    blb = re.search(r"^VBLB\s.*\{vdd-([0-9.]+)\}\)$", deck, re.M)
    return float(bl[1]), float(blb[1])


def test_positive_differential_pulls_blb():
    assert drops(offset.body(5.0, "cells.spice")) == (0.0, pytest.approx(0.005))


def test_negative_differential_pulls_bl():
    assert drops(offset.body(-5.0, "cells.spice")) == (pytest.approx(0.005), 0.0)


def test_deck_includes_only_the_kit():
    deck = offset.body(5.0, "/kit/sg13g2_stdcell.spice")
    assert re.findall(r"^\.include\s+(\S+)", deck, re.M) == ["/kit/sg13g2_stdcell.spice"]
    assert offset.project_includes(deck, ROOT / "build") == []


@pytest.mark.parametrize("line", [
    ".include spice/jinsa_sa.spice",
    ".INC '../../../spice/jinsa_slice.spice'",
    f".lib {ROOT}/spice/jinsa_colmux.spice",
])
def test_deck_with_a_leaf_file_is_caught(line):
    deck = "* header\n" + line + "\n" + offset.body(5.0, "/kit/sg13g2_stdcell.spice")
    assert offset.project_includes(deck, ROOT / "build" / "sa" / "run") == [line]


# ------------------------------------------------------------------------------
# Comparison netlist
# ------------------------------------------------------------------------------

SCHEMATIC = """\
.subckt jinsa_sa IN INB SE OUT OUTB VDD VSS
XINA    DA   IN   TAIL VSS sg13_lv_nmos w=8.0u l=0.20u ng=2   $ gate on IN, no PG
XPOUT   OUT  PG   VDD  VDD sg13_lv_pmos w=2.0u l=0.13u ng=1
XRPG    PG   IN   OUTB VSS sg13_lv_nmos w=1.0u l=0.13u ng=1   $ series
XRPGB   PGB  INB  OUT  VSS sg13_lv_nmos w=1.0u l=0.13u ng=1   $ series
XBRPG   PG   SE   OUTB VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XCPG    PG   VSS  cparasitic c=0.4f
.ends jinsa_sa
"""

EXTRACTED = """\
* jinsa_slice, extracted by Magic
.subckt jinsa_slice BL0 BLB0 SE DOUT VDD VSS
X0 xsa_da IN xsa_tail VSS sg13_lv_nmos w=8e-06 l=2e-07 ng=2
X1 BL0 xmux_rselb0 IN VDD sg13_lv_pmos w=1.5e-06 l=1.3e-07
X2 VDD xsa_pg xsa_pgb VDD sg13_lv_pmos w=5e-07 l=1.3e-07
X3 xsa_out INB
+ xsa_pgb VSS sg13_lv_nmos
+ w=1e-06 l=1.3e-07 ng=1
M4 xsa_outb IN xsa_pg VSS sg13_lv_nmos w=1e-06 l=1.3e-07
Cw0 xsa_pg VSS 4.1e-16
.ends jinsa_slice
"""


def changed(before, after):
    """The lines that differ, as (old, new) pairs."""
    old, new = before.splitlines(), after.splitlines()
    assert len(old) == len(new)
    return [(one, two) for one, two in zip(old, new) if one != two]


def test_reference_moves_the_schematic_series_gates():
    text, moved = offset.reference_netlist(SCHEMATIC)
    assert moved == ["XRPG", "XRPGB"]
    assert changed(SCHEMATIC, text) == [
        ("XRPG    PG   IN   OUTB VSS sg13_lv_nmos w=1.0u l=0.13u ng=1   $ series",
         "XRPG    PG   VDD   OUTB VSS sg13_lv_nmos w=1.0u l=0.13u ng=1   $ series"),
        ("XRPGB   PGB  INB  OUT  VSS sg13_lv_nmos w=1.0u l=0.13u ng=1   $ series",
         "XRPGB   PGB  VDD  OUT  VSS sg13_lv_nmos w=1.0u l=0.13u ng=1   $ series"),
    ]


def test_reference_finds_the_series_devices_of_a_flat_slice():
    text, moved = offset.reference_netlist(EXTRACTED)
    assert moved == ["X3", "M4"]
    assert changed(EXTRACTED, text) == [
        ("X3 xsa_out INB", "X3 xsa_out VDD"),
        ("M4 xsa_outb IN xsa_pg VSS sg13_lv_nmos w=1e-06 l=1.3e-07",
         "M4 xsa_outb VDD xsa_pg VSS sg13_lv_nmos w=1e-06 l=1.3e-07"),
    ]


@pytest.mark.parametrize("net, name", [
    ("PG", "pg"), ("xsa_pgb", "pgb"), ("xslice.xsa.pg", "pg"), ("xsa/pg", "pg"),
    ("xsa_pg__3", "pg"), ("IN", "in"), ("xmux_inb", "inb"), ("xsa_da", "da"),
])
def test_leaf_names_of_flat_nets(net, name):
    assert offset.leaf(net) == name


def test_reference_leaves_the_product_netlist_alone():
    before = SCHEMATIC
    offset.reference_netlist(before)
    assert before == SCHEMATIC


def test_reference_without_series_devices_raises():
    bare = SCHEMATIC.replace("XRPG    PG   IN", "XRPG    PG   SE").replace("XRPGB   PGB  INB", "XRPGB   PGB  SE")
    with pytest.raises(offset.OffsetError, match="found 0"):
        offset.reference_netlist(bare)


def test_reference_with_three_series_devices_raises():
    extra = SCHEMATIC.replace(".ends", "XRPG2   PG   IN   OUTB VSS sg13_lv_nmos w=1.0u l=0.13u ng=1\n.ends")
    with pytest.raises(offset.OffsetError, match="found 3"):
        offset.reference_netlist(extra)


def test_reference_with_one_series_device_raises():
    one = SCHEMATIC.replace("XRPGB   PGB  INB", "XRPGB   PGB  SE")
    with pytest.raises(offset.OffsetError, match="found 1"):
        offset.reference_netlist(one)


def test_reference_needs_a_supply_port():
    unpowered = SCHEMATIC.replace(" VDD VSS\n", " VCC VSS\n", 1)
    with pytest.raises(offset.OffsetError, match="VDD"):
        offset.reference_netlist(unpowered)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def command(tmp_path, *arguments, **settings):
    """Run the bench with settings over the environment; None removes a variable."""
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path / "run")
    for key, value in settings.items():
        environment.pop(key, None)
        if value is not None:
            environment[key] = str(value)
    return subprocess.run([sys.executable, "-m", "jinsa.offset", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


@pytest.fixture
def inputs(tmp_path):
    """A header, a slice netlist and a kit folder, none of which reaches ngspice."""
    header = tmp_path / "header.spice"
    header.write_text("* tt sample 1\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC + ".subckt jinsa_slice IN INB SE OUT OUTB VDD VSS\n"
                       "XSA IN INB SE OUT OUTB VDD VSS jinsa_sa\n.ends jinsa_slice\n")
    cells = tmp_path / "kit" / offset.STANDARD_CELLS
    cells.parent.mkdir(parents=True)
    cells.write_text("* cells\n")
    return {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "PDK_ROOT": tmp_path / "kit"}


def test_command_without_header_fails(tmp_path):
    done = command(tmp_path)
    assert done.returncode != 0
    assert "offset_mv" not in done.stdout


def test_command_without_pdk_root_fails(tmp_path, inputs):
    done = command(tmp_path, **(inputs | {"PDK_ROOT": None}))
    assert done.returncode != 0
    assert "PDK_ROOT" in done.stderr
    assert not (tmp_path / "run").exists()


def test_standard_cells_need_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(offset.OffsetError, match="PDK_ROOT"):
        offset.standard_cells()


def test_standard_cells_must_exist(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(offset.OffsetError, match="no standard cell netlist"):
        offset.standard_cells()


def test_command_without_the_slice_fails(tmp_path, inputs):
    inputs["SIGNOFF_NETLIST"].write_text(SCHEMATIC)
    done = command(tmp_path, **inputs)
    assert done.returncode != 0
    assert "jinsa_slice" in done.stderr


def test_reference_command_without_series_devices_fails(tmp_path, inputs):
    netlist = inputs["SIGNOFF_NETLIST"]
    netlist.write_text(netlist.read_text().replace("XRPGB   PGB  INB", "XRPGB   PGB  SE"))
    done = command(tmp_path, "--reference", **inputs)
    assert done.returncode != 0
    assert "found 1" in done.stderr
    assert not (tmp_path / "run").exists()


def test_command_with_a_leaf_file_beside_the_netlist_fails(tmp_path, inputs):
    netlist = inputs["SIGNOFF_NETLIST"]
    netlist.write_text(".include spice/jinsa_sa.spice\n" + netlist.read_text())
    done = command(tmp_path, **inputs)
    assert done.returncode != 0
    assert "spice/jinsa_sa.spice" in done.stderr
    assert not (tmp_path / "run").exists()
