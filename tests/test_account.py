# ==============================================================================
# test_account.py : rises, capacitance, placement and failures of the account
# ==============================================================================

import os
import shutil

import numpy as np
import pytest

from jinsa import account
from jinsa.account import AccountError, Figures, Geometry

VDD   = 1.2
STEP  = 10e-12
START = 2e-9
STOP  = 8e-9

NMOS = Figures(gate_area=10e-3, gate_width=0.5e-9, junction_area=1e-3, junction_perimeter=0.1e-9,
               junction_width=0.2e-9)
PMOS = Figures(gate_area=8e-3, gate_width=0.5e-9, junction_area=1e-3, junction_perimeter=0.1e-9,
               junction_width=0.2e-9)
KIT  = {"sg13_lv_nmos": NMOS, "sg13_lv_pmos": PMOS}

FRAGMENT = """* two inverters with wire and coupling
.param cw=2f
.subckt jinsa_ctrl a b vdd vss
C1 a b 1f
XC1 a vss cparasitic c={cw}
XN1 b a vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.2p as=0.3p pd=1.4u ps=2u
XP1 b a vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.4p as=0.5p pd=2.4u ps=3u
.ends jinsa_ctrl
VDD vdd 0 {supply}
.param supply=1.2
VIN in 0 PWL(0 0 1n 1.2)
X1 in out vdd 0 jinsa_ctrl
X2 out far vdd 0 jinsa_ctrl
"""


def given_geometry(devices):
    """Geometry of devices that give every junction figure, as the kit takes it."""
    found = {}
    for device in devices:
        if device.kind == "mos":
            values = device.values
            found[account.shape(device)] = Geometry(values["w"], values["l"], values.get("ng", 1), values.get("m", 1),
                                                    values["ad"], values["as"], values["pd"], values["ps"])
    return found


def fragment(text=FRAGMENT):
    devices, blocks = account.flatten(account.parse(text))
    return devices, blocks, account.rails(devices)


def one_net(level, capacitance=10e-15):
    """Account of one net of known capacitance with the waveform level."""
    time = np.arange(0, 10e-9 + STEP, STEP)
    waves = {"time": time, "net": level(time)}
    nets = account.account(waves, {"net": "x1"}, {"x1": "jinsa_ctrl"}, {"net": [capacitance, 0, 0, 0]},
                           {block: VDD for block in account.BLOCKS}, START, STOP)
    return nets["jinsa_ctrl"][0]


def ramp(time, start, low, high, width=100e-12):
    return low + (high - low) * np.clip((time - start) / width, 0, 1)


# ------------------------------------------------------------------------------
# Rises and energy
# ------------------------------------------------------------------------------

def test_full_rise_gives_c_v_dv():
    net = one_net(lambda time: ramp(time, 4e-9, 0, VDD))
    assert net.rise == pytest.approx(VDD, rel=1e-9)
    assert net.energy == pytest.approx(VDD * 10e-15 * VDD, rel=1e-9)


def test_fall_draws_nothing():
    net = one_net(lambda time: ramp(time, 4e-9, VDD, 0))
    assert net.rise == pytest.approx(0, abs=1e-12)
    assert net.energy == pytest.approx(0, abs=1e-24)


def test_partial_and_repeated_rises_add_up():
    def level(time):
        wave = ramp(time, 3e-9, 0, 0.3) + ramp(time, 4e-9, 0, -0.2) + ramp(time, 5e-9, 0, 0.6)
        return wave + ramp(time, 6e-9, 0, -0.5) + ramp(time, 7e-9, 0, 0.3)
    net = one_net(level)
    assert net.rise == pytest.approx(0.3 + 0.6 + 0.3, rel=1e-9)
    assert net.energy == pytest.approx(VDD * 10e-15 * 1.2, rel=1e-9)


def test_rises_are_cut_at_the_cycle():
    time = np.arange(0, 10e-9 + STEP, STEP)
    level = VDD * time / 10e-9
    assert account.rises(time, level, 2.5e-9, 7.5e-9) == pytest.approx(VDD / 2, rel=1e-9)
    with pytest.raises(AccountError):
        account.rises(time, level, 5e-9, 12e-9)


# ------------------------------------------------------------------------------
# Netlist and capacitance
# ------------------------------------------------------------------------------

