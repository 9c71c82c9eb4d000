# ==============================================================================
# test_model.py : the real-number model of the macro in Icarus
# ==============================================================================

import math
from pathlib import Path

import pytest

from jinsa import icarus, trim

EXAMPLE = Path(__file__).resolve().parent / "cases" / "model_parameters_tt.txt"

ZERO_ADDRESS = 0
ONE_ADDRESS  = 1
LARGE_OFFSET = -0.060


def worst_words():
    """Writes of the worst columns, as in the whole-macro stimulus."""
    script = []
    for address in range(64):
        row, column = address >> 2, address & 3
        word = 0
        for bit in range(4):
            value = [row != 0, row == 0, (row + bit) & 1, (row + bit + 1) & 1][column]
            word |= int(value) << bit
        script.append(f"write {address} {word}")
    return script


def die_line(**fields):
    return "die " + " ".join(repr(value) for value in icarus.die_values(fields))


def reads_at(code):
    """An idle cycle that moves TRIM at its edge, then both polarities."""
    return [f"trim {code} 0", "idle", f"read {ZERO_ADDRESS}", f"read {ONE_ADDRESS}"]


def ramp(time, start, rise):
    since = time - start
    if since <= 0:
        return 0.0
    return since - rise / 2 if since >= rise else since * since / (2 * rise)


def expected_dv(parameters, code, side, cell_error=0.0, delay_error=0.0, after_se=0.0):
    """Differential of a worst-column read of a die, from the interface's equations."""
    value = {name: parameters[f"{name}.{side}"] for name in icarus.QUANTITIES if name != "wordline_start"}
    ratio = {name: value[name] / parameters[f"{name}.reference"] for name in ("cell_current_sigma", "delay_sigma")}
    start = parameters["wordline_start.corner"] * value["clock_to_wordline"] / parameters["clock_to_wordline.corner"]
    t_se = (value["clock_to_launch"] + value[f"delay_code{code}"] * (1 + delay_error * ratio["delay_sigma"])
            + value["dly_to_se"])
    time = t_se + after_se * value["decision_window"]
    current = value["cell_current"] * (1 + cell_error * ratio["cell_current_sigma"])
    linear = current * ramp(time, start, value["wordline_rise"]) / value["bitline_capacitance"]
    droop = value["current_droop"]
    dv = -math.expm1(-droop * linear) / droop - 15 * value["cell_leakage"] * max(time - start, 0) / value["bitline_capacitance"]
    return max(dv, 0.0), t_se


@pytest.fixture(scope="module")
def parameters():
    return icarus.read_parameters(EXAMPLE)


# ------------------------------------------------------------------------------
# Storage
# ------------------------------------------------------------------------------

def test_write_and_read_back(tmp_path):
    words = [(7 * address + 3) & 15 for address in range(64)]
    script = [f"write {address} {word}" for address, word in enumerate(words)]
    script += ["trim 3 0", "idle"] + [f"read {address}" for address in range(64)]
    script += [f"write {address} {15 - word}" for address, word in enumerate(words)]
    script += [f"read {address}" for address in range(64)]
    cycles = [cycle for cycle in icarus.run_script(tmp_path, EXAMPLE, script) if cycle["kind"] == "read"]
    expected = [f"{word:04b}" for word in words] + [f"{15 - word:04b}" for word in words]
    assert [cycle["dout"] for cycle in cycles] == expected


# ------------------------------------------------------------------------------
# Differential at SE
# ------------------------------------------------------------------------------

def test_differential_rises_with_code(tmp_path, parameters):
    script = worst_words()
    for code in range(trim.CODES):
        script += reads_at(code)
    script += ["condition corner"] + reads_at(3)
    reads = [cycle for cycle in icarus.run_script(tmp_path, EXAMPLE, script) if cycle["kind"] == "read"]
    reference, corner = reads[:2 * trim.CODES], reads[2 * trim.CODES:]

    lowest = [min(read[f"dv{slice_}"] for read in reference[2 * code:2 * code + 2] for slice_ in range(4))
              for code in range(trim.CODES)]
    assert lowest[0] >= 0.0
    assert all(later > earlier for earlier, later in zip(lowest[1:], lowest[2:]))
    assert lowest[1] > lowest[0]

    for read in reference[6:8]:
        assert read["trim"] == 3
        for slice_ in range(4):
            assert read[f"dv{slice_}"] == pytest.approx(expected_dv(parameters, 3, "reference")[0], rel=1e-6)
    assert expected_dv(parameters, 3, "reference")[0] == pytest.approx(0.110, abs=0.005)
    for read in corner:
        for slice_ in range(4):
            assert read[f"dv{slice_}"] == pytest.approx(expected_dv(parameters, 3, "corner")[0], rel=1e-6)

    # slowest slice: a stored 0 faces the offset mean
    effective = expected_dv(parameters, 3, "reference", after_se=1)[0] - parameters["offset_mean.reference"]
    access = (parameters["clock_to_launch.reference"] + parameters["delay_code3.reference"]
              + parameters["dly_to_se.reference"] + parameters["se_to_decision.reference"]
              + parameters["regeneration_time.reference"] * math.log(0.1 / effective)
              + parameters["decision_to_dout.reference"])
    assert reference[6]["access"] == pytest.approx(access, rel=1e-6)
    assert [read["dout"] for read in reference] == ["0000", "1111"] * trim.CODES


def test_standby_leakage_at_both_conditions(tmp_path, parameters):
    cycles = icarus.run_script(tmp_path, EXAMPLE, ["idle", "condition corner", "idle"])
    for cycle, side in zip(cycles, ("reference", "corner")):
        standby = 256 * parameters[f"cell_leakage.{side}"] + parameters[f"periphery_leakage.{side}"]
        assert cycle["standby"] == pytest.approx(standby, rel=1e-6)


