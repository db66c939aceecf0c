module sequencer (
    input  logic        ckr,
    input  logic        rstb,
    input  logic        run,
    input  logic        override,
    input  logic        override_ready,
    input  logic [4:0]  override_band,
    input  logic        search_done,
    input  logic [4:0]  search_band,
    input  logic [11:0] count_faster,
    input  logic [11:0] count_chosen,
    input  logic [11:0] count_slower,
    input  logic [7:0]  bypass_hold,
    input  logic [7:0]  wake_settle,
    input  logic        standby_request,
    input  logic        wake_request,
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
    output logic        bias_en,
    output logic        refrx_low,
    output logic        standby,
    output logic        waking,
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
    localparam logic [3:0] Standby = 4'd9;
    localparam logic [3:0] WakeSettle = 4'd10;
    localparam logic [3:0] WakeRelease = 4'd11;

    localparam int BiasSettleCycles = 64;
    localparam int StepHoldoffCycles = 32;

    // fine code 112 codes from mid in Q8.8, and 64 codes for a band step that was never measured
    localparam logic signed [15:0] EdgeCodes = 16'sh7000;
    localparam logic [15:0] DefaultStep = 16'h4000;

    logic [4:0]  band_held;
    logic        starting;
    logic [7:0]  wait_left;
    logic        search_started;
    logic        calibration_started;
    logic [11:0] count_up;
    logic [11:0] count_down;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [27:0] up_product;
    logic [27:0] down_product;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [15:0] step_up;
    logic [15:0] step_down;
    logic        near_top;
    logic        near_bottom;
    logic        shift_faster;

    // band steps to the faster and the slower neighbour in Q8.8 codes, from the search's 256-cycle counts
    assign count_up = count_faster - count_chosen;
    assign count_down = count_chosen - count_slower;
    assign up_product = 28'(count_up) * 28'(dco_gain);
    assign down_product = 28'(count_down) * 28'(dco_gain);
    assign step_up = count_faster == '0 || count_up[11] ? DefaultStep
                   : up_product[27:22] != '0 ? 16'h7f00 : up_product[22:7];
    assign step_down = count_slower == '0 || count_down[11] ? DefaultStep
                     : down_product[27:22] != '0 ? 16'h7f00 : down_product[22:7];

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

    assign standby = state == Standby;
    assign waking = state == WakeSettle || state == WakeRelease;

    assign park = (state == Idle && !override) || state == BiasSettle || state == Standby || state == WakeSettle;
    // The bypass stays closed until bypass_hold cycles after the search's last band switch, which covers the
    // gate's settling after park's release. Calibration then runs with it open, so that it reads the gain the
    // loop sees, less any share of each fine step that the gate takes back.
    // Wake follows the same rule from park's release.
    assign bypass = (state == Idle && !override) || state == BiasSettle || state == Search || state == Release
                 || state == Standby || waking;
    assign wide = state == Search || state == Release || state == Calibrate;
    assign tdc_en = (state != Idle || override) && state != Standby;
    assign bias_en = state != Standby;
    assign refrx_low = state == Standby;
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
            shift_faster <= 1'b0;
            shift_integral <= '0;
        end else begin
            band_shift <= 1'b0;

            // the band moves on the edge at which the filter takes the shift, so band and code change together
            if (band_shift && state == Lock)
                band_held <= shift_faster ? band_held - 5'd1 : band_held + 5'd1;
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
                            wait_left <= 8'(BiasSettleCycles);
                        end
                    end

                    BiasSettle: begin
                        if (wait_left != 8'd0)
                            wait_left <= wait_left - 8'd1;
                        else
                            state <= Search;
                    end

                    Search: begin
                        band_held <= search_band;
                        if (search_done) begin
                            state <= Release;
                            wait_left <= bypass_hold;
                        end
                    end

                    // the final band lands on entry, and the count runs from there
                    Release: begin
                        if (wait_left != 8'd0)
                            wait_left <= wait_left - 8'd1;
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
                        else if (standby_request)
                            state <= Standby;
                        else if (locked_detect)
                            state <= Lock;
                    end

                    Lock: begin
                        if (lost) begin
                            state <= Restart;
                        end else if (standby_request && !band_shift) begin
                            state <= Standby;
                        end else if (wait_left != 8'd0) begin
                            wait_left <= wait_left - 8'd1;
                        end else if (near_top && band_held != 5'd0) begin
                            shift_faster <= 1'b1;
                            band_shift <= 1'b1;
                            shift_integral <= -step_up;
                            wait_left <= 8'(StepHoldoffCycles);
                        end else if (near_bottom && band_held != 5'd31) begin
                            shift_faster <= 1'b0;
                            band_shift <= 1'b1;
                            shift_integral <= step_down;
                            wait_left <= 8'(StepHoldoffCycles);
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

                    // codes, integrator and gains stay as they were
                    Standby: begin
                        if (wake_request) begin
                            state <= WakeSettle;
                            wait_left <= wake_settle;
                        end
                    end

                    // bias and receiver settle with park still held
                    WakeSettle: begin
                        if (wait_left != 8'd0) begin
                            wait_left <= wait_left - 8'd1;
                        end else begin
                            state <= WakeRelease;
                            wait_left <= bypass_hold < 8'd2 ? 8'd2 : bypass_hold;
                        end
                    end

                    WakeRelease: begin
                        if (wait_left != 8'd0)
                            wait_left <= wait_left - 8'd1;
                        else
                            state <= Acquire;
                    end

                    Failed: ;

                    default: state <= Idle;
                endcase
            end
        end
    end

endmodule
