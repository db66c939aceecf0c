`timescale 1ns / 1ps

// vlnggen takes ports in the order of the Verilated header, not of the
// declaration, so the wrapper has one input vector and one output vector.
module cosim_top (
    input  logic [37:0] pins_in,
    output logic [23:0] pins_out
);

    logic        ckr;
    logic [31:0] tdc_q;
    logic        parity;
    logic [3:0]  cnt;
    logic [4:0]  band;
    logic [7:0]  fine;
    logic        park;
    logic        bypass;
    logic        bias_en;
    logic        tdc_en;
    logic        refrx_low;
    logic        wide;
    logic [3:0]  open_at;
    logic        locked;
    // the host port is idle in co-simulation, and failed goes to the trace only
    /* verilator lint_off UNUSEDSIGNAL */
    logic [15:0] host_read_data;
    logic        failed;
    /* verilator lint_on UNUSEDSIGNAL */

    assign {ckr, tdc_q, parity, cnt} = pins_in;
    // bias_en leaves inverted and a kit inverter restores it, so the bridges' low state before the first
    // output event keeps the bias on
    assign pins_out = {band, fine, park, bypass, ~bias_en, tdc_en, refrx_low, wide, open_at, locked};

    amphora_logic dut (
        .ckr, .rstb(1'b1), .tdc_q, .parity, .cnt,
        .host_address(5'd0), .host_data(16'h0000), .host_write(1'b0), .host_read_data,
        .band, .fine, .park, .bypass, .bias_en, .tdc_en, .refrx_low, .wide, .open_at, .locked, .failed
    );

    // presets, in the order of the register map, addresses 0 to 11
    localparam int PresetCount = 12;
    int preset [PresetCount];

    initial begin
        int file;
        int found;

        file = $fopen("logic_preset.txt", "r");
        if (file == 0)
            $fatal(1, "cosim_top: cannot open logic_preset.txt");
        for (int i = 0; i < PresetCount; i++) begin
            found = $fscanf(file, "%d", preset[i]);
            if (found != 1)
                $fatal(1, "cosim_top: logic_preset.txt has %0d values, expected %0d", i, PresetCount);
        end
        $fclose(file);

        dut.settings.fcw = preset[0][3:0];
        dut.settings.mode = preset[1][3:0];
        dut.settings.override_band = preset[2][4:0];
        dut.settings.preset_fine = preset[3][7:0];
        dut.settings.preset_integral = preset[4][15:0];
        dut.settings.override_dco_gain = preset[5][15:0];
        dut.settings.override_tdc_norm = preset[6][15:0];
        dut.settings.override_high_half = preset[7][9:0];
        dut.settings.override_low_half = preset[8][9:0];
        dut.settings.phase_offset = preset[9][11:0];
        dut.settings.open_lead = preset[10][3:0];
        dut.settings.start_skip = preset[11][3:0];
        dut.settings.gains_written = 4'b1111;

        // The fine code stands at the preset from time zero, as after the first ckr of an override start. A run
        // that starts from the dco's settled node voltages would otherwise see code 0 until its first ckr.
        dut.filter.fine = preset[3][7:0];
    end

    // One line per ckr rise, written at the next fall when the registered
    // codes and the sample that produced them are both still in place.
    initial begin
        int file;
        realtime rise_time;

        file = $fopen("logic_trace.txt", "w");
        if (file == 0)
            $fatal(1, "cosim_top: cannot open logic_trace.txt");
        forever begin
            @(posedge ckr);
            rise_time = $realtime;
            @(negedge ckr);
            $fwrite(file, "%.3f %.5f %0d %0d %.4f %0d %h %0d %0d %0d %0d %0d\n", rise_time,
                    $itor($signed(dut.phe_last)) / 4096.0, fine, band,
                    $itor($signed(dut.filter.integral_status)) / 256.0,
                    dut.count_sample, dut.tdc_sample, dut.parity_sample, dut.state,
                    dut.tracking, locked, failed);
            $fflush(file);
        end
    end

endmodule
