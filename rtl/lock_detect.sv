module lock_detect (
    input  logic        ckr,
    input  logic        rstb,
    input  logic        tracking,
    input  logic        phe_valid,
    input  logic [15:0] phe,
    input  logic [12:0] tdc_norm_coarse,
    input  logic        saturated,
    output logic        locked,
    output logic        lost
);

    // 0.05 UI and 0.25 UI in Q4.12, 1 us in reference cycles
    localparam logic [15:0] LockWindowMin = 16'd205;
    localparam logic [15:0] LossWindow = 16'd1024;
    localparam int LockCycles = 32;
    localparam int LossCycles = 4;
    localparam int HoldoffCycles = 100;

    logic [15:0] magnitude;
    logic [15:0] two_steps;
    logic [15:0] lock_window;
    logic        in_window;
    logic        out_of_window;
    logic [5:0]  inside_run;
    logic [2:0]  outside_run;
    logic [6:0]  holdoff_left;

    assign magnitude = phe[15] ? -phe : phe;

    // two TDC steps, the top bits of tdc_norm (Q0.16) read as Q4.12
    assign two_steps = {3'b000, tdc_norm_coarse};
    assign lock_window = two_steps > LockWindowMin ? two_steps : LockWindowMin;

    assign in_window = phe_valid && magnitude <= lock_window;
    assign out_of_window = !phe_valid || magnitude > LossWindow;

    assign lost = tracking && (saturated || (holdoff_left == 7'd0 && out_of_window && outside_run >= 3'(LossCycles - 1)));

    always_ff @(posedge ckr or negedge rstb) begin
        if (!rstb) begin
            locked <= 1'b0;
            inside_run <= '0;
            outside_run <= '0;
            holdoff_left <= 7'(HoldoffCycles);
        end else if (!tracking || lost) begin
            locked <= 1'b0;
            inside_run <= '0;
            outside_run <= '0;
            holdoff_left <= 7'(HoldoffCycles);
        end else begin
            if (!in_window)
                inside_run <= '0;
            else if (inside_run != 6'(LockCycles))
                inside_run <= inside_run + 6'd1;

            if (inside_run == 6'(LockCycles - 1) && in_window)
                locked <= 1'b1;

            if (!out_of_window)
                outside_run <= '0;
            else if (outside_run != 3'(LossCycles))
                outside_run <= outside_run + 3'd1;

            // a band step in lock is judged like any other sample, so its transient can drop lock
            if (holdoff_left != 7'd0)
                holdoff_left <= holdoff_left - 7'd1;
        end
    end

endmodule
