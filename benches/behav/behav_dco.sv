// behavioural stand-in for the dco in the settling run: ring frequency from a fine-code table fitted to the dco bench
`timescale 1ps/1fs

module behav_dco (
    input  [8:0] in,
    output reg   out
);
    wire       park = in[8];
    wire [7:0] fine = in[7:0];

    real period [0:255];
    real duty, phase, rate, need, tick, value;
    integer file, k, got;

    // out is the inverse of ckv: a transistor inverter follows the bridge
    initial begin
        file = $fopen("behav_dco.txt", "r");
        if (file == 0) $fatal(1, "behav_dco: cannot open behav_dco.txt");
        got = $fscanf(file, "%f %f %f", tick, duty, phase);
        if (got != 3) $fatal(1, "behav_dco: bad first line in behav_dco.txt");
        for (k = 0; k < 256; k = k + 1) begin
            got = $fscanf(file, "%f", value);
            if (got != 1) $fatal(1, "behav_dco: short table in behav_dco.txt");
            period[k] = value;
        end
        $fclose(file);

        // phase counts whole periods from the last ckv rising edge
        out = (phase < duty) ? 1'b0 : 1'b1;
        forever begin
            if (park) begin
                out = 1'b1;
                phase = 0.0;
                wait (!park);
            end
            rate = 1.0 / period[fine];
            need = ((out == 1'b0 ? duty : 1.0) - phase) / rate;
            if (need <= tick) begin
                #(need);
                if (out == 1'b0) begin
                    phase = duty;
                    out = 1'b1;
                end else begin
                    phase = 0.0;
                    out = 1'b0;
                end
            end else begin
                #(tick);
                phase = phase + tick * rate;
            end
        end
    end
endmodule
