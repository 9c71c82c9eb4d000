# ==============================================================================
# test_model_bench.py : parsing and fitting of bench model
# ==============================================================================

import math

import numpy as np
import pytest

from jinsa import icarus, model, stimulus, trim

HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.option seed=1 method=gear klu
.temp -40
.param vdd=1.08
"""


# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

def test_mismatch_turns_only_mos_corners():
    text = model.mismatch(HEADER)
    assert "cornerMOSlv.lib mos_tt_mismatch\n" in text
    assert "cornerMOShv.lib mos_tt_mismatch\n" in text
    assert "cornerRES.lib res_typ\n" in text
    assert ".option seed=1" in text


def test_mismatch_of_another_process():
    assert "mos_ss_mismatch" in model.mismatch(HEADER.replace("mos_tt", "mos_ss"))


def test_mismatch_needs_a_mos_corner():
    with pytest.raises(model.ModelError, match="MOS corner"):
        model.mismatch(HEADER.replace("mos_tt", "tt_typ"))


def test_mismatch_needs_a_seed():
    with pytest.raises(model.ModelError, match="seed"):
        model.mismatch(HEADER.replace(".option seed=1 ", ".option "))


def test_condition_of_header():
    assert model.condition_of(HEADER) == (1.08, -40.0)


def test_condition_needs_supply_and_temperature():
    with pytest.raises(model.ModelError):
        model.condition_of(HEADER.replace(".temp -40", ""))


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def complete_values():
    values = {"vdd.reference": 1.2, "temperature.reference": 27.0, "vdd.corner": 1.08, "temperature.corner": -40.0,
              "wordline_start.corner": 0.95e-9}
    for k, quantity in enumerate(model.QUANTITIES):
        for side in ("reference", "corner"):
            values[f"{quantity}.{side}"] = (k + 1) * 1.5e-12
    return values


def test_parameter_file_reads_back():
    values = complete_values()
    text = model.parameter_text(values, "ss_cold")
    found = model.read_parameters(text)
    assert set(found) == set(values)
    for name, value in values.items():
        assert found[name] == pytest.approx(value, rel=1e-5)


def test_parameter_file_order_and_comments():
    lines = model.parameter_text(complete_values(), "tt").splitlines()
    assert lines[0].startswith("#")
    names = [line.split()[0] for line in lines if line and not line.startswith("#")]
    assert names[:4] == ["vdd.reference", "temperature.reference", "vdd.corner", "temperature.corner"]
    assert names[-1] == "wordline_start.corner"
    assert "wordline_start.reference" not in names


def test_parameter_file_needs_every_quantity():
    values = complete_values()
    del values["decision_window.corner"]
    with pytest.raises(model.ModelError, match="decision_window.corner"):
        model.parameter_text(values, "tt")


def test_parameter_names_are_those_the_model_requires():
    assert set(model.parameter_names()) == set(icarus.REQUIRED)


def test_parameter_file_has_no_decision_margin():
    assert not any(name.startswith("decision_margin") for name in model.parameter_names())


def test_parameter_file_refuses_a_missing_number():
    values = complete_values()
    values["offset_sigma.reference"] = math.nan
    with pytest.raises(model.ModelError, match="offset_sigma.reference"):
        model.parameter_text(values, "tt")


def test_read_parameters_skips_comments_and_refuses_garbage():
    assert model.read_parameters("# head\n\ncell_current.corner 3e-05  # mean\n") == {"cell_current.corner": 3e-05}
    with pytest.raises(model.ModelError, match="line 1"):
        model.read_parameters("cell_current.corner 3e-05 A\n")


# ------------------------------------------------------------------------------
# Read equations and the fit of wordline_start
# ------------------------------------------------------------------------------

CURRENT     = 50e-6
LEAKAGE     = 5e-12
CAPACITANCE = 40e-15
RISE        = 100e-12
DROOP       = 0.4


def test_ramp_is_quadratic_then_linear():
    assert model.ramp(0.9e-9, 1.0e-9, RISE) == 0.0
    assert model.ramp(1.05e-9, 1.0e-9, RISE) == pytest.approx(0.05e-9 ** 2 / (2 * RISE))
    assert model.ramp(1.3e-9, 1.0e-9, RISE) == pytest.approx(0.3e-9 - RISE / 2)


def test_ramp_is_continuous_at_the_end_of_the_rise():
    before, after = (model.ramp(1.0e-9 + RISE + shift, 1.0e-9, RISE) for shift in (-1e-15, 1e-15))
    assert after - before == pytest.approx(2e-15, rel=1e-3)


def test_model_dv_never_below_zero():
    assert model.model_dv(1.0e-9, 1.1e-9, RISE, CURRENT, LEAKAGE, CAPACITANCE) == 0.0
    assert model.model_dv(1.0e-9, 0.0, RISE, 0.0, LEAKAGE, CAPACITANCE) == 0.0


def test_fit_start_recovers_a_known_start():
    start = 0.93e-9
    points = [(time, float(model.model_dv(time, start, RISE, CURRENT, LEAKAGE, CAPACITANCE)))
              for time in (0.97e-9, 1.26e-9)]
    found = model.fit_start(points, RISE, CURRENT, LEAKAGE, CAPACITANCE)
    assert found == pytest.approx(start, abs=0.05e-12)


def test_fit_start_with_the_ramp_differs_from_a_line():
    # Through the same two reads a line meets zero later than the ramp's start.
    start = 0.93e-9
    (t0, v0), (t1, v1) = [(time, float(model.model_dv(time, start, RISE, CURRENT, LEAKAGE, CAPACITANCE)))
                          for time in (0.97e-9, 1.26e-9)]
    line = t0 - v0 * (t1 - t0) / (v1 - v0)
    assert line > start + 10e-12


def test_droop_law_bends_the_line_and_keeps_its_start():
    linear = np.array([0.0, 0.001, 0.3])
    bent = model.droop_law(linear, DROOP)
    assert bent[0] == 0.0
    assert bent[1] == pytest.approx(0.001, rel=1e-3)
    assert bent[2] == pytest.approx((1 - np.exp(-DROOP * 0.3)) / DROOP)
    assert model.droop_law(linear, 0.0) == pytest.approx(linear)


def test_fit_start_with_droop_recovers_a_known_start():
    start = 0.93e-9
    points = [(time, float(model.model_dv(time, start, RISE, CURRENT, LEAKAGE, CAPACITANCE, DROOP)))
              for time in (0.97e-9, 1.26e-9)]
    assert model.fit_start(points, RISE, CURRENT, LEAKAGE, CAPACITANCE, DROOP) == pytest.approx(start, abs=0.05e-12)


def test_fit_start_needs_growing_reads():
    with pytest.raises(model.ModelError, match="grow"):
        model.fit_start([(1.0e-9, 0.10), (1.3e-9, 0.09)], RISE, CURRENT, LEAKAGE, CAPACITANCE)


def test_fit_wordline_start_uses_the_model_t_se():
    values = {"clock_to_launch.corner": 0.5e-9, "dly_to_se.corner": 0.1e-9,
              "delay_code0.corner": 0.35e-9, "delay_code7.corner": 0.65e-9,
              "wordline_rise.corner": RISE, "cell_current.corner": CURRENT,
              "cell_leakage.corner": LEAKAGE, "bitline_capacitance.corner": CAPACITANCE,
              "current_droop.corner": DROOP}
    start = 0.90e-9
    dv = {code: float(model.model_dv(model.model_se(values, code), start, RISE, CURRENT, LEAKAGE, CAPACITANCE, DROOP))
          for code in (0, 7)}
    reads = [{"code": 0, "sensed": [dv[0]] * 4}, {"code": 7, "sensed": [dv[7] - 0.001, dv[7] + 0.001]},
             {"code": 3, "sensed": [0.5]}]
    assert model.fit_wordline_start(values, reads) == pytest.approx(start, abs=0.1e-12)


def test_fit_wordline_start_needs_both_codes():
    values = {"clock_to_launch.corner": 0.5e-9, "dly_to_se.corner": 0.1e-9,
              "delay_code0.corner": 0.3e-9, "delay_code7.corner": 0.6e-9}
    with pytest.raises(model.ModelError, match="code 7"):
        model.fit_wordline_start(values, [{"code": 0, "sensed": [0.02]}])


def test_sigma_over_mean():
    assert model.sigma_over_mean([9.0, 10.0, 11.0]) == pytest.approx(0.1)
    with pytest.raises(model.ModelError):
        model.sigma_over_mean([1.0])


# ------------------------------------------------------------------------------
# Staircases and bisection
# ------------------------------------------------------------------------------

def test_staircase_spans_both_signs():
    stairs = model.staircase(0.010, 0.002)
    assert stairs[0] == pytest.approx(-0.010)
    assert stairs[-1] == pytest.approx(0.010)
    assert len(stairs) == 11


def test_coarse_and_fine_stairs_reach_the_old_resolution():
    stairs = model.staircase()
    fine = model.fine_stairs(stairs[3], stairs[4])
    assert len(stairs) + len(fine) + 1 <= 14
    steps = np.diff([stairs[3]] + fine + [stairs[4]])
    assert np.allclose(steps, model.STAIR / (model.FINE_STAIRS + 1))
    assert steps[0] <= 0.0024 + 1e-12


def test_flip_point_between_the_steps():
    stairs = [-0.002, -0.001, 0.0, 0.001, 0.002]
    assert model.flip_point(stairs, [0, 0, 0, 1, 1]) == (pytest.approx(0.0005), 0)


def test_flip_point_counts_a_lone_wrong_decision():
    stairs = [-0.002, -0.001, 0.0, 0.001, 0.002]
    flip, disagree = model.flip_point(stairs, [0, 1, 0, 1, 1])
    assert flip == pytest.approx(-0.0005)
    assert disagree == 2


def test_flip_point_needs_a_flip():
    with pytest.raises(model.ModelError, match="never flips"):
        model.flip_point([-0.001, 0.0, 0.001], [1, 1, 1])
    with pytest.raises(model.ModelError, match="never flips"):
        model.flip_point([-0.001, 0.0, 0.001], [0, 0, 0])


def test_flip_point_needs_a_rising_staircase():
    with pytest.raises(model.ModelError, match="rise"):
        model.flip_point([0.001, 0.0, -0.001], [0, 0, 1])


def test_timed_reads_open_with_a_warm_read_and_pair_the_polarities():
    assert model.TIMED[0] < 0
    timed = model.TIMED[1:]
    for size in (model.LARGE, model.SMALL):
        assert sorted(value for value in timed if abs(value) == size) == [-size, size]


def test_bisect_pair_finds_both_thresholds():
    thresholds = (0.1234, 0.0567)
    calls = []

    def decide(plants):
        calls.append(plants)
        return [plant > threshold for plant, threshold in zip(plants, thresholds)]

    found = model.bisect_pair(decide, [0.0, 0.0], [0.2, 0.2], 12)
    assert found == pytest.approx(list(thresholds), abs=0.2 / 2 ** 12)
    assert len(calls) == 12


# ------------------------------------------------------------------------------
# Patterns
# ------------------------------------------------------------------------------

def test_split_columns_keep_every_read_against_its_column():
    state = model.split_columns()
    for bit in range(4):
        for column in (0, 1):
            values = [state[row][4 * bit + column] for row in range(16)]
            assert values[1:] == [1 - values[0]] * 15
    assert [state[0][4 * bit] for bit in range(4)] == [0, 1, 0, 1]


def test_macro_pattern_reads_both_polarities_at_every_code():
    pattern = model.macro_pattern()
    reads = [read for read in pattern.expectations() if read["tag"] in ("zero", "one")]
    assert [read["trim"] for read in reads] == list(model.MACRO_CODES + model.TOP_READS)
    for read in reads:
        assert read["data"] in (0b1010, 0b0101)
    assert len(pattern.cycles) == 2 + 2 * len(model.MACRO_CODES + model.TOP_READS) - 1


def test_trim_steps_pair_each_slice_across_codes_0_and_7():
    reads = [{"code": 0, "sensed": [0.001, 0.002, 0.003, 0.004]},
             {"code": 3, "sensed": [0.1, 0.1, 0.1, 0.1]},
             {"code": 7, "sensed": [0.281, 0.282, 0.303, 0.144]}]
    assert model.trim_steps(reads) == pytest.approx([0.04, 0.04, 0.3 / 7, 0.02])
    with pytest.raises(model.ModelError):
        model.trim_steps(reads[:2])


def test_macro_pattern_reads_the_top_code_twice_last():
    reads = [read for read in model.macro_pattern().expectations() if read["tag"] in ("zero", "one")]
    assert [read["trim"] for read in reads] == [0, 1, 3, 7, 5, 5]


def test_macro_pattern_moves_every_dout_and_the_code_only_when_idle():
    pattern = model.macro_pattern()
    reads = pattern.expectations()
    for before, read in zip(reads, reads[1:]):
        assert before["data"] ^ read["data"] == 0b1111
    for previous, current in zip(pattern.cycles, pattern.cycles[1:]):
        if current.trim != previous.trim:
            assert current.op == "idle"


def test_macro_pattern_of_one_code():
    pattern = model.macro_pattern((4,))
    assert [(cycle.op, cycle.trim) for cycle in pattern.cycles] == [("idle", 4), ("read", 4), ("read", 4)]


def test_front_pattern_reads_each_code_once():
    clocked, held = model.front_pattern()
    measured = [read["trim"] for read in clocked.expectations() if read["tag"] == "zero"]
    assert measured == list(model.CODES)
    assert len(held.cycles) == len(clocked.cycles) + 2


def test_trim_moves_at_idle_edges_only():
    _, held = model.front_pattern()
    idle = [held.edge(k) for k, cycle in enumerate(held.cycles) if cycle.op == "idle"]
    for bit in range(3):
        points = model.trim_waveform(held, bit)
        for time, _ in points[1::2]:
            assert any(0 < time - edge <= stimulus.INPUT_DELAY + 1e-15 for edge in idle)


def test_trim_waveform_refuses_a_move_in_a_read():
    pattern = stimulus.Stimulus("bad", [stimulus.Cycle("read", 0, trim=0), stimulus.Cycle("read", 0, trim=1)])
    with pytest.raises(model.ModelError, match="changes the code in a read"):
        model.trim_waveform(pattern, 0)


# ------------------------------------------------------------------------------
# Error figures
# ------------------------------------------------------------------------------

def transistor_read(code, dv0, dv1, access0, access1):
    return {"code": code, "dv0": dv0, "dv1": dv1, "access0": access0, "access1": access1}


def test_comparison_pairs_take_every_polarity():
    records = {code: {"dv0": 0.01 * code, "dv1": 0.02 * code, "access": 2e-9} for code in range(8)}
    reads = [transistor_read(0, 0.001, 0.001, 1.8e-9, 1.9e-9), transistor_read(3, 0.03, 0.05, 1.9e-9, 2.0e-9)]
    access, differential = model.comparison_pairs(records, reads, {1, 3})
    assert access == [(2e-9, 1.8e-9), (2e-9, 1.9e-9), (2e-9, 1.9e-9), (2e-9, 2.0e-9)]
    assert differential == [(0.03, 0.03), (0.06, 0.05)]


def test_access_error_is_the_largest_relative_error():
    assert model.relative_error_pct([(2.0, 1.8), (2.0, 2.0), (1.5, 2.0)]) == pytest.approx(25.0)
    with pytest.raises(model.ModelError):
        model.relative_error_pct([])
    with pytest.raises(model.ModelError):
        model.relative_error_pct([(1.0, 0.0)])


def test_differential_error_is_the_largest_absolute_error():
    assert model.absolute_error([(0.10, 0.12), (0.05, 0.045)]) == pytest.approx(0.02)


# ------------------------------------------------------------------------------
# Dice and yield
# ------------------------------------------------------------------------------

def test_dice_follow_the_interface_order_and_seed():
    dice = model.draw_dice(5, 7, 0.008, 0.05, 0.02)
    assert len(dice) == 5 and all(len(die) == len(icarus.DIE_FIELDS) for die in dice)
    assert dice == model.draw_dice(5, 7, 0.008, 0.05, 0.02)
    assert dice != model.draw_dice(5, 8, 0.008, 0.05, 0.02)


def test_dice_take_each_sigma_in_its_place():
    dice = np.array(model.draw_dice(20000, 1, 0.008, 0.05, 0.02))
    assert np.std(dice[:, 0:4]) == pytest.approx(0.008, rel=0.03)
    assert np.std(dice[:, 4:12]) == pytest.approx(0.05, rel=0.03)
    assert np.std(dice[:, 12]) == pytest.approx(0.02, rel=0.03)
    assert abs(np.mean(dice[:, 0:4])) < 0.0005


def corner_record(pass0=1, pass1=1, dv0=0.12, dv1=0.13):
    return {"pass0": pass0, "pass1": pass1, "dv0": dv0, "dv1": dv1}


def test_die_outcome_bands():
    accepted = trim.Trim(3, trim.PASS)
    assert model.die_outcome(accepted, corner_record()) == (True, 0.12, "inside")
    assert model.die_outcome(accepted, corner_record(dv0=0.07))[2] == "under"
    assert model.die_outcome(accepted, corner_record(dv1=0.26))[2] == "over"
    assert model.die_outcome(accepted, corner_record(pass1=0))[0] is False
    assert model.die_outcome(trim.Trim(None, trim.NO_CODE_PASSES), None) == (False, None, "rejected")


def test_yield_counts_every_die_once():
    dice = [{"trim": trim.Trim(3, trim.PASS), "corner": corner_record()},
            {"trim": trim.Trim(4, trim.PASS), "corner": corner_record(dv0=0.07)},
            {"trim": trim.Trim(3, trim.PASS), "corner": corner_record(dv1=0.30)},
            {"trim": trim.Trim(None, trim.GUARD_EXCEEDS_5), "corner": None}]
    figures, rows = model.yield_counts(dice)
    assert figures["yield_pct"] == pytest.approx(25.0)
    assert figures["dice_under_80_pct"] == pytest.approx(25.0)
    assert figures["dice_over_250_pct"] == pytest.approx(25.0)
    assert figures["trim_code3_dice"] == 2 and figures["trim_code4_dice"] == 1
    assert figures["trim_reject_guard_exceeds_5_dice"] == 1
    assert sum(figures[f"trim_code{code}_dice"] for code in range(8)) + sum(
        figures[f"trim_reject_{reason}_dice"] for reason in trim.REJECTS) == len(dice)
    assert [row["code"] for row in rows] == [3, 4, 3, ""]
    assert rows[1]["worst_corner_dv_mv"] == "70.000"


def test_yield_counts_refuse_an_unknown_reason():
    with pytest.raises(model.ModelError, match="unknown reason"):
        model.yield_counts([{"trim": trim.Trim(None, "lost"), "corner": None}])


def test_dice_table_has_its_columns(tmp_path):
    _, rows = model.yield_counts([{"trim": trim.Trim(3, trim.PASS), "corner": corner_record()}])
    path = tmp_path / "dice.csv"
    model.write_dice_table(path, rows)
    assert path.read_text().splitlines() == ["die,code,reason,worst_corner_dv_mv,good", "0,3,pass,120.000,1"]
