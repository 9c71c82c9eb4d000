# ==============================================================================
# test_decision.py : planted copies, stimulus and reads of model_decision
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from jinsa import decision, stimulus, trimmed

ROOT = Path(__file__).resolve().parents[1]
VDD  = 1.2

EXTRACTED = """\
* jinsa_slice, extracted by Magic
.subckt jinsa_slice BL0 BLB0 SE DOUT VDD VSS
X0 xsa_tail in xsa_da VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.2u pre_layout=0
X1 xsa_da in
+ xsa_tail VSS sg13_lv_nmos ad=1.36p pd=8.68u
+ as=0.76p ps=4.38u w=4u l=0.2u pre_layout=0
X2 xsa_db inb xsa_tail VSS sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.2u pre_layout=0
X3 xsa_tail inb xsa_db VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.2u pre_layout=0
X4 outb in xsa_pg VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X5 in YSELB0 BL0 VDD sg13_lv_pmos ad=0.285p pd=1.88u as=0.51p ps=3.68u w=1.5u l=0.13u pre_layout=0
X6 VSS SE xsa_tail VSS sg13_lv_nmos ad=0.51p pd=3.68u as=0.285p ps=1.88u w=1.5u l=0.13u pre_layout=0
Cw0 in xsa_tail 8.7e-16
.ends jinsa_slice

.subckt jinsa_bitcell BL BLB WL VDD VSS
X0 q WL BL VSS sg13_lv_nmos w=0.2u l=0.13u
.ends jinsa_bitcell
"""

CORNER = """\
.LIB mos_tt
  .param sg13g2_lv_nmos_vfbo = 1.0
  .include device_mod.lib
.ENDL mos_tt

.LIB mos_tt_mismatch
  .include device_mod_mismatch.lib
.ENDL mos_tt_mismatch
"""

DEVICE = """\
.subckt sg13_lv_nmos d g s b
+ w=0.35u l=0.34u ng=1 m=1 mm_ok=1 as=0 ad=0 pre_layout=1
.include device_parm.lib
Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp
  + w=w l=l
  + delvto={delvto}
  + factuo=1
.ends

.subckt sg13_lv_pmos d g s b
+ w=0.35u l=0.28u
Nsg13_lv_pmos d g s b sg13g2_lv_pmos_psp w=w l=l delvto=0
.ends
"""


def changed(before, after):
    old, new = before.splitlines(), after.splitlines()
    assert len(old) == len(new)
    return [(one, two) for one, two in zip(old, new) if one != two]


# ------------------------------------------------------------------------------
# Planted copies
# ------------------------------------------------------------------------------

def test_every_finger_of_the_input_device_is_planted():
    text, planted = decision.planted_slice(EXTRACTED, 0.035, "jinsa_slice_b")
    assert planted == ["X0", "X1"]
    body = decision.subcircuit(EXTRACTED, "jinsa_slice")[0]
    assert changed(body, text) == [
        (".subckt jinsa_slice BL0 BLB0 SE DOUT VDD VSS", ".subckt jinsa_slice_b BL0 BLB0 SE DOUT VDD VSS"),
        ("X0 xsa_tail in xsa_da VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.2u pre_layout=0",
         "X0 xsa_tail in xsa_da VSS jinsa_planted_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.2u "
         "pre_layout=0 delvto_planted=0.035"),
        ("+ xsa_tail VSS sg13_lv_nmos ad=1.36p pd=8.68u", "+ xsa_tail VSS jinsa_planted_nmos ad=1.36p pd=8.68u"),
        ("+ as=0.76p ps=4.38u w=4u l=0.2u pre_layout=0",
         "+ as=0.76p ps=4.38u w=4u l=0.2u pre_layout=0 delvto_planted=0.035"),
        (".ends jinsa_slice", ".ends jinsa_slice_b"),
    ]


def test_series_device_on_in_is_not_planted():
    text, _ = decision.planted_slice(EXTRACTED, -0.02)
    assert "X4 outb in xsa_pg VSS sg13_lv_nmos" in text
    assert "X6 VSS SE xsa_tail VSS sg13_lv_nmos" in text


