"""The standby run of the logic power bench: its snapshot in SLEEP, its window and its registers."""

import importlib.util
from pathlib import Path

import pytest

from model import gatenet

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("logic_power_bench", ROOT / "benches" / "logic_power.py")
logic_power = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_power)


@pytest.fixture
def netlist():
    return gatenet.read(CASES / "gate_netlist.v")


def test_sleep_snapshot(netlist):
    values, ports, search = gatenet.read_sleep_snapshot(CASES / "logic_power_sleep_snapshot.txt", netlist)
    assert values == {"state[0]$_DFF_PN0_": 1, "band_code[3]$_DFFE_PN1P_": 0}
    assert search == 9234
    assert ports["dac"] == "011111" and ports["above"] == "0" and ports["below"] == "0"
    assert int(ports["cfg_rdata"][4:8], 2) == gatenet.SLEEP_STATE


@pytest.mark.parametrize("old, new, message", [
    ("output cfg_rdata 0000110000001000", "output cfg_rdata 0000100000001001", "state 8, not SLEEP"),
    ("output cfg_rdata 0000110000001000", "output cfg_rdata 00001100000010", "STATUS reads"),
    ("output cfg_rdata 0000110000001000", "output cfg_rdata 0000110000x01000", "STATUS reads"),
    ("input cfg_addr 0100", "input cfg_addr 0000", "not STATUS"),
    ("input div8 1", "input div8 0", "div8 is 0"),
    ("input standby 1", "input standby x", "standby is x"),
    ("output div_rst_req 1\n", "", "div_rst_req is None"),
    ("input above 0", "input above z", "above is z"),
    ("search_cycles 9234\n", "", "no search_cycles"),
    ("search_cycles 9234", "search_cycles 92x4", "search_cycles is 92x4"),
    ("flop band_code[3]$_DFFE_PN1P_ 0\n", "", "1 of 2"),
    ("flop state[0]$_DFF_PN0_ 1", "flop state[0]$_DFF_PN0_ x", "is x"),
])
def test_bad_sleep_snapshot_fails(netlist, tmp_path, old, new, message):
    text = (CASES / "logic_power_sleep_snapshot.txt").read_text()
    assert old in text
    (tmp_path / "asleep_state.txt").write_text(text.replace(old, new))
    with pytest.raises(ValueError, match=message):
        gatenet.read_sleep_snapshot(tmp_path / "asleep_state.txt", netlist)


def test_missing_sleep_snapshot_fails(netlist, tmp_path):
    with pytest.raises(ValueError, match="no snapshot"):
        gatenet.read_sleep_snapshot(tmp_path / "asleep_state.txt", netlist)


# Two clk cycles of the standby window as Icarus dumps them: the dither moves dac[0], and
# STATUS reads state 12 (SLEEP) throughout.
SLEEP_VCD = r"""$timescale
	1ps
$end
$scope module odilc_asleep_tb $end
$scope module dut $end
$var wire 1 ! clk $end
$var wire 1 " div8 $end
$var wire 1 # standby $end
$var wire 1 $ div_rst_req $end
$var wire 16 % cfg_rdata [15:0] $end
$var wire 6 & dac [5:0] $end
$upscope $end
$upscope $end
$enddefinitions $end
#4995583200
$dumpvars
0!
1"
1#
1$
b110000001000 %
b11111 &
$end
#4995589767
1!
b100000 &
#4995596433
0!
#4995603100
1!
b11111 &
#4995609767
0!
"""


def window(tmp_path, old=None, new=None):
    text = SLEEP_VCD
    if old is not None:
        assert old in text
        text = text.replace(old, new, 1)
    (tmp_path / "asleep_window.vcd").write_text(text)
    return gatenet.read_vcd(tmp_path / "asleep_window.vcd")


def test_sleep_window(tmp_path):
    levels, toggles = window(tmp_path)
    logic_power.sleep_window(levels, toggles, 2)
    assert toggles["clk"] == 4 and toggles["dac[0]"] == 2


@pytest.mark.parametrize("old, new, message", [
    ("#4995596433\n0!", "#4995596433\n0!\n0\"", "div8 is not held"),
    ("1#\n", "0#\n", "standby is not held"),
    ("$var wire 1 $ div_rst_req $end", "$var wire 1 $ div_reset $end", "no div_rst_req"),
    ("b110000001000 %", "b100000001000 %", "not in SLEEP"),
    ("#4995603100\n1!", "#4995603100\n1!\nb100000001000 %", "not in SLEEP"),
    ("#4995609767\n0!\n", "", "3 clk edges"),
])
def test_bad_sleep_window_fails(tmp_path, old, new, message):
    levels, toggles = window(tmp_path, old, new)
    with pytest.raises(ValueError, match=message):
        logic_power.sleep_window(levels, toggles, 2)


def test_register_value():
    values = {"precharge[0]$_DFFE_PN0P_": 1, "precharge[1]$_DFFE_PN0P_": 0, "precharge[2]$_DFFE_PN1P_": 1,
              "precharge_other[3]$_DFF_PN0_": 1, "state[0]$_DFF_PN0_": 1}
    assert logic_power.register_value(values, "precharge") == 5


@pytest.mark.parametrize("values", [
    {"precharge[0]$_DFFE_PN0P_": 1, "precharge[2]$_DFFE_PN0P_": 1},
    {"state[0]$_DFF_PN0_": 1},
])
def test_incomplete_register_fails(values):
    with pytest.raises(ValueError, match="no whole register"):
        logic_power.register_value(values, "precharge")


def test_clock_wire_shared_by_clock_pins():
    gated = gatenet.read(CASES / "gate_netlist_gated.v")
    wires = logic_power.clock_wires(gated)
    assert wires == pytest.approx({"clk": logic_power.CLOCK_CAP_FF * 2 / 3,
                                   "clk_gated": logic_power.CLOCK_CAP_FF / 3})
    assert logic_power.clock_wires(gatenet.read(CASES / "gate_netlist.v")) == {"clk": logic_power.CLOCK_CAP_FF}


def test_clock_wire_without_clock_pins_fails():
    text = (CASES / "gate_netlist.v").read_text().replace(".CLK(clk)", ".CLK(rst_n)")
    with pytest.raises(ValueError, match="no clock pin"):
        logic_power.clock_wires(gatenet.parse(text))
