`timescale 1ns / 1ps

module tb_band_search;

    logic       ckr = 1'b0;
    logic       rstb = 1'b1;
    logic       start = 1'b0;
    logic [3:0] fcw = 4'd10;
    logic [3:0] count = '0;
    logic       full_period = 1'b0;
    logic [4:0] band;
    logic       done;
    logic [11:0] count_faster;
    logic [11:0] count_chosen;
    logic [11:0] count_slower;

    localparam int CycleLimit = 1100;

    // ckv cycles counted so far, and the chain's span in ns
    real phase = 0.0;
    real top_ghz;
    real slope;
    real chain_ns = 1.37;

    band_search dut (.*);

    `include "checks.svh"

    function automatic real band_ghz(input int code);
        return top_ghz / (1.0 + slope * code);
    endfunction

    // one reference cycle of the dco at the band in use
    task automatic tick();
        phase += 10.0 * band_ghz(band);
        count = 4'($rtoi(phase));
        full_period = 1.0 / band_ghz(band) < chain_ns;
        #4 ckr = 1'b1;
        #5 ckr = 1'b0;
        #1;
    endtask

    task automatic search(input int fcw_value, input real top, input real band_slope, output int cycles);
        top_ghz = top;
        slope = band_slope;
        fcw = 4'(fcw_value);
        start = 1'b1;
        tick();
        start = 1'b0;
        cycles = -1;
        for (int k = 1; k <= CycleLimit; k++) begin
            tick();
            if (done) begin
                cycles = k;
                break;
            end
        end
    endtask

    function automatic int nearest(input real target);
        int best = 0;
        for (int b = 1; b < 32; b++)
            if ((band_ghz(b) - target) ** 2 < (band_ghz(best) - target) ** 2)
                best = b;
        return best;
    endfunction

    initial begin
        int cycles;
        real step_counts;

        #1 rstb = 1'b0;
        #1 rstb = 1'b1;

        // the band nearest the target at every FCW, tt-like table
        for (int fcw_value = 7; fcw_value <= 11; fcw_value++) begin
            search(fcw_value, 1.75, 0.0935, cycles);
            check(cycles > 0 && cycles < 900, $sformatf("fcw %0d: search took %0d cycles", fcw_value, cycles));
            step_counts = 2560.0 * (band_ghz(band) - band_ghz(band + 1));
            check(int'(count_chosen - count_slower) >= $rtoi(step_counts) - 1
                  && int'(count_chosen - count_slower) <= $rtoi(step_counts) + 2,
                  $sformatf("fcw %0d: slower band step counted %0d over 256 cycles, expected %.2f", fcw_value,
                            count_chosen - count_slower, step_counts));
            step_counts = 2560.0 * (band_ghz(band - 1) - band_ghz(band));
            check(int'(count_faster - count_chosen) >= $rtoi(step_counts) - 1
                  && int'(count_faster - count_chosen) <= $rtoi(step_counts) + 2,
                  $sformatf("fcw %0d: faster band step counted %0d over 256 cycles, expected %.2f", fcw_value,
                            count_faster - count_chosen, step_counts));
            check(band == 5'(nearest(0.1 * fcw_value)),
                  $sformatf("fcw %0d: band %0d, nearest is %0d", fcw_value, band, nearest(0.1 * fcw_value)));
        end

        // slow and fast tables
        search(11, 1.75 * 0.7, 0.0935, cycles);
        check(band == 5'(nearest(1.1)), $sformatf("slow table: band %0d, nearest is %0d", band, nearest(1.1)));
        search(7, 1.75 * 1.35, 0.0935, cycles);
        check(band == 5'(nearest(0.7)), $sformatf("fast table: band %0d, nearest is %0d", band, nearest(0.7)));

        // bands 8 and faster above 1.6 GHz, where the 4-bit count aliases
        search(11, 5.67, 0.29, cycles);
        check(band == 5'(nearest(1.1)), $sformatf("aliasing table: band %0d, nearest is %0d", band, nearest(1.1)));

        // nothing reaches the target: the fastest band, left for calibration to judge
        search(11, 0.7, 0.0935, cycles);
        check(band == 5'd0 && count_chosen < 12'd2816, $sformatf("slow dco: band %0d, count %0d", band, count_chosen));

        $display("%0d passed, %0d failed", passed, failed_checks);
        $finish;
    end

endmodule
