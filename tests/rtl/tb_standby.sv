`timescale 1ns / 1fs

`include "frontend_model.svh"

module tb_standby;
    `include "logic_signals.svh"
    localparam int Fcw = 10;
    localparam int Band = 8;
    localparam int Wakes = 16;
    localparam int StandbyCycles = 20;
    localparam int RelockLimit = 400;
    localparam int ReferenceLimit = 40000;
    localparam logic [3:0] RestartState = 4'd8;
    localparam logic [3:0] StandbyState = 4'd9;

    `include "checks.svh"

    // longest run of samples outside 0.25 UI after any wake, so that the hold-off is shown to matter
    int longest_outside = 0;

    amphora_logic dut (.*);
    frontend_model frontend (.band, .fine, .park, .ckr, .tdc_q, .parity, .cnt);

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

    task automatic read_register(input logic [4:0] address, output logic [15:0] data);
        host_address = address;
        repeat (3) @(posedge ckr);
        #1 data = host_read_data;
    endtask

    task automatic start();
        real band_ghz;
        real period_ns;
        real kdco_ghz;
        real code;

        rstb = 1'b0;
        frontend.seed = 5;
        frontend.ref_phase = 3.7;
        #20 rstb = 1'b1;

        band_ghz = frontend.top_ghz / (1.0 + frontend.band_slope * Band);
        kdco_ghz = band_ghz * frontend.fine_range / 256.0;
        period_ns = 1.0 / (Fcw * 0.1);
        code = 128.0 + (Fcw * 0.1 - band_ghz) / kdco_ghz;

        write_register(5'd1, 16'h0000);
        write_register(5'd0, 16'(Fcw));
        write_register(5'd2, 16'(Band));
        write_register(5'd3, 16'($rtoi(code)));
        write_register(5'd4, 16'($rtoi((code - 128.0) * 256.0)));
        write_register(5'd5, 16'($rtoi(0.1 / kdco_ghz * 128.0 + 0.5)));
        write_register(5'd6, 16'($rtoi(frontend.step_ns / period_ns * 65536.0 + 0.5)));
        write_register(5'd7, 16'($rtoi(frontend.duty * period_ns / frontend.step_ns * 16.0 + 0.5)));
        write_register(5'd8, 16'($rtoi((1.0 - frontend.duty) * period_ns / frontend.step_ns * 16.0 + 0.5)));
        write_register(5'd1, 16'h0003);
    endtask

    // Standby from lock, a frequency drift of drift while parked, then a wake with the ring restarting
    // restart_ns after park falls.
    task automatic standby_and_wake(input int index, input real drift, input real restart_ns);
        logic [4:0]  band_before;
        logic [7:0]  fine_before;
        logic [15:0] integral_before;
        logic [15:0] gain_before;
        logic [15:0] read;
        bit          kept;
        bit          outputs_good;
        bit          lost_seen;
        int          park_cycles;
        int          closed_cycles;
        int          first_sample;
        int          locked_at;
        int          cycle;
        int          outside;
        real         first_phe;
        string       name;

        name = $sformatf("wake %0d (drift %+.1f%%, restart %.3f ns)", index, drift * 100.0, restart_ns);
        write_register(5'd1, 16'h0007);
        #1 check(dut.state == StandbyState, {name, ": standby not taken from lock"});
        band_before = band;
        fine_before = fine;
        integral_before = dut.integral_status;
        gain_before = dut.dco_gain;

        // parked with every code kept
        kept = 1'b1;
        outputs_good = 1'b1;
        for (int k = 0; k < StandbyCycles; k++) begin
            @(posedge ckr);
            #1;
            kept &= band == band_before && fine == fine_before && dut.integral_status == integral_before
                    && dut.dco_gain == gain_before;
            outputs_good &= park && !tdc_en && refrx_low && !bias_en && bypass && !locked;
        end
        check(kept, {name, ": a code or the integrator moved in standby"});
        check(outputs_good, {name, ": park, tdc_en, refrx_low, bias_en or bypass wrong in standby"});
        read_register(5'd16, read);
        check(read[7] && !read[8], {name, $sformatf(": status reads %h in standby", read)});

        frontend.top_ghz = frontend.top_ghz * (1.0 + drift);
        frontend.restart_delay = restart_ns;

        host_address = 5'd1;
        host_data = 16'h000b;
        host_write = 1'b1;
        for (cycle = 0; cycle < 8 && dut.state == StandbyState; cycle++) begin
            @(posedge ckr);
            #1;
            if (cycle == 2)
                host_write = 1'b0;
        end
        check(dut.state != StandbyState, {name, ": wake not taken"});

        park_cycles = 1;
        outputs_good = 1'b1;
        while (park && park_cycles < 1000) begin
            outputs_good &= bias_en && !refrx_low && tdc_en && bypass;
            @(posedge ckr);
            #1;
            park_cycles++;
        end
        host_write = 1'b0;
        check(outputs_good, {name, ": bias, receiver, tdc or bypass wrong while park is held"});
        check(park_cycles >= dut.wake_settle,
              {name, $sformatf(": park fell %0d cycles after the wake, wake_settle is %0d", park_cycles,
                               dut.wake_settle)});
        check(fine == fine_before && dut.integral_status == integral_before,
              {name, ": code or integrator lost at park's release"});

        closed_cycles = 0;
        first_sample = -1;
        locked_at = -1;
        lost_seen = 1'b0;
        kept = 1'b1;
        outside = 0;
        for (cycle = 1; cycle <= RelockLimit && (locked_at < 0 || cycle < locked_at + 20); cycle++) begin
            @(negedge ckr);
            #1;
            if (bypass)
                closed_cycles = cycle;
            if (dut.phe_valid && first_sample < 0) begin
                first_sample = cycle;
                first_phe = $itor($signed(dut.phe)) / 4096.0;
            end
            if (first_sample < 0)
                kept &= fine == fine_before && dut.integral_status == integral_before;
            lost_seen |= dut.lost || dut.state == RestartState;
            if (dut.phe_valid && ($signed(dut.phe) > 1024 || $signed(dut.phe) < -1024)) begin
                outside++;
                if (outside > longest_outside)
                    longest_outside = outside;
            end else if (dut.phe_valid) begin
                outside = 0;
            end
            if (locked && locked_at < 0)
                locked_at = cycle;
        end
        check(closed_cycles >= dut.bypass_hold,
              {name, $sformatf(": bypass open %0d cycles after park's release, hold %0d", closed_cycles,
                               dut.bypass_hold)});
        check(first_sample >= 2, {name, $sformatf(": first sample at ckr %0d after park fell", first_sample)});
        check(first_sample > closed_cycles,
              {name, $sformatf(": first sample at ckr %0d, bypass closed to %0d", first_sample, closed_cycles)});
        check(kept, {name, ": code or integrator moved before the first sample"});
        check(first_phe < 0.5 && first_phe >= -0.5,
              {name, $sformatf(": first PHE %+.3f UI after integer re-alignment", first_phe)});
        check(dut.settings.phase_offset == 12'd1024, {name, ": phase offset changed"});
        check(!lost_seen, {name, ": loss of lock asserted after the wake"});
        check(locked_at > 0, {name, $sformatf(": no lock within %0d cycles of park's release", RelockLimit)});
        read_register(5'd16, read);
        check(!read[7] && !read[8] && read[0], {name, $sformatf(": status reads %h after relock", read)});
        read_register(5'd1, read);
        check(read[3:0] == 4'h3, {name, $sformatf(": mode reads %h after the wake", read[3:0])});
        if (locked_at > 0)
            $display("%s: first sample at ckr %0d, PHE %+.3f UI, locked at ckr %0d", name, first_sample, first_phe,
                     locked_at);
    endtask

    initial begin
        int waited;

        start();
        waited = 0;
        while (!locked && waited < 400) begin
            @(posedge ckr);
            waited++;
        end
        check(locked, "no lock from the override start");
        repeat (40) @(posedge ckr);

        // wake phases a sixteenth of a 1 GHz period apart, the drift alternating in sign
        for (int index = 0; index < Wakes; index++)
            standby_and_wake(index, index % 2 == 0 ? 0.03 : -0.03, 0.0625 * index + 0.01);

        check(longest_outside >= 4, $sformatf("no wake held PHE outside 0.25 UI for 4 samples (%0d)", longest_outside));
        $display("longest run outside 0.25 UI after a wake: %0d samples", longest_outside);

        // a wake written outside standby does nothing
        write_register(5'd1, 16'h000b);
        check(dut.state != StandbyState && !park, "a wake outside standby moved the sequencer");
        check(dut.settings.mode == 4'h3, "a wake outside standby left mode bits set");

        $display("%0d passed, %0d failed", passed, failed_checks);
        $finish;
    end

endmodule