def test_netlist_copy_keeps_the_other_cells_and_the_product_text():
    before = str(EXTRACTED)
    copied = decision.planted_netlist(EXTRACTED, -0.05)
    assert EXTRACTED == before
    assert copied.count(".subckt jinsa_slice ") == 1
    assert copied.count("delvto_planted=-0.05") == 2
    assert copied.endswith(EXTRACTED[EXTRACTED.index(".subckt jinsa_bitcell"):])


def test_slice_without_an_input_device_raises():
    netlist = EXTRACTED.replace(" in xsa_da", " net1 xsa_da").replace("xsa_da in\n", "xsa_da net1\n")
    with pytest.raises(decision.DecisionError, match="gate on IN"):
        decision.planted_slice(netlist, 0.02)


def test_unequal_fingers_raise():
    netlist = EXTRACTED.replace("X3 xsa_tail inb", "X3 xsa_tail net2")
    with pytest.raises(decision.DecisionError, match="fingers"):
        decision.planted_slice(netlist, 0.02)


def test_missing_slice_raises():
    with pytest.raises(decision.DecisionError, match="jinsa_slice"):
        decision.planted_slice(EXTRACTED.replace("jinsa_slice", "other"), 0.02)


def test_top_copy_names_each_slice():
    top = (ROOT / "spice" / "jinsa.spice").read_text()
    names = [f"jinsa_slice_{letter}" for letter in "abcd"]
    copied = decision.top_copy(top, names)
    pairs = changed(top, copied)
    assert len(pairs) == 4
    for (old, new), name in zip(pairs, names):
        assert old.endswith(" jinsa_slice") and new == old[:-len("jinsa_slice")] + name
    assert (ROOT / "spice" / "jinsa.spice").read_text() == top


def test_top_copy_needs_every_slice():
    top = (ROOT / "spice" / "jinsa.spice").read_text()
    with pytest.raises(decision.DecisionError, match="4 slices, expected 5"):
        decision.top_copy(top, [f"jinsa_slice_{letter}" for letter in "abcde"])


# ------------------------------------------------------------------------------
# Kit device
# ------------------------------------------------------------------------------

@pytest.fixture
def kit(tmp_path):
    (tmp_path / "cornerMOSlv.lib").write_text(CORNER)
    (tmp_path / "device_mod.lib").write_text(DEVICE.format(delvto="0"))
    (tmp_path / "device_mod_mismatch.lib").write_text(
        DEVICE.format(delvto="'agauss(0, sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12), 1)'"))
    return tmp_path


def test_kit_device_adds_the_shift(kit):
    text = decision.kit_device(f".lib {kit}/cornerMOSlv.lib mos_tt\n.temp 27\n")
    assert ".subckt jinsa_planted_nmos d g s b\n+ delvto_planted=0\n+ w=0.35u" in text
    assert "delvto='(0)+delvto_planted'" in text
    assert f".include {kit}/device_parm.lib" in text
    assert text.rstrip().endswith(".ends jinsa_planted_nmos")
    assert "sg13_lv_pmos" not in text


def test_kit_device_keeps_the_mismatch(kit):
    text = decision.kit_device(f".lib '{kit}/cornerMOSlv.lib' mos_tt_mismatch\n")
    assert "delvto='(agauss(0, sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12), 1))+delvto_planted'" in text


def test_kit_device_needs_its_section(kit):
    with pytest.raises(decision.DecisionError, match="no section"):
        decision.kit_device(f".lib {kit}/cornerMOSlv.lib mos_ss\n")


def test_kit_device_needs_the_corner_file():
    with pytest.raises(decision.DecisionError, match="cornerMOSlv"):
        decision.kit_device(".temp 27\n")


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def test_pattern_reads_both_polarities_at_codes_0_and_1():
    reads = decision.pattern("decision1").expectations()
    assert reads[0]["tag"] == "warm"
    measured = [(read["trim"], read["tag"], read["data"]) for read in reads[1:]]
    assert measured == [(0, "zero", 0b0000), (0, "one", 0b1111), (1, "zero", 0b0000), (1, "one", 0b1111)]


