// Phases are Q4.12 in UI, so PHR, PHV and PHE wrap at 16 UI and PHE reads as
// two's complement within +-8 UI.
module phase_detector (
    input  logic        ckr,
    input  logic        rstb,
    input  logic        enable,
    input  logic [3:0]  fcw,
    input  logic [11:0] phase_offset,
    input  logic [15:0] tdc_norm,
    input  logic [3:0]  start_skip,
    input  logic [10:0] rise_time,
    input  logic        no_edge,
    input  logic        level,
    input  logic        fall_near,
    input  logic [3:0]  count,
    output logic [15:0] phe,
    output logic        phe_valid,
    output logic        tracking,
    output logic [15:0] phe_last
);

    logic [3:0]  phr_integer;
    logic        enable_last;
    logic [3:0]  skip_left;

    logic        start;
    logic        waiting;
    logic        align;
    logic        run;
    logic [15:0] elapsed;
    logic [3:0]  phv;
    logic [15:0] phr;
    logic [15:0] phe_low;
    logic [15:0] phe_high;
    logic [15:0] step_low;
    logic [15:0] step_high;
    logic [15:0] distance_low;
    logic [15:0] distance_high;
    logic [3:0]  correction;
    logic [15:0] phe_run;

    // elapsed time since the last ckv rise, rise_time (Q7.4) times 1/T_V (Q0.16)
    assign elapsed = 16'((27'(rise_time) * 27'(tdc_norm) + 27'd128) >> 8);

    // The count register holds every rise before the ckv fall that made ckr,
    // which includes one rise after fref when ckv was low at fref.
    assign phv = level ? count : count - 4'd1;

    // PHE = PHR - PHV + epsilon, with PHV the rises up to fref and
    // epsilon = -(time since the last rise) / T_V. PHV is the corrected count
    // itself, since accumulating its increments mod 16 only adds a constant,
    // and the start alignment removes that.
    assign phr = {phr_integer, phase_offset};
    assign phe_low = phr - {phv, 12'h000} - elapsed;
    assign phe_high = phe_low - 16'h1000;

    // With a ckv fall within two taps of tap 0 the retimer may have fired on
    // that fall, so the count is N or N + 1. The one nearer the last PHE wins.
    assign step_low = phe_low - phe_last;
    assign step_high = phe_high - phe_last;

    assign distance_low = step_low[15] ? -step_low : step_low;
    assign distance_high = step_high[15] ? -step_high : step_high;

    // a code with no edge repeats the last PHE
    always_comb begin
        if (no_edge)
            phe_run = phe_last;
        else if (fall_near && distance_high < distance_low)
            phe_run = phe_high;
        else
            phe_run = phe_low;
    end

    // start sequence
    assign start = enable && !enable_last;
    assign waiting = enable && !tracking && (start ? start_skip != 4'd0 : skip_left != 4'd0);
    assign align = enable && !tracking && !waiting && !no_edge;
    assign run = enable && tracking;

    // integer-only alignment keeps the fractional offset
    assign correction = 4'((phe_low + 16'h0800) >> 12);

    always_comb begin
        if (align)
            phe = phe_low - {correction, 12'h000};
        else if (run)
            phe = phe_run;
        else
            phe = '0;
    end

    assign phe_valid = align || run;

    always_ff @(posedge ckr or negedge rstb) begin
        if (!rstb) begin
            phr_integer <= '0;
            enable_last <= 1'b0;
            skip_left <= '0;
            tracking <= 1'b0;
            phe_last <= '0;
        end else begin
            enable_last <= enable;
            phr_integer <= phr_integer + fcw - (align ? correction : 4'd0);
            tracking <= enable && (tracking || align);

            if (start)
                skip_left <= (start_skip == 4'd0) ? 4'd0 : start_skip - 4'd1;
            else if (waiting)
                skip_left <= skip_left - 4'd1;
            else
                skip_left <= '0;

            if (phe_valid)
                phe_last <= phe;
        end
    end

endmodule
