#!/usr/bin/env python3
"""Supply power of odilc_ctrl's gate netlist on transistors, in lock and in standby."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import gatenet, ngspice  # noqa: E402

PERIOD_NS = 13.333
VDD = 1.8
WINDOW_CYCLES = 8
LEAD_CYCLES = 2
AFTER_LOCK_CYCLES = 5000
STEP_PS = 100

# Standby: the DAC's dither repeats every 16 cycles, and so does the reference-loss flag.
# The lock window's count that was running at the standby request runs on into SLEEP for up
# to 2^14 cycles, so the snapshot waits that out and shows standby as it lasts.
ASLEEP_WINDOW_CYCLES = 16
ASLEEP_AFTER_LOCK_CYCLES = 1000
SLEEP_LIMIT_CYCLES = 20_000
IN_SLEEP_CYCLES = 20_000
DAC_FILTER_NS = 1000.0

# The synthesized netlist has no wires, so every net that a cell drives gets the mean wire
# capacitance of a signal net in the flow's routed extraction, and the clock gets that of the
# whole routed clock tree. Behind a clock gate the tree's wire is shared between clk and the
# gated clock by their numbers of clock pins, and the gate drives its share through a
# clkbuf_16, as the clock's own driver stands in for the tree in front of it.
NET_CAP_FF = 4.0
CLOCK_CAP_FF = 1600.0

# CLK pin of dfrtp_1 and dfstp_1 in the kit's typical Liberty (1.788 and 1.776 fF)
CLOCK_PIN_FF = 1.78

# The kit's transistor subcircuits hold their bin models, so ngspice copies them for every
# device: the whole netlist (53,000 transistors) grew past 20 GB before its transient began.
# The deck therefore holds only the cells that move in lock and one flip-flop of each quiet
# kind, and runs under this address-space limit so that it fails instead of filling the machine.
MEMORY_LIMIT = 4 << 30

# Tuning line of the plant that takes the logic through calibration in Icarus, typical corner
# (the logic bench's plant at tt, linear in vctrl).
PLANT = {"f_band0": 5.118e9, "band_step": -39.15e6, "kvco": -165e6, "v_centre": 0.85, "window": 0.014}

TESTBENCH = """`timescale 1ns/1ps
module odilc_lock_tb;
    localparam real PERIOD = {period};
    logic clk = 1'b0, rst_n = 1'b0, div8 = 1'b1, above = 1'b0, below = 1'b0;
    logic [15:0] cfg_rdata, band;
    logic [3:0] pump;
    logic [5:0] dac;
    logic park, hold, pump_en, osc_en, bias_en, cmp_en, div_rst_req, lock, ref_lost, cal_done, cal_fail;
    integer phase = 0, file, cycles = 0;
    real vctrl, frequency;

    odilc_ctrl dut (.clk(clk), .rst_n(rst_n), .div8(div8), .above(above), .below(below), .standby(1'b0),
        .cfg_addr(4'd0), .cfg_wdata(16'd0), .cfg_we(1'b0), .cfg_rdata(cfg_rdata), .band(band),
        .pump(pump), .dac(dac), .park(park), .hold(hold), .pump_en(pump_en), .osc_en(osc_en),
        .bias_en(bias_en), .cmp_en(cmp_en), .div_rst_req(div_rst_req), .lock(lock), .ref_lost(ref_lost),
        .cal_done(cal_done), .cal_fail(cal_fail));

    always #(PERIOD / 2) clk = ~clk;
    wire closed = pump_en && !park && !div_rst_req;

    // plant: parked on the DAC, or locked at its own voltage on the band in use
    always @* begin
        if (park)
            vctrl = {vdd} * dac / 64.0;
        else
            vctrl = {v_centre} + ({f_band0} + ({band_step}) * $countones(band) - 4.8e9) / -({kvco});
        frequency = {f_band0} + ({band_step}) * $countones(band) + ({kvco}) * (vctrl - {v_centre});
        above = vctrl > {vdd} * dac / 64.0 + {window};
        below = vctrl < {vdd} * dac / 64.0 - {window};
    end

    // div8 runs free on the parked oscillator, is held high in the divider's reset, and in lock
    // rises a quarter period after every fourth rising clk edge
    initial forever begin
        if (div_rst_req) begin
            div8 = 1'b1;
            @(negedge div_rst_req);
        end else if (closed) begin
            @(posedge clk);
            phase = phase + 1;
            if (phase % 2 == 0)
                div8 <= #(PERIOD / 4) phase % 4 == 0;
        end else begin
            #(128.0e9 / frequency) div8 = ~div8;
        end
    end

    always @(posedge clk)
        if (lock)
            cycles = cycles + 1;

    initial begin
        #(3 * PERIOD) rst_n = 1'b1;
        wait (lock || cal_fail);
        if (cal_fail) begin
            $display("calibration failed");
            $finish;
        end
        wait (cycles >= {after_lock} && closed && phase % 4 == 2);
        @(negedge clk);
        #0.1;
        file = $fopen("lock_state.txt", "w");
        $fdisplay(file, "time_ns %0.3f", $realtime);
        $fdisplay(file, "input above %b", above);
        $fdisplay(file, "input below %b", below);
        $fdisplay(file, "output cfg_rdata %b", cfg_rdata);
        $fdisplay(file, "output band %b", band);
        $fdisplay(file, "output dac %b", dac);
        $fdisplay(file, "output lock %b", lock);
{dump}
        $fclose(file);
        $dumpfile("window.vcd");
        $dumpvars(1, dut);
        #({window_ns});
        $finish;
    end

    initial begin
        #({limit_ns});
        $display("no lock within the run");
        $finish;
    end
endmodule
"""

ASLEEP_TESTBENCH = """`timescale 1ns/1ps
module odilc_asleep_tb;
    localparam real PERIOD = {period};
    logic clk = 1'b0, rst_n = 1'b0, div8_run = 1'b1, above = 1'b0, below = 1'b0, standby = 1'b0;
    logic [15:0] cfg_rdata, band;
    logic [3:0] pump;
    logic [5:0] dac;
    logic park, hold, pump_en, osc_en, bias_en, cmp_en, div_rst_req, lock, ref_lost, cal_done, cal_fail;
    wire div8 = div_rst_req || div8_run;
    integer phase = 0, file, cycles = 0, search = 0;
    real vctrl, frequency, vdac = {vdd} / 2.0;

    // the register port reads STATUS, whose bits 11:8 are the state
    wire [3:0] state = cfg_rdata[11:8];

    odilc_ctrl dut (.clk(clk), .rst_n(rst_n), .div8(div8), .above(above), .below(below), .standby(standby),
        .cfg_addr(4'd{status}), .cfg_wdata(16'd0), .cfg_we(1'b0), .cfg_rdata(cfg_rdata), .band(band),
        .pump(pump), .dac(dac), .park(park), .hold(hold), .pump_en(pump_en), .osc_en(osc_en),
        .bias_en(bias_en), .cmp_en(cmp_en), .div_rst_req(div_rst_req), .lock(lock), .ref_lost(ref_lost),
        .cal_done(cal_done), .cal_fail(cal_fail));

    always #(PERIOD / 2) clk = ~clk;
    wire closed = pump_en && !park && !div_rst_req;

    // DAC output filter, one step a clk cycle: a dithered code reaches the comparator and the
    // park switch as its mean
    always @(posedge clk)
        vdac <= vdac + ({vdd} * dac / 64.0 - vdac) * {filter};

    // plant: parked on the filtered DAC, or locked at its own voltage on the band in use; the
    // window comparator compares vctrl with the filtered DAC
    always @* begin
        if (park)
            vctrl = vdac;
        else
            vctrl = {v_centre} + ({f_band0} + ({band_step}) * $countones(band) - 4.8e9) / -({kvco});
        frequency = {f_band0} + ({band_step}) * $countones(band) + ({kvco}) * (vctrl - {v_centre});
        above = vctrl > vdac + {window};
        below = vctrl < vdac - {window};
    end

    // div8 as in the lock run: free on the parked oscillator, high in the divider's reset, a
    // quarter period after every fourth rising clk edge in lock. The reset holds it high by
    // itself, because a fall still scheduled from the closed loop lands after the reset begins.
    initial forever begin
        if (div_rst_req) begin
            div8_run = 1'b1;
            #(PERIOD / 2) div8_run = 1'b1;
            wait (!div_rst_req);
        end else if (closed) begin
            @(posedge clk);
            phase = phase + 1;
            if (phase % 2 == 0)
                div8_run <= #(PERIOD / 4) phase % 4 == 0;
        end else begin
            #(128.0e9 / frequency) div8_run = ~div8_run;
        end
    end

    always @(posedge clk) begin
        if (lock)
            cycles = cycles + 1;
        if (standby && state != 4'd{sleep})
            search = search + 1;
    end

    initial begin
        #(3 * PERIOD) rst_n = 1'b1;
        wait (lock || cal_fail);
        if (cal_fail) begin
            $display("calibration failed");
            $finish;
        end
        wait (cycles >= {after_lock});
        @(negedge clk);
        standby = 1'b1;
        wait (state == 4'd{sleep} || search >= {sleep_limit});
        if (state != 4'd{sleep}) begin
            $display("no SLEEP within {sleep_limit} cycles of standby");
            $finish;
        end
        repeat ({in_sleep}) @(posedge clk);
        if (state != 4'd{sleep}) begin
            $display("left SLEEP in standby");
            $finish;
        end
        @(negedge clk);
        #0.1;
        file = $fopen("asleep_state.txt", "w");
        $fdisplay(file, "time_ns %0.3f", $realtime);
        $fdisplay(file, "search_cycles %0d", search);
        $fdisplay(file, "input above %b", above);
        $fdisplay(file, "input below %b", below);
        $fdisplay(file, "input standby %b", standby);
        $fdisplay(file, "input div8 %b", div8);
        $fdisplay(file, "input cfg_addr %b", 4'd{status});
        $fdisplay(file, "output cfg_rdata %b", cfg_rdata);
        $fdisplay(file, "output band %b", band);
        $fdisplay(file, "output dac %b", dac);
        $fdisplay(file, "output div_rst_req %b", div_rst_req);
        $fdisplay(file, "output osc_en %b", osc_en);
        $fdisplay(file, "output pump_en %b", pump_en);
        $fdisplay(file, "output lock %b", lock);
{dump}
        $fclose(file);
        $dumpfile("asleep_window.vcd");
        $dumpvars(1, dut);
        #({window_ns});
        $finish;
    end

    initial begin
        #({limit_ns});
        $display("no snapshot within the run");
        $finish;
    end
endmodule
"""


def kit_verilog():
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    return [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]


def kit_spice():
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"


def synthesize(folder):
    """The flow's synthesis alone, into folder; returns the gate netlist."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "synth.log", "w") as log:
        subprocess.run(["tclsh", str(ROOT / "flow" / "flow.tcl"), "-synth", str(folder)], check=True,
                       stdout=log, stderr=subprocess.STDOUT)
    return folder / "odilc_ctrl.v"


def flop_dump(netlist):
    return "\n".join(
        f'        $fdisplay(file, "flop {instance} %b", dut.\\{instance} .Q);'
        for _, instance, _ in gatenet.flops(netlist))


def icarus(folder, name, text, netlist_path):
    """Compiles and runs one testbench on the gate netlist in folder; returns its output."""
    bench = folder / f"odilc_{name}_tb.sv"
    bench.write_text(text)
    image = folder / f"{name}.vvp"
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", str(image),
                    "-s", f"odilc_{name}_tb", str(bench), *map(str, kit_verilog()), str(netlist_path)],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, check=True, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    return run.stdout + run.stderr


def lock_state(folder, netlist_path, netlist):
    """Runs the gate netlist through calibration to lock in Icarus and reads every flip-flop.

    The snapshot is taken 5000 cycles after lock is declared, on a falling clk edge with div8
    low, so the sequencer is in LOCKED part-way through a lock window: the counter counts div8,
    the dither and flag counters run, and the DAC sits at the window's low code. The VCD of
    the next cycles tells which nets move."""
    cycles_to_lock = 500_000
    text = TESTBENCH.format(period=PERIOD_NS, vdd=VDD, dump=flop_dump(netlist), after_lock=AFTER_LOCK_CYCLES,
                            window_ns=(LEAD_CYCLES + WINDOW_CYCLES) * PERIOD_NS,
                            limit_ns=(cycles_to_lock + AFTER_LOCK_CYCLES) * PERIOD_NS,
                            **{key: f"{value:.6g}" for key, value in PLANT.items()})
    icarus(folder, "lock", text, netlist_path)
    values, ports = gatenet.read_snapshot(folder / "lock_state.txt", netlist)
    levels, toggles = gatenet.read_vcd(folder / "window.vcd")
    return values, ports, levels, toggles


def asleep_state(folder, netlist_path, netlist, vdd):
    """Runs the gate netlist to lock in Icarus, then into standby, and reads every flip-flop in SLEEP.

    Standby is raised 1000 cycles after lock; the precharge search answers from the plant's
    locked vctrl against the filtered DAC. The snapshot is taken 20,000 cycles into SLEEP, on
    a falling clk edge, and the VCD records the next cycles. The plant keeps its tuning line
    at every corner, but vdd scales the DAC, so the hold position follows the supply."""
    cycles_to_lock = 500_000
    window_ns = (LEAD_CYCLES + ASLEEP_WINDOW_CYCLES) * PERIOD_NS
    limit = cycles_to_lock + ASLEEP_AFTER_LOCK_CYCLES + SLEEP_LIMIT_CYCLES + IN_SLEEP_CYCLES
    share = 1 - math.exp(-PERIOD_NS / DAC_FILTER_NS)
    text = ASLEEP_TESTBENCH.format(
        period=PERIOD_NS, vdd=f"{vdd:.6g}", dump=flop_dump(netlist), status=gatenet.STATUS_ADDRESS,
        sleep=gatenet.SLEEP_STATE, filter=f"{share:.6g}", after_lock=ASLEEP_AFTER_LOCK_CYCLES,
        sleep_limit=SLEEP_LIMIT_CYCLES, in_sleep=IN_SLEEP_CYCLES, window_ns=f"{window_ns:.4f}",
        limit_ns=f"{limit * PERIOD_NS + window_ns:.1f}", **{key: f"{value:.6g}" for key, value in PLANT.items()})
    output = icarus(folder, "asleep", text, netlist_path)
    if not (folder / "asleep_state.txt").is_file():
        raise RuntimeError("the standby run took no snapshot: " + "; ".join(output.strip().splitlines()[-2:]))
    values, ports, search = gatenet.read_sleep_snapshot(folder / "asleep_state.txt", netlist)
    levels, toggles = gatenet.read_vcd(folder / "asleep_window.vcd")
    sleep_window(levels, toggles, ASLEEP_WINDOW_CYCLES)
    return values, ports, search, levels, toggles


def sleep_window(levels, toggles, cycles):
    """The VCD of the standby window must stay in SLEEP with div8 held high and standby high."""
    for bit in ("div8", "standby", "div_rst_req"):
        if bit not in levels:
            raise ValueError(f"the window has no {bit}")
        if levels[bit] != "1" or toggles.get(bit):
            raise ValueError(f"{bit} is not held high over the window")
    state = "".join(levels.get(f"cfg_rdata[{i}]", "?") for i in range(11, 7, -1))
    if state != f"{gatenet.SLEEP_STATE:04b}" or any(toggles.get(f"cfg_rdata[{i}]") for i in range(8, 12)):
        raise ValueError(f"the window is not in SLEEP (state {state})")
    if toggles.get("clk", 0) < 2 * cycles:
        raise ValueError(f"the window holds {toggles.get('clk', 0)} clk edges, under {2 * cycles}")


def register_value(values, name):
    """Value of a register from its flip-flops in a snapshot (instances NAME[k]$...)."""
    bits = {}
    for instance, value in values.items():
        match = re.fullmatch(rf"{re.escape(name)}\[(\d+)\]\$\w+", instance)
        if match:
            bits[int(match.group(1))] = value
    if not bits or sorted(bits) != list(range(len(bits))):
        raise ValueError(f"no whole register {name} among the flip-flops")
    return sum(value << k for k, value in bits.items())


def quiet_groups(netlist, quiet, values):
    """Quiet flip-flops by cell, clock net and value: {(cell, clock, value): [instances]}."""
    groups = {}
    for cell, instance, pins in netlist.instances:
        if instance in quiet:
            groups.setdefault((cell, pins["CLK"], values[instance]), []).append(instance)
    return groups


def clock_wires(netlist):
    """Wire capacitance in fF of clk and every gated clock, the tree's shared by clock pins."""
    trees = ["clk"] + sorted(gatenet.gated_clocks(netlist))
    sinks = gatenet.clock_sinks(netlist)
    total = sum(sinks.get(net, 0) for net in trees)
    if not total:
        raise ValueError("no clock pin on clk or a gated clock")
    return {net: CLOCK_CAP_FF * sinks.get(net, 0) / total for net in trees}


def deck(netlist, values, ports, levels, active, groups, subckt, header, vdd, held=None, cycles=WINDOW_CYCLES,
         roots=None):
    """Deck of the active cells and one flip-flop of each quiet group, clock and div8 through kit buffers.

    held gives the level of every input but clk (div8 among them) in standby; without it the
    inputs are those of lock and div8 runs. roots names the node that each gated clock's gate
    drives in the subcircuit (gatenet.to_spice)."""
    roots = roots or {}
    half = PERIOD_NS / 2
    edge = 0.1
    driven = gatenet.driven_nets(netlist, active)
    if held is None:
        held = {"rst_n": "1", "standby": "0", "above": ports["above"], "below": ports["below"]}
        div8 = (f"vdiv8 div8_src 0 pulse(0 {vdd} {1.75 * PERIOD_NS - edge / 2:.4f}n {edge}n {edge}n "
                f"{2 * PERIOD_NS - edge:.4f}n {4 * PERIOD_NS}n)")
        title = f"* odilc_ctrl supply power in lock, {cycles} logic cycles"
    else:
        # the divider's reset holds div8 in SLEEP
        div8 = f"vdiv8 div8_src 0 {vdd if held['div8'] == '1' else 0}"
        title = f"* odilc_ctrl supply power in standby, {cycles} logic cycles"
    lines = [title,
             f".include {header}",
             f".include {subckt}",
             ".option method=trap klu",
             f"vlogic vlogic 0 {vdd}",
             f"vbench vbench 0 {vdd}",
             # the clock rises half a period after the snapshot, and in lock div8 a quarter period
             # after the second rising edge, as in the Icarus run
             f"vclk clk_src 0 pulse(0 {vdd} {half - edge / 2:.4f}n {edge}n {edge}n {half - edge:.4f}n {PERIOD_NS}n)",
             div8,
             # the clock driver stands in for the tree, so it is on the logic's supply
             "xclkpre clk_src 0 0 vlogic vlogic clk_pre sky130_fd_sc_hd__clkbuf_4",
             "xclk clk_pre 0 0 vlogic vlogic clk sky130_fd_sc_hd__clkbuf_16",
             "xdiv8 div8_src 0 0 vbench vbench div8 sky130_fd_sc_hd__buf_2"]

    # ports: inputs from kit buffers at their held levels, driven outputs into an inverter,
    # quiet outputs at their levels
    nodes = []
    for direction, bit in gatenet.port_bits(netlist):
        name = gatenet.spice_name(bit)
        if bit in ("clk", "div8"):
            nodes.append(name)
        elif direction == "input":
            source = "vbench" if held.get(bit, "0") == "1" else "0"
            lines.append(f"x{name}_drive {source} 0 0 vbench vbench {name} sky130_fd_sc_hd__buf_2")
            nodes.append(name)
        elif bit in driven:
            lines.append(f"x{name}_load {name} 0 0 vbench vbench {name}_next sky130_fd_sc_hd__inv_1")
            nodes.append(name)
        else:
            nodes.append("vlogic" if levels[bit] == "1" else "0")
    for net, root in sorted(roots.items()):
        name = gatenet.spice_name(net)
        nodes += [name, root]
        lines.append(f"x{name}_tree {root} 0 0 vlogic vlogic {name} sky130_fd_sc_hd__clkbuf_16")
    lines.append("xdut " + " ".join(nodes) + f" vlogic 0 {netlist.name}")
    active_flops = {instance: values[instance] for instance in active if instance in values}
    sub = gatenet.Netlist(netlist.name)
    sub.instances = [entry for entry in netlist.instances if entry[1] in active_flops]
    lines.extend(gatenet.initial_conditions(sub, active_flops, "xdut", vdd))

    # One flip-flop of each quiet group on its own supply, D and reset at their levels; the
    # other members' clock pins are a capacitor on their clock, beside the tree's wire.
    pin_order = {"sky130_fd_sc_hd__dfrtp_1": ["CLK", "D", "RESET_B"],
                 "sky130_fd_sc_hd__dfstp_1": ["CLK", "D", "SET_B"]}
    wires = clock_wires(netlist)
    clock_pins = {net: 0 for net in ["div8", *wires]}
    measures = []
    for k, ((cell, clock, value), members) in enumerate(sorted(groups.items())):
        if clock not in clock_pins:
            raise ValueError(f"quiet flip-flops on {clock}, which is neither a clock nor a gated clock")
        pins = next(p for _, instance, p in netlist.instances if instance == members[0])
        inputs = [gatenet.spice_name(clock) if pin == "CLK" else ("vlogic" if levels[pins[pin]] == "1" else "0")
                  for pin in pin_order[cell]]
        lines.append(f"vquiet{k} quiet{k} 0 {vdd}")
        lines.append(f"xquiet{k} " + " ".join(inputs) + f" 0 0 quiet{k} quiet{k} quiet{k}_q {cell}")
        for node, follows in gatenet.SLAVE_NODES[cell]:
            lines.append(f".ic v(xquiet{k}.{node}) = {vdd if bool(value) == follows else 0}")
        clock_pins[clock] += len(members) - 1
        measures.append((f"quiet{k}", len(members)))
    for clock, count in clock_pins.items():
        name = gatenet.spice_name(clock)
        lines.append(f"c{name}_pins {name} 0 {wires.get(clock, 0.0) + count * CLOCK_PIN_FF:.1f}f")

    start = LEAD_CYCLES * PERIOD_NS
    stop = (LEAD_CYCLES + cycles) * PERIOD_NS
    lines += [".control", "set num_threads=1", f"tran {STEP_PS}p {stop:.4f}n"]
    for source in ["vlogic"] + [f"v{name}" for name, _ in measures]:
        lines += [f"meas tran {source}_current avg i({source}) from={start:.4f}n to={stop:.4f}n",
                  f"if length({source}_current) = 0",
                  "  echo measure_failed",
                  "  quit 1",
                  "end",
                  f"echo {source}_current_a = $&{source}_current"]
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n", measures


def wire_loads(netlist, active):
    """Capacitors for the estimated wire load of every net that an active cell drives, the clocks aside."""
    clocks = {"clk", *gatenet.gated_clocks(netlist)}
    nets = sorted(gatenet.spice_name(net) for net in gatenet.driven_nets(netlist, active) if net not in clocks)
    return [f"cw{k} {net} vss {NET_CAP_FF}f" for k, net in enumerate(nets)]


def run_limited(deck_path, folder):
    def limit():
        resource.setrlimit(resource.RLIMIT_AS, (MEMORY_LIMIT, MEMORY_LIMIT))

    log = deck_path.with_suffix(".log")
    process = subprocess.Popen(["ngspice", "-b", "-o", str(log), str(deck_path)], cwd=folder,
                               preexec_fn=limit, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    _, code, usage = os.wait4(process.pid, 0)
    status = process.returncode = os.waitstatus_to_exitcode(code)
    text = log.read_text(errors="replace") if log.is_file() else ""
    bad = [line for line in text.splitlines()
           if ngspice.FATAL.search(line) and not line.lstrip().lower().startswith(("warning", "note"))]
    if status != 0 or bad:
        raise RuntimeError(f"ngspice failed on {deck_path} (exit {status}), within {MEMORY_LIMIT >> 30} GB")
    return text, usage.ru_utime + usage.ru_stime


def simulate(folder, netlist, values, ports, levels, toggles, header, vdd, **options):
    """Supply power of the moving cells and the quiet flip-flops from one preset deck, and ngspice's CPU."""
    active, quiet = gatenet.partition(netlist, toggles)
    groups = quiet_groups(netlist, set(quiet), values)
    idle = set(gatenet.gated_clocks(netlist).values()) - set(active)
    if idle:
        raise ValueError(f"clock gate {', '.join(sorted(idle))} sees no clock in the window")

    library = gatenet.subckt_pins(kit_spice().read_text())
    ties = gatenet.quiet_ties(netlist, active, levels)
    roots = {net: f"{gatenet.spice_name(net)}_root" for net in gatenet.gated_clocks(netlist)}
    subckt = gatenet.to_spice(netlist, library, set(active), ties, roots).splitlines()
    subckt[-1:-1] = wire_loads(netlist, active)
    subckt_path = folder / "odilc_ctrl_active.spice"
    subckt_path.write_text("\n".join(subckt) + "\n")

    text, measures = deck(netlist, values, ports, levels, active, groups, subckt_path, header, vdd, roots=roots,
                          **options)
    deck_path = folder / "logic_power.sp"
    deck_path.write_text(text)
    log, cpu_s = run_limited(deck_path, folder)

    def current(source):
        found = re.findall(rf"^{source}_current_a = ([-+0-9.eE]+)\s*$", log, flags=re.MULTILINE)
        if len(found) != 1:
            raise RuntimeError(f"the deck printed the current of {source} {len(found)} times")
        return -float(found[0])

    quiet_mw = sum(count * current(f"v{name}") for name, count in measures) * vdd * 1e3
    active_mw = current("vlogic") * vdd * 1e3
    return {"logic_power_mw": active_mw + quiet_mw, "logic_active_mw": active_mw, "logic_quiet_mw": quiet_mw,
            "logic_active_cells": len(active), "logic_quiet_flops": len(quiet)}, cpu_s


def logic_power(folder, header, vdd=VDD, netlist_path=None):
    """Figures of the gate netlist preset to lock; folder is the caller's own."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if netlist_path is None:
        netlist_path = synthesize(folder / "synth")
    netlist = gatenet.read(netlist_path)
    values, ports, levels, toggles = lock_state(folder, netlist_path, netlist)
    return simulate(folder, netlist, values, ports, levels, toggles, header, vdd)[0]


def asleep_power(folder, header, vdd, netlist_path=None):
    """Figures of the gate netlist preset in SLEEP, over one whole dither period; folder is the caller's own."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(header).is_file():
        raise RuntimeError(f"no model header {header}")
    if netlist_path is None:
        netlist_path = synthesize(folder / "synth")
    netlist = gatenet.read(netlist_path)
    values, ports, search, levels, toggles = asleep_state(folder, netlist_path, netlist, vdd)

    # every input at its level in SLEEP: standby high, div8 high, the register port on STATUS
    held = {"rst_n": "1", "standby": "1", "div8": "1", "above": ports["above"], "below": ports["below"]}
    held.update({f"cfg_addr[{i}]": str(gatenet.STATUS_ADDRESS >> i & 1) for i in range(4)})
    figures, cpu_s = simulate(folder, netlist, values, ports, levels, toggles, header, vdd, held=held,
                              cycles=ASLEEP_WINDOW_CYCLES)
    return {"power_w": figures["logic_power_mw"] * 1e-3, "active_w": figures["logic_active_mw"] * 1e-3,
            "quiet_w": figures["logic_quiet_mw"] * 1e-3, "cpu_s": cpu_s,
            "active_cells": figures["logic_active_cells"], "quiet_flops": figures["logic_quiet_flops"],
            "window_cycles": ASLEEP_WINDOW_CYCLES, "search_cycles": search,
            "hold_sixteenths": register_value(values, "precharge"), "dac_code": int(ports["dac"], 2)}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    arguments = [word for word in sys.argv[1:] if word != "--asleep"]
    netlist = Path(arguments[0]).resolve() if arguments else None
    header, vdd = os.environ["SIGNOFF_HEADER"], float(os.environ.get("SIGNOFF_VDD", VDD))
    if "--asleep" in sys.argv[1:]:
        figures = asleep_power(folder / "asleep", header, vdd, netlist)
        for name, value in figures.items():
            print(f"asleep_{name} = {value:.6g}")
    else:
        figures = logic_power(folder, header, vdd, netlist)
        for name, value in figures.items():
            print(f"{name} = {value:.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
