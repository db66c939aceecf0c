module divider (
    input  logic        ckr,
    input  logic        rstb,
    input  logic        start,
    input  logic [31:0] dividend,
    input  logic [23:0] divisor,
    output logic [31:0] quotient,
    output logic        busy
);

    logic [23:0] remainder;
    logic [5:0]  bits_left;
    logic [24:0] trial;

    assign trial = {remainder, quotient[31]} - {1'b0, divisor};
    assign busy = bits_left != 6'd0;

    // restoring division, one quotient bit a cycle
    always_ff @(posedge ckr or negedge rstb) begin
        if (!rstb) begin
            remainder <= '0;
            quotient <= '0;
            bits_left <= '0;
        end else if (start) begin
            remainder <= '0;
            quotient <= dividend;
            bits_left <= 6'd32;
        end else if (busy) begin
            if (!trial[24]) begin
                remainder <= trial[23:0];
                quotient <= {quotient[30:0], 1'b1};
            end else begin
                remainder <= {remainder[22:0], quotient[31]};
                quotient <= {quotient[30:0], 1'b0};
            end
            bits_left <= bits_left - 6'd1;
        end
    end

endmodule
