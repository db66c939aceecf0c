`timescale 1ns / 1ps

module tb_lock_detect;

    logic        ckr = 1'b0;
    logic        rstb = 1'b1;
    logic        tracking = 1'b0;
    logic        phe_valid = 1'b1;
    logic [15:0] phe = '0;
    logic [12:0] tdc_norm_coarse;
    logic        saturated = 1'b0;
    logic        locked;
    logic        lost;

    lock_detect dut (.*);

    `include "checks.svh"

    task automatic tick();
        #4 ckr = 1'b1;
        #5 ckr = 1'b0;
        #1;
    endtask

    task automatic set_step(input real step_ui);
        tdc_norm_coarse = 13'($rtoi(step_ui * 8192.0));
    endtask

    task automatic set_phe(input real value);
        phe = 16'($rtoi(value * 4096.0));
    endtask

    // cycles with PHE held until lock, or -1 within a limit
    task automatic cycles_to_lock(input real value, input int limit, output int cycles);
        tracking = 1'b0;
        tick();
        tracking = 1'b1;
        set_phe(value);
        cycles = -1;
        for (int k = 1; k <= limit; k++) begin
            tick();
            if (locked) begin
                cycles = k;
                break;
            end
        end
    endtask

    initial begin
        int cycles;
        int lost_at;

        #1 rstb = 1'b0;
        #1 rstb = 1'b1;

        // lock after 32 cycles inside 0.05 UI where the TDC step is small
        set_step(0.02);
        cycles_to_lock(0.045, 100, cycles);
        check(cycles == 32, $sformatf("locked after %0d cycles at 0.045 UI, expected 32", cycles));
        cycles_to_lock(0.055, 100, cycles);
        check(cycles < 0, "locked at 0.055 UI with a 0.02 UI step");

        // two steps where the step is wider, as at ss_hot and FCW 11
        set_step(0.0605);
        cycles_to_lock(0.115, 100, cycles);
        check(cycles == 32, $sformatf("locked after %0d cycles at 0.115 UI with a 0.0605 UI step", cycles));
        cycles_to_lock(0.125, 100, cycles);
        check(cycles < 0, "locked at 0.125 UI with a 0.0605 UI step");

        // a run broken at cycle 20 starts again
        cycles_to_lock(0.0, 20, cycles);
        set_phe(0.3);
        tick();
        set_phe(0.0);
        cycles = 0;
        while (!locked && cycles < 100) begin
            tick();
            cycles++;
        end
        check(cycles == 32, $sformatf("locked %0d cycles after a broken run, expected 32", cycles));

        // loss of lock is held off for 100 cycles after acquisition
        cycles_to_lock(0.0, 40, cycles);
        set_phe(0.3);
        lost_at = -1;
        for (int k = 1; k <= 120 && lost_at < 0; k++) begin
            #1 if (lost) lost_at = k + 32;
            tick();
        end
        check(lost_at == 101, $sformatf("loss of lock at cycle %0d after acquisition, expected 101", lost_at));

        // after the hold-off, the fourth cycle outside 0.25 UI
        tracking = 1'b0;
        tick();
        tracking = 1'b1;
        set_phe(0.0);
        repeat (110) tick();
        check(locked, "not locked after 110 cycles at zero PHE");
        set_phe(-0.26);
        lost_at = -1;
        for (int k = 1; k <= 10 && lost_at < 0; k++) begin
            if (lost) lost_at = k;
            tick();
        end
        check(lost_at == 4, $sformatf("loss of lock on outside cycle %0d, expected 4", lost_at));
        check(!locked, "locked after loss of lock");

        // 0.24 UI never loses lock, and past the hold-off 0.4 UI does after four samples
        tracking = 1'b0;
        tick();
        tracking = 1'b1;
        set_phe(0.0);
        repeat (110) tick();
        set_phe(0.24);
        repeat (20) begin
            check(!lost, "loss of lock at 0.24 UI");
            tick();
        end
        set_phe(0.4);
        lost_at = -1;
        for (int k = 1; k <= 10 && lost_at < 0; k++) begin
            if (lost) lost_at = k;
            tick();
        end
        check(lost_at == 4, $sformatf("loss of lock on outside cycle %0d at 0.4 UI, expected 4", lost_at));

        // a saturated integrator is loss of lock at once, hold-off or not
        tracking = 1'b0;
        tick();
        tracking = 1'b1;
        set_phe(0.0);
        tick();
        saturated = 1'b1;
        #0.1 check(lost, "saturated integrator inside the hold-off is not loss of lock");
        saturated = 1'b0;
        repeat (110) tick();
        check(locked, "not locked before the saturation case");
        saturated = 1'b1;
        #0.1 check(lost, "saturated integrator in lock is not loss of lock");
        tick();
        check(!locked, "still locked after a saturated integrator");
        saturated = 1'b0;

        // a missing PHE counts as outside
        tracking = 1'b0;
        tick();
        tracking = 1'b1;
        repeat (110) tick();
        phe_valid = 1'b0;
        lost_at = -1;
        for (int k = 1; k <= 10 && lost_at < 0; k++) begin
            if (lost) lost_at = k;
            tick();
        end
        check(lost_at == 4, $sformatf("loss of lock on missing PHE cycle %0d, expected 4", lost_at));

        $display("%0d passed, %0d failed", passed, failed_checks);
        $finish;
    end

endmodule
