// Model bench: the controller's RTL closing the loop through the real-number model.

`timescale 1ns / 1ps

module model_tb;

    localparam real PeriodNs = 500.0;
    localparam real BandV = 5e-3;

    // Sweep window: whole limit cycles, at least this many of them and of
    // clock cycles
    localparam int WindowEvents = 4;
    localparam int WindowCycles = 400;
    localparam int GiveUpCycles = 6000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [3:0] code = 4'd0;
    logic       dec, echo;
    logic [3:0] tap;
    logic [5:0] trim;
    logic [1:0] rng;
    logic [4:0] seg;
    logic       cal, hlu, hld, seln, selp, reg_en;
    real        load = 0.0;
    real        vout;
    bit         noisy = 1'b1;

    armquant_ctrl ctrl (.*);
    armquant_model model (.*);

    always #(PeriodNs / 2) clk = !clk;

    function automatic real magnitude(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    function automatic real now_s();
        return $realtime * 1e-9;
    endfunction

    task automatic stop(input string why);
        $display("model_tb: %s", why);
        $fatal(1, "model_tb: run failed");
    endtask

    // Reset with the tank preset, released 100 ns after a rising edge
    real t_release;

    task automatic start(input int new_code, input real preset_v, input real load_a);
        rst_n = 1'b0;
        code = new_code[3:0];
        load = load_a;
        model.preset(preset_v);
        repeat (3) @(posedge clk);
        #100 rst_n = 1'b1;
        t_release = now_s();
    endtask

    // Clock cycles until reg_en is seen high at a rising edge
    task automatic wait_regulation(output int taken);
        for (int i = 1; i <= 80; i++) begin
            @(posedge clk);
            if (reg_en) begin
                taken = i;
                return;
            end
        end
        stop($sformatf("no regulation within 80 cycles at code %0d", code));
    endtask

    // Next charge, or a stop after limit cycles
    task automatic wait_charge(input int limit);
        int charges_before;
        charges_before = model.charges;
        for (int i = 0; i < limit; i++) begin
            @(posedge clk);
            if (model.charges != charges_before) return;
        end
        stop($sformatf("no charge within %0d cycles at code %0d, load %g A", limit, code, load));
    endtask

    // Cycle-averaged VOUT, ripple and core VIN current from one charge to a
    // later one, at least WindowEvents charges and WindowCycles cycles apart
    real window_mean, window_ripple, window_iin, window_length;
    int  window_charges;

    task automatic measure_window();
        real t_from, integral_from, energy_from, t_to;
        int events = 0;
        wait_charge(GiveUpCycles);
        t_from = model.fire_time;
        integral_from = model.fire_integral;
        energy_from = model.core_energy_j;
        model.reset_extremes();
        while (events < WindowEvents || model.fire_time - t_from < WindowCycles * PeriodNs * 1e-9) begin
            wait_charge(GiveUpCycles);
            events++;
        end
        t_to = model.fire_time;
        window_charges = events;
        window_length = t_to - t_from;
        window_mean = (model.fire_integral - integral_from) / window_length;
        window_ripple = model.vout_max - model.vout_min;
        window_iin = (model.core_energy_j - energy_from) / (model.vin * window_length);
    endtask

    // Full code-by-load sweep. The tank is preset again at the handover just
    // above the calibrated trip point, so that no run spends a limit cycle
    // drooping onto it.
    task automatic sweep();
        real loads[3] = '{10e-6, 100e-6, 1e-3};
        real worst = 0.0;
        real error_v, trip_v;
        int  worst_code;
        real worst_load;
        int  taken;
        model.noise_on = noisy;
        for (int c = 1; c <= 14; c++) begin
            foreach (loads[i]) begin
                start(c, model.tap_v(c), 0.0);
                wait_regulation(taken);
                trip_v = model.tap_v(c) + model.regulation_offset_v();
                model.preset(trip_v + 0.2e-3);
                load = loads[i];
                measure_window();
                error_v = window_mean - model.tap_v(c);
                $display("sweep code %0d, %0.0f uA: error %.3f mV, residual %.3f mV, ripple %.3f mV, VIN current %.2f uA, %0d charges in %.1f us, trim %0d",
                         c, loads[i] * 1e6, error_v * 1e3, model.regulation_offset_v() * 1e3,
                         window_ripple * 1e3, window_iin * 1e6, window_charges, window_length * 1e6, trim);
                if (model.unmodelled != 0) stop("the controller drove a state that the records do not hold");
                if (magnitude(error_v) > worst) begin
                    worst = magnitude(error_v);
                    worst_code = c;
                    worst_load = loads[i];
                end
            end
        end
        $display("worst at code %0d, %0.0f uA", worst_code, worst_load * 1e6);
        $display("error_max_mv = %.4f", worst * 1e3);
    endtask

    // Start-up from 0 V with 100 uA drawn from reset release, every code; the
    // slowest one is the figure
    task automatic startup();
        real slowest = 0.0;
        real taken_s;
        int  slowest_code;
        model.noise_on = noisy;
        for (int c = 1; c <= 14; c++) begin
            start(c, 0.0, 100e-6);
            for (int i = 0; vout < model.tap_v(c) - BandV; i++) begin
                if (i == GiveUpCycles) stop($sformatf("code %0d did not start up in %0d cycles", c, GiveUpCycles));
                @(posedge clk);
            end
            taken_s = now_s() - t_release;
            $display("startup code %0d: %.2f us", c, taken_s * 1e6);
            if (taken_s > slowest) begin
                slowest = taken_s;
                slowest_code = c;
            end
        end
        $display("slowest code %0d", slowest_code);
        $display("startup_us = %.3f", slowest * 1e6);
    endtask

    // Noiseless code 7 at 100 uA as the regulate bench runs it: the tank
    // preset half the largest LSB at this VIN plus 0.3 mV above the tap, no
    // load until the handover, then two charges that each follow an idle
    // cycle. The figure is VOUT averaged between the last two charges.
    task automatic agreement();
        real lsb_estimate;
        real previous, t_from, integral_from, energy_from, mean;
        int  counted = 0;
        int  taken;
        lsb_estimate = model.vin > 3.5 ? 1.1e-3 : (model.vin > 3.2 ? 1.3e-3 : 1.5e-3);
        model.noise_on = 1'b0;
        start(7, model.tap_v(7) + lsb_estimate / 2 + 0.3e-3, 0.0);
        wait_regulation(taken);
        @(negedge clk);
        #10 load = 100e-6;
        previous = now_s();
        t_from = previous;
        while (counted < 2) begin
            integral_from = model.fire_integral;
            energy_from = model.core_energy_j;
            t_from = previous;
            wait_charge(220);
            if (model.fire_time - previous > 0.75e-6) counted++;
            previous = model.fire_time;
        end
        mean = (model.fire_integral - integral_from) / (model.fire_time - t_from);
        $display("agreement run: error %.3f mV against the tap, residual %.3f mV, VIN current %.2f uA, limit cycle %.2f us, calibration %0d cycles",
                 (mean - model.tap_v(7)) * 1e3, model.regulation_offset_v() * 1e3,
                 (model.core_energy_j - energy_from) / (model.vin * (model.fire_time - t_from)) * 1e6,
                 (model.fire_time - t_from) * 1e6, taken);
        if (model.unmodelled != 0) stop("the controller drove a state that the records do not hold");
        $display("vout_100u_v = %.6f", mean);
        $display("trim_code = %0d", trim);
    endtask

    // Calibration's residual over many noise draws at codes 1 and 14, one
    // line a calibration. The draws follow one another from the seed.
    task automatic residuals(input int draws);
        int codes[2] = '{1, 14};
        int taken;
        model.noise_on = 1'b1;
        foreach (codes[k]) begin
            for (int d = 1; d <= draws; d++) begin
                start(codes[k], model.tap_v(codes[k]), 0.0);
                wait_regulation(taken);
                if (model.unmodelled != 0) stop("the controller drove a state that the records do not hold");
                $display("residual code %0d draw %0d: %.4f mV, trim %0d, %0d cycles",
                         codes[k], d, model.regulation_offset_v() * 1e3, trim, taken);
            end
        end
    endtask

    initial begin
        string path, run;
        int    errors, seed, noise, draws;
        if (!$value$plusargs("params=%s", path)) stop("no +params=FILE");
        if (!$value$plusargs("run=%s", run)) stop("no +run=sweep, startup, agreement or residuals");
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        model.seed = seed;
        if ($value$plusargs("noise=%d", noise)) noisy = noise != 0;
        model.load_params(path, errors);
        if (errors != 0) stop($sformatf("%0d errors in %s", errors, path));

        // The flops see the reset only as an edge after time 0.
        #1;
        if (run == "sweep") sweep();
        else if (run == "startup") startup();
        else if (run == "agreement") agreement();
        else if (run == "residuals") begin
            if (!$value$plusargs("draws=%d", draws)) draws = 1000;
            residuals(draws);
        end
        else stop($sformatf("unknown run '%s'", run));
        $finish;
    end

endmodule
