`timescale 1ns / 1ps

module tb_loop;

    logic        ckr = 1'b0;
    logic        rstb = 1'b1;
    logic [31:0] tdc_q = '0;
    logic [3:0]  cnt = '0;
    logic [3:0]  host_address = '0;
    logic [15:0] host_data = '0;
    logic        host_write = 1'b0;
    logic [15:0] host_read_data;
    logic [4:0]  band;
    logic [7:0]  fine;
    logic        park;
    logic        bias_en;
    logic        tdc_en;
    logic        refrx_low;
    logic        wide;
    logic [3:0]  open_at;

    int passed = 0;
    int failed = 0;

    // rises of ckv up to the present fref
    int rises = 3;

    localparam int Fcw = 10;
    localparam int TdcNorm = 2490;

    amphora_logic dut (.*);

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s", what);
        end
    endtask

    function automatic logic [31:0] rise_at(input int tap);
        return 32'((64'd1 << (tap + 1)) - 1);
    endfunction

    // PHE for the last rise at tap + 0.5 in units of 2^-12 UI, rounded as the logic does
    function automatic int phe_for(input int steps_x16);
        return 1024 - ((steps_x16 * TdcNorm + 128) >>> 8);
    endfunction

    function automatic real ui(input logic [15:0] phase);
        return $itor($signed(phase)) / 4096.0;
    endfunction

    // one reference cycle: fref, ckr rise, count register, ckr fall
    task automatic reference(input logic [31:0] code, input int count);
        tdc_q = code;
        #2 ckr = 1'b1;
        #0.5 cnt = 4'(count);
        #2.5 ckr = 1'b0;
        #5;
    endtask

    task automatic rise_sample(input int tap);
        reference(rise_at(tap), rises);
        rises += Fcw;
    endtask

    // ckv low at fref: the count register has seen one rise after fref
    // unless the retimer fired on the fall just before fref
    task automatic low_sample(input int fall_tap, input int rise_tap, input bit retimer_early);
        reference(~rise_at(fall_tap) & rise_at(rise_tap), retimer_early ? rises : rises + 1);
        rises += Fcw;
    endtask

    task automatic host(input logic [3:0] address, input logic [15:0] data);
        host_address = address;
        host_data = data;
        host_write = 1'b1;
        repeat (4) rise_sample(6);
        host_write = 1'b0;
        repeat (4) rise_sample(6);
    endtask

    int  start_cycles;
    int  fine_before;
    bit  monotonic;

    initial begin
        #1 rstb = 1'b0;
        #2 rstb = 1'b1;
        repeat (2) rise_sample(6);

        // start: two skipped samples, then integer-only alignment
        host_address = 4'd1;
        host_data = 16'h0019;
        host_write = 1'b1;
        start_cycles = 0;
        for (int i = 0; i < 12 && !dut.phe_valid; i++) begin
            check(fine == 8'd128, "fine holds the preset before alignment");
            if (dut.detector.enable)
                start_cycles++;
            low_sample(4, 12, 1'b0);
        end
        host_write = 1'b0;
        check(start_cycles == 2, $sformatf("alignment after %0d skipped samples, expected 2", start_cycles));
        check(dut.phe == 16'(phe_for(12 * 16 + 8)),
              $sformatf("aligned PHE %f UI, expected %f", ui(dut.phe), phe_for(200) / 4096.0));
        check(dut.detector.phr[11:0] == 12'd1024, "alignment keeps the quarter-period offset");

        // known answer: rise at tap 10 is 0.25 - 10.5 * 2490 / 65536 UI
        repeat (3) rise_sample(10);
        check(dut.phe_last == 16'(phe_for(168)),
              $sformatf("rise at tap 10 gives PHE %f UI, expected %f", ui(dut.phe_last), phe_for(168) / 4096.0));
        check(dut.phe_last == 16'(-610), "rise at tap 10 gives -610 / 4096 UI");

        // open_at from the count two samples back, plus 2 FCW, less open_lead (3)
        check(open_at == 4'(rises - 3), $sformatf("open_at %0d, expected %0d", open_at, 4'(rises - 3)));

        // a fall alone takes the half period
        low_sample(5, 31, 1'b0);
        check(dut.decoder.no_edge == 1'b0, "falling-only code is an edge");
        check(dut.phe == 16'(phe_for(5 * 16 + 8 + 211)),
              $sformatf("fall at tap 5 gives PHE %f UI, expected %f", ui(dut.phe), phe_for(299) / 4096.0));
        check($signed(dut.phe - 16'(phe_for(88))) < -16'sd1000 || $signed(dut.phe - 16'(phe_for(88))) > 16'sd1000,
              "fall at tap 5 read as a rise");
        rise_sample(6);

        // DCO ahead: the last rise moves away from fref, PHE goes negative and fine down
        repeat (4) rise_sample(6);
        fine_before = fine;
        rise_sample(13);
        rise_sample(13);
        check($signed(dut.phe_last) < 0, $sformatf("DCO ahead gives PHE %f UI", ui(dut.phe_last)));
        check(fine < fine_before, $sformatf("DCO ahead moves fine from %0d to %0d", fine_before, fine));
        repeat (4) rise_sample(6);
        fine_before = fine;
        rise_sample(1);
        rise_sample(1);
        check($signed(dut.phe_last) > 0, $sformatf("DCO behind gives PHE %f UI", ui(dut.phe_last)));
        check(fine > fine_before, $sformatf("DCO behind moves fine from %0d to %0d", fine_before, fine));

        // ckv low at fref takes one off the count
        repeat (2) rise_sample(6);
        low_sample(2, 15, 1'b0);
        check(dut.phe == 16'(phe_for(15 * 16 + 8)),
              $sformatf("ckv low at fref gives PHE %f UI, expected %f", ui(dut.phe), phe_for(248) / 4096.0));

        // fall within two taps of tap 0, either retimer decision
        repeat (2) rise_sample(6);
        low_sample(1, 14, 1'b0);
        check(dut.phe == 16'(phe_for(14 * 16 + 8)),
              $sformatf("fall near tap 0, late retimer, PHE %f UI, expected %f", ui(dut.phe), phe_for(232) / 4096.0));
        repeat (2) rise_sample(6);
        low_sample(1, 14, 1'b1);
        check(dut.phe == 16'(phe_for(14 * 16 + 8)),
              $sformatf("fall near tap 0, early retimer, PHE %f UI, expected %f", ui(dut.phe), phe_for(232) / 4096.0));
        low_sample(0, 14, 1'b1);
        check(dut.phe == 16'(phe_for(14 * 16 + 8)),
              $sformatf("fall at tap 0, early retimer, PHE %f UI, expected %f", ui(dut.phe), phe_for(232) / 4096.0));

        // saturation without wrap, upwards then downwards
        repeat (2) rise_sample(2);
        monotonic = 1'b1;
        for (int i = 0; i < 1200; i++) begin
            fine_before = fine;
            rise_sample(2);
            if (fine < fine_before)
                monotonic = 1'b0;
        end
        check(monotonic, "fine never falls under a positive PHE");
        check(fine == 8'd255 && dut.integral_status == 16'h7f00 && dut.saturated,
              $sformatf("high limit: fine %0d, integral %h", fine, dut.integral_status));
        repeat (2) rise_sample(14);
        monotonic = 1'b1;
        for (int i = 0; i < 1200; i++) begin
            fine_before = fine;
            rise_sample(14);
            if (fine > fine_before)
                monotonic = 1'b0;
        end
        check(monotonic, "fine never rises under a negative PHE");
        check(fine == 8'd0 && dut.integral_status == 16'h8000 && dut.saturated,
              $sformatf("low limit: fine %0d, integral %h", fine, dut.integral_status));

        // loop disabled: fine returns to the preset
        host(4'd1, 16'h0018);
        check(fine == 8'd128, $sformatf("loop disabled: fine %0d, expected the preset 128", fine));

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