def test_trim_changes_only_at_idle_cycles():
    cycles = decision.pattern("decision1").cycles
    assert decision.trim_changes(cycles) == []
    changes = [k for k in range(1, len(cycles)) if cycles[k].trim != cycles[k - 1].trim]
    assert changes and all(cycles[k].op == "idle" for k in changes)
    assert cycles[0].trim == decision.CODES[0] and cycles[-1].op == "idle"


def test_trim_change_at_a_read_is_found():
    Cycle = stimulus.Cycle
    cycles = [Cycle(trim=0), Cycle("read", 0, trim=0), Cycle("read", 1, trim=1)]
    assert decision.trim_changes(cycles) == [2]


def test_each_read_moves_dout():
    reads = decision.pattern("decision1").expectations()
    assert all(one["data"] != two["data"] for one, two in zip(reads, reads[1:]))


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_macro_deck_takes_the_bench_top(monkeypatch):
    monkeypatch.setattr(trimmed, "kit_cells", lambda: "/kit/cells.spice")
    steps = decision.pattern("decision1")
    text = decision.macro_deck("* header", "* planted", steps, ROOT, "/run/jinsa_planted.spice")
    assert ".include /run/jinsa_planted.spice" in text
    assert f"{ROOT}/spice/jinsa.spice" not in text
    assert text.index("* planted") < text.index(".include /run/jinsa_planted.spice")


# ------------------------------------------------------------------------------
# Reads
# ------------------------------------------------------------------------------

def dout_waves(levels, sample=1e-9):
    time = np.array([0.0, sample, 2 * sample])
    waves = {"time": time}
    for bit, level in enumerate(levels):
        waves[f"v(dout{bit})"] = np.full(3, level)
    return waves


def test_bit_passes_on_the_right_rail():
    read = {"sample": 1e-9, "data": 0b0101}
    waves = dout_waves([1.2, 0.0, 0.0, 0.0])
    assert [decision.bit_passes(waves, read, bit, VDD) for bit in range(4)] == [True, True, False, True]


def test_mid_rail_fails_either_way():
    waves = dout_waves([0.6] * 4)
    for data in (0b0000, 0b1111):
        assert not any(decision.bit_passes(waves, {"sample": 1e-9, "data": data}, bit, VDD) for bit in range(4))


@pytest.mark.parametrize("offset_mv, polarity, expected", [(30.0, 1, 30.0), (30.0, 0, -30.0), (-12.5, 0, 12.5)])
def test_offset_against_the_read(offset_mv, polarity, expected):
    assert decision.against(offset_mv, polarity) == expected


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def test_comparison_with_the_model_is_not_joined():
    with pytest.raises(NotImplementedError, match="not joined"):
        decision.compare_with_model([], {})


def test_plan_straddles_both_signs():
    shifts = [shift for row in decision.SHIFTS for shift in row]
    assert len(shifts) == len(set(shifts)) == 8
    assert all(len(row) == len(decision.LETTERS) for row in decision.SHIFTS)
    assert sum(shift > 0 for shift in shifts) == sum(shift < 0 for shift in shifts) == 4


def test_table_orders_by_code_and_need():
    reads = [{"slice": "a", "offset_mv": 20.0, "code": 1, "polarity": 1, "against_mv": 20.0, "dv_mv": 21.0, "passed": True},
             {"slice": "b", "offset_mv": -30.0, "code": 0, "polarity": 0, "against_mv": 30.0, "dv_mv": 1.5, "passed": False},
             {"slice": "a", "offset_mv": 20.0, "code": 0, "polarity": 1, "against_mv": 20.0, "dv_mv": -0.2, "passed": True}]
    rows = [line.split() for line in decision.table(reads)[3:]]
    assert rows == [["a", "+20.000", "0", "1", "+20.000", "-0.20", "+20.20", "pass"],
                    ["b", "-30.000", "0", "0", "+30.000", "1.50", "+28.50", "fail"],
                    ["a", "+20.000", "1", "1", "+20.000", "21.00", "-1.00", "pass"]]
