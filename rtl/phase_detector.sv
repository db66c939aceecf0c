// Phases are Q4.12 in UI, so PHR, PHV and PHE wrap at 16 UI and PHE reads as
// two's complement within +-8 UI.
module phase_detector (
    input  logic        ckr,
    input  logic        rstb,
    input  logic        run,
    input  logic [3:0]  fcw,
    input  logic [11:0] phase_offset,
    input  logic [15:0] tdc_norm,
    input  logic [3:0]  start_skip,
    input  logic [3:0]  count,
    input  logic        parity,
    input  logic        level,
    input  logic        near_rise,
    input  logic        phase_valid,
    input  logic [10:0] rise_time,
    output logic [3:0]  count_at_fref,
    output logic [15:0] phe,
    output logic        phe_valid,
    output logic        aligned,
    output logic        tracking
);

    logic [3:0]  phr_integer;
    logic [3:0]  count_last;
    logic        increment_good;
    logic        increment_good_last;
    logic [3:0]  skip_left;

    /* verilator lint_off UNUSEDSIGNAL */
    logic [26:0] elapsed_product;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [15:0] elapsed;
    logic [15:0] theta;
    logic [15:0] phe_raw;
    logic [3:0]  correction;
    logic        ready;

    // The count register holds every rise up to the ckv fall that made ckr,
    // which is N or N + 1 for the N rises up to fref. Tap 0 settles the
    // choice except just after a fall, where the retimer may still take that
    // fall and parity decides (tdc_decode's near_rise).
    assign count_at_fref = (near_rise ? level : count[0] == parity) ? count : count - 4'd1;

    // time since the last rise in UI, rise_time (Q7.4) times 1/T_V (Q0.16)
    assign elapsed_product = 27'(rise_time) * 27'(tdc_norm) + 27'd128;
    assign elapsed = elapsed_product[23:8];

    assign theta = {count_at_fref, 12'h000} + elapsed;
    assign phe_raw = {phr_integer, phase_offset} - theta;

    // ready to align
    assign increment_good = (count_at_fref - count_last) == fcw;
    assign ready = increment_good && increment_good_last && phase_valid && skip_left == 4'd0;

    assign aligned = run && !tracking && ready;
    assign correction = 4'((phe_raw + 16'h0800) >> 12);

    // integer-only alignment keeps the quarter-period offset
    assign phe = aligned ? phe_raw - {correction, 12'h000} : phe_raw;
    assign phe_valid = run && phase_valid && (tracking || aligned);

    always_ff @(posedge ckr or negedge rstb) begin
        if (!rstb) begin
            phr_integer <= '0;
            count_last <= '0;
            increment_good_last <= 1'b0;
            skip_left <= '0;
            tracking <= 1'b0;
        end else begin
            phr_integer <= phr_integer + fcw - (aligned ? correction : 4'd0);
            count_last <= count_at_fref;
            increment_good_last <= increment_good;
            tracking <= run && (tracking || aligned);

            if (!run)
                skip_left <= start_skip;
            else if (skip_left != 4'd0)
                skip_left <= skip_left - 4'd1;
        end
    end

endmodule
