// behavioural stand-in for the tdc, used only in the behavioural closure: 32 taps of ckv delayed by one step each, sampled at fref
`timescale 1ps/1fs

module behav_tdc (
    input  [3:0]      in,
    output reg [31:0] out
);
    wire fref = in[3];
    wire ckv = in[2];
    wire open = in[1];
    wire en = in[0];
    wire chain = ckv & open;

    localparam DEPTH = 16;
    real    when [0:DEPTH-1];
    reg     level [0:DEPTH-1];
    real    step, clock_to_q, sample;
    reg [31:0] taps;
    integer file, got, k, j;

    initial begin
        out = 32'd0;
        for (k = 0; k < DEPTH; k = k + 1) begin
            when[k] = -1.0e9;
            level[k] = 1'b0;
        end
        file = $fopen("behav_tdc.txt", "r");
        if (file == 0) $fatal(1, "behav_tdc: cannot open behav_tdc.txt");
        got = $fscanf(file, "%f %f", step, clock_to_q);
        if (got != 2) $fatal(1, "behav_tdc: bad line in behav_tdc.txt");
        $fclose(file);
    end

    // newest chain edge first
    always @(chain) begin
        for (k = DEPTH - 1; k > 0; k = k - 1) begin
            when[k] = when[k-1];
            level[k] = level[k-1];
        end
        when[0] = $realtime;
        level[0] = chain;
    end

    // tap k holds the chain input as it was k steps before fref
    always @(posedge fref) if (en) begin
        for (k = 0; k < 32; k = k + 1) begin
            sample = $realtime - k * step;
            taps[k] = level[DEPTH-1];
            for (j = DEPTH - 1; j >= 0; j = j - 1)
                if (when[j] <= sample) taps[k] = level[j];
        end
        out <= #(clock_to_q) taps;
    end
endmodule
