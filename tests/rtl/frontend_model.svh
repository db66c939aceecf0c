module frontend_model (
    input  logic [4:0]  band,
    input  logic [7:0]  fine,
    input  logic        park,
    output logic        ckr,
    output logic [31:0] tdc_q,
    output logic        parity,
    output logic [3:0]  cnt
);

    real top_ghz = 1.75;
    real band_slope = 0.0935;
    real fine_range = 0.17;
    real duty = 0.38;
    real step_ns = 0.0427;
    real ref_period = 10.0;
    real ref_phase = 0.0;
    real retimer_window = 0.15;
    real parity_window = 0.12;
    real parity_shift = -0.14;
    real retimer_offset = 0.13;
    real retimer_delay = 0.345;
    real phase_step = 0.0;
    // ring restart after park falls in ns, random below 2 ns when negative
    real restart_delay = -1.0;
    int  step_at = -1;
    int  seed = 1;

    logic ckv = 1'b0;
    int   rises = 0;
    real  edge_time [16];
    logic edge_level [16];
    int   edge_index = 0;
    int   references = 0;

    function automatic real frequency_ghz();
        return top_ghz / (1.0 + band_slope * band) * (1.0 + fine_range * ($itor(fine) - 128.0) / 256.0);
    endfunction

    function automatic real random_between(input real low, input real high);
        return low + (high - low) * $itor($unsigned($random(seed)) % 100000) / 100000.0;
    endfunction

    function automatic logic level_at(input real at);
        int slot;
        for (int i = 0; i < 16; i++) begin
            slot = (edge_index - 1 - i) & 15;
            if (edge_time[slot] <= at)
                return edge_level[slot];
        end
        return 1'b0;
    endfunction

    function automatic int rises_before(input real at);
        int count = rises;
        int slot;
        for (int i = 0; i < 16; i++) begin
            slot = (edge_index - 1 - i) & 15;
            if (edge_time[slot] > at && edge_level[slot])
                count--;
        end
        return count;
    endfunction

    function automatic real nearest_rise(input real at);
        real best = 1.0e9;
        int slot;
        for (int i = 0; i < 16; i++) begin
            slot = (edge_index - 1 - i) & 15;
            if (edge_level[slot] && (edge_time[slot] - at) * (edge_time[slot] - at) < best * best)
                best = edge_time[slot] - at;
        end
        return best;
    endfunction

    function automatic real latest_fall();
        int slot;
        for (int i = 0; i < 16; i++) begin
            slot = (edge_index - 1 - i) & 15;
            if (!edge_level[slot])
                return edge_time[slot];
        end
        return -1.0e9;
    endfunction

    task automatic record(input logic level);
        edge_time[edge_index] = $realtime;
        edge_level[edge_index] = level;
        edge_index = (edge_index + 1) & 15;
    endtask

    initial begin
        for (int i = 0; i < 16; i++) begin
            edge_time[i] = -1.0e9;
            edge_level[i] = 1'b0;
        end
        ckr = 1'b0;
        tdc_q = '0;
        parity = 1'b0;
        cnt = '0;
    end

    // ckv
    initial begin
        real period;
        forever begin
            if (park) begin
                ckv = 1'b0;
                @(negedge park);
                if (restart_delay < 0.0)
                    #(random_between(0.0, 2.0));
                else
                    #(restart_delay);
            end
            period = 1.0 / frequency_ghz();
            ckv = 1'b1;
            rises++;
            record(1'b1);
            #(duty * period);
            ckv = 1'b0;
            record(1'b0);
            #((1.0 - duty) * period);
        end
    end

    // Reference, TDC, parity, retimer and count register, times in ns. The
    // parity flop reads the counter's lsb parity_shift after fref (the new
    // count reaches parity with fref 140 ps after a rise at tt, 110 to 190 ps
    // over the corners, from the pd bench), and is unsure over a window
    // around that. The retimer sees fref before the TDC's flops and still
    // takes a fall that tap 0 saw up to retimer_offset earlier, give or take
    // half its window: 30 to 35 ps in the pd bench, about 150 ps in the
    // transistor lock cycles at tt, so the widest window (250 ps) is centred
    // at 130 ps. Outcomes inside the windows are random.
    initial begin
        real fref;
        real decision;
        real fall;
        real parity_at;
        #(ref_phase);
        forever begin
            #(ref_period + (references == step_at ? phase_step : 0.0));
            references++;
            fref = $realtime;

            for (int i = 0; i < 32; i++)
                tdc_q[i] = level_at(fref - i * step_ns);

            parity_at = fref + parity_shift;
            if (nearest_rise(parity_at) * nearest_rise(parity_at) < parity_window * parity_window / 4.0)
                parity = 1'($random(seed));
            else
                parity = 1'(rises_before(parity_at));

            // while parked, ckr follows fref
            if (park) begin
                fork
                    begin
                        ckr = 1'b1;
                        #(ref_period / 2.0);
                        ckr = 1'b0;
                    end
                join_none
            end else fork
                begin
                    decision = fref - retimer_offset + random_between(-retimer_window / 2.0, retimer_window / 2.0);
                    fall = latest_fall();
                    while (fall <= decision) begin
                        @(negedge ckv);
                        fall = $realtime;
                    end
                    #(fall + retimer_delay - $realtime);
                    cnt = 4'(rises_before(fall));
                    ckr = 1'b1;
                    #(ref_period / 2.0);
                    ckr = 1'b0;
                end
            join_none
        end
    end

endmodule
