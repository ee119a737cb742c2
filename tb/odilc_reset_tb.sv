// Reset test: every output bit of odilc_ctrl must be known after reset
`timescale 1ns / 1ps
module odilc_reset_tb;
    logic clk = 1'b0;
    logic rst_n;
    logic div8 = 1'b0;
    logic above = 1'b0;
    logic below = 1'b0;
    logic standby = 1'b0;
    logic [3:0]  cfg_addr = '0;
    logic [15:0] cfg_wdata = '0;
    logic        cfg_we = 1'b0;
    logic [15:0] cfg_rdata, band;
    logic [3:0]  pump;
    logic [5:0]  dac;
    logic park, hold, pump_en, osc_en, bias_en, cmp_en, div_rst_req;
    logic lock, ref_lost, cal_done, cal_fail;
    logic run_clk = 1'b0;
    logic run_div8 = 1'b0;
    integer unknown = 0;
    integer checks = 0;

    odilc_ctrl #(.SEARCH_LOG2(6), .TRIM_LOG2(8), .LOCK_LOG2(6), .SETTLE_CYCLES(8)) dut (
        .clk(clk), .rst_n(rst_n), .div8(div8), .above(above), .below(below), .standby(standby),
        .cfg_addr(cfg_addr), .cfg_wdata(cfg_wdata), .cfg_we(cfg_we), .cfg_rdata(cfg_rdata),
        .band(band), .pump(pump), .dac(dac), .park(park), .hold(hold), .pump_en(pump_en),
        .osc_en(osc_en), .bias_en(bias_en), .cmp_en(cmp_en), .div_rst_req(div_rst_req),
        .lock(lock), .ref_lost(ref_lost), .cal_done(cal_done), .cal_fail(cal_fail)
    );

    always #6.667 if (run_clk) clk = !clk;
    always #26.667 if (run_div8) div8 = !div8;

    wire [52:0] outputs = {cfg_rdata, band, pump, dac, park, hold, pump_en, osc_en, bias_en, cmp_en,
                           div_rst_req, lock, ref_lost, cal_done, cal_fail};

    task automatic check(input string when);
        integer bits;
        bits = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                bits++;
        checks++;
        unknown += bits;
        if (bits != 0)
            $display("reset: %0d unknown output bits %s: %b", bits, when, outputs);
    endtask

    // every register address, so that the read mux is covered too
    task automatic check_all(input string when);
        for (int address = 0; address < 16; address++) begin
            cfg_addr = address[3:0];
            #1 check(when);
        end
        cfg_addr = '0;
    endtask

    initial begin
        // no clock and no div8: reset alone must set every output
        rst_n = 1'b1;
        #5 rst_n = 1'b0;
        #20 check_all("in reset with no clock");
        rst_n = 1'b1;
        #200 check_all("after reset with no clock");

        // div8 running with no clock
        run_div8 = 1'b1;
        #2000 check_all("with div8 and no clock");

        // clock and div8 running, reset asserted and released at a few points
        run_clk = 1'b1;
        repeat (3) begin
            #3000 check_all("running");
            rst_n = 1'b0;
            #40 check_all("in reset while running");
            rst_n = 1'b1;
            #40 check_all("after reset while running");
        end

        // clock stops while div8 runs
        run_clk = 1'b0;
        #2000 check_all("with the clock stopped");

        $display("reset_checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end
endmodule
