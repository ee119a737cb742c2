// Counts div8 rising edges over a window of 2^window_log2 clk cycles, after settle cycles
module odilc_count (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        rise,
    input  logic        start,
    input  logic [11:0] settle,
    input  logic [4:0]  window_log2,
    output logic        busy,
    output logic        counting,
    output logic        done,
    output logic [17:0] timer,
    output logic [16:0] count
);
    logic [16:0] tally;
    logic [16:0] next_tally;

    always_comb begin
        next_tally = tally;
        if (rise && tally != '1)
            next_tally = tally + 17'd1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy     <= 1'b0;
            counting <= 1'b0;
            done     <= 1'b0;
            timer    <= '0;
            tally    <= '0;
            count    <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                busy     <= 1'b1;
                counting <= 1'b0;
                timer    <= {6'd0, settle};
            end else if (busy && !counting) begin
                if (timer == '0) begin
                    counting <= 1'b1;
                    timer    <= (18'd1 << window_log2) - 18'd1;
                    tally    <= '0;
                end else begin
                    timer <= timer - 18'd1;
                end
            end else if (busy) begin
                tally <= next_tally;
                if (timer == '0) begin
                    busy     <= 1'b0;
                    counting <= 1'b0;
                    done     <= 1'b1;
                    count    <= next_tally;
                end else begin
                    timer <= timer - 18'd1;
                end
            end
        end
    end
endmodule
