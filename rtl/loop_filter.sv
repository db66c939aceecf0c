// The integrator holds rho * (f_R / K_DCO) * sum(PHE) in fine LSBs (Q10.16),
// which is rho * sum(PHE) scaled once by the gain register. Clamping it there
// keeps its share of the code inside the fine range exactly.
module loop_filter (
    input  logic        ckr,
    input  logic        rstb,
    input  logic        update,
    input  logic        hold,
    input  logic [15:0] phe,
    input  logic [15:0] dco_gain,
    input  logic [7:0]  load_fine,
    input  logic [15:0] load_integral,
    input  logic        shift,
    input  logic [15:0] shift_integral,
    output logic [7:0]  fine,
    output logic [15:0] integral_status,
    output logic        saturated
);

    localparam logic signed [25:0] IntegralMax = 26'sd127 <<< 16;
    localparam logic signed [25:0] IntegralMin = -(26'sd128 <<< 16);

    logic [25:0]        integral;
    logic signed [32:0] scaled;
    logic signed [36:0] proportional_full;
    logic signed [27:0] proportional;
    logic signed [32:0] increment_full;
    logic signed [22:0] increment;
    logic signed [26:0] integral_sum;
    logic signed [25:0] integral_next;
    logic signed [28:0] otw;
    logic signed [28:0] otw_rounded;
    logic signed [12:0] code;
    logic [7:0]         fine_next;
    logic signed [26:0] shifted;
    logic signed [16:0] shift_rounded;
    logic signed [12:0] shifted_code;

    // PHE (Q4.12) times f_R/K_DCO (Q9.7) gives fine LSBs in Q13.19
    assign scaled = $signed(phe) * $signed({1'b0, dco_gain});

    // alpha = 7/32 and rho = 1/128, rounded to 16 fraction bits
    assign proportional_full = (37'(scaled) <<< 3) - 37'(scaled) + 37'sd128;
    assign proportional = 28'(proportional_full >>> 8);
    assign increment_full = scaled + 33'sd512;
    assign increment = 23'(increment_full >>> 10);

    always_comb begin
        integral_sum = 27'($signed(integral)) + 27'(increment);
        if (integral_sum > 27'(IntegralMax))
            integral_next = IntegralMax;
        else if (integral_sum < 27'(IntegralMin))
            integral_next = IntegralMin;
        else
            integral_next = 26'(integral_sum);
    end

    // fine = 128 + round(OTW), held inside the code range
    assign otw = 29'(integral_next) + 29'(proportional);
    assign otw_rounded = otw + 29'sd32768;
    assign code = 13'sd128 + 13'(otw_rounded >>> 16);

    assign fine_next = code > 13'sd255 ? 8'd255 : code < 13'sd0 ? 8'd0 : 8'(code);

    // Band step in lock. The code moves with the integrator in the same cycle, because a code left behind for
    // one cycle at the new band is a whole band step of frequency error, about 0.5 UI by the next sample.
    assign shifted = 27'($signed(integral)) + 27'({{3{shift_integral[15]}}, shift_integral, 8'h00});
    assign shift_rounded = 17'($signed(shift_integral)) + 17'sd128;
    assign shifted_code = 13'({5'd0, fine}) + 13'(shift_rounded >>> 8);

    always_ff @(posedge ckr or negedge rstb) begin
        if (!rstb) begin
            fine <= 8'd128;
            integral <= '0;
        end else if (shift) begin
            integral <= shifted > 27'(IntegralMax) ? IntegralMax
                      : shifted < 27'(IntegralMin) ? IntegralMin : 26'(shifted);
            fine <= shifted_code > 13'sd255 ? 8'd255 : shifted_code < 13'sd0 ? 8'd0 : 8'(shifted_code);
        end else if (update) begin
            fine <= fine_next;
            integral <= integral_next;
        end else if (!hold) begin
            fine <= load_fine;
            integral <= {{2{load_integral[15]}}, load_integral, 8'h00};
        end
    end

    assign integral_status = integral[23:8];
    assign saturated = integral == IntegralMax || integral == IntegralMin;

endmodule
