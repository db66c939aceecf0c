// Tap i holds ckv as it was i steps before fref, so the first transition from
// tap 0 is the latest ckv edge and its position is its age in steps.
module tdc_decode (
    input  logic [31:0] tdc_q,
    input  logic [9:0]  high_half_period,
    input  logic [9:0]  low_half_period,
    input  logic        halves_valid,
    output logic        level,
    output logic        no_edge,
    output logic [4:0]  edge_tap,
    output logic        second_found,
    output logic [4:0]  second_tap,
    output logic        full_period,
    output logic [10:0] rise_time,
    output logic        phase_valid,
    output logic        near_rise
);

    logic [31:0] code;
    logic [30:0] transition;
    logic        first_found;
    logic        third_found;
    logic        rise_seen;

    logic [10:0] first_age;
    logic [10:0] second_length;
    logic [10:0] first_limit;
    logic [10:0] second_limit;
    logic        implausible;

    // bubble suppression
    assign code[0] = tdc_q[0];
    assign code[31] = tdc_q[31];
    assign code[30:1] = (tdc_q[29:0] & tdc_q[30:1]) | (tdc_q[30:1] & tdc_q[31:2]) | (tdc_q[29:0] & tdc_q[31:2]);

    assign transition = code[30:0] ^ code[31:1];

    // first three transitions from tap 0
    always_comb begin
        first_found = 1'b0;
        second_found = 1'b0;
        third_found = 1'b0;
        edge_tap = '0;
        second_tap = '0;
        for (int i = 0; i < 31; i++) begin
            if (transition[i]) begin
                if (!first_found) begin
                    first_found = 1'b1;
                    edge_tap = 5'(i);
                end else if (!second_found) begin
                    second_found = 1'b1;
                    second_tap = 5'(i);
                end else begin
                    third_found = 1'b1;
                end
            end
        end
    end

    assign level = code[0];
    assign no_edge = !first_found;
    assign full_period = third_found;

    // ages in steps, Q7.4, with each edge half a tap past its flop
    assign first_age = {2'b00, edge_tap, 4'b1000};
    assign second_length = {2'b00, second_tap - edge_tap, 4'b0000};

    // The latest rise is the first transition with ckv high at fref, the
    // second with ckv low. Beyond the chain it is the fall plus the measured
    // high half, which is only known after calibration.
    assign rise_seen = level ? first_found : second_found;

    always_comb begin
        if (level)
            rise_time = first_age;
        else if (second_found)
            rise_time = {2'b00, second_tap, 4'b1000};
        else
            rise_time = first_age + {1'b0, high_half_period};
    end

    // A window that opens late leaves a false edge where the chain started,
    // so a level held longer than its half period marks the code as unusable.
    assign first_limit = {1'b0, level ? high_half_period : low_half_period} + 11'd32;
    assign second_limit = {1'b0, level ? low_half_period : high_half_period} + 11'd32;
    assign implausible = halves_valid && first_found
        && (first_age > first_limit || (second_found && second_length > second_limit));

    assign phase_valid = first_found && !implausible && (rise_seen || halves_valid);

    // Parity takes the new count only for fref some 110 to 190 ps after a
    // rise, so it still holds the count before the latest rise in the early
    // high half, and is right from the fall on. The retimer takes the
    // fall that tap 0 has just seen as late as a few steps after it (3.5
    // steps of code at ss_hot and 1.1 GHz), so tap 0 misjudges the count
    // just after a fall. Tap 0 decides through the whole high half and the
    // last quarter of the low half, parity in the first three quarters.
    always_comb begin
        if (!first_found)
            near_rise = 1'b0;
        else if (level)
            near_rise = 1'b1;
        else if (halves_valid)
            near_rise = {first_age, 2'b00} > 13'(low_half_period) * 13'd3;
        else
            near_rise = edge_tap >= 5'd6;
    end

endmodule
