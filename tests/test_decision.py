# ==============================================================================
# test_decision.py : planted copies, reads and model side of model_decision
# ==============================================================================

import sys
import types
from pathlib import Path

import numpy as np
import pytest

import jinsa
from jinsa import decision, icarus, stimulus, trimmed

ROOT    = Path(__file__).resolve().parents[1]
VDD     = 1.2
EXAMPLE = ROOT / "tests" / "cases" / "model_parameters_tt.txt"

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


@pytest.mark.parametrize("flip_mv, polarity, expected", [(30.0, 1, 30.0), (30.0, 0, -30.0), (-12.5, 0, 12.5)])
def test_offset_against_the_read(flip_mv, polarity, expected):
    assert decision.against(flip_mv, polarity) == expected



def test_plan_straddles_both_signs():
    shifts = [shift for row in decision.SHIFTS for shift in row]
    assert len(shifts) == len(set(shifts)) == 8
    assert all(len(row) == len(decision.LETTERS) for row in decision.SHIFTS)
    assert sum(shift > 0 for shift in shifts) == sum(shift < 0 for shift in shifts) == 4


def transistor_read(deck=1, cycle=3, bit=0, flip_mv=20.0, code=0, polarity=1, dv_mv=0.5, passed=True):
    return {"deck": deck, "cycle": cycle, "bit": bit, "slice": "abcd"[bit], "flip_mv": flip_mv, "code": code,
            "polarity": polarity, "against_mv": decision.against(flip_mv, polarity), "dv_mv": dv_mv,
            "passed": passed}


def test_table_orders_by_code_and_need():
    reads = [transistor_read(code=1, dv_mv=21.0),
             transistor_read(deck=2, bit=1, flip_mv=-30.0, polarity=0, dv_mv=1.5, passed=False),
             transistor_read(dv_mv=-0.2)]
    rows = [line.split() for line in decision.table(reads)[4:]]
    assert rows == [["1", "a", "+20.000", "0", "1", "+20.000", "-0.20", "+20.20", "pass"],
                    ["2", "b", "-30.000", "0", "0", "+30.000", "1.50", "+28.50", "fail"],
                    ["1", "a", "+20.000", "1", "1", "+20.000", "21.00", "-1.00", "pass"]]


# ------------------------------------------------------------------------------
# Sign of the model's offset
# ------------------------------------------------------------------------------

@pytest.fixture
def parameters():
    return icarus.read_parameters(EXAMPLE)


def model_against(parameters, die_offset, polarity, side="corner"):
    """The offset against a read as the model takes it."""
    reference = parameters["offset_sigma.reference"]
    offset = parameters[f"offset_mean.{side}"] + die_offset * parameters[f"offset_sigma.{side}"] / reference
    return -offset if polarity else offset


@pytest.mark.parametrize("flip_mv", [20.471, -29.407, 51.746, -65.735, 0.0])
@pytest.mark.parametrize("polarity", [0, 1])
def test_model_meets_the_flip_point_against_each_read(parameters, flip_mv, polarity):
    die_offset = decision.model_offset(flip_mv, parameters)
    assert model_against(parameters, die_offset, polarity) == pytest.approx(1e-3 * decision.against(flip_mv, polarity))


def test_flip_point_above_zero_favours_zero(parameters):
    parameters = dict(parameters, **{"offset_mean.corner": 0.0, "offset_sigma.corner": parameters["offset_sigma.reference"]})
    assert decision.model_offset(20.0, parameters) == pytest.approx(-0.020)


def test_offset_mean_is_taken_out(parameters):
    parameters = dict(parameters, **{"offset_mean.corner": -0.0054, "offset_sigma.corner": parameters["offset_sigma.reference"]})
    assert decision.model_offset(20.0, parameters) == pytest.approx(-0.020 + 0.0054)


def test_offset_is_held_at_the_reference(parameters):
    parameters = dict(parameters, **{"offset_mean.corner": 0.0, "offset_sigma.reference": 0.008,
                                     "offset_sigma.corner": 0.010})
    assert decision.model_offset(-20.0, parameters) == pytest.approx(0.016)