def test_fragment_capacitance_from_its_lines():
    devices, _, level = fragment()
    loads = account.capacitance(devices, KIT, 1.0, given_geometry(devices), level)
    gates = (10e-3 * 1e-6 * 0.5e-6 + 0.5e-9 * 1e-6) + (8e-3 * 2e-6 * 0.5e-6 + 0.5e-9 * 2e-6)
    drains = (1e-3 * 0.2e-12 + 0.1e-9 * 1.4e-6 + 0.2e-9 * 1e-6) + (1e-3 * 0.4e-12 + 0.1e-9 * 2.4e-6 + 0.2e-9 * 2e-6)
    assert loads["in"] == pytest.approx([2e-15, 1e-15, gates, 0.0], rel=1e-9)
    assert loads["out"] == pytest.approx([2e-15, 2e-15, gates, drains], rel=1e-9)
    assert loads["far"] == pytest.approx([0.0, 1e-15, 0.0, drains], rel=1e-9)


def test_wire_factor_scales_only_cparasitic():
    devices, _, level = fragment()
    loads = account.capacitance(devices, KIT, 1.5, given_geometry(devices), level)
    assert loads["in"][:2] == pytest.approx([3e-15, 1e-15], rel=1e-9)


def test_nets_are_named_as_ngspice_names_them():
    text = """* delay of two inverters, the first definition of inv in use
.subckt inv a y vdd vss
XN y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.2p as=0.2p pd=1u ps=1u
.ends inv
.subckt inv a y vdd vss
XN y a vdd vss sg13_lv_nmos w=9u l=0.13u ng=1 ad=0.2p as=0.2p pd=1u ps=1u
.ends inv
.subckt jinsa_delay a y vdd vss
X1 a mid vdd vss inv
X2 mid y vdd vss inv
.ends jinsa_delay
VDD vdd gnd 1.2
XD in out vdd 0 jinsa_delay
"""
    devices, blocks, level = fragment(text)
    assert blocks == {"xd": "jinsa_delay"}
    assert {device.name: device.nodes for device in devices if device.kind == "mos"} == {
        "xd.x1.xn": ("xd.mid", "in", "0", "0"), "xd.x2.xn": ("out", "xd.mid", "0", "0")}
    assert {device.block for device in devices if device.kind == "mos"} == {"xd"}
    assert level == {"0": 0.0, "vdd": 1.2}


def test_nets_go_to_the_block_that_charges_them():
    devices, _, level = fragment()
    assert account.place(devices, level) == {"in": account.OUTSIDE, "out": "x1", "far": "x2"}


def test_shared_net_goes_to_the_block_with_the_pull_up():
    text = """* bitline shared by a cell and a precharge
.subckt jinsa_array bl wl vdd vss
XPG bl wl q vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.1p as=0.1p pd=1u ps=1u
XPD q bl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1u ps=1u
.ends jinsa_array
.subckt jinsa_slice bl pre vdd vss
XPRE bl pre vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 ad=0.1p as=0.1p pd=1u ps=1u
.ends jinsa_slice
VDD vdd 0 1.2
VWL wl 0 PWL(0 0 1n 1.2)
VPRE pre 0 PWL(0 0 1n 1.2)
XA bl wl vdd 0 jinsa_array
XS bl pre vdd 0 jinsa_slice
"""
    devices, _, level = fragment(text)
    assert account.place(devices, level) == {"bl": "xs", "pre": account.OUTSIDE, "wl": account.OUTSIDE,
                                             "xa.q": "xa"}


def test_net_with_two_pull_ups_or_none_fails():
    devices, _, level = fragment(FRAGMENT + "X3 in out vdd 0 jinsa_ctrl\n")
    with pytest.raises(AccountError, match="cannot be placed"):
        account.place(devices, level)
    devices, _, level = fragment(FRAGMENT + "X3 floating other vdd 0 jinsa_ctrl\n")
    with pytest.raises(AccountError, match="floating"):
        account.place(devices, level)


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("line", ["Q1 c b e npn", "C1 a", ".func f(x) {x}", "X9 a b vdd 0 jinsa_ctrl m=2",
                                  "XC1 a 0 cparasitic c={unknown}", "R1 a b {1k"])
def test_garbled_netlist_line_fails(line):
    with pytest.raises(AccountError):
        account.flatten(account.parse(FRAGMENT + line + "\n"))


def test_unknown_device_in_a_block_fails():
    text = FRAGMENT.replace("C1 a b 1f", "XR a b rhigh w=1u l=1u")
    with pytest.raises(AccountError, match="no capacitance"):
        account.flatten(account.parse(text))


