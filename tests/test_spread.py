# ==============================================================================
# test_spread.py : known answers of the spread budget and the bench's netlists
# ==============================================================================

import math
import re
from statistics import NormalDist

import pytest

from jinsa import spread

NORMAL = NormalDist()


def worst_of_eight(point=spread.POINT):
    """The normal quantile at which the lowest of eight reads sits at the point."""
    return NORMAL.inv_cdf(1 - (1 - point) ** (1 / spread.WORST_READS))


# ------------------------------------------------------------------------------
# Required differential
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("common", [0.0, 5.0, 10.0, 30.0])
def test_common_spread_alone(common):
    found = spread.required_differential(common, 0.0)
    assert found == pytest.approx(80 + 3.0 * common, abs=0.1)


@pytest.mark.parametrize("cell", [2.0, 5.0, 10.0])
def test_read_spread_alone(cell):
    closed = 80 / (1 + cell / 100 * worst_of_eight())
    assert spread.required_differential(0.0, cell) == pytest.approx(closed, abs=0.05)


def test_answer_meets_the_point():
    found = spread.required_differential(9.0, 5.0)
    assert spread.miss_rate(found, 9.0, 5.0) == pytest.approx(spread.POINT, rel=0.02)


def test_no_spread_asks_for_the_limit():
    assert spread.required_differential(0.0, 0.0) == pytest.approx(80.0, abs=0.05)


@pytest.mark.parametrize("common", [0.0, 4.0, 12.0])
def test_answer_rises_with_the_cell_spread(common):
    found = [spread.required_differential(common, cell) for cell in (0.0, 3.0, 6.0, 9.0)]
    assert all(later > earlier for earlier, later in zip(found, found[1:]))


@pytest.mark.parametrize("cell", [0.0, 4.0, 8.0])
def test_answer_rises_with_the_common_spread(cell):
    found = [spread.required_differential(common, cell) for common in (0.0, 4.0, 8.0, 16.0)]
    assert all(later > earlier for earlier, later in zip(found, found[1:]))


def test_both_spreads_ask_more_than_either():
    both = spread.required_differential(10.0, 5.0)
    assert both > spread.required_differential(10.0, 0.0)
    assert both > spread.required_differential(0.0, 5.0)


@pytest.mark.parametrize("common, cell", [(-1.0, 5.0), (10.0, -0.1), ("ten", 5.0), (10.0, None),
                                          (math.nan, 5.0), (10.0, math.inf), ([10.0], 5.0)])
def test_garbled_or_negative_input_raises(common, cell):
    with pytest.raises(ValueError):
        spread.required_differential(common, cell)


def test_cell_spread_past_reach_raises():
    with pytest.raises(ValueError, match="no nominal differential"):
        spread.required_differential(5.0, 100 / abs(worst_of_eight()) + 1)


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

DELAY = """\
.subckt jinsa_delay LAUNCH DLY VDD VSS
XSP STARVED LAUNCH VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XSS STARVED VDD FOOT VSS sg13_lv_nmos w=0.60u l=0.13u ng=1   $ gate at VDD
XSN FOOT LAUNCH VSS VSS sg13_lv_nmos
+ w=2.00u l=0.13u ng=1
.ends jinsa_delay
.subckt other A VDD VSS
XSS A VDD VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XI A B VDD VSS sg13g2_inv_1
.ends other
"""


def test_starved_device_keeps_its_mismatch():
    text, switched, kept = spread.starved_only(DELAY)
    assert (switched, kept) == (3, 1)
    lines = text.splitlines()
    assert "mm_ok" not in lines[2]
    assert lines[1].endswith("mm_ok=0")
    assert lines[4] == "+ w=2.00u l=0.13u ng=1 mm_ok=0"
    assert lines[7].endswith("mm_ok=0")
    assert "mm_ok" not in lines[8]


def test_other_models_stop_the_copy():
    with pytest.raises(spread.SpreadError, match="takes no mm_ok"):
        spread.starved_only(".subckt a D G S B\nXH D G S B sg13_hv_nmos w=1u l=0.45u\n.ends a\n")


def test_set_mm_ok_stops_the_copy():
    with pytest.raises(spread.SpreadError, match="already sets mm_ok"):
        spread.starved_only(".subckt a D G S B\nXN D G S B sg13_lv_nmos w=1u l=0.13u mm_ok=1\n.ends a\n")