def test_die_has_offsets_alone(parameters):
    die = decision.model_die([20.0, -30.0, 50.0, -60.0], parameters)
    assert len(icarus.die_values(die)) == len(icarus.DIE_FIELDS)
    assert die[4:] == [0.0] * 9
    assert [value > 0 for value in die[:4]] == [False, True, False, True]
    with pytest.raises(decision.DecisionError, match="3 flip points"):
        decision.model_die([20.0, -30.0, 50.0], parameters)


# ------------------------------------------------------------------------------
# Model script
# ------------------------------------------------------------------------------

def test_script_writes_the_deck_state_and_reads_its_cycles():
    steps = decision.pattern("decision1")
    script = decision.model_script(steps, [0.0] * 13)
    assert script[:2] == ["condition corner", "die " + " ".join(["0.0"] * 13)]
    writes = [line.split() for line in script if line.startswith("write")]
    assert len(writes) == 64
    state = [[0] * 16 for _ in range(16)]
    for _, address, data in writes:
        row, column = int(address) >> 2, int(address) & 3
        for bit in range(4):
            state[row][4 * bit + column] = (int(data) >> bit) & 1
    assert state == stimulus.worst_columns()
    cycles = [line for line in script[2 + 64:] if not line.startswith("trim")]
    assert cycles == ["idle" if cycle.op == "idle" else f"read {cycle.address}" for cycle in steps.cycles]


def test_script_moves_trim_before_idle_cycles_alone():
    script = decision.model_script(decision.pattern("decision1"), [0.0] * 13)
    moves = [k for k, line in enumerate(script) if line.startswith("trim")]
    assert [script[k] for k in moves] == [f"trim {code} 1000" for code in decision.CODES]
    assert all(script[k + 1] == "idle" for k in moves)


def test_script_refuses_a_trim_move_at_a_read():
    Cycle = stimulus.Cycle
    steps = stimulus.Stimulus("moved", [Cycle(trim=0), Cycle("read", 0, trim=0), Cycle("read", 1, trim=1)])
    with pytest.raises(decision.DecisionError, match="cycle 2"):
        decision.model_script(steps, [0.0] * 13)


# ------------------------------------------------------------------------------
# Model reads
# ------------------------------------------------------------------------------

def model_cycles(steps, dout="0000"):
    """Records of the script bench for a deck, every read printing dout."""
    records = [{"index": k, "kind": "write", "trim": 0, "dout": "xxxx"} for k in range(64)]
    for k, cycle in enumerate(steps.cycles):
        record = {"index": 64 + k, "kind": cycle.op, "trim": cycle.trim, "dout": dout}
        record.update({f"dv{bit}": 0.001 * (bit + 1) for bit in range(4)})
        record.update({f"decided{bit}": 0.01 * (bit + 1) for bit in range(4)})
        records.append(record)
    return records


@pytest.mark.parametrize("dout, bit, level", [("0001", 0, 1), ("0001", 3, 0), ("1x00", 2, None), ("1000", 3, 1)])
def test_model_bit_reads_the_most_significant_first(dout, bit, level):
    assert decision.model_bit(dout, bit) == level


def test_model_bit_needs_four_bits():
    with pytest.raises(decision.DecisionError, match="DOUT"):
        decision.model_bit(101, 0)


def test_model_reads_judge_each_bit():
    steps = decision.pattern("decision1")
    cycles = model_cycles(steps, dout="0101")
    found = decision.model_reads(cycles, steps, 2)
    reads = steps.expectations()
    assert len(found) == 4 * len(reads)
    zero = next(read for read in reads if read["tag"] == "zero")
    one = next(read for read in reads if read["tag"] == "one")
    assert [found[2, zero["cycle"], bit]["passed"] for bit in range(4)] == [False, True, False, True]
    assert [found[2, one["cycle"], bit]["passed"] for bit in range(4)] == [True, False, True, False]
    assert found[2, one["cycle"], 3]["dv_mv"] == pytest.approx(4.0)
    assert found[2, one["cycle"], 3]["decided_mv"] == pytest.approx(40.0)


def test_unknown_dout_fails_both_polarities():
    steps = decision.pattern("decision1")
    found = decision.model_reads(model_cycles(steps, dout="xxxx"), steps, 1)
    assert not any(read["passed"] for read in found.values())


