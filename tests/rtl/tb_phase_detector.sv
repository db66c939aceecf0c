`timescale 1ns / 1ps

module tb_phase_detector;

    logic        ckr = 1'b0;
    logic        rstb = 1'b1;
    logic        run = 1'b0;
    logic [3:0]  fcw = 4'd10;
    logic [11:0] phase_offset = 12'd1024;
    logic [15:0] tdc_norm;
    logic [3:0]  start_skip = 4'd0;
    logic [3:0]  count = '0;
    logic        parity = 1'b0;
    logic [31:0] tdc_q = '0;

    logic        level;
    logic        no_edge;
    logic [4:0]  edge_tap;
    logic        second_found;
    logic [4:0]  second_tap;
    logic        full_period;
    logic [10:0] rise_time;
    logic        phase_valid;
    logic        near_rise;
    logic [3:0]  count_at_fref;
    logic [15:0] phe;
    logic        phe_valid;
    logic        aligned;
    logic        tracking;

    // 24 steps a period, 9.5 high and 14.5 low
    localparam real Step = 1.0 / 24.0;

    tdc_decode decoder (
        .tdc_q, .high_half_period(10'd152), .low_half_period(10'd232), .halves_valid(1'b1),
        .level, .no_edge, .edge_tap, .second_found, .second_tap, .full_period,
        .rise_time, .phase_valid, .near_rise
    );

    phase_detector dut (
        .ckr, .rstb, .run, .fcw, .phase_offset, .tdc_norm, .start_skip,
        .count, .parity, .level, .near_rise, .phase_valid, .rise_time,
        .count_at_fref, .phe, .phe_valid, .aligned, .tracking
    );

    `include "checks.svh"

    function automatic logic [31:0] rise_at(input int tap);
        return 32'((64'd1 << (tap + 1)) - 1);
    endfunction

    function automatic real ui(input logic [15:0] phase);
        return $itor($signed(phase)) / 4096.0;
    endfunction

    // wrapped difference of two phases in UI
    function automatic real apart(input logic [15:0] a, input logic [15:0] b);
        return $itor($signed(16'(a - b))) / 4096.0;
    endfunction

    task automatic present(input logic [31:0] code, input int registered, input bit parity_bit);
        tdc_q = code;
        count = 4'(registered);
        parity = parity_bit;
        #1;
    endtask

    task automatic tick();
        #4 ckr = 1'b1;
        #5 ckr = 1'b0;
    endtask

    initial begin
        logic [15:0] reference;
        logic [15:0] seen [4];

        tdc_norm = 16'($rtoi(Step * 65536.0 + 0.5));
        #1 rstb = 1'b0;
        #1 rstb = 1'b1;

        // parity picks N or N - 1 just after a fall
        present(~rise_at(2) & rise_at(11), 5, 1'b1);
        check(count_at_fref == 4'd5, $sformatf("N 5, parity 1 reads %0d", count_at_fref));
        present(~rise_at(2) & rise_at(11), 5, 1'b0);
        check(count_at_fref == 4'd4, $sformatf("N 5, parity 0 reads %0d", count_at_fref));
        present(~rise_at(3) & rise_at(12), 0, 1'b1);
        check(count_at_fref == 4'd15, $sformatf("N 0, parity 1 reads %0d", count_at_fref));

        // near a rise and through the high half tap 0 decides and parity is ignored
        for (int bit_value = 0; bit_value < 2; bit_value++) begin
            present(rise_at(6), 5, 1'(bit_value));
            check(count_at_fref == 4'd5, $sformatf("tap 0 high 6.5 steps after a rise, parity %0d, reads %0d",
                                                   bit_value, count_at_fref));
            present(rise_at(1), 7, 1'(bit_value));
            check(count_at_fref == 4'd7, $sformatf("tap 0 high after a rise, parity %0d, reads %0d", bit_value,
                                                   count_at_fref));
            present(~rise_at(13) & rise_at(23), 7, 1'(bit_value));
            check(count_at_fref == 4'd6, $sformatf("tap 0 low before a rise, parity %0d, reads %0d", bit_value,
                                                   count_at_fref));
        end

        // Fref on a ckv fall, count M = 4 at fref: tap 0 high before the fall
        // with the retimer on that fall (N = 4), and tap 0 low after it with
        // the retimer on that fall or the next (N = 4 or 5), all read within a
        // step of each other. The retimer sees fref before the TDC's flops do,
        // so a fall that tap 0 has not seen is always the retimer's (the pd
        // bench measures the retimer meeting the fall after tap 0 at every
        // corner); tap 0 high with N = 5 does not occur.
        present(rise_at(9), 4, 1'b0);
        seen[0] = phe;
        present(~rise_at(0) & rise_at(10), 4, 1'b0);
        seen[1] = phe;
        present(~rise_at(0) & rise_at(10), 5, 1'b0);
        seen[2] = phe;
        for (int i = 1; i < 3; i++)
            check(apart(seen[i], seen[0]) < 1.5 * Step && apart(seen[i], seen[0]) > -1.5 * Step,
                  $sformatf("fref on a fall: case %0d reads %+.3f UI against %+.3f UI", i, ui(seen[i]), ui(seen[0])));

        // the same across a rise: count M = 6 just before, 7 just after
        present(~rise_at(13) & rise_at(23), 7, 1'b1);
        reference = phe;
        present(rise_at(0), 7, 1'b0);
        check(apart(phe, reference) < 1.5 * Step && apart(phe, reference) > -1.5 * Step,
              $sformatf("across a rise PHE moves %+.3f UI", apart(phe, reference)));

        // known answer: count 6, rise 6.5 steps old, PHR 0.25 gives 0.25 - 6 - 6.5/24
        present(rise_at(6), 6, 1'b0);
        check(!$isunknown(phe) && apart(phe, 16'h0400) + 6.0 + 6.5 * Step < 0.001
              && apart(phe, 16'h0400) + 6.0 + 6.5 * Step > -0.001,
              $sformatf("known answer reads %+.4f UI", ui(phe)));

        // alignment waits for two count increments equal to FCW and an edge in the chain
        run = 1'b1;
        present(rise_at(6), 3, 1'b1);
        tick();
        present(rise_at(6), 13, 1'b1);
        check(!aligned, "aligned after one increment");
        tick();
        present(rise_at(6), 8, 1'b0);
        check(!aligned, "aligned on an increment of 11");
        tick();
        present(rise_at(6), 2, 1'b0);
        check(!aligned, "aligned after one good increment");
        tick();
        present(32'h0000_0000, 12, 1'b0);
        check(!aligned, "aligned on a code with no edge");
        tick();
        present(rise_at(7), 6, 1'b0);
        check(aligned && phe_valid, "no alignment after two good increments and an edge");

        // integer-only alignment keeps the quarter-period offset
        check(ui(phe) < 0.5 && ui(phe) >= -0.5, $sformatf("aligned PHE %+.3f UI", ui(phe)));
        check(apart(phe, 16'h0400) + 7.5 * Step < 0.001 && apart(phe, 16'h0400) + 7.5 * Step > -0.001,
              $sformatf("aligned PHE %+.4f UI, expected 0.25 - 7.5 steps", ui(phe)));
        tick();
        check(tracking, "not tracking after alignment");
        present(rise_at(7), 0, 1'b0);
        check(phe_valid && !aligned && apart(phe, 16'h0400) + 7.5 * Step < 0.001
              && apart(phe, 16'h0400) + 7.5 * Step > -0.001,
              $sformatf("next sample reads %+.4f UI", ui(phe)));

        // a code with no edge gives no PHE
        present(32'hffff_ffff, 0, 1'b0);
        check(!phe_valid, "PHE from a code with no edge");

        $display("%0d passed, %0d failed", passed, failed_checks);
        $finish;
    end

endmodule
