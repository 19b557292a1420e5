// Directed, self-checking sequences for armquant_ctrl with a behavioural latch.

`timescale 1ns / 1ps

module ctrl_tb;

    // Step at range 0, and each range's step over it (T of 25 fF over 25,
    // 22.5, 17.3 and 14.8 fF)
    localparam real FineMv = 0.8;
    real scale[4] = '{1.0, 1.111, 1.445, 1.689};
    localparam real PeriodNs = 500.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [3:0] code = 4'd7;
    logic       dec = 1'b0;
    logic       echo = 1'b0;
    logic       echo_on = 1'b1;
    logic [3:0] tap;
    logic [5:0] trim;
    logic [1:0] rng;
    logic [4:0] seg;
    logic       cal, hlu, hld, seln, selp, reg_en;

    real offset_mv = 0.0;
    real vout_mv = 0.0;
    int  failures = 0;
    int  checks = 0;

    armquant_ctrl dut (.*);

    always #(PeriodNs / 2) clk = !clk;

    // Clock echo: the level-shifted clock, a few ns late
    always @(clk) if (echo_on) echo <= #5 clk;

    // Behavioural latch: decides at each rising edge whether its input lies
    // below the trip point. With cal high both inputs are the tap.
    function automatic real lsb_mv();
        return FineMv * scale[rng];
    endfunction

    function automatic real trip_mv();
        return offset_mv + (real'(trim) - 31.5) * lsb_mv() + (hlu ? 0.55 * lsb_mv() : 0.0) - (hld ? 0.55 * lsb_mv() : 0.0);
    endfunction

    function automatic logic centred();
        return trip_mv() >= -0.6 * lsb_mv() && trip_mv() <= 0.6 * lsb_mv();
    endfunction

    // flip_first turns over every decision made at the first trim code of a
    // calibration, as noise can at a close MSB decision.
    logic flip_first = 1'b0;
    int   trims_seen = 0;
    always @(trim) if (cal) trims_seen++;
    always @(posedge rst_n) trims_seen = 0;

    always @(posedge clk) dec <= #20 ((cal ? 0.0 : vout_mv) < trip_mv()) ^ (flip_first && trims_seen <= 1);

    // Every output must change while CLK is low.
    logic [24:0] outputs;
    assign outputs = {tap, trim, rng, seg, cal, hlu, hld, seln, selp, reg_en};
    always @(outputs) if (clk === 1'b1 && rst_n === 1'b1) fail("an output changed while CLK was high");

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0t ns: %s", $time, what);
    endtask

    task automatic check(input logic ok, input string what);
        checks++;
        if (!ok) fail(what);
    endtask

    task automatic cycles(input int n);
        repeat (n) @(posedge clk);
    endtask

    // Cycles from now until reg_en rises, or -1 after the limit
    task automatic wait_regulation(input int limit, output int taken);
        taken = -1;
        for (int i = 1; i <= limit; i++) begin
            @(posedge clk);
            if (reg_en) begin
                taken = i;
                return;
            end
        end
    endtask

    task automatic reset_release();
        rst_n = 1'b0;
        cycles(3);
        @(posedge clk);
        #100 rst_n = 1'b1;
    endtask

    int taken;
    real offsets[8] = '{-28.0, -9.3, -0.2, 0.0, 0.3, 4.7, 17.9, 28.0};
    logic [3:0] off_codes[2] = '{4'd0, 4'd15};
    real reach_cases[6] = '{-33.0, -27.0, -12.0, 9.0, 27.0, 33.0};
    logic [1:0] reach_ranges[6] = '{2'd2, 2'd2, 2'd0, 2'd0, 2'd2, 2'd2};
    // Offsets that put the trip point within an LSB of the tap at the MSB trial
    real close_cases[4] = '{-1.0, -0.3, 0.4, 1.1};
    logic [5:0] clean_trim;

    initial begin
        // Reset: every output known and the rail off
        #1;
        cycles(2);
        check(!$isunknown(outputs), "an output is unknown in reset");
        check(!reg_en && !cal && !seln && !selp, "reset leaves the rail or a latch on");

        // Calibration centres the residual within half an LSB at both ends of the range
        foreach (offsets[i]) begin
            offset_mv = offsets[i];
            reset_release();
            wait_regulation(80, taken);
            $display("code 7, offset %.1f mV: regulation after %0d cycles", offset_mv, taken);
            check(taken > 0 && taken <= 40, $sformatf("offset %.1f mV: regulation after %0d cycles", offset_mv, taken));
            check(centred(), $sformatf("offset %.1f mV: residual %.2f mV with trim %0d", offset_mv, trip_mv(), trim));
            check(!cal && !hld && !hlu, "a calibration control is still on in regulation");
        end

        // At code 14 the fine range reaches 25 mV; beyond it the coarse
        // range is taken, within it the fine range stays
        code = 4'd14;
        foreach (reach_cases[i]) begin
            offset_mv = reach_cases[i];
            reset_release();
            wait_regulation(80, taken);
            $display("code 14, offset %.1f mV: regulation after %0d cycles in range %0d", offset_mv, taken, rng);
            check(taken > 0 && taken <= 40, $sformatf("code 14, offset %.1f mV: regulation after %0d cycles", offset_mv, taken));
            check(rng == reach_ranges[i], $sformatf("code 14, offset %.1f mV: range %0d", offset_mv, rng));
            check(centred(), $sformatf("code 14, offset %.1f mV: residual %.2f mV with trim %0d", offset_mv, trip_mv(), trim));
        end
        code = 4'd7;

        // A wrong MSB decision close to the centre still ends within one LSB
        // of the code that the same offset reaches without it
        foreach (close_cases[i]) begin
            offset_mv = close_cases[i];
            reset_release();
            wait_regulation(80, taken);
            clean_trim = trim;
            flip_first = 1'b1;
            reset_release();
            wait_regulation(80, taken);
            flip_first = 1'b0;
            $display("code 7, offset %.2f mV, MSB decision flipped: search ended at %0d, trim %0d against %0d after %0d cycles",
                     offset_mv, dut.final_code, trim, clean_trim, taken);
            check(taken > 0 && taken <= 40, $sformatf("flipped MSB: regulation after %0d cycles", taken));
            check(trim + 1 >= clean_trim && trim <= clean_trim + 1,
                  $sformatf("flipped MSB at %.2f mV: trim %0d against %0d", offset_mv, trim, clean_trim));
        end

        // Latch select, range and tap follow the code
        offset_mv = 3.0;
        code = 4'd14;
        reset_release();
        wait_regulation(80, taken);
        check(seln && !selp && tap == 4'd14, "code 14 does not select the NMOS latch and tap 14");
        code = 4'd1;
        wait_regulation(80, taken);
        cycles(70);
        check(!seln && selp && tap == 4'd1 && reg_en, "code 1 does not select the PMOS latch and tap 1");

        // Codes 0 and 15 turn the rail off
        foreach (off_codes[i]) begin
            code = off_codes[i];
            cycles(6);
            check(!reg_en && !seln && !selp && !cal, $sformatf("code %0d leaves the rail on", code));
            cycles(80);
            check(!reg_en, $sformatf("code %0d starts regulation", code));
        end

        // A code change during calibration restarts it
        code = 4'd5;
        reset_release();
        cycles(30);
        check(cal && !reg_en, "calibration is not running 30 cycles after reset");
        code = 4'd9;
        wait_regulation(80, taken);
        check(taken > 30 && tap == 4'd9 && seln, $sformatf("a code change during calibration did not restart it (%0d cycles)", taken));
        check(centred(), "residual after a restarted calibration");

        // A code glitch shorter than two samples is ignored
        cycles(5);
        @(posedge clk);
        #100 code = 4'd3;
        @(posedge clk);
        #100 code = 4'd9;
        cycles(4);
        check(reg_en && tap == 4'd9, "a one-sample code glitch was taken");

        // A lost echo drops reg_en, and calibration restarts when it returns
        echo_on = 1'b0;
        @(posedge clk);
        #10 echo = 1'b0;
        cycles(4);
        check(!reg_en, "reg_en stays high without the clock echo");
        echo_on = 1'b1;
        wait_regulation(80, taken);
        check(taken > 0 && centred(), "no recalibration after the echo returned");

        // A reset during calibration turns everything off at once
        code = 4'd12;
        cycles(20);
        #30 rst_n = 1'b0;
        #1 check(!reg_en && !cal && !seln && !selp && !$isunknown(outputs), "reset during calibration");
        cycles(3);
        #100 rst_n = 1'b1;
        wait_regulation(80, taken);
        check(taken > 0 && taken <= 40, "calibration after a reset during calibration");

        $display("%0d passed, %0d failed", checks - failures, failures);
        $finish;
    end

    initial begin
        #5ms;
        $display("FAIL: time-out");
        $display("0 passed, 1 failed");
        $finish;
    end

endmodule
