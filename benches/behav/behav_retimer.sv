// behavioural stand-in for the retimer, used only in the behavioural closure: fref sampled on the ckv falling edge
`timescale 1ps/1fs

module behav_retimer (
    input  [2:0] in,
    output reg   out
);
    wire fref = in[2];
    wire ckv = in[1];
    wire park = in[0];

    reg sampled = 1'b0;

    initial out = 1'b0;

    always @(negedge ckv) sampled <= #120 park ? 1'b0 : fref;

    always @(sampled or park or fref) out = park ? fref : sampled;
endmodule