SLICE = """\
.subckt jinsa_slice BL0 BLB0 PRE_N YSELB0 YSELB1 YSELB2 YSELB3 WSEL0 WSEL1 WSEL2 WSEL3 D SE DOUT VDD VSS
X0 BL0 PRE_N VDD VDD sg13_lv_pmos ad=55f w=0.15u l=0.13u pre_layout=0
X1 VSS SE tail VSS sg13_lv_nmos w=1.5u l=0.13u pre_layout=0
{selects}
C0 SE VSS 2e-15
C1 PRE_N SE 1e-15
.ends jinsa_slice
"""


def slice_netlist():
    selects = [f"X{2 + c} in YSELB{c} BL0 VDD sg13_lv_pmos w=1.5u l=0.13u" for c in range(4)]
    selects += [f"X{6 + c} wd WSEL{c} BL0 VSS sg13_lv_nmos w=1.5u l=0.13u" for c in range(4)]
    return SLICE.format(selects="\n".join(selects))


def test_slice_loads_copy_the_gates_three_times():
    loads = spread.slice_loads(slice_netlist())
    assert "X01 VSS SE VSS VSS sg13_lv_nmos w=4.5000u l=0.13u" in loads
    assert "X00 VDD PRE_N VDD VDD sg13_lv_pmos w=0.4500u l=0.13u" in loads
    assert re.search(r"XCSE\s+SE\s+VSS cparasitic c=9.000f", loads)
    assert re.search(r"XCPRE_N\s+PRE_N\s+VSS cparasitic c=3.000f", loads)
    assert " m=" not in loads


def test_slice_without_a_select_gate_raises():
    netlist = slice_netlist().replace("WSEL3 BL0", "WSEL2 BL0")
    with pytest.raises(spread.SpreadError, match="WSEL3"):
        spread.slice_loads(netlist)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_deck_repeats_every_die(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("")
    text = spread.deck("* header", "* netlist", spread.slice_loads(slice_netlist()), cells, [3, 4], 90e-9)
    assert re.findall(r"(?m)^XDIE(\d\d) .* spread_die$", text) == ["03", "04"]
    assert not re.search(r"(?im)\bm\s*=", text)
    assert "set num_threads=1" in text
    assert len(re.findall(r"(?m)^\.ic v\(xdie03\.xr\d+c\d\.q\)=\S+$", text)) == spread.ROWS * spread.COLUMNS
    assert len(re.findall(r"(?m)^XCELL\d\d ", text)) == spread.READ_CELLS


def test_later_decks_leave_out_the_read_cells(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("")
    text = spread.deck("* header", "* netlist", spread.slice_loads(slice_netlist()), cells, [5, 6], 90e-9,
                       read_cells=False)
    assert not re.search(r"(?im)^(XCELL|VREAD)|vread|xcell", text)


def test_groups_cover_every_die_once():
    assert spread.groups(8, 2) == [[1, 2], [3, 4], [5, 6], [7, 8]]
    assert spread.groups(5, 2) == [[1, 2], [3, 4], [5]]


def test_each_deck_draws_from_its_own_seed():
    header = "* tt sample 2\n.option seed=2 method=gear klu\n.temp 27\n"
    assert ".option seed=203 method=gear klu" in spread.seeded(header, 3)
    with pytest.raises(spread.SpreadError):
        spread.seeded("* no seed\n.temp 27\n", 1)


def test_initial_state_is_the_worst_column():
    lines = spread.initial_states([1])
    assert ".ic v(xdie01.xr0c0.q)=0" in lines
    assert ".ic v(xdie01.xr1c0.q)={vdd}" in lines
    assert ".ic v(xdie01.xr0c1.q)={vdd}" in lines
    assert ".ic v(xdie01.xr5c1.q)=0" in lines
    # the first read is a 1, so the output latch starts at 0
    assert ".ic v(xdie01.xslice.latch)=0 v(xdie01.xslice.latch_b)={vdd}" in lines


def test_pattern_reads_the_other_column_first():
    reads = spread.pattern().expectations()
    assert [(read["cycle"], read["address"], read["data"] & 1) for read in reads] == [(1, 1, 1), (2, 0, 0), (3, 1, 1)]
    assert all(read["trim"] == spread.CODE for read in reads)
    assert tuple(read["cycle"] for read in reads[1:]) == spread.MEASURED


@pytest.mark.parametrize("word, value", [("3.5896e-16", 3.5896e-16), ("1.5u", 1.5e-6), ("55f", 55e-15),
                                         ("0.204p", 0.204e-12), ("2meg", 2e6)])
def test_numbers(word, value):
    assert spread.ngspice_number(word) == pytest.approx(value)
