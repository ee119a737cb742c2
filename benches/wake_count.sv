// Logic clock edges from the wake request (standby falling) to the oscillator's enable, the DAC's
// release and the divider's release, with the WAKE register at its reset value
`timescale 1ns / 1ps
module wake_count;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic div8 = 1'b0;
    logic standby = 1'b1;
    logic [15:0] cfg_rdata, band;
    logic [3:0]  pump;
    logic [5:0]  dac;
    logic park, hold, pump_en, osc_en, bias_en, cmp_en, div_rst_req;
    logic lock, ref_lost, cal_done, cal_fail;
    integer edges = 0;
    integer osc_edge = -1;
    integer park_edge = -1;
    integer divider_edge = -1;

    odilc_ctrl dut (
        .clk(clk), .rst_n(rst_n), .div8(div8), .above(1'b0), .below(1'b0), .standby(standby),
        .cfg_addr(4'd0), .cfg_wdata(16'd0), .cfg_we(1'b0), .cfg_rdata(cfg_rdata),
        .band(band), .pump(pump), .dac(dac), .park(park), .hold(hold), .pump_en(pump_en),
        .osc_en(osc_en), .bias_en(bias_en), .cmp_en(cmp_en), .div_rst_req(div_rst_req),
        .lock(lock), .ref_lost(ref_lost), .cal_done(cal_done), .cal_fail(cal_fail)
    );

    // 75 MHz logic clock; div8 keeps running so that the reference monitor stays quiet
    always #6.667 clk = !clk;
    always #26.667 div8 = !div8;

    // edges counted from the request, each output read just after its edge
    always @(posedge clk) begin
        if (!standby && rst_n) begin
            edges = edges + 1;
            #0.1;
            if (osc_edge < 0 && osc_en)
                osc_edge = edges;
            if (park_edge < 0 && !park)
                park_edge = edges;
            if (divider_edge < 0 && !div_rst_req)
                divider_edge = edges;
        end
    end

    initial begin
        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        repeat (4) @(posedge clk);

        // asleep as after a precharge; the standby request is already synchronized
        #1 force dut.state = dut.SLEEP;
        @(posedge clk);
        #1 release dut.state;
        repeat (3) @(posedge clk);
        if (dut.state != dut.SLEEP || osc_en || !park || !div_rst_req) begin
            $display("error: the logic did not sleep");
            $finish;
        end

        // the request falls just after an edge, the latest that the synchronizer can take it
        #0.01 standby = 1'b0;
        repeat (600) @(posedge clk);
        if (osc_edge < 0 || park_edge < 0 || divider_edge < 0) begin
            $display("error: the logic did not wake within 600 cycles");
            $finish;
        end
        $display("wake_cycles_reset = %0d", dut.wake_cycles);
        $display("osc_en_cycles = %0d", osc_edge);
        $display("dac_release_cycles = %0d", park_edge);
        $display("divider_release_cycles = %0d", divider_edge);
        $finish;
    end
endmodule
