// Restoring divider, one quotient bit a cycle
module odilc_divide (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [23:0] dividend,
    input  logic [16:0] divisor,
    output logic        busy,
    output logic        done,
    output logic [23:0] quotient
);
    logic [41:0] work;
    logic [41:0] shifted;
    logic [4:0]  steps;

    assign quotient = work[23:0];

    always_comb begin
        shifted = work << 1;
        if (shifted[41:24] >= {1'b0, divisor}) begin
            shifted[41:24] = shifted[41:24] - {1'b0, divisor};
            shifted[0]     = 1'b1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            work  <= '0;
            steps <= '0;
            busy  <= 1'b0;
            done  <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                work  <= {18'd0, dividend};
                steps <= 5'd24;
                busy  <= 1'b1;
            end else if (busy) begin
                work  <= shifted;
                steps <= steps - 5'd1;
                if (steps == 5'd1) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end
endmodule
