module calibration (
    input  logic        ckr,
    input  logic        rstb,
    input  logic        start,
    input  logic [3:0]  fcw,
    input  logic [7:0]  center,
    input  logic [3:0]  count_at_fref,
    input  logic        level,
    input  logic        no_edge,
    input  logic [4:0]  edge_tap,
    input  logic        second_found,
    input  logic [4:0]  second_tap,
    output logic [7:0]  fine,
    output logic        done,
    output logic        failed,
    output logic [9:0]  high_half_period,
    output logic [9:0]  low_half_period,
    output logic [15:0] tdc_norm,
    output logic [15:0] dco_gain,
    output logic [7:0]  preset_fine,
    output logic [15:0] preset_integral
);

    localparam int SettleCycles = 4;
    localparam int WindowCycles = 64;
    localparam logic [7:0] GainStep = 8'd32;

    // accepted ranges: period 8 to 62 steps, K_DCO 0.2 to 2 MHz a code
    localparam logic [10:0] PeriodMin = 11'd128;
    localparam logic [10:0] PeriodMax = 11'd992;
    localparam logic [31:0] GainMin = 32'd6400;

    typedef enum logic [3:0] {
        Idle,
        Settle,
        Window,
        HighHalf,
        LowHalf,
        Normalise,
        Difference,
        Total,
        Gain,
        Code,
        Finish
    } state_t;

    state_t      state;
    logic        down;
    logic [2:0]  settle_left;
    logic [6:0]  sample;
    logic [3:0]  count_last;
    logic [9:0]  advance_up;
    logic [9:0]  advance_down;
    logic [9:0]  endpoint [4];
    logic [3:0]  endpoint_needs_high;
    logic [11:0] span_up;
    logic [11:0] span_down;

    logic [6:0]  high_samples;
    logic [6:0]  low_samples;
    logic [11:0] high_sum;
    logic [11:0] low_sum;

    logic [31:0] phase_difference;
    logic [31:0] phase_sum;
    logic        divider_started;

    logic [9:0]  position;
    logic        needs_high;
    logic [4:0]  half_sample;
    logic [10:0] period;
    logic [12:0] span_selected;
    logic [28:0] span_product;
    logic [31:0] span_ui;
    logic [31:0] deviation;
    logic        deviation_negative;
    logic [31:0] deviation_magnitude;

    logic [23:0] gain_divisor;
    logic [31:0] code_dividend;
    logic        divide_start;
    logic [31:0] dividend;
    logic [23:0] divisor;
    logic [31:0] quotient;
    logic        divider_busy;
    logic        divided;
    logic [16:0] code_q8;

    divider division (
        .ckr, .rstb, .start(divide_start), .dividend, .divisor, .quotient, .busy(divider_busy)
    );

    // latest rise in Q6.4 steps, waiting for the high half when only a fall is in the chain
    always_comb begin
        if (level || !second_found)
            position = {1'b0, edge_tap, 4'b1000};
        else
            position = {1'b0, second_tap, 4'b1000};
        needs_high = !level && !second_found;
    end

    assign half_sample = second_tap - edge_tap;
    assign period = {1'b0, high_half_period} + {1'b0, low_half_period};

    // phase spans of the windows in Q4 steps, resolved once the high half is known
    function automatic logic [11:0] resolved(input logic [9:0] at, input logic high, input logic [9:0] half);
        return {2'b00, at} + (high ? {2'b00, half} : 12'd0);
    endfunction

    // span (Q4 steps) times tdc_norm (Q0.16), as UI in Q.12
    assign span_selected = state == Total ? 13'($signed(span_up) + $signed(span_down))
                                          : 13'($signed(span_up) - $signed(span_down));
    assign span_product = 29'($signed(span_selected)) * 29'({1'b0, tdc_norm});
    assign span_ui = 32'($signed(span_product) >>> 8);

    // needed offset from center in Q8.8 codes: 32 * (128 FCW - sum) / difference
    assign deviation = {9'd0, fcw, 19'd0} - phase_sum;
    assign deviation_negative = deviation[31];
    assign deviation_magnitude = deviation_negative ? -deviation : deviation;

    assign gain_divisor = phase_difference[23:0];
    assign code_dividend = {deviation_magnitude[18:0], 13'd0};

    always_comb begin
        case (state)
            HighHalf: begin
                dividend = {16'd0, high_sum, 4'd0};
                divisor = {17'd0, high_samples};
            end
            LowHalf: begin
                dividend = {16'd0, low_sum, 4'd0};
                divisor = {17'd0, low_samples};
            end
            Normalise: begin
                dividend = 32'd1 << 20;
                divisor = {13'd0, period};
            end
            Gain: begin
                dividend = 32'h8000_0000;
                divisor = gain_divisor;
            end
            default: begin
                dividend = code_dividend;
                divisor = gain_divisor;
            end
        endcase
    end

    assign divide_start = (state == HighHalf || state == LowHalf || state == Normalise || state == Gain
                           || state == Code) && !divider_started;
    assign divided = divider_started && !divider_busy && !divide_start;

    assign code_q8 = deviation_negative ? {1'b0, center, 8'h00} - quotient[16:0]
                                        : {1'b0, center, 8'h00} + quotient[16:0];

    always_ff @(posedge ckr or negedge rstb) begin
        if (!rstb) begin
            state <= Idle;
            down <= 1'b0;
            settle_left <= '0;
            sample <= '0;
            count_last <= '0;
            advance_up <= '0;
            advance_down <= '0;
            for (int i = 0; i < 4; i++)
                endpoint[i] <= '0;
            endpoint_needs_high <= '0;
            span_up <= '0;
            span_down <= '0;
            high_samples <= '0;
            low_samples <= '0;
            high_sum <= '0;
            low_sum <= '0;
            phase_difference <= '0;
            phase_sum <= '0;
            divider_started <= 1'b0;
            fine <= 8'd128;
            done <= 1'b0;
            failed <= 1'b0;
            high_half_period <= '0;
            low_half_period <= '0;
            tdc_norm <= '0;
            dco_gain <= '0;
            preset_fine <= 8'd128;
            preset_integral <= '0;
        end else begin
            done <= 1'b0;
            divider_started <= divide_start || (divider_started && !divided);

            case (state)
                Idle: begin
                    if (start) begin
                        state <= Settle;
                        down <= 1'b0;
                        fine <= center + GainStep;
                        settle_left <= 3'(SettleCycles);
                        failed <= 1'b0;
                        high_samples <= '0;
                        low_samples <= '0;
                        high_sum <= '0;
                        low_sum <= '0;
                    end
                end

                Settle: begin
                    if (settle_left != 3'd0)
                        settle_left <= settle_left - 3'd1;
                    else begin
                        state <= Window;
                        sample <= '0;
                    end
                end

                Window: begin
                    sample <= sample + 7'd1;
                    count_last <= count_at_fref;

                    // The loop is open and the phase slips fast at +-32 codes, so
                    // these windows also show whole half periods between two edges.
                    if (!no_edge && second_found) begin
                        if (level) begin
                            if (low_samples != 7'd127) begin
                                low_sum <= low_sum + {7'd0, half_sample};
                                low_samples <= low_samples + 7'd1;
                            end
                        end else begin
                            if (high_samples != 7'd127) begin
                                high_sum <= high_sum + {7'd0, half_sample};
                                high_samples <= high_samples + 7'd1;
                            end
                        end
                    end

                    // phase advance over the window
                    if (sample == 7'd0) begin
                        endpoint[{down, 1'b0}] <= position;
                        endpoint_needs_high[{down, 1'b0}] <= needs_high;
                        if (down)
                            advance_down <= '0;
                        else
                            advance_up <= '0;
                    end else if (down) begin
                        advance_down <= advance_down + {6'd0, count_at_fref - count_last};
                    end else begin
                        advance_up <= advance_up + {6'd0, count_at_fref - count_last};
                    end

                    if ((sample == 7'd0 || sample == 7'(WindowCycles)) && no_edge)
                        failed <= 1'b1;

                    if (sample == 7'(WindowCycles)) begin
                        endpoint[{down, 1'b1}] <= position;
                        endpoint_needs_high[{down, 1'b1}] <= needs_high;
                        settle_left <= 3'(SettleCycles);
                        down <= 1'b1;
                        if (down) begin
                            fine <= center;
                            state <= HighHalf;
                        end else begin
                            fine <= center - GainStep;
                            state <= Settle;
                        end
                    end
                end

                // Every code with two edges gives one half period. The phase
                // slips a near-whole number of taps a cycle at some codes, so the
                // average takes every sample of both windows to dither the taps.
                HighHalf: begin
                    if (failed || high_samples < 7'd4 || low_samples < 7'd4) begin
                        failed <= 1'b1;
                        state <= Finish;
                    end else if (divided) begin
                        high_half_period <= quotient[9:0];
                        state <= LowHalf;
                    end
                end

                LowHalf: begin
                    if (divided) begin
                        low_half_period <= quotient[9:0];
                        state <= Normalise;
                    end
                end

                Normalise: begin
                    if (period < PeriodMin || period > PeriodMax) begin
                        failed <= 1'b1;
                        state <= Finish;
                    end else if (divided) begin
                        tdc_norm <= quotient[15:0];
                        span_up <= resolved(endpoint[1], endpoint_needs_high[1], high_half_period)
                                 - resolved(endpoint[0], endpoint_needs_high[0], high_half_period);
                        span_down <= resolved(endpoint[3], endpoint_needs_high[3], high_half_period)
                                   - resolved(endpoint[2], endpoint_needs_high[2], high_half_period);
                        state <= Difference;
                    end
                end

                // phase advance of each window, count plus the change of the latest rise's age
                Difference: begin
                    phase_difference <= ({22'd0, advance_up} - {22'd0, advance_down}) * 32'd4096 + span_ui;
                    state <= Total;
                end

                Total: begin
                    phase_sum <= ({22'd0, advance_up} + {22'd0, advance_down}) * 32'd4096 + span_ui;
                    if (phase_difference[31:24] != '0 || phase_difference == '0) begin
                        failed <= 1'b1;
                        state <= Finish;
                    end else begin
                        state <= Gain;
                    end
                end

                Gain: begin
                    if (divided) begin
                        dco_gain <= quotient[15:0];
                        if (quotient < GainMin || quotient > 32'hffff)
                            failed <= 1'b1;
                        state <= Code;
                    end
                end

                Code: begin
                    if (divided) begin
                        preset_fine <= 8'((code_q8 + 17'd128) >> 8);
                        preset_integral <= 16'(code_q8 - 17'h08000);
                        if (deviation_magnitude[31:19] != '0 || quotient[31:17] != '0
                            || code_q8[16] || code_q8 > 17'hff00)
                            failed <= 1'b1;
                        state <= Finish;
                    end
                end

                // a division left running by a failure is dropped
                Finish: begin
                    state <= Idle;
                    done <= 1'b1;
                    divider_started <= 1'b0;
                end

                default: state <= Idle;
            endcase
        end
    end

endmodule
