// Harness for the cocotb bench: clock and div8 sources, and the window comparator, all set by the plant
`timescale 1ns / 1fs
module odilc_tb #(
    parameter int SEARCH_LOG2   = 12,
    parameter int TRIM_LOG2     = 17,
    parameter int LOCK_LOG2     = 14,
    parameter int SETTLE_CYCLES = 3072
);
    // set by the plant model
    logic        rst_n = 1'b1;
    logic        standby = 1'b0;
    logic [3:0]  cfg_addr = '0;
    logic [15:0] cfg_wdata = '0;
    logic        cfg_we = 1'b0;
    logic [63:0] clk_half_fs = '0;
    logic [63:0] div8_half_fs = '0;
    logic signed [31:0] vctrl_uv = '0;
    logic signed [31:0] dac_out_uv = '0;
    logic signed [31:0] above_uv = 32'sd14000;
    logic signed [31:0] below_uv = 32'sd14000;
    logic [4:0]  reset_state = 5'd31;

    logic clk = 1'b0;
    logic div8 = 1'b0;
    logic above, below;
    logic [15:0] cfg_rdata, band;
    logic [3:0]  pump;
    logic [5:0]  dac;
    logic park, hold, pump_en, osc_en, bias_en, cmp_en, div_rst_req;
    logic lock, ref_lost, cal_done, cal_fail;

    // reset injected when the sequencer reaches reset_state, held until reset_state is cleared
    logic injected = 1'b0;
    wire  dut_rst_n = rst_n && !injected;

    odilc_ctrl #(
        .SEARCH_LOG2(SEARCH_LOG2), .TRIM_LOG2(TRIM_LOG2), .LOCK_LOG2(LOCK_LOG2),
        .SETTLE_CYCLES(SETTLE_CYCLES)
    ) dut (
        .clk(clk), .rst_n(dut_rst_n), .div8(div8), .above(above), .below(below), .standby(standby),
        .cfg_addr(cfg_addr), .cfg_wdata(cfg_wdata), .cfg_we(cfg_we), .cfg_rdata(cfg_rdata),
        .band(band), .pump(pump), .dac(dac), .park(park), .hold(hold), .pump_en(pump_en),
        .osc_en(osc_en), .bias_en(bias_en), .cmp_en(cmp_en), .div_rst_req(div_rst_req),
        .lock(lock), .ref_lost(ref_lost), .cal_done(cal_done), .cal_fail(cal_fail)
    );

    // sources; a half period of zero stops them
    always begin
        if (clk_half_fs == 0)
            @(clk_half_fs);
        else
            #(clk_half_fs * 1e-6) clk = !clk;
    end

    always begin
        if (div8_half_fs == 0)
            @(div8_half_fs);
        else
            #(div8_half_fs * 1e-6) div8 = !div8;
    end

    // window comparator on the DAC's filtered output, both set by the plant every step
    assign above = cmp_en && vctrl_uv > dac_out_uv + above_uv;
    assign below = cmp_en && vctrl_uv < dac_out_uv - below_uv;

    // cycle, park and DAC sums, so the plant sees the average of a dithered DAC
    logic [63:0] cycles = '0;
    logic [63:0] park_cycles = '0;
    logic [63:0] dac_sum = '0;

    always @(posedge clk) begin
        cycles  <= cycles + 1;
        dac_sum <= dac_sum + dac;
        if (park)
            park_cycles <= park_cycles + 1;
    end

    always @(posedge clk) begin
        if (!injected && reset_state != 5'd31 && {1'b0, dut.state} == reset_state)
            injected <= 1'b1;
        else if (injected && reset_state == 5'd31)
            injected <= 1'b0;
    end
endmodule
