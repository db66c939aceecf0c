module band_search (
    input  logic       ckr,
    input  logic       rstb,
    input  logic       start,
    input  logic [3:0] fcw,
    input  logic [3:0] count,
    input  logic       full_period,
    output logic [4:0] band,
    output logic       done,
    output logic [11:0] count_faster,
    output logic [11:0] count_chosen,
    output logic [11:0] count_slower
);

    localparam int SettleCycles = 4;
    localparam int MeasureCycles = 16;
    localparam int StepCycles = 256;

    typedef enum logic [1:0] {
        Idle,
        Settle,
        Measure
    } phase_t;

    phase_t     phase;
    logic [2:0] step;
    logic [4:0] result;
    logic [4:0] chosen;
    logic [2:0] settle_left;
    logic [7:0] cycles;
    logic [3:0] count_last;
    logic [11:0] sum;
    logic       full_seen;

    logic [11:0] sum_next;
    logic [9:0] measured;
    logic [9:0] target;
    logic       reaches;
    logic [4:0] trial_bit;
    logic       long_count;
    logic       last_cycle;
    logic [11:0] target_long;
    logic [11:0] above;
    logic [11:0] below;

    assign target = {2'b00, fcw, 4'b0000};
    assign target_long = {fcw, 8'd0};
    assign sum_next = sum + {8'd0, count - count_last};

    // A 4-bit count aliases above 1.6 GHz. Only a period shorter than the
    // chain shows a third edge, and nothing that slow reads under 4 a cycle.
    assign measured = ((full_seen || full_period) && sum_next < 12'd64) ? sum_next[9:0] + 10'd256 : sum_next[9:0];
    assign reaches = measured >= target;

    // The chosen band and both its neighbours are counted over 256 cycles, which puts each band step that the
    // sequencer takes in lock within about 1.2 codes, or 0.05 UI of PHE at the step. The steps up and down differ by about 10%, so each is
    // counted. The faster neighbour sits above the target, but no band in use runs near 1.6 GHz, where a count
    // would alias.
    assign long_count = step >= 3'd5;
    assign last_cycle = cycles == (long_count ? 8'(StepCycles - 1) : 8'(MeasureCycles - 1));

    assign trial_bit = 5'b10000 >> step;

    // Band 0 is the fastest. The search keeps the slowest band that reaches
    // the target at mid code and ends on it or the next slower band,
    // whichever is nearer. Calibration judges whether that band can hold it.
    assign above = count_chosen - target_long;
    assign below = target_long - sum_next;

    always_ff @(posedge ckr or negedge rstb) begin
        if (!rstb) begin
            phase <= Idle;
            step <= '0;
            result <= '0;
            chosen <= '0;
            band <= 5'd16;
            settle_left <= '0;
            cycles <= '0;
            count_last <= '0;
            sum <= '0;
            full_seen <= 1'b0;
            done <= 1'b0;
            count_faster <= '0;
            count_chosen <= '0;
            count_slower <= '0;
        end else begin
            done <= 1'b0;
            case (phase)
                Idle: begin
                    if (start) begin
                        phase <= Settle;
                        step <= '0;
                        result <= '0;
                        band <= 5'd16;
                        settle_left <= 3'(SettleCycles);
                        count_faster <= '0;
                        count_chosen <= '0;
                        count_slower <= '0;
                    end
                end

                Settle: begin
                    if (settle_left != 3'd0) begin
                        settle_left <= settle_left - 3'd1;
                    end else begin
                        phase <= Measure;
                        cycles <= '0;
                        sum <= '0;
                        full_seen <= full_period;
                        count_last <= count;
                    end
                end

                Measure: begin
                    sum <= sum_next;
                    count_last <= count;
                    full_seen <= full_seen || full_period;
                    cycles <= cycles + 8'd1;

                    if (last_cycle) begin
                        phase <= Settle;
                        settle_left <= 3'(SettleCycles);
                        step <= step + 3'd1;

                        // five trials, then the result and the band after it, then the chosen band's other neighbour
                        if (step < 3'd5) begin
                            if (reaches)
                                result <= band;
                            band <= step == 3'd4 ? (reaches ? band : result) : (reaches ? band : result) | (trial_bit >> 1);
                        end else if (step == 3'd5) begin
                            count_chosen <= sum_next;
                            if (result == 5'd31) begin
                                chosen <= result;
                                band <= result - 5'd1;
                                step <= 3'd7;
                            end else begin
                                band <= result + 5'd1;
                            end
                        end else if (step == 3'd6) begin
                            if (above <= below || count_chosen < target_long) begin
                                chosen <= result;
                                count_slower <= sum_next;
                                band <= result - 5'd1;
                                if (result == 5'd0) begin
                                    phase <= Idle;
                                    done <= 1'b1;
                                    band <= result;
                                end
                            end else begin
                                chosen <= result + 5'd1;
                                count_faster <= count_chosen;
                                count_chosen <= sum_next;
                                band <= result + 5'd2;
                                if (result == 5'd30) begin
                                    phase <= Idle;
                                    done <= 1'b1;
                                    band <= result + 5'd1;
                                end
                            end
                        end else begin
                            if (band < chosen)
                                count_faster <= sum_next;
                            else
                                count_slower <= sum_next;
                            phase <= Idle;
                            done <= 1'b1;
                            band <= chosen;
                        end
                    end
                end

                default: phase <= Idle;
            endcase
        end
    end

endmodule
