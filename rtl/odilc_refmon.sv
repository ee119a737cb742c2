// Reference-loss monitor, clocked by div8
//
// clk_flag toggles every eight clk cycles, so it changes about every second div8 cycle and
// never aliases to a constant at any oscillator frequency. No change for eight div8 cycles
// means the reference has stopped.
module odilc_refmon (
    input  logic div8,
    input  logic rst_n,
    input  logic clk_flag,
    input  logic clear,
    output logic stopped,
    output logic ref_lost
);
    logic flag_sync;
    logic flag_last;
    logic clear_sync;
    logic [3:0] idle;

    odilc_sync sync_flag (.clk(div8), .rst_n(rst_n), .in(clk_flag), .out(flag_sync));
    odilc_sync sync_clear (.clk(div8), .rst_n(rst_n), .in(clear), .out(clear_sync));

    always_ff @(posedge div8 or negedge rst_n) begin
        if (!rst_n) begin
            flag_last <= 1'b0;
            idle      <= '0;
            stopped   <= 1'b0;
            ref_lost  <= 1'b0;
        end else begin
            flag_last <= flag_sync;
            if (flag_sync != flag_last)
                idle <= '0;
            else if (idle != 4'd8)
                idle <= idle + 4'd1;

            stopped <= (idle == 4'd8);
            if (idle == 4'd8)
                ref_lost <= 1'b1;
            else if (clear_sync)
                ref_lost <= 1'b0;
        end
    end
endmodule
