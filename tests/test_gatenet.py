"""Gate netlist to SPICE, and the flip-flop presets of the logic power bench."""

from pathlib import Path

import pytest

from model import gatenet

CASES = Path(__file__).parent / "cases"

LIBRARY = gatenet.subckt_pins("""
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.subckt sky130_fd_sc_hd__dfstp_1 CLK D SET_B VGND VNB VPB VPWR Q
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
""")


@pytest.fixture
def netlist():
    return gatenet.read(CASES / "gate_netlist.v")


def test_ports_and_cells(netlist):
    assert netlist.name == "odilc_ctrl"
    assert gatenet.port_bits(netlist) == [("input", "clk"), ("input", "rst_n"), ("input", "cfg_addr[0]"),
                                          ("input", "cfg_addr[1]"), ("output", "band[0]"), ("output", "band[1]")]
    assert [cell for cell, _, _ in netlist.instances] == [
        "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfstp_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__conb_1"]


def test_spice(netlist):
    lines = gatenet.to_spice(netlist, LIBRARY).splitlines()
    assert lines[0] == ".subckt odilc_ctrl clk rst_n cfg_addr_0 cfg_addr_1 state_0 band_1 vdd vss"
    assert lines[1] == "xstate_0__DFF_PN0_ clk _0_ rst_n vss vss vdd vdd state_0 sky130_fd_sc_hd__dfrtp_1"
    assert lines[2] == "xband_code_3__DFFE_PN1P_ clk _1_ rst_n vss vss vdd vdd band_1 sky130_fd_sc_hd__dfstp_1"
    assert lines[3] == "x_2_ cfg_addr_0 state_0 vss vss vdd vdd _0_ sky130_fd_sc_hd__nand2_1"
    assert lines[4] == "x_3_ vss vss vdd vdd open__3__HI _1_ sky130_fd_sc_hd__conb_1"
    assert lines[-1] == ".ends odilc_ctrl"


def test_presets_follow_each_flop(netlist):
    lines = gatenet.initial_conditions(netlist, {"state[0]$_DFF_PN0_": 1, "band_code[3]$_DFFE_PN1P_": 0},
                                       "xdut", 1.8)
    assert lines == [".ic v(xdut.xstate_0__DFF_PN0_.a_1108_47#) = 1.8",
                     ".ic v(xdut.xstate_0__DFF_PN0_.a_1283_21#) = 0",
                     ".ic v(xdut.xband_code_3__DFFE_PN1P_.a_1032_413#) = 0",
                     ".ic v(xdut.xband_code_3__DFFE_PN1P_.a_1182_261#) = 1.8"]
    swapped = gatenet.initial_conditions(netlist, {"state[0]$_DFF_PN0_": 0, "band_code[3]$_DFFE_PN1P_": 1},
                                         "xdut", 1.8)
    assert swapped == [".ic v(xdut.xstate_0__DFF_PN0_.a_1108_47#) = 0",
                       ".ic v(xdut.xstate_0__DFF_PN0_.a_1283_21#) = 1.8",
                       ".ic v(xdut.xband_code_3__DFFE_PN1P_.a_1032_413#) = 1.8",
                       ".ic v(xdut.xband_code_3__DFFE_PN1P_.a_1182_261#) = 0"]


def test_missing_or_unknown_preset_fails(netlist):
    with pytest.raises(ValueError, match="no value"):
        gatenet.initial_conditions(netlist, {"state[0]$_DFF_PN0_": 1}, "xdut", 1.8)
    with pytest.raises(ValueError, match="has value"):
        gatenet.initial_conditions(netlist, {"state[0]$_DFF_PN0_": 1, "band_code[3]$_DFFE_PN1P_": "x"},
                                   "xdut", 1.8)


def test_storage_cell_without_preset_fails(netlist):
    text = (CASES / "gate_netlist.v").read_text().replace("dfrtp_1", "dfxtp_1").replace(".RESET_B(rst_n)", "")
    text = text.replace(".Q(\\state[0] ),", ".Q(\\state[0] )")
    with pytest.raises(ValueError, match="no preset"):
        gatenet.flops(gatenet.parse(text))


