module amphora_logic (
    input  logic        ckr,
    input  logic        rstb,
    input  logic [31:0] tdc_q,
    input  logic        parity,
    input  logic [3:0]  cnt,
    input  logic [4:0]  host_address,
    input  logic [15:0] host_data,
    input  logic        host_write,
    output logic [15:0] host_read_data,
    output logic [4:0]  band,
    output logic [7:0]  fine,
    output logic        park,
    output logic        bypass,
    output logic        bias_en,
    output logic        tdc_en,
    output logic        refrx_low,
    output logic        wide,
    output logic [3:0]  open_at,
    output logic        locked,
    output logic        failed
);

    logic [3:0]  fcw;
    // bit 3 reads back 0, since its write clears it
    /* verilator lint_off UNUSEDSIGNAL */
    logic [3:0]  mode;
    /* verilator lint_on UNUSEDSIGNAL */
    logic        wake;
    logic [7:0]  wake_settle;
    logic        standby;
    logic        waking;
    logic        kept;
    logic [4:0]  override_band;
    logic [7:0]  preset_fine;
    logic [15:0] preset_integral;
    logic [15:0] override_dco_gain;
    logic [15:0] override_tdc_norm;
    logic [9:0]  override_high_half;
    logic [9:0]  override_low_half;
    logic [11:0] phase_offset;
    logic [3:0]  open_lead;
    logic [3:0]  start_skip;
    logic [7:0]  bypass_hold;
    logic [3:0]  gains_written;

    logic [31:0] tdc_sample;
    logic        parity_sample;
    logic [3:0]  count_sample;

    logic        override;
    logic        calibrated;
    logic [15:0] dco_gain;
    logic [15:0] tdc_norm;
    logic [9:0]  high_half_period;
    logic [9:0]  low_half_period;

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
    // alignment is seen by the traces and the replay bench only
    /* verilator lint_off UNUSEDSIGNAL */
    logic        aligned;
    /* verilator lint_on UNUSEDSIGNAL */
    logic        tracking;
    logic        sequence_wide;
    logic [15:0] phe_last;

    logic [15:0] integral_status;
    logic        saturated;
    logic [7:0]  load_fine;
    logic [15:0] load_integral;

    logic [3:0]  state;
    logic        search_start;
    logic        search_done;
    logic [4:0]  search_band;
    logic [11:0] count_faster;
    logic [11:0] count_chosen;
    logic [11:0] count_slower;
    logic        calibration_start;
    logic        calibration_done;
    logic        calibration_failed;
    logic [7:0]  calibration_fine;
    logic [9:0]  measured_high_half;
    logic [9:0]  measured_low_half;
    logic [15:0] measured_tdc_norm;
    logic [15:0] measured_dco_gain;
    logic [7:0]  calibrated_fine;
    logic [15:0] calibrated_integral;
    logic        calibrating;
    logic        acquiring;
    logic        presetting;
    logic        locked_detect;
    logic        lost;
    logic        band_shift;
    logic [15:0] shift_integral;

    regs settings (
        .ckr, .rstb,
        .host_address, .host_data, .host_write, .host_read_data,
        .status_flags({waking, standby, &gains_written, calibrated, no_edge, saturated, tracking, failed, locked}),
        .status_state(state),
        .status_phe(phe_last),
        .status_fine(fine),
        .status_integral(integral_status),
        .status_band(band),
        .measured_dco_gain, .measured_tdc_norm, .measured_high_half, .measured_low_half,
        .fcw, .mode, .override_band, .preset_fine, .preset_integral,
        .override_dco_gain, .override_tdc_norm, .override_high_half, .override_low_half,
        .phase_offset, .open_lead, .start_skip, .bypass_hold, .wake_settle, .wake, .gains_written
    );

    // The TDC flops hold from fref and the count register changes just after
    // ckr rises, so both are taken on the falling edge and belong to one fref.
    always_ff @(negedge ckr or negedge rstb) begin
        if (!rstb) begin
            tdc_sample <= '0;
            parity_sample <= 1'b0;
            count_sample <= '0;
        end else begin
            tdc_sample <= tdc_q;
            parity_sample <= parity;
            count_sample <= cnt;
        end
    end

    // gains in use
    assign override = mode[1];
    assign dco_gain = override ? override_dco_gain : measured_dco_gain;
    assign tdc_norm = override ? override_tdc_norm : measured_tdc_norm;
    assign high_half_period = override ? override_high_half : measured_high_half;
    assign low_half_period = override ? override_low_half : measured_low_half;

    always_ff @(posedge ckr or negedge rstb) begin
        if (!rstb)
            calibrated <= 1'b0;
        else if (calibration_start)
            calibrated <= 1'b0;
        else if (calibration_done)
            calibrated <= !calibration_failed;
    end

    tdc_decode decoder (
        .tdc_q(tdc_sample), .high_half_period, .low_half_period,
        .halves_valid(override ? &gains_written : calibrated),
        .level, .no_edge, .edge_tap, .second_found, .second_tap, .full_period,
        .rise_time, .phase_valid, .near_rise
    );

    phase_detector detector (
        .ckr, .rstb,
        .run(acquiring),
        .fcw, .phase_offset, .tdc_norm, .start_skip,
        .count(count_sample), .parity(parity_sample),
        .level, .near_rise, .phase_valid, .rise_time,
        .count_at_fref, .phe, .phe_valid, .aligned, .tracking
    );

    always_ff @(posedge ckr or negedge rstb) begin
        if (!rstb)
            phe_last <= '0;
        else if (!acquiring)
            phe_last <= '0;
        else if (phe_valid)
            phe_last <= phe;
    end

    band_search search (
        .ckr, .rstb,
        .start(search_start), .fcw, .count(count_sample), .full_period,
        .band(search_band), .done(search_done),
        .count_faster, .count_chosen, .count_slower
    );

    calibration calibrate (
        .ckr, .rstb,
        .start(calibration_start), .fcw, .center(8'd128),
        .count_at_fref, .level, .no_edge, .edge_tap, .second_found, .second_tap,
        .fine(calibration_fine), .done(calibration_done), .failed(calibration_failed),
        .high_half_period(measured_high_half), .low_half_period(measured_low_half),
        .tdc_norm(measured_tdc_norm), .dco_gain(measured_dco_gain),
        .preset_fine(calibrated_fine), .preset_integral(calibrated_integral)
    );

    lock_detect detect (
        .ckr, .rstb,
        .tracking, .phe_valid, .phe, .tdc_norm_coarse(tdc_norm[15:3]), .saturated,
        .locked(locked_detect), .lost
    );

    sequencer control (
        .ckr, .rstb,
        .run(mode[0]), .override, .override_ready(&gains_written), .override_band,
        .search_done, .search_band, .count_faster, .count_chosen, .count_slower, .bypass_hold, .wake_settle,
        .standby_request(mode[2]), .wake_request(wake),
        .calibration_done, .calibration_failed,
        .locked_detect, .lost, .integral(integral_status), .dco_gain,
        .state, .band, .search_start, .calibration_start,
        .calibrating, .acquiring, .presetting,
        .park, .bypass, .wide(sequence_wide), .tdc_en, .bias_en, .refrx_low, .standby, .waking, .locked, .failed,
        .band_shift, .shift_integral
    );

    // An override start has no calibration ahead of it, so the chain stays
    // open until alignment: every sample then has a code and a parity, and the
    // window that follows comes from counts read right.
    assign wide = sequence_wide || (override && !tracking);

    // codes held until the loop runs
    always_comb begin
        if (calibrating) begin
            load_fine = calibration_fine;
            load_integral = '0;
        end else if (presetting) begin
            load_fine = override ? preset_fine : calibrated_fine;
            load_integral = override ? preset_integral : calibrated_integral;
        end else begin
            load_fine = 8'd128;
            load_integral = '0;
        end
    end

    // Standby keeps the code and the integrator until the loop tracks again, through an acquisition that
    // would otherwise load its preset.
    always_ff @(posedge ckr or negedge rstb) begin
        if (!rstb)
            kept <= 1'b0;
        else if (standby)
            kept <= 1'b1;
        else if (tracking || !(waking || acquiring))
            kept <= 1'b0;
    end

    loop_filter filter (
        .ckr, .rstb,
        .update(phe_valid), .hold((tracking && !phe_valid) || standby || kept),
        .phe, .dco_gain, .load_fine, .load_integral,
        .shift(band_shift), .shift_integral,
        .fine, .integral_status, .saturated
    );

    // The sample holds the rises up to fref k, and in lock fref k + 2 comes a
    // quarter period after rise count + 2 FCW. The chain opens one ckv cycle
    // after the running count reaches open_at, so count + 2 FCW - 3 opens it
    // 2.25 periods before that fref.
    always_ff @(posedge ckr or negedge rstb) begin
        if (!rstb)
            open_at <= '0;
        else
            open_at <= count_sample + {fcw[2:0], 1'b0} - open_lead;
    end

endmodule
