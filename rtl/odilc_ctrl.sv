// odilc control logic at 75 MHz (clk, the reference halved by refbuf).
//
// A cold start parks vctrl on the DAC, picks the band by a binary search on div8 counts, trims
// the pump code from counts at two DAC codes 8 apart, and closes the loop. Lock is judged on
// counts over 2^LOCK_LOG2 cycles and on the window comparator, against a DAC that glides between
// the window's two codes. Before standby the loop stays locked while the comparator finds both
// of its edges against the DAC's filtered output, and vctrl then sleeps parked on the dithered
// DAC at the edges' mean, so a wake skips both calibrations. div8 is sampled and counted on clk;
// only the reference-loss monitor runs on it. In SLEEP the sequencer, the counter and the divider
// sit behind a clock gate, and only the dither, the register port and the monitors stay clocked.
module odilc_ctrl #(
    parameter int SEARCH_LOG2   = 12,
    parameter int TRIM_LOG2     = 17,
    parameter int LOCK_LOG2     = 14,
    parameter int SETTLE_CYCLES = 3072
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        div8,
    input  logic        above,
    input  logic        below,
    input  logic        standby,

    input  logic [3:0]  cfg_addr,
    input  logic [15:0] cfg_wdata,
    input  logic        cfg_we,
    output logic [15:0] cfg_rdata,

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
    output logic        lock,
    output logic        ref_lost,
    output logic        cal_done,
    output logic        cal_fail
);
    typedef enum logic [3:0] {
        IDLE    = 4'd0,
        START   = 4'd1,
        SEARCH  = 4'd2,
        PREDICT = 4'd3,
        TRIM    = 4'd4,
        SOLVE   = 4'd5,
        CLOSE   = 4'd6,
        ACQUIRE = 4'd7,
        LOCKED  = 4'd8,
        FAIL    = 4'd9,
        COARSE  = 4'd10,
        FINE    = 4'd11,
        SLEEP   = 4'd12,
        WAKE    = 4'd13,
        REST    = 4'd14,
        CENTRE  = 4'd15
    } state_t;

    // register map
    localparam logic [3:0] REG_CONTROL   = 4'd0;
    localparam logic [3:0] REG_BAND      = 4'd1;
    localparam logic [3:0] REG_PUMP      = 4'd2;
    localparam logic [3:0] REG_DAC       = 4'd3;
    localparam logic [3:0] REG_STATUS    = 4'd4;
    localparam logic [3:0] REG_COUNT     = 4'd5;
    localparam logic [3:0] REG_KVCO      = 4'd6;
    localparam logic [3:0] REG_PREDICT   = 4'd7;
    localparam logic [3:0] REG_KCONST    = 4'd8;
    localparam logic [3:0] REG_LOCK_LOW  = 4'd9;
    localparam logic [3:0] REG_LOCK_HIGH = 4'd10;
    localparam logic [3:0] REG_WINDOW    = 4'd11;
    localparam logic [3:0] REG_SPAN      = 4'd12;
    localparam logic [3:0] REG_WAKE      = 4'd13;

    localparam logic [5:0]  PARK_CODE    = 6'd32;
    // ACQUIRE gives up after this many lock windows without lock (three good ones in a row
    // lock it, and the loop settles within a few us of a 218 us window), or after two windows
    // in a row with vctrl outside the window, and searches the bands again; a second failure
    // before lock is FAIL.
    localparam logic [3:0]  ACQUIRE_WINDOWS = 4'd12;
    localparam logic [11:0] SETTLE       = 12'(SETTLE_CYCLES);
    localparam logic [11:0] BAND_SETTLE  = 12'd64;
    localparam logic [16:0] SEARCH_TARGET = 17'd1 << (SEARCH_LOG2 - 2);
    localparam logic [16:0] TRIM_TARGET   = 17'd1 << (TRIM_LOG2 - 2);
    localparam logic [16:0] LOCK_TARGET   = 17'd1 << (LOCK_LOG2 - 2);

    // The comparator sees the DAC through its own 1 us filter, so every precharge step waits
    // for that filter to settle before the sample: 768 cycles after a coarse step of up to
    // 32 codes, 512 after a step of at most two codes.
    localparam logic [11:0] COARSE_WAIT  = 12'd768;
    localparam logic [11:0] EDGE_WAIT    = 12'd512;
    localparam logic [8:0]  TOP_EIGHTH   = 9'd504;
    localparam logic [9:0]  TOP_SIXTEENTH = 10'd1008;

    state_t state;
    logic [2:0]  step;
    logic [11:0] wait_timer;

    // clk behind the standby gate
    logic clk_gated;

    // inputs
    logic div8_sync, div8_last, rise;
    logic above_sync, below_sync, standby_sync;

    odilc_sync sync_div8 (.clk(clk), .rst_n(rst_n), .in(div8), .out(div8_sync));
    odilc_sync sync_above (.clk(clk), .rst_n(rst_n), .in(above), .out(above_sync));
    odilc_sync sync_below (.clk(clk), .rst_n(rst_n), .in(below), .out(below_sync));
    odilc_sync sync_standby (.clk(clk), .rst_n(rst_n), .in(standby), .out(standby_sync));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            div8_last <= 1'b0;
        else
            div8_last <= div8_sync;
    end
    assign rise = div8_sync && !div8_last;

    // reference-loss monitor
    logic [3:0] flag_count;
    logic stopped, stopped_sync, stopped_last, ref_lost_sync, ref_clear;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            flag_count <= '0;
        else
            flag_count <= flag_count + 4'd1;
    end

    odilc_refmon monitor (
        .div8(div8), .rst_n(rst_n), .clk_flag(flag_count[3]), .clear(ref_clear),
        .stopped(stopped), .ref_lost(ref_lost)
    );
    odilc_sync sync_stopped (.clk(clk), .rst_n(rst_n), .in(stopped), .out(stopped_sync));
    odilc_sync sync_lost (.clk(clk), .rst_n(rst_n), .in(ref_lost), .out(ref_lost_sync));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            stopped_last <= 1'b0;
        else
            stopped_last <= stopped_sync;
    end

    // registers
    logic        enable, standby_bit, recalibrate, band_override, pump_override;
    logic [4:0]  band_set;
    logic [3:0]  pump_set;
    logic [15:0] kconst;
    logic [8:0]  lock_low, lock_high;
    logic [5:0]  window_low, window_high;
    logic [7:0]  span;
    logic [7:0]  wake_cycles;
    logic        lost, clear_lost;

    // calibration results
    logic [4:0]  band_code;
    logic [3:0]  pump_code;
    logic [9:0]  precharge;
    logic signed [11:0] predicted;
    logic [16:0] last_count;
    logic [16:0] kvco_diff;
    logic        lock_q, done_q, fail_q;

    // counter and divider
    logic        count_start, count_busy, count_counting, count_done;
    logic [11:0] count_settle;
    logic [4:0]  count_log2;
    logic [17:0] count_timer;
    logic [16:0] count;

    odilc_count counter (
        .clk(clk_gated), .rst_n(rst_n), .rise(rise), .start(count_start), .settle(count_settle),
        .window_log2(count_log2), .busy(count_busy), .counting(count_counting), .done(count_done),
        .timer(count_timer), .count(count)
    );

    // A start aborts the count in progress, but a done that the counter registered on the
    // same edge as the start belongs to the aborted count: a restart whose first count_start
    // met the lock window's last edge took that window's count as its first probe. The
    // sequencer takes only a done that comes after its own start.
    logic count_ready;
    assign count_ready = count_done && !count_start;

    // The gain trim's pump code at either end of its range: the loop's gain is then outside
    // what the code can set, and the bandwidth follows the oscillator's gain. A status bit.
    logic pump_end;
    assign pump_end = done_q && (pump_code == 4'd0 || pump_code == 4'd15);

    logic        div_start, div_busy, div_done;
    logic [23:0] div_dividend, div_quotient;
    logic [16:0] div_divisor;

    odilc_divide divider (
        .clk(clk_gated), .rst_n(rst_n), .start(div_start), .dividend(div_dividend),
        .divisor(div_divisor), .busy(div_busy), .done(div_done), .quotient(div_quotient)
    );

    // band search
    logic signed [10:0] search_low, search_high;
    logic [9:0]  search_mid;
    logic [9:0]  best_index;
    logic [16:0] best_error, best_count;
    logic        best_valid;
    logic [16:0] count_error;
    logic        count_over;
    logic signed [10:0] next_low, next_high;

    assign count_over  = count > SEARCH_TARGET;
    assign count_error = count_over ? count - SEARCH_TARGET : SEARCH_TARGET - count;
    assign next_low    = count_over ? $signed({1'b0, search_mid}) + 11'sd1 : search_low;
    assign next_high   = count_over ? search_high : $signed({1'b0, search_mid}) - 11'sd1;

    // band step from the counts at two adjacent codes
    logic [16:0] above_count, above_prev, below_count, below_prev;
    logic [1:0]  above_seen, below_seen;

    // gain trim
    logic [5:0]  trim_code;
    logic [16:0] trim_count;
    logic [27:0] product;
    logic [27:0] pump_error, pump_best_error;
    logic [3:0]  pump_index;
    logic        pump_busy;
    logic [16:0] trim_difference;

    assign pump_error = product > {12'd0, kconst} ? product - {12'd0, kconst} : {12'd0, kconst} - product;

    // precharge: coarse code under the upper edge, then both edges in eighths
    logic [5:0]  sar_code;
    logic [2:0]  sar_bit;
    logic [5:0]  sar_trial;
    logic [2:0]  edge_step;
    logic [8:0]  edge_upper;
    logic [4:0]  edge_span;
    logic [4:0]  edge_increment;
    logic [9:0]  edge_sum;
    logic [8:0]  edge_trial;
    logic [4:0]  span_next;
    logic [10:0] centre_sum;

    assign sar_trial      = sar_code | (6'd1 << sar_bit);
    assign edge_increment = edge_step < 3'd3 ? 5'd4 >> edge_step : 5'd16 >> (edge_step - 3'd3);
    assign edge_sum       = {1'b0, edge_upper} + (edge_step < 3'd3 ? 10'd0 : {5'd0, edge_span})
                            + {5'd0, edge_increment};
    assign edge_trial     = edge_sum > {1'b0, TOP_EIGHTH} ? TOP_EIGHTH : edge_sum[8:0];
    assign span_next      = edge_step >= 3'd3 && !below_sync ? 5'(edge_trial - edge_upper) : edge_span;
    assign centre_sum     = {1'b0, edge_upper, 1'b0} + {6'd0, span_next} + 11'd1;

    // lock windows
    logic [1:0]  good_windows;
    logic [3:0]  acquire_windows;
    logic        outside_last, retried;
    logic        vctrl_out;
    logic [16:0] lock_error;
    logic        window_half;
    logic        half_end;

    assign lock_error  = count > LOCK_TARGET ? count - LOCK_TARGET : LOCK_TARGET - count;
    assign window_half = count_timer[LOCK_LOG2 - 1];
    assign half_end    = count_counting && count_timer[LOCK_LOG2 - 2:0] == '0;

    // DAC dither in sixteenths of a code over two 8-cycle periods. Position 16k + 2m + odd puts
    // code k + 1 on the first m cycles of each period, and on one more cycle of the first period
    // when odd. The upper code runs as one block a period, because the DAC's glitch offset was
    // measured with that waveform.
    logic [9:0]  dither_value;
    logic [3:0]  dither_phase;
    logic [3:0]  dither_high;
    logic [5:0]  dither_code;

    assign dither_high = {1'b0, dither_value[3:1]} + {3'd0, dither_value[0] && !dither_phase[3]};
    assign dither_code = dither_value[9:4] + {5'd0, {1'b0, dither_phase[2:0]} < dither_high};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            dither_phase <= '0;
        else
            dither_phase <= dither_phase + 4'd1;
    end

    // requests
    logic standby_req, stop_event;
    logic calibrating, closed_loop, precharging;

    assign standby_req = standby_sync || standby_bit;
    assign stop_event  = stopped_sync && !stopped_last;
    assign calibrating = state == START || state == SEARCH || state == PREDICT || state == TRIM
                         || state == SOLVE || state == CLOSE || state == FAIL;
    assign closed_loop = state == ACQUIRE || state == LOCKED;
    assign precharging = state == COARSE || state == FINE || state == CENTRE;

    // Standby clock gate. In SLEEP the sequencer, the ramp, the counter and the divider hold
    // still, so their clock stops once the lock window that ran into SLEEP has been counted out.
    // The enable also opens on every condition under which the sequencer leaves SLEEP or writes
    // a register there, so it sees the same edges as before and a wake costs no cycle. Every
    // term is a clk flip-flop, and the gate's latch holds the enable through the high phase.
    logic clock_on;

    assign clock_on = state != SLEEP || !standby_req || !enable || recalibrate || stop_event
                      || clear_lost || count_busy || count_done;

    odilc_clock_gate standby_gate (.clk(clk), .enable(clock_on), .clk_gated(clk_gated));

    // Lock check glide. A DAC step of 27 codes under the comparator puts about 79 fC on vctrl
    // through the comparator's input pair, so in ACQUIRE and LOCKED the DAC moves a sixteenth of
    // a code every 2^(LOCK_LOG2 - 10) cycles, on the dither period's boundary, and a half is
    // checked only after the ramp has sat on its code for 2^(LOCK_LOG2 - 4) cycles. Outside the
    // closed loop the ramp follows the DAC's own position, so the loop starts without a step.
    localparam int RAMP_LOG2 = LOCK_LOG2 > 14 ? 4 : LOCK_LOG2 > 10 ? LOCK_LOG2 - 10 : 0;
    localparam int HELD_LOG2 = LOCK_LOG2 - 4;
    localparam logic [3:0] RAMP_MASK = 4'((1 << RAMP_LOG2) - 1);

    logic [9:0]  ramp, ramp_target;
    logic        ramp_tick, ramp_settled, upper_half;
    logic [HELD_LOG2:0] ramp_held;

    // the second half of a count started in this state; the gap between windows aims low
    assign upper_half   = step != 3'd0 && !count_start && count_counting && !window_half;
    assign ramp_target  = {upper_half ? window_high : window_low, 4'd0};
    assign ramp_tick    = (dither_phase & RAMP_MASK) == RAMP_MASK;
    assign ramp_settled = ramp_held[HELD_LOG2];

    always_ff @(posedge clk_gated or negedge rst_n) begin
        if (!rst_n) begin
            ramp      <= {PARK_CODE, 4'd0};
            ramp_held <= '0;
        end else begin
            if (!closed_loop)
                ramp <= state == COARSE ? {sar_trial, 4'd0} : dither_value;
            else if (ramp_tick && ramp != ramp_target)
                ramp <= ramp < ramp_target ? ramp + 10'd1 : ramp - 10'd1;

            if (!closed_loop || ramp != ramp_target)
                ramp_held <= '0;
            else if (!ramp_settled)
                ramp_held <= ramp_held + 1'b1;
        end
    end

    // search bookkeeping
    logic        take;
    logic signed [11:0] mid_next;

    assign take     = !best_valid || count_error < best_error;
    assign mid_next = ($signed({next_low[10], next_low}) + $signed({next_high[10], next_high})) >>> 1;

    // lock position in eighths of a DAC code, from the search and from the trim
    logic signed [11:0] predict_position, lock_position, trim_low;
    logic [16:0] trim_error;
    logic [16:0] band_step;

    assign trim_error = trim_count > TRIM_TARGET ? trim_count - TRIM_TARGET : TRIM_TARGET - trim_count;

    always_comb begin
        if (above_seen != 2'd0 && below_seen != 2'd0)
            band_step = above_count - below_count;
        else if (above_seen >= 2'd2)
            band_step = above_prev - above_count;
        else
            band_step = below_count - below_prev;
    end

    always_comb begin
        if (div_quotient[23:11] != '0)
            predict_position = best_count > SEARCH_TARGET ? 12'sd2047 : -12'sd2048;
        else if (best_count > SEARCH_TARGET)
            predict_position = 12'sd256 + $signed({1'b0, div_quotient[10:0]});
        else
            predict_position = 12'sd256 - $signed({1'b0, div_quotient[10:0]});

        trim_low = ((predict_position + 12'sd4) >>> 3) - 12'sd4;
        if (trim_low < 12'sd0)
            trim_low = 12'sd0;
        if (trim_low > 12'sd55)
            trim_low = 12'sd55;

        if (div_quotient[23:11] != '0)
            lock_position = trim_count > TRIM_TARGET ? 12'sd2047 : -12'sd2048;
        else if (trim_count > TRIM_TARGET)
            lock_position = $signed({3'd0, trim_code, 3'd0}) + $signed({1'b0, div_quotient[10:0]});
        else
            lock_position = $signed({3'd0, trim_code, 3'd0}) - $signed({1'b0, div_quotient[10:0]});
    end

    // sequencer
    always_ff @(posedge clk_gated or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            step         <= '0;
            wait_timer   <= '0;
            band_code    <= 5'd8;
            pump_code    <= 4'd7;
            precharge    <= 10'd512;
            predicted    <= 12'sd256;
            last_count   <= '0;
            kvco_diff    <= '0;
            lock_q       <= 1'b0;
            done_q       <= 1'b0;
            fail_q       <= 1'b0;
            lost         <= 1'b0;
            acquire_windows <= '0;
            outside_last <= 1'b0;
            retried      <= 1'b0;
            count_start  <= 1'b0;
            count_settle <= '0;
            count_log2   <= 5'(SEARCH_LOG2);
            div_start    <= 1'b0;
            div_dividend <= '0;
            div_divisor  <= 17'd1;
            search_low   <= '0;
            search_high  <= '0;
            search_mid   <= '0;
            best_index   <= '0;
            best_error   <= '0;
            best_count   <= '0;
            best_valid   <= 1'b0;
            above_count  <= '0;
            above_prev   <= '0;
            below_count  <= '0;
            below_prev   <= '0;
            above_seen   <= '0;
            below_seen   <= '0;
            trim_code    <= 6'd28;
            trim_count   <= '0;
            trim_difference <= '0;
            product      <= '0;
            pump_best_error <= '0;
            pump_index   <= '0;
            pump_busy    <= 1'b0;
            sar_code     <= '0;
            sar_bit      <= '0;
            edge_step    <= '0;
            edge_upper   <= '0;
            edge_span    <= '0;
            good_windows <= '0;
            vctrl_out    <= 1'b0;
        end else begin
            count_start <= 1'b0;
            div_start   <= 1'b0;
            if (clear_lost)
                lost <= 1'b0;
            if (state != ACQUIRE) begin
                acquire_windows <= '0;
                outside_last    <= 1'b0;
            end

            if (!enable) begin
                lock_q <= 1'b0;
                done_q <= 1'b0;
                fail_q <= 1'b0;
                state  <= IDLE;
            end else if (state == IDLE || recalibrate || stop_event) begin
                if (stop_event && lock_q)
                    lost <= 1'b1;
                lock_q <= 1'b0;
                done_q <= 1'b0;
                fail_q <= 1'b0;
                retried <= 1'b0;
                step   <= '0;
                state  <= START;
            end else if (standby_req && calibrating) begin
                done_q <= 1'b0;
                fail_q <= 1'b0;
                state  <= REST;
            end else if (standby_req && closed_loop) begin
                lock_q     <= 1'b0;
                sar_code   <= '0;
                sar_bit    <= 3'd5;
                wait_timer <= COARSE_WAIT;
                state      <= COARSE;
            end else if (!standby_req && precharging) begin
                step         <= '0;
                good_windows <= '0;
                state        <= ACQUIRE;
            end else begin
                case (state)
                    // park vctrl at the window centre, then search bands 0 to 16
                    START: begin
                        search_low   <= '0;
                        search_high  <= 11'sd16;
                        search_mid   <= 10'd8;
                        best_valid   <= 1'b0;
                        above_seen   <= '0;
                        below_seen   <= '0;
                        step         <= '0;
                        if (band_override) begin
                            trim_code <= 6'd28;
                            state     <= TRIM;
                        end else begin
                            count_log2   <= 5'(SEARCH_LOG2);
                            count_settle <= SETTLE;
                            count_start  <= 1'b1;
                            state        <= SEARCH;
                        end
                    end

                    // one window a probe; the nearest count wins, not the last probe
                    SEARCH: begin
                        if (count_ready) begin
                            last_count <= count;
                            if (take) begin
                                best_valid <= 1'b1;
                                best_index <= search_mid;
                                best_error <= count_error;
                                best_count <= count;
                            end
                            if (count_over) begin
                                above_prev  <= above_count;
                                above_count <= count;
                                if (above_seen != 2'd3)
                                    above_seen <= above_seen + 2'd1;
                            end else begin
                                below_prev  <= below_count;
                                below_count <= count;
                                if (below_seen != 2'd3)
                                    below_seen <= below_seen + 2'd1;
                            end
                            search_low  <= next_low;
                            search_high <= next_high;
                            if (next_low > next_high) begin
                                step  <= '0;
                                state <= PREDICT;
                            end else begin
                                search_mid   <= 10'(mid_next);
                                count_settle <= BAND_SETTLE;
                                count_start  <= 1'b1;
                            end
                        end
                    end

                    // first estimate of the lock position, to place the trim codes
                    PREDICT: begin
                        case (step)
                            3'd0: begin
                                band_code   <= best_index[4:0];
                                div_divisor <= band_step;
                                step        <= 3'd1;
                            end
                            3'd1: begin
                                if (div_divisor == '0 || div_divisor[16]) begin
                                    state <= FAIL;
                                end else begin
                                    div_dividend <= {7'd0, best_error} * {16'd0, span} + {8'd0, div_divisor[16:1]};
                                    div_start    <= 1'b1;
                                    step         <= 3'd2;
                                end
                            end
                            default: begin
                                if (div_done) begin
                                    step <= '0;
                                    if (predict_position < 12'sd0 || predict_position > 12'sd511) begin
                                        state <= FAIL;
                                    end else begin
                                        trim_code <= 6'(trim_low);
                                        state     <= TRIM;
                                    end
                                end
                            end
                        endcase
                    end

                    // counts at trim_code and trim_code + 8
                    TRIM: begin
                        case (step)
                            3'd0: begin
                                count_log2   <= 5'(TRIM_LOG2);
                                count_settle <= SETTLE;
                                count_start  <= 1'b1;
                                step         <= 3'd1;
                            end
                            3'd1: begin
                                if (count_ready) begin
                                    trim_count  <= count;
                                    last_count  <= count;
                                    count_start <= 1'b1;
                                    step        <= 3'd2;
                                end
                            end
                            default: begin
                                if (count_ready) begin
                                    last_count <= count;
                                    trim_difference   <= trim_count - count;
                                    step       <= '0;
                                    state      <= SOLVE;
                                end
                            end
                        endcase
                    end

                    // lock position from the trim counts, and the pump code nearest kconst
                    SOLVE: begin
                        case (step)
                            3'd0: begin
                                kvco_diff <= trim_difference;
                                if (trim_difference == '0 || trim_difference[16]) begin
                                    state <= FAIL;
                                end else begin
                                    div_divisor     <= trim_difference;
                                    div_dividend    <= {1'b0, trim_error, 6'd0} + {8'd0, trim_difference[16:1]};
                                    div_start       <= 1'b1;
                                    product         <= {11'd0, trim_difference} << (3 + 17 - TRIM_LOG2);
                                    pump_index      <= '0;
                                    pump_best_error <= '1;
                                    pump_busy       <= 1'b1;
                                    step            <= 3'd1;
                                end
                            end
                            3'd1: begin
                                if (pump_busy) begin
                                    if (pump_error < pump_best_error) begin
                                        pump_best_error <= pump_error;
                                        pump_code       <= pump_index;
                                    end
                                    product    <= product + ({11'd0, trim_difference} << (17 - TRIM_LOG2));
                                    pump_index <= pump_index + 4'd1;
                                    if (pump_index == 4'd15)
                                        pump_busy <= 1'b0;
                                end
                                if (div_done) begin
                                    predicted <= lock_position;
                                    step      <= 3'd2;
                                    if (lock_position < $signed({3'd0, lock_low}) || lock_position > $signed({3'd0, lock_high}))
                                        state <= FAIL;
                                end
                            end
                            default: begin
                                if (!pump_busy) begin
                                    precharge  <= predicted < 12'sd0 ? 10'd0
                                                : predicted > 12'sd504 ? 10'd1008 : {predicted[8:0], 1'b0};
                                    wait_timer <= SETTLE;
                                    step       <= '0;
                                    state      <= CLOSE;
                                end
                            end
                        endcase
                    end

                    // vctrl parked at the predicted lock position with the divider held, then released
                    CLOSE: begin
                        if (wait_timer != '0) begin
                            wait_timer <= wait_timer - 12'd1;
                        end else begin
                            done_q <= 1'b1;
                            step   <= 3'd1;
                            state  <= WAKE;
                        end
                    end

                    // lock windows: count, and vctrl against the window ends in the two halves
                    ACQUIRE, LOCKED: begin
                        if (step == 3'd0) begin
                            count_log2   <= 5'(LOCK_LOG2);
                            count_settle <= '0;
                            count_start  <= 1'b1;
                            vctrl_out    <= 1'b0;
                            step         <= 3'd1;
                        end else if (count_ready) begin
                            last_count  <= count;
                            vctrl_out   <= 1'b0;
                            count_start <= 1'b1;
                            if (state == ACQUIRE) begin
                                acquire_windows <= acquire_windows + 4'd1;
                                outside_last    <= vctrl_out;
                                if (lock_error <= 17'd1 && !vctrl_out) begin
                                    if (good_windows == 2'd2) begin
                                        good_windows <= '0;
                                        lock_q       <= 1'b1;
                                        retried      <= 1'b0;
                                        state        <= LOCKED;
                                    end else begin
                                        good_windows <= good_windows + 2'd1;
                                    end
                                end else if (acquire_windows >= ACQUIRE_WINDOWS - 4'd1 || (vctrl_out && outside_last)) begin
                                    // no lock in time: the bands again, the sticky bit kept; FAIL the second time
                                    good_windows <= '0;
                                    done_q       <= 1'b0;
                                    step         <= '0;
                                    retried      <= 1'b1;
                                    if (retried)
                                        state <= FAIL;
                                    else
                                        state <= START;
                                end else begin
                                    good_windows <= '0;
                                end
                            end else if (lock_error > 17'd4 || vctrl_out) begin
                                lock_q       <= 1'b0;
                                lost         <= 1'b1;
                                good_windows <= '0;
                                state        <= ACQUIRE;
                            end
                        end else if (half_end && ramp_settled && (window_half ? below_sync : above_sync)) begin
                            vctrl_out <= 1'b1;
                        end
                    end

                    FAIL: fail_q <= 1'b1;

                    // standby, loop still locked: last code with above set, by successive approximation
                    COARSE: begin
                        if (wait_timer != '0) begin
                            wait_timer <= wait_timer - 12'd1;
                        end else begin
                            if (above_sync)
                                sar_code <= sar_trial;
                            if (sar_bit != 3'd0) begin
                                sar_bit    <= sar_bit - 3'd1;
                                wait_timer <= COARSE_WAIT;
                            end else begin
                                edge_upper <= {above_sync ? sar_trial : sar_code, 3'd0};
                                edge_span  <= '0;
                                edge_step  <= '0;
                                wait_timer <= EDGE_WAIT;
                                state      <= FINE;
                            end
                        end
                    end

                    // upper edge in eighths (steps 0 to 2, above set), then the lower edge
                    // within 4 codes of it (steps 3 to 7, below clear)
                    FINE: begin
                        if (wait_timer != '0) begin
                            wait_timer <= wait_timer - 12'd1;
                        end else begin
                            if (edge_step < 3'd3 && above_sync)
                                edge_upper <= edge_trial;
                            edge_span  <= span_next;
                            edge_step  <= edge_step + 3'd1;
                            wait_timer <= EDGE_WAIT;
                            if (edge_step == 3'd7) begin
                                precharge <= centre_sum > {1'b0, TOP_SIXTEENTH} ? TOP_SIXTEENTH : centre_sum[9:0];
                                state     <= CENTRE;
                            end
                        end
                    end

                    // the edges' mean plus a sixteenth, held with the loop locked before parking
                    CENTRE: begin
                        if (wait_timer != '0)
                            wait_timer <= wait_timer - 12'd1;
                        else
                            state <= SLEEP;
                    end

                    SLEEP: begin
                        if (!standby_req) begin
                            wait_timer <= {4'd0, wake_cycles};
                            step       <= '0;
                            state      <= WAKE;
                        end
                    end

                    // wake: oscillator and pump on together, wake_cycles, DAC released, divider released
                    WAKE: begin
                        case (step)
                            3'd0: begin
                                if (wait_timer > 12'd1)
                                    wait_timer <= wait_timer - 12'd1;
                                else
                                    step <= 3'd1;
                            end
                            3'd1: step <= 3'd2;
                            default: begin
                                step         <= '0;
                                good_windows <= '0;
                                state        <= ACQUIRE;
                            end
                        endcase
                    end

                    REST: begin
                        if (!standby_req) begin
                            step  <= '0;
                            state <= START;
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

    // outputs
    logic [4:0] band_sel;

    always_comb begin
        if (state == SEARCH)
            band_sel = search_mid[4:0];
        else if (band_override)
            band_sel = band_set;
        else
            band_sel = band_code;
    end

    always_comb begin
        for (int i = 0; i < 16; i++)
            band[i] = i < band_sel;
    end

    // FINE's edge trial comes through adders of its own, so it takes the last mux
    always_comb begin
        if (state == FINE)
            dither_value = {edge_trial, 1'b0};
        else if (closed_loop)
            dither_value = ramp;
        else
            dither_value = precharge;
    end

    always_comb begin
        pump        = pump_override ? pump_set : pump_code;
        // C1 is never switched out, so in standby the parked DAC holds both capacitors
        hold        = 1'b0;
        bias_en     = state != IDLE;
        cmp_en      = state != IDLE;
        osc_en      = !(state == IDLE || state == SLEEP || state == REST);
        // The pump is off in standby and comes on with the oscillator at the start of WAKE, so
        // its own wake time runs inside the wait and not after the divider's release.
        pump_en     = state == CLOSE || state == WAKE || closed_loop || precharging;
        div_rst_req = state == IDLE || state == SLEEP || state == REST || state == CLOSE
                      || (state == WAKE && step != 3'd2);
        park        = !(closed_loop || precharging || (state == WAKE && step != 3'd0));
        case (state)
            TRIM:                dac = step == 3'd2 ? trim_code + 6'd8 : trim_code;
            SOLVE:               dac = trim_code + 6'd8;
            COARSE:              dac = sar_trial;
            CLOSE, FINE, CENTRE, SLEEP, WAKE, ACQUIRE, LOCKED: dac = dither_code;
            default:             dac = PARK_CODE;
        endcase
    end

    // The DAC field of the register port reads the code one clock old. The code comes from the
    // dither's adders, and a read through them as well missed setup at the slow corner in the
    // flow; the dac port itself still carries the code of this cycle.
    logic [5:0] dac_read;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            dac_read <= PARK_CODE;
        else
            dac_read <= dac;
    end

    assign lock     = lock_q && !stopped;
    assign cal_done = done_q;
    assign cal_fail = fail_q;

    // register port
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable        <= 1'b1;
            standby_bit   <= 1'b0;
            recalibrate   <= 1'b0;
            band_override <= 1'b0;
            pump_override <= 1'b0;
            band_set      <= 5'd8;
            pump_set      <= 4'd7;
            kconst        <= 16'd3456;
            lock_low      <= 9'd150;
            lock_high     <= 9'd325;
            window_low    <= 6'd17;
            window_high   <= 6'd44;
            span          <= 8'd80;
            // 156.7 ns at 4.90 GHz, the tuning range's fastest clock, which covers the
            // pump's 155 ns wake row
            wake_cycles   <= 8'd12;
            clear_lost    <= 1'b0;
            ref_clear     <= 1'b0;
        end else begin
            recalibrate <= 1'b0;
            clear_lost  <= 1'b0;
            if (ref_clear && !ref_lost_sync)
                ref_clear <= 1'b0;
            if (cfg_we) begin
                case (cfg_addr)
                    REG_CONTROL: begin
                        enable        <= cfg_wdata[0];
                        standby_bit   <= cfg_wdata[1];
                        recalibrate   <= cfg_wdata[2];
                        band_override <= cfg_wdata[3];
                        pump_override <= cfg_wdata[4];
                    end
                    REG_BAND:      band_set  <= cfg_wdata[4:0] > 5'd16 ? 5'd16 : cfg_wdata[4:0];
                    REG_PUMP:      pump_set  <= cfg_wdata[3:0];
                    REG_STATUS: begin
                        clear_lost <= cfg_wdata[1];
                        if (cfg_wdata[2])
                            ref_clear <= 1'b1;
                    end
                    REG_KCONST:    kconst    <= cfg_wdata;
                    REG_LOCK_LOW:  lock_low  <= cfg_wdata[8:0];
                    REG_LOCK_HIGH: lock_high <= cfg_wdata[8:0];
                    REG_WINDOW: begin
                        window_low  <= cfg_wdata[5:0];
                        window_high <= cfg_wdata[13:8];
                    end
                    REG_SPAN:      span      <= cfg_wdata[7:0];
                    REG_WAKE:      wake_cycles <= cfg_wdata[7:0];
                    default: ;
                endcase
            end
        end
    end

    always_comb begin
        cfg_rdata = '0;
        case (cfg_addr)
            REG_CONTROL:   cfg_rdata = {11'd0, pump_override, band_override, 1'b0, standby_bit, enable};
            REG_BAND:      cfg_rdata = {11'd0, band_sel};
            REG_PUMP:      cfg_rdata = {12'd0, pump};
            REG_DAC:       cfg_rdata = {precharge, dac_read};
            REG_STATUS:    cfg_rdata = {4'd0, state, 2'd0, pump_end, fail_q, done_q, ref_lost_sync, lost, lock};
            REG_COUNT:     cfg_rdata = last_count[16] ? 16'hffff : last_count[15:0];
            REG_KVCO:      cfg_rdata = kvco_diff[16] ? 16'hffff : kvco_diff[15:0];
            REG_PREDICT:   cfg_rdata = {{4{predicted[11]}}, predicted};
            REG_KCONST:    cfg_rdata = kconst;
            REG_LOCK_LOW:  cfg_rdata = {7'd0, lock_low};
            REG_LOCK_HIGH: cfg_rdata = {7'd0, lock_high};
            REG_WINDOW:    cfg_rdata = {2'd0, window_high, 2'd0, window_low};
            REG_SPAN:      cfg_rdata = {8'd0, span};
            REG_WAKE:      cfg_rdata = {8'd0, wake_cycles};
            default:       cfg_rdata = '0;
        endcase
    end
endmodule