def test_cell_missing_from_library_fails(netlist):
    library = {name: pins for name, pins in LIBRARY.items() if name != "sky130_fd_sc_hd__nand2_1"}
    with pytest.raises(ValueError, match="no sky130_fd_sc_hd__nand2_1"):
        gatenet.to_spice(netlist, library)


@pytest.mark.parametrize("old, new", [
    ("endmodule", ""),
    (".A(cfg_addr[0]),", ".A({cfg_addr[0], rst_n}),"),
    ("  assign band[0] = \\state[0] ;", "  assign band = {\\state[0] , _1_};"),
    ("    .CLK(clk),\n    .D(_0_),", "    .CLK(clk)\n    .D(_0_),"),
])
def test_garbled_netlist_fails(old, new):
    text = (CASES / "gate_netlist.v").read_text()
    assert old in text
    with pytest.raises(ValueError):
        gatenet.parse(text.replace(old, new, 1))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ValueError, match="no netlist"):
        gatenet.read(tmp_path / "odilc_ctrl.v")


def test_snapshot(netlist):
    values, ports = gatenet.read_snapshot(CASES / "lock_snapshot.txt", netlist)
    assert values == {"state[0]$_DFF_PN0_": 1, "band_code[3]$_DFFE_PN1P_": 0}
    assert ports["above"] == "1" and ports["below"] == "0"


@pytest.mark.parametrize("old, new, message", [
    ("flop band_code[3]$_DFFE_PN1P_ 0\n", "", "1 of 2"),
    ("flop state[0]$_DFF_PN0_ 1", "flop state[0]$_DFF_PN0_ x", "is x"),
    ("output lock 1", "output lock 0", "not taken in lock"),
])
def test_bad_snapshot_fails(netlist, tmp_path, old, new, message):
    text = (CASES / "lock_snapshot.txt").read_text()
    assert old in text
    (tmp_path / "lock_snapshot.txt").write_text(text.replace(old, new))
    with pytest.raises(ValueError, match=message):
        gatenet.read_snapshot(tmp_path / "lock_snapshot.txt", netlist)
    with pytest.raises(ValueError, match="no snapshot"):
        gatenet.read_snapshot(tmp_path / "missing.txt", netlist)


# A dump in the form Icarus writes for the logic power bench's window, kept here as text so
# that the repository holds no waveform file; each test writes it where it needs it.
WINDOW_VCD = r"""$date
	snapshot window of the gate netlist case
$end
$version
	Icarus Verilog
$end
$timescale
	1ps
$end
$scope module odilc_lock_tb $end
$scope module dut $end
$var wire 1 ! _0_ $end
$var wire 1 " _1_ $end
$var wire 1 # clk $end
$var wire 1 $ rst_n $end
$var wire 2 % cfg_addr [1:0] $end
$var wire 2 & band [1:0] $end
$var wire 1 ' \state[0] $end
$upscope $end
$upscope $end
$enddefinitions $end
#4659113044
$dumpvars
1!
0"
0#
1$
b10 %
b01 &
1'
$end
#4659119710
1#
0!
#4659126377
0#
#4659133043
1#
1!
b00 &
#4659139710
0#
"""


def test_vcd_levels_and_toggles(tmp_path):
    (tmp_path / "window.vcd").write_text(WINDOW_VCD)
    levels, toggles = gatenet.read_vcd(tmp_path / "window.vcd")
    assert levels == {"_0_": "1", "_1_": "0", "clk": "0", "rst_n": "1", "cfg_addr[1]": "1", "cfg_addr[0]": "0",
                      "band[1]": "0", "band[0]": "1", "state[0]": "1"}
    assert toggles == {"clk": 4, "_0_": 2, "band[0]": 1}


@pytest.mark.parametrize("old, new", [
    ("0!\n#4659126377", "x!\n#4659126377"),
    ("b00 &", "b00 ("),
    ("$var wire 2 % cfg_addr [1:0] $end", "$var wire 2 % cfg_addr $end"),
    ("$enddefinitions $end", ""),
])
def test_bad_vcd_fails(tmp_path, old, new):
    text = WINDOW_VCD
    assert old in text
    (tmp_path / "window.vcd").write_text(text.replace(old, new))
    with pytest.raises(ValueError):
        gatenet.read_vcd(tmp_path / "window.vcd")


