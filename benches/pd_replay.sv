`timescale 1ns / 1ps

// Replays TDC samples through the logic's own decoder and phase detector.
//
//   vvp pd_replay.vvp +samples=FILE +fcw=10 +tdc_norm=2798 +high_half=152 +low_half=232 +phase_offset=1024
//
// The plusargs are the raw register values: fcw an integer, tdc_norm the TDC
// step over the ckv period in Q0.16 (UI x 65536), high_half and low_half the
// ckv half periods in TDC steps in Q6.4 (steps x 16), phase_offset the
// fraction of PHR in Q0.12 (UI x 4096). FILE holds one sample a line,
// "tdc_q_hex parity count", with count the registered 4-bit value in decimal.
// Each sample prints "sample N phe P", P in UI, or "sample N phe nan" for a
// code that gives no phase, and the sample that aligns PHR also prints
// "aligned N". Before alignment P carries an arbitrary whole number of UI.
module pd_replay;

    logic        ckr = 1'b0;
    logic        rstb = 1'b1;
    logic [3:0]  fcw;
    logic [11:0] phase_offset;
    logic [15:0] tdc_norm;
    logic [9:0]  high_half_period;
    logic [9:0]  low_half_period;
    logic [31:0] tdc_q = '0;
    logic        parity = 1'b0;
    logic [3:0]  count = '0;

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

    tdc_decode decoder (
        .tdc_q, .high_half_period, .low_half_period, .halves_valid(1'b1),
        .level, .no_edge, .edge_tap, .second_found, .second_tap, .full_period,
        .rise_time, .phase_valid, .near_rise
    );

    phase_detector detector (
        .ckr, .rstb, .run(1'b1), .fcw, .phase_offset, .tdc_norm, .start_skip(4'd0),
        .count, .parity, .level, .near_rise, .phase_valid, .rise_time,
        .count_at_fref, .phe, .phe_valid, .aligned, .tracking
    );

    function automatic int required(input string name);
        int value;
        if (!$value$plusargs({name, "=%d"}, value))
            $fatal(1, "pd_replay: +%s is missing", name);
        return value;
    endfunction

    initial begin
        string path;
        string line;
        int file;
        int fields;
        int sample;
        int parity_value;
        int count_value;
        logic [31:0] code;
        string rest;

        if (!$value$plusargs("samples=%s", path))
            $fatal(1, "pd_replay: +samples=FILE is missing");
        fcw = 4'(required("fcw"));
        tdc_norm = 16'(required("tdc_norm"));
        high_half_period = 10'(required("high_half"));
        low_half_period = 10'(required("low_half"));
        phase_offset = 12'(required("phase_offset"));

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "pd_replay: cannot open %s", path);

        #1 rstb = 1'b0;
        #1 rstb = 1'b1;

        sample = 0;
        while ($fgets(line, file) > 0) begin
            if (line == "\n" || line == "")
                continue;
            rest = "";
            fields = $sscanf(line, "%h %d %d %s", code, parity_value, count_value, rest);
            if (fields != 3 || (^code) === 1'bx || parity_value < 0 || parity_value > 1
                || count_value < 0 || count_value > 15)
                $fatal(1, "pd_replay: %s line %0d is garbled: %s", path, sample + 1, line);

            tdc_q = code;
            parity = 1'(parity_value);
            count = 4'(count_value);
            #1;
            if (phase_valid)
                $display("sample %0d phe %.5f", sample, $itor($signed(phe)) / 4096.0);
            else
                $display("sample %0d phe nan", sample);
            if (aligned)
                $display("aligned %0d", sample);
            #4 ckr = 1'b1;
            #5 ckr = 1'b0;
            sample++;
        end
        $fclose(file);

        if (sample == 0)
            $fatal(1, "pd_replay: %s holds no samples", path);
        $finish;
    end

endmodule
