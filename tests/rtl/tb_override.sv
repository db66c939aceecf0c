`timescale 1ns / 1fs

`include "frontend_model.svh"

module tb_override;
    `include "logic_signals.svh"
    localparam int Fcw = 10;
    localparam int Band = 8;
    localparam int SampleLimit = 200;
    localparam int ReferenceLimit = 20000;

    `include "checks.svh"

    amphora_logic dut (.*);
    frontend_model frontend (.band, .fine, .park, .ckr, .tdc_q, .parity, .cnt);

    // a bench that stops making ckr ends here
    initial begin
        wait (frontend.references == ReferenceLimit);
        $display("FAIL reference cycle limit of %0d reached", ReferenceLimit);
        $display("%0d passed, %0d failed", passed, failed_checks + 1);
        $finish;
    end


    task automatic write_register(input logic [4:0] address, input logic [15:0] data);
        host_address = address;
        host_data = data;
        host_write = 1'b1;
        repeat (3) @(posedge ckr);
        host_write = 1'b0;
        repeat (3) @(posedge ckr);
    endtask

    function automatic real phe_ui();
        return $itor($signed(dut.phe)) / 4096.0;
    endfunction

    // Override gains from the model at the band and a fine code 10 codes off
    // the target, then acquisition from a random reference phase.
    task automatic start(input int seed, input real offset);
        real band_ghz;
        real period_ns;
        real kdco_ghz;
        real code;

        rstb = 1'b0;
        frontend.seed = seed;
        frontend.ref_phase = $itor($unsigned($random(seed)) % 1000) / 100.0;
        #20 rstb = 1'b1;

        band_ghz = frontend.top_ghz / (1.0 + frontend.band_slope * Band);
        kdco_ghz = band_ghz * frontend.fine_range / 256.0;
        period_ns = 1.0 / (Fcw * 0.1);
        code = 128.0 + (Fcw * 0.1 - band_ghz) / kdco_ghz;

        write_register(5'd1, 16'h0000);
        write_register(5'd0, 16'(Fcw));
        write_register(5'd2, 16'(Band));
        write_register(5'd3, 16'($rtoi(code + 10.0)));
        write_register(5'd4, 16'($rtoi((code - 128.0) * 256.0)));
        write_register(5'd5, 16'($rtoi(0.1 / kdco_ghz * 128.0 + 0.5)));
        write_register(5'd6, 16'($rtoi(frontend.step_ns / period_ns * 65536.0 + 0.5)));
        write_register(5'd7, 16'($rtoi(frontend.duty * period_ns / frontend.step_ns * 16.0 + 0.5)));
        write_register(5'd8, 16'($rtoi((1.0 - frontend.duty) * period_ns / frontend.step_ns * 16.0 + 0.5)));
        write_register(5'd9, 16'($rtoi(offset * 4096.0)));
        write_register(5'd1, 16'h0003);
    endtask

    // no step of 0.5 UI or more between valid samples after alignment
    task automatic replay(input int seed, input real offset, output int locked_at);
        real last;
        real worst_step;
        bit  started;
        int  aligned_at;
        bit  narrow_before;
        bit  wide_after;

        start(seed, offset);
        started = 1'b0;
        worst_step = 0.0;
        locked_at = -1;
        aligned_at = -1;
        narrow_before = 1'b0;
        wide_after = 1'b0;
        for (int k = 0; k < SampleLimit && (locked_at < 0 || k < locked_at + 40); k++) begin
            @(negedge ckr);
            #1;
            // the chain stays open until alignment and follows the count after it
            if (dut.phe_valid && aligned_at < 0)
                aligned_at = k;
            if (aligned_at < 0 && !wide)
                narrow_before = 1'b1;
            if (aligned_at >= 0 && k >= aligned_at + 2 && wide)
                wide_after = 1'b1;
            if (dut.phe_valid) begin
                if (started && (phe_ui() - last) ** 2 > worst_step ** 2)
                    worst_step = phe_ui() - last;
                last = phe_ui();
                started = 1'b1;
            end
            if (locked && locked_at < 0)
                locked_at = k;
        end
        check(started, $sformatf("seed %0d: never aligned", seed));
        check(!narrow_before, $sformatf("seed %0d: chain window narrow before alignment", seed));
        check(!wide_after, $sformatf("seed %0d: chain still wide two samples after alignment", seed));
        check(worst_step < 0.5 && worst_step > -0.5,
              $sformatf("seed %0d: PHE stepped %+.3f UI between samples", seed, worst_step));
        check(locked_at > 0, $sformatf("seed %0d: no lock within %0d samples", seed, SampleLimit));
    endtask

    initial begin
        int locked_at;
        int slowest;

        // random start phases, retimer and parity windows as at tt
        slowest = 0;
        for (int seed = 1; seed <= 24; seed++) begin
            replay(seed, 0.25, locked_at);
            if (locked_at > slowest)
                slowest = locked_at;
        end
        $display("24 random start phases: slowest lock after %0d samples", slowest);

        // the same with wider disagreement windows, as at ss_hot
        frontend.retimer_window = 0.25;
        frontend.parity_window = 0.2;
        for (int seed = 101; seed <= 112; seed++)
            replay(seed, 0.25, locked_at);
        frontend.retimer_window = 0.15;
        frontend.parity_window = 0.12;

        // fref held on the ckv fall, where the retimer and tap 0 disagree
        frontend.retimer_window = 0.25;
        for (int seed = 201; seed <= 208; seed++)
            replay(seed, frontend.duty, locked_at);
        frontend.retimer_window = 0.15;

        // a saturated integrator drops lock at the next ckr
        replay(7, 0.25, locked_at);
        @(posedge ckr);
        #1 dut.filter.integral = 26'h07f_0000;
        #0.1 check(dut.lost, "a saturated integrator does not assert loss of lock");
        @(posedge ckr);
        #0.1 check(!locked, "lock held through a saturated integrator");

        $display("%0d passed, %0d failed", passed, failed_checks);
        $finish;
    end

endmodule