def test_unterminated_subcircuit_fails():
    with pytest.raises(AccountError, match="no .ends"):
        account.parse(".subckt jinsa_ctrl a b\nR1 a b 1k\n")


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(SystemExit) as stopped:
        account.main([str(tmp_path / "absent"), "--summary", str(tmp_path / "s.json"), "--work", str(tmp_path)])
    assert "no run folder" in str(stopped.value.code)


def test_missing_supply_current_fails():
    time = np.arange(0, 10e-9 + STEP, STEP)
    waves = {"time": time, **{f"i({source})": np.full_like(time, -1e-6) for source in account.BLOCKS.values()}}
    spent = account.measured(waves, {block: VDD for block in account.BLOCKS}, START, STOP)
    assert spent["jinsa_ctrl"] == pytest.approx(VDD * 1e-6 * (STOP - START), rel=1e-9)
    del waves["i(vslice)"]
    with pytest.raises(AccountError, match="supply current"):
        account.measured(waves, {block: VDD for block in account.BLOCKS}, START, STOP)


def test_garbled_summary_fails(tmp_path):
    summary = tmp_path / "summary.json"
    summary.write_text('{"period": 1e-8, "reads": []}')
    with pytest.raises(AccountError):
        account.window(summary)


# ------------------------------------------------------------------------------
# Deck copy and characterisation
# ------------------------------------------------------------------------------

DECK = """* bench
.include cells.spice
.save a b
+ c
VA a 0 1
.meas tran x find v(a) at=1n
.control
set num_threads=1
tran 20p $&tstop 0 0.1n
wrdata waves.txt all
meas tran y find v(a) at=2n
.endc
.end
"""


def test_copy_saves_only_the_nets_and_writes_from_the_cycle(tmp_path):
    deck = account.copy_deck(DECK, tmp_path, ["n1", "i(va)"], 5e-9)
    lines = deck.splitlines()
    assert f".include {tmp_path.resolve() / 'cells.spice'}" in lines
    assert ".save n1 i(va)" in lines
    assert not any(line.startswith((".save a", "+ c", ".meas", "meas", "wrdata waves")) for line in lines)
    assert "tran 20p $&tstop 5.000000000e-09 0.1n" in lines
    assert f"wrdata {account.WAVES} all" in lines


def test_copy_refuses_commands_that_change_the_run(tmp_path):
    with pytest.raises(AccountError, match="cannot copy"):
        account.copy_deck(DECK.replace("wrdata waves.txt all", "alter va dc=2"), tmp_path, ["n1"], 5e-9)
    with pytest.raises(AccountError, match="no .control"):
        account.copy_deck("* bench\nVA a 0 1\n.end\n", tmp_path, ["n1"], 5e-9)


def test_fit_recovers_the_figures():
    rows = [(w * l * VDD, w * VDD) for w, l in account.GATE_SHAPES]
    charges = [10e-3 * a + 0.4e-9 * b for a, b in rows]
    (area, width), error = account.fit(rows, charges)
    assert area == pytest.approx(10e-3, rel=1e-9)
    assert width == pytest.approx(0.4e-9, rel=1e-9)
    assert error == pytest.approx(0, abs=1e-9)


def test_geometry_comes_from_the_kit_listing():
    shapes = [("sg13_lv_nmos", (("l", 1.3e-7), ("ng", 2.0), ("w", 2e-6)))]
    log = ("   213 : n.xgeo0.nsg13_lv_nmos 0 0 0 0 xgeo0:sg13g2_lv_nmos_psp w=    2.0e-06     l=    1.3e-07"
           "     nf=    2.0e+00     mult=    1.0e+00     as=    6.8e-13     ad=    3.8e-13     ps=    5.36e-06"
           "     pd=    2.76e-06     dta=    0.0e+00\n")
    assert account.geometry_of(log, shapes)[shapes[0]] == Geometry(2e-6, 1.3e-7, 2, 1, 3.8e-13, 6.8e-13, 2.76e-6, 5.36e-6)
    with pytest.raises(AccountError, match="no device"):
        account.geometry_of("", shapes)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_failed_ngspice_run_fails(tmp_path):
    with pytest.raises(AccountError):
        account.simulate("* broken\nVA a 0 1\nRA a 0 1k\n.control\nop\nno_such_command\n.endc\n.end\n",
                         tmp_path, "broken", dict(os.environ))
