`timescale 1ns / 1ps

module tb_loop_filter;

    logic        ckr = 1'b0;
    logic        rstb = 1'b1;
    logic        update = 1'b0;
    logic        hold = 1'b0;
    logic [15:0] phe = '0;
    logic [15:0] dco_gain;
    logic [7:0]  load_fine = 8'd128;
    logic [15:0] load_integral = '0;
    logic        shift = 1'b0;
    logic [15:0] shift_integral = '0;
    logic [7:0]  fine;
    logic [15:0] integral_status;
    logic        saturated;

    loop_filter dut (.*);

    `include "checks.svh"

    task automatic tick();
        #4 ckr = 1'b1;
        #5 ckr = 1'b0;
        #1;
    endtask

    function automatic real integral_codes();
        return $itor($signed(integral_status)) / 256.0;
    endfunction

    // load a code and integrator, then one update with PHE in UI
    task automatic step(input real phe_ui, input real gain, input int start_fine, input real start_integral);
        update = 1'b0;
        dco_gain = 16'($rtoi(gain * 128.0));
        load_fine = 8'(start_fine);
        load_integral = 16'($rtoi(start_integral * 256.0));
        tick();
        phe = 16'($rtoi(phe_ui * 4096.0));
        update = 1'b1;
        tick();
        update = 1'b0;
    endtask

    initial begin
        #1 rstb = 1'b0;
        #1 rstb = 1'b1;

        // 0.5 UI at f_R/K_DCO 150: integral 150 * 0.5 / 128, fine 128 + that + 150 * 0.5 * 7/32
        step(0.5, 150.0, 128, 0.0);
        check(integral_codes() > 0.58 && integral_codes() < 0.59,
              $sformatf("integral %.4f codes, expected 0.586", integral_codes()));
        check(fine == 8'd145, $sformatf("fine %0d, expected 145", fine));

        // rho scales with the measured gain: three times the gain, three times the step
        step(0.5, 450.0, 128, 0.0);
        check(integral_codes() > 1.75 && integral_codes() < 1.77,
              $sformatf("integral %.4f codes at three times the gain, expected 1.758", integral_codes()));
        check(fine == 8'd179, $sformatf("fine %0d at three times the gain, expected 179", fine));

        // the sign follows PHE
        step(-0.5, 150.0, 128, 0.0);
        check(integral_codes() < -0.58 && integral_codes() > -0.59,
              $sformatf("integral %.4f codes for negative PHE", integral_codes()));
        check(fine == 8'd111, $sformatf("fine %0d for negative PHE, expected 111", fine));

        // integrator and code clamp at the fine range without wrapping
        step(7.9, 500.0, 128, 120.0);
        check(saturated && integral_codes() > 126.9, $sformatf("integral %.2f, saturated %b at the top",
                                                                integral_codes(), saturated));
        check(fine == 8'd255, $sformatf("fine %0d at the top, expected 255", fine));
        step(-7.9, 500.0, 128, -120.0);
        check(saturated && integral_codes() == -128.0, $sformatf("integral %.2f, saturated %b at the bottom",
                                                                  integral_codes(), saturated));
        check(fine == 8'd0, $sformatf("fine %0d at the bottom, expected 0", fine));
        step(0.0, 150.0, 128, 20.0);
        check(!saturated, "saturated inside the range");

        // hold keeps both, a band step moves the integrator and the code together
        hold = 1'b1;
        load_fine = 8'd3;
        tick();
        check(fine == 8'd148 && integral_codes() == 20.0, "hold did not keep the code");
        shift_integral = 16'hc000;
        shift = 1'b1;
        tick();
        shift = 1'b0;
        check(integral_codes() == -44.0 && fine == 8'd84,
              $sformatf("band step left integral %.2f and fine %0d", integral_codes(), fine));
        hold = 1'b0;

        $display("%0d passed, %0d failed", passed, failed_checks);
        $finish;
    end

endmodule