def test_partition_and_ties(netlist):
    # the nand toggles; both flip-flops see only the clock
    toggles = {"clk": 4, "cfg_addr[0]": 2}
    active, quiet = gatenet.partition(netlist, toggles)
    assert active == ["_2_"]
    assert quiet == ["state[0]$_DFF_PN0_", "band_code[3]$_DFFE_PN1P_"]
    assert gatenet.driven_nets(netlist, active) == {"_0_"}
    assert gatenet.quiet_ties(netlist, active, {"state[0]": "1", "_0_": "0"}) == {"state[0]": "vdd"}
    assert gatenet.quiet_ties(netlist, active, {"state[0]": "0", "_0_": "0"}) == {"state[0]": "vss"}
    with pytest.raises(ValueError, match="no level"):
        gatenet.quiet_ties(netlist, active, {})


def test_active_subset_spice(netlist):
    lines = gatenet.to_spice(netlist, LIBRARY, {"_2_"}, {"state[0]": "vdd"}).splitlines()
    assert lines[1:] == ["x_2_ cfg_addr_0 vdd vss vss vdd vdd _0_ sky130_fd_sc_hd__nand2_1", ".ends odilc_ctrl"]


# clock gate
GATED_LIBRARY = {**LIBRARY, **gatenet.subckt_pins(
    ".subckt sky130_fd_sc_hd__dlclkp_1 CLK GATE VGND VNB VPB VPWR GCLK\n")}


@pytest.fixture
def gated():
    return gatenet.read(CASES / "gate_netlist_gated.v")


def test_clock_gate_is_no_flop(gated):
    assert [instance for _, instance, _ in gatenet.flops(gated)] == [
        "state[0]$_DFF_PN0_", "band_code[3]$_DFFE_PN1P_"]
    assert gatenet.gated_clocks(gated) == {"clk_gated": "standby_gate.gate"}
    assert gatenet.clock_sinks(gated) == {"clk": 2, "clk_gated": 1}


def test_clock_gate_stays_active_with_its_gate_closed(gated):
    # asleep: only clk moves, so the gate's latch is clocked and both flip-flops are quiet
    active, quiet = gatenet.partition(gated, {"clk": 32})
    assert active == ["standby_gate.gate"]
    assert quiet == ["state[0]$_DFF_PN0_", "band_code[3]$_DFFE_PN1P_"]
    assert gatenet.driven_nets(gated, active) == {"clk_gated"}
    assert gatenet.quiet_ties(gated, active, {"clock_on": "0"}) == {"clock_on": "vss"}

    # awake: the gated clock moves, the flip-flop behind it only sees it
    active, quiet = gatenet.partition(gated, {"clk": 32, "clk_gated": 32})
    assert active == ["standby_gate.gate"]
    assert quiet == ["state[0]$_DFF_PN0_", "band_code[3]$_DFFE_PN1P_"]


def test_gated_clock_root_spice(gated):
    lines = gatenet.to_spice(gated, GATED_LIBRARY, {"standby_gate.gate", "band_code[3]$_DFFE_PN1P_"},
                             {"clock_on": "vdd", "state[0]": "vss"}, {"clk_gated": "clk_gated_root"}).splitlines()
    assert lines[0] == (".subckt odilc_ctrl clk rst_n cfg_addr_0 cfg_addr_1 vss band_1 clk_gated clk_gated_root"
                        " vdd vss")
    assert lines[1] == "xstandby_gate_gate clk vdd vss vss vdd vdd clk_gated_root sky130_fd_sc_hd__dlclkp_1"
    assert lines[2] == "xband_code_3__DFFE_PN1P_ clk_gated vss rst_n vss vss vdd vdd band_1 sky130_fd_sc_hd__dfstp_1"


def test_root_of_a_plain_net_fails(gated):
    with pytest.raises(ValueError, match="not a gated clock"):
        gatenet.to_spice(gated, GATED_LIBRARY, roots={"clk": "clk_root"})


def test_clock_gate_without_output_fails(gated):
    text = (CASES / "gate_netlist_gated.v").read_text().replace("    .GATE(clock_on),\n    .GCLK(clk_gated)",
                                                                "    .GATE(clock_on)")
    with pytest.raises(ValueError, match="not its own"):
        gatenet.gated_clocks(gatenet.parse(text))
