`timescale 1ns / 1ps

module tb_tdc_decode;

    logic [31:0] tdc_q;
    logic [9:0]  high_half_period;
    logic [10:0] rise_time;
    logic        no_edge;
    logic        level;
    logic        fall_near;

    int passed = 0;
    int failed = 0;

    tdc_decode dut (.*);

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s", what);
        end
    endtask

    // ckv high from tap 0 to tap `tap`, low before
    function automatic logic [31:0] rise_at(input int tap);
        return 32'((64'd1 << (tap + 1)) - 1);
    endfunction

    initial begin
        high_half_period = 10'd211;

        // known answer: a rise between taps 10 and 11 is 10.5 steps back
        tdc_q = rise_at(10);
        #1;
        check(rise_time == 11'd168, $sformatf("rise at tap 10 reads %0d sixteenths, expected 168", rise_time));
        check(!no_edge && level && !fall_near, "rise at tap 10 flags");

        for (int tap = 0; tap < 31; tap++) begin
            tdc_q = rise_at(tap);
            #1;
            check(rise_time == 11'(tap * 16 + 8), $sformatf("rise at tap %0d reads %0d", tap, rise_time));
        end

        // the rise nearest tap 0 wins over an older one
        tdc_q = rise_at(4) | (rise_at(25) & ~rise_at(12));
        #1;
        check(rise_time == 11'd72, $sformatf("nearest of two rises reads %0d, expected 72", rise_time));

        // a fall alone takes the half period: 5.5 + 13.1875 steps, not 5.5
        tdc_q = ~rise_at(5);
        #1;
        check(rise_time == 11'd299, $sformatf("fall at tap 5 reads %0d sixteenths, expected 299", rise_time));
        check(rise_time != 11'd88, "fall at tap 5 read as a rise");
        check(!level && !no_edge && !fall_near, "fall at tap 5 flags");

        // falls within two taps of tap 0
        tdc_q = ~rise_at(1) & rise_at(14);
        #1;
        check(fall_near && !level, "fall at tap 1 is near");
        check(rise_time == 11'd232, $sformatf("rise at tap 14 behind a fall reads %0d, expected 232", rise_time));
        tdc_q = ~rise_at(0);
        #1;
        check(fall_near, "fall at tap 0 is near");
        tdc_q = ~rise_at(2);
        #1;
        check(!fall_near, "fall at tap 2 is not near");

        // no edge in the chain
        tdc_q = 32'hffff_ffff;
        #1;
        check(no_edge && level, "all ones has no edge");
        tdc_q = 32'h0000_0000;
        #1;
        check(no_edge && !level, "all zeros has no edge");

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