# ------------------------------------------------------------------------------
# Decision
# ------------------------------------------------------------------------------

def test_large_offset_reads_wrong_at_code_zero(tmp_path, parameters):
    script = worst_words() + [die_line(offset1=LARGE_OFFSET)] + reads_at(0) + reads_at(3)
    reads = [cycle for cycle in icarus.run_script(tmp_path, EXAMPLE, script) if cycle["kind"] == "read"]
    assert [read["dout"] for read in reads] == ["0000", "1101", "0000", "1111"]
    against = -(parameters["offset_mean.reference"] + LARGE_OFFSET)
    assert reads[1]["dv1"] < reads[1]["decided1"] < against < reads[3]["decided1"]
    assert reads[1]["decided1"] == pytest.approx(expected_dv(parameters, 0, "reference", after_se=1)[0], rel=1e-6)


# ------------------------------------------------------------------------------
# TRIM during an access
# ------------------------------------------------------------------------------

def test_trim_moved_during_read_gives_unknown(tmp_path):
    script = ["write 5 10", "write 6 3", "trim 3 0", "idle", "read 5",
              "trim 4 1000", "read 6", "idle",
              "trim 5 0", "idle", "read 6",
              "trim 6 0", "read 5",
              "trim 2 0", "idle", "read 5"]
    cycles = icarus.run_script(tmp_path, EXAMPLE, script)
    dout = [cycle["dout"] for cycle in cycles]
    assert dout[3] == "1010"
    assert dout[4:7] == ["xxxx"] * 3, "TRIM moved 1 ns into a read"
    assert dout[7] == "0011"
    assert dout[8:10] == ["xxxx"] * 2, "TRIM moved at the edge that starts a read"
    assert dout[10] == "1010"


def test_trim_moved_at_idle_edge_keeps_output(tmp_path):
    script = ["write 5 10", "trim 3 0", "idle", "read 5", "trim 4 0", "idle", "trim 5 2000", "idle", "read 5"]
    cycles = icarus.run_script(tmp_path, EXAMPLE, script)
    assert [cycle["dout"] for cycle in cycles[1:]] == ["xxxx", "1010", "1010", "1010", "1010"]
    assert [cycle["trim"] for cycle in cycles[2:]] == [3, 4, 5, 5]


# ------------------------------------------------------------------------------
# Yield harness
# ------------------------------------------------------------------------------

def test_dice_trim_through_search(tmp_path, parameters):
    dice = [{}, {"offset1": LARGE_OFFSET}]
    result = icarus.run_dice(tmp_path, EXAMPLE, dice)
    nominal, offset = result["dice"]

    assert icarus.pass_table(nominal) == ([True] * 8, [True] * 8)
    assert icarus.pass_table(offset) == ([True] * 8, [False] + [True] * 7)
    trimmed = icarus.trim_dice(result)
    assert [die["trim"] for die in trimmed] == [trim.Trim(3, trim.PASS), trim.Trim(4, trim.PASS)]

    for die, code in zip(trimmed, (3, 4)):
        assert die["corner"]["code"] == code
        assert die["corner"]["pass0"] == die["corner"]["pass1"] == 1
        assert die["corner"]["dv"] == pytest.approx(expected_dv(parameters, code, "corner")[0], rel=1e-6)
    assert nominal["reference"][3]["dv"] == pytest.approx(expected_dv(parameters, 3, "reference")[0], rel=1e-6)
    assert nominal["reference"][3]["decided0"] == pytest.approx(
        expected_dv(parameters, 3, "reference", after_se=1)[0], rel=1e-6)

    standby = {side: 256 * parameters[f"cell_leakage.{side}"] + parameters[f"periphery_leakage.{side}"]
               for side in ("reference", "corner")}
    assert result["standby"] == pytest.approx(standby, rel=1e-6)


def test_die_errors_scale_with_their_sigmas(tmp_path, parameters):
    cell_error, delay_error = -0.1, 0.2
    result = icarus.run_dice(tmp_path, EXAMPLE, [{"cell00": cell_error, "delay": delay_error}])
    for side in ("reference", "corner"):
        dv, t_se = expected_dv(parameters, 3, side, cell_error, delay_error)
        read = result["dice"][0][side][3]
        assert read["se"] == pytest.approx(t_se, rel=1e-6)
        assert read["dv0"] == pytest.approx(dv, rel=1e-6)


# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------

def test_unparsed_line_raises():
    with pytest.raises(icarus.ModelError):
        icarus.parse("cycle index=0 dout=0000\nWARNING: something\ndone cycles=1\n")
    with pytest.raises(icarus.ModelError):
        icarus.parse("cycle index=0 dout=0000\n")


def test_parameter_file_round_trip(tmp_path, parameters):
    path = icarus.write_parameters(tmp_path / "parameters.txt", parameters)
    assert icarus.read_parameters(path) == parameters
    missing = dict(parameters)
    del missing["cell_current.corner"]
    with pytest.raises(ValueError):
        icarus.write_parameters(tmp_path / "missing.txt", missing)


@pytest.mark.parametrize("change", ["cell_current_typo.corner 1e-6\n", "cell_current.corner 2e-6\n"])
def test_model_rejects_bad_parameter_file(tmp_path, change):
    bad = tmp_path / "bad.txt"
    bad.write_text(EXAMPLE.read_text() + change)
    script = tmp_path / "script.txt"
    script.write_text("idle\n")
    executable = icarus.build(tmp_path, icarus.SCRIPT_BENCH)
    with pytest.raises(icarus.ModelError, match="jinsa_model"):
        icarus.run(executable, tmp_path, {"parameters": bad, "script": script})
