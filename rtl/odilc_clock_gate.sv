// Latch-based clock gate: the kit's integrated cell in synthesis, its behaviour elsewhere
module odilc_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic clk_gated
);
`ifdef ODILC_KIT_CELLS
    sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clk), .GATE(enable), .GCLK(clk_gated));
`else
    logic enable_latched;

    // transparent while clk is low, so the enable may settle anywhere in the cycle
    always_latch
        if (!clk)
            enable_latched <= enable;

    assign clk_gated = clk && enable_latched;
`endif
endmodule
