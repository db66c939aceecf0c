module tdc_decode (
    input  logic [31:0] tdc_q,
    input  logic [9:0]  high_half_period,
    output logic [10:0] rise_time,
    output logic        no_edge,
    output logic        level,
    output logic        fall_near
);

    logic       rise_found;
    logic       fall_found;
    logic [4:0] rise_tap;
    logic [4:0] fall_tap;

    // first edge of each kind from tap 0
    always_comb begin
        rise_found = 1'b0;
        fall_found = 1'b0;
        rise_tap = '0;
        fall_tap = '0;
        for (int i = 30; i >= 0; i--) begin
            if (tdc_q[i] && !tdc_q[i + 1]) begin
                rise_found = 1'b1;
                rise_tap = 5'(i);
            end
            if (!tdc_q[i] && tdc_q[i + 1]) begin
                fall_found = 1'b1;
                fall_tap = 5'(i);
            end
        end
    end

    // edge at tap i + 0.5, in steps with four fraction bits
    always_comb begin
        if (rise_found)
            rise_time = {2'b00, rise_tap, 4'b1000};
        else
            rise_time = {2'b00, fall_tap, 4'b1000} + {1'b0, high_half_period};
    end

    assign no_edge = !rise_found && !fall_found;
    assign level = tdc_q[0];
    assign fall_near = fall_found && (fall_tap <= 5'd1);

endmodule
