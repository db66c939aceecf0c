`timescale 1ns / 1ps

module tb_reset;

    logic        ckr = 1'b0;
    logic        rstb = 1'b1;
    logic [31:0] tdc_q = 32'h0000_00ff;
    logic        parity = 1'b1;
    logic [3:0]  cnt = 4'd5;
    logic [4:0]  host_address = '0;
    logic [15:0] host_data = '0;
    logic        host_write = 1'b0;
    logic [15:0] host_read_data;
    logic [4:0]  band;
    logic [7:0]  fine;
    logic        park;
    logic        bypass;
    logic        bias_en;
    logic        tdc_en;
    logic        refrx_low;
    logic        wide;
    logic [3:0]  open_at;
    logic        locked;
    logic        failed;

    amphora_logic dut (.*);

    `include "checks.svh"

    task automatic check_known(input string when);
        check((^{host_read_data, band, fine, park, bypass, bias_en, tdc_en, refrx_low, wide, open_at, locked,
                 failed}) !== 1'bx,
              $sformatf("unknown output %s: band %b fine %b park %b bypass %b bias_en %b tdc_en %b refrx_low %b wide %b open_at %b locked %b failed %b read %b",
                        when, band, fine, park, bypass, bias_en, tdc_en, refrx_low, wide, open_at, locked, failed,
                        host_read_data));
    endtask

    task automatic reference();
        #2 ckr = 1'b1;
        #5 ckr = 1'b0;
        #3;
    endtask

    task automatic write_register(input logic [4:0] address, input logic [15:0] data);
        host_address = address;
        host_data = data;
        host_write = 1'b1;
        repeat (3) reference();
        host_write = 1'b0;
        repeat (3) reference();
    endtask

    // reset value of every writable register, by address
    logic [15:0] reset_value [12];

    initial begin
        reset_value = '{16'd10, 16'h0001, 16'd16, 16'd128, 16'h0000, 16'h0000, 16'h0000, 16'h0000, 16'h0000,
                        16'd1024, 16'd3, 16'd0};

        // every output known in reset and after it, before any ckr edge
        #1 rstb = 1'b0;
        #1;
        check_known("in reset");
        check(park && !locked && !failed && fine == 8'd128 && band == 5'd16,
              $sformatf("reset outputs: park %b locked %b failed %b fine %0d band %0d", park, locked, failed,
                        fine, band));
        reference();
        check_known("after a ckr cycle in reset");
        #1 rstb = 1'b1;

        // hold the sequencer idle while reading back
        write_register(5'd1, 16'h0000);
        for (int k = 0; k < 4; k++) begin
            reference();
            check_known("after reset");
        end

        for (int address = 0; address < 12; address++) begin
            host_address = 5'(address);
            repeat (3) reference();
            check(host_read_data === (address == 1 ? 16'h0000 : reset_value[address]),
                  $sformatf("address %0d reads %h, expected %h", address, host_read_data, reset_value[address]));
        end
        for (int address = 12; address < 32; address++) begin
            host_address = 5'(address);
            repeat (3) reference();
            check((^host_read_data) !== 1'bx, $sformatf("address %0d reads %b", address, host_read_data));
        end

        // status in idle: not calibrated, no override gains
        host_address = 5'd16;
        repeat (3) reference();
        check(host_read_data[6:5] == 2'b00 && host_read_data[1:0] == 2'b00,
              $sformatf("status reads %h in idle", host_read_data));

        // override without written gains fails instead of using reset values
        write_register(5'd1, 16'h0003);
        repeat (2) reference();
        check(failed && !locked, $sformatf("override with unwritten gains: failed %b, locked %b", failed, locked));
        check_known("after an override without gains");

        // one write through the synchroniser
        write_register(5'd2, 16'd21);
        host_address = 5'd2;
        repeat (3) reference();
        check(host_read_data == 16'd21, $sformatf("override_band write reads %0d, expected 21", host_read_data));

        // the reset sequence runs with every output known
        write_register(5'd1, 16'h0000);
        write_register(5'd1, 16'h0001);
        for (int k = 0; k < 100; k++) begin
            reference();
            check_known($sformatf("in the start-up sequence, cycle %0d", k));
        end
        check(!park && bypass && wide, $sformatf("band search: park %b bypass %b wide %b", park, bypass, wide));

        $display("%0d passed, %0d failed", passed, failed_checks);
        $finish;
    end

endmodule
