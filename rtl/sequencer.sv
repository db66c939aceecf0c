module sequencer (
    input  logic        ckr,
    input  logic        rstb,
    input  logic        run,
    input  logic        override,
    input  logic        override_ready,
    input  logic [4:0]  override_band,
    input  logic        search_done,
    input  logic [4:0]  search_band,
    input  logic [9:0]  count_chosen,
    input  logic [9:0]  count_slower,
    input  logic        calibration_done,
    input  logic        calibration_failed,
    input  logic        locked_detect,
    input  logic        lost,
    input  logic [15:0] integral,
    input  logic [15:0] dco_gain,
    output logic [3:0]  state,
    output logic [4:0]  band,
    output logic        search_start,
    output logic        calibration_start,
    output logic        calibrating,
    output logic        acquiring,
    output logic        presetting,
    output logic        park,
    output logic        bypass,
    output logic        wide,
    output logic        tdc_en,
    output logic        locked,
    output logic        failed,
    output logic        band_shift,
    output logic [15:0] shift_integral
);

    localparam logic [3:0] Idle = 4'd0;
    localparam logic [3:0] BiasSettle = 4'd1;
    localparam logic [3:0] Search = 4'd2;
    localparam logic [3:0] Release = 4'd3;
    localparam logic [3:0] Calibrate = 4'd4;
    localparam logic [3:0] Acquire = 4'd5;
    localparam logic [3:0] Lock = 4'd6;
    localparam logic [3:0] Failed = 4'd7;
    localparam logic [3:0] Restart = 4'd8;

    localparam int BiasSettleCycles = 64;
    localparam int ReleaseCycles = 16;
    localparam int StepHoldoffCycles = 32;

    // fine code 112 codes from mid in Q8.8, and 64 codes for a band step that was never measured
    localparam logic signed [15:0] EdgeCodes = 16'sh7000;
    localparam logic [15:0] DefaultStep = 16'h4000;

    logic [4:0]  band_held;
    logic        starting;
    logic [6:0]  wait_left;
    logic        search_started;
    logic        calibration_started;
    logic [9:0]  count_step;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [25:0] step_product;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [15:0] band_step;
    logic        near_top;
    logic        near_bottom;

    // band step in Q8.8 codes from the two bands the search measured
    assign count_step = count_chosen - count_slower;
    assign step_product = 26'(count_step) * 26'(dco_gain);
    assign band_step = count_slower == '0 || count_step[9] ? DefaultStep
                     : step_product[25:18] != '0 ? 16'h7f00 : step_product[18:3];

    assign near_top = $signed(integral) >= EdgeCodes;
    assign near_bottom = $signed(integral) <= -EdgeCodes;

    assign calibrating = state == Calibrate;
    assign acquiring = state == Acquire || state == Lock;

    // An override start drives its codes before the first ckr, so a
    // co-simulated DCO starts at its preset band and keeps running.
    assign starting = state == Idle && override;
    assign presetting = acquiring || starting;
    assign band = starting ? override_band : state == Search ? search_band : band_held;
    assign search_start = state == Search && !search_started;
    assign calibration_start = state == Calibrate && !calibration_started;

    assign park = (state == Idle && !override) || state == BiasSettle;
    assign bypass = (state == Idle && !override) || state == BiasSettle || state == Search;
    assign wide = state == Search || state == Release || state == Calibrate;
    assign tdc_en = state != Idle || override;
    assign locked = state == Lock;
    assign failed = state == Failed;

    always_ff @(posedge ckr or negedge rstb) begin
        if (!rstb) begin
            state <= Idle;
            band_held <= 5'd16;
            wait_left <= '0;
            search_started <= 1'b0;
            calibration_started <= 1'b0;
            band_shift <= 1'b0;
            shift_integral <= '0;
        end else begin
            band_shift <= 1'b0;
            search_started <= state == Search;
            calibration_started <= state == Calibrate;

            if (!run) begin
                state <= Idle;
            end else begin
                case (state)
                    Idle: begin
                        if (override) begin
                            state <= override_ready ? Acquire : Failed;
                            band_held <= override_band;
                        end else begin
                            state <= BiasSettle;
                            wait_left <= 7'(BiasSettleCycles);
                        end
                    end

                    BiasSettle: begin
                        if (wait_left != 7'd0)
                            wait_left <= wait_left - 7'd1;
                        else
                            state <= Search;
                    end

                    Search: begin
                        band_held <= search_band;
                        if (search_done) begin
                            state <= Release;
                            wait_left <= 7'(ReleaseCycles);
                        end
                    end

                    // the bypass opens here, ahead of calibration, so its kick has settled
                    Release: begin
                        if (wait_left != 7'd0)
                            wait_left <= wait_left - 7'd1;
                        else
                            state <= Calibrate;
                    end

                    Calibrate: begin
                        if (calibration_done)
                            state <= calibration_failed ? Failed : Acquire;
                    end

                    Acquire: begin
                        if (lost)
                            state <= Restart;
                        else if (locked_detect)
                            state <= Lock;
                    end

                    Lock: begin
                        if (lost) begin
                            state <= Restart;
                        end else if (wait_left != 7'd0) begin
                            wait_left <= wait_left - 7'd1;
                        end else if (near_top && band_held != 5'd0) begin
                            band_held <= band_held - 5'd1;
                            band_shift <= 1'b1;
                            shift_integral <= -band_step;
                            wait_left <= 7'(StepHoldoffCycles);
                        end else if (near_bottom && band_held != 5'd31) begin
                            band_held <= band_held + 5'd1;
                            band_shift <= 1'b1;
                            shift_integral <= band_step;
                            wait_left <= 7'(StepHoldoffCycles);
                        end
                    end

                    // one cycle out of tracking, then the same start again
                    Restart: begin
                        if (override) begin
                            state <= Acquire;
                            band_held <= override_band;
                        end else begin
                            state <= Search;
                        end
                    end

                    Failed: ;

                    default: state <= Idle;
                endcase
            end
        end
    end

endmodule
