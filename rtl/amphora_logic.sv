module amphora_logic (
    input  logic        ckr,
    input  logic        rstb,
    input  logic [31:0] tdc_q,
    input  logic [3:0]  cnt,
    input  logic [3:0]  host_address,
    input  logic [15:0] host_data,
    input  logic        host_write,
    output logic [15:0] host_read_data,
    output logic [4:0]  band,
    output logic [7:0]  fine,
    output logic        park,
    output logic        bias_en,
    output logic        tdc_en,
    output logic        refrx_low,
    output logic        wide,
    output logic [3:0]  open_at
);

    logic [3:0]  fcw;
    logic [5:0]  mode;
    logic [7:0]  preset_fine;
    logic [15:0] preset_integral;
    logic [15:0] dco_gain;
    logic [15:0] tdc_norm;
    logic [9:0]  high_half_period;
    logic [11:0] phase_offset;
    logic [3:0]  open_lead;
    logic [3:0]  start_skip;

    logic [31:0] tdc_sample;
    logic [3:0]  count_sample;
    logic [10:0] rise_time;
    logic        no_edge;
    logic        level;
    logic        fall_near;
    logic [15:0] phe;
    logic        phe_valid;
    logic        tracking;
    logic [15:0] phe_last;
    logic [15:0] integral_status;
    logic        saturated;

    regs settings (
        .ckr, .rstb,
        .host_address, .host_data, .host_write, .host_read_data,
        .status_phe(phe_last),
        .status_fine(fine),
        .status_integral(integral_status),
        .status_flags({saturated, tracking, no_edge, fall_near, level}),
        .fcw, .mode, .band, .preset_fine, .preset_integral, .dco_gain, .tdc_norm,
        .high_half_period, .phase_offset, .open_lead, .start_skip
    );

    assign {refrx_low, tdc_en, bias_en, wide, park} = mode[5:1];

    // The TDC flops hold from fref and the count register changes just after
    // ckr rises, so both are taken on the falling edge and belong to one fref.
    always_ff @(negedge ckr or negedge rstb) begin
        if (!rstb) begin
            tdc_sample <= '0;
            count_sample <= '0;
        end else begin
            tdc_sample <= tdc_q;
            count_sample <= cnt;
        end
    end

    tdc_decode decoder (
        .tdc_q(tdc_sample), .high_half_period,
        .rise_time, .no_edge, .level, .fall_near
    );

    phase_detector detector (
        .ckr, .rstb,
        .enable(mode[0]),
        .fcw, .phase_offset, .tdc_norm, .start_skip,
        .rise_time, .no_edge, .level, .fall_near,
        .count(count_sample),
        .phe, .phe_valid, .tracking, .phe_last
    );

    loop_filter filter (
        .ckr, .rstb,
        .run(phe_valid),
        .phe, .dco_gain, .preset_fine, .preset_integral,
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
