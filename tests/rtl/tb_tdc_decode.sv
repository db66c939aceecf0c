`timescale 1ns / 1ps

module tb_tdc_decode;

    logic [31:0] tdc_q;
    logic [9:0]  high_half_period;
    logic [9:0]  low_half_period;
    logic        halves_valid;
    logic        level;
    logic        no_edge;
    logic [4:0]  edge_tap;
    logic        second_found;
    logic [4:0]  second_tap;
    logic        full_period;
    logic [10:0] rise_time;
    logic        phase_valid;
    logic        near_rise;

    tdc_decode dut (.*);

    `include "checks.svh"

    // ckv high on taps 0 to tap, low before
    function automatic logic [31:0] rise_at(input int tap);
        return 32'((64'd1 << (tap + 1)) - 1);
    endfunction

    task automatic decode(input logic [31:0] code);
        tdc_q = code;
        #1;
    endtask

    initial begin
        // 9.5 and 14.5 steps, as at tt and 1.0 GHz
        high_half_period = 10'd152;
        low_half_period = 10'd232;
        halves_valid = 1'b1;

        // known answer: a rise between taps 10 and 11 is 10.5 steps old
        decode(rise_at(10));
        check(rise_time == 11'd168, $sformatf("rise at tap 10 reads %0d sixteenths, expected 168", rise_time));
        check(level && !no_edge && phase_valid && edge_tap == 5'd10, "rise at tap 10 flags");

        for (int tap = 0; tap < 10; tap++) begin
            decode(rise_at(tap));
            check(rise_time == 11'(tap * 16 + 8), $sformatf("rise at tap %0d reads %0d", tap, rise_time));
        end

        // a fall with the rise behind it in the chain uses the rise, not the duty
        decode(~rise_at(4) & rise_at(13));
        check(!level && rise_time == 11'd216, $sformatf("fall at 4, rise at 13 reads %0d, expected 216", rise_time));
        check(second_found && second_tap - edge_tap == 5'd9, "high half sample of 9 taps");

        // a fall alone adds the measured high half: 5.5 + 9.5 steps
        decode(~rise_at(5));
        check(rise_time == 11'd240, $sformatf("fall alone at tap 5 reads %0d, expected 240", rise_time));
        check(!level && phase_valid, "fall alone at tap 5 flags");

        // not before the duty is calibrated
        halves_valid = 1'b0;
        decode(~rise_at(5));
        check(!phase_valid, "fall alone used with uncalibrated halves");
        decode(rise_at(6));
        check(phase_valid, "visible rise refused with uncalibrated halves");
        halves_valid = 1'b1;

        // bubbles near tap 0 and inside the chain
        decode(rise_at(6) & ~32'h0000_0002);
        check(level && edge_tap == 5'd6, $sformatf("bubble at tap 1 moves the rise to tap %0d", edge_tap));
        decode(32'h0000_0002);
        check(no_edge && !level, "lone high tap 1 read as two edges");
        decode(rise_at(8) | 32'h0000_0400);
        check(edge_tap >= 5'd8 && edge_tap <= 5'd10 && !second_found, "bubble past the rise read as an edge");

        // a whole period in the chain
        decode(rise_at(3) | (rise_at(20) & ~rise_at(12)));
        check(full_period, "three edges not seen as a whole period");
        decode(rise_at(3) | (rise_at(31) & ~rise_at(12)));
        check(!full_period, "two edges seen as a whole period");

        // no edge at all
        decode(32'hffff_ffff);
        check(no_edge && level && !phase_valid, "all ones has no edge");
        decode(32'h0000_0000);
        check(no_edge && !level && !phase_valid, "all zeros has no edge");

        // high held longer than its half period: a window that opened late
        decode(rise_at(14));
        check(!phase_valid, "rise 14.5 steps old against a 9.5-step high half accepted");
        decode(rise_at(10));
        check(phase_valid, "rise 10.5 steps old against a 9.5-step high half refused");

        // Tap 0 decides through the high half, where parity still holds the
        // count before the latest rise (the lsb reaches the parity flop 210 to
        // 360 ps after a rise), and in the last quarter of the low half; parity
        // decides in the first three quarters of the low half, where the
        // retimer may still take the fall that tap 0 has seen.
        decode(rise_at(3));
        check(near_rise, "rise 3.5 steps old: tap 0 should decide");
        decode(rise_at(5));
        check(near_rise, "rise 5.5 steps old, the lock point at 1.0 GHz: tap 0 should decide");
        decode(rise_at(9));
        check(near_rise, "rise 9.5 steps old, at the fall: tap 0 should decide");
        decode(~rise_at(2));
        check(!near_rise, "fall 2.5 steps old: parity should decide");
        decode(~rise_at(6));
        check(!near_rise, "fall 6.5 steps old, before half the low half: parity should decide");
        decode(~rise_at(8));
        check(!near_rise, "fall 8.5 steps old, past half the low half: parity should decide");
        decode(~rise_at(11));
        check(near_rise, "fall 11.5 steps old, in the last quarter of the 14.5-step low half: tap 0 should decide");
        decode(~rise_at(10));
        check(!near_rise, "fall 10.5 steps old, just inside three quarters of the low half: parity should decide");
        halves_valid = 1'b0;
        decode(~rise_at(8));
        check(near_rise, "fall 8.5 steps old before calibration: tap 0 should decide");
        decode(~rise_at(3));
        check(!near_rise, "fall 3.5 steps old before calibration: parity should decide");
        decode(rise_at(5));
        check(near_rise, "rise 5.5 steps old before calibration: tap 0 should decide");

        $display("%0d passed, %0d failed", passed, failed_checks);
        $finish;
    end

endmodule
