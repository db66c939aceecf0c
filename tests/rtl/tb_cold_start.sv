`timescale 1ns / 1fs

`include "frontend_model.svh"

module tb_cold_start;
    `include "logic_signals.svh"
    localparam int CycleLimit = 2000;
    localparam int DriftCycles = 2000;
    localparam real DriftPerCycle = 50.0e-6;
    localparam int ReferenceLimit = 40000;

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


    task automatic host_write_register(input logic [4:0] address, input logic [15:0] data);
        host_address = address;
        host_data = data;
        host_write = 1'b1;
        repeat (3) @(posedge ckr);
        host_write = 1'b0;
        repeat (3) @(posedge ckr);
    endtask

    function automatic real band_ghz(input int band_code);
        return frontend.top_ghz / (1.0 + frontend.band_slope * band_code);
    endfunction

    // band whose mid code lands nearest the target
    function automatic int nearest_band(input real target_ghz);
        int best = 0;
        for (int b = 1; b < 32; b++)
            if ((band_ghz(b) - target_ghz) ** 2 < (band_ghz(best) - target_ghz) ** 2)
                best = b;
        return best;
    endfunction

    task automatic start(input int fcw, input real scale, input real step_ns, input real phase, input int seed);
        rstb = 1'b0;
        frontend.top_ghz = 1.75 * scale;
        frontend.step_ns = step_ns;
        frontend.ref_phase = phase;
        frontend.seed = seed;
        #20 rstb = 1'b1;
        if (fcw != 10)
            host_write_register(5'd0, 16'(fcw));
    endtask

    // cycles from reset to lock, or -1
    task automatic wait_lock(output int cycles);
        cycles = -1;
        for (int k = 0; k < CycleLimit; k++) begin
            @(posedge ckr);
            if (locked || failed) begin
                cycles = locked ? k : -1;
                break;
            end
        end
    endtask

    task automatic read_register(input logic [4:0] address, output logic [15:0] value);
        host_address = address;
        repeat (3) @(posedge ckr);
        #1 value = host_read_data;
    endtask

    task automatic cold_start(input string name, input int fcw, input real scale, input real step_ns,
                              input real phase, input int seed);
        int cycles;
        real target_ghz;
        real period_ns;
        real kdco_ghz;
        logic [15:0] gain;
        logic [15:0] norm;
        real gain_error;
        real norm_error;
        real worst;

        start(fcw, scale, step_ns, phase, seed);
        wait_lock(cycles);
        check(cycles > 0, $sformatf("%s: no lock within %0d cycles (state %0d, failed %b)", name, CycleLimit,
                                    dut.state, failed));
        if (cycles <= 0)
            return;

        target_ghz = fcw * 0.1;
        // the search resolves one count in 16 reference cycles, 6.25 MHz
        check((band_ghz(band) - target_ghz) ** 2 <= ((band_ghz(nearest_band(target_ghz)) - target_ghz) ** 2) + 0.0125 ** 2,
              $sformatf("%s: band %0d, nearest to mid code is %0d", name, band, nearest_band(target_ghz)));

        // calibration against the model at the band in use and the mid code
        period_ns = 1.0 / band_ghz(band);
        kdco_ghz = band_ghz(band) * frontend.fine_range / 256.0;
        read_register(5'd22, gain);
        read_register(5'd23, norm);
        gain_error = ($itor(gain) / 128.0) / (0.1 / kdco_ghz) - 1.0;
        norm_error = ($itor(norm) / 65536.0) / (step_ns / period_ns) - 1.0;
        check(gain_error < 0.05 && gain_error > -0.05,
              $sformatf("%s: f_R/K_DCO reads %.2f, model %.2f", name, $itor(gain) / 128.0, 0.1 / kdco_ghz));
        check(norm_error < 0.05 && norm_error > -0.05,
              $sformatf("%s: tdc_norm reads %.5f, model %.5f", name, $itor(norm) / 65536.0, step_ns / period_ns));

        // in lock for 64 more cycles, inside the lock window
        worst = 0.0;
        repeat (64) begin
            @(posedge ckr);
            #1;
            if ($itor($signed(dut.phe_last)) ** 2 > worst ** 2)
                worst = $itor($signed(dut.phe_last)) / 4096.0;
            if (!locked)
                break;
        end
        check(locked, $sformatf("%s: lock lost within 64 cycles", name));
        $display("%s: locked after %0d cycles at band %0d, fine %0d, f_R/K_DCO %.2f (%+.1f%%), tdc_norm %.5f (%+.1f%%), worst PHE %+.3f UI",
                 name, cycles, band, fine, $itor(gain) / 128.0, 100 * gain_error, $itor(norm) / 65536.0,
                 100 * norm_error, worst);
    endtask

    task automatic drift(input string name, input int fcw, input real scale, input real step_ns);
        int cycles;
        int start_band;
        bit held;
        real worst;

        start(fcw, scale, step_ns, 0.4, 21);
        wait_lock(cycles);
        check(cycles > 0, $sformatf("%s: no lock before the drift", name));
        start_band = band;
        held = 1'b1;
        for (int k = 0; k < DriftCycles && band == 5'(start_band); k++) begin
            @(posedge ckr);
            frontend.top_ghz = frontend.top_ghz * (1.0 - DriftPerCycle);
            held = held && locked;
        end
        worst = 0.0;
        repeat (200) begin
            @(posedge ckr);
            #1;
            held = held && locked;
            if ($itor($signed(dut.phe_last)) ** 2 > (worst * 4096.0) ** 2)
                worst = $itor($signed(dut.phe_last)) / 4096.0;
        end
        check(band == 5'(start_band - 1), $sformatf("%s: band %0d after the drift, expected %0d", name, band,
                                                    start_band - 1));
        check(held, $sformatf("%s: lock lost across the band step", name));
        check(worst < 0.1 && worst > -0.1, $sformatf("%s: PHE peaks at %+.3f UI after the band step", name, worst));
        $display("%s: band %0d to %0d, integrator %.1f codes, fine %0d, worst PHE %+.3f UI after the step", name,
                 start_band, band, $itor($signed(dut.integral_status)) / 256.0, fine, worst);
    endtask

    initial begin
        int cycles;

        cold_start("tt fcw 10", 10, 1.0, 0.0427, 0.3, 1);
        cold_start("ss fcw 11", 11, 0.7, 0.0557, 0.7, 2);
        cold_start("ss fcw 7", 7, 0.7, 0.0557, 1.1, 3);
        cold_start("ff fcw 7", 7, 1.35, 0.0334, 0.2, 4);
        cold_start("ff fcw 11", 11, 1.35, 0.0334, 0.9, 5);
        for (int phase = 0; phase < 8; phase++)
            cold_start($sformatf("ff fcw 7 phase %0d", phase), 7, 1.35, 0.0334, 0.125 * phase + 0.05, 10 + phase);

        // a slow drift of the dco moves the fine code to its end, and lock holds across a band step
        drift("tt fcw 10 drift", 10, 1.0, 0.0427);

        // no band reaches 1.1 GHz
        start(11, 0.4, 0.0427, 0.5, 6);
        wait_lock(cycles);
        check(cycles < 0 && failed && !locked, $sformatf("slow dco: failed %b, locked %b", failed, locked));

        // bands 8 and faster run above 1.6 GHz, where the count aliases
        frontend.band_slope = 0.29;
        start(11, 5.67 / 1.75, 0.0427, 0.5, 7);
        wait_lock(cycles);
        check(band == 5'd14, $sformatf("aliasing bands: band %0d, expected 14", band));
        frontend.band_slope = 0.0935;

        $display("%0d passed, %0d failed", passed, failed_checks);
        $finish;
    end

endmodule
