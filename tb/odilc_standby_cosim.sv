// odilc_ctrl inside an ngspice run (d_cosim), started in a chosen state with its codes preset.
//
// The bench cannot afford the 4 ms calibration on transistors, so after reset the wrapper forces
// the state, the band, pump and precharge codes (and the lock check's DAC ramp, at the precharge)
// and the standby synchronizer, and releases them once the synchronizer's own value agrees. Each
// forced variable keeps its value until the sequencer next assigns it, so the RTL then runs on
// unchanged from that state. With OWN_CLOCK set, the logic runs on a 75 MHz clock of its own and
// the clk pin is ignored.
`timescale 1ns / 1ps
module odilc_standby_cosim #(
    parameter bit START_ASLEEP = 1'b0,
    parameter int BAND        = 8,
    parameter int PUMP        = 7,
    parameter int PRECHARGE   = 512,
    parameter bit OWN_CLOCK   = 1'b0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        div8,
    input  logic        above,
    input  logic        below,
    input  logic        standby,
    output logic [15:0] band,
    output logic [3:0]  pump,
    output logic [5:0]  dac,
    output logic        park,
    output logic        hold,
    output logic        pump_en,
    output logic        osc_en,
    output logic        bias_en,
    output logic        cmp_en,
    output logic        div_rst_req,
    output logic [3:0]  state
);
    logic [15:0] cfg_rdata;
    logic lock, ref_lost, cal_done, cal_fail;
    logic own_clock = 1'b0;
    logic clock;

    if (OWN_CLOCK) begin : own
        always #6.667 own_clock = !own_clock;
    end
    assign clock = OWN_CLOCK ? own_clock : clk;

    odilc_ctrl dut (
        .clk(clock), .rst_n(rst_n), .div8(div8), .above(above), .below(below), .standby(standby),
        .cfg_addr(4'd0), .cfg_wdata(16'd0), .cfg_we(1'b0), .cfg_rdata(cfg_rdata),
        .band(band), .pump(pump), .dac(dac), .park(park), .hold(hold), .pump_en(pump_en),
        .osc_en(osc_en), .bias_en(bias_en), .cmp_en(cmp_en), .div_rst_req(div_rst_req),
        .lock(lock), .ref_lost(ref_lost), .cal_done(cal_done), .cal_fail(cal_fail)
    );

    assign state = dut.state;

    // preset from time zero, through the reset, until the standby synchronizer holds the pin's level
    initial begin
        if (START_ASLEEP)
            force dut.state = dut.SLEEP;
        else
            force dut.state = dut.LOCKED;
        force dut.step = 3'd1;
        force dut.band_code = 5'(BAND);
        force dut.pump_code = 4'(PUMP);
        force dut.precharge = 10'(PRECHARGE);
        force dut.ramp = 10'(PRECHARGE);
        force dut.done_q = 1'b1;
        wait (rst_n === 1'b1);
        repeat (3) @(posedge clock);
        while (dut.standby_sync !== standby)
            @(posedge clock);
        @(negedge clock);
        release dut.state;
        release dut.step;
        release dut.band_code;
        release dut.pump_code;
        release dut.precharge;
        release dut.ramp;
        release dut.done_q;
        $display("cosim: preset released at %0.3f ns, state %0d, band %0d, pump %0d, precharge %0d",
                 $realtime, dut.state, dut.band_code, dut.pump_code, dut.precharge);
    end

    always @(dut.state)
        $display("cosim: state %0d at %0.3f ns, precharge %0d, dac %0d", dut.state, $realtime, dut.precharge, dac);
endmodule
