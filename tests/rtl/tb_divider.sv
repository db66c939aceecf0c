`timescale 1ns / 1ps

module tb_divider;

    logic        ckr = 1'b0;
    logic        rstb = 1'b1;
    logic        start = 1'b0;
    logic [31:0] dividend;
    logic [23:0] divisor;
    logic [31:0] quotient;
    logic        busy;

    localparam int CycleLimit = 40;

    divider dut (.*);

    `include "checks.svh"

    task automatic tick();
        #4 ckr = 1'b1;
        #5 ckr = 1'b0;
        #1;
    endtask

    task automatic divide(input logic [31:0] numerator, input logic [23:0] denominator);
        int cycles;
        dividend = numerator;
        divisor = denominator;
        start = 1'b1;
        tick();
        start = 1'b0;
        cycles = 0;
        while (busy && cycles < CycleLimit) begin
            tick();
            cycles++;
        end
        check(cycles == 32, $sformatf("%0d / %0d took %0d cycles", numerator, denominator, cycles));
        check(quotient == numerator / denominator,
              $sformatf("%0d / %0d reads %0d, expected %0d", numerator, denominator, quotient, numerator / denominator));
    endtask

    initial begin
        #1 rstb = 1'b0;
        #1 rstb = 1'b1;
        divide(32'd1 << 20, 24'd384);
        divide(32'h8000_0000, 24'd98304);
        divide(32'hffff_ffff, 24'hff_ffff);
        divide(32'd7, 24'd9);
        divide(32'd123_456_789, 24'd1);
        divide(32'd3_000_000_000, 24'd12_345);
        $display("%0d passed, %0d failed", passed, failed_checks);
        $finish;
    end

endmodule
