`timescale 1ns / 1ps

module tb_reset;

    logic        ckr = 1'b0;
    logic        rstb = 1'b1;
    logic [31:0] tdc_q = 32'h0000_00ff;
    logic [3:0]  cnt = 4'd5;
    logic [3:0]  host_address = '0;
    logic [15:0] host_data = '0;
    logic        host_write = 1'b0;
    logic [15:0] host_read_data;
    logic [4:0]  band;
    logic [7:0]  fine;
    logic        park;
    logic        bias_en;
    logic        tdc_en;
    logic        refrx_low;
    logic        wide;
    logic [3:0]  open_at;

    int passed = 0;
    int failed = 0;

    amphora_logic dut (.*);

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s", what);
        end
    endtask

    task automatic check_known(input string when);
        check((^{host_read_data, band, fine, park, bias_en, tdc_en, refrx_low, wide, open_at}) !== 1'bx,
              $sformatf("unknown output %s: band %b fine %b park %b bias_en %b tdc_en %b refrx_low %b wide %b open_at %b read %b",
                        when, band, fine, park, bias_en, tdc_en, refrx_low, wide, open_at, host_read_data));
    endtask

    task automatic reference();
        #2 ckr = 1'b1;
        #5 ckr = 1'b0;
        #3;
    endtask

    // reset value of every register, by address
    logic [15:0] reset_value [15];

    initial begin
        reset_value = '{16'd10, 16'h0018, 16'd16, 16'd128, 16'h0000, 16'd18304, 16'd2490, 16'd211, 16'd1024,
                        16'd3, 16'd2, 16'h0000, 16'd128, 16'h0000, 16'h0000};
        #1 rstb = 1'b0;
        #1;
        check_known("in reset");
        reference();
        check_known("after a ckr cycle in reset");
        #1 rstb = 1'b1;
        repeat (4) begin
            reference();
            check_known("after reset");
        end

        // the status flags after reset hold level high from the sample
        for (int address = 0; address < 15; address++) begin
            host_address = 4'(address);
            repeat (3) reference();
            if (address == 14)
                check(host_read_data == 16'h0001, $sformatf("address 14 reads %h, expected 0001", host_read_data));
            else
                check(host_read_data == reset_value[address],
                      $sformatf("address %0d reads %h, expected %h", address, host_read_data, reset_value[address]));
        end

        // one write through the synchroniser
        host_address = 4'd2;
        host_data = 16'd21;
        host_write = 1'b1;
        repeat (3) reference();
        host_write = 1'b0;
        repeat (3) reference();
        check(band == 5'd21, $sformatf("band write reads %0d, expected 21", band));

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
