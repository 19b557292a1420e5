// Self-checking bench of armquant_ctrl closing the loop through the real-number model.

`timescale 1ns / 1ps

module ctrl_model_tb;

    localparam real PeriodNs = 500.0;
    localparam int  CalibrationCycles = 40;
    localparam real ErrorLimitV = 5e-3;
    localparam real RippleLimitV = 7e-3;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [3:0] code = 4'd0;
    logic       dec;
    logic       echo;
    logic       echo_model;
    logic       echo_on = 1'b1;
    logic [3:0] tap;
    logic [5:0] trim;
    logic [1:0] rng;
    logic [4:0] seg;
    logic       cal, hlu, hld, seln, selp, reg_en;
    real        load = 0.0;
    real        vout;

    int failures = 0;

    armquant_ctrl ctrl (.*);
    armquant_model model (.clk, .tap, .trim, .rng, .seg, .cal, .hlu, .hld, .seln, .selp, .reg_en,
                          .load, .dec, .echo(echo_model), .vout);

    always #(PeriodNs / 2) clk = !clk;

    // A lost clock path holds the echo low.
    assign echo = echo_model && echo_on;

    function automatic real magnitude(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    task automatic check(input logic ok, input string what);
        if (ok !== 1'b1) begin
            failures++;
            $display("FAIL at %.2f us: %s", $realtime / 1000.0, what);
        end
    endtask

    task automatic reset_release(input int new_code);
        rst_n = 1'b0;
        code = new_code[3:0];
        load = 0.0;
        repeat (3) @(posedge clk);
        #100 rst_n = 1'b1;
    endtask

    // Rising edges until reg_en is high, or -1 after the limit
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

    // The search must leave the tap between the trip points of the final
    // code and the code above, with the lower half-LSB element in as during
    // the search. Taking the element out then leaves the residual within
    // half an LSB, the largest step of the transfer.
    task automatic check_residual(input string where);
        real below, above, residual;
        below = model.trip_offset_v(tap, trim, 1'b1, 1'b0);
        above = trim == 6'd63 ? 1.0 : model.trip_offset_v(tap, trim + 6'd1, 1'b1, 1'b0);
        residual = model.regulation_offset_v();
        check(below < 0.0 && above >= 0.0,
              $sformatf("%s: the tap is not between the trip points of trim %0d and %0d (%.3f and %.3f mV)",
                        where, trim, trim + 1, below * 1e3, above * 1e3));
        check(magnitude(residual) <= model.lsb_max_v() / 2.0 + 1e-9,
              $sformatf("%s: residual %.3f mV beyond half an LSB (%.3f mV)", where, residual * 1e3,
                        model.lsb_max_v() * 0.5e3));
        check(!cal && !hld && !hlu, $sformatf("%s: a calibration control is on in regulation", where));
    endtask

    // Tap, latch and range follow the code
    task automatic check_selection(input int expected, input string where);
        check(tap == expected[3:0], $sformatf("%s: tap %0d for code %0d", where, tap, expected));
        check(selp === (expected >= 1 && expected <= 7) && seln === (expected >= 8 && expected <= 14),
              $sformatf("%s: code %0d selects selp %b, seln %b", where, expected, selp, seln));
        check(rng == model.fine_range(expected), $sformatf("%s: range %0d at code %0d", where, rng, expected));
    endtask

    // Cycle-averaged VOUT over whole limit cycles at the given load, from the
    // calibrated trip point; the tank is preset just above it.
    task automatic check_regulation(input real load_a, input string where);
        real trip_v, q_v, t_from, integral_from, mean, ripple;
        int  events, charges, waited;
        trip_v = model.tap_v(tap) + model.regulation_offset_v();
        q_v = model.charge_now() / model.TankF;
        model.preset(trip_v + 0.2e-3);
        load = load_a;
        events = -1;
        waited = 0;
        while ((events < 4 || waited < 200) && waited < 2000) begin
            charges = model.charges;
            @(posedge clk);
            waited++;
            if (model.charges != charges) begin
                events++;
                if (events == 0) begin
                    t_from = model.fire_time;
                    integral_from = model.fire_integral;
                    model.reset_extremes();
                    waited = 0;
                end
            end
        end
        if (events < 4) begin
            check(1'b0, $sformatf("%s: %0d charges in %0d cycles at %0.0f uA", where, events + 1, waited, load_a * 1e6));
            load = 0.0;
            return;
        end
        mean = (model.fire_integral - integral_from) / (model.fire_time - t_from);
        ripple = model.vout_max - model.vout_min;
        check(magnitude(mean - model.tap_v(tap)) <= ErrorLimitV,
              $sformatf("%s: %0.0f uA, average %.3f mV from the tap", where, load_a * 1e6, (mean - model.tap_v(tap)) * 1e3));
        check(mean >= trip_v - load_a * PeriodNs * 1e-9 / model.TankF && mean <= trip_v + q_v,
              $sformatf("%s: %0.0f uA, average %.3f mV from the trip point, outside its limit cycle of %.3f mV",
                        where, load_a * 1e6, (mean - trip_v) * 1e3, q_v * 1e3));
        check(ripple <= RippleLimitV, $sformatf("%s: %0.0f uA, ripple %.3f mV", where, load_a * 1e6, ripple * 1e3));
        load = 0.0;
    endtask

    // The rail stays off: no charge and both latches idle
    task automatic check_off(input int off_code);
        int charges;
        code = off_code[3:0];
        repeat (4) @(posedge clk);
        check(!reg_en && !cal && !seln && !selp, $sformatf("code %0d leaves the rail or a latch on", off_code));
        charges = model.charges;
        load = 100e-6;
        repeat (100) @(posedge clk);
        check(model.charges == charges, $sformatf("code %0d charged the tank %0d times", off_code, model.charges - charges));
        check(!reg_en, $sformatf("code %0d starts regulation", off_code));
        load = 0.0;
    endtask

    int taken;
    int charges_before;

    initial begin
        string path;
        int    errors;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "ctrl_model_tb: no +params=FILE");
        model.load_params(path, errors);
        if (errors != 0) $fatal(1, "ctrl_model_tb: %0d errors in %s", errors, path);

        // Reset: every output known, the rail off and no charge. The flops
        // see the reset only as an edge after time 0.
        #1 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        // Icarus 13 reads $isunknown of a concatenation as unknown, so the
        // reduction XOR stands in.
        check((^{tap, trim, rng, seg, cal, hlu, hld, seln, selp, reg_en}) !== 1'bx, "an output is unknown in reset");
        check(!reg_en && !cal && !seln && !selp, "reset leaves the rail or a latch on");
        check(model.charges == 0, "the tank charged in reset");

        // Calibration at every code from reset release, then regulation
        for (int c = 1; c <= 14; c++) begin
            model.preset(model.tap_v(c));
            reset_release(c);
            wait_regulation(80, taken);
            check(taken > 0 && taken <= CalibrationCycles,
                  $sformatf("code %0d: regulation %0d cycles after reset release", c, taken));
            if (taken < 0) continue;
            check_selection(c, $sformatf("code %0d", c));
            check_residual($sformatf("code %0d", c));
            check_regulation(100e-6, $sformatf("code %0d", c));
            check_regulation(1e-3, $sformatf("code %0d", c));
        end
        check(model.unmodelled == 0, $sformatf("%0d decisions in a state that the model does not hold", model.unmodelled));

        // A code change recalibrates: 7 to 9 crosses to the other latch
        model.preset(model.tap_v(7));
        reset_release(7);
        wait_regulation(80, taken);
        code = 4'd9;
        repeat (4) @(posedge clk);
        check(cal && hld && !reg_en, "no calibration after the code change from 7 to 9");
        check_selection(9, "code 7 to 9");
        model.preset(model.tap_v(9));
        wait_regulation(80, taken);
        check(taken > 0 && taken <= CalibrationCycles, $sformatf("code 7 to 9: regulation after %0d more cycles", taken));
        check_residual("code 7 to 9");
        check_regulation(1e-3, "code 7 to 9");

        // A lost clock echo drops reg_en, and the echo's return recalibrates
        echo_on = 1'b0;
        repeat (4) @(posedge clk);
        check(!reg_en, "reg_en stays high without the clock echo");
        charges_before = model.charges;
        load = 100e-6;
        repeat (20) @(posedge clk);
        check(model.charges == charges_before, "the tank charged without the clock echo");
        load = 0.0;
        echo_on = 1'b1;
        repeat (4) @(posedge clk);
        check(cal && !reg_en, "no calibration after the echo returned");
        wait_regulation(80, taken);
        check(taken > 0 && taken <= CalibrationCycles, $sformatf("echo back: regulation after %0d cycles", taken));
        check_residual("echo back");
        check_regulation(100e-6, "echo back");

        // Codes 0 and 15 turn the rail off
        check_off(0);
        code = 4'd5;
        model.preset(model.tap_v(5));
        wait_regulation(80, taken);
        check(taken > 0, "code 5 after code 0 does not regulate");
        check_off(15);

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #100ms;
        $display("FAIL: time-out");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
