# ==============================================================================
# test_model_bench.py : parsing and fitting of bench model
# ==============================================================================

import math

import pytest

from jinsa import model, stimulus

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
    del values["decision_margin.corner"]
    with pytest.raises(model.ModelError, match="decision_margin.corner"):
        model.parameter_text(values, "tt")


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
# Fitting
# ------------------------------------------------------------------------------

def test_wordline_start_of_a_known_line():
    # dv = 1 mV/ps * (t - 0.9 ns)
    slope = 1e-3 / 1e-12
    start = model.wordline_start(1.0e-9, slope * 0.1e-9, 1.3e-9, slope * 0.4e-9)
    assert start == pytest.approx(0.9e-9, abs=1e-15)


def test_wordline_start_needs_growing_reads():
    with pytest.raises(model.ModelError, match="grow"):
        model.wordline_start(1.0e-9, 0.10, 1.3e-9, 0.09)
    with pytest.raises(model.ModelError, match="grow"):
        model.wordline_start(1.3e-9, 0.10, 1.0e-9, 0.20)


def test_fit_uses_the_model_t_se():
    values = {"clock_to_launch.corner": 0.5e-9, "dly_to_se.corner": 0.1e-9,
              "delay_code0.corner": 0.3e-9, "delay_code7.corner": 0.6e-9}
    # t_se 0.9 ns and 1.2 ns; dv 20 and 80 mV, so the line meets zero at 0.8 ns
    reads = [{"code": 0, "sensed": [0.018, 0.022]}, {"code": 0, "sensed": [0.020, 0.020]},
             {"code": 7, "sensed": [0.080, 0.080]}, {"code": 3, "sensed": [0.5, 0.5]}]
    assert model.fit_wordline_start(values, reads) == pytest.approx(0.8e-9, abs=1e-15)


def test_fit_needs_both_codes():
    values = {"clock_to_launch.corner": 0.5e-9, "dly_to_se.corner": 0.1e-9,
              "delay_code0.corner": 0.3e-9, "delay_code7.corner": 0.6e-9}
    with pytest.raises(model.ModelError, match="code 7"):
        model.fit_wordline_start(values, [{"code": 0, "sensed": [0.02]}])


def test_sigma_over_mean():
    assert model.sigma_over_mean([9.0, 10.0, 11.0]) == pytest.approx(0.1)
    with pytest.raises(model.ModelError):
        model.sigma_over_mean([1.0])


# ------------------------------------------------------------------------------
# Staircase and bisection
# ------------------------------------------------------------------------------

def test_staircase_spans_both_signs():
    stairs = model.staircase(0.010, 0.002)
    assert stairs[0] == pytest.approx(-0.010)
    assert stairs[-1] == pytest.approx(0.010)
    assert len(stairs) == 11


def test_flip_point_between_the_steps():
    stairs = [-0.002, -0.001, 0.0, 0.001, 0.002]
    assert model.flip_point(stairs, [0, 0, 0, 1, 1]) == (pytest.approx(0.0005), 0)


def test_flip_point_counts_a_lone_wrong_decision():
    stairs = [-0.002, -0.001, 0.0, 0.001, 0.002]
    # two reads of 0 place the flip one step below the clean answer of 0.5 mV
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


def test_amplifier_steps_end_with_the_timed_reads():
    steps, stop = model.amplifier_steps()
    assert [value for value, _ in steps[-2:]] == list(model.TIMED)
    starts = [start for _, start in steps]
    assert all(b > a for a, b in zip(starts, starts[1:]))
    assert stop > starts[-1] + model.SETTLE + model.SE_HIGH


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
# Whole-macro pattern
# ------------------------------------------------------------------------------

def test_macro_pattern_reads_every_code_after_an_idle_cycle():
    pattern = model.macro_pattern()
    cycles = pattern.cycles
    assert cycles[0].op == "idle"
    assert cycles[1].tag == "warm"
    for previous, current in zip(cycles, cycles[1:]):
        if current.trim != previous.trim:
            assert current.op == "idle"
    measured = [(cycle.trim, cycle.tag) for cycle in cycles if cycle.tag in ("zero", "one")]
    assert measured == [(code, tag) for code in model.MACRO_CODES for tag in ("zero", "one")]
    assert len(cycles) <= 14


def test_macro_pattern_moves_every_dout():
    reads = model.macro_pattern().expectations()
    for before, read in zip(reads, reads[1:]):
        assert before["data"] != read["data"]
    assert pattern_columns_are_worst()


def pattern_columns_are_worst():
    return model.macro_pattern().state == stimulus.worst_columns()


def test_compare_with_model_is_not_joined():
    with pytest.raises(NotImplementedError, match="not joined"):
        model.compare_with_model({}, [])
