// behavioural stand-in for vcount in the settling run: 4-bit count on ckv rising, register on ckr, tdc window from open_at,
// running lsb to the tdc parity flop
`timescale 1ps/1fs

module behav_vcount (
    input  [7:0] in,
    output [5:0] out
);
    wire       ckv = in[7];
    wire       ckr = in[6];
    wire       rstb = in[5];
    wire       wide = in[4];
    wire [3:0] open_at = in[3:0];

    reg [3:0] count = 4'd0;
    reg [3:0] held = 4'd0;
    reg       armed = 1'b0;
    reg       open = 1'b0;
    reg       lsb = 1'b0;

    assign out = {open, lsb, held};

    // delays are first estimates of the tspc stages
    always @(posedge ckv or negedge rstb)
        if (!rstb) count <= 4'd0;
        else count <= #80 count + 4'd1;

    always @(posedge ckr) held <= #90 count;

    // two driver stages after the lsb flop
    always @(count[0]) lsb <= #40 count[0];

    // the match is registered on the next ckv rise, so the window opens one cycle after the count reaches open_at
    always @(posedge ckv or posedge ckr)
        if (ckr) armed <= #60 1'b0;
        else if (count == open_at) armed <= #60 1'b1;

    always @(armed or ckr or wide) open = !ckr && (armed || wide);
endmodule