def test_model_reads_check_the_code():
    steps = decision.pattern("decision1")
    cycles = model_cycles(steps)
    cycles[64 + steps.expectations()[-1]["cycle"]]["trim"] = 7
    with pytest.raises(decision.DecisionError, match="code 7"):
        decision.model_reads(cycles, steps, 1)


def test_model_reads_check_the_count_of_cycles():
    steps = decision.pattern("decision1")
    with pytest.raises(decision.DecisionError, match="cycles"):
        decision.model_reads(model_cycles(steps)[:-1], steps, 1)


def test_model_reads_a_real_run(tmp_path, parameters):
    steps = decision.pattern("decision1")
    die = decision.model_die([0.0, 0.0, 0.0, 0.0], parameters)
    cycles = icarus.run_script(tmp_path, EXAMPLE, decision.model_script(steps, die))
    found = decision.model_reads(cycles, steps, 1)
    code_one = [read for key, read in found.items() if steps.cycles[key[1]].trim == 1 and steps.cycles[key[1]].tag]
    assert code_one and all(read["passed"] for read in code_one)
    assert all(read["decided_mv"] >= read["dv_mv"] >= 0 for read in found.values())


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def model_read(passed, dv_mv=1.0, decided_mv=20.0):
    return {"passed": passed, "dv_mv": dv_mv, "decided_mv": decided_mv}


def test_comparison_joins_by_deck_cycle_and_bit():
    transistor = [transistor_read(deck=1, cycle=3, bit=0, passed=True),
                  transistor_read(deck=2, cycle=3, bit=0, passed=True),
                  transistor_read(deck=1, cycle=4, bit=2, passed=False)]
    model = {(1, 3, 0): model_read(True), (2, 3, 0): model_read(False), (1, 4, 2): model_read(False, 2.0, 30.0)}
    rows = decision.compare(transistor, model)
    assert [row["agree"] for row in rows] == [True, False, True]
    assert rows[2]["model_dv_mv"] == 2.0 and rows[2]["model_decided_mv"] == 30.0
    assert decision.disagreements(rows) == 1


def test_comparison_counts_both_directions():
    transistor = [transistor_read(cycle=k, passed=k % 2 == 0) for k in range(4)]
    model = {(1, k, 0): model_read(k % 2 == 1) for k in range(4)}
    assert decision.disagreements(decision.compare(transistor, model)) == 4


def test_comparison_needs_every_read_of_the_model():
    with pytest.raises(decision.DecisionError, match="deck 1, cycle 3, bit 0"):
        decision.compare([transistor_read()], {(1, 3, 1): model_read(True)})


def test_no_reads_no_disagreements():
    assert decision.disagreements(decision.compare([], {})) == 0


def test_comparison_table_shows_the_model_sign():
    rows = decision.compare([transistor_read(flip_mv=20.0, passed=False)], {(1, 3, 0): model_read(True, 0.0, 12.39)})
    line = decision.comparison_table(rows)[-1].split()
    assert line == ["1", "a", "-20.000", "0", "1", "+20.000", "0.50", "fail", "0.00", "12.39", "pass", "no"]


# ------------------------------------------------------------------------------
# Parameters and cost
# ------------------------------------------------------------------------------

def test_fit_names_the_missing_merge(monkeypatch):
    bare = types.ModuleType("jinsa.model")
    monkeypatch.setitem(sys.modules, "jinsa.model", bare)
    monkeypatch.setattr(jinsa, "model", bare, raising=False)
    with pytest.raises(decision.DecisionError, match="measure_blocks.*branch bench"):
        decision.fitted_parameters("* header", Path("unused"), ROOT)


def test_parameters_keep_the_interface_names(parameters):
    measured = dict(parameters, **{"wordline_to_se.corner": 1e-10, "margin_zero.reference": 0.05})
    assert decision.model_parameters(measured) == parameters


def test_parameters_without_the_decision_window_raise(parameters):
    measured = dict(parameters)
    del measured["decision_window.corner"]
    with pytest.raises(ValueError, match="decision_window.corner"):
        decision.model_parameters(measured)


def test_cost_sums_each_bisection():
    costs = {"offset_p20mV_step00": 1.0, "offset_p20mV_step01": 1.5, "offset_m35mV_step00": 2.0, "decision1": 400.0}
    assert decision.cost_groups(costs) == {"offset_p20mV": 2.5, "offset_m35mV": 2.0, "decision1": 400.0}
